import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import frames  # noqa: E402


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


def test_unconfirmed_dark_code_fails():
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


def _run(tmp_path, name, log, command):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run.log").write_text(log)
    return str(folder), subprocess.Popen(command)


def test_first_finished_run_is_taken_and_the_other_stopped(tmp_path):
    slow, slow_process = _run(tmp_path, "slow", "done\n", ["sleep", "30"])
    quick, quick_process = _run(tmp_path, "quick", "done\n", ["true"])
    assert frames.finish_first([(slow, 7, slow_process), (quick, 1, quick_process)]) == (quick, 1)
    assert slow_process.poll() is not None


def test_a_stopped_run_gives_way_to_the_other(tmp_path):
    stopped, stopped_process = _run(tmp_path, "stopped", "doAnalyses: TRAN:  Timestep too small\n", ["true"])
    later, later_process = _run(tmp_path, "later", "done\n", ["sleep", "1"])
    assert frames.finish_first([(stopped, 7, stopped_process), (later, 1, later_process)]) == (later, 1)


def test_all_runs_stopped_fails(tmp_path):
    first, first_process = _run(tmp_path, "first", "Timestep too small\n", ["true"])
    second, second_process = _run(tmp_path, "second", "done\n", ["false"])
    with pytest.raises(RuntimeError):
        frames.finish_first([(first, 7, first_process), (second, 1, second_process)])
