# ------------------------------------------------------------------------------
# test_noise.py   known answers for the output noise estimate
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import shutil

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"

# Loaded by path, because benches/model.py shadows the package model/ once
# another test puts benches/ on the path.
specification = importlib.util.spec_from_file_location("model_noise", ROOT / "model" / "noise.py")
noise = importlib.util.module_from_spec(specification)
specification.loader.exec_module(noise)
K = 1.380649e-23


def case(name):
    return CASES / name


def log_grid(start, stop, points_a_decade=20):
    count = int(round(points_a_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# switched capacitor

def test_switched_capacitor_is_four_kt_c_fclk():
    # 4 * k * 300 K * 2 pF * 1 MHz
    assert noise.switched_capacitor_density(300.0, 2e-12, 1e6) == pytest.approx(3.31356e-26, rel=1e-4)


def test_switched_capacitor_equals_its_mean_resistor():
    resistance = 1 / (1e6 * 2e-12)
    assert noise.switched_capacitor_density(300.0, 2e-12, 1e6) == pytest.approx(4 * K * 300.0 / resistance)


def test_switched_capacitor_scales_with_clock_and_capacitor():
    base = noise.switched_capacitor_density(250.0, 2e-12, 1e6)
    assert noise.switched_capacitor_density(250.0, 2e-12, 2e6) == pytest.approx(2 * base)
    assert noise.switched_capacitor_density(250.0, 1e-12, 1e6) == pytest.approx(base / 2)


def test_switched_capacitor_output_takes_transfer_squared():
    density = noise.switched_capacitor_density(300.0, 2e-12, 1e6)
    output = noise.switched_capacitor_output(300.0, 2e-12, 1e6, [1.0, 0.5])
    assert output == pytest.approx([density, density / 4])


# OTA and mirror path

def test_amplifier_output_is_input_times_transfer_squared():
    # 100 nV/rtHz through 2 uA/V is 0.2 pA/rtHz
    assert noise.amplifier_output([1e-14], [2e-6]) == pytest.approx([4e-26])


def test_mirror_path_is_output_less_amplifier_share():
    path = noise.mirror_path_density([5e-26], [1e-14], [2e-6])
    assert path == pytest.approx([1e-26])


def test_mirror_path_with_terms_swapped_fails():
    with pytest.raises(noise.NoiseError):
        noise.mirror_path_density([4e-26], [5e-14], [2e-6])


# resistor check

def test_resistor_at_four_ktr_has_ratio_one():
    density = math.sqrt(4 * K * 300.0 * 306e3)
    assert noise.resistor_noise_ratio(density, 306e3, 300.0) == pytest.approx(1.0)


def test_resistor_at_twice_its_value_has_ratio_two():
    density = math.sqrt(4 * K * 300.0 * 612e3)
    assert noise.resistor_noise_ratio(density, 306e3, 300.0) == pytest.approx(2.0)


# band and spot values

def test_band_rms_of_white_density():
    frequency = log_grid(0.1, 1e7)
    rms = noise.band_rms(frequency, np.full(frequency.shape, 1e-24), 0.1, 5e5)
    assert rms == pytest.approx(math.sqrt(1e-24 * (5e5 - 0.1)), rel=2e-3)


def test_band_rms_of_flicker_density():
    frequency = log_grid(0.1, 1e7)
    rms = noise.band_rms(frequency, 1e-20 / frequency, 0.1, 5e5)
    assert rms == pytest.approx(math.sqrt(1e-20 * math.log(5e6)), rel=1e-6)


def test_band_rms_stops_at_half_the_clock():
    frequency = log_grid(0.1, 1e7)
    white = np.full(frequency.shape, 1e-24)
    ratio = noise.band_rms(frequency, white, 0.1, 1e6) / noise.band_rms(frequency, white, 0.1, 5e5)
    assert ratio == pytest.approx(math.sqrt(2), rel=2e-3)


def test_band_outside_sweep_fails():
    frequency = log_grid(1.0, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequency, np.ones(frequency.shape), 0.1, 5e5)


def test_spot_of_flicker_density():
    frequency = log_grid(0.1, 1e7)
    assert noise.spot(frequency, 1e-20 / frequency, 1e3) == pytest.approx(1e-23, rel=1e-9)


# estimate

def flat_parameters(frequency):
    ones = np.ones(frequency.shape)
    return {
        "temperature_k": 300.0,
        "capacitance_f": 2e-12,
        "frequency_hz": frequency.tolist(),
        "runs": [{
            "fclk_hz": 1e6,
            "output_current_a": 1e-6,
            "transfer_current": ones.tolist(),
            "transfer_voltage_a_v": (2e-6 * ones).tolist(),
            "input_density_v2_hz": (1e-14 * ones).tolist(),
            "path_density_a2_hz": (1e-24 * ones).tolist(),
        }],
    }


def test_estimate_sums_three_white_terms():
    frequency = log_grid(0.1, 1e7)
    figures = noise.estimate(flat_parameters(frequency), 1e6)
    band = 5e5 - 0.1
    switched = 4 * K * 300.0 * 2e-12 * 1e6
    amplifier = 1e-14 * (2e-6) ** 2
    total = math.sqrt((switched + amplifier + 1e-24) * band)
    assert figures["sc_noise_na_rms"] == pytest.approx(1e9 * math.sqrt(switched * band), rel=2e-3)
    assert figures["ota_noise_na_rms"] == pytest.approx(1e9 * math.sqrt(amplifier * band), rel=2e-3)
    assert figures["path_noise_na_rms"] == pytest.approx(1e9 * math.sqrt(1e-24 * band), rel=2e-3)
    assert figures["iout_noise_na_rms"] == pytest.approx(1e9 * total, rel=2e-3)
    assert figures["iout_noise_pct_rms"] == pytest.approx(100 * total / 1e-6, rel=2e-3)
    spot = 1e12 * math.sqrt(switched + amplifier + 1e-24)
    assert figures["iout_density_1khz_pa_rthz"] == pytest.approx(spot, rel=1e-6)
    assert figures["iout_density_100khz_pa_rthz"] == pytest.approx(spot, rel=1e-6)


def test_estimate_without_a_run_at_the_clock_fails():
    frequency = log_grid(0.1, 1e7)
    with pytest.raises(noise.NoiseError):
        noise.estimate(flat_parameters(frequency), 1.5e6)


# ngspice output

def test_read_figures_of_loop_log():
    with open(case("noise_loop.log")) as handle:
        pairs = noise.read_figures(handle.read())
    assert pairs[0] == ("clock_hz", 5e5)
    assert ("output_current_a", 1.00114e-06) in pairs


def test_garbled_figure_fails():
    with open(case("noise_loop_garbled.log")) as handle:
        with pytest.raises(noise.NoiseError):
            noise.read_figures(handle.read())


def test_clock_runs_of_cases():
    with open(case("noise_loop.log")) as handle:
        pairs = noise.read_figures(handle.read())
    frequency, runs = noise.clock_runs(pairs, CASES)
    assert frequency == pytest.approx([1.0, 10.0, 100.0, 1000.0])
    assert [run["fclk_hz"] for run in runs] == [5e5, 1e6, 2e6]
    # the case files hold 1 pA/rtHz of mirror path over the amplifier share
    assert runs[1]["path_density_a2_hz"] == pytest.approx([1e-24] * 4, rel=1e-6)
    assert runs[1]["transfer_voltage_a_v"] == pytest.approx([2e-6, 2e-6, 1e-6, 2e-7], rel=1e-9)


def test_missing_clock_fails():
    with open(case("noise_loop_short.log")) as handle:
        pairs = noise.read_figures(handle.read())
    with pytest.raises(noise.NoiseError):
        noise.clock_runs(pairs, CASES)


def test_unsettled_operating_point_fails():
    with open(case("noise_loop.log")) as handle:
        pairs = noise.read_figures(handle.read())
    pairs = [(name, -0.018 if name == "x_v" else value) for name, value in pairs]
    with pytest.raises(noise.NoiseError):
        noise.clock_runs(pairs, CASES)


def test_missing_table_fails(tmp_path):
    for path in CASES.iterdir():
        if path.name != "input_noise_2e6.txt":
            shutil.copy(path, tmp_path / path.name)
    with open(case("noise_loop.log")) as handle:
        pairs = noise.read_figures(handle.read())
    with pytest.raises(noise.NoiseError):
        noise.clock_runs(pairs, tmp_path)


def test_garbled_table_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_table(case("transfer_garbled.txt"))


def test_devices_with_negative_noise_fail():
    noise.check_devices(case("devices.txt"))
    with pytest.raises(noise.NoiseError):
        noise.check_devices(case("devices_negative.txt"))


def test_ngspice_error_and_klu_fail():
    with pytest.raises(noise.NoiseError):
        noise.check_log("Error: no such vector inoise_spectrum\n", "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_log("Using KLU as Direct Linear Solver\n", "deck")
    noise.check_log("Using SPARSE 1.3 as Direct Linear Solver\n", "deck")


def test_clock_tag_as_ngspice_spells_it():
    assert [noise.clock_tag(fclk) for fclk in noise.CLOCKS_HZ] == ["5e5", "1e6", "2e6"]


# schematic blocks beside the netlist

def test_blocks_missing_from_the_netlist_are_included():
    lines = noise.block_includes(case("netlist_core.spice")).splitlines()
    assert [line.split("/")[-1] for line in lines] == ["startup.spice", "mirror.spice"]
    lines = noise.block_includes(case("netlist_core_mirror.spice")).splitlines()
    assert [line.split("/")[-1] for line in lines] == ["startup.spice"]


def test_netlist_without_core_fails():
    with pytest.raises(noise.NoiseError):
        noise.block_includes(case("netlist_mirror.spice"))
