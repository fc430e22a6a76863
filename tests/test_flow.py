# ------------------------------------------------------------------------------
# test_flow.py   routed netlist converter and flow report reading
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import netlist  # noqa: E402
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
PORTS = ["vdd", "vss", "d", "clk", "q"]
RULE = "* " + "-" * 78
HEADER = [RULE, "* flow_small.spice   expected conversion of flow_small.v", RULE]


@pytest.fixture(scope="module")
def cells():
    return netlist.kit_cells(KIT / "spice" / "sg13g2_stdcell.spice",
                             KIT / "lef" / "sg13g2_stdcell.lef")


def convert(name, cells, ports=PORTS):
    module = netlist.parse_verilog((CASES / name).read_text())
    return netlist.to_spice(module, cells, module.name, ports, HEADER)


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def test_kit_port_order(cells):
    assert cells["sg13g2_dfrbpq_1"] == [("Q", "output"), ("CLK", "input"), ("D", "input"),
                                        ("RESET_B", "input"), ("VDD", "supply"), ("VSS", "supply")]
    assert cells["sg13g2_tiehi"] == [("L_HI", "output"), ("VDD", "supply"), ("VSS", "supply")]


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def test_small_netlist_converts(cells):
    assert convert("flow_small.v", cells) == (CASES / "flow_small.spice").read_text()


def test_port_order_must_match(cells):
    with pytest.raises(netlist.NetlistError, match="port order"):
        convert("flow_small.v", cells, ["vdd", "vss", "d", "clk"])


@pytest.mark.parametrize("case, message", [
    ("flow_unknown_cell.v", "sg13g2_inv_9 is not in the kit"),
    ("flow_garbled.v", "ends inside a module"),
    ("flow_assign.v", "'assign'"),
    ("flow_open_input.v", "input RESET_B"),
])
def test_bad_netlist_fails(cells, case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        convert(case, cells)


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------
def test_figures_read(tmp_path):
    figures = tmp_path / "figures.txt"
    figures.write_text("antenna_nets 0\nunrouted_nets 0\nsetup_slow 49.4\nhold_slow 0.39\n"
                       "setup_fast 49.8\nhold_fast 0.098\nfill_cells 778\n")
    assert run.read_figures(figures)["hold_fast"] == pytest.approx(0.098)


@pytest.mark.parametrize("text, message", [
    ("antenna_nets 0\nunrouted_nets 0\nsetup_slow 49.4\nhold_slow 0.39\nfill_cells 0\n", "no setup_fast"),
    ("setup_slow 1e+30\n", "nothing was timed"),
    ("setup_slow INF\n", "nothing was timed"),
    ("setup_slow\n", "unreadable"),
])
def test_bad_figures_fail(tmp_path, text, message):
    figures = tmp_path / "figures.txt"
    figures.write_text(text)
    with pytest.raises(run.FlowError, match=message):
        run.read_figures(figures)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="not written"):
        run.drc_markers(tmp_path / "final_drc.rpt")
    with pytest.raises(run.FlowError, match="not written"):
        run.read_figures(tmp_path / "figures.txt")
