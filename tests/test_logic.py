# ------------------------------------------------------------------------------
# test_logic.py   known answers for the logic testbench runner
# ------------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# figure lines

def test_read_figure():
    output = "checks = 12\nfailures = 3\nend of testbench\n"
    assert logic.read_figure(output, "failures") == 3


def test_read_figure_needs_the_end_mark():
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.read_figure("failures = 0\n", "failures")


def test_read_figure_missing_line():
    with pytest.raises(logic.LogicError, match="found 0"):
        logic.read_figure("checks = 4\nend of testbench\n", "failures")


def test_read_figure_twice():
    output = "failures = 0\nfailures = 2\nend of testbench\n"
    with pytest.raises(logic.LogicError, match="found 2"):
        logic.read_figure(output, "failures")


def test_read_figure_garbled():
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.read_figure("unknowns = x\nend of testbench\n", "unknowns")


# whole runs

def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.run_testbench(logic.TESTBENCHES["failures"],
                            [str(tmp_path / "absent.sv")], str(tmp_path))


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "phases.sv"
    source.write_text("module phases (input logic clk_g;\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run_testbench(logic.TESTBENCHES["failures"], [str(source)],
                            str(tmp_path))


def test_product_rtl_passes(tmp_path):
    for name, testbench in logic.TESTBENCHES.items():
        output = logic.run_testbench(testbench, logic.RTL, str(tmp_path))
        assert logic.read_figure(output, name) == 0


def test_release_flop_without_reset_is_caught(tmp_path):
    source = [os.path.join(CASES, "phases_no_reset.sv")]
    for name, testbench in logic.TESTBENCHES.items():
        output = logic.run_testbench(testbench, source, str(tmp_path))
        assert logic.read_figure(output, name) > 0, name


def test_main_exits_non_zero_on_a_broken_source(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([str(tmp_path / "absent.sv")]) == 1
    assert "failures =" not in capsys.readouterr().out
