# ----------------------------------------------------------------------------
# test_sizing.py   gm/ID lookup, figure parser and check helpers
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import headroom, kit, lookup  # noqa: E402

LENGTHS = (1.0, 3.0)
DRAINS = (0.1, 0.3)


# ----------------------------------------------------------------------------
# Synthetic table
# ----------------------------------------------------------------------------
def synthetic_row(l_um: float, vds: float, vgs: float) -> list[float]:
    """Linear in L, VDS and VGS, so linear interpolation is exact."""
    gm_id = 30.0 - 20.0 * vgs
    id_per_w = 1e-6 * (1.0 + vgs) * (4.0 - l_um) * (1.0 + vds)
    return [l_um, vds, vgs, id_per_w, gm_id, 0.1 * l_um, 1e-15 * l_um, 1e9 / l_um, 0.3 + vds]


def write_table(folder: Path, device: str = "dev", corner: str = "typical", extra: str = "") -> Path:
    path = lookup.table_path(device, corner, folder)
    lines = [",".join(lookup.COLUMNS)]
    for l_um in LENGTHS:
        for vds in DRAINS:
            for step in range(11):
                lines.append(",".join(f"{v:.9g}" for v in synthetic_row(l_um, vds, step / 10)))
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_grid_point_is_exact(tmp_path):
    write_table(tmp_path)
    assert lookup.vgs_for("dev", "typical", 1.0, 20.0, vds=0.1, folder=tmp_path) == pytest.approx(0.5)
    assert lookup.id_per_w("dev", "typical", 1.0, 20.0, vds=0.1, folder=tmp_path) == pytest.approx(
        1e-6 * 1.5 * 3.0 * 1.1)


def test_interpolation_between_lengths_and_drains(tmp_path):
    write_table(tmp_path)
    # L = 2 um and VDS = 0.2 V lie halfway in both, gm/ID = 23 is met at VGS = 0.35 V.
    expected_id = 1e-6 * 1.35 * 2.0 * 1.2
    assert lookup.vgs_for("dev", "typical", 2.0, 23.0, vds=0.2, folder=tmp_path) == pytest.approx(0.35)
    assert lookup.id_per_w("dev", "typical", 2.0, 23.0, vds=0.2, folder=tmp_path) == pytest.approx(
        expected_id, rel=1e-9)
    assert lookup.w_for("dev", "typical", 2.0, 23.0, 6e-6, vds=0.2, folder=tmp_path) == pytest.approx(
        6e-6 / expected_id, rel=1e-9)
    point = lookup.point("dev", "typical", 2.0, 23.0, vds=0.2, folder=tmp_path)
    assert point["vth"] == pytest.approx(0.5)
    assert point["ft"] == pytest.approx(0.5 * (1e9 + 1e9 / 3.0))


def test_targets_outside_the_table_raise(tmp_path):
    write_table(tmp_path)
    with pytest.raises(ValueError):
        lookup.vgs_for("dev", "typical", 2.0, 31.0, folder=tmp_path)
    with pytest.raises(ValueError):
        lookup.vgs_for("dev", "typical", 4.0, 20.0, folder=tmp_path)
    with pytest.raises(ValueError):
        lookup.vgs_for("dev", "typical", 2.0, 20.0, vds=0.6, folder=tmp_path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        lookup.w_for("dev", "slow_cold", 1.0, 12.0, 1e-6, folder=tmp_path)


@pytest.mark.parametrize("extra", ["1,0.1,0.5,abc,20,0.1,1e-15,1e9,0.4\n",
                                   "1,0.1,0.5,2e-6,20\n",
                                   "1,0.1,0.5,nan,20,0.1,1e-15,1e9,0.4\n"])
def test_garbled_row_raises(tmp_path, extra):
    path = write_table(tmp_path, corner="fast_hot", extra=extra)
    with pytest.raises(ValueError):
        lookup.read_csv(path)


def test_wrong_header_raises(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("vgs,id\n0.5,1e-6\n")
    with pytest.raises(ValueError):
        lookup.read_csv(path)


# ----------------------------------------------------------------------------
# ngspice figures and kit
# ----------------------------------------------------------------------------
def test_figures_parse_echo_lines():
    output = "Note: start\nvov0 = 7.7E-02\nron0 = 6020.5\nmeas_a =  1e-9 targ=  2e-9 trig=  1e-9\n"
    assert kit.figures(output) == {"vov0": pytest.approx(0.077), "ron0": pytest.approx(6020.5)}


@pytest.mark.parametrize("line", ["vov0 = ", "vov0 = abc", "vov0 = inf"])
def test_garbled_figure_raises(line):
    with pytest.raises(ValueError):
        kit.figures(line + "\n")


def test_missing_figure_raises():
    with pytest.raises(KeyError):
        kit.require({"a": 1.0}, ["a", "b"])


def test_unknown_corner_and_kit_raise(tmp_path, monkeypatch):
    with pytest.raises(KeyError):
        kit.header("nocorner")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        kit.header("typical")


def test_header_numbers():
    assert kit.number(1e6) == "1e6"
    assert kit.number(1e-12) == "1e-12"
    assert kit.number(1.14) == "1.14"
    assert "fclk=1e6" in kit.header("slow_cold")
    assert ".temp -20" in kit.header("slow_cold")


def test_thermal_voltage():
    assert kit.corner("typical").thermal_voltage() == pytest.approx(0.025865, rel=1e-4)
    assert kit.corner("slow_cold").thermal_voltage() == pytest.approx(0.021814, rel=1e-4)


# ----------------------------------------------------------------------------
# Check helpers
# ----------------------------------------------------------------------------
def switch_row(corner, width, ratio):
    return {"corner": corner, "w": width, "ratio": ratio}


def test_smallest_passing_switch_in_both_orders():
    rows = [switch_row("slow_cold", 1.0, 1.3), switch_row("slow_cold", 2.0, 3.2),
            switch_row("slow_cold", 4.0, 8.0), switch_row("typical", 1.0, 4.8)]
    assert headroom.smallest_passing(rows)["w"] == 2.0
    assert headroom.smallest_passing(rows[::-1])["w"] == 2.0
    assert headroom.smallest_passing(rows[:1] + rows[3:]) is None


def pair_row(corner, load_gm_id, margin, bulk="vdd"):
    return {"corner": corner, "bulk": bulk, "load_gm_id": load_gm_id, "margin": margin}


def test_lowest_load_needs_every_corner_in_both_orders():
    rows = [pair_row("slow_cold", 12.0, 0.034), pair_row("fast_hot", 12.0, 0.053),
            pair_row("slow_cold", 14.0, 0.067), pair_row("fast_hot", 14.0, 0.045),
            pair_row("slow_cold", 16.0, 0.093), pair_row("fast_hot", 16.0, 0.071),
            pair_row("slow_cold", 12.0, 0.2, bulk="source")]
    for ordered in (rows, rows[::-1]):
        judged = headroom.lowest_load(ordered, "vdd", ["slow_cold"])
        assert judged["load_gm_id"] == 14.0
        every = headroom.lowest_load(ordered, "vdd", ["slow_cold", "fast_hot"])
        assert (every["load_gm_id"], every["corner"]) == (16.0, "fast_hot")
    assert headroom.lowest_load(rows, "vdd", ["typical"]) is None


def test_highest_pair_in_both_orders():
    rows = [dict(pair_row("slow_cold", 12.0, 0.046), pair_gm_id=8.0),
            dict(pair_row("slow_cold", 12.0, 0.052), pair_gm_id=10.0),
            dict(pair_row("slow_cold", 12.0, 0.030), pair_gm_id=14.0),
            dict(pair_row("typical", 12.0, 0.090), pair_gm_id=16.0)]
    assert headroom.highest_pair(rows, "vdd")["pair_gm_id"] == 10.0
    assert headroom.highest_pair(rows[::-1], "vdd")["pair_gm_id"] == 10.0
    assert headroom.highest_pair(rows, "source") is None
