# ------------------------------------------------------------------
# ladder_gds.py  PolyRes bodies and their EXTBlock cover in a GDS
# ------------------------------------------------------------------
#
# Run as: klayout -zz -rd gds=CELL.gds -r ladder_gds.py
# Prints "bodies N" and "uncovered M", M being the bodies that EXTBlock
# (111/0) does not wholly cover.

import sys
import pya

if "gds" not in globals():
    sys.stderr.write("ladder_gds: missing -rd gds\n")
    sys.exit(1)

layout = pya.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    sys.stderr.write(f"ladder_gds: {gds} has {len(tops)} top cells\n")
    sys.exit(1)


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(tops[0].begin_shapes_rec(index))


bodies = region(128, 0).merged()
block = region(111, 0).merged()
print(f"bodies {bodies.count()}")
print(f"uncovered {(bodies - block).merged().count()}")
