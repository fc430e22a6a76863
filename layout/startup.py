# ------------------------------------------------------------------------------
# startup.py   placement and wiring of the start-up
# ------------------------------------------------------------------------------
# Every pin drops on Metal2 to its net's Metal3 track in the channel next to
# its row. Nets in more than one channel, and the ports, are joined by Metal4
# spines. Those of vss and the switched nets stand left of the rows and that
# of vdd right of them, the others above their own pins.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import (ACTIV, DEVICE_GAP, METAL1, METAL2, METAL3, METAL4, NWELL, PAD,  # noqa: E402
                    RAIL, STUB, TGO, TRACK, TRACK_GAP, VIA2, VIA3, Drawing, Placed, bbox,
                    cell_name, geometry, mos, tap, um)

RAILS = ("vdd", "vss")
SWITCHED = ["en", "en_b", "kick", "kick_b", "inj_b"]
QUIET = ["d", "gn"]
FILTERED = ["vbp"]

# Classes that a rail must separate. vbp is kept from d and gn as well, since
# coupling between their wires would carry the ripple of d past the filter.
APART = [{"switched", "quiet"}, {"switched", "filtered"}, {"quiet", "filtered"}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Rows bottom to top, each of one or more groups with a well and oxide of
# their own. flip puts the gates above the row.

ROWS = [
    dict(name="reference_low", flip=False, groups=[
        dict(well="nwell", thick=True, items=[
            tap("Tn1", "ntap1", "vdd"),
            mos("Xwen", "pmosHV", 0.3, 0.45, 1, "w0", "en_b", "vdd"),
            mos("Xw1", "pmosHV", 0.3, 40, 1, "w1", "vss", "w0"),
            mos("Xw2", "pmosHV", 0.3, 40, 1, "w2", "vss", "w1"),
            tap("Tn2", "ntap1", "vdd"),
        ]),
    ]),
    dict(name="reference_high", flip=True, groups=[
        dict(well="nwell", thick=True, items=[
            tap("Tn3", "ntap1", "vdd"),
            mos("Xw3", "pmosHV", 0.3, 40, 1, "w3", "vss", "w2"),
            mos("Xw4", "pmosHV", 0.3, 40, 1, "fsense", "vss", "w3"),
            mos("Xfhold", "pmosHV", 0.3, 1, 1, "fsense", "en", "vdd"),
            tap("Tn4", "ntap1", "vdd"),
        ]),
    ]),
    dict(name="nmos_hv", flip=False, groups=[
        dict(well=None, thick=True, items=[
            tap("Tp1", "ptap1", "vss"),
            mos("Xsink", "nmosHV", 0.3, 40, 1, "sense", "en", "vss"),
            tap("Tp2", "ptap1", "vss"),
            mos("Xhold", "nmosHV", 0.3, 1, 1, "sense", "en_b", "vss"),
            mos("Xfrep", "nmosHV", 1.25, 1, 1, "fsense", "gn", "vss"),
            mos("Xna_nf", "nmosHV", 0.3, 2, 1, "inj_b", "fsense", "na"),
            mos("Xna_ne", "nmosHV", 0.3, 2, 1, "na", "en", "vss"),
            mos("Xno_ns", "nmosHV", 0.3, 2, 1, "kick", "sense", "vss"),
            mos("Xno_ni", "nmosHV", 0.3, 2, 1, "kick", "inj_b", "vss"),
            mos("Xkb_n", "nmosHV", 0.3, 0.5, 1, "kick_b", "kick", "vss"),
            mos("Xpull", "nmosHV", 0.3, 1, 1, "d", "kick", "vss"),
            tap("Tp3", "ptap1", "vss"),
        ]),
    ]),
    dict(name="switches_pmos", flip=False, groups=[
        dict(well=None, thick=False, items=[
            tap("Tp4", "ptap1", "vss"),
            mos("Xeq_n", "nmos", 2, 0.13, 1, "d", "kick", "vbp"),
            tap("Tp5", "ptap1", "vss"),
        ]),
        dict(well="nwell", thick=False, items=[
            tap("Tn5", "ntap1", "vdd"),
            mos("Xeq_p", "pmos", 2, 0.13, 1, "d", "kick_b", "vbp"),
            mos("Xrep", "pmos", 2, 5, 1, "sense", "d", "vdd"),
            mos("Xinj", "pmos", 0.3, 5, 1, "gn", "inj_b", "vdd"),
            tap("Tn6", "ntap1", "vdd"),
        ]),
        dict(well="nwell", thick=True, items=[
            tap("Tn7", "ntap1", "vdd"),
            mos("Xna_pf", "pmosHV", 0.3, 2, 1, "inj_b", "fsense", "vdd"),
            mos("Xna_pe", "pmosHV", 0.3, 2, 1, "inj_b", "en", "vdd"),
            mos("Xno_ps", "pmosHV", 0.3, 2, 1, "no", "sense", "vdd"),
            mos("Xno_pi", "pmosHV", 0.3, 2, 1, "kick", "inj_b", "no"),
            mos("Xkb_p", "pmosHV", 0.3, 0.5, 1, "kick_b", "kick", "vdd"),
            tap("Tn8", "ntap1", "vdd"),
        ]),
    ]),
]

# The 40 um devices are longer than twice the tie reach of LU.a and LU.b, so
# a tie strip runs beside each one's gate, fed on Metal1 from a tap of its row.
# (strip, device, tap)
STRIPS = [
    ("Ts1", "Xw1", "Tn1"),
    ("Ts2", "Xw2", "Tn2"),
    ("Ts3", "Xw3", "Tn3"),
    ("Ts4", "Xw4", "Tn4"),
    ("Ts5", "Xsink", "Tp1"),
]
STRIP_WIDTH = 1.0
STRIP_GAP   = 0.5    # gate contact pad, centred 0.40 below the active, to strip
STRIP_INSET = 1.0    # strip end inside the device's gate, keeps nBuLay off the taps (NBL.b)

PORTS_TOP    = ["d", "gn", "vbp"]
PORTS_BOTTOM = ["en", "en_b"]
NAMED        = ["fsense", "sense", "kick", "inj_b"]

GROUP_GAP  = 3.0     # active to active between groups
ROW_GAP    = 0.8     # row's outermost shape to first track
SPINE_GAP  = 0.7     # edge to edge between spines
EDGE       = 1.0     # outermost track to the ports' edge
BESIDE     = 2.0     # parallel wires closer than this couple
VIA_PITCH  = 0.80    # closer vias of one net on one track are merged


def items():
    return [item for row in ROWS for group in row["groups"] for item in group["items"]]


def strip_variant(under, feed):
    """(cell name, PCell, parameters) of the tie strip beside a device."""
    devices = {item["name"]: item for item in items()}
    pcell = devices[feed]["pcell"]
    length = devices[under]["l"] - 2 * STRIP_INSET
    return f"{pcell}_strip_{um(length)}".replace(".", "p"), pcell, {"w": um(length), "l": um(STRIP_WIDTH)}


def pcell_list():
    """Every distinct PCell variant of the start-up."""
    strips = {}
    for _, under, feed in STRIPS:
        name, pcell, params = strip_variant(under, feed)
        strips[name] = (name, pcell, params)
    return common.pcell_list(items()) + list(strips.values())


# ------------------------------------------------------------------------------
# Channel order
# ------------------------------------------------------------------------------


def kind(net):
    if net in SWITCHED:
        return "switched"
    if net in QUIET:
        return "quiet"
    if net in FILTERED:
        return "filtered"
    if net in RAILS:
        return net
    return "other"


# vbp comes nearest its row, so its drops end before they pass beside those of d
RANK = {"filtered": 0, "switched": 1, "vss": 2, "other": 3, "quiet": 4, "vdd": 5}


def order(lower, upper):
    """Tracks of one channel bottom to top, as (net, band).

    Pins from below take the lower band (-1) and pins from above the upper
    one (+1), in the order of RANK from their row outwards. A signal net with
    pins on both sides has one track between the bands (0), and a rail has
    one in each band. A vss track with no pins (None) goes wherever two
    classes kept apart would otherwise have no rail between them.
    """
    both = [n for n in lower if n in upper and n not in RAILS]
    low = sorted([n for n in lower if n not in both], key=lambda n: RANK[kind(n)])
    high = sorted([n for n in upper if n not in both], key=lambda n: RANK[kind(n)])
    middle = sorted(both, key=lambda n: RANK[kind(n)])
    sequence = [(n, -1) for n in low] + [(n, 0) for n in middle] + [(n, +1) for n in high[::-1]]

    tracks = []
    since_rail = set()
    for net, band in sequence:
        if kind(net) in RAILS:
            since_rail = set()
        elif any(kind(net) in pair and pair - {kind(net)} <= since_rail for pair in APART):
            tracks.append(("vss", None))
            since_rail = set()
        if kind(net) not in RAILS:
            since_rail.add(kind(net))
        tracks.append((net, band))
    return tracks


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------


def build(library_path, out_path):
    # imported here, because devices.py reads the tables above inside KLayout
    import gdstk

    devices = common.load_devices(gdstk, library_path, "startup", [name for name, _, _ in pcell_list()])

    top = gdstk.Cell("startup")
    draw = Drawing(gdstk, top)

    # rows in x, groups side by side
    rows = []
    for row in ROWS:
        placed, x = [], 0.0
        for group in row["groups"]:
            for item in group["items"]:
                cell = devices[cell_name(item)]
                height, shapes, pins = geometry(item, cell)
                active = bbox(cell, ACTIV)
                origin = x - active[0]
                p = Placed(item, cell, origin, 0.0, height, row["flip"], shapes, pins, active[0])
                p.group = group
                placed.append(p)
                x = origin + active[2] + DEVICE_GAP
            x += GROUP_GAP - DEVICE_GAP
        rows.append(placed)
    by_name = {p.item["name"]: p for placed in rows for p in placed}
    heights = [max(p.height for p in placed) for placed in rows]

    # tie strips on the gate side, in the frame of their rows
    strips = []
    for _, under, feed in STRIPS:
        p = by_name[under]
        k = next(k for k, placed in enumerate(rows) if p in placed)
        y1 = -0.40 - PAD / 2 - STRIP_GAP
        cell = devices[strip_variant(under, feed)[0]]
        x0 = p.x + p.left + (bbox(p.cell, ACTIV)[2] - bbox(p.cell, ACTIV)[0] - bbox(cell, ACTIV)[2]) / 2
        strips.append(dict(row=k, device=p, feed=by_name[feed], cell=cell, x=x0, local=(y1 - STRIP_WIDTH, y1)))

    # local extent of each row, pads and strips included
    def extent(k):
        ys = [0.0, heights[k]]
        for p in rows[k]:
            ys += [y for shape in p.local_shapes for y in (shape[2], shape[4])]
        ys += [y for s in strips if s["row"] == k for y in s["local"]]
        if ROWS[k]["flip"]:
            return heights[k] - max(ys), heights[k] - min(ys)
        return min(ys), max(ys)

    # channels: channel k lies below row k
    def row_nets(k, side):
        if not 0 <= k < len(rows):
            return []
        return list(dict.fromkeys(net for p in rows[k] for net, _, _, s in p.pins() if s == side))

    channels = [order(row_nets(k - 1, +1), row_nets(k, -1)) for k in range(len(rows) + 1)]

    # y of tracks and rows
    tracks = []
    row_y = []
    y = 0.0
    for k, channel in enumerate(channels):
        for net, band in channel:
            width = RAIL if net in RAILS else TRACK
            y += width / 2
            tracks.append(dict(net=net, channel=k, band=band, y=y, width=width))
            y += width / 2 + TRACK_GAP
        if k < len(rows):
            low, high = extent(k)
            y += ROW_GAP - TRACK_GAP
            row_y.append(y - low)
            y = row_y[-1] + high + ROW_GAP
    y_top = y - TRACK_GAP + EDGE
    y_bottom = -EDGE

    for k, placed in enumerate(rows):
        for p in placed:
            p.y0 = row_y[k] + (heights[k] - p.height if p.flip else 0.0)

    def world_y(k, y_local):
        return row_y[k] + heights[k] - y_local if ROWS[k]["flip"] else row_y[k] + y_local

    # device cells and their own extra shapes
    for placed in rows:
        for p in placed:
            if p.flip:
                top.add(gdstk.Reference(p.cell, (p.x, p.y0 + p.height), x_reflection=True))
            else:
                top.add(gdstk.Reference(p.cell, (p.x, p.y0)))
            for shape in p.shapes():
                draw.rect(*shape)

    # tie strips, joined on Metal1 to the tap beside them
    for s in strips:
        y0, y1 = sorted(world_y(s["row"], y) for y in s["local"])
        top.add(gdstk.Reference(s["cell"], (s["x"], y0)))
        s["box"] = (s["x"], y0, s["x"] + bbox(s["cell"], ACTIV)[2], y1)
        feed = s["feed"]
        active = bbox(feed.cell, ACTIV)
        xf = feed.x + (active[0] + active[2]) / 2
        yf = feed.y0 + feed.height / 2
        ym = (y0 + y1) / 2
        x_end = s["box"][0] + 1.0 if xf < s["box"][0] else s["box"][2] - 1.0
        draw.rect(METAL1, xf - 0.2, ym, xf + 0.2, yf)
        draw.rect(METAL1, xf, ym - 0.13, x_end, ym + 0.13)

    # wells and thick oxide over each group
    for k, placed in enumerate(rows):
        for group in ROWS[k]["groups"]:
            members = [p for p in placed if p.group is group]
            x0 = min(p.x + p.left for p in members) - 1.0
            x1 = max(p.x + bbox(p.cell, ACTIV)[2] for p in members) + 1.0
            y0 = row_y[k] - 1.2
            y1 = row_y[k] + heights[k] + 1.2
            for s in strips:
                if s["device"] in members:
                    y0 = min(y0, s["box"][1] - 1.0)
                    y1 = max(y1, s["box"][3] + 1.0)
            if group["well"] == "nwell":
                draw.rect(NWELL, x0, y0, x1, y1)
            if group["thick"]:
                draw.rect(TGO, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)

    # pin drops, each to its net's track in the band facing its row
    def track_for(net, k, band):
        for t in tracks:
            if t["net"] == net and t["channel"] == k and t["band"] in (band, 0):
                return t
        raise SystemExit(f"startup: {net} has no track in channel {k}")

    drops = []
    for k, placed in enumerate(rows):
        for p in placed:
            for net, x, yp, side in p.pins():
                t = track_for(net, k + 1 if side > 0 else k, -side)
                t.setdefault("xs", []).append(x)
                draw.rect(METAL2, x - STUB / 2, yp, x + STUB / 2, t["y"])

                # a drop that lands next to a via of its net joins it on Metal2
                near = [v for v in t.setdefault("vias", []) if abs(v - x) < VIA_PITCH]
                if near:
                    draw.rect(METAL2, min(x, near[0]) - STUB / 2, t["y"] - PAD / 2,
                              max(x, near[0]) + STUB / 2, t["y"] + PAD / 2)
                else:
                    draw.via(METAL2, VIA2, METAL3, x, t["y"], (STUB, PAD), (PAD, TRACK))
                    t["vias"].append(x)
                drops.append((net, x, min(yp, t["y"]) - PAD / 2, max(yp, t["y"]) + PAD / 2, p.item["name"]))

    # spines: vss and the switched nets left of the rows, vdd right of them,
    # the others at the mean x of their pins
    channels_of = {}
    for t in tracks:
        channels_of.setdefault(t["net"], set()).add(t["channel"])
    x_min = min(p.x + p.left for placed in rows for p in placed)
    x_max = max(p.x + bbox(p.cell, ACTIV)[2] for placed in rows for p in placed)
    spines = {"vdd": x_max + 2.0 + RAIL / 2}
    x = x_min - 2.0
    for net in ["vss"] + [n for n in SWITCHED if len(channels_of.get(n, ())) > 1 or n in PORTS_BOTTOM]:
        width = RAIL if net in RAILS else TRACK
        spines[net] = x - width / 2
        x -= width + SPINE_GAP
    for net, found in channels_of.items():
        if (len(found) > 1 or net in PORTS_TOP) and net not in spines:
            xs = [x for t in tracks if t["net"] == net for x in t.get("xs", [])]
            spines[net] = free_x(spines, sum(xs) / len(xs))

    # tracks over their pins and out to their spine, rails and shields from
    # the vss spine to the vdd spine. Each wire is kept for the checks as
    # (layer, orientation, net, position, start, end, width, device).
    wires = []
    for t in tracks:
        if t["net"] in RAILS:
            t["span"] = (spines["vss"] - RAIL / 2, spines["vdd"] + RAIL / 2)
        else:
            xs = t["xs"] + ([spines[t["net"]]] if t["net"] in spines else [])
            t["span"] = (min(xs) - 0.3, max(xs) + 0.3)
        x0, x1 = t["span"]
        draw.rect(METAL3, x0, t["y"] - t["width"] / 2, x1, t["y"] + t["width"] / 2)
        wires.append((METAL3, "h", t["net"], t["y"], x0, x1, t["width"], None))

    # spines from their lowest to their highest track, ports out to the edges
    for net, x in spines.items():
        own = [t for t in tracks if t["net"] == net]
        width = RAIL if net in RAILS else TRACK
        y0 = min(t["y"] for t in own) - width / 2
        y1 = max(t["y"] for t in own) + width / 2
        if net in PORTS_BOTTOM:
            y0 = y_bottom
        if net in PORTS_TOP:
            y1 = y_top
        draw.rect(METAL4, x - width / 2, y0, x + width / 2, y1)
        wires.append((METAL4, "v", net, x, y0, y1, width, None))
        for t in own:
            draw.via(METAL3, VIA3, METAL4, x, t["y"], (PAD, t["width"]), (width, PAD))
    wires += [(METAL2, "v", net, x, y0, y1, STUB, device) for net, x, y0, y1, device in drops]

    # ports at the ends of their spines, inner nets on their lowest track
    for net in PORTS_TOP:
        draw.label(METAL4, net, spines[net], y_top - 0.2, True)
    for net in PORTS_BOTTOM:
        draw.label(METAL4, net, spines[net], y_bottom + 0.2, True)
    for net in RAILS:
        draw.label(METAL4, net, spines[net], min(t["y"] for t in tracks if t["net"] == net), True)
    for net in NAMED:
        t = min((t for t in tracks if t["net"] == net), key=lambda t: t["y"])
        draw.label(METAL3, net, t["span"][0] + 0.2, t["y"], False)

    faults = drop_clashes(drops) + shield_faults(wires)
    if faults:
        raise SystemExit("startup: " + "; ".join(faults))

    library = gdstk.Library("pudscbias", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    library.write_gds(out_path)
    return top


def free_x(spines, want):
    x = round(want * 2) / 2
    step = 0.0
    while True:
        for candidate in (x + step, x - step):
            if all(abs(candidate - t) >= TRACK / 2 + RAIL / 2 + SPINE_GAP for t in spines.values()):
                return candidate
        step += 0.5


# ------------------------------------------------------------------------------
# Checks of the drawn wiring
# ------------------------------------------------------------------------------


def drop_clashes(drops):
    """Metal2 drops of two nets that overlap or come closer than 0.21 um."""
    faults = []
    for i, (net_a, xa, a0, a1, _) in enumerate(drops):
        for net_b, xb, b0, b1, _ in drops[i + 1:]:
            if net_a != net_b and abs(xa - xb) < STUB + 0.21 and a0 < b1 and b0 < a1:
                faults.append(f"Metal2 drops of {net_a} and {net_b} clash at x {xa:.2f}")
    return faults


def shield_faults(wires):
    """Wires of two classes kept apart that run beside each other with no rail between.

    Drops from the pins of one device are not compared, since the device
    holds those pins side by side anyway.
    """
    faults = []
    for i, a in enumerate(wires):
        for b in wires[i + 1:]:
            if {kind(a[2]), kind(b[2])} not in APART or b[0] != a[0] or b[1] != a[1]:
                continue
            if a[7] is not None and a[7] == b[7]:
                continue
            start, end = max(a[4], b[4]), min(a[5], b[5])
            gap = abs(a[3] - b[3]) - (a[6] + b[6]) / 2
            if end <= start or gap >= BESIDE:
                continue
            low, high = sorted((a[3], b[3]))
            shielded = any(kind(c[2]) in RAILS and c[0] == a[0] and c[1] == a[1] and low < c[3] < high
                           and c[4] <= start and c[5] >= end for c in wires)
            if not shielded:
                faults.append(f"{a[2]} runs beside {b[2]} on layer {a[0][0]} at {a[3]:.2f}")
    return faults


def main(argv=None):
    common.script_main("startup", "draw the start-up", build, argv)


if __name__ == "__main__":
    sys.exit(main())
