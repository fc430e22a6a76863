# ------------------------------------------------------------------------------
# test_rules.py   drawn cases and read failures of the layout rules
# ------------------------------------------------------------------------------
import random
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = tomllib.loads((ROOT / "tests" / "cases" / "layout_rules.toml").read_text())
LAYERS = CASES["layers"]

# child cell offset of hierarchical cases, in um
CHILD_OFFSET = (100.0, 50.0)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def draw(path, shapes, hierarchical=False, top_name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    cell = top
    if hierarchical:
        cell = layout.create_cell("leaf")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*CHILD_OFFSET)))

    for name, boxes in shapes.items():
        layer = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(layer).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------
def case_params():
    params = []
    for case in CASES["case"]:
        marks = ()
        if "xfail" in case:
            marks = (pytest.mark.xfail(reason=case["xfail"], strict=True),)
        params.append(pytest.param(case, id=case["name"], marks=marks))
    return params


@pytest.mark.parametrize("case", case_params())
def test_drawn_case(case, tmp_path):
    gds = draw(tmp_path / f"{case['name']}.gds", case["shapes"], case.get("hierarchical", False))
    result = run(gds)
    assert result.returncode == 0, result.stderr

    measured = figures(result.stdout)
    expected = {name: value for name, value in case["expect"].items()}
    assert set(expected) <= set(measured)
    for name, value in measured.items():
        assert value == expected.get(name, 0), name


def test_figure_names(tmp_path):
    result = run(draw(tmp_path / "empty.gds", {}))
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == [
        "latchup_violations", "wide_space_violations",
        "wide_space_metal1", "wide_space_metal2", "wide_space_metal3",
        "wide_space_metal4", "wide_space_metal5", "wide_space_topmetal2"]


# ------------------------------------------------------------------------------
# Top cell choice
# ------------------------------------------------------------------------------
def two_top_cells(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(*LAYERS["Metal1"])
    for name, gap in (("clean", 0.23), ("faulty", 0.21)):
        cell = layout.create_cell(name)
        cell.shapes(layer).insert(db.DBox(0, 0, 0.5, 5))
        cell.shapes(layer).insert(db.DBox(0.5 + gap, 0, 0.7 + gap, 5))
    layout.write(str(path))
    return path


def test_named_top_cell(tmp_path):
    gds = two_top_cells(tmp_path / "two.gds")
    assert figures(run(gds, "clean").stdout)["wide_space_metal1"] == 0
    assert figures(run(gds, "faulty").stdout)["wide_space_metal1"] == 1


def test_several_top_cells_fail(tmp_path):
    assert_fails(run(two_top_cells(tmp_path / "two.gds")))


def test_unknown_top_cell_fails(tmp_path):
    assert_fails(run(draw(tmp_path / "one.gds", {}), "nosuch"))


# ------------------------------------------------------------------------------
# Read failures
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    assert_fails(run(garbled))


def test_truncated_file_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", CASES["case"][0]["shapes"]).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    assert_fails(run(truncated))


def test_file_without_cells_fails(tmp_path):
    empty = tmp_path / "nocells.gds"
    db.Layout().write(str(empty))
    assert_fails(run(empty))
