# ------------------------------------------------------------------------------
# test_model.py   known answers for the output current model
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

from model import pudscbias  # noqa: E402

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def test_sampling_above_average_raises_current():
    assert pudscbias.sampling_term(3.5e-3, 0.5e-3, 0.5) == pytest.approx(6e-3)
    assert pudscbias.sampling_term(0.5e-3, 3.5e-3, 0.5) == pytest.approx(-6e-3)


def test_ota_offset_gain_and_ripple():
    # 1 mV offset, 0.1 V above the null at a gain of 1000, 0.5 mV ripple shift down
    term = pudscbias.ota_term(1e-3, 1000, 0.7, 0.6, -0.5e-3, 0.5)
    assert term == pytest.approx((1e-3 + 1e-4 - 0.5e-3) / 0.5)
    with pytest.raises(pudscbias.ModelError):
        pudscbias.ota_term(1e-3, 0, 0.7, 0.6, 0, 0.5)


def test_injection_is_charge_beyond_c_vref():
    assert pudscbias.injection_term(1.001e-12, 2e-12, 0.5) == pytest.approx(1e-3)
    assert pudscbias.injection_term(0.998e-12, 2e-12, 0.5) == pytest.approx(-2e-3)


def test_averaging_of_two_levels_on_an_exponential_law():
    # VSG at u0 - a and u0 + a for equal times, I = I0 exp((u - u0) / V):
    # mean current I0 cosh(a / V), current at the mean voltage I0
    slope = 0.04
    law = lambda u: 1e-6 * np.exp((np.asarray(u) - 0.45) / slope)
    samples = [0.45 - slope, 0.45 + slope] * 50
    assert pudscbias.averaging_term(samples, law) == pytest.approx(1 / math.cosh(1) - 1, rel=1e-9)
    assert pudscbias.averaging_term([0.45] * 10, law) == pytest.approx(0, abs=1e-12)


def test_mirror_term():
    assert pudscbias.mirror_term(1.003e-6, 1e-6) == pytest.approx(3e-3)
    assert pudscbias.mirror_term(0.997e-6, 1e-6) == pytest.approx(-3e-3)


def test_filter_drop_counts_two_resistors_for_vbp():
    assert pudscbias.filter_drop(1e-10, 0, 3e5) == pytest.approx(3e-5)
    assert pudscbias.filter_drop(0, 1e-10, 3e5) == pytest.approx(6e-5)


def test_leakage_signs_and_filter_drop():
    # 1 nA into x is 1 nA the follower no longer supplies
    assert pudscbias.leakage_term(1e-9, 0, 0, 0, 13, 1e-6) == pytest.approx(-1e-3)
    assert pudscbias.leakage_term(0, -1e-9, 0, 0, 13, 1e-6) == pytest.approx(1e-3)
    # 100 pA into vbp: 1e-4 less diode current and 60 uV on the gates at gm/ID 13
    drop = pudscbias.filter_drop(0, 1e-10, 3e5)
    assert pudscbias.leakage_term(0, 0, 1e-10, drop, 13, 1e-6) == pytest.approx(-1e-4 - 13 * 6e-5)


# ------------------------------------------------------------------------------
# Laws and interpolation
# ------------------------------------------------------------------------------

def test_diode_law_keeps_an_exponential():
    gate = np.linspace(0.40, 0.50, 21)
    current = 1e-6 * np.exp((gate - 0.45) / 0.04)
    law = pudscbias.diode_law(gate, current)
    assert pudscbias.gm_over_id(law, 0.45) == pytest.approx(25, rel=1e-6)
    assert pudscbias.gate_at(law, 2e-6) == pytest.approx(0.45 + 0.04 * math.log(2), abs=1e-9)
    with pytest.raises(pudscbias.ModelError):
        pudscbias.diode_law(gate, -current)


def test_over_duty_is_exact_for_a_quadratic():
    quadratic = lambda duty: 1 + 2 * duty - 3 * duty ** 2
    values = [quadratic(duty) for duty in pudscbias.REFERENCE_DUTIES]
    assert pudscbias.over_duty(values, 0.47) == pytest.approx(quadratic(0.47))
    assert pudscbias.over_duty(values, 0.55) == pytest.approx(quadratic(0.55))
    with pytest.raises(pudscbias.ModelError):
        pudscbias.over_duty(values, 0.6)


def parameters():
    flat = [0.0, 0.0, 0.0]
    currents = np.linspace(0.4e-6, 2.2e-6, 10)
    return {
        "vref": 0.5, "capacitance": 2e-12,
        "sample_v": [4e-3, 2e-3, 0.0], "mean_v": flat, "ripple_shift_v": flat, "averaging": flat,
        "offset_v": 0.0, "gain": 1e4, "output_v": 0.6, "null_output_v": 0.6,
        "charge_c": 1e-12,
        "mirror_currents_a": currents, "mirror_ratios": [np.ones(10), np.full(10, 1.002), np.ones(10), np.ones(10)],
        "into_x_a": 1e-9, "into_d_a": 0.0, "into_f1_a": 0.0, "into_vbp_a": 0.0,
        "filter_ohm": 3e5, "source_gm_per_a": 13.0,
    }


def test_predict_scales_leakage_and_duty():
    at_1 = pudscbias.predict(parameters(), 1e6, 0.5)
    at_half = pudscbias.predict(parameters(), 0.5e6, 0.5)
    assert at_1["ideal_a"] == pytest.approx(1e-6)
    assert at_1["terms"]["leakage"] == pytest.approx(-1e-3)
    assert at_half["terms"]["leakage"] == pytest.approx(-2e-3)
    assert at_1["terms"]["sampling"] == pytest.approx(4e-3)
    assert pudscbias.predict(parameters(), 1e6, 0.45)["terms"]["sampling"] == pytest.approx(8e-3)
    assert at_1["mirror"][1] == pytest.approx(2e-3)
    assert at_1["outputs_a"][1] == pytest.approx(1e-6 * (1 + 4e-3 - 1e-3 + 2e-3))
    with pytest.raises(pudscbias.ModelError):
        pudscbias.predict(parameters(), 3e6, 0.5)


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

LEAKS = ["leak_x_a", "leak_d_a", "leak_f1_a", "leak_vbp_a"]


def test_figures_read():
    figures = bench.read_figures((CASES / "leakage_good.log").read_text(), LEAKS)
    assert figures["leak_d_a"] == pytest.approx(2.5e-10)


@pytest.mark.parametrize("case", ["leakage_garbled.log", "leakage_short.log"])
def test_figures_missing_or_garbled_fail(case):
    with pytest.raises(bench.BenchError):
        bench.read_figures((CASES / case).read_text(), LEAKS)


def test_figure_printed_twice_fails():
    with pytest.raises(bench.BenchError):
        bench.read_figures("leak_x_a = 1\nleak_x_a = 2\n", ["leak_x_a"])


def test_table_read():
    table = bench.read_table(CASES / "sweep_good.txt", 3)
    assert table.shape == (3, 4)
    assert table[1, 3] == pytest.approx(-5.3e-11)


@pytest.mark.parametrize("case", ["sweep_short_row.txt", "sweep_garbled.txt", "no_such_sweep.txt"])
def test_table_missing_or_garbled_fails(case):
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / case, 3)


def test_log_with_an_error_fails():
    with pytest.raises(bench.BenchError):
        bench.check_log("doAnalyses: TRAN:  Timestep too small\n", "loop.sp")


def test_loop_figures_of_a_known_waveform():
    # x: 10 mV in the first half, -10 mV in the third quarter and 20 mV in
    # the last, with ph2 from the half to just before the period's end, so x
    # is 20 mV when ph2 opens and averages 7.5 mV
    period, step = 1e-6, 1e-9
    time = np.arange(0, 3 * period + step / 2, step)
    phase = (time / period) % 1.0
    ph2 = np.where((phase >= 0.5) & (phase < 0.985), 1.2, 0.0)
    x = np.where(phase < 0.5, 10e-3, np.where(phase < 0.75, -10e-3, 20e-3))
    d = 0.75 + 0 * time
    table = np.column_stack([time, x, d, 0.6 + 0 * time, ph2])
    figures = bench.loop_figures(table, period, 1.2)
    assert figures["sample_v"] == pytest.approx(20e-3)
    assert figures["mean_v"] == pytest.approx(7.5e-3, abs=1e-5)
    assert np.mean(figures["gate_samples_v"]) == pytest.approx(0.45)


def test_switch_charge_takes_off_the_idle_current():
    # 2 pC delivered over two cycles, with 200 pA flowing into x all along
    integral = -2e-12 + 200e-12 * 2e-6
    assert bench.switch_charge(integral, 200e-12, 2e-6, 1e-6) == pytest.approx(1e-12)
    assert bench.switch_charge(-2e-12, 0.0, 2e-6, 1e-6) == pytest.approx(1e-12)


def test_switch_window_of_part_of_a_cycle_fails():
    with pytest.raises(bench.BenchError):
        bench.switch_charge(-2e-12, 0.0, 1.5e-6, 1e-6)


def test_ota_figures_of_a_linear_transfer():
    inputs = np.linspace(-5e-3, 5e-3, 1001)
    outputs = np.clip(0.6 - 1000 * (inputs - 1e-3), 0, 1.2)
    figures = bench.ota_figures(inputs, outputs, 0 * inputs - 1e-10, 0.55, 0.6)
    assert figures["offset_v"] == pytest.approx(1e-3, abs=1e-9)
    assert figures["input_v"] == pytest.approx(1.05e-3, abs=1e-9)
    assert figures["gain"] == pytest.approx(1000, rel=1e-6)
    assert figures["input_current_a"] == pytest.approx(-1e-10)
