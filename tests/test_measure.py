# ------------------------------------------------------------------------------
# test_measure.py   known answers for the waveform post-processor
# ------------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = 1e-6


def sampled(function, stop, step=5e-9):
    count = int(round(stop / step))
    time = [k * step for k in range(count + 1)]
    return time, [function(t) for t in time]


def sawtooth(t):
    # 1.0 mean, 0.2 peak to peak, falling edge at each period start
    phase = (t / PERIOD) % 1.0
    return 0.9 + 0.2 * phase


def settling(t, release=2e-6, tau=1e-6):
    return 1.0 if t < release else 1.0 - 0.5 * math.exp(-(t - release) / tau)


# cycle averages

def test_window_mean_of_ramp():
    time, value = sampled(lambda t: t * 1e6, 4e-6)
    assert measure.window_mean(time, value, 1e-6, 3e-6) == pytest.approx(2.0, rel=1e-9)


def test_cycle_means_of_sawtooth():
    time, value = sampled(sawtooth, 6e-6)
    means = measure.cycle_means(time, value, 0.0, PERIOD, 5)
    assert means == pytest.approx([1.0] * 5, rel=1e-3)


# ripple

def test_ripple_of_sawtooth_is_twenty_percent():
    time, value = sampled(sawtooth, 6e-6)
    assert measure.ripple_pct(time, value, 0.5e-6, PERIOD, 5) == pytest.approx(20.0, rel=0.02)


def test_ripple_scales_with_amplitude():
    time, value = sampled(lambda t: 1.0 + 2 * (sawtooth(t) - 1.0), 6e-6)
    assert measure.ripple_pct(time, value, 0.5e-6, PERIOD, 5) == pytest.approx(40.0, rel=0.02)


# settling

def test_settle_time_of_exponential():
    # 50% step with tau 1 us reaches 1% after ln(50) us; the cycle containing
    # that instant is the last one outside, so the answer rounds up to a cycle.
    time, value = sampled(settling, 20e-6)
    settle = measure.settle_time(time, value, 2e-6, PERIOD)
    assert 4e-6 <= settle <= 5e-6


def test_settle_time_counts_from_release_not_from_zero():
    time, value = sampled(lambda t: settling(t, release=6e-6), 24e-6)
    settle = measure.settle_time(time, value, 6e-6, PERIOD)
    assert 4e-6 <= settle <= 5e-6


def test_settle_time_sees_a_late_disturbance():
    def late(t):
        return 1.0 + (0.05 if 9e-6 <= t < 10e-6 else 0.0)
    time, value = sampled(late, 20e-6)
    assert measure.settle_time(time, value, 0.0, PERIOD) == pytest.approx(10e-6)


def test_unsettled_record_fails():
    time, value = sampled(lambda t: t * 1e6, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, PERIOD)


# worst of several

def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([4e-6, 9e-6]) == 9e-6
    assert measure.worst([9e-6, 4e-6]) == 9e-6


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.txt"))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.0\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_odd_column_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.0 0\n1e-9 1.0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_two_vectors_read_back(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.0 0 2.0\n1e-9 1.5 1e-9 2.5\n")
    time, columns = measure.read_wrdata(str(path))
    assert time == [0.0, 1e-9]
    assert columns == [[1.0, 1.5], [2.0, 2.5]]


def test_command_line_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake", "20e-6"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2
