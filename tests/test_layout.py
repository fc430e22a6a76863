# ------------------------------------------------------------------------------
# test_layout.py   track order and inputs of the core layout script
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402


# ------------------------------------------------------------------------------
# Track order
# ------------------------------------------------------------------------------
def test_switched_lines_never_touch_the_filter():
    nets = ["vbp", "fast", "vdd", "f1", "en", "vss", "x"]
    for upper in (False, True):
        tracks = core.order(nets, upper)
        assert sorted(tracks) == sorted(nets)
        for left, right in zip(tracks, tracks[1:]):
            pair = {left, right}
            assert not (pair & set(core.NOISY) and pair & set(core.QUIET)), tracks


def test_shield_added_between_switched_and_quiet():
    assert core.order(["fast", "vbp"]) == ["fast", "vss", "vbp"]
    assert core.order(["fast", "vbp"], upper=True) == ["vbp", "vss", "fast"]


def test_switched_lines_at_the_outer_edges():
    lower = core.order(["vbp", "ph1", "vdd", "vss"])
    upper = core.order(["vbp", "ph1", "vdd", "vss"], upper=True)
    assert lower[0] == "ph1" and upper[-1] == "ph1"


# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------
def test_every_pcell_variant_once():
    names = [name for name, _, _ in core.pcell_list()]
    assert len(names) == len(set(names))
    assert "cmim_36p5u" in names and "rppd_l35u_s12" in names


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def test_missing_device_library_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "core.py"), "--devices", str(tmp_path / "none.gds"),
         "--out", str(tmp_path / "core.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "core.gds").exists()


def test_device_library_without_cells_fails(tmp_path):
    import gdstk

    library = gdstk.Library()
    library.add(gdstk.Cell("other"))
    library.write_gds(tmp_path / "devices.gds")
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "core.py"), "--devices", str(tmp_path / "devices.gds"),
         "--out", str(tmp_path / "core.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "lacks" in result.stderr
