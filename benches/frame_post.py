"""Figures of a frame run: the serial reading, its errors against the pulses, the sink
current's drift during communication and the CPU time per pulse."""

import re

import numpy as np

THRESHOLD_FRACTION = 0.5
SINK_OHMS = 66e3
SETTLED_WINDOW = 400e-9


def read_columns(path, count):
    """wrdata output: a time column, then pairs of (time, value) for each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 2:
        raise ValueError(f"{path} holds {data.shape[1]} columns, not {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def rising_edges(time, value, threshold, start, stop):
    high = value > threshold
    crossings = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return int(np.count_nonzero((time[crossings] >= start) & (time[crossings] <= stop)))


def reading(time, qout, times, threshold):
    bits = [int(np.interp(moment, time, qout) > threshold) for moment in times]
    return sum(bit << k for k, bit in enumerate(bits))


def figures(schedule, time, qout, pulse, source, supply):
    threshold = THRESHOLD_FRACTION * supply
    if time[-1] < schedule.read_times[-1]:
        raise ValueError("the run ended before the read-out")
    counted = reading(time, qout, schedule.read_times, threshold)
    pulses = rising_edges(time, pulse, threshold, schedule.count[0], schedule.count[1] + 50e-9)
    errors = abs(counted - min(pulses, 2**10 - 1)) if pulses else 2**10
    settled = (time >= schedule.second.start - SETTLED_WINDOW) & (time < schedule.second.start)
    if not settled.any():
        raise ValueError("no sink samples before count falls")
    held = np.mean(source[settled])
    window = (time >= schedule.second.start) & (time <= schedule.second.end)
    drift = np.max(np.abs(source[window] - held)) / SINK_OHMS
    return {"reading": counted, "pulses": pulses, "readout_errors": errors, "comm_sink_na": drift * 1e9}


def cpu_seconds(log):
    with open(log, errors="replace") as stream:
        found = re.findall(r"Total analysis time \(seconds\) = (\S+)", stream.read())
    if not found:
        raise ValueError(f"{log} reports no analysis time")
    return float(found[-1])
