import os
import subprocess
import sys
import threading
import time

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import frames  # noqa: E402
from stimulus import Schedule  # noqa: E402


def test_linear_readings_give_no_error():
    found = frames.linearity_figures(32, 32 + 72, 32 + 720, 96e-6)
    assert found["error_pct"] == pytest.approx(0)
    assert found["charge_1u_fc"] == pytest.approx(133.33, rel=1e-3)
    assert found["charge_100n_fc"] == pytest.approx(133.33, rel=1e-3)


def test_compressed_high_reading_is_an_error():
    found = frames.linearity_figures(32, 32 + 72, 32 + 698, 96e-6)
    assert found["error_pct"] == pytest.approx(22 / 720 * 100, rel=1e-6)


def test_error_is_a_magnitude_in_both_directions():
    low = frames.linearity_figures(30, 102, 740, 96e-6)["error_pct"]
    high = frames.linearity_figures(30, 102, 760, 96e-6)["error_pct"]
    assert low == pytest.approx(high)
    assert low == pytest.approx(10 / 720 * 100, rel=1e-6)


def test_readings_that_do_not_rise_fail():
    with pytest.raises(ValueError):
        frames.linearity_figures(40, 40, 700, 96e-6)
    with pytest.raises(ValueError):
        frames.linearity_figures(40, 100, 30, 96e-6)


def test_percent_error_against_an_empty_reference_fails():
    assert frames.percent_error(396, 400) == pytest.approx(1.0)
    assert frames.percent_error(404, 400) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        frames.percent_error(10, 0)


def test_code_for_the_dark_current():
    level = np.linspace(0.30, 0.45, 301)
    current = level / 75e3
    code = frames.code_for(level, current, 5e-6 - 44e-9)
    assert code == round((5e-6 - 44e-9) * 75e3 * 1024 / 0.5)


def test_code_for_a_sweep_that_misses_fails():
    level = np.linspace(0.30, 0.45, 301)
    with pytest.raises(ValueError):
        frames.code_for(level, level / 150e3, 5e-6)
    with pytest.raises(ValueError):
        frames.code_for(level, -level / 75e3, 5e-6)


def phase_readings(offset_phase, gain_phase):
    names = ("dark", "signal_100n", "signal_1u")
    found = {}
    for phase, values in (("offset", offset_phase), ("gain", gain_phase)):
        for name, value in zip(names, values):
            found[f"{phase}_{name}"] = {"reading": value}
    return found


def test_worse_phase_is_reported_in_both_orders():
    linear, bent = (32, 104, 752), (32, 104, 730)
    first = frames.phase_figures(phase_readings(linear, bent), 96e-6)
    second = frames.phase_figures(phase_readings(bent, linear), 96e-6)
    assert first["error_pct"] == pytest.approx(22 / 720 * 100, rel=1e-6)
    assert second["error_pct"] == pytest.approx(first["error_pct"])
    assert first["offset_error_pct"] == pytest.approx(0)
    assert second["gain_error_pct"] == pytest.approx(0)


def test_each_phase_uses_its_own_dark_frame():
    found = frames.phase_figures(phase_readings((32, 104, 752), (40, 112, 760)), 96e-6)
    assert found["gain_error_pct"] == pytest.approx(0)
    assert found["gain_dark_reading"] == 40


def test_dark_frame_outside_its_range_fails():
    with pytest.raises(ValueError):
        frames.phase_figures(phase_readings((0, 70, 700), (32, 104, 752)), 96e-6)
    with pytest.raises(ValueError):
        frames.phase_figures(phase_readings((32, 104, 752), (200, 270, 900)), 96e-6)


def test_missing_phase_fails():
    found = phase_readings((32, 104, 752), (32, 104, 752))
    del found["gain_signal_1u"]
    with pytest.raises(KeyError):
        frames.phase_figures(found, 96e-6)


def raw_file(path, names, values, points=1):
    header = ["Title: test", "Plotname: Operating Point", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    header += ["Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.array(values, dtype=np.float64).tobytes())
    return path


def test_levels_by_node_at_the_last_point(tmp_path):
    path = raw_file(tmp_path / "state.raw", ["v(det)", "i(vsup)", "v(xpix.vbp)"], [0.93, -4.5e-6, 0.85])
    names, levels = frames.last_point(path)
    assert names == ["det", "xpix.vbp"]
    assert levels.tolist() == [0.93, 0.85]
    run = raw_file(tmp_path / "run.raw", ["time", "v(det)"], [0.0, 1.1, 4e-5, 0.92], points=2)
    assert frames.last_point(run)[1].tolist() == [0.92]


def test_cut_or_foreign_raw_file_fails(tmp_path):
    with pytest.raises(ValueError):
        frames.last_point(raw_file(tmp_path / "cut.raw", ["v(det)", "v(hold)"], [0.9]))
    with pytest.raises(ValueError):
        frames.last_point(raw_file(tmp_path / "currents.raw", ["i(vsup)"], [1e-6]))
    cut = tmp_path / "header.raw"
    cut.write_text("Title: test\nNo. Variables: 1\n")
    with pytest.raises(ValueError):
        frames.last_point(cut)


def test_nodes_kept_for_the_frame():
    assert frames.keep_node("xpix.vbp")
    assert frames.keep_node("det")
    assert not frames.keep_node("xpix.xlogic.qout_driven")
    assert not frames.keep_node("n.xpix.xcmp.xmda.nsg13_lv_nmos#gp")
    assert not frames.keep_node("count_source")
    assert not frames.keep_node("vdd")


def test_dark_code_moves_toward_the_target():
    assert frames.corrected_code(723, 80) == 723 + 10
    assert frames.corrected_code(723, 13) == 723 - 4
    assert frames.corrected_code(723, 32) == 723


def test_dark_code_step_scales_with_the_acquisition():
    assert frames.corrected_code(723, 40, acquisition=48e-6) == 723 + 10


def test_clipped_or_impossible_dark_reading_fails():
    for reading in (0, 1023, 1024, -3):
        with pytest.raises(ValueError):
            frames.corrected_code(723, reading)
    with pytest.raises(ValueError):
        frames.corrected_code(1020, 200)
    with pytest.raises(ValueError):
        frames.corrected_code(2, 2)


def test_readout_errors_fail_the_frames():
    good = {"reading": 40, "readout_errors": 0}
    assert frames.checked({"dark": good}) == {"dark": good}
    with pytest.raises(ValueError, match="signal_1u by 3"):
        frames.checked({"dark": good, "signal_1u": {"reading": 700, "readout_errors": 3}})


def test_costs_of_each_frame_and_all_notices():
    each = {"pulses": 100, "iterations": 9e4, "evaluations_per_pulse": 1.8e5, "cpu_s": 110.0}
    found = frames.costs({"a": {**each, "time_reversals": 2}, "b": {**each, "pulses": 7, "time_reversals": 1}})
    assert found["time_reversals"] == 3
    assert found["a_pulses"] == 100 and found["b_pulses"] == 7
    assert found["b_evaluations_per_pulse"] == 1.8e5


def test_readings_of_one_run_share_its_cost():
    each = {"pulses": 100, "iterations": 9e4, "evaluations_per_pulse": 1.8e5, "cpu_s": 110.0, "time_reversals": 2}
    found = frames.costs({"offset_dark": each, "gain_dark": {"pulses": 30}})
    assert found["offset_dark_iterations"] == 9e4 and found["gain_dark_pulses"] == 30
    assert "gain_dark_iterations" not in found and found["time_reversals"] == 2


def test_labels_name_the_readings_of_a_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    merged = Schedule(700, 226, first_refresh="offset", last_refresh="offset", then_refresh="gain")
    with pytest.raises(ValueError, match="1 labels for 2"):
        frames.readings({"dark": (merged, 0.0, 15e-12, 0.0)}, 0.688)

    def run_all(tasks):
        return {name: {"offset": {"reading": 30}, "gain": {"reading": 34}} for name in tasks}

    monkeypatch.setattr(frames, "run_all", run_all)
    found = frames.readings({"dark": (merged, 0.0, 15e-12, 0.0)}, 0.688, labels=frames.PHASES)
    assert found == {"offset_dark": {"reading": 30}, "gain_dark": {"reading": 34}}


def test_linearity_runs_read_both_phases_at_the_corrected_code(monkeypatch):
    monkeypatch.setattr(frames, "clear_threshold", lambda: 0.688)
    given = {}

    def readings(runs, threshold, labels=("",)):
        given.update(runs)
        if "confirm_dark" in runs:
            return {"confirm_dark": {"reading": 16 + 2 * 2.35, "pulses": 21, "readout_errors": 0}}
        counts = {"dark": 32, "signal_100n": 102, "signal_1u": 732}
        return {f"{label}_{name}": {"reading": counts[name], "pulses": counts[name], "readout_errors": 0}
                for name in runs for label in labels}

    monkeypatch.setattr(frames, "readings", readings)
    found = frames.linearity(offset_word=700)
    confirm = given["confirm_dark"][0]
    assert confirm.offset_word == 700
    assert confirm.count[1] - confirm.count[0] == pytest.approx(48e-6)
    assert found["dark_code"] == 702
    for name in ("dark", "signal_100n", "signal_1u"):
        schedule = given[name][0]
        assert schedule.offset_word == 702
        assert [window.before.cal for window in schedule.windows] == [0, 1]
        assert [window.count[1] - window.count[0] for window in schedule.windows] == pytest.approx([96e-6, 96e-6])
    assert given["signal_1u"][0].stop < given["dark"][0].stop == given["signal_100n"][0].stop
    assert found["error_pct"] == pytest.approx(0.0)


def test_threshold_of_a_falling_output():
    level = np.linspace(0, 1.2, 121)
    output = 1.2 / (1 + np.exp((level - 0.7) / 0.02))
    assert frames.falling_crossing(level, output, 0.6) == pytest.approx(0.7, abs=1e-3)
    assert frames.falling_crossing(level, output, 0.3) > 0.7


def test_output_that_does_not_fall_fails():
    level = np.linspace(0, 1.2, 121)
    with pytest.raises(ValueError):
        frames.falling_crossing(level, np.full_like(level, 1.2), 0.6)
    with pytest.raises(ValueError):
        frames.falling_crossing(level, level, 0.6)


def test_ports_of_a_subcircuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other a b\n.ends other\n"
                       ".SUBCKT reset_path vdd vss cmp\n+ count vbn w=1u\nxm a b c d sg13_lv_nmos\n.ends reset_path\n")
    assert frames.subckt_ports("reset_path", netlist) == ["vdd", "vss", "cmp", "count", "vbn"]
    with pytest.raises(ValueError):
        frames.subckt_ports("comparator", netlist)


def test_guard_is_centred_on_the_clear_threshold():
    lines = "\n".join(frames.SOLVER.netlist_lines(0.6879))
    assert f"tanh((v({frames.TIMING})-0.6879)/0.1)" in lines
    assert f"tanh((v({frames.CMP})-{{vdd/2}})/0.1)" in lines
    assert f"tanh((v({frames.PULSE})-{{vdd/2}})/0.1)" in lines
    assert ".option klu" in lines


def test_trtol_above_one_is_kept_through_xtrtol():
    control = frames.SOLVER.control_lines(100e-6)
    assert control[0] == "set xtrtol=7"
    assert control[1] == "option method=gear reltol=0.0001 trtol=7"
    assert control[-1] == "tran 1e-08 1.000000e-04 0 1e-09"
    reference = frames.REFERENCE.control_lines(100e-6)
    assert not any("xtrtol" in line for line in reference)
    assert "option method=gear reltol=1e-05 trtol=1" in reference


def test_errors_in_a_log_but_not_time_reversal_notices():
    assert frames.ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 8.39e-05\n")
    assert frames.ERROR.search("Error: no such vector v(xpix.cmp)\n")
    assert not frames.ERROR.search("Error: time reversal (4.1e-05->4.09e-05) in Icarus Shim VPI!\n")


def test_spare_cores_from_the_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("FRAME_SPARE", raising=False)
    assert frames.spare_cores() == []
    for name in ("b", "a"):
        (tmp_path / name).write_text("")
    monkeypatch.setenv("FRAME_SPARE", str(tmp_path))
    assert frames.spare_cores() == [str(tmp_path / "a"), str(tmp_path / "b")]
    monkeypatch.setenv("FRAME_SPARE", str(tmp_path / "absent"))
    with pytest.raises(ValueError):
        frames.spare_cores()


def test_a_run_takes_the_own_core_then_a_spare_one(monkeypatch, tmp_path):
    (tmp_path / "spare").write_text("")
    monkeypatch.setenv("FRAME_SPARE", str(tmp_path))
    first = frames.take_core()
    second = frames.take_core()
    assert first is None and second is not None
    frames.STOPPING.set()
    try:
        with pytest.raises(RuntimeError):
            frames.take_core()
    finally:
        frames.STOPPING.clear()
        frames.give_core(second)
        frames.give_core(first)
    assert frames.take_core() is None
    frames.give_core(None)


def test_the_first_listed_run_takes_the_next_free_core(monkeypatch):
    monkeypatch.delenv("FRAME_SPARE", raising=False)
    monkeypatch.setattr(frames, "SPARE_WAIT", 0.02)
    order = []

    def waiter(rank):
        frames.RANK.value = rank
        core = frames.take_core()
        order.append(rank)
        time.sleep(0.1)
        frames.give_core(core)

    held = frames.take_core()
    threads = [threading.Thread(target=waiter, args=(rank,)) for rank in (2, 1)]
    for thread in threads:
        thread.start()
        time.sleep(0.1)
    frames.give_core(held)
    for thread in threads:
        thread.join(5)
    assert order == [1, 2] and frames.WAITING == []


def test_all_tasks_run_and_give_their_results(monkeypatch):
    found = frames.run_all({name: (lambda value=value: value * 2) for name, value in (("a", 1), ("b", 2), ("c", 3))})
    assert found == {"a": 2, "b": 4, "c": 6}


def test_a_failed_run_stops_the_others(monkeypatch):
    started = []

    def long_run():
        process = subprocess.Popen(["sleep", "60"])
        with frames.RUNNING_LOCK:
            frames.RUNNING[process] = None
        started.append(process)
        process.wait()
        return "long"

    def failing_run():
        while not started:
            time.sleep(0.05)
        raise RuntimeError("ngspice failed in stopped: see run.log")

    begun = time.monotonic()
    with pytest.raises(RuntimeError, match="stopped"):
        frames.run_all({"long": long_run, "failing": failing_run})
    assert time.monotonic() - begun < 30
    assert started[-1].poll() is not None


def test_each_frame_gets_its_signal_onset_and_the_threshold(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    given = {}

    def deck(folder, schedule, signal, cdet, threshold, signal_start=0.0, **_):
        given[os.path.basename(folder)] = (signal, cdet, threshold, signal_start)
        raise RuntimeError("stop before ngspice")

    monkeypatch.setattr(frames, "deck", deck)
    with pytest.raises(RuntimeError):
        frames.readings({"late": (Schedule(700, 226), 1e-6, 15e-12, 88e-6)}, 0.688)
    assert given["late"] == (1e-6, 15e-12, 0.688, 88e-6)


def test_no_run_starts_once_the_bench_has_failed(monkeypatch, tmp_path):
    release = threading.Event()

    def later_run():
        release.wait(10)
        frames.start(str(tmp_path), "* stand-in\n")

    def failing_run():
        raise RuntimeError("ngspice failed in first: see run.log")

    def watcher():
        while not frames.STOPPING.is_set():
            time.sleep(0.01)
        release.set()

    frames.STOPPING.clear()
    threading.Thread(target=watcher, daemon=True).start()
    with pytest.raises(RuntimeError, match="first"):
        frames.run_all({"later": later_run, "failing": failing_run})
    assert not (tmp_path / "run.log").exists()
