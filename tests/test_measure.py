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


# final current against Vref*fck*C

def test_final_error_of_sawtooth():
    time, value = sampled(lambda t: 1.02 * sawtooth(t), 8e-6)
    error = measure.final_error_pct(time, value, 1.0, PERIOD)
    assert error == pytest.approx(2.0, abs=0.1)


def test_final_error_sign_follows_the_current():
    time, value = sampled(lambda t: 0.97 * sawtooth(t), 8e-6)
    assert measure.final_error_pct(time, value, 1.0, PERIOD) == pytest.approx(-3.0, abs=0.1)


def write_settle_record(path, currents, ideal, stop=30e-6, step=5e-9, release=None):
    """wrdata files as the wake and startup benches write them: outputs, then
    the ideal current, and for the wake its release time in a file of its own."""
    count = int(round(stop / step))
    extra = [lambda t: ideal]
    if release is not None:
        release_path = path.parent / (path.stem + "_release.txt")
        release_path.write_text("".join(f"{k * step:.9e} {release:.9e}\n" for k in range(count + 1)))
    with open(path, "w") as handle:
        for k in range(count + 1):
            t = k * step
            fields = []
            for current in currents + extra:
                fields += [f"{t:.9e}", f"{current(t):.9e}"]
            handle.write(" ".join(fields) + "\n")


def test_stuck_outputs_fail_the_settling(tmp_path, monkeypatch, capsys):
    # every output locked at 1.68 uA from the start, ideal 1.0 uA
    stuck = [lambda t: 1.68e-6] * 4
    write_settle_record(tmp_path / "wake.txt", stuck, 1.0e-6, release=2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake"]) == 1
    printed = capsys.readouterr().out
    assert "final_error_pct = 68.0" in printed
    assert "settle_us" not in printed


def test_settled_outputs_print_both_figures(tmp_path, monkeypatch, capsys):
    good = [lambda t: 1.0e-6 * settling(t)] * 3 + [lambda t: 1.01e-6 * settling(t)]
    write_settle_record(tmp_path / "startup.txt", good, 1.0e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "startup", "2e-6"]) == 0
    printed = capsys.readouterr().out
    assert "final_error_pct = 1.0000" in printed
    settle = float(printed.split("settle_us = ")[1].split()[0])
    assert 4.0 <= settle <= 5.0


def test_record_without_ideal_fails(tmp_path, monkeypatch):
    path = tmp_path / "startup.txt"
    path.write_text("0 1.0\n1e-9 1.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "startup", "0"]) == 1


def test_wake_settles_from_its_recorded_release(tmp_path, monkeypatch, capsys):
    # the same waveform, released at 2 us and at 4 us: settle_us moves by 2 us
    good = [lambda t: 1.0e-6 * settling(t)] * 4
    write_settle_record(tmp_path / "wake.txt", good, 1.0e-6, release=2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake"]) == 0
    early = float(capsys.readouterr().out.split("settle_us = ")[1].split()[0])
    write_settle_record(tmp_path / "wake.txt", good, 1.0e-6, release=4e-6)
    assert measure.main(["measure.py", "wake"]) == 0
    late = float(capsys.readouterr().out.split("settle_us = ")[1].split()[0])
    assert early - late == pytest.approx(2.0, abs=1e-6)


def test_wake_without_release_file_fails(tmp_path, monkeypatch):
    good = [lambda t: 1.0e-6 * settling(t)] * 4
    write_settle_record(tmp_path / "wake.txt", good, 1.0e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake"]) == 1


def test_wake_release_that_moves_fails(tmp_path, monkeypatch):
    good = [lambda t: 1.0e-6 * settling(t)] * 4
    write_settle_record(tmp_path / "wake.txt", good, 1.0e-6, release=2e-6)
    (tmp_path / "wake_release.txt").write_text("0 2e-6\n1e-6 3e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake"]) == 1


def test_wake_release_outside_the_record_fails(tmp_path, monkeypatch):
    good = [lambda t: 1.0e-6 * settling(t)] * 4
    write_settle_record(tmp_path / "wake.txt", good, 1.0e-6, release=40e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake"]) == 1


# drift between the last two averaging windows

def test_drift_of_periodic_record_is_zero():
    time, value = sampled(sawtooth, 12e-6)
    assert measure.drift_pct(time, value, PERIOD, 5) == pytest.approx(0.0, abs=1e-6)


def test_drift_of_exponential_tail():
    tau = 3e-6
    time, value = sampled(lambda t: 1.0 - 0.01 * math.exp(-t / tau), 12e-6)

    def mean(start, stop):
        return 1.0 - 0.01 * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)

    expected = 100 * (mean(7e-6, 12e-6) / mean(2e-6, 7e-6) - 1)
    assert measure.drift_pct(time, value, PERIOD, 5) == pytest.approx(expected, rel=1e-4)


def test_drift_needs_two_whole_windows():
    time, value = sampled(sawtooth, 9e-6)
    with pytest.raises(measure.MeasureError):
        measure.drift_pct(time, value, PERIOD, 5)


def write_output_record(path, currents, stop=16e-6, step=5e-9):
    count = int(round(stop / step))
    with open(path, "w") as handle:
        for k in range(count + 1):
            t = k * step
            handle.write(" ".join(f"{t:.9e} {current(t):.9e}" for current in currents) + "\n")


def test_output_prints_the_worst_drift(tmp_path, monkeypatch, capsys):
    # one output still rising 0.2% from the window before to the last
    def rising(t):
        return 1.0e-6 * (1.0 + 0.002 * (t > 11e-6)) * sawtooth(t)
    write_output_record(tmp_path / "output.txt", [lambda t: 1.0e-6 * sawtooth(t)] * 3 + [rising])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "output"]) == 0
    printed = capsys.readouterr().out
    assert printed.count("ripple_pct = ") == 4
    assert float(printed.split("drift_pct = ")[1].split()[0]) == pytest.approx(0.2, abs=1e-3)


def test_output_too_short_for_two_windows_fails(tmp_path, monkeypatch):
    write_output_record(tmp_path / "output.txt", [lambda t: 1.0e-6 * sawtooth(t)] * 4, stop=8e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "output"]) == 1


def test_output_with_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "output.txt").write_text("0 1e-6\n1e-9 nan?\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "output"]) == 1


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
    assert measure.main(["measure.py", "wake"]) == 1
    assert measure.main(["measure.py", "startup", "20e-6"]) == 1
    assert measure.main(["measure.py", "wake", "20e-6"]) == 2
    assert measure.main(["measure.py", "nothing"]) == 2
