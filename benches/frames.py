"""Whole-pixel frames for the frame, linearity and input_cap benches: each reading is its own
ngspice run of the pixel at the corner that signoff gives."""

import argparse
import concurrent.futures
import dataclasses
import fcntl
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame_post  # noqa: E402
from stimulus import Schedule, deck_lines  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GAIN_WORD = 226
DARK = 5e-6
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!: time reversal \()|Timestep too small|simulation\(s\) aborted", re.M)

# netlist names
PIXEL = "xpix vdd 0 det vrefh vrefo vrefl count ninit clk edac cal phi1 phi2 qin qout pixel"
TIMING = "xpix.xreset.width"
CLEAR = "xpix.xreset.clear"
CMP = "xpix.cmp"
DECISION = ("xpix.xcmp.out", "xpix.xcmp.x")
PULSE = "xpix.pulse"
SINK_SOURCE = "xpix.xsink.src"
OFFSET_HOLD = ("xpix.ofs_hold", "xpix.ofs_gate")
GAIN_HOLD = ("xpix.gain_hold", "xpix.gain_gate")
LOGIC = "xpix.xlogic"
RESET_PATH = "reset_path"
RESET_PATH_INPUTS = {"vdd": "{vdd}", "cmp": "0", "count": "{vdd}", "full": "0", "vbn": "0.3"}


@dataclasses.dataclass(frozen=True)
class Solver:
    """Solver of the whole-pixel decks. The step guard is an ideal capacitor on a node of its
    own, driven by a source that reads the one-shot's timing node, the comparator's decision
    node and its two inverters, and the pulse latch's output, and draws no current from them.
    Its charge bends where the timing node passes the clear inverter's threshold and where the
    comparator's nodes and pulse pass mid-supply, so a step never spans the end of a pulse, the
    latch's turn or a decision, from which the Newton iteration did not recover
    (doc/failures/frame_timestep.md)."""

    method: str = "gear"
    reltol: float = 1e-4
    trtol: int = 7
    step: float = 1e-9
    klu: bool = True
    timing_width: float = 0.1
    cmp_width: float = 0.1
    guard_cap: float = 30e-12
    decision_width: float = 0.25
    pulse_width: float = 0.1

    def netlist_lines(self, threshold):
        return [
            *([".option klu"] if self.klu else []),
            f"bguard guard 0 v = tanh((v({TIMING})-{threshold:.4f})/{self.timing_width:g})"
            f" + tanh((v({CMP})-{{vdd/2}})/{self.cmp_width:g})"
            f" + tanh((v({DECISION[0]})-{{vdd/2}})/{self.decision_width:g})"
            f" + tanh((v({DECISION[1]})-{{vdd/2}})/{self.decision_width:g})"
            f" + tanh((v({PULSE})-{{vdd/2}})/{self.pulse_width:g})",
            f"cguard guard 0 {self.guard_cap:g}",
        ]

    def control_lines(self, stop):
        # ngspice lowers trtol to 1 for a deck with XSPICE devices unless xtrtol is set
        return [
            *([f"set xtrtol={self.trtol}"] if self.trtol > 1 else []),
            f"option method={self.method} reltol={self.reltol:g} trtol={self.trtol}",
            f"tran {max(self.step, 10e-9):g} {stop:.6e} 0 {self.step:g}",
        ]


SOLVER = Solver()
REFERENCE = dataclasses.replace(SOLVER, method="gear", reltol=1e-5, trtol=1)


def clear_threshold(folder_name="clear_threshold"):
    """Level of the timing node at which the clear inverter's output crosses mid-supply,
    from a DC sweep of the reset path alone with that node forced."""
    instance = TIMING.split(".")[1]
    ports = ["0" if port == "vss" else port for port in subckt_ports(RESET_PATH)]
    folder = run_folder(folder_name)
    simulate(folder, "\n".join([
        "* clear inverter threshold",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *(f"v{port} {port} 0 {level}" for port, level in RESET_PATH_INPUTS.items()),
        f"{instance} {' '.join(ports)} {RESET_PATH}",
        f"vtiming {inside(TIMING)} 0 0",
        ".csparam supply={vdd}",
        ".control",
        "dc vtiming 0 $&supply 0.001",
        f"wrdata threshold.txt v({inside(CLEAR)})",
        ".endc",
        ".end",
    ]) + "\n")
    level, (clear,) = frame_post.read_columns(os.path.join(folder, "threshold.txt"), 1)
    return falling_crossing(level, clear, float(os.environ["SIGNOFF_VDD"]) / 2)


def inside(name):
    """A pixel node's name within its block's own instance."""
    return name.split(".", 1)[1]


def falling_crossing(level, output, middle):
    """The input level at which an inverting output first falls through middle."""
    below = np.flatnonzero((output[:-1] >= middle) & (output[1:] < middle))
    if output[0] < middle or below.size == 0:
        raise ValueError(f"the output does not fall through {middle:.3f} V over the sweep")
    k = below[0]
    return float(level[k] + (output[k] - middle) / (output[k] - output[k + 1]) * (level[k + 1] - level[k]))


def subckt_ports(name, path=None):
    """Port names of a subcircuit in the cells that signoff gives."""
    lines = open(path or os.environ["SIGNOFF_NETLIST"]).read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {name} in the netlist")


def deck(folder, schedule, signal, cdet, threshold, signal_start=0.0, dark=DARK, state=None, solver=SOLVER):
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
        *solver.netlist_lines(threshold),
        f".save v(qout) v({PULSE}) v({SINK_SOURCE})",
        ".control",
        *solver.control_lines(schedule.stop),
        "rusage all",
        "inventory",
        f"wrdata frame.txt v(qout) v({PULSE}) v({SINK_SOURCE})",
        ".endc",
        ".end",
    ]) + "\n"


POWER_RAMP = 5e-6
POWER_UP = 150e-6
# one offset share near the end of the power-up run: edac high over this window, phi2 high for
# 78 ns in it, cal low
SHARE_EDAC = (POWER_UP - 3e-6, POWER_UP - 2e-6)
SHARE_PHI2 = (POWER_UP - 2.9e-6, POWER_UP - 2.822e-6)


def pulse_source(name, window):
    """A control source at 0 but high, at vdd, over one window with 1 ns edges."""
    start, end = window
    return f"v{name} {name} 0 pwl(0 0 {start:g} 0 {start + 1e-9:g} {{vdd}} {end:g} {{vdd}} {end + 1e-9:g} 0)"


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
    hold every node at these levels for their operating point. One offset share, with the holds
    still clamped, leaves the offset share's gate off below vss, as each offset refresh leaves it
    in operation; from power-up alone it would float near vss."""
    os.makedirs(folder, exist_ok=True)
    controls = [f"v{name} {name} 0 0" for name in ("count", "ninit", "clk", "cal", "phi1", "qin")]
    controls += [pulse_source("edac", SHARE_EDAC), pulse_source("phi2", SHARE_PHI2)]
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
    return "#" not in name and not name.startswith(LOGIC) and not name.endswith("_source") and name not in ("vdd", "vdet")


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
        PIXEL,
        "cqout qout 0 10f",
    ]


def hold_levels(offset_word, gain_word):
    offset = offset_word * 0.5 / 1024
    gain = gain_word * 0.9 / 1024
    return {**{name: offset for name in OFFSET_HOLD}, **{name: gain for name in GAIN_HOLD}}


def run_folder(name):
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    return folder


RUNNING = {}
RUNNING_LOCK = threading.Lock()
STOPPING = threading.Event()
OWN_CORE = threading.Lock()
SPARE_WAIT = 2.0
RANK = threading.local()
WAITING = []


def spare_cores():
    """Lock files of the cores that the benches of one run share beyond the one that signoff
    gives each of them, from the folder named by FRAME_SPARE. None when it is unset."""
    folder = os.environ.get("FRAME_SPARE")
    if not folder:
        return []
    if not os.path.isdir(folder):
        raise ValueError(f"FRAME_SPARE names {folder!r}, which is not a folder")
    return sorted(os.path.join(folder, name) for name in os.listdir(folder))


def take_core():
    """Wait for the bench's own core or a spare one. A spare core is held by an exclusive
    lock on its file, which the system drops if the bench dies. Of the runs waiting, the one
    whose task run_all listed first takes the next free core."""
    rank = getattr(RANK, "value", 0)
    with RUNNING_LOCK:
        WAITING.append(rank)
    try:
        while True:
            with RUNNING_LOCK:
                first = rank == min(WAITING)
            if first:
                core = free_core()
                if core is not False:
                    return core
            if STOPPING.is_set():
                raise RuntimeError("no run started, another run of the bench has failed")
            time.sleep(SPARE_WAIT if first else SPARE_WAIT / 4)
    finally:
        with RUNNING_LOCK:
            WAITING.remove(rank)


def free_core():
    """The own core (None) or the stream of a spare one, or False when all are busy."""
    if OWN_CORE.acquire(blocking=False):
        return None
    for path in spare_cores():
        stream = open(path, "a")
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return stream
        except BlockingIOError:
            stream.close()
    return False


def give_core(core):
    if core is None:
        OWN_CORE.release()
    else:
        fcntl.flock(core, fcntl.LOCK_UN)
        core.close()


def start(folder, text):
    """Write one deck into its folder and start ngspice on it once a core is free."""
    core = take_core()
    with RUNNING_LOCK:
        if STOPPING.is_set():
            give_core(core)
            raise RuntimeError(f"{folder} not started, another run of the bench has failed")
        with open(os.path.join(folder, "run.sp"), "w") as stream:
            stream.write(text)
        with open(os.path.join(folder, "run.log"), "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        RUNNING[process] = core
    return process


def finish(folder, process):
    """Wait for a run and give back its core; any ngspice error in its log fails the bench."""
    code = process.wait()
    with RUNNING_LOCK:
        give_core(RUNNING.pop(process))
    if code or ERROR.search(open(os.path.join(folder, "run.log"), errors="replace").read()):
        raise RuntimeError(f"ngspice failed in {folder}: see run.log")


def simulate(folder, text):
    finish(folder, start(folder, text))


def run_all(tasks):
    """Call every task, each of which runs ngspice one run at a time, and return their results
    by name. A run waits for the bench's own core or a spare one, so the bench keeps one
    ngspice run busy, and more while spare cores are free. Tasks take cores in the order
    given. The first failure stops the runs still going and is raised."""
    STOPPING.clear()

    def ranked(rank, task):
        RANK.value = rank
        return task()

    with concurrent.futures.ThreadPoolExecutor(max(1, len(tasks))) as pool:
        futures = {pool.submit(ranked, rank, task): name for rank, (name, task) in enumerate(tasks.items())}
        done, waiting = concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        failed = [future for future in done if future.exception()]
        if failed:
            for future in waiting:
                future.cancel()
            with RUNNING_LOCK:
                STOPPING.set()
                for process in RUNNING:
                    process.kill()
            raise failed[0].exception()
    return {name: future.result() for future, name in futures.items()}


def frame_task(name, schedule, signal, cdet, threshold, signal_start=0.0, labels=("",)):
    """One frame from its own reset state to its read-out figures, by label, one label for
    each measured acquisition of the schedule. The first label also carries the run's solver
    counts and notices, with the cost a pulse taken over the pulses of every measured
    acquisition."""
    if len(labels) != len(schedule.windows):
        raise ValueError(f"{len(labels)} labels for {len(schedule.windows)} measured acquisitions")

    def task():
        folder = run_folder(name)
        simulate(folder, deck(folder, schedule, signal, cdet, threshold, signal_start))
        time, (qout, pulse, source) = frame_post.read_columns(os.path.join(folder, "frame.txt"), 3)
        supply = float(os.environ["SIGNOFF_VDD"])
        found = [frame_post.figures(window, time, qout, pulse, source, supply) for window in schedule.windows]
        log = open(os.path.join(folder, "run.log"), errors="replace").read()
        spent = {**frame_post.cost(log, max(sum(each["pulses"] for each in found), 1)),
                 "time_reversals": frame_post.time_reversals(log)}
        return {label: {**each, **(spent if k == 0 else {})} for k, (label, each) in enumerate(zip(labels, found))}
    return task


def readings(runs, threshold, labels=("",)):
    """Figures of each frame by name; runs maps a name to (schedule, signal, cdet,
    signal_start). A run with several measured acquisitions gives one reading for each
    label, named label_name."""
    found = run_all({name: frame_task(name, schedule, signal, cdet, threshold, signal_start, labels)
                     for name, (schedule, signal, cdet, signal_start) in runs.items()})
    return {"_".join(filter(None, (label, name))): each for name, by_label in found.items() for label, each in by_label.items()}


def checked(found):
    """The frames' figures, once every reading agrees with its own comparator pulses.
    The Icarus shim reports a time reversal when ngspice rejects a point past a logic
    event. The notice alone fails nothing, because the read-out check shows whether the
    register kept the right state, so the notices are only counted."""
    wrong = {name: figures["readout_errors"] for name, figures in found.items() if figures["readout_errors"]}
    if wrong:
        raise ValueError("read-out differs from the comparator pulses in " +
                         ", ".join(f"{name} by {errors}" for name, errors in wrong.items()))
    return found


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
FIRST_ACQUISITION = 4e-6
FRAME = 96e-6


def frame(offset_word):
    """One frame at 1.00 uA over the dark current, words loaded serially, count read out. The
    offset word is the dark code at the corner, which at tt is the nominal word."""
    schedule = Schedule(offset_word, GAIN_WORD, first_acquisition=FIRST_ACQUISITION)
    found = readings({"frame": (schedule, 1e-6, 15e-12, 0.0)}, clear_threshold())["frame"]
    return {"offset_word": offset_word, **found}


# det must settle from the offset refresh of communication A with 15 pF as with 1 pF, so
# that the two readings differ only by the charge that det stores in communication B
INPUT_CAP_FIRST_ACQUISITION = 12e-6


def input_capacitance(offset_word):
    """500 nA with 15 pF and with 1 pF, the signal flowing from the start: a short first
    acquisition, the communication in which det stores its charge while pulses are blanked,
    and the measured acquisition."""
    schedule = Schedule(offset_word, GAIN_WORD, first_acquisition=INPUT_CAP_FIRST_ACQUISITION)
    found = checked(readings({"cdet_15p": (schedule, 500e-9, 15e-12, 0.0), "cdet_1p": (schedule, 500e-9, 1e-12, 0.0)},
                             clear_threshold()))
    large, small = found["cdet_15p"]["reading"], found["cdet_1p"]["reading"]
    return {"offset_word": offset_word, "reading_15p": large, "reading_1p": small,
            "error_pct": percent_error(large, small), **costs(found)}


def costs(found):
    """Pulses of each reading, the cost of each run, and the notices of all of them."""
    figures = {f"{name}_pulses": each["pulses"] for name, each in found.items()}
    for name, each in found.items():
        if "iterations" in each:
            for figure in ("iterations", "evaluations_per_pulse", "cpu_s"):
                figures[f"{name}_{figure}"] = each[figure]
    figures["time_reversals"] = sum(each.get("time_reversals", 0) for each in found.values())
    return figures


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


# dark reading aimed at, counts a code and the sane range, all over a 96 us acquisition
DARK_TARGET = 32
COUNTS_PER_CODE = 4.7
DARK_RANGE = (8, 64)


def corrected_code(code, reading, acquisition=FRAME):
    """One secant step from the confirming dark reading toward DARK_TARGET. A larger code
    sinks more current and lowers the reading. A reading of 0 or full scale is clipped and
    says nothing about the size of the step."""
    scale = acquisition / FRAME
    if not 0 < reading < 2**10 - 1:
        raise ValueError(f"the confirming dark frame at offset code {code} reads {reading} counts, "
                         "a clipped reading from which no code can be found")
    corrected = code + int(round((reading - DARK_TARGET * scale) / (COUNTS_PER_CODE * scale)))
    if not 0 <= corrected < 2**10:
        raise ValueError(f"the confirming dark frame reads {reading} counts, which moves offset code {code} to {corrected}")
    return corrected


PHASES = ("offset", "gain")
# The confirming dark frame counts over half an acquisition: at 16 counts and 2.35 counts a code
# it still places the code within about a fifth of a code, and it is the first run of the
# bench's longest chain, which the 1.00 uA run ends.
CONFIRM_SHARE = 0.5
# The signal flows from power-up, because the input block takes some 50 us to settle after a
# step of the signal. Communications A and B both refresh the offset hold, so that its step
# from the level that the power-up clamps to the converted one settles within the first
# acquisition. C refreshes the gain hold, and in the acquisition after it the offset hold has
# drooped for a whole frame. The first acquisition ends once the pulse period has settled from
# power-up: at ss_cold the dark period comes within 0.2% of its settled value about 30 us
# after count rises, 100 nA within 12 us and 1.00 uA within 4 us (doc/failures/frame_run_time.md).
# The 1.00 uA run, the longest, takes 12 us. Each run: its signal and first acquisition.
LINEARITY_RUNS = {"signal_1u": (1e-6, 12e-6), "signal_100n": (100e-9, 40e-6), "dark": (0.0, 40e-6)}


def linearity(offset_word=None, acquisition=FRAME):
    """Dark, 100 nA and 1.00 uA readings in each refresh phase, with the offset code from the
    sweep corrected by one confirming dark frame of half an acquisition. Each run reads the
    frame after an offset refresh and then the frame after a gain refresh."""
    threshold = clear_threshold()
    sweep_code = offset_word if offset_word is not None else dark_code()
    confirm = Schedule(sweep_code, GAIN_WORD, acquisition * CONFIRM_SHARE, first_acquisition=FIRST_ACQUISITION)
    found = checked(readings({"confirm_dark": (confirm, 0.0, 15e-12, 0.0)}, threshold))
    code = corrected_code(sweep_code, found["confirm_dark"]["reading"], confirm.acquisition)

    # longest runs first, so that the bench ends sooner when it has spare cores
    runs = {name: (Schedule(code, GAIN_WORD, acquisition, first_acquisition=first,
                            first_refresh="offset", last_refresh="offset", then_refresh="gain"), signal, 15e-12, 0.0)
            for name, (signal, first) in LINEARITY_RUNS.items()}
    found.update(checked(readings(runs, threshold, labels=PHASES)))
    return {"dark_code_sweep": sweep_code, "confirm_reading": found["confirm_dark"]["reading"], "dark_code": code,
            "clear_threshold_v": threshold, **phase_figures(found, acquisition), **costs(found)}


def phase_figures(found, acquisition):
    """Linearity in each refresh phase from its own dark frame, and the worse of the two."""
    scale = acquisition / FRAME
    figures = {}
    for phase in PHASES:
        dark = found[f"{phase}_dark"]["reading"]
        if not DARK_RANGE[0] * scale <= dark <= DARK_RANGE[1] * scale:
            raise ValueError(f"the dark frame after the {phase} refresh reads {dark} counts with the corrected code, "
                             f"outside {DARK_RANGE[0] * scale:g} to {DARK_RANGE[1] * scale:g}")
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
        found = linearity(args.offset_word, FRAME if args.bench == "linearity" else 46e-6)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
