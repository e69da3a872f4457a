"""Whole-pixel frames for the benches that compare readings: each reading is its own
ngspice run of the pixel at the corner that signoff gives, and the runs of one bench go
side by side."""

import argparse
import os
import re
import subprocess
import sys
from time import sleep

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_post  # noqa: E402
from stimulus import Schedule, deck_lines  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GAIN_WORD = 226
DARK = 5e-6
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", re.M)


STEP = 2e-9

# Solver of the whole-pixel decks (doc/failures/frame_timestep.md, runs/solver.txt). KLU as the
# linear solver and trtol 7, which xtrtol keeps with the logic's XSPICE devices. The step guard
# is a capacitor on a node of its own, driven by a source that reads the reset path's timing
# node and the comparator output and draws no current from them: its charge bends where either
# passes mid-supply, so the step is short when a pulse ends or a decision is made and never
# jumps across one. A step that jumped across one failed to converge, and the run then stopped
# with timestep too small.
# The guard makes a stop rare, not impossible: a frame at tt still stopped once after 605
# counts, so the frame bench runs a second copy with trtol 1, whose steps are shorter, beside
# the first and takes the first that reaches the read-out.
TRTOL = 7
FALLBACK_TRTOL = 1


def solver_lines(trtol=TRTOL):
    return [
        f".option klu trtol={trtol}",
        "bguard guard 0 v = tanh((v(xpix.xreset.width)-{vdd/2})/0.1) + tanh((v(xpix.cmp)-{vdd/2})/0.1)",
        "cguard guard 0 30p",
    ]


SOLVER_CONTROL = [f"set xtrtol={TRTOL}"]


def deck(folder, schedule, signal, cdet, signal_start=0.0, dark=DARK, state=None, trtol=TRTOL):
    """The pixel with the detector, references and control waveforms of one frame, started
    from its reset state, which is found here unless state gives it. The signal joins the dark
    current at signal_start."""
    if signal_start > 0:
        detector = f"idet vdet det pwl(0 {dark:.6e} {signal_start:.6e} {dark:.6e} {signal_start + 1e-6:.6e} {dark + signal:.6e})"
    else:
        detector = f"idet vdet det {dark + signal:.6e}"
    if state is None:
        state = initial_state(folder, schedule, signal, cdet, signal_start, dark)
    return "\n".join([
        f"* frame at {signal:g} A, {cdet:g} F",
        *pixel_lines(logic_view(folder)),
        detector,
        f"cdet det vdet {cdet:.6e}",
        *deck_lines(schedule),
        *state,
        *solver_lines(trtol),
        ".save v(qout) v(xpix.pulse) v(xpix.xsink.src)",
        ".control",
        *SOLVER_CONTROL,
        f"tran 10n {schedule.stop:.6e} 0 {STEP:g}",
        "rusage time",
        "wrdata frame.txt v(qout) v(xpix.pulse) v(xpix.xsink.src)",
        ".endc",
        ".end",
    ]) + "\n"


POWER_RAMP = 5e-6
POWER_UP = 150e-6


def initial_state(folder, schedule, signal, cdet, signal_start=0.0, dark=DARK):
    """The reset state of a frame, with the detector current it has at the start."""
    return reset_state(os.path.join(folder, "reset_state"), schedule.offset_word, schedule.gain_word,
                       dark + (signal if signal_start <= 0 else 0.0), cdet)


RESET_VIEW = [".subckt pixel_logic_view vdd vss pulse clk count count_late ninit qin qout full",
              "rqout qout vss 1k", "rfull full vss 1k", "cpulse pulse vss 2f", "clate count_late vss 2f",
              ".ends pixel_logic_view"]


def reset_state(folder, offset_word, gain_word, current, cdet):
    """Initial conditions for every node of the pixel in its reset state: count and ninit
    low, the register clear and the holds at the loaded words. They are the last point of a
    power-up run with the supply, the references and the detector current ramped together,
    the holds and their gates clamped by bench sources and the register's outputs held low by
    resistors. An operating point does not serve: with the logic in
    d_cosim the analog and event iterations do not settle at ss_cold, and without it gmin
    and source stepping fail there and the fallback ignores the held levels. Frame decks
    hold every node at these levels for their operating point."""
    os.makedirs(folder, exist_ok=True)
    controls = [f"v{name} {name} 0 0" for name in ("count", "ninit", "clk", "edac", "cal", "phi1", "phi2", "qin")]
    ramp = [re.sub(r"^(v\w+ \w+ 0) (\{vdd\}|[0-9.]+)$", lambda found: f"{found[1]} pwl(0 0 {POWER_RAMP:g} {found[2]})", part)
            for line in (*pixel_lines(RESET_VIEW), *controls) for part in line.split("\n")]
    clamps = [f"vclamp_{name.split('.')[-1]} {name} 0 {level:.6f}" for name, level in hold_levels(offset_word, gain_word).items()]
    simulate(folder, "\n".join([
        "* pixel powered up in its reset state",
        *ramp,
        f"idet vdet det pwl(0 0 {POWER_RAMP:g} {current:.6e})",
        f"cdet det vdet {cdet:.6e}",
        *clamps,
        ".control",
        f"tran 50n {POWER_UP:g} 0 50n uic",
        "write power_up.raw all",
        ".endc",
        ".end",
    ]) + "\n")
    names, levels = last_point(os.path.join(folder, "power_up.raw"))
    return [f".ic v({name})={level:.6g}" for name, level in zip(names, levels) if keep_node(name)]


def keep_node(name):
    """Nodes that the frame deck shares with the reset-state deck: no device-internal node,
    nothing inside the logic view, and no node that a source fixes."""
    return "#" not in name and not name.startswith("xpix.xlogic") and not name.endswith("_source") and name not in ("vdd", "vdet")


def last_point(path):
    """Node names and levels at the last point of an ngspice binary raw file, which holds
    one operating point or the run that ends in it."""
    with open(path, "rb") as stream:
        header = {}
        names = []
        while True:
            line = stream.readline().decode("latin-1")
            if not line:
                raise ValueError(f"{path} ends before its binary data")
            key, _, value = line.partition(":")
            if key == "Variables":
                for _ in range(int(header["No. Variables"])):
                    names.append(stream.readline().decode("latin-1").split()[1])
            elif key == "Binary":
                break
            else:
                header[key] = value.strip()
        count, points = len(names), int(header.get("No. Points", 0))
        data = np.frombuffer(stream.read(), dtype=np.float64)
    if points < 1 or data.size != count * points or "complex" in header.get("Flags", ""):
        raise ValueError(f"{path} holds {data.size} values, not {points} real points of {count}")
    last = data.reshape(points, count)[-1]
    voltages = [(name[2:-1], level) for name, level in zip(names, last) if name.startswith("v(")]
    if not voltages:
        raise ValueError(f"{path} holds no node voltage")
    return [name for name, _ in voltages], np.array([level for _, level in voltages])


KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def logic_view(folder):
    """The logic in d_cosim behind kit buffers, reading its model through a link in the run
    folder."""
    link = os.path.join(folder, "logic.vvp")
    if not os.path.lexists(link):
        os.symlink(os.path.join(ROOT, "build/logic/pixel_logic_cosim.vvp"), link)
    cosim = open(os.path.join(ROOT, "circuits/logic_cosim.sp")).read().replace('"$ROOT/build/logic/pixel_logic_cosim.vvp"', '"./logic.vvp"')
    return [cosim, ".subckt pixel_logic_view vdd vss pulse clk count count_late ninit qin qout full",
            "xcosim vdd vss pulse clk count count_late ninit qin qout full logic_cosim", ".ends pixel_logic_view"]


def pixel_lines(view):
    """Models, blocks and the logic view, the supply, the detector's resistor and the
    references through their source impedance. The deck adds the detector's current and
    capacitance and the controls."""
    return [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.join(os.environ['PDK_ROOT'], KIT_CELLS)}",
        f".include {os.path.join(ROOT, 'circuits/pixel.sp')}",
        *view,
        "vsup vdd 0 {vdd}",
        "vdet vdet 0 0.9",
        "rdet vdet det 1meg",
        *(f"v{name} {name}_source 0 {level}\nr{name} {name}_source {name} 1k\nc{name} {name} 0 100p"
          for name, level in (("vrefh", 0.9), ("vrefo", 0.5), ("vrefl", 0))),
        "xpix vdd 0 det vrefh vrefo vrefl count ninit clk edac cal phi1 phi2 qin qout pixel",
        "cqout qout 0 10f",
    ]


def hold_levels(offset_word, gain_word):
    offset = offset_word * 0.5 / 1024
    gain = gain_word * 0.9 / 1024
    return {"xpix.ofs_hold": offset, "xpix.ofs_gate": offset, "xpix.gain_hold": gain, "xpix.gain_gate": gain}


def run_folder(name):
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    return folder


def start(folder, text):
    """Write one deck into its folder and start ngspice on it."""
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, process):
    """Wait for a run; any ngspice error in its log fails the bench."""
    if process.wait() or ERROR.search(open(os.path.join(folder, "run.log"), errors="replace").read()):
        raise RuntimeError(f"ngspice failed in {folder}: see run.log")


def simulate(folder, text):
    finish(folder, start(folder, text))


def readings(runs, fallback=False):
    """Run the frames of one bench side by side and return the figures of each by name.
    runs maps a name to (schedule, signal, cdet, signal_start). With fallback, each frame also
    runs with FALLBACK_TRTOL beside the first, and the figures come from the first run that
    reaches the read-out; the other one is then stopped."""
    started = {}
    for name, (schedule, signal, cdet, signal_start) in runs.items():
        state = initial_state(run_folder(name), schedule, signal, cdet, signal_start)
        started[name] = []
        for trtol in (TRTOL, FALLBACK_TRTOL) if fallback else (TRTOL,):
            folder = run_folder(name if trtol == TRTOL else f"{name}_trtol{trtol}")
            text = deck(folder, schedule, signal, cdet, signal_start, state=state, trtol=trtol)
            started[name].append((folder, trtol, start(folder, text)))
    found = {}
    for name, attempts in started.items():
        folder, trtol = finish_first(attempts)
        time, (qout, pulse, source) = frame_post.read_columns(os.path.join(folder, "frame.txt"), 3)
        found[name] = frame_post.figures(runs[name][0], time, qout, pulse, source, float(os.environ["SIGNOFF_VDD"]))
        found[name]["cpu_s"] = frame_post.cpu_seconds(os.path.join(folder, "run.log"))
        found[name]["trtol"] = trtol
    return found


def finish_first(attempts):
    """The folder and trtol of the first of the runs that finishes without an error; the runs
    still going are stopped. All failing fails."""
    waiting = list(attempts)
    while waiting:
        ended = [attempt for attempt in waiting if attempt[2].poll() is not None]
        if not ended:
            sleep(5)
            continue
        folder, trtol, process = ended[0]
        waiting.remove(ended[0])
        try:
            finish(folder, process)
        except RuntimeError:
            if not waiting:
                raise
            continue
        for _, _, other in waiting:
            other.kill()
            other.wait()
        return folder, trtol
    raise RuntimeError("no run was started")


def percent_error(value, reference):
    if reference <= 0:
        raise ValueError("the reference reading is empty")
    return abs(value - reference) / reference * 100


RESIDUAL = 44e-9
SUM_LEVEL = 0.45
SWEEP = (0.25, 0.50, 0.0005)


def dark_code(folder_name="dark_sweep"):
    """The offset code that leaves RESIDUAL of the dark current in M5, from a DC sweep of the
    sink level with the real input block holding det at this corner. The hold node is tied
    to the level at which M1 holds sum."""
    folder = run_folder(folder_name)
    simulate(folder, "\n".join([
        "* dark sink sweep",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vbp vbn vbl vbpc ptat_bias",
        "vdet vdet 0 0.9",
        f"idet vdet det {DARK:.6e}",
        "rdet vdet det 1meg",
        "xinput vdd 0 det hold vbp vbn vbl input_rgc",
        f"vhold hold 0 {SUM_LEVEL}",
        f"vofs ofs_gate 0 {SWEEP[0]}",
        "xsink vdd 0 det ofs_gate vbp vbn dark_sink",
        ".control",
        f"dc vofs {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
        "wrdata sweep.txt i(vhold)",
        ".endc",
        ".end",
    ]) + "\n")
    level, (through_m5,) = frame_post.read_columns(os.path.join(folder, "sweep.txt"), 1)
    return code_for(level, -through_m5, -RESIDUAL)


def code_for(level, current, wanted):
    """The offset code whose level gives the wanted current, on a rising sweep."""
    if not (current[0] < wanted < current[-1]) or (current.size > 1 and (current[1:] < current[:-1]).any()):
        raise ValueError(f"the sweep from {current[0]:.3e} to {current[-1]:.3e} A does not rise through {wanted:.3e} A")
    return int(round(float(np.interp(wanted, current, level)) * 1024 / 0.5))


# The first acquisition lasts 4 us so that the sink has settled from the offset refresh of
# communication A before count falls: at ss_cold it needs about 2.7 us to come within 2 nA,
# and the sink's excursion in communication B is read against that settled level.
FRAME_FIRST_ACQUISITION = 4e-6


def frame(offset_word):
    """One frame at 1.00 uA over the dark current, words loaded serially, count read out. The
    offset word is the dark code at the corner, which at tt is the nominal word."""
    schedule = Schedule(offset_word, GAIN_WORD, first_acquisition=FRAME_FIRST_ACQUISITION)
    found = readings({"frame": (schedule, 1e-6, 15e-12, 0.0)}, fallback=True)["frame"]
    return {"offset_word": offset_word, **found, "cpu_s_per_pulse": found["cpu_s"] / max(found["pulses"], 1)}


def input_capacitance(offset_word):
    """Two consecutive frames at 500 nA, with 15 pF and with 1 pF: a first acquisition, the
    communication in which det stores its charge, and the measured acquisition."""
    schedule = Schedule(offset_word, GAIN_WORD, first_acquisition=12e-6)
    found = readings({"cdet_15p": (schedule, 500e-9, 15e-12, 0.0), "cdet_1p": (schedule, 500e-9, 1e-12, 0.0)})
    large, small = found["cdet_15p"]["reading"], found["cdet_1p"]["reading"]
    return {"offset_word": offset_word, "reading_15p": large, "reading_1p": small,
            "error_pct": percent_error(large, small)}


def linearity_figures(dark, low, high, acquisition):
    """The 1.00 uA reading less dark against ten times the 100 nA reading less dark, and the
    charge that one count stands for at each signal."""
    if low <= dark or high <= dark:
        raise ValueError(f"readings {dark}, {low}, {high} do not rise with the signal")
    return {
        "dark_reading": dark, "reading_100n": low, "reading_1u": high,
        "error_pct": percent_error(high - dark, 10 * (low - dark)),
        "charge_100n_fc": 100e-9 * acquisition / (low - dark) * 1e15,
        "charge_1u_fc": 1e-6 * acquisition / (high - dark) * 1e15,
    }


DARK_CONFIRM = (8, 64)
SIGNAL_SETTLE = 10e-6
PHASES = ("offset", "gain")


def linearity(offset_word, acquisition=96e-6):
    """Dark, 100 nA and 1.00 uA readings in each refresh phase: the measured acquisition
    follows the refresh of one hold and comes one frame after the refresh of the other. The
    first acquisition sees the signal only over its last SIGNAL_SETTLE, so that det has settled
    at the signal before the measured frame."""
    offset_word = offset_word if offset_word is not None else dark_code()
    runs = {}
    for phase in PHASES:
        schedule = Schedule(offset_word, GAIN_WORD, acquisition, first_acquisition=acquisition, last_refresh=phase)
        onset = schedule.first_count[1] - SIGNAL_SETTLE
        for name, signal in (("dark", 0.0), ("signal_100n", 100e-9), ("signal_1u", 1e-6)):
            runs[f"{phase}_{name}"] = (schedule, signal, 15e-12, onset)
    return {"offset_word": offset_word, **phase_figures(readings(runs), acquisition)}


def phase_figures(found, acquisition):
    """Linearity in each refresh phase from its own dark frame, and the worse of the two."""
    figures = {}
    for phase in PHASES:
        dark = found[f"{phase}_dark"]["reading"]
        if not DARK_CONFIRM[0] <= dark <= DARK_CONFIRM[1]:
            raise ValueError(f"the dark frame after the {phase} refresh reads {dark}, outside {DARK_CONFIRM}")
        each = linearity_figures(dark, found[f"{phase}_signal_100n"]["reading"], found[f"{phase}_signal_1u"]["reading"], acquisition)
        figures.update({f"{phase}_{name}": value for name, value in each.items()})
    figures["error_pct"] = max(figures[f"{phase}_error_pct"] for phase in PHASES)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("frame", "input_cap", "linearity", "linearity_20k"))
    parser.add_argument("--offset-word", type=int, help="default: the dark code from the sink sweep")
    args = parser.parse_args()
    if args.bench == "frame":
        found = frame(args.offset_word if args.offset_word is not None else dark_code())
    elif args.bench == "input_cap":
        found = input_capacitance(args.offset_word if args.offset_word is not None else dark_code())
    else:
        found = linearity(args.offset_word, 96e-6 if args.bench == "linearity" else 46e-6)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
