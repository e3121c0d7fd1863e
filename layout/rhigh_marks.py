#-------------------------------------------------------------------------------
# rhigh_marks.py  adds the rhigh marker layers that Magic leaves out
#-------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/rhigh_marks.py -rd files="a.gds b.gds"
# Magic writes the kit's rhigh without nSD (7/0) and EXTBlock (111/0), and
# drops its pSD (14/0) inside a larger hierarchy, so the resistor would
# extract as plain poly. All three cover its poly by 0.18 um.

import pya

GATPOLY  = (5, 0)
BODY     = (52, 0)
PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
BLOAT_UM = 0.18

for path in files.split():
    layout = pya.Layout()
    layout.read(path)
    poly = [layout.layer(*GATPOLY), layout.layer(*BODY)]
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        region = pya.Region()
        for layer in poly:
            region += pya.Region(cell.begin_shapes_rec(layer))
        region.merge()
        region = region.sized(int(round(BLOAT_UM / layout.dbu)))
        for marker in (PSD, NSD, EXTBLOCK):
            cell.shapes(layout.layer(*marker)).insert(region)
    layout.write(path)
