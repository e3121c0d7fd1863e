#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# draw_rule_cases.py  small layouts for the rule script tests
#-------------------------------------------------------------------------------
# Usage: python3 tests/cases/draw_rule_cases.py FOLDER
# Writes rule_cases.gds (one top cell a case), truncated.gds, text.gds and
# no_psd.lyp into FOLDER.

import os
import sys

import klayout.db as db

#--- kit layers ----------------------------------------------------------------
# Typed from the kit's KLayout layer properties (sg13g2.lyp), apart from the
# rule script, which reads them from that file, so a swapped layer shows.
ACTIV     = (1, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


#--- LU.b cases ----------------------------------------------------------------
# A 1 x 1 um substrate tie at the origin and a 1 x 1 um N+ area whose far
# side (or far corner) lies at the given distance from the tie.
def tie(cell, x=0.0, y=0.0):
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)


def n_active(cell, x, y, width=1.0, height=1.0):
    box(cell, ACTIV, x, y, x + width, y + height)


def tie_case(name, dx, dy=None):
    cell = layout.create_cell(name)
    tie(cell)
    if dy is None:
        n_active(cell, dx, 0)
    else:
        n_active(cell, dx, dy)
    return cell


tie_case("lub_near", 19.5)
tie_case("lub_far", 20.5)

# corner to corner, 19.80 um and 20.51 um; a square reach would pass both
tie_case("lub_diagonal_near", 14.0, 14.0)
tie_case("lub_diagonal_far", 14.5, 14.5)

# a strip that starts 5 um from the tie and ends 30 um from it
cell = layout.create_cell("lub_strip")
tie(cell)
n_active(cell, 6, 0, width=25)

# N+ inside an n-well is a well tie, not an N+ area of the substrate
cell = layout.create_cell("lub_in_well")
tie(cell)
n_active(cell, 31, 0)
box(cell, NWELL, 30, -1, 33, 2)

# P+ inside an n-well does not tie the substrate
cell = layout.create_cell("lub_well_p_plus")
tie(cell, 0, 0)
box(cell, NWELL, -1, -1, 2, 2)
n_active(cell, 6, 0)

# N+ under nSD:block is not N+ active
cell = layout.create_cell("lub_blocked")
tie(cell)
n_active(cell, 31, 0)
box(cell, NSD_BLOCK, 30.8, -0.2, 32.2, 1.2)

cell = layout.create_cell("lub_no_tie")
n_active(cell, 0, 0)


#--- wide-metal cases ----------------------------------------------------------
# A wide line along x from 0 to length, and a neighbour of a given width above
# it at the given space, running over its middle for run um.
def line_pair(cell, layer, width, space, run, length=None,
              neighbour_width=0.2):
    length = length or run + 4
    box(cell, layer, 0, 0, length, width)
    start = (length - run) / 2
    box(cell, layer, start, width + space, start + run,
        width + space + neighbour_width)


def wide_case(name, layer, width, space, run, **options):
    cell = layout.create_cell(name)
    line_pair(cell, layer, width, space, run, **options)
    return cell


wide_case("m1_space_021", METAL1, 0.40, 0.21, 3.0)
wide_case("m1_space_023", METAL1, 0.40, 0.23, 3.0)
wide_case("m1_width_030", METAL1, 0.30, 0.21, 3.0)
wide_case("m1_run_100", METAL1, 0.40, 0.21, 1.0)
wide_case("m1_run_110", METAL1, 0.40, 0.21, 1.1)
wide_case("m1_both_wide", METAL1, 0.40, 0.21, 3.0, neighbour_width=0.4)

cell = layout.create_cell("m1_alone")
box(cell, METAL1, 0, 0, 30, 12)

wide_case("m2_space_023", METAL2, 0.45, 0.23, 3.0)
wide_case("m2_space_025", METAL2, 0.45, 0.25, 3.0)
wide_case("m2_width_039", METAL2, 0.39, 0.23, 3.0)
wide_case("m2_run_100", METAL2, 0.45, 0.23, 1.0)

cell = layout.create_cell("m3_to_m5_space_023")
for offset, layer in ((0, METAL3), (10, METAL4), (20, METAL5)):
    trans = db.DCplxTrans(1, 0, False, 0, offset)
    child = layout.create_cell(f"m3_to_m5_{layer[0]}")
    line_pair(child, layer, 0.45, 0.23, 3.0)
    cell.insert(db.DCellInstArray(child.cell_index(), trans))

wide_case("m1_wide_059", METAL1, 10.5, 0.59, 11.0, neighbour_width=0.5)
wide_case("m1_wide_061", METAL1, 10.5, 0.61, 11.0, neighbour_width=0.5)
wide_case("m1_wide_run_100", METAL1, 10.5, 0.59, 10.0, neighbour_width=0.5)
wide_case("m1_wide_width_100", METAL1, 10.0, 0.59, 11.0, neighbour_width=0.5)
wide_case("m4_wide_059", METAL4, 10.5, 0.59, 11.0, neighbour_width=0.5)

wide_case("tm2_space_49", TOPMETAL2, 5.5, 4.9, 55.0, neighbour_width=2.0)
wide_case("tm2_space_51", TOPMETAL2, 5.5, 5.1, 55.0, neighbour_width=2.0)
wide_case("tm2_run_500", TOPMETAL2, 5.5, 4.9, 50.0, neighbour_width=2.0)
wide_case("tm2_width_50", TOPMETAL2, 5.0, 4.9, 55.0, neighbour_width=2.0)


#--- files ---------------------------------------------------------------------
folder = sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases"
os.makedirs(folder, exist_ok=True)
path = os.path.join(folder, "rule_cases.gds")
layout.write(path)

with open(path, "rb") as source:
    data = source.read()
with open(os.path.join(folder, "truncated.gds"), "wb") as target:
    target.write(data[:len(data) // 2])
with open(os.path.join(folder, "text.gds"), "w") as target:
    target.write("this is no stream file\n" * 20)

# a layer table that lacks pSD
with open(os.path.join(folder, "no_psd.lyp"), "w") as target:
    target.write("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n")
    for name, layer in (("Activ.drawing", ACTIV), ("nSD.block", NSD_BLOCK),
                        ("NWell.drawing", NWELL), ("Metal1.drawing", METAL1),
                        ("Metal2.drawing", METAL2), ("Metal3.drawing", METAL3),
                        ("Metal4.drawing", METAL4), ("Metal5.drawing", METAL5),
                        ("TopMetal2.drawing", TOPMETAL2)):
        target.write(f" <properties>\n  <name>{name}</name>\n"
                     f"  <source>{layer[0]}/{layer[1]}</source>\n </properties>\n")
    target.write("</layer-properties>\n")
