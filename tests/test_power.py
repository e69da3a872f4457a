import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import power  # noqa: E402


def test_frame_average_weighs_acquisition_and_communication():
    assert power.frame_average(8.0, 1.0, 20.0) == pytest.approx(0.96 * 9.0 + 0.04 * 20.0)
    assert power.frame_average(8.0, 1.0, 20.0) != pytest.approx(power.frame_average(20.0, 1.0, 8.0))


def test_printed_figure_is_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("Note: start\ntotal_uw = 8.125e+00\nperiod_ns = 93.9\n")
    assert power.printed(str(tmp_path), "total_uw") == pytest.approx(8.125)
    assert power.printed(str(tmp_path), "period_ns") == pytest.approx(93.9)


def test_missing_or_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: measure total_uw failed\ntotal_uw = nan-ish\n")
    with pytest.raises(ValueError):
        power.printed(str(tmp_path), "total_uw")
    with pytest.raises(ValueError):
        power.printed(str(tmp_path), "switching_fj")
    with pytest.raises(OSError):
        power.printed(str(tmp_path / "absent"), "total_uw")
