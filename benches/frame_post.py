"""Figures of a frame run: the serial reading, its errors against the pulses, the sink
current's drift during communication and the solver's own counts."""

import re

import numpy as np

THRESHOLD_FRACTION = 0.5
SINK_OHMS = 66e3
SETTLED_WINDOW = 400e-9
TRANSISTOR_MODELS = ("PSP103VA", "PSPNQS103VA")


def read_columns(path, count):
    """wrdata output: a time column, then pairs of (time, value) for each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 2:
        raise ValueError(f"{path} holds {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def rising_times(time, value, threshold):
    """Times at which value rises through threshold, interpolated between samples."""
    high = value > threshold
    after = np.flatnonzero(~high[:-1] & high[1:]) + 1
    before = after - 1
    fraction = (threshold - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before])


def rising_edges(time, value, threshold, start, stop):
    edges = rising_times(time, value, threshold)
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def reading(time, qout, times, threshold):
    bits = [int(np.interp(moment, time, qout) > threshold) for moment in times]
    return sum(bit << k for k, bit in enumerate(bits))


def figures(window, time, qout, pulse, source, supply):
    """Reading, pulses and read-out errors of one measured acquisition, and the sink's drift
    during the communication before it."""
    threshold = THRESHOLD_FRACTION * supply
    if time[-1] < window.read_times[-1]:
        raise ValueError("the run ended before the read-out")
    counted = reading(time, qout, window.read_times, threshold)
    pulses = rising_edges(time, pulse, threshold, window.count[0], window.count[1] + 50e-9)
    errors = abs(counted - min(pulses, 2**10 - 1)) if pulses else 2**10
    settled = (time >= window.before.start - SETTLED_WINDOW) & (time < window.before.start)
    if not settled.any():
        raise ValueError("no sink samples before count falls")
    held = np.mean(source[settled])
    during = (time >= window.before.start) & (time <= window.before.end)
    drift = np.max(np.abs(source[during] - held)) / SINK_OHMS
    return {"reading": counted, "pulses": pulses, "readout_errors": errors, "comm_sink_na": drift * 1e9}


STATISTICS = {
    "iterations": r"^Transient iterations = (\d+)\s*$",
    "cpu_s": r"^Total analysis time \(seconds\) = (\S+)\s*$",
}


def solver_counts(text):
    """Newton iterations of the transient, CPU seconds and transistors, from the output of
    rusage all and inventory. Every transistor is a PSP instance, so the kit cells' devices
    are counted with the blocks'."""
    found = {}
    for name, pattern in STATISTICS.items():
        values = re.findall(pattern, text, re.M)
        if not values:
            raise ValueError(f"the log reports no {name.replace('_', ' ')}")
        found[name] = float(values[-1])
    inventory = text.rfind("Circuit Inventory")
    if inventory < 0:
        raise ValueError("the log holds no circuit inventory")
    devices = dict(re.findall(r"^(\w+): (\d+)\s*$", text[inventory:], re.M))
    found["transistors"] = sum(int(devices.get(model, 0)) for model in TRANSISTOR_MODELS)
    if found["iterations"] <= 0 or found["transistors"] <= 0:
        raise ValueError(f"the log reports {found['iterations']:g} iterations and {found['transistors']} transistors")
    return found


def cost(text, pulses):
    """Iterations and device evaluations a pulse, with the counts they come from."""
    if pulses < 1:
        raise ValueError("a run without pulses has no cost a pulse")
    counts = solver_counts(text)
    return {
        "transistors": counts["transistors"],
        "iterations": counts["iterations"],
        "iterations_per_pulse": counts["iterations"] / pulses,
        "evaluations_per_pulse": counts["iterations"] * counts["transistors"] / pulses,
        "cpu_s": counts["cpu_s"],
        "cpu_s_per_pulse": counts["cpu_s"] / pulses,
    }


TIME_REVERSAL = re.compile(r"^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!", re.M)


def time_reversals(text):
    return len(TIME_REVERSAL.findall(text))
