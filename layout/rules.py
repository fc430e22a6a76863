#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py   latch-up and wide-metal spacing checks of a GDS
# ------------------------------------------------------------------------------
import math
import sys

import klayout.db as db


# ------------------------------------------------------------------------------
# Layers and rule values (um)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# The reach of a tie is a 128-gon inscribed in the circle, so it falls short
# of the radius by at most 6 nm and never passes an N+ area that is too far.
REACH_VERTICES = 128

# figure, layer, tiers of (width above, run above, space)
WIDE_SPACE = (
    ("metal1",    "Metal1",    ((0.30, 1.0, 0.22), (10.0, 10.0, 0.60))),
    ("metal2",    "Metal2",    ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))),
    ("metal3",    "Metal3",    ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))),
    ("metal4",    "Metal4",    ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))),
    ("metal5",    "Metal5",    ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))),
    ("topmetal2", "TopMetal2", ((5.00, 50.0, 5.00),)),
)


class RulesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------
def load(path, top_name=None):
    """Return (layout, top cell) or raise RulesError."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RulesError(f"cannot read {path}: {error}") from None

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise RulesError(f"no cell {top_name} in {path}")
        return layout, top

    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RulesError(f"several top cells in {path} ({names}), name one")
    return layout, tops[0]


def flat_region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# Latch-up (LU.b)
# ------------------------------------------------------------------------------
def disk(radius):
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / REACH_VERTICES))),
                       int(round(radius * math.sin(2 * math.pi * k / REACH_VERTICES))))
              for k in range(REACH_VERTICES)]
    return db.Polygon(points)


def latchup_violations(layout, top):
    active = flat_region(layout, top, "Activ")
    psd = flat_region(layout, top, "pSD")
    nwell = flat_region(layout, top, "NWell")
    contacts = flat_region(layout, top, "Cont")

    # N+ is Activ outside pSD, as the kit derives it, so nSD is not read. The
    # gate stays in the N+ area, so a transistor counts as one area and its
    # channel is held to the same distance as its source and drain.
    nplus = (active - psd - nwell).merged()
    ties = ((active & psd) - nwell).merged().overlapping(contacts)

    # One violation per merged N+ area with any part left outside the reach.
    reach = ties.minkowski_sum(disk(to_dbu(layout, TIE_REACH))).merged()
    return nplus.interacting(nplus - reach).count()


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def wide_space_markers(layout, metal, width, run, space):
    """Edge pairs closer than space beside the parts of metal wider than width."""
    half = to_dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half)

    # Shielding is turned off because the wide part lies on its own metal,
    # which would hide every space from it.
    return wide.separation_check(metal, to_dbu(layout, space), False, db.Metrics.Projection,
                                 None, to_dbu(layout, run) + 1, None, False)


def wide_space_violations(layout, top):
    """Return {figure: count} of the wide-space violations per layer.

    The edge pairs of both tiers are merged into marker areas per layer, and
    each area counts once, so a space seen from both of its wide sides or by
    both tiers is one violation.
    """
    counts = {}
    for figure, name, tiers in WIDE_SPACE:
        metal = flat_region(layout, top, name)
        markers = db.Region()
        for width, run, space in tiers:
            markers += wide_space_markers(layout, metal, width, run, space).polygons()
        counts[figure] = markers.merged().count()
    return counts


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2

    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        latchup = latchup_violations(layout, top)
        wide = wide_space_violations(layout, top)
    except RulesError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    print(f"latchup_violations = {latchup}")
    print(f"wide_space_violations = {sum(wide.values())}")
    for figure, count in wide.items():
        print(f"wide_space_{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
