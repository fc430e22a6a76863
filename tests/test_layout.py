# ------------------------------------------------------------------------------
# test_layout.py   track order and inputs of the layout scripts
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import common  # noqa: E402
import core  # noqa: E402
import mirror  # noqa: E402
import startup  # noqa: E402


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


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def schematic_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split(";")[0].split()
        sizes = dict(word.split("=") for word in words[6:])
        devices[words[0]] = (PCELLS[words[5]], float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")),
                             int(sizes["ng"]), words[1], words[2], words[3])
    return devices


def test_startup_table_matches_schematic():
    drawn = {i["name"]: (i["pcell"], i["w"], i["l"], i["ng"], i["d"], i["g"], i["s"])
             for i in startup.items() if i["kind"] == "mos"}
    assert drawn == schematic_devices(ROOT / "spice" / "startup.spice")


def test_startup_rail_between_kept_apart_classes():
    lower = ["vss", "sense", "d", "kick", "vbp", "vdd"]
    upper = ["kick_b", "gn", "inj_b", "d", "en"]
    tracks = [net for net, _ in startup.order(lower, upper)]
    for i, a in enumerate(tracks):
        for b in tracks[i + 1:]:
            if {startup.kind(a), startup.kind(b)} in startup.APART:
                between = tracks[i + 1:tracks.index(b, i + 1)]
                assert set(between) & set(startup.RAILS), tracks


def test_startup_strips_under_drawn_devices():
    names = {i["name"] for i in startup.items()}
    for _, under, feed in startup.STRIPS:
        assert under in names and feed in names
    variants = [name for name, _, _ in startup.pcell_list()]
    assert len(variants) == len(set(variants))


def test_startup_missing_device_library_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "startup.py"), "--devices", str(tmp_path / "none.gds"),
         "--out", str(tmp_path / "startup.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "startup.gds").exists()


# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
def test_mirror_array_halves_share_one_centroid():
    array = next(row["items"] for row in mirror.ROWS if row["name"] == "array")
    places = {}
    for index, item in enumerate(array):
        places.setdefault(item["name"].split(".")[0], []).append(index)
    centre = (len(array) - 1) / 2
    for name in ("Xdiode", "Xsrc1", "Xsrc2", "Xsrc3", "Xsrc4"):
        assert len(places[name]) == 2 and sum(places[name]) / 2 == centre, places
    assert places["Dm1"] == [0] and places["Dm2"] == [len(array) - 1]


def test_mirror_switched_line_needs_a_rail_beside_bias_line():
    vcas = ("vcas", common.METAL3, 0.0, 0.0, 10.0, 0.3)
    gate = ("gate_out1", common.METAL3, 0.0, 1.7, 10.0, 2.0)
    with pytest.raises(SystemExit, match="runs beside vcas"):
        mirror.check_shielding([vcas, gate])
    mirror.check_shielding([vcas, gate, ("vss", common.METAL3, 0.0, 0.7, 10.0, 1.3)])


def test_mirror_switched_line_needs_a_rail_across_bias_line():
    vbp = ("vbp", common.METAL2, 4.0, 0.0, 4.3, 10.0)
    sel = ("sel1", common.METAL4, 0.0, 5.0, 10.0, 5.3)
    with pytest.raises(SystemExit, match="sel1 crosses vbp"):
        mirror.check_shielding([vbp, sel])
    mirror.check_shielding([vbp, sel, ("vdd", common.METAL3, 0.0, 4.0, 10.0, 6.0)])


def test_mirror_missing_device_library_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "mirror.py"), "--devices", str(tmp_path / "none.gds"),
         "--out", str(tmp_path / "mirror.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "mirror.gds").exists()


def test_mirror_table_matches_schematic():
    pcells = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
    drawn = {}
    for item in mirror.items():
        if item["kind"] != "mos" or item["name"].startswith("Dm"):
            continue
        name = item["name"].split(".")[0]
        w = drawn.get(name, (0, 0.0))[1] + item["w"]
        drawn[name] = (item["pcell"], w, item["l"], item["d"], item["g"], item["s"])
    schematic = {}
    for line in (ROOT / "spice" / "mirror.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if not line.startswith("X") or words[5] not in pcells:
            continue
        sizes = dict(word.split("=") for word in words[6:])
        schematic[words[0]] = (pcells[words[5]], float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")),
                               words[1], words[2], words[3])
    assert drawn == schematic


# ------------------------------------------------------------------------------
# Analog block
# ------------------------------------------------------------------------------
import analog  # noqa: E402


def test_analog_labels_every_port_of_its_schematic():
    text = (ROOT / "spice" / "analog.spice").read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.startswith(".subckt analog"))
    labelled = analog.PORTS_CORE + analog.PORTS_MIRROR + analog.PORTS_ROUTE
    assert len(labelled) == len(set(labelled))
    assert set(labelled) == set(header.split()[2:])


def test_analog_missing_child_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "analog.py"), "--core", str(tmp_path / "none.gds"),
         "--out", str(tmp_path / "analog.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "analog.gds").exists()


def test_analog_children_with_unequal_device_cells_fail(tmp_path):
    import gdstk

    paths = {}
    for name, width in (("core", 1.0), ("startup", 1.0), ("mirror", 2.0)):
        device = gdstk.Cell("tap_ntap1")
        device.add(gdstk.rectangle((0, 0), (width, 1.0), layer=1))
        top = gdstk.Cell(name)
        top.add(gdstk.Reference(device))
        library = gdstk.Library()
        library.add(top, device)
        paths[name] = str(tmp_path / f"{name}.gds")
        library.write_gds(paths[name])
    with pytest.raises(SystemExit, match="tap_ntap1 of .*mirror.gds differs"):
        analog.read_children(gdstk, paths)


def test_analog_library_with_a_cell_twice_fails(tmp_path):
    import gdstk

    library = gdstk.Library()
    library.add(gdstk.Cell("tap_ntap1"), gdstk.Cell("tap_ntap1"))
    library.write_gds(tmp_path / "twice.gds")
    with pytest.raises(SystemExit, match="defines tap_ntap1 twice"):
        analog.check_library(str(tmp_path / "twice.gds"))
    assert not (tmp_path / "twice.gds").exists()
