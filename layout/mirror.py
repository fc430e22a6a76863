# ------------------------------------------------------------------------------
# mirror.py   placement and wiring of the distribution mirror
# ------------------------------------------------------------------------------
# As in the core, a net owns one Metal3 track in each channel it touches, every
# pin drops to it on Metal2, and Metal4 spines join the tracks of a net. Here
# the tracks and spines are given by hand. vbp, vcas and d keep to the left
# column and the upper rows, the steering keeps to its four slots and the lower
# rows, and the lines that pass between the two keep to the right column.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import (ACTIV, BAND_GAP, DEVICE_GAP, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL,  # noqa: E402
                    PAD, RAIL, STUB, TGO, TM1_WIDTH, TOPMETAL1, TOPVIA, TOPVIA1, TRACK,
                    TRACK_GAP, VIA2, VIA3, VIA4, Drawing, Placed, bbox, cap, cell_name, geometry, mos, tap)

RAILS = ("vdd", "vss")
BRANCHES = (1, 2, 3, 4)
FIRST_SLOT = 9.0    # x of branch 1, clear of the diode's cascode
SLOT = 20.0         # width of one steering branch

# The array's well tie is one ntap along its whole length, in the row above
# the gates, so every half has the same neighbours and LU.a holds without a
# tie inside the array.
STRIP = ("ntap1_strip", "ntap1", {"w": "74u", "l": "1u"})


def slot(k, offset=0.0):
    return FIRST_SLOT + SLOT * (k - 1) + offset


def each(*names):
    return tuple(f"{name}{k}" for name in names for k in BRANCHES)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Rows bottom to top. flip puts the gates above the row. An entry (x, item)
# puts the item's active at x, and the others follow at DEVICE_GAP.


def steering_n():
    items = [(slot(1, -2.4), tap("Tsn0", "ptap1", "vss"))]
    for k in BRANCHES:
        items += [
            (slot(k), mos(f"Xnor{k}_nsel", "nmosHV", 0.3, 2, 1, f"enable_out{k}", f"sel{k}", "vss")),
            mos(f"Xnor{k}_nen", "nmosHV", 0.3, 2, 1, f"enable_out{k}", "en_b", "vss"),
            mos(f"Xout{k}_pass", "nmosHV", 0.3, 2, 1, f"gate_out{k}", f"enable_out{k}", "vcas_o"),
            mos(f"Xtest{k}_pass", "nmosHV", 0.3, 2, 1, f"gate_test{k}", f"sel{k}", "vcas_t"),
            tap(f"Tsn{k}", "ptap1", "vss"),
        ]
    return items


def steering_p():
    # each device sits above its NMOS partner, so the gates meet in one channel
    items = [(slot(1, -2.4), tap("Tsp0", "ntap1", "vdd"))]
    for k in BRANCHES:
        items += [
            (slot(k), mos(f"Xnor{k}_psel", "pmosHV", 0.3, 2, 1, f"nor_mid{k}", f"sel{k}", "vdd")),
            mos(f"Xnor{k}_pen", "pmosHV", 0.3, 2, 1, f"enable_out{k}", "en_b", f"nor_mid{k}"),
            mos(f"Xout{k}_off", "pmosHV", 0.3, 2, 1, f"gate_out{k}", f"enable_out{k}", "vdd"),
            mos(f"Xtest{k}_off", "pmosHV", 0.3, 2, 1, f"gate_test{k}", f"sel{k}", "vdd"),
            tap(f"Tsp{k}", "ntap1", "vdd"),
        ]
    return items


def test_cascodes():
    items = [(slot(1, -2.4), tap("Tt0", "ntap1", "vdd"))]
    for k in BRANCHES:
        items += [(slot(k, 2.0), mos(f"Xtest{k}", "pmosHV", 32, 1, 8, "atest", f"gate_test{k}", f"src{k}")),
                  tap(f"Tt{k}", "ntap1", "vdd")]
    return items


def output_cascodes():
    # offsets that keep every drop clear of the drops from the array above
    items = [(0.0, mos("Xdcas", "pmosHV", 16, 1, 4, "d", "vcas", "p")), (7.4, tap("Tc0", "ntap1", "vdd"))]
    for k in BRANCHES:
        items += [(slot(k, 2.3), mos(f"Xcas{k}", "pmosHV", 16, 1, 4, f"iout{k}", f"gate_out{k}", f"src{k}")),
                  tap(f"Tc{k}", "ntap1", "vdd")]
    return items


def source_array():
    # common centroid S1 S2 D S3 S4 | S4 S3 D S2 S1, D the diode, a dummy at each end
    order = ["Xsrc1", "Xsrc2", "Xdiode", "Xsrc3", "Xsrc4"]
    drains = {"Xsrc1": "src1", "Xsrc2": "src2", "Xdiode": "p", "Xsrc3": "src3", "Xsrc4": "src4"}
    halves = [(name, 1) for name in order] + [(name, 2) for name in reversed(order)]
    items = [mos("Dm1", "pmos", 4, 5, 1, "vdd", "vdd", "vdd")]
    for name, half in halves:
        gate = "d" if name == "Xdiode" else "vbp"
        items.append(mos(f"{name}.{half}", "pmos", 4, 5, 1, drains[name], gate, "vdd"))
    items.append(mos("Dm2", "pmos", 4, 5, 1, "vdd", "vdd", "vdd"))
    return items


ROWS = [
    dict(name="steering_n", flip=True, well=None, thick=True, items=steering_n()),
    dict(name="steering_p", flip=False, well="nwell", thick=True, items=steering_p()),
    dict(name="test", flip=False, well="nwell", thick=True, items=test_cascodes()),
    dict(name="cascodes", flip=False, well="nwell", thick=True, items=output_cascodes()),
    dict(name="array", flip=True, well="nwell", items=source_array()),
    dict(name="copy", flip=False, well="nwell", items=[
        mos("Xsink_copy", "pmos", 2, 5, 1, "sink", "vbp", "sink_top"),
        dict(kind="tap", name="Tstrip", pcell="ntap1", net="vdd", cell=STRIP[0]),
    ]),
    dict(name="bias_p", flip=True, well="nwell", thick=True, items=[
        tap("Tb0", "ntap1", "vdd"),
        mos("Xreplica_vcas", "pmosHV", 4, 1, 1, "vcas", "vcas", "stack"),
        mos("Xtriode1", "pmosHV", 3, 8, 1, "stack", "vcas", "stack_top"),
        mos("Xtriode2", "pmosHV", 3, 8, 1, "stack", "vcas", "stack_top"),
        mos("Xtriode3", "pmosHV", 3, 8, 1, "stack", "vcas", "stack_top"),
        tap("Tb1", "ntap1", "vdd"),
        mos("Xreplica_out", "pmosHV", 4, 1, 1, "vcas_o", "vcas_o", "stack"),
        mos("Xreplica_test", "pmosHV", 8, 1, 2, "vcas_t", "vcas_t", "stack"),
        mos("Xstack_switch", "pmosHV", 1, 0.45, 1, "stack_top", "en_b", "vdd"),
        mos("Xsink_switch", "pmosHV", 1, 0.45, 1, "sink_top", "en_b", "vdd"),
        tap("Tb2", "ntap1", "vdd"),
    ]),
    dict(name="bias_n", flip=False, well=None, items=[
        tap("Tb3", "ptap1", "vss"),
        mos("Xsink_diode", "nmos", 2, 4, 1, "sink", "sink", "vss"),
        mos("Xsink_vcas", "nmos", 2, 4, 1, "vcas", "sink", "vss"),
        mos("Xsink_out", "nmos", 2, 4, 1, "vcas_o", "sink", "vss"),
        mos("Xsink_test", "nmos", 2, 4, 1, "vcas_t", "sink", "vss"),
        tap("Tb4", "ptap1", "vss"),
    ]),
    # each device between the pins of the row below, whose drops cross its channel
    dict(name="power_down", flip=True, well=None, thick=True, items=[
        tap("Tb5", "ptap1", "vss"),
        (3.0, mos("Xoff_vcas", "nmosHV", 0.3, 2, 1, "vcas", "en_b", "vss")),
        (9.2, mos("Xoff_out", "nmosHV", 0.3, 2, 1, "vcas_o", "en_b", "vss")),
        (15.3, mos("Xoff_test", "nmosHV", 0.3, 2, 1, "vcas_t", "en_b", "vss")),
        (21.4, mos("Xoff_sink", "nmosHV", 0.3, 2, 1, "sink", "en_b", "vss")),
        (26.72, tap("Tb6", "ptap1", "vss")),
    ]),
]

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Channel k lies below row k, the last one above the top row. Tracks run bottom
# to top, and a tuple shares one y among nets of different branches.
# Shielding: vbp, vcas and d share a channel with a switched line only with a
# vdd or vss track between, no switched drop or spine reaches their x, and the
# vdd plate of Xc2 lies between its vbp plate and the en_b tracks under it.
# check_shielding holds every build to this.
CHANNELS = [
    ["vcas_t", "vcas_o", "vss", each("gate_test"), each("gate_out"), each("enable_out")],
    [each("sel"), "en_b", each("enable_out")],
    [each("nor_mid"), each("enable_out"), each("gate_out"), "vdd", each("gate_test")],
    ["atest", each("src"), each("gate_out"), "vdd", "vcas"],
    ["d", "iout1", "iout2", "iout3", "iout4", "src1", "src2", "src3", "src4", "p", "vdd"],
    ["d", "vdd", "vbp"],
    ["sink_top", "sink", "vdd", "stack_top", "stack", "vcas", "vcas_o", "vcas_t"],
    ["vcas", "vcas_o", "vcas_t", "vss", "en_b", "sink"],
    ["vss", "sink", "vcas", "vcas_o", "vcas_t"],
    ["en_b"],
]

PROTECTED = ("vbp", "vcas", "d")
SWITCHED = ("en", "en_b") + each("sel", "enable_out", "gate_out", "gate_test", "nor_mid")
SHIELD_REACH = 2.0   # closer than this, a switched line counts as beside a bias line

# Xc2 over the bias rows at the left, landed on the array's gate channel
XC2 = cap("Xc2", 36.5, "vbp", "vdd")
GATES = 5

LEFT_PORTS = ["d", "vbp"]
RIGHT_PORTS = ["iout1", "iout2", "iout3", "iout4", "atest"]
BOTTOM_PORTS = ["sel1", "sel2", "sel3", "sel4", "en_b", "en"]
PORTS = ["vdd", "vss"] + LEFT_PORTS + RIGHT_PORTS + BOTTOM_PORTS
NAMED = ["p", "vcas", "src1", "src2", "src3", "src4"]


def items():
    return [item for row in ROWS for item in (entry[1] if isinstance(entry, tuple) else entry
                                             for entry in row["items"])]


def pcell_list():
    """Every distinct PCell variant of the mirror."""
    plain = [item for item in items() if "cell" not in item]
    return common.pcell_list(plain + [XC2]) + [STRIP]


def cell_of(item):
    return item.get("cell") or cell_name(item)


# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
# Each spine is (net, x, edge), and edge "bottom" carries it down to the
# block's edge.


def spines(x_left, x_right):
    plan = [("vcas", x_left, None), ("d", x_left - 1.0, None)]
    for k in BRANCHES:
        plan += [(f"sel{k}", slot(k, 2.0), "bottom"), (f"enable_out{k}", slot(k, 4.0), None),
                 (f"gate_test{k}", slot(k, 11.0), None), (f"gate_out{k}", slot(k, 8.0), None),
                 (f"src{k}", slot(k, 14.0), None)]
    plan += [("sink", 11.0, None)]
    plan += [("en_b", x_right, "bottom"), ("vcas_o", x_right + 1.0, None), ("vcas_t", x_right + 2.0, None),
             ("vss", x_right + 3.2, None), ("vdd", x_right + 4.4, None)]
    return plan


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------


def build(library_path, out_path):
    # imported here, because devices.py reads the tables above inside KLayout
    import gdstk

    devices = common.load_devices(gdstk, library_path, "mirror", [name for name, _, _ in pcell_list()])

    top = gdstk.Cell("mirror")
    draw = Drawing(gdstk, top)

    # rows in x
    rows = []
    for row in ROWS:
        placed, x = [], 0.0
        for entry in row["items"]:
            item = entry[1] if isinstance(entry, tuple) else entry
            if isinstance(entry, tuple):
                if entry[0] < x - 1e-6:
                    raise SystemExit(f"mirror: {item['name']} at x {entry[0]} overlaps its left neighbour")
                x = entry[0]
            cell = devices[cell_of(item)]
            height, shapes, pins = geometry(item, cell)
            active = bbox(cell, ACTIV)
            origin = x - active[0]
            placed.append(Placed(item, cell, origin, 0.0, height, row["flip"], shapes, pins, active[0]))
            x = origin + active[2] + DEVICE_GAP
        rows.append(placed)

    # every pin to its channel
    pins = {}            # (channel, net): [x]
    for k, placed in enumerate(rows):
        for p in placed:
            for net, x, _, side in p.pins():
                channel = k + 1 if side > 0 else k
                if not any(net in names(t) for t in CHANNELS[channel]):
                    raise SystemExit(f"mirror: {net} of {p.item['name']} has no track in channel {channel}")
                pins.setdefault((channel, net), []).append(x)

    # columns and edges
    x_row_end = max(p.x + bbox(p.cell, ACTIV)[2] for placed in rows for p in placed)
    x_column = x_row_end + 2.0
    x_edge_left = -4.5
    x_edge_right = x_column + 6.0
    plan = spines(-2.0, x_column)

    # y of channels, tracks and rows
    tracks = {}          # (channel, net): (y, width)
    row_y = []
    y = 1.0
    for k, channel in enumerate(CHANNELS):
        if k > 0:
            y += BAND_GAP
        for entry in channel:
            width = RAIL if entry in RAILS else TRACK
            y += width / 2
            for net in names(entry):
                tracks[(k, net)] = (y, width)
            y += width / 2 + TRACK_GAP
        if k < len(rows):
            y += BAND_GAP
            row_y.append(y)
            y += max(p.height for p in rows[k])

    # device cells and their own extra shapes
    common.place_rows(gdstk, draw, rows, row_y)

    # wells and thick oxide, one shape over each run of rows that need it
    for key, layer, margin in (("well", NWELL, 0.0), ("thick", TGO, 0.3)):
        for first, last in runs([bool(row.get(key)) for row in ROWS]):
            group = [p for placed in rows[first:last + 1] for p in placed]
            x0 = min(p.x + p.left for p in group) - 1.0 - margin
            x1 = max(p.x + bbox(p.cell, ACTIV)[2] for p in group) + 1.0 + margin
            y0 = row_y[first] - 1.2 - margin
            y1 = row_y[last] + max(p.height for p in rows[last]) + 1.2 + margin
            draw.rect(layer, x0, y0, x1, y1)

    # capacitor, its landings just above the vbp track
    y_vbp = tracks[(GATES, "vbp")][0]
    landings, plates = place_cap(gdstk, draw, devices, 0.0, y_vbp + TRACK / 2 + 5.0)

    # spans: pins, spines through the channel, ports at the edges
    spans = {key: list(xs) for key, xs in pins.items()}
    for net, x, _ in plan:
        for key in tracks:
            if key[1] == net:
                spans.setdefault(key, []).append(x)
    for net, x, _ in landings:
        spans.setdefault((GATES, net), []).append(x)
    for net in LEFT_PORTS:
        spans[(first_channel(tracks, net), net)].append(x_edge_left)
    for net in RIGHT_PORTS:
        spans[(first_channel(tracks, net), net)].append(x_edge_right)
    for (k, net), xs in list(spans.items()):
        spans[(k, net)] = [min(xs), max(xs)]
    for (k, net) in tracks:
        if net in RAILS:
            inside = [s for (c, _), s in spans.items() if c == k]
            spans[(k, net)] = [min(s[0] for s in inside), max(s[1] for s in inside)]
    for (k, net) in tracks:
        if (k, net) not in spans:
            raise SystemExit(f"mirror: track of {net} in channel {k} has no pin and no spine")
    check_shared_tracks(spans)

    wires = []           # (net, layer, x0, y0, x1, y1)

    # pin drops
    for k, placed in enumerate(rows):
        for p in placed:
            for net, x, yp, side in p.pins():
                channel = k + 1 if side > 0 else k
                y_track = tracks[(channel, net)][0]
                wires.append((net, METAL2, x - STUB / 2, min(yp, y_track), x + STUB / 2, max(yp, y_track)))
                draw.via(METAL2, VIA2, METAL3, x, y_track, (STUB, PAD), (PAD, TRACK))

    # tracks
    for (k, net), (y_track, width) in tracks.items():
        x0, x1 = spans[(k, net)]
        wires.append((net, METAL3, x0 - 0.3, y_track - width / 2, x1 + 0.3, y_track + width / 2))

    # spines
    for net, x, edge in plan + [(net, x, y_land) for net, x, y_land in landings]:
        width = RAIL if net in RAILS else TRACK
        if isinstance(edge, float):
            # a capacitor landing joins the track of its own channel only
            joined = [tracks[(GATES, net)][0]]
            ys = joined + [edge]
        else:
            joined = [y_track for (k, n), (y_track, _) in tracks.items() if n == net]
            ys = joined + ([0.0] if edge == "bottom" else [])
        if len(ys) < 2:
            raise SystemExit(f"mirror: spine of {net} joins nothing")
        wires.append((net, METAL4, x - width / 2, min(ys) - width / 2, x + width / 2, max(ys) + width / 2))
        for y_track in joined:
            draw.via(METAL3, VIA3, METAL4, x, y_track, (PAD, TRACK), (TRACK, PAD))
        if isinstance(edge, float):
            draw.via(METAL4, VIA4, METAL5, x, edge, (TRACK, PAD), (PAD, PAD))

    # en drives nothing here, so it is only a pin at the bottom edge
    wires.append(("en", METAL4, x_column - 1.15, 0.0, x_column - 0.85, 1.5))

    for net, layer, x0, y0, x1, y1 in wires:
        draw.rect(layer, x0, y0, x1, y1)

    # checks, the capacitor's plates counted as wiring
    check_clashes(wires)
    check_shielding(wires + plates)

    # labels: ports at the edges, inner nets on their first track
    for net in PORTS + NAMED:
        port = net in PORTS
        if net in LEFT_PORTS or net in RIGHT_PORTS:
            k = first_channel(tracks, net)
            x = x_edge_left if net in LEFT_PORTS else x_edge_right
            draw.label(METAL3, net, x, tracks[(k, net)][0], port)
        elif net in BOTTOM_PORTS:
            x = [x for n, x, _ in plan if n == net] or [x_column - 1.0]
            draw.label(METAL4, net, x[0], 0.15, port)
        else:
            k = first_channel(tracks, net)
            draw.label(METAL3, net, spans[(k, net)][0], tracks[(k, net)][0], port)

    library = gdstk.Library("pudscbias", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    library.write_gds(out_path)
    return top


def names(entry):
    return entry if isinstance(entry, tuple) else (entry,)


def runs(flags):
    out, start = [], None
    for index, flag in enumerate(flags + [False]):
        if flag and start is None:
            start = index
        if not flag and start is not None:
            out.append((start, index - 1))
            start = None
    return out


def first_channel(tracks, net):
    return min(k for k, n in tracks if n == net)


def place_cap(gdstk, draw, devices, x_plate, y_plate):
    """Xc2 with both plates landed on Metal5 below its lower edge."""
    cell = devices[cell_name(XC2)]
    plate = bbox(cell, METAL5)
    dx, dy = x_plate - plate[0], y_plate - plate[1]
    draw.cell.add(gdstk.Reference(cell, (dx, dy)))
    plates = []
    for net, layer in ((XC2["bottom"], METAL5), (XC2["top"], TOPMETAL1)):
        x0, y0, x1, y1 = bbox(cell, layer)
        plates.append((net, layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy))
    xb = x_plate + 1.0
    xt = x_plate + 7.0

    # bottom plate: Metal5 tab with a Via4 at its foot
    draw.rect(METAL5, xb - 0.5, y_plate - 2.2, xb + 0.5, y_plate + 0.1)

    # top plate: TopMetal1 strap to a Metal5 island
    draw.rect(TOPMETAL1, xt - TM1_WIDTH / 2, y_plate - 2.8, xt + TM1_WIDTH / 2, y_plate + 2.5)
    draw.rect(METAL5, xt - 0.5, y_plate - 4.2, xt + 0.5, y_plate - 1.0)
    draw.square(TOPVIA1, xt, y_plate - 1.8, TOPVIA)
    plates.append((XC2["top"], TOPMETAL1, xt - TM1_WIDTH / 2, y_plate - 2.8, xt + TM1_WIDTH / 2, y_plate))
    return [(XC2["bottom"], xb, y_plate - 1.7), (XC2["top"], xt, y_plate - 3.7)], plates


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def check_shared_tracks(spans):
    for k, channel in enumerate(CHANNELS):
        for entry in channel:
            if not isinstance(entry, tuple):
                continue
            used = sorted(spans[(k, net)] + [net] for net in entry if (k, net) in spans)
            for a, b in zip(used, used[1:]):
                if b[0] - a[1] < 1.0 + 0.6:
                    raise SystemExit(f"mirror: {a[2]} and {b[2]} overlap on their shared track in channel {k}")


def check_clashes(wires):
    """Drops and spines closer than their space, unless one net merges them."""
    faults = []
    for layer, name in ((METAL2, "Metal2"), (METAL4, "Metal4")):
        shapes = [w for w in wires if w[1] == layer]
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                space = gap(a, b)
                if space < 0.25 and (a[0] != b[0] or space > 0.0):
                    faults.append(f"{a[0]} and {b[0]} on {name} near x {a[2]:.2f}, y {max(a[3], b[3]):.2f}")
    if faults:
        raise SystemExit("mirror: wires closer than their space\n  " + "\n  ".join(faults))


def check_shielding(wires):
    """No switched line beside or across vbp, vcas or d without a rail between."""
    order = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
    rails = [w for w in wires if w[0] in RAILS]
    quiet = [w for w in wires if w[0] in PROTECTED]
    noisy = [w for w in wires if w[0] in SWITCHED]
    faults = []
    for a in quiet:
        for b in noisy:
            if a[1] != b[1]:
                box = overlap(a, b)
                if box is None:
                    continue
                low, high = sorted((order.index(a[1]), order.index(b[1])))
                between = order[low + 1:high]
                if not any(r[1] in between and contains(r, box) for r in rails):
                    faults.append(f"{b[0]} crosses {a[0]} at x {box[0]:.2f}, y {box[1]:.2f}")
            elif gap(a, b) < SHIELD_REACH:
                space = between_box(a, b)
                if space is not None and not any(r[1] == a[1] and overlap(r, space) for r in rails):
                    faults.append(f"{b[0]} runs beside {a[0]} at x {space[2]:.2f}, y {space[3]:.2f}")
    if faults:
        raise SystemExit("mirror: unshielded bias line\n  " + "\n  ".join(faults))


def gap(a, b):
    dx = max(a[2] - b[4], b[2] - a[4], 0.0)
    dy = max(a[3] - b[5], b[3] - a[5], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def overlap(a, b):
    x0, y0 = max(a[2], b[2]), max(a[3], b[3])
    x1, y1 = min(a[4], b[4]), min(a[5], b[5])
    if x1 <= x0 or y1 <= y0:
        return None
    return x0, y0, x1, y1


def contains(wire, box):
    return wire[2] <= box[0] and wire[3] <= box[1] and wire[4] >= box[2] and wire[5] >= box[3]


def between_box(a, b):
    # the space between two shapes that face each other along x or y
    if min(a[4], b[4]) > max(a[2], b[2]):
        y0, y1 = sorted((min(a[5], b[5]), max(a[3], b[3])))
        return ("space", a[1], max(a[2], b[2]), y0, min(a[4], b[4]), y1)
    if min(a[5], b[5]) > max(a[3], b[3]):
        x0, x1 = sorted((min(a[4], b[4]), max(a[2], b[2])))
        return ("space", a[1], x0, max(a[3], b[3]), x1, min(a[5], b[5]))
    return None


def main(argv=None):
    common.script_main("mirror", "draw the distribution mirror", build, argv)


if __name__ == "__main__":
    sys.exit(main())
