"""Pulse period over a 3 us acquisition slice of the whole pixel at the frame decks'
solver settings and at reltol 1e-5 with trtol 1, side by side, and the CPU time per pulse of
the first. Both keep the frame decks' linear solver and step guard, which only shorten steps."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frames  # noqa: E402
import power  # noqa: E402

SIGNAL = 1e-6
FIRST = 4
LEAST = 8
REFERENCE_RELTOL = 1e-5


def slice_deck(folder, offset_word, reltol=None):
    return "\n".join([
        "* acquisition slice",
        *frames.pixel_lines(frames.logic_view(folder)),
        f"idet vdet det {frames.DARK + SIGNAL:.6e}", "cdet det vdet 15p",
        *power.idle_controls(),
        *frames.reset_state(os.path.join(folder, "reset_state"), offset_word, frames.GAIN_WORD, frames.DARK + SIGNAL, 15e-12),
        *frames.solver_lines(),
        ".save v(xpix.pulse)",
        ".control",
        *frames.SOLVER_CONTROL,
        *([f"option reltol={reltol:g} trtol=1"] if reltol else []),
        "tran 10n 3.2u 0 2n",
        "wrdata slice.txt v(xpix.pulse)",
        "rusage all",
        ".endc", ".end"]) + "\n"


def period(folder):
    """Mean pulse period from the fifth rising edge of pulse to the last one."""
    time, (pulse,) = frames.frame_post.read_columns(os.path.join(folder, "slice.txt"), 1)
    high = pulse > float(os.environ["SIGNOFF_VDD"]) / 2
    edges = time[np.flatnonzero(~high[:-1] & high[1:]) + 1]
    if edges.size < LEAST:
        raise ValueError(f"{folder} holds {edges.size} pulses, fewer than {LEAST}")
    return (edges[-1] - edges[FIRST]) / (edges.size - 1 - FIRST), edges.size


def error_pct(period, reference):
    if reference <= 0:
        raise ValueError("the reference period is empty")
    return abs(period - reference) / reference * 100


def main():
    offset_word = frames.dark_code()
    started = {}
    for name, reltol in (("frame_settings", None), ("reference", REFERENCE_RELTOL)):
        folder = frames.run_folder(name)
        started[name] = (folder, frames.start(folder, slice_deck(folder, offset_word, reltol)))
    found = {}
    for name, (folder, process) in started.items():
        frames.finish(folder, process)
        found[name] = period(folder)
    folder = started["frame_settings"][0]
    (settings, pulses), (reference, _) = found["frame_settings"], found["reference"]
    print(f"period_ns = {settings * 1e9:.6g}")
    print(f"period_reference_ns = {reference * 1e9:.6g}")
    print(f"period_error_pct = {error_pct(settings, reference):.6g}")
    print(f"pulses = {pulses}")
    print(f"cpu_s_per_pulse = {frames.frame_post.cpu_seconds(os.path.join(folder, 'run.log')) / pulses:.6g}")


if __name__ == "__main__":
    main()
