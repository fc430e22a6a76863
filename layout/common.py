# ------------------------------------------------------------------------------
# common.py   layers, rules, via stacks and device pins of the layout scripts
# ------------------------------------------------------------------------------

import os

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

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# (instance, PCell, w, l, ng, drain, gate, source). Sizes are those of the
# block's netlist under spice/, whose comments give the reasons. Split devices
# carry a suffix, and the netlist merges the parallel halves.


def mos(name, pcell, w, l, ng, d, g, s):
    return dict(kind="mos", name=name, pcell=pcell, w=w, l=l, ng=ng, d=d, g=g, s=s)


def tap(name, pcell, net):
    return dict(kind="tap", name=name, pcell=pcell, net=net)


def res(name, l, segments, a, b):
    return dict(kind="res", name=name, pcell="rppd", w=0.5, l=l, segments=segments, a=a, b=b)


def cap(name, side, top, bottom):
    return dict(kind="cap", name=name, pcell="cmim", side=side, top=top, bottom=bottom)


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


def pcell_list(items):
    """Every distinct PCell variant of items, as (cell name, PCell, parameters)."""
    seen = {}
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


def load_devices(gdstk, library_path, block, names):
    """The device cells of a block's library, by name; a missing one stops."""
    devices = {c.name: c for c in gdstk.read_gds(library_path).cells}
    missing = [name for name in names if name not in devices]
    if missing:
        raise SystemExit(f"{block}: {library_path} lacks {', '.join(missing)}")
    return devices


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


def place_rows(gdstk, draw, rows, row_y):
    """Each row's devices at its y, a flipped row aligned at its top edge,
    with every device's own extra shapes."""
    for k, placed in enumerate(rows):
        for p in placed:
            p.y0 = row_y[k]
            if p.flip:
                p.y0 = row_y[k] + max(q.height for q in placed) - p.height
    for placed in rows:
        for p in placed:
            if p.flip:
                draw.cell.add(gdstk.Reference(p.cell, (p.x, p.y0 + p.height), x_reflection=True))
            else:
                draw.cell.add(gdstk.Reference(p.cell, (p.x, p.y0)))
            for shape in p.shapes():
                draw.rect(*shape)


def script_main(block, description, build, argv=None):
    """Command line of a block's layout script: its device library and GDS."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--devices", default=f"build/layout/{block}_devices.gds")
    parser.add_argument("--out", default=f"build/gds/{block}.gds")
    args = parser.parse_args(argv)
    if not os.path.exists(args.devices):
        raise SystemExit(f"{block}: {args.devices} is missing; run layout/devices.py in KLayout first")
    build(args.devices, args.out)
