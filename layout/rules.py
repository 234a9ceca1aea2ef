#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py  Latch-up tie reach and wide-metal space on a GDS
# ----------------------------------------------------------------------------

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ============================================================================
# Rule values
# ============================================================================

TIE_REACH_UM = 20.0

# layer        wider than  run above  space (um)
WIDE_SPACE = [
    ("Metal1",     0.30,      1.0,      0.22),
    ("Metal1",    10.0,      10.0,      0.60),
    ("Metal2",     0.39,      1.0,      0.24),
    ("Metal2",    10.0,      10.0,      0.60),
    ("Metal3",     0.39,      1.0,      0.24),
    ("Metal3",    10.0,      10.0,      0.60),
    ("Metal4",     0.39,      1.0,      0.24),
    ("Metal4",    10.0,      10.0,      0.60),
    ("Metal5",     0.39,      1.0,      0.24),
    ("Metal5",    10.0,      10.0,      0.60),
    ("TopMetal2",  5.0,      50.0,      5.00),
]

# Purposes read from the kit's layer table
LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]
LAYERS += sorted({name + ".drawing" for name, *_ in WIDE_SPACE})


def fail(message):
    sys.exit(f"rules.py: {message}")


# ============================================================================
# Kit layer table
# ============================================================================

def kit_layers():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot read the layer table {path}: {error}")

    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, _, datatype = source.split("@")[0].partition("/")
            table[name.strip()] = (int(layer), int(datatype))

    missing = [name for name in LAYERS if name not in table]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    return table


# ============================================================================
# Layout
# ============================================================================

def read_top(path, top_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def flat_region(layout, top, table, name):
    layer = layout.find_layer(*table[name])
    if layer is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(layer)).merged()


def dbu_count(layout, um):
    return int(round(um / layout.dbu))


# ============================================================================
# LU.b: N+ active outside a well within reach of a substrate tie
# ============================================================================

# The kit's rule deck (drc/ihp-sg13g2.drc, rule_decks/feol/7_2_latchup.drc)
# derives the layers as follows:
#   PWell      = not NWell, not PWell.block
#   N+ active  = Activ not (pSD or nSD.block)
#   P+ active  = Activ and pSD
#   ptap       = P+ active and PWell          (the substrate tie)
#   N+ in well = N+ active and PWell          (the area LU.b governs)
# nSD.drawing, GatPoly and the Substrate marker do not enter, so N+ includes
# the channel under the gate. N+ inside NWell is an ntap and is left out.
#
# Counted: the pieces of N+ in PWell that lie farther than 20 um from
# every ptap, after merging.

def lu_b_violations(layout, layers):
    pwell_out = layers["NWell.drawing"] + layers["PWell.block"]
    n_active = layers["Activ.drawing"] - (layers["pSD.drawing"] + layers["nSD.block"])
    p_active = layers["Activ.drawing"] & layers["pSD.drawing"]
    ptap = p_active - pwell_out
    n_in_pwell = n_active - pwell_out

    # The disk is an inscribed 64-gon, so the reach falls short of 20 um by at
    # most 25 nm and an area at the limit reads as a violation, never a pass.
    radius = dbu_count(layout, TIE_REACH_UM)
    sides = 64
    disk = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                 round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])
    reach = ptap.minkowski_sum(disk) if not ptap.is_empty() else db.Region()

    return (n_in_pwell - reach).merged().count()


# ============================================================================
# Wide-metal space
# ============================================================================

# The wide part of a line is what survives shrinking by half the width limit
# and growing back. Every line is checked against those wide parts, with the
# run measured as the projection of one facing edge onto the other.
#
# Counted: the merged gaps that break a limit, one for each place on each
# layer, even where both lines are wide or both limits are broken.

def wide_metal_violations(layout, layers):
    gaps = {}
    for name, wider_um, run_um, space_um in WIDE_SPACE:
        metal = layers[name + ".drawing"]
        half = dbu_count(layout, wider_um / 2)
        wide = metal.sized(-half).sized(half)

        # Shielding is off because a wide part's edges coincide with its own
        # metal edges and would hide every pair in which both lines are wide.
        pairs = metal.separation_check(
            wide, dbu_count(layout, space_um), False, db.Metrics.Projection,
            None, dbu_count(layout, run_um) + 1, None, False)
        gaps.setdefault(name, db.Region()).insert(pairs.polygons())

    return sum(region.merged().count() for region in gaps.values())


# ============================================================================
# Main
# ============================================================================

def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: python3 layout/rules.py GDS [TOPCELL]")
    table = kit_layers()
    layout, top = read_top(argv[1], argv[2] if len(argv) == 3 else None)
    layers = {name: flat_region(layout, top, table, name) for name in LAYERS}
    if layers["Activ.drawing"].is_empty():
        fail(f"cell {top.name} holds no Activ")

    lu_b = lu_b_violations(layout, layers)
    wide = wide_metal_violations(layout, layers)
    print(f"lu_b_violations = {lu_b}")
    print(f"wide_metal_violations = {wide}")


if __name__ == "__main__":
    main(sys.argv)
