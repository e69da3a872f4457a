import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import slice as acquisition_slice  # noqa: E402


def pulse_file(folder, period, count, supply=1.2):
    time = np.arange(0, (count + 1) * period, period / 50)
    pulse = np.where((time % period) < period / 10, supply, 0.0)
    pulse[time < period / 2] = 0.0
    np.savetxt(folder / "slice.txt", np.column_stack([time, pulse]))


def test_period_of_a_pulse_train(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pulse_file(tmp_path, 128e-9, 20)
    period, pulses = acquisition_slice.period(str(tmp_path))
    assert period == pytest.approx(128e-9, rel=1e-3)
    assert pulses == 20


def test_too_few_pulses_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pulse_file(tmp_path, 1e-6, 5)
    with pytest.raises(ValueError):
        acquisition_slice.period(str(tmp_path))


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(OSError):
        acquisition_slice.period(str(tmp_path))


def test_error_in_both_directions():
    assert acquisition_slice.error_pct(129e-9, 128e-9) == pytest.approx(100 / 128)
    assert acquisition_slice.error_pct(127e-9, 128e-9) == pytest.approx(100 / 128)
    with pytest.raises(ValueError):
        acquisition_slice.error_pct(128e-9, 0)
