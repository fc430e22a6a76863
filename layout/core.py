# ------------------------------------------------------------------------------
# core.py   placement and wiring of the reference core
# ------------------------------------------------------------------------------
# In a channel every net owns one Metal3 track and every pin drops to it on
# Metal2. Nets in more than one channel, and every capacitor plate, are joined
# by a Metal4 spine at an x of their own.

import argparse
import os
import sys

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
TGO       = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
PIN       = 2
TEXT      = 25

# ------------------------------------------------------------------------------
# Rules used by the wiring (um)
# ------------------------------------------------------------------------------

CUT         = 0.16   # contact
VIA         = 0.19   # Via1 to Via4
PAD         = 0.31   # metal around a contact or via, 0.096 um2
STUB        = 0.26   # Metal2 drop
TRACK       = 0.30   # Metal3 track, Metal4 spine
RAIL        = 0.60   # vdd and vss tracks and spines
TRACK_GAP   = 0.40   # edge to edge between tracks
BAND_GAP    = 1.20   # pad row to first track
DEVICE_GAP  = 1.40   # active to active in a row
SPINE_PITCH = 1.00
TOPVIA      = 0.42
TM1_WIDTH   = 1.64

RAILS = ("vdd", "vss")

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# (instance, PCell, w, l, ng, drain, gate, source). Sizes are those of
# spice/core.spice and spice/ota.spice, whose comments give the reasons.
# Split devices carry a suffix, and the netlist merges the parallel halves.


def mos(name, pcell, w, l, ng, d, g, s):
    return dict(kind="mos", name=name, pcell=pcell, w=w, l=l, ng=ng, d=d, g=g, s=s)


def tap(name, pcell, net):
    return dict(kind="tap", name=name, pcell=pcell, net=net)


def res(name, l, segments, a, b):
    return dict(kind="res", name=name, pcell="rppd", w=0.5, l=l, segments=segments, a=a, b=b)


def cap(name, side, top, bottom):
    return dict(kind="cap", name=name, pcell="cmim", side=side, top=top, bottom=bottom)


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
        mos("Xdcas", "pmosHV", 16, 1, 4, "d", "vcas", "p"),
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
        mos("Xdiode", "pmos", 8, 5, 2, "p", "d", "vdd"),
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
# and the wiring below. The filter, diode and half of Cx lie over the rows.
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
    (cap("Xc2", 36.5, "vbp", "vdd"),     140.1, 80.2),
    (cap("Xcsw", 36.5, "top", "bot"),    0.0,   ABOVE),
    (cap("Xcx1", 70, "x", "vss"),        40.7,  ABOVE),
    (cap("Xamp.Xcc", 71, "b", "cz"),     114.9, ABOVE),
]

PORTS = ["vdd", "vss", "vref", "ph1", "ph1d", "ph2", "ph2d", "en", "en_b", "fast",
         "x", "fb", "gn", "d", "vcas", "vbp"]
NAMED = ["top", "bot", "f1", "tail"]


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text + "u"


def cell_name(item):
    if item["kind"] == "mos":
        return f"{item['pcell']}_w{um(item['w'])}_l{um(item['l'])}_ng{item['ng']}".replace(".", "p")
    if item["kind"] == "tap":
        return "tap_" + item["pcell"]
    if item["kind"] == "res":
        return f"rppd_l{um(item['l'])}_s{item['segments']}".replace(".", "p")
    return f"cmim_{um(item['side'])}".replace(".", "p")


def pcell_list():
    """Every distinct PCell variant, as (cell name, PCell, parameters)."""
    seen = {}
    items = [item for row in ROWS for item in row["items"]] + [c for c, _, _ in CAPS]
    for item in items:
        name = cell_name(item)
        if name in seen:
            continue
        if item["kind"] == "mos":
            params = {"w": um(item["w"]), "l": um(item["l"]), "ng": str(item["ng"])}
        elif item["kind"] == "tap":
            params = {"w": "1u", "l": "1u"}
        elif item["kind"] == "res":
            params = {"w": um(item["w"]), "l": um(item["l"]), "b": "0",
                      "NumberOfSegments": item["segments"], "SegmentConnection": "Serial"}
        else:
            params = {"w": um(item["side"]), "l": um(item["side"])}
        seen[name] = (name, item["pcell"], params)
    return list(seen.values())


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------


class Drawing:
    def __init__(self, gdstk, cell):
        self.gdstk = gdstk
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.add(self.gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, cut, upper, x, y, lower_pad=(PAD, PAD), upper_pad=(PAD, PAD)):
        # pads no wider than the wire they sit on, so they leave no notch
        self.rect(lower, x - lower_pad[0] / 2, y - lower_pad[1] / 2, x + lower_pad[0] / 2, y + lower_pad[1] / 2)
        self.square(cut, x, y, VIA)
        self.rect(upper, x - upper_pad[0] / 2, y - upper_pad[1] / 2, x + upper_pad[0] / 2, y + upper_pad[1] / 2)

    def label(self, layer, text, x, y, port):
        datatype = PIN if port else TEXT
        if port:
            self.rect((layer[0], PIN), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(self.gdstk.Label(text, (x, y), layer=layer[0], texttype=datatype))


def bbox(cell, layer):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    if not polygons:
        return None
    xs = [x for p in polygons for x, _ in p.points]
    ys = [y for p in polygons for _, y in p.points]
    return min(xs), min(ys), max(xs), max(ys)


def rects(cell, layer):
    out = []
    for p in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        xs = [x for x, _ in p.points]
        ys = [y for _, y in p.points]
        out.append((min(xs), min(ys), max(xs), max(ys)))
    return out


# ------------------------------------------------------------------------------
# Device geometry in the PCell's own frame
# ------------------------------------------------------------------------------
# A pin is (net, x, y, side): side +1 leaves the row at its top, -1 at its
# bottom, before flipping. Shapes are (layer, x0, y0, x1, y1).


def mos_geometry(item, cell):
    active = bbox(cell, ACTIV)
    height = active[3] - active[1]
    strips = sorted({r for r in rects(cell, METAL1) if r[3] - r[1] > 0.2 and r[1] >= -0.01},
                    key=lambda r: r[0])
    gates = sorted([r for r in rects(cell, GATPOLY) if r[1] < 0 and r[3] > height], key=lambda r: r[0])
    shapes, pins = [], []

    # source and drain contacts above the active
    nets = [item["s"], item["d"]]
    y_pad = height + 0.40
    for index, strip in enumerate(strips):
        x = (strip[0] + strip[2]) / 2
        shapes.append((METAL1, strip[0], height - 0.05, strip[2], y_pad))
        shapes += via_shapes(METAL1, VIA1, METAL2, x, y_pad)
        pins.append((nets[index % 2], x, y_pad, +1))

    # gate bar below the active, one contact in the middle
    y_bar0, y_bar1 = -0.58, -0.18
    x_mid = (gates[0][0] + gates[-1][2]) / 2
    x0 = min(gates[0][0], x_mid - 0.15)
    x1 = max(gates[-1][2], x_mid + 0.15)
    shapes.append((GATPOLY, x0, y_bar0, x1, y_bar1 + 0.01))
    y_cont = -0.40
    shapes.append((CONT, x_mid - CUT / 2, y_cont - CUT / 2, x_mid + CUT / 2, y_cont + CUT / 2))
    shapes += via_shapes(METAL1, VIA1, METAL2, x_mid, y_cont)
    pins.append((item["g"], x_mid, y_cont, -1))
    return height, shapes, pins


def tap_geometry(item, cell):
    active = bbox(cell, ACTIV)
    x = (active[0] + active[2]) / 2
    y = (active[1] + active[3]) / 2
    return active[3] - active[1], via_shapes(METAL1, VIA1, METAL2, x, y)[1:], [(item["net"], x, y, +1)]


def res_geometry(item, cell):
    heads = sorted([r for r in rects(cell, METAL1) if r[3] < 0 and r[2] - r[0] < 0.6], key=lambda r: r[0])
    body = bbox(cell, (128, 0))
    shapes, pins = [], []
    for net, head in ((item["a"], heads[0]), (item["b"], heads[-1])):
        x = (head[0] + head[2]) / 2
        y = (head[1] + head[3]) / 2
        shapes += via_shapes(METAL1, VIA1, METAL2, x, y)[1:]
        pins.append((net, x, y, -1))
    return body[3] - body[1], shapes, pins


def via_shapes(lower, cut, upper, x, y):
    # the upper pad is as wide as the Metal2 drop that leaves it
    h = PAD / 2
    v = VIA / 2
    return [(lower, x - h, y - h, x + h, y + h), (cut, x - v, y - v, x + v, y + v),
            (upper, x - STUB / 2, y - h, x + STUB / 2, y + h)]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------


class Placed:
    def __init__(self, item, cell, x, y0, height, flip, shapes, pins, left):
        self.item, self.cell, self.x, self.y0 = item, cell, x, y0
        self.height, self.flip, self.left = height, flip, left
        self.local_shapes, self.local_pins = shapes, pins

    def map(self, x, y):
        if self.flip:
            return self.x + x, self.y0 + self.height - y
        return self.x + x, self.y0 + y

    def shapes(self):
        for layer, x0, y0, x1, y1 in self.local_shapes:
            a = self.map(x0, y0)
            b = self.map(x1, y1)
            yield layer, a[0], a[1], b[0], b[1]

    def pins(self):
        for net, x, y, side in self.local_pins:
            wx, wy = self.map(x, y)
            yield net, wx, wy, -side if self.flip else side


def geometry(item, cell):
    if item["kind"] == "mos":
        return mos_geometry(item, cell)
    if item["kind"] == "tap":
        return tap_geometry(item, cell)
    return res_geometry(item, cell)


def build(library_path, out_path):
    # imported here, because devices.py reads the tables above inside KLayout
    import gdstk

    devices = {c.name: c for c in gdstk.read_gds(library_path).cells}
    missing = [name for name, _, _ in pcell_list() if name not in devices]
    if missing:
        raise SystemExit(f"core: {library_path} lacks {', '.join(missing)}")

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

    for k, placed in enumerate(rows):
        for p in placed:
            p.y0 = row_y[k]
            if p.flip:
                # align the actives of a flipped row at its top edge
                p.y0 = row_y[k] + max(q.height for q in placed) - p.height

    # device cells and their own extra shapes
    for placed in rows:
        for p in placed:
            if p.flip:
                top.add(gdstk.Reference(p.cell, (p.x, p.y0 + p.height), x_reflection=True))
            else:
                top.add(gdstk.Reference(p.cell, (p.x, p.y0)))
            for shape in p.shapes():
                draw.rect(*shape)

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
QUIET = ["vbp", "f1", "tail", "d", "m1", "m2", "gn", "x", "fb", "vcas"]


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
    parser = argparse.ArgumentParser(description="draw the reference core")
    parser.add_argument("--devices", default="build/layout/devices.gds")
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args(argv)
    if not os.path.exists(args.devices):
        raise SystemExit(f"core: {args.devices} is missing; run layout/devices.py in KLayout first")
    build(args.devices, args.out)


if __name__ == "__main__":
    sys.exit(main())
