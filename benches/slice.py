"""Acquisition slices of the whole pixel at a solver under test and at the reference solver."""

import argparse
import dataclasses
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frames  # noqa: E402
import power  # noqa: E402

# signal over the dark current and slice length
SIGNALS = {"100n": (100e-9, 16e-6), "1u": (1e-6, 3.2e-6)}
FIRST = 2
LEAST = 8


def slice_deck(folder, state, signal, stop, threshold, solver):
    return "\n".join([
        "* acquisition slice",
        *frames.pixel_lines(frames.logic_view(folder)),
        f"idet vdet det {frames.DARK + signal:.6e}", "cdet det vdet 15p",
        *power.idle_controls(),
        *state,
        *solver.netlist_lines(threshold),
        f".save v({frames.PULSE})",
        ".control",
        *solver.control_lines(stop),
        "rusage all",
        "inventory",
        f"wrdata slice.txt v({frames.PULSE})",
        ".endc", ".end"]) + "\n"


def edges(folder):
    time, (pulse,) = frames.frame_post.read_columns(os.path.join(folder, "slice.txt"), 1)
    return frames.frame_post.rising_times(time, pulse, float(os.environ["SIGNOFF_VDD"]) / 2)


def period(rises):
    """Mean pulse period from rising edge FIRST to the last one."""
    if rises.size < LEAST:
        raise ValueError(f"the slice holds {rises.size} pulses, fewer than {LEAST}")
    return (rises[-1] - rises[FIRST]) / (rises.size - 1 - FIRST)


def error_pct(period, reference):
    if reference <= 0:
        raise ValueError("the reference period is empty")
    return abs(period - reference) / reference * 100


def run_task(name, state, signal, stop, threshold, solver):
    def task():
        folder = frames.run_folder(name)
        frames.simulate(folder, slice_deck(folder, state, signal, stop, threshold, solver))
        rises = edges(folder)
        log = open(os.path.join(folder, "run.log"), errors="replace").read()
        return {"period": period(rises), **frames.frame_post.cost(log, rises.size),
                "time_reversals": frames.frame_post.time_reversals(log)}
    return task


def state_task(name, offset_word, signal):
    def task():
        folder = frames.run_folder(name)
        return frames.reset_state(folder, offset_word, frames.GAIN_WORD, frames.DARK + signal, 15e-12)
    return task


def figures(found):
    """Period error of each signal against its reference, the worse of them, and the cost
    a pulse of the solver under test at 1.00 uA, the frame's signal."""
    printed = {}
    for signal in SIGNALS:
        settings, reference = found[f"settings_{signal}"], found[f"reference_{signal}"]
        printed[f"period_{signal}_ns"] = settings["period"] * 1e9
        printed[f"period_reference_{signal}_ns"] = reference["period"] * 1e9
        printed[f"period_error_{signal}_pct"] = error_pct(settings["period"], reference["period"])
        for name in ("iterations_per_pulse", "evaluations_per_pulse"):
            printed[f"{name}_{signal}"] = settings[name]
        printed[f"reference_iterations_per_pulse_{signal}"] = reference["iterations_per_pulse"]
        printed[f"time_reversals_{signal}"] = settings["time_reversals"]
    printed["period_error_pct"] = max(printed[f"period_error_{signal}_pct"] for signal in SIGNALS)
    printed["iterations_per_pulse"] = found["settings_1u"]["iterations_per_pulse"]
    printed["evaluations_per_pulse"] = found["settings_1u"]["evaluations_per_pulse"]
    printed["transistors"] = found["settings_1u"]["transistors"]
    printed["cpu_s_per_pulse"] = found["settings_1u"]["cpu_s_per_pulse"]
    return printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--method", choices=("gear", "trap"), default=frames.SOLVER.method)
    parser.add_argument("--reltol", type=float, default=frames.SOLVER.reltol)
    parser.add_argument("--trtol", type=int, default=frames.SOLVER.trtol)
    parser.add_argument("--step", type=float, default=frames.SOLVER.step, help="step limit in seconds")
    parser.add_argument("--sparse", action="store_true", help="Sparse in place of KLU")
    parser.add_argument("--timing-width", type=float, default=frames.SOLVER.timing_width, help="volts")
    parser.add_argument("--cmp-width", type=float, default=frames.SOLVER.cmp_width, help="volts")
    parser.add_argument("--guard-cap", type=float, default=frames.SOLVER.guard_cap, help="farads")
    args = parser.parse_args()
    solver = frames.Solver(args.method, args.reltol, args.trtol, args.step, not args.sparse, args.timing_width, args.cmp_width, args.guard_cap)
    reference = dataclasses.replace(solver, method=frames.REFERENCE.method, reltol=frames.REFERENCE.reltol, trtol=frames.REFERENCE.trtol,
                                    step=frames.REFERENCE.step, klu=frames.REFERENCE.klu)

    offset_word = frames.dark_code()
    threshold = frames.clear_threshold()
    states = frames.run_all({signal: state_task(f"state_{signal}", offset_word, current)
                             for signal, (current, _) in SIGNALS.items()})
    tasks = {}
    for signal, (current, stop) in SIGNALS.items():
        for name, chosen in (("settings", solver), ("reference", reference)):
            tasks[f"{name}_{signal}"] = run_task(f"{name}_{signal}", states[signal], current, stop, threshold, chosen)
    found = frames.run_all(tasks)

    printed = {"offset_word": offset_word, "clear_threshold_v": threshold, **figures(found)}
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
