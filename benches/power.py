"""Frame-average power of the pixel at full-count input, from three simulations that run
side by side. The acquisition part is the pixel with the logic in d_cosim behind kit
buffers, counting at full scale, read from vdd and the references over a window of
acquisition; its static part is read in the quiet middle of a ramp and the rest of the
supply power is switching. The kit buffers run on a supply of their own that the total leaves
out, because the logic part already counts the logic's pins. The logic part is the logic
alone as kit gates, clocked by pulses at the full-count period. The communication part is the
pixel with the logic as kit gates through one communication phase, shift and conversion. A
frame is 96 us of acquisition and 4 us of communication, so
total = 0.96 (acquisition + logic) + 0.04 communication."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frames  # noqa: E402
from stimulus import Schedule, deck_lines  # noqa: E402

FRAME = 100e-6
ACQUISITION = 96e-6
FULL_PERIOD = ACQUISITION / 1023
# net signal that reaches full count at tt, checked against the measured period
FULL_SIGNAL = 1.52e-6
WINDOW = (2e-6, 5e-6)
LOGIC_WINDOW = (1e-6, 4e-6)
QUIET = (45e-9, 75e-9)
GATES = os.path.join(frames.ROOT, "build/logic/pixel_logic_gates.sp")


def power_lines(window):
    start, stop = window
    return ["let supply_power = -$&supply * i(vsup)",
            "let reference_power = -(0.9 * i(vvrefh) + 0.5 * i(vvrefo))",
            f"meas tran supply_w avg supply_power from={start:.6e} to={stop:.6e}",
            f"meas tran reference_w avg reference_power from={start:.6e} to={stop:.6e}",
            "let total_uw = 1e6 * (supply_w + reference_w)",
            "print total_uw"]


def cosim_view_own_supply(folder):
    """The d_cosim view with its kit buffers on the global node vdd_pins."""
    lines = frames.logic_view(folder)
    wrapped = [line.replace("xcosim vdd vss", "xcosim vdd_pins vss") for line in lines]
    if wrapped == lines:
        raise ValueError("the d_cosim view has no xcosim line to move onto vdd_pins")
    return [".global vdd_pins", *wrapped]


def gates_view():
    return [f".include {GATES}",
            ".subckt pixel_logic_view vdd vss pulse clk count count_late ninit qin qout full",
            "xgates vdd vss pulse clk count count_late ninit qin qout full pixel_logic_gates",
            ".ends pixel_logic_view"]


def idle_controls():
    """Acquisition from 0.2 us, ninit released 80 ns later, every other control low."""
    return [*(f"v{name} {name}_source 0 0\nr{name} {name}_source {name} 100" for name in ("clk", "edac", "cal", "phi1", "phi2", "qin")),
            "vcount count_source 0 pwl(0 0 200n 0 201n {vdd})", "rcount count_source count 100",
            "vninit ninit_source 0 pwl(0 0 280n 0 281n {vdd})", "rninit ninit_source ninit 100"]


def acquisition_deck(folder, offset_word, threshold):
    return "\n".join([
        "* acquisition at full count, logic in d_cosim",
        *frames.pixel_lines(cosim_view_own_supply(folder)),
        "vpins vdd_pins 0 {vdd}",
        f"idet vdet det {frames.DARK + FULL_SIGNAL:.6e}", "cdet det vdet 15p",
        *idle_controls(),
        *frames.reset_state(os.path.join(folder, "reset_state"), offset_word, frames.GAIN_WORD, frames.DARK + FULL_SIGNAL, 15e-12),
        ".csparam half={vdd/2}",
        ".csparam supply={vdd}",
        *frames.SOLVER.netlist_lines(threshold),
        ".save i(vsup) i(vvrefh) i(vvrefo) i(vpins) v(xpix.pulse)",
        ".control",
        *frames.SOLVER.control_lines(WINDOW[1]),
        *power_lines(WINDOW),
        "let pins_power = -$&supply * i(vpins)",
        f"meas tran pins_w avg pins_power from={WINDOW[0]:.6e} to={WINDOW[1]:.6e}",
        "let supply_uw = 1e6 * supply_w",
        "let reference_uw = 1e6 * reference_w",
        "let pins_uw = 1e6 * pins_w",
        "print supply_uw reference_uw pins_uw",
        "meas tran period trig v(xpix.pulse) val=$&half rise=10 targ v(xpix.pulse) val=$&half rise=30",
        "let period_ns = period * 1e9 / 20",
        "print period_ns",
        "* static supply power in the quiet middle of a ramp, the rest of the supply power is switching",
        "meas tran quiet when v(xpix.pulse)=$&half rise=12",
        f"let quiet_from = quiet + {QUIET[0]:g}",
        f"let quiet_to = quiet + {QUIET[1]:g}",
        "meas tran static_w avg supply_power from=$&quiet_from to=$&quiet_to",
        "let static_uw = 1e6 * static_w",
        "let switching_fj = (supply_w - static_w) * period_ns * 1e6",
        "print static_uw switching_fj",
        ".endc", ".end"]) + "\n"


def logic_deck():
    return "\n".join([
        "* logic as kit gates counting at the full-count period",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.path.join(os.environ['PDK_ROOT'], frames.KIT_CELLS)}",
        f".include {GATES}",
        "vsup vdd 0 {vdd}",
        f"vpulse pulse_source 0 pulse(0 {{vdd}} 300n 1n 1n 9n {FULL_PERIOD:.6e})", "rpulse pulse_source pulse 100",
        "vcount count_source 0 pwl(0 0 100n 0 101n {vdd})", "rcount count_source count 100",
        "vlate late_source 0 pwl(0 0 140n 0 141n {vdd})", "rlate late_source count_late 100",
        "vninit ninit_source 0 pwl(0 0 180n 0 181n {vdd})", "rninit ninit_source ninit 100",
        "vclk clk 0 0", "vqin qin 0 0",
        "xlogic vdd 0 pulse clk count count_late ninit qin qout full pixel_logic_gates",
        "cqout qout 0 20f", "cfull full 0 10f",
        ".csparam supply={vdd}",
        ".save i(vsup)",
        ".control",
        f"tran 1n {LOGIC_WINDOW[1]:.6e}",
        "let supply_power = -$&supply * i(vsup)",
        f"meas tran supply_w avg supply_power from={LOGIC_WINDOW[0]:.6e} to={LOGIC_WINDOW[1]:.6e}",
        "let total_uw = 1e6 * supply_w",
        "print total_uw",
        ".endc", ".end"]) + "\n"


def communication_deck(folder, offset_word, threshold):
    schedule = Schedule(offset_word, frames.GAIN_WORD)
    phase = schedule.first
    return "\n".join([
        "* one communication phase, logic as kit gates",
        *frames.pixel_lines(gates_view()),
        f"idet vdet det {frames.DARK + FULL_SIGNAL:.6e}", "cdet det vdet 15p",
        *deck_lines(schedule),
        *frames.reset_state(os.path.join(folder, "reset_state"), offset_word, frames.GAIN_WORD, frames.DARK + FULL_SIGNAL, 15e-12),
        ".csparam supply={vdd}",
        *frames.SOLVER.netlist_lines(threshold),
        ".save i(vsup) i(vvrefh) i(vvrefo)",
        ".control",
        *frames.SOLVER.control_lines(phase.end),
        *power_lines((phase.start, phase.end)),
        ".endc", ".end"]) + "\n"


def printed(folder, name):
    with open(os.path.join(folder, "run.log"), errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) == 3 and words[0] == name and words[1] == "=":
                return float(words[2])
    raise ValueError(f"{folder}/run.log prints no {name}")


def frame_average(acquisition_uw, logic_uw, communication_uw):
    return (ACQUISITION * (acquisition_uw + logic_uw) + (FRAME - ACQUISITION) * communication_uw) / FRAME


def power_task(name, offset_word, threshold):
    """One of the three decks, its reset state included, run to its printed figures."""
    def task():
        folder = frames.run_folder(name)
        text = {"acquisition": lambda: acquisition_deck(folder, offset_word, threshold), "logic": logic_deck,
                "communication": lambda: communication_deck(folder, offset_word, threshold)}[name]()
        frames.simulate(folder, text)
        return folder
    return task


def main():
    offset_word = frames.dark_code()
    # the pixel decks run with the frame solver and its step guard (doc/failures/frame_timestep.md)
    threshold = frames.clear_threshold()
    folders = frames.run_all({name: power_task(name, offset_word, threshold) for name in ("acquisition", "logic", "communication")})
    found = {"offset_word": offset_word}
    for name, folder in folders.items():
        found[f"{name}_uw"] = printed(folder, "total_uw")
    for name in ("period_ns", "supply_uw", "reference_uw", "static_uw", "switching_fj", "pins_uw"):
        found[name] = printed(folders["acquisition"], name)
    if found["period_ns"] > FULL_PERIOD * 1e9:
        raise ValueError(f"the acquisition deck counts every {found['period_ns']:.4g} ns, short of full count")
    found["total_uw"] = frame_average(found["acquisition_uw"], found["logic_uw"], found["communication_uw"])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
