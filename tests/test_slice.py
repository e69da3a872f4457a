import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import slice as acquisition_slice  # noqa: E402


def pulse_file(folder, period, count, supply=1.2):
    """Pulses whose rising edges cross mid-supply exactly at k period, k from 1."""
    points = [(0.0, 0.0)]
    for k in range(1, count + 1):
        rise = k * period
        points += [(rise - 1e-10, 0.0), (rise + 1e-10, supply), (rise + period / 10, supply), (rise + period / 10 + 2e-10, 0.0)]
    np.savetxt(folder / "slice.txt", np.array(points))


def test_period_of_a_pulse_train(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pulse_file(tmp_path, 128e-9, 20)
    rises = acquisition_slice.edges(str(tmp_path))
    assert rises.size == 20
    assert acquisition_slice.period(rises) == pytest.approx(128e-9, rel=1e-6)


def test_period_skips_the_first_edges():
    rises = np.array([0.0, 300.0, 500.0, 600.0, 700.0, 800.0, 900.0, 1000.0, 1100.0]) * 1e-9
    assert acquisition_slice.period(rises) == pytest.approx(100e-9)


def test_too_few_pulses_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pulse_file(tmp_path, 1e-6, 5)
    with pytest.raises(ValueError):
        acquisition_slice.period(acquisition_slice.edges(str(tmp_path)))


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(OSError):
        acquisition_slice.edges(str(tmp_path))


def test_error_in_both_directions():
    assert acquisition_slice.error_pct(129e-9, 128e-9) == pytest.approx(100 / 128)
    assert acquisition_slice.error_pct(127e-9, 128e-9) == pytest.approx(100 / 128)
    with pytest.raises(ValueError):
        acquisition_slice.error_pct(128e-9, 0)


def runs(low_error, high_error):
    found = {}
    for signal, period, error in (("100n", 900e-9, low_error), ("1u", 128e-9, high_error)):
        found[f"reference_{signal}"] = {"period": period, "iterations_per_pulse": 3000.0}
        found[f"settings_{signal}"] = {"period": period * (1 + error), "iterations_per_pulse": 1000.0 if signal == "1u" else 2000.0,
                                       "evaluations_per_pulse": 2e5 if signal == "1u" else 4e5, "transistors": 200,
                                       "cpu_s_per_pulse": 1.1, "time_reversals": 0}
    return found


def test_worse_signal_is_the_period_error_in_both_orders():
    first = acquisition_slice.figures(runs(0.001, -0.003))
    second = acquisition_slice.figures(runs(-0.003, 0.001))
    assert first["period_error_pct"] == pytest.approx(0.3)
    assert second["period_error_pct"] == pytest.approx(0.3)
    assert first["period_error_100n_pct"] == pytest.approx(0.1)
    assert second["period_error_1u_pct"] == pytest.approx(0.1)


def test_cost_is_taken_at_the_frame_signal():
    found = acquisition_slice.figures(runs(0.0, 0.0))
    assert found["iterations_per_pulse"] == 1000.0
    assert found["evaluations_per_pulse"] == 2e5
    assert found["iterations_per_pulse_100n"] == 2000.0


def test_missing_reference_fails():
    found = runs(0.0, 0.0)
    del found["reference_100n"]
    with pytest.raises(KeyError):
        acquisition_slice.figures(found)
