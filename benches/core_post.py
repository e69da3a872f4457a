"""Figures of the core bench from the waveforms that its deck writes: charge per count at
each net current, the signed linearity error, detection delay, bias ripple and step, the
comparator's static current and energy a count, and the M5 margin at 1.42 uA."""

import os
import sys

import numpy as np

# Nominal net currents of the four runs and the acquisition that the readings stand for.
CURRENTS = {"44n": 44e-9, "144n": 144e-9, "1u": 1.044e-6, "1u4": 1.42e-6}
ACQUISITION = 96e-6
SKIPPED = 2
LEAST = 3
COLUMNS = ("pulse", "current", "vbp", "vbn", "vint", "gain", "compare", "last")
BEFORE_COUNT = (20e-9, 95e-9)
REST_MARGIN = 0.2
REST_AFTER_PULSE = 100e-9


def read(path):
    """A wrdata file with one time column and the deck's vectors in COLUMNS order."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + len(COLUMNS) or len(data) < 2:
        raise ValueError(f"{path} holds {data.shape[1]} columns, not {1 + len(COLUMNS)}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} has time running backwards")
    return data[:, 0], dict(zip(COLUMNS, data[:, 1:].T))


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start:.4g} and {stop:.4g} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def charge_per_count(time, current, edges):
    """Mean net current times the mean period between the first and last edge."""
    span = edges[-1] - edges[0]
    return average(time, current, edges[0], edges[-1]) * span / (len(edges) - 1)


def settled_edges(time, pulse, threshold):
    """Pulse edges after the first SKIPPED periods, at least LEAST periods of them."""
    edges = crossings(time, pulse, threshold)[SKIPPED:]
    if len(edges) < LEAST + 1:
        raise ValueError(f"{len(edges)} settled pulse edges, fewer than {LEAST + 1}")
    return edges


def run_figures(time, wave, threshold):
    edges = settled_edges(time, wave["pulse"], threshold)
    half = len(edges) // 2
    whole = charge_per_count(time, wave["current"], edges)
    early = charge_per_count(time, wave["current"], edges[:half + 1])
    late = charge_per_count(time, wave["current"], edges[half:])
    window = (time >= edges[0]) & (time <= edges[-1])
    found = {
        "charge_fc": whole * 1e15,
        "settle_pct": abs(late - early) / whole * 100,
        "period_ns": (edges[-1] - edges[0]) / (len(edges) - 1) * 1e9,
        "current_na": average(time, wave["current"], edges[0], edges[-1]) * 1e9,
    }
    for line in ("vbp", "vbn"):
        found[f"{line}_ripple_mv"] = np.ptp(wave[line][window]) * 1e3
        before = average(time, wave[line], *BEFORE_COUNT)
        found[f"{line}_step_mv"] = abs(average(time, wave[line], edges[0], edges[-1]) - before) * 1e3
    return edges, found


def linearity_pct(charges):
    """Signed error of the 1.04 uA reading less the 44 nA one against ten times the 144 nA
    reading less the 44 nA one, readings over the acquisition from each charge per count."""
    reading = {name: ACQUISITION * CURRENTS[name] / (charges[name] * 1e-15) for name in ("44n", "144n", "1u")}
    low = reading["144n"] - reading["44n"]
    if low <= 0 or reading["1u"] <= reading["44n"]:
        raise ValueError(f"readings {reading} do not rise with the current")
    return ((reading["1u"] - reading["44n"]) / (10 * low) - 1) * 100


def delay_ns(time, wave, edges, supply):
    """Mean time from vint crossing the gain level to cmp at half supply, over the settled pulses."""
    cross = crossings(time, wave["vint"] - wave["gain"], 0.0, rising=False)
    rise = crossings(time, wave["last"], supply / 2)
    delays = []
    for edge in edges:
        before = rise[rise <= edge]
        if before.size == 0:
            continue
        decision = before[-1]
        start = cross[cross <= decision]
        if start.size:
            delays.append(decision - start[-1])
    if not delays:
        raise ValueError("no decision with a crossing before it")
    return float(np.mean(delays)) * 1e9


def comparator_static(time, wave, edges):
    """Mean supply current of the comparator while vint is well above the gain level and the
    last pulse has ended."""
    current = -wave["compare"]
    last_edge = np.searchsorted(edges, time, side="right") - 1
    since = np.where(last_edge >= 0, time - edges[np.maximum(last_edge, 0)], -1.0)
    rest = (wave["vint"] > wave["gain"] + REST_MARGIN) & (since > REST_AFTER_PULSE) & (time <= edges[-1])
    both = rest[:-1] & rest[1:]
    if not both.any():
        raise ValueError("the comparator is never at rest in the window")
    step = np.diff(time)[both]
    return np.sum((current[:-1][both] + current[1:][both]) / 2 * step) / np.sum(step)


def comparator_energy(time, wave, edges, static, supply):
    """Supply energy of the comparator a count above its static current."""
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return (average(time, -wave["compare"], edges[0], edges[-1]) - static) * supply * period


def named(key, run):
    """charge_fc of the 44n run is charge_44n_fc."""
    base, unit = key.rsplit("_", 1)
    return f"{base}_{run}_{unit}"


def figures(folder, supply):
    threshold = supply / 2
    found = {}
    charges = {}
    waves = {}
    for name in CURRENTS:
        time, wave = read(os.path.join(folder, f"core_{name}.txt"))
        edges, each = run_figures(time, wave, threshold)
        waves[name] = (time, wave, edges)
        charges[name] = each["charge_fc"]
        found.update({named(key, name): value for key, value in each.items()})
    signed = linearity_pct(charges)
    found["linearity_signed_pct"] = signed
    found["linearity_pct"] = abs(signed)
    found["residual_1u4_pct"] = (charges["1u4"] / charges["144n"] - 1) * 100
    found["settle_pct"] = max(found[f"settle_{name}_pct"] for name in CURRENTS)
    for line in ("vbp", "vbn"):
        found[f"{line}_ripple_mv"] = max(found[f"{line}_ripple_{name}_mv"] for name in ("44n", "1u"))
        found[f"{line}_step_mv"] = max(found[f"{line}_step_{name}_mv"] for name in CURRENTS)
    time, wave, edges = waves["1u"]
    found["delay_ns"] = delay_ns(time, wave, edges, supply)
    static = comparator_static(*waves["44n"])
    found["comparator_static_ua"] = static * 1e6
    found["comparator_energy_fj"] = comparator_energy(*waves["1u"], static, supply) * 1e15
    time, wave, edges = waves["1u4"]
    window = (time >= edges[0]) & (time <= edges[-1])
    found["m5_vsd_min_mv"] = float(np.min(wave["last"][window])) * 1e3
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("no run folder: set SIGNOFF_DIR or give it as the argument")
    found = figures(folder, float(os.environ["SIGNOFF_VDD"]))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
