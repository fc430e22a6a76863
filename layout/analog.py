# ------------------------------------------------------------------------------
# analog.py   core, start-up and mirror with their bias route
# ------------------------------------------------------------------------------
# d, vbp and gn leave the core at the right ends of their tracks in its lowest
# channel and run east on Metal3, each between vss shields. The start-up sits
# below that channel and takes its three ports on risers, and the mirror sits
# at its end with its d port on the d track. en and en_b run round the bottom.

import argparse
import os
import struct
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import METAL3, METAL4, METAL5, PAD, RAIL, TRACK, VIA3, VIA4, Drawing, rects  # noqa: E402

CHILDREN = ("core", "startup", "mirror")
PROTECTED = ("d", "vbp", "gn")
SWITCHED = ("en", "en_b", "sel1", "sel2", "sel3", "sel4")

SHIELD       = 0.60    # vss shields, straps and their Metal4
SHIELD_STEP  = 1.05    # track centre to shield centre
SPACE        = 0.30    # least metal space kept to the children
SHIELD_REACH = 2.00    # closer than this, a switched wire counts as beside
STACK_PAD    = 0.40    # lone Metal4 pad of a via stack, above the 0.144 um2 minimum
PLATE        = 1.60    # vss Metal4 under a Metal5 riser
STARTUP_GAP  = 3.00    # core's capacitors to the start-up
MIRROR_GAP   = 6.00    # start-up to mirror, room for a riser and the vbp jog
RISER_GAP    = 2.00    # start-up top to the lowest shield
LANDING      = 0.85    # start-up top to the Via4 of a Metal5 riser
JOG_GAP      = 2.20    # vbp jog to the mirror's edge
STRIP_GAP    = 1.20    # vbp jog to the vss strips beside it
PORT_GAP     = 2.70    # core's left edge to the en line
BUS_GAP      = 2.50    # start-up bottom to the en bus
BUS_PITCH    = 1.50

SELECTS      = ["sel1", "sel2", "sel3", "sel4"]
PORTS_CORE   = ["vref", "ph1", "ph1d", "ph2", "ph2d", "fast", "x", "fb", "gn", "d"]
PORTS_MIRROR = ["vbp", "iout1", "iout2", "iout3", "iout4", "atest"]
PORTS_ROUTE  = ["vdd", "vss", "en", "en_b"] + SELECTS
NAMED = {"core": ["top", "bot", "f1", "tail"], "startup": ["sense", "kick", "inj_b"],
         "mirror": ["p", "vcas", "src1"]}


# ------------------------------------------------------------------------------
# Children
# ------------------------------------------------------------------------------


def fingerprint(cell):
    polygons = sorted((p.layer, p.datatype, tuple((round(x, 4), round(y, 4)) for x, y in p.points))
                      for p in cell.polygons)
    labels = sorted((t.text, t.layer, t.texttype, round(t.origin[0], 4), round(t.origin[1], 4))
                    for t in cell.labels)
    references = sorted((r.cell.name, round(r.origin[0], 4), round(r.origin[1], 4), r.rotation,
                         r.x_reflection) for r in cell.references)
    return polygons, labels, references


def read_children(gdstk, paths):
    """Top cells of the children, with every device cell of one name kept once."""
    kept, tops = {}, {}
    for name, path in paths.items():
        if not os.path.exists(path):
            raise SystemExit(f"analog: {path} is missing; run make layout first")
        cells = gdstk.read_gds(path).cells
        top = next((c for c in cells if c.name == name), None)
        if top is None:
            raise SystemExit(f"analog: {path} holds no cell {name}")
        tops[name] = top
        for cell in cells:
            if cell.name in kept and fingerprint(cell) != fingerprint(kept[cell.name]):
                raise SystemExit(f"analog: cell {cell.name} of {path} differs from the one of that name "
                                 "in another child")
            kept.setdefault(cell.name, cell)
    for cell in kept.values():
        for reference in cell.references:
            reference.cell = kept[reference.cell.name]
    return tops


class Child:
    """A child placed at (x, y), its labels and metal in the parent's frame."""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        self.labels = {t.text: (t.origin[0] + x, t.origin[1] + y, t.layer) for t in cell.labels}
        self.boxes = {layer: [(x0 + x, y0 + y, x1 + x, y1 + y) for x0, y0, x1, y1 in rects(cell, layer)]
                      for layer in (METAL3, METAL4)}
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.left, self.bottom, self.right, self.top = x0 + x, y0 + y, x1 + x, y1 + y
        self.joined = []     # own boxes that the route joins

    def at(self, net):
        if net not in self.labels:
            raise SystemExit(f"analog: {self.cell.name} has no label {net}")
        return self.labels[net]

    def under(self, net, layer=METAL3):
        """The longest shape under a label, joined by the route."""
        x, y, _ = self.at(net)
        found = [b for b in self.boxes[layer] if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
        if not found:
            raise SystemExit(f"analog: label {net} of {self.cell.name} lies on no metal of layer {layer[0]}")
        box = max(found, key=lambda b: max(b[2] - b[0], b[3] - b[1]))
        self.joined.append((layer, box))
        return box


def middle(box):
    return (box[1] + box[3]) / 2


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------


def build(paths, out_path):
    import gdstk

    tops = read_children(gdstk, paths)
    top = gdstk.Cell("analog")
    draw = Drawing(gdstk, top)
    wires = []           # (net, layer, x0, y0, x1, y1)

    def hwire(net, layer, x0, x1, y, width=TRACK):
        wires.append((net, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))

    def vwire(net, layer, x, y0, y1, width=TRACK):
        wires.append((net, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))

    def via3(x, y, width=TRACK, upper=TRACK):
        draw.via(METAL3, VIA3, METAL4, x, y, (PAD, width), (upper, PAD))

    # core at the origin, the ends of its tracks read from its GDS
    core = Child(tops["core"], 0.0, 0.0)
    taps = {net: core.under(net) for net in ("d", "vbp", "gn", "vss", "vdd", "en", "en_b")}
    y_of = {net: middle(box) for net, box in taps.items()}
    low, high = y_of["d"] - SHIELD_STEP, y_of["gn"] + SHIELD_STEP
    if not y_of["d"] + 2 * SHIELD_STEP <= y_of["vbp"] <= y_of["gn"] - 2 * SHIELD_STEP:
        raise SystemExit("analog: the core's d, vbp and gn tracks leave no room for shields between them")

    # each shield starts past the core tracks it would touch
    def clear_of_core(y):
        reach = SHIELD / 2 + SPACE
        return max(b[2] for b in core.boxes[METAL3] if b[1] < y + reach and b[3] > y - reach) + 2 * SPACE

    x_comb = max(clear_of_core(y) for y in (low, y_of["d"] + SHIELD_STEP, y_of["vbp"] + SHIELD_STEP, high)) + 1.0
    core_right = max(max(x for x, _ in p.points) for p in core.cell.get_polygons()
                     if min(y for _, y in p.points) < low)

    # start-up below the channel, clear of the core's capacitors
    (sx0, _), (_, sy1) = tops["startup"].bounding_box()
    startup = Child(tops["startup"], core_right + STARTUP_GAP - sx0, low - SHIELD / 2 - RISER_GAP - sy1)

    # mirror right of the start-up, its d port on the d track
    (mx0, _), _ = tops["mirror"].bounding_box()
    d_local = next(t.origin[1] for t in tops["mirror"].labels if t.text == "d")
    mirror = Child(tops["mirror"], startup.right + MIRROR_GAP - mx0, y_of["d"] - d_local)

    for child in (core, startup, mirror):
        top.add(gdstk.Reference(child.cell, (child.x, child.y)))

    # ------------------------------------------------------------------------------
    # Bias route
    # ------------------------------------------------------------------------------

    mirror_d, mirror_vbp = mirror.under("d"), mirror.under("vbp")
    y_vbp_mirror = middle(mirror_vbp)
    x_jog = mirror.left - JOG_GAP
    x_gn = startup.at("gn")[0]

    # signal tracks out of the core
    hwire("d", METAL3, taps["d"][2] - 0.3, mirror_d[0] + 0.3, y_of["d"])
    hwire("vbp", METAL3, taps["vbp"][2] - 0.3, x_jog + TRACK / 2, y_of["vbp"])
    hwire("gn", METAL3, taps["gn"][2] - 0.3, x_gn + TRACK / 2, y_of["gn"])

    # vss shields, joined to the core's vss by a comb
    shields = [(low, mirror.left - 2 * SPACE), (y_of["d"] + SHIELD_STEP, mirror.left - 2 * SPACE),
               (y_of["vbp"] + SHIELD_STEP, x_jog + 1.5), (high, x_gn + 1.5)]
    for y, x1 in shields:
        hwire("vss", METAL3, clear_of_core(y), x1, y, SHIELD)
        via3(x_comb, y, SHIELD, SHIELD)
    hwire("vss", METAL3, taps["vss"][2] - 0.3, x_comb + SHIELD / 2, y_of["vss"], SHIELD)
    via3(x_comb, y_of["vss"], SHIELD, SHIELD)
    vwire("vss", METAL4, x_comb, low - SHIELD / 2, y_of["vss"] + SHIELD / 2, SHIELD)

    # d rises straight off the start-up's port, crossing only a shield
    port_top = startup.top
    x = startup.at("d")[0]
    startup.under("d", METAL4)
    vwire("d", METAL4, x, port_top - 0.5, y_of["d"] + TRACK / 2)
    via3(x, y_of["d"])

    # vbp and gn pass over the tracks below them on Metal5, above a vss plate
    for net in ("vbp", "gn"):
        x = startup.at(net)[0]
        startup.under(net, METAL4)
        y_land = port_top + LANDING
        vwire(net, METAL4, x, port_top - 0.5, y_land + PAD / 2)
        draw.via(METAL4, VIA4, METAL5, x, y_land, (TRACK, PAD), (TRACK, PAD))
        vwire(net, METAL5, x, y_land - PAD / 2, y_of[net] + PAD / 2)
        draw.via(METAL3, VIA3, METAL4, x, y_of[net], (PAD, TRACK), (STACK_PAD, STACK_PAD))
        draw.via(METAL4, VIA4, METAL5, x, y_of[net], (STACK_PAD, STACK_PAD), (TRACK, PAD))
        crossed = [y for y, _ in shields if y < y_of[net]]
        wires.append(("vss", METAL4, x - PLATE / 2, low - SHIELD / 2, x + PLATE / 2, max(crossed) + SHIELD / 2))
        for y in crossed:
            via3(x, y, SHIELD)

    # vbp jogs up to the mirror's port between vss strips
    vwire("vbp", METAL4, x_jog, y_of["vbp"] - TRACK / 2, y_vbp_mirror + TRACK / 2)
    via3(x_jog, y_of["vbp"])
    via3(x_jog, y_vbp_mirror)
    hwire("vbp", METAL3, x_jog - TRACK / 2, mirror_vbp[0] + 0.3, y_vbp_mirror)
    y_over = y_vbp_mirror + SHIELD_STEP
    hwire("vss", METAL3, x_jog - 1.5, mirror.left - 2 * SPACE, y_over, SHIELD)

    # ------------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------------

    # vdd strap over the channel: the core's first vdd track to the mirror's
    # vdd track that shields its vbp port from below. That track is found by
    # place, since the mirror labels vdd only on its lowest track.
    below_vbp = [b for b in mirror.boxes[METAL3] if b[0] <= mirror.left + 1e-6 and b[3] < mirror_vbp[1]
                 and abs(b[3] - b[1] - RAIL) < 1e-6]
    if not below_vbp:
        raise SystemExit("analog: the mirror has no rail below its vbp port")
    mirror_vdd = max(below_vbp, key=lambda b: b[3])
    mirror.joined.append((METAL3, mirror_vdd))
    strap = (min(taps["vdd"][1], mirror_vdd[1]), max(taps["vdd"][3], mirror_vdd[3]))
    if strap[1] - strap[0] > 2 * RAIL:
        raise SystemExit("analog: the core's and the mirror's vdd tracks are too far apart for one strap")
    y_strap = (strap[0] + strap[1]) / 2
    wires.append(("vdd", METAL3, taps["vdd"][2] - 0.3, strap[0], mirror.left - 0.5, strap[1]))
    hwire("vdd", METAL3, mirror.left - 0.7, mirror_vdd[0] + 0.3, middle(mirror_vdd), RAIL)

    # vss strips beside the jog, the left one up to the shield over vbp
    for x, y1 in ((x_jog - STRIP_GAP, y_over + SHIELD / 2), (x_jog + STRIP_GAP, strap[0] - 2 * SPACE)):
        vwire("vss", METAL4, x, shields[2][0] - SHIELD / 2, y1, SHIELD)
        via3(x, shields[2][0], SHIELD, SHIELD)
    via3(x_jog - STRIP_GAP, y_over, SHIELD, SHIELD)

    # start-up: its vss spine up to the lowest shield, its vdd spine up to the strap
    for net, y in (("vss", low), ("vdd", y_strap)):
        spine = startup.under(net, METAL4)
        x = (spine[0] + spine[2]) / 2
        vwire(net, METAL4, x, spine[3] - 0.5, y + SHIELD / 2, RAIL)
        via3(x, y, SHIELD, RAIL)

    # mirror: its lowest vss track out to a riser onto the lowest shield
    track = mirror.under("vss")
    x_riser = startup.right + STRIP_GAP
    hwire("vss", METAL3, x_riser - SHIELD / 2, track[0] + 0.3, middle(track), RAIL)
    vwire("vss", METAL4, x_riser, middle(track) - RAIL / 2, low + SHIELD / 2, SHIELD)
    via3(x_riser, middle(track), RAIL, SHIELD)
    via3(x_riser, low, SHIELD, SHIELD)

    # ------------------------------------------------------------------------------
    # Enable lines and selects
    # ------------------------------------------------------------------------------
    # en and en_b leave the core at its left edge and run under the core and the
    # start-up to the mirror, below every bias wire.

    x_en = core.left - PORT_GAP
    y_bus = {"en": startup.bottom - BUS_GAP, "en_b": startup.bottom - BUS_GAP - BUS_PITCH}
    x_west = {"en": x_en, "en_b": x_en - BUS_PITCH}
    for net in ("en", "en_b"):
        hwire(net, METAL3, x_west[net] - TRACK / 2, taps[net][0] + 0.3, y_of[net])
        vwire(net, METAL4, x_west[net], y_bus[net] - TRACK / 2, y_of[net] + TRACK / 2)
        via3(x_west[net], y_of[net])
        hwire(net, METAL3, x_west[net] - TRACK / 2, mirror.at(net)[0] + TRACK / 2, y_bus[net])
        via3(x_west[net], y_bus[net])
        for child in (startup, mirror):
            pin = child.under(net, METAL4)
            x = (pin[0] + pin[2]) / 2
            vwire(net, METAL4, x, y_bus[net] - TRACK / 2, pin[1] + 0.4)
            via3(x, y_bus[net])

    y_bottom = y_bus["en_b"] - BUS_PITCH
    for net in SELECTS:
        pin = mirror.under(net, METAL4)
        vwire(net, METAL4, (pin[0] + pin[2]) / 2, y_bottom, pin[1] + 0.4)

    for net, layer, x0, y0, x1, y1 in wires:
        draw.rect(layer, x0, y0, x1, y1)

    check_entries((core, startup, mirror), wires)
    check_shielding(wires)

    # ------------------------------------------------------------------------------
    # Labels
    # ------------------------------------------------------------------------------

    def label(layer, net, x, y, port):
        draw.square(layer, x, y, TRACK)
        draw.label(layer, net, x, y, port)

    for child, nets in ((core, PORTS_CORE), (mirror, PORTS_MIRROR)):
        for net in nets:
            label(METAL3, net, *child.at(net)[:2], True)
    route = {"vdd": (METAL3, x_comb + 2.0, y_strap), "vss": (METAL3, x_comb + 2.0, low)}
    route.update({net: (METAL3, x_west[net], y_bus[net]) for net in ("en", "en_b")})
    route.update({net: (METAL4, mirror.at(net)[0], y_bottom + 0.2) for net in SELECTS})
    for net in PORTS_ROUTE:
        layer, x, y = route[net]
        label(layer, net, x, y, True)
    for name, child in (("core", core), ("startup", startup), ("mirror", mirror)):
        for net in NAMED[name]:
            x, y, layer = child.at(net)
            label((layer, 0), net, x, y, False)

    library = gdstk.Library("pudscbias", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    library.write_gds(out_path)
    check_library(out_path)
    return top


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def check_entries(children, wires):
    """Route metal over a child keeps its space to every shape off the tracks it joins."""
    faults = []
    for net, layer, *box in wires:
        for child in children:
            own = [b for lay, b in child.joined if lay == layer and gap(b, box) == 0.0]
            for shape in child.boxes.get(layer, []):
                if gap(shape, box) < SPACE and not any(gap(shape, b) == 0.0 for b in own):
                    faults.append(f"{net} at x {box[0]:.2f}, y {box[1]:.2f} comes near a shape of "
                                  f"{child.cell.name} at x {shape[0]:.2f}, y {shape[1]:.2f}")
    if faults:
        raise SystemExit("analog: route too close to a child\n  " + "\n  ".join(faults))


def check_shielding(wires):
    """No switched wire of the route within reach of d, vbp or gn, on any layer."""
    faults = []
    for a in wires:
        for b in wires:
            if a[0] in PROTECTED and b[0] in SWITCHED and gap(a[2:], b[2:]) < SHIELD_REACH:
                faults.append(f"{b[0]} comes within {gap(a[2:], b[2:]):.2f} um of {a[0]} "
                              f"at x {a[2]:.2f}, y {a[3]:.2f}")
    if faults:
        raise SystemExit("analog: unshielded bias line\n  " + "\n  ".join(faults))


def check_library(path):
    """The written file defines each cell once and every reference names a defined cell."""
    defined, referenced = [], set()
    with open(path, "rb") as stream:
        data = stream.read()
    position = 0
    while position + 4 <= len(data):
        length, record = struct.unpack(">HB", data[position:position + 3])
        if length < 4:
            break
        text = data[position + 4:position + length].rstrip(b"\0").decode(errors="replace")
        if record == 0x06:
            defined.append(text)
        elif record == 0x12:
            referenced.add(text)
        position += length
    twice = sorted({name for name in defined if defined.count(name) > 1})
    missing = sorted(referenced - set(defined))
    if twice or missing or not defined:
        os.remove(path)
        raise SystemExit(f"analog: {path} defines {', '.join(twice) or 'no cell'} twice and lacks "
                         f"{', '.join(missing) or 'no cell'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the core, start-up and mirror with their route")
    for name in CHILDREN:
        parser.add_argument(f"--{name}", default=f"build/gds/{name}.gds")
    parser.add_argument("--out", default="build/gds/analog.gds")
    args = parser.parse_args(argv)
    build({name: getattr(args, name) for name in CHILDREN}, args.out)


if __name__ == "__main__":
    sys.exit(main())
