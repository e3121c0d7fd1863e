#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-metal spacing
#-------------------------------------------------------------------------------
# Usage: python3 layout/rules.py GDS TOP [--layers FILE]
# Prints one "rule = count" line a rule. Exit 0 when every count is zero, 1 on
# a violation, 2 when the check cannot run.

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

#--- rules ---------------------------------------------------------------------
# Lengths in um. A wide rule counts a space below "space" between a line wider
# than "width" and any shape of its layer, where the parallel run is longer
# than "run".
TIE_REACH = 20.0

WIDE_RULES = [
    # name      layer                width   run    space
    ("M1.e",   "Metal1.drawing",     0.30,   1.0,   0.22),
    ("M1.f",   "Metal1.drawing",    10.00,  10.0,   0.60),
    ("M2.e",   "Metal2.drawing",     0.39,   1.0,   0.24),
    ("M2.f",   "Metal2.drawing",    10.00,  10.0,   0.60),
    ("M3.e",   "Metal3.drawing",     0.39,   1.0,   0.24),
    ("M3.f",   "Metal3.drawing",    10.00,  10.0,   0.60),
    ("M4.e",   "Metal4.drawing",     0.39,   1.0,   0.24),
    ("M4.f",   "Metal4.drawing",    10.00,  10.0,   0.60),
    ("M5.e",   "Metal5.drawing",     0.39,   1.0,   0.24),
    ("M5.f",   "Metal5.drawing",    10.00,  10.0,   0.60),
    ("TM2.bR", "TopMetal2.drawing",  5.00,  50.0,   5.00),
]

TIE_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing"]

DISC_SIDES = 256


class RuleError(Exception):
    pass


#--- layer table ---------------------------------------------------------------
# Layers are looked up by name in the kit's KLayout layer properties, so the
# numbers are the kit's own.
def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "sg13g2.lyp")


def read_layer_table(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read layer table {path}: {error}")
    table = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return table


def needed_layers(table, path):
    names = TIE_LAYERS + sorted({rule[1] for rule in WIDE_RULES})
    missing = [name for name in names if name not in table]
    if missing:
        raise RuleError(f"layer table {path} lacks {', '.join(missing)}")
    return {name: table[name] for name in names}


#--- layout --------------------------------------------------------------------
def read_top(path, top):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        raise RuleError(f"{path} holds no cells")
    cell = layout.cell(top)
    if cell is None:
        raise RuleError(f"{path} has no cell {top}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


#--- LU.b ----------------------------------------------------------------------
# The reach of a tie is its Minkowski sum with a polygon whose sides touch a
# circle of TIE_REACH, so every point within the distance is covered and the
# axis-aligned sides are exact.
def disc(radius):
    outer = radius / math.cos(math.pi / DISC_SIDES)
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * (k + 0.5) / DISC_SIDES
        points.append(db.Point(int(round(outer * math.cos(angle))),
                               int(round(outer * math.sin(angle)))))
    return db.Polygon(points)


def far_from_ties(layout, cell, layers):
    activ = region(layout, cell, layers["Activ.drawing"])
    psd = region(layout, cell, layers["pSD.drawing"])
    nsd_block = region(layout, cell, layers["nSD.block"])
    nwell = region(layout, cell, layers["NWell.drawing"])

    n_active = activ - psd - nsd_block - nwell
    ties = (activ & psd) - nwell
    if ties.is_empty():
        return n_active

    reach = ties.minkowski_sum(disc(to_dbu(layout, TIE_REACH)))
    return (n_active - reach).merged()


#--- wide-metal spacing --------------------------------------------------------
def wide_space(layout, cell, layer, width, run, space):
    metal = region(layout, cell, layer)
    half = to_dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()

    # Shielding is off because the wide region lies on top of the metal, and
    # its coincident edges would shield two wide lines from each other. The
    # two markers of such a pair merge into one.
    pairs = metal.separation_check(
        wide, to_dbu(layout, space), False, db.Metrics.Projection, None,
        to_dbu(layout, run) + 1, None, False)
    return pairs.polygons().merged()


#--- main ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layers", help="KLayout layer properties (.lyp)")
    arguments = parser.parse_args()

    try:
        layer_file = arguments.layers or kit_layer_file()
        layers = needed_layers(read_layer_table(layer_file), layer_file)
        layout, cell = read_top(arguments.gds, arguments.top)

        counts = [("LU.b", far_from_ties(layout, cell, layers).count())]
        for name, layer, width, run, space in WIDE_RULES:
            markers = wide_space(layout, cell, layers[layer], width, run, space)
            counts.append((name, markers.count()))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, count in counts:
        print(f"{name} = {count}")
    return 1 if any(count for _, count in counts) else 0


if __name__ == "__main__":
    sys.exit(main())
