# ------------------------------------------------------------------------------
# core.py   placement and wiring of the reference core
# ------------------------------------------------------------------------------
# In a channel every net owns one Metal3 track and every pin drops to it on
# Metal2. Nets in more than one channel, and every capacitor plate, are joined
# by a Metal4 spine at an x of their own.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import (ACTIV, BAND_GAP, DEVICE_GAP, METAL2, METAL3, METAL4, METAL5, NWELL,  # noqa: E402
                    PAD, RAIL, SPINE_PITCH, STUB, TGO, TM1_WIDTH, TOPMETAL1, TOPVIA, TOPVIA1,
                    TRACK, TRACK_GAP, VIA2, VIA3, VIA4, Drawing, Placed, bbox, cap, cell_name,
                    geometry, mos, res, tap)

RAILS = ("vdd", "vss")

# Rows bottom to top. flip puts the gates above the row.
ROWS = [
    dict(name="resistors", flip=True, well=None, items=[
        res("Xr1", 35.0, 12, "d", "f1"),          # even counts put both ends at one edge
        res("Xrf1", 37.5, 4, "m1", "f1"),         # 150 um as four segments
        res("Xr2", 35.0, 12, "f1", "vbp"),
        res("Xrf2", 37.5, 4, "m2", "vbp"),
        res("Xrt", 13.0, 2, "d", "tail"),
        res("Xamp.Xrz", 37.5, 4, "cz", "gn"),
    ]),
    dict(name="pmos_hv", flip=False, well="nwell", thick=True, items=[
        tap("Tn1", "ntap1", "vdd"),
        mos("Xpd_d", "pmosHV", 0.3, 0.45, 1, "d", "en", "vdd"),
        mos("Xpd_f1", "pmosHV", 0.3, 0.45, 1, "f1", "en", "vdd"),
        mos("Xpd_vbp", "pmosHV", 0.3, 0.45, 1, "vbp", "en", "vdd"),
        mos("Xfinv_p", "pmosHV", 0.6, 0.45, 1, "fast_b", "fast", "vdd"),
        tap("Tn2", "ntap1", "vdd"),
    ]),
    dict(name="pmos_lv", flip=False, well="nwell", items=[
        tap("Tn3", "ntap1", "vdd"),
        mos("Dp1", "pmos", 3.5, 10, 1, "vdd", "vdd", "vdd"),   # dummy, as the pair halves
        mos("Xamp.Xin_n.1", "pmos", 3.5, 10, 1, "a", "fb", "s"),
        mos("Xamp.Xin_p.1", "pmos", 3.5, 10, 1, "b", "vss", "s"),
        tap("Tn6", "ntap1", "vdd"),               # centre of the pair, LU.a
        mos("Xamp.Xin_p.2", "pmos", 3.5, 10, 1, "b", "vss", "s"),
        mos("Xamp.Xin_n.2", "pmos", 3.5, 10, 1, "a", "fb", "s"),
        mos("Dp2", "pmos", 3.5, 10, 1, "vdd", "vdd", "vdd"),   # as Dp1
        tap("Tn4", "ntap1", "vdd"),
        mos("Xamp.Xtail", "pmos", 8, 5, 2, "s", "tail", "vdd"),
        mos("Xamp.Xload2", "pmos", 8, 5, 2, "gn", "tail", "vdd"),
        tap("Tn7", "ntap1", "vdd"),
        mos("Xf1_p", "pmos", 2, 0.13, 1, "d", "fast_b", "m1"),
        mos("Xf2_p", "pmos", 2, 0.13, 1, "f1", "fast_b", "m2"),
        tap("Tn5", "ntap1", "vdd"),
    ]),
    dict(name="nmos_lv", flip=False, well=None, items=[
        tap("Tp1", "ptap1", "vss"),
        mos("Dn1", "nmos", 3, 10, 1, "vss", "vss", "vss"),     # dummy, as the mirror halves
        mos("Xamp.Xmir_a.1", "nmos", 3, 10, 1, "a", "a", "vss"),
        mos("Xamp.Xmir_b.1", "nmos", 3, 10, 1, "b", "a", "vss"),
        tap("Tp2", "ptap1", "vss"),               # centre of the mirror, LU.b
        mos("Xamp.Xmir_b.2", "nmos", 3, 10, 1, "b", "a", "vss"),
        mos("Xamp.Xmir_a.2", "nmos", 3, 10, 1, "a", "a", "vss"),
        mos("Dn2", "nmos", 3, 10, 1, "vss", "vss", "vss"),     # as Dn1
        tap("Tp3", "ptap1", "vss"),
        mos("Xamp.Xgain2", "nmos", 9, 10, 1, "gn", "b", "vss"),
        mos("Xf1_n", "nmos", 2, 0.13, 1, "d", "fast", "m1"),
        mos("Xf2_n", "nmos", 2, 0.13, 1, "f1", "fast", "m2"),
        tap("Tp4", "ptap1", "vss"),
    ]),
    dict(name="nmos_hv", flip=False, well=None, thick=True, items=[
        tap("Tp5", "ptap1", "vss"),
        mos("Xfollow", "nmosHV", 10, 1, 2, "d", "gn", "x"),
        mos("Xamp.Xoff_b", "nmosHV", 0.3, 0.45, 1, "b", "en_b", "vss"),
        mos("Xfinv_n", "nmosHV", 0.3, 0.45, 1, "fast_b", "fast", "vss"),
        tap("Tp6", "ptap1", "vss"),
    ]),
    dict(name="switches", flip=True, well=None, items=[
        tap("Tp7", "ptap1", "vss"),
        mos("Xpd_gn", "nmos", 0.5, 0.5, 1, "gn", "en_b", "vss"),
        mos("Xpd_x", "nmos", 0.5, 0.5, 1, "x", "en_b", "vss"),
        mos("Xs_x", "nmos", 1, 0.13, 1, "bot", "ph2", "x"),
        mos("Xs_bot", "nmos", 0.5, 0.13, 1, "bot", "ph1", "vss"),
        mos("Xs_top", "nmos", 1, 0.13, 1, "top", "ph2d", "vss"),
        mos("Xs_ref", "nmos", 2, 0.13, 1, "vref", "ph1d", "top"),
        tap("Tp8", "ptap1", "vss"),
    ]),
]

# Capacitors, each at the lower left corner of its Metal5 plate. The top plate
# (TopMetal1) takes the node listed first in the schematic, and every bottom
# plate sits at a rail or at the quieter node, so it screens the top plate
# and the wiring below. The filter, Cd and half of Cx lie over the rows.
# The switched capacitor, the rest of Cx and the Miller capacitor lie above
# the phase channel, so no phase line or fast runs under a plate of the
# switched capacitor or under cz. ABOVE is the first free y over the phase
# channel.
ABOVE = "above"
CAPS = [
    (cap("Xcd1", 68, "d", "vdd"),        0.0,   5.0),
    (cap("Xcd2", 68, "d", "vdd"),        72.2,  5.0),
    (cap("Xcx2", 70, "x", "vss"),        0.0,   80.2),
    (cap("Xct", 20, "tail", "vdd"),      75.2,  80.2),
    (cap("Xc1", 36.5, "f1", "vdd"),      99.4,  80.2),
    (cap("Xcsw", 36.5, "top", "bot"),    0.0,   ABOVE),
    (cap("Xcx1", 70, "x", "vss"),        40.7,  ABOVE),
    (cap("Xamp.Xcc", 71, "b", "cz"),     114.9, ABOVE),
]

PORTS = ["vdd", "vss", "vref", "ph1", "ph1d", "ph2", "ph2d", "en", "en_b", "fast",
         "x", "fb", "gn", "d", "vbp"]
NAMED = ["top", "bot", "f1", "tail"]


def pcell_list():
    """Every distinct PCell variant of the core."""
    return common.pcell_list([item for row in ROWS for item in row["items"]] + [c for c, _, _ in CAPS])


def build(library_path, out_path):
    # imported here, because devices.py reads the tables above inside KLayout
    import gdstk

    devices = common.load_devices(gdstk, library_path, "core", [name for name, _, _ in pcell_list()])

    top = gdstk.Cell("core")
    draw = Drawing(gdstk, top)

    # rows in x, each device's pins in its own frame
    rows = []
    for row in ROWS:
        placed, x = [], 0.0
        for item in row["items"]:
            cell = devices[cell_name(item)]
            height, shapes, pins = geometry(item, cell)
            active = bbox(cell, ACTIV) or bbox(cell, (128, 0))
            origin = x - active[0]
            placed.append(Placed(item, cell, origin, 0.0, height, row["flip"], shapes, pins, active[0]))
            x = origin + active[2] + DEVICE_GAP + (2.0 if item["kind"] == "res" else 0.0)
        rows.append(placed)

    # channels: channel k lies below row k, its lower band takes the pins that
    # leave row k-1 upwards, its upper band those that leave row k downwards
    def band_nets(row_index, side):
        nets = []
        for p in rows[row_index]:
            for net, _, _, s in p.pins():
                if s == side and net not in nets:
                    nets.append(net)
        return order(nets, upper=side < 0)

    bands = []
    for k in range(len(rows) + 1):
        lower = band_nets(k - 1, +1) if k > 0 else []
        upper = band_nets(k, -1) if k < len(rows) else []
        bands.append((lower, upper))

    # y of rows and tracks
    tracks = {}          # net: [(y, width, channel)]
    y = 0.0
    row_y = []
    for k, (lower, upper) in enumerate(bands):
        if k > 0:
            y += BAND_GAP
        for band in (lower, upper):
            for net in band:
                width = RAIL if net in RAILS else TRACK
                y += width / 2
                tracks.setdefault(net, []).append((y, width, k))
                y += width / 2 + TRACK_GAP
            if band and band is lower and upper:
                y += 1.0
        if k < len(rows):
            y += BAND_GAP
            row_y.append(y)
            y += max(p.height for p in rows[k])
    cap_base = y + 3.0

    # device cells and their own extra shapes
    common.place_rows(gdstk, draw, rows, row_y)

    # wells and thick oxide over whole rows
    for k, (row, placed) in enumerate(zip(ROWS, rows)):
        if not row.get("well") and not row.get("thick"):
            continue
        x0 = min(p.x + p.left for p in placed) - 1.0
        x1 = max(bbox(p.cell, ACTIV)[2] + p.x for p in placed) + 1.0
        y0 = row_y[k] - 1.2
        y1 = row_y[k] + max(p.height for p in placed) + 1.2
        if row.get("well") == "nwell":
            draw.rect(NWELL, x0, y0, x1, y1)
        if row.get("thick"):
            draw.rect(TGO, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)

    # pin drops
    pins = [pin for placed in rows for p in placed for pin in p.pins()]
    for k, placed in enumerate(rows):
        for p in placed:
            for net, x, yp, side in p.pins():
                channel = k + 1 if side > 0 else k
                y_track = track_in(tracks, net, channel, side)
                draw.rect(METAL2, x - STUB / 2, yp, x + STUB / 2, y_track)
                draw.via(METAL2, VIA2, METAL3, x, y_track, (STUB, PAD), (PAD, TRACK))

    # capacitors
    caps = place_caps(gdstk, draw, devices, cap_base + 5.0)

    # spines: every capacitor landing, and every net on more than one track
    xs_taken = []
    spines = {}
    for net, x, y_land in caps:
        clash = [t for t in xs_taken if abs(t - x) < SPINE_PITCH]
        if clash:
            raise SystemExit(f"core: landing of {net} at x {x} clashes with {clash}")
        xs_taken.append(x)
        spines.setdefault(net, []).append((x, y_land))
    # switched nets keep their spines at the left edge, away from the filter
    left = min(p.x + p.left for placed in rows for p in placed) - 2.0
    for net, entries in tracks.items():
        if len(entries) > 1 and net not in spines:
            if net in NOISY:
                x = free_x(xs_taken, left - SPINE_PITCH * len([n for n in spines if n in NOISY]))
            else:
                xs = [x for n, x, _, _ in pins if n == net]
                x = free_x(xs_taken, sum(xs) / len(xs))
            spines[net] = [(x, None)]

    track_span = {}
    for net, entries in tracks.items():
        xs = [x for n, x, _, _ in pins if n == net]
        track_span[net] = [min(xs), max(xs)]
    for net, entries in spines.items():
        for x, y_land in entries:
            ys = [t[0] for t in tracks.get(net, [])]
            if y_land is not None:
                ys.append(y_land)
            width = RAIL if net in RAILS else TRACK
            draw.rect(METAL4, x - width / 2, min(ys) - width / 2, x + width / 2, max(ys) + width / 2)
            for y_track, _, _ in tracks.get(net, []):
                draw.via(METAL3, VIA3, METAL4, x, y_track, (PAD, TRACK), (TRACK, PAD))
            if y_land is not None:
                draw.via(METAL4, VIA4, METAL5, x, y_land, (TRACK, PAD), (PAD, PAD))
            track_span[net][0] = min(track_span[net][0], x)
            track_span[net][1] = max(track_span[net][1], x)

    # tracks
    for net, entries in tracks.items():
        x0, x1 = track_span[net]
        for y_track, width, _ in entries:
            draw.rect(METAL3, x0 - 0.3, y_track - width / 2, x1 + 0.3, y_track + width / 2)

    # labels on the first track of each net
    for net in PORTS + NAMED:
        if net not in tracks:
            raise SystemExit(f"core: net {net} has no track")
        y_track = tracks[net][0][0]
        draw.label(METAL3, net, track_span[net][0], y_track, net in PORTS)

    library = gdstk.Library("pudscbias", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    library.write_gds(out_path)
    return top


# Switched lines keep to the outer edges of a channel, next to the device
# rows, with vss between them and the quiet nets in the middle. 1 fF from a
# phase line to vbp moves the outputs by 0.55%.
NOISY = ["ph1", "ph1d", "ph2", "ph2d", "top", "bot", "fast", "fast_b", "en", "en_b"]
QUIET = ["vbp", "f1", "tail", "d", "m1", "m2", "gn", "x", "fb"]


def order(nets, upper=False):
    noisy = [n for n in nets if n in NOISY]
    quiet = [n for n in nets if n in QUIET]
    other = [n for n in nets if n not in NOISY + QUIET + list(RAILS)]
    shield = ["vss"] if "vss" in nets or (noisy and quiet) else []
    supply = ["vdd"] if "vdd" in nets else []
    lower = noisy + shield + other + quiet + supply
    return lower[::-1] if upper else lower


def track_in(tracks, net, channel, side):
    # lower band for pins from below, upper band for pins from above
    candidates = [y for y, _, k in tracks[net] if k == channel]
    if not candidates:
        raise SystemExit(f"core: {net} has no track in channel {channel}")
    return min(candidates) if side > 0 else max(candidates)


def free_x(taken, want):
    x = round(want * 2) / 2
    step = 0
    while True:
        for candidate in (x + step, x - step):
            if all(abs(candidate - t) >= SPINE_PITCH for t in taken):
                taken.append(candidate)
                return candidate
        step += 0.5


def place_caps(gdstk, draw, devices, y_above):
    """Capacitors, each plate landed on Metal5 below its lower edge."""
    landings = []
    taken = []
    over = [y + c["side"] + 1.2 for c, _, y in CAPS if y != ABOVE]
    y_above = max([y_above] + [y + 6.0 for y in over])
    for c, x_plate, y_plate in CAPS:
        if y_plate == ABOVE:
            y_plate = y_above
        cell = devices[cell_name(c)]
        plate = bbox(cell, METAL5)
        draw.cell.add(gdstk.Reference(cell, (x_plate - plate[0], y_plate - plate[1])))

        # landings 6 um apart, moved along the edge until both spines are free
        shift = 0.0
        while any(abs(x_plate + offset + shift - t) < SPINE_PITCH for t in taken for offset in (1.0, 7.0)):
            shift += 1.0
        xb = x_plate + 1.0 + shift
        xt = x_plate + 7.0 + shift
        taken += [xb, xt]

        # bottom plate: Metal5 tab with a Via4 at its foot
        draw.rect(METAL5, xb - 0.5, y_plate - 2.2, xb + 0.5, y_plate + 0.1)
        landings.append((c["bottom"], xb, y_plate - 1.7))

        # top plate: TopMetal1 strap to a Metal5 island
        draw.rect(TOPMETAL1, xt - TM1_WIDTH / 2, y_plate - 2.8, xt + TM1_WIDTH / 2, y_plate + 2.5)
        draw.rect(METAL5, xt - 0.5, y_plate - 4.2, xt + 0.5, y_plate - 1.0)
        draw.square(TOPVIA1, xt, y_plate - 1.8, TOPVIA)
        landings.append((c["top"], xt, y_plate - 3.7))
    return landings


def main(argv=None):
    common.script_main("core", "draw the reference core", build, argv)


if __name__ == "__main__":
    sys.exit(main())
