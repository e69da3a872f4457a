import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import core_post  # noqa: E402

SUPPLY = 1.2
GAIN = 0.2
TOP = 0.9
DELAY = 3e-9
WIDTH = 10e-9
STATIC = 0.6e-6
DECISION_CURRENT = 5e-6


def synthetic(period, current, pulses=12, ripple=(0.0, 0.0), step=(0.0, 0.0), vsd=0.5):
    """An ideal core run: vint ramps from TOP to GAIN over each period, cmp and pulse follow the
    crossing after DELAY, the comparator draws STATIC at rest and DECISION_CURRENT over the
    decision, and vbp and vbn carry a triangle of the given peak-to-peak ripple after count rises."""
    start = 100e-9
    stop = start + pulses * period + 20e-9
    time = np.unique(np.concatenate([np.linspace(0, stop, 20001),
                                     *[start + k * period + np.linspace(-5e-9, WIDTH + 5e-9, 201) for k in range(1, pulses + 1)]]))
    since = np.where(time >= start, (time - start) % period, period / 2)
    vint = TOP - (TOP - GAIN) * since / (period - DELAY)
    cross = start + np.arange(1, pulses + 1) * period - DELAY
    decided = np.zeros_like(time, dtype=bool)
    for moment in cross:
        decided |= (time >= moment + DELAY) & (time < moment + DELAY + WIDTH)
    pulse = np.where(decided, SUPPLY, 0.0)
    counting = time >= start
    triangle = np.abs(((time - start) / period) % 1.0 - 0.5) * 2 - 0.5
    vbp = 0.85 + np.where(counting, step[0] + ripple[0] * triangle, 0.0)
    vbn = 0.22 + np.where(counting, step[1] + ripple[1] * triangle, 0.0)
    compare = -np.where(decided, DECISION_CURRENT, STATIC)
    last = np.where(decided, SUPPLY, 0.0)
    return time, {"pulse": pulse, "current": np.full_like(time, current), "vbp": vbp, "vbn": vbn,
                  "vint": vint, "gain": np.full_like(time, GAIN), "compare": compare, "last": last}


def write(folder, name, time, wave):
    columns = [time, *[wave[key] for key in core_post.COLUMNS]]
    np.savetxt(os.path.join(folder, f"core_{name}.txt"), np.column_stack(columns))


def nominal_runs(folder, charges, ripple_44n=(0.2e-3, 0.1e-3), ripple_1u=(0.3e-3, 0.1e-3), vsd=0.4):
    for name, current in core_post.CURRENTS.items():
        period = charges[name] * 1e-15 / current
        ripple = ripple_44n if name == "44n" else ripple_1u if name == "1u" else (0.0, 0.0)
        time, wave = synthetic(period, current, ripple=ripple)
        if name == "1u4":
            wave["last"] = np.full_like(time, vsd)
        write(folder, name, time, wave)


def test_charge_per_count_is_current_times_period():
    time, wave = synthetic(130e-9, 1.0e-6)
    edges, found = core_post.run_figures(time, wave, SUPPLY / 2)
    assert found["charge_fc"] == pytest.approx(130.0, rel=1e-4)
    assert found["period_ns"] == pytest.approx(130.0, rel=1e-4)
    assert found["settle_pct"] < 0.01


def test_flat_charge_is_linear():
    charges = {name: 140.0 for name in core_post.CURRENTS}
    assert core_post.linearity_pct(charges) == pytest.approx(0.0, abs=1e-9)


def test_linearity_sign_and_size():
    # 1% more charge a count at 1.04 uA reads 1% low there
    charges = {"44n": 140.0, "144n": 140.0, "1u": 141.4}
    reading = {name: 96e-6 * core_post.CURRENTS[name] / (charges[name] * 1e-15) for name in charges}
    expected = ((reading["1u"] - reading["44n"]) / (10 * (reading["144n"] - reading["44n"])) - 1) * 100
    assert core_post.linearity_pct(charges) == pytest.approx(expected, rel=1e-9)
    assert -1.1 < core_post.linearity_pct(charges) < -0.9
    charges["1u"] = 138.6
    assert 0.9 < core_post.linearity_pct(charges) < 1.1


def test_readings_that_do_not_rise_fail():
    with pytest.raises(ValueError):
        core_post.linearity_pct({"44n": 140.0, "144n": 600.0, "1u": 140.0})


def test_delay_from_crossing_to_cmp():
    time, wave = synthetic(130e-9, 1.0e-6)
    edges, _ = core_post.run_figures(time, wave, SUPPLY / 2)
    assert core_post.delay_ns(time, wave, edges, SUPPLY) == pytest.approx(DELAY * 1e9, abs=0.05)


def test_comparator_static_current_and_energy():
    time, wave = synthetic(3e-6, 44e-9)
    edges, _ = core_post.run_figures(time, wave, SUPPLY / 2)
    static = core_post.comparator_static(time, wave, edges)
    assert static == pytest.approx(STATIC, rel=1e-3)
    time, wave = synthetic(130e-9, 1.0e-6)
    edges, _ = core_post.run_figures(time, wave, SUPPLY / 2)
    energy = core_post.comparator_energy(time, wave, edges, static, SUPPLY)
    assert energy == pytest.approx((DECISION_CURRENT - STATIC) * WIDTH * SUPPLY, rel=0.05)


def test_whole_bench(tmp_path):
    charges = {"44n": 145.0, "144n": 145.0, "1u": 146.45, "1u4": 145.0}
    nominal_runs(tmp_path, charges)
    found = core_post.figures(str(tmp_path), SUPPLY)
    assert found["charge_44n_fc"] == pytest.approx(145.0, rel=1e-4)
    assert found["linearity_signed_pct"] < -0.9
    assert found["linearity_pct"] == pytest.approx(-found["linearity_signed_pct"])
    assert found["m5_vsd_min_mv"] == pytest.approx(400.0)
    assert found["delay_ns"] == pytest.approx(3.0, abs=0.05)


def test_ripple_is_the_worse_of_44n_and_1u(tmp_path):
    charges = {name: 145.0 for name in core_post.CURRENTS}
    nominal_runs(tmp_path, charges, ripple_44n=(0.8e-3, 0.1e-3), ripple_1u=(0.3e-3, 0.5e-3))
    found = core_post.figures(str(tmp_path), SUPPLY)
    assert found["vbp_ripple_mv"] == pytest.approx(0.8, rel=0.02)
    assert found["vbn_ripple_mv"] == pytest.approx(0.5, rel=0.02)
    nominal_runs(tmp_path, charges, ripple_44n=(0.3e-3, 0.5e-3), ripple_1u=(0.8e-3, 0.1e-3))
    found = core_post.figures(str(tmp_path), SUPPLY)
    assert found["vbp_ripple_mv"] == pytest.approx(0.8, rel=0.02)
    assert found["vbn_ripple_mv"] == pytest.approx(0.5, rel=0.02)


def test_step_when_count_rises():
    time, wave = synthetic(130e-9, 1.0e-6, step=(1.5e-3, -0.7e-3))
    _, found = core_post.run_figures(time, wave, SUPPLY / 2)
    assert found["vbp_step_mv"] == pytest.approx(1.5, rel=0.01)
    assert found["vbn_step_mv"] == pytest.approx(0.7, rel=0.01)


def test_missing_run_fails(tmp_path):
    charges = {name: 145.0 for name in core_post.CURRENTS}
    nominal_runs(tmp_path, charges)
    os.remove(tmp_path / "core_144n.txt")
    with pytest.raises(OSError):
        core_post.figures(str(tmp_path), SUPPLY)


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "core_44n.txt"
    path.write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(ValueError):
        core_post.read(str(path))


def test_too_few_periods_fail():
    time, wave = synthetic(130e-9, 1.0e-6, pulses=4)
    with pytest.raises(ValueError):
        core_post.run_figures(time, wave, SUPPLY / 2)
