# ----------------------------------------------------------------------------
# test_blocks.py   netlist parser, flags and lookups of the block sizing
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import blocks, lookup  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "sizing_small.spice"
GARBLED = CASES / "sizing_garbled.spice"
EXPECTED = {"Xload": "sg13_lv_pmos", "Xin": "sg13_lv_nmos", "Xcas": "sg13_hv_pmos"}


# ----------------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------------
def test_small_netlist_known_sizes():
    drawn = blocks.drawn_devices(SMALL, "small", EXPECTED)
    assert set(drawn) == set(EXPECTED)

    load = drawn["Xload"]
    assert (load.drain, load.gate, load.source, load.bulk) == ("out", "out", "vdd", "vdd")
    assert (load.device, load.w, load.l, load.ng) == ("sg13_lv_pmos", pytest.approx(8.0),
                                                      pytest.approx(5.0), 2)
    amplifier = drawn["Xin"]
    assert (amplifier.w, amplifier.l, amplifier.ng) == (pytest.approx(0.5), pytest.approx(0.13), 1)
    assert amplifier.line == 9
    # m copies count in the drawn width
    assert drawn["Xcas"].w == pytest.approx(8.0)
    assert drawn["Xcas"].ng == 2


def test_other_subcircuit_is_not_read():
    assert set(blocks.parse_netlist(SMALL, "small")) == {"xload", "xin", "xcas"}
    assert set(blocks.parse_netlist(SMALL, "other")) == {"xother"}
    with pytest.raises(blocks.NetlistError):
        blocks.parse_netlist(SMALL, "nosuch")


def test_missing_device_raises():
    with pytest.raises(blocks.NetlistError, match="Xtail"):
        blocks.drawn_devices(SMALL, "small", dict(EXPECTED, Xtail="sg13_lv_pmos"))
    with pytest.raises(blocks.NetlistError, match="Xtail"):
        blocks.drawn_device(SMALL, "small", "Xtail")


def test_undeclared_or_wrong_device_raises():
    with pytest.raises(blocks.NetlistError, match="Xcas"):
        blocks.drawn_devices(SMALL, "small", {"Xload": "sg13_lv_pmos", "Xin": "sg13_lv_nmos"})
    with pytest.raises(blocks.NetlistError, match="Xin"):
        blocks.drawn_devices(SMALL, "small", dict(EXPECTED, Xin="sg13_hv_nmos"))


@pytest.mark.parametrize("subckt", ["no_length", "bad_value", "three_nodes", "split_parameter",
                                    "half_finger", "empty_value"])
def test_garbled_line_raises(subckt):
    with pytest.raises(blocks.NetlistError):
        blocks.drawn_devices(GARBLED, subckt, {"Xm": "sg13_lv_nmos"})


@pytest.mark.parametrize("text, value", [("8u", 8e-6), ("130n", 130e-9), ("1.5meg", 1.5e6),
                                         ("2e-6", 2e-6), ("1M", 1e-3), (".5", 0.5)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1x", "1uu", "1e"])
def test_garbled_number_raises(text):
    with pytest.raises(ValueError):
        blocks.spice_number(text)


# ----------------------------------------------------------------------------
# Flag column
# ----------------------------------------------------------------------------
def test_flag_catches_twice_and_half_the_width():
    assert blocks.flag(2.0, 4.0, 1.0, 1.0) == "wide"
    assert blocks.flag(4.0, 2.0, 1.0, 1.0) == "narrow"


def test_flag_passes_ten_percent_both_ways():
    assert blocks.flag(2.0, 2.2, 1.0, 1.0) == ""
    assert blocks.flag(2.2, 2.0, 1.0, 1.0) == ""


def test_flag_names_a_wrong_length():
    assert blocks.flag(2.0, 2.0, 1.0, 2.0) == "length"
    assert blocks.flag(2.0, 4.0, 1.0, 2.0) == "length wide"


# ----------------------------------------------------------------------------
# Lookups
# ----------------------------------------------------------------------------
def write_table(folder: Path, device: str = "dev", corner: str = "typical") -> None:
    """gm/ID = 30 - 20 VGS, and current per um rising linearly with VGS."""
    lines = [",".join(lookup.COLUMNS)]
    for l_um in (1.0, 3.0):
        for vds in (0.1, 0.6):
            for step in range(1, 11):
                vgs = step / 10
                density = 1e-6 * vgs * (4.0 - l_um) * (1.0 + vds)
                row = [l_um, vds, vgs, density, 30.0 - 20.0 * vgs, 0.1, 1e-15, 1e9, 0.3]
                lines.append(",".join(f"{value:.9g}" for value in row))
    lookup.table_path(device, corner, folder).write_text("\n".join(lines) + "\n")


def test_density_lookup_known_answer(tmp_path):
    write_table(tmp_path)
    point = blocks.at_density("dev", "typical", 1.0, 0.1, 1e-6 * 0.5 * 3.0 * 1.1, tmp_path)
    assert point["vgs"] == pytest.approx(0.5)
    assert point["gm_id"] == pytest.approx(20.0)

    # A drain voltage below the table is read on its lowest curve.
    clamped = blocks.at_density("dev", "typical", 1.0, 0.02, 1e-6 * 0.5 * 3.0 * 1.1, tmp_path)
    assert clamped["vgs"] == pytest.approx(0.5)


def test_density_outside_the_table_raises(tmp_path):
    write_table(tmp_path)
    with pytest.raises(ValueError):
        blocks.at_density("dev", "typical", 1.0, 0.1, 1e-3, tmp_path)
    with pytest.raises(ValueError):
        blocks.at_density("dev", "typical", 1.0, 0.1, 1e-9, tmp_path)


def test_saturation_voltage():
    assert blocks.saturation_voltage(10.0, "typical") == pytest.approx(0.2)
    assert blocks.saturation_voltage(40.0, "slow_cold") == pytest.approx(4 * 0.021814, rel=1e-4)


def test_missing_table_exits_non_zero(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        blocks.main(["--tables", str(tmp_path)])
    assert exit_info.value.code == 1
    assert "gm/ID table" in capsys.readouterr().err
