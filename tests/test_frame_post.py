import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import frame_post  # noqa: E402
from stimulus import Schedule  # noqa: E402

SUPPLY = 1.2


def synthetic(schedule, word, pulses, drift_volts=(0.0, 0.0)):
    """Waveforms of an ideal frame: pulses spread over the acquisition, the word on qout
    bit by bit at the read-out, and a sink node that moves during communication B."""
    time = np.linspace(0, schedule.windows[0].read_times[-1] + 50e-9, 400001)
    pulse = np.zeros_like(time)
    starts = np.linspace(schedule.count[0] + 50e-9, schedule.count[1] - 50e-9, pulses) if pulses else []
    for start in starts:
        pulse[(time >= start) & (time < start + 10e-9)] = SUPPLY
    qout = np.zeros_like(time)
    edges = [0.0, *schedule.readout.shift_edges]
    for k in range(10):
        if (word >> k) & 1:
            qout[(time >= edges[k] + 2e-9) & (time < edges[k + 1] + 2e-9)] = SUPPLY
    source = np.full_like(time, 0.38)
    middle = (schedule.windows[0].before.start + schedule.windows[0].before.end) / 2
    source[(time > middle) & (time < middle + 100e-9)] += drift_volts[0]
    source[(time > middle + 200e-9) & (time < middle + 300e-9)] += drift_volts[1]
    return time, qout, pulse, source


@pytest.fixture
def schedule():
    return Schedule(776, 226, acquisition=20e-6)


def test_reading_and_pulses_agree(schedule):
    found = frame_post.figures(schedule.windows[0], *synthetic(schedule, 718, 718), SUPPLY)
    assert found["reading"] == 718
    assert found["pulses"] == 718
    assert found["readout_errors"] == 0


def test_bit_order_is_lsb_first(schedule):
    found = frame_post.figures(schedule.windows[0], *synthetic(schedule, 1, 1), SUPPLY)
    assert found["reading"] == 1
    found = frame_post.figures(schedule.windows[0], *synthetic(schedule, 512, 512), SUPPLY)
    assert found["reading"] == 512


def test_wrong_reading_is_an_error(schedule):
    found = frame_post.figures(schedule.windows[0], *synthetic(schedule, 359, 718), SUPPLY)
    assert found["readout_errors"] == 359


def test_empty_frame_counts_as_1024(schedule):
    found = frame_post.figures(schedule.windows[0], *synthetic(schedule, 0, 0), SUPPLY)
    assert found["readout_errors"] == 1024


def test_full_count_is_held(schedule):
    found = frame_post.figures(schedule.windows[0], *synthetic(schedule, 1023, 1100), SUPPLY)
    assert found["readout_errors"] == 0


@pytest.mark.parametrize("drift", [(0.0066, -0.0033), (-0.0033, 0.0066), (-0.0066, 0.0033)])
def test_sink_drift_is_the_largest_magnitude(schedule, drift):
    found = frame_post.figures(schedule.windows[0], *synthetic(schedule, 718, 718, drift), SUPPLY)
    assert found["comm_sink_na"] == pytest.approx(100, rel=1e-3)


def test_run_cut_short_fails(schedule):
    time, qout, pulse, source = synthetic(schedule, 718, 718)
    keep = time < schedule.readout.start
    with pytest.raises(ValueError):
        frame_post.figures(schedule.windows[0], time[keep], qout[keep], pulse[keep], source[keep], SUPPLY)


def test_garbled_data_fails(tmp_path):
    data = tmp_path / "frame.txt"
    data.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        frame_post.read_columns(data, 3)
    data.write_text("0 1 x 2\n")
    with pytest.raises(ValueError):
        frame_post.read_columns(data, 1)


def test_missing_data_fails(tmp_path):
    with pytest.raises(OSError):
        frame_post.read_columns(tmp_path / "absent.txt", 3)


CASES = os.path.join(os.path.dirname(__file__), "cases")


def slice_log():
    with open(os.path.join(CASES, "slice_tt_rusage.log")) as stream:
        return stream.read()


def test_counts_from_a_real_log():
    found = frame_post.solver_counts(slice_log())
    assert found["iterations"] == 29243
    assert found["transistors"] == 200
    assert found["cpu_s"] == pytest.approx(31.2619)


def test_cost_a_pulse():
    found = frame_post.cost(slice_log(), 23)
    assert found["iterations_per_pulse"] == pytest.approx(29243 / 23)
    assert found["evaluations_per_pulse"] == pytest.approx(29243 * 200 / 23)
    assert found["cpu_s_per_pulse"] == pytest.approx(31.2619 / 23)
    with pytest.raises(ValueError):
        frame_post.cost(slice_log(), 0)


def test_total_iterations_are_not_taken_for_transient_ones():
    text = slice_log().replace("Transient iterations = 29243", "Transient iterations = 100")
    assert frame_post.solver_counts(text)["iterations"] == 100


def test_log_without_counts_fails():
    text = slice_log()
    for missing in ("Transient iterations = 29243", "Circuit Inventory", "Total analysis time (seconds)"):
        with pytest.raises(ValueError):
            frame_post.solver_counts(text.replace(missing, "cut"))
    with pytest.raises(ValueError):
        frame_post.solver_counts(text.replace("PSP103VA: 200", "BSIM4: 200"))
    with pytest.raises(ValueError):
        frame_post.solver_counts("")


def test_time_reversal_notices_are_counted():
    notice = "Error: time reversal (4.103911e-05->4.103902e-05) in Icarus Shim VPI!\n"
    assert frame_post.time_reversals(slice_log()) == 0
    assert frame_post.time_reversals(notice + slice_log() + notice) == 2
    assert frame_post.time_reversals("Error: time step too small\n") == 0


def test_rising_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.3, 0.9])
    assert frame_post.rising_times(time, value, 0.6).tolist() == pytest.approx([1.5, 4.5])
    assert frame_post.rising_times(time, value[::-1], 0.6).tolist() == pytest.approx([4 / 3])


def test_words_out_of_range_fail():
    with pytest.raises(ValueError):
        Schedule(1024, 226)
    with pytest.raises(ValueError):
        Schedule(776, -1)


def test_refresh_order_of_the_two_phases():
    after_gain = Schedule(700, 300)
    after_offset = Schedule(700, 300, last_refresh="offset")
    assert (after_gain.first.cal, after_gain.second.cal) == (0, 1)
    assert (after_offset.first.cal, after_offset.second.cal) == (1, 0)
    assert after_offset.second.word == 700 and after_offset.first.word == 300
    twice = Schedule(700, 300, last_refresh="offset", first_refresh="offset")
    assert (twice.first.cal, twice.second.cal) == (0, 0)
    assert twice.first.word == twice.second.word == 700
    with pytest.raises(ValueError):
        Schedule(700, 300, last_refresh="both")
    with pytest.raises(ValueError):
        Schedule(700, 300, first_refresh="neither")


def test_first_acquisition_moves_the_measured_one():
    short = Schedule(700, 300)
    long = Schedule(700, 300, first_acquisition=96e-6)
    assert long.count[0] - short.count[0] == pytest.approx(95e-6)
    assert long.count[1] - long.count[0] == pytest.approx(96e-6)


def two_frames(schedule, frames):
    """Ideal waveforms of a run with two measured acquisitions, (word, pulses) for each."""
    time = np.linspace(0, schedule.windows[-1].read_times[-1] + 50e-9, 800001)
    pulse, qout = np.zeros_like(time), np.zeros_like(time)
    for window, (word, pulses) in zip(schedule.windows, frames):
        for start in np.linspace(window.count[0] + 50e-9, window.count[1] - 50e-9, pulses):
            pulse[(time >= start) & (time < start + 10e-9)] = SUPPLY
        edges = [window.reader.start, *window.reader.shift_edges]
        for k in range(10):
            if (word >> k) & 1:
                qout[(time >= edges[k] + 2e-9) & (time < edges[k + 1] + 2e-9)] = SUPPLY
    return time, qout, pulse, np.full_like(time, 0.38)


def test_third_refresh_adds_a_measured_acquisition():
    merged = Schedule(700, 300, acquisition=20e-6, first_acquisition=5e-6, first_refresh="offset",
                      last_refresh="offset", then_refresh="gain")
    assert [phase.cal for phase in merged.phases] == [0, 0, 1]
    assert merged.phases[2].word == 300
    assert len(merged.windows) == 2
    first, second = merged.windows
    assert first.reader is merged.phases[2] and second.reader is merged.readout
    assert second.before is merged.phases[2] and second.before.start == pytest.approx(first.count[1])
    assert second.count[1] - second.count[0] == pytest.approx(20e-6)
    with pytest.raises(ValueError):
        Schedule(700, 300, then_refresh="both")


def test_each_window_reads_its_own_frame():
    merged = Schedule(700, 300, acquisition=20e-6, first_acquisition=5e-6, first_refresh="offset",
                      last_refresh="offset", then_refresh="gain")
    waves = two_frames(merged, [(37, 37), (150, 150)])
    first, second = (frame_post.figures(window, *waves, SUPPLY) for window in merged.windows)
    assert (first["reading"], first["pulses"], first["readout_errors"]) == (37, 37, 0)
    assert (second["reading"], second["pulses"], second["readout_errors"]) == (150, 150, 0)
    swapped = two_frames(merged, [(150, 37), (37, 150)])
    assert [frame_post.figures(window, *swapped, SUPPLY)["readout_errors"] for window in merged.windows] == [113, 113]
