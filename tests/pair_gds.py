# ------------------------------------------------------------------
# pair_gds.py  Metal4 risers and Metal1 extent of a pair GDS
# ------------------------------------------------------------------
#
# Run as: klayout -zz -rd gds=CELL.gds -r pair_gds.py
# Prints "metal1 X1 Y1 X2 Y2" and one "metal4 X1 Y1 X2 Y2" line for
# each merged Metal4 shape, left to right, in um.

import sys
import pya

METAL1 = (8, 0)
METAL4 = (50, 0)

if "gds" not in globals():
    sys.stderr.write("pair_gds: missing -rd gds\n")
    sys.exit(1)

layout = pya.Layout()
layout.read(gds)
tops = layout.top_cells()
if len(tops) != 1:
    sys.stderr.write(f"pair_gds: {gds} has {len(tops)} top cells\n")
    sys.exit(1)


# find_layer gives None for a layer the GDS does not hold
def region(layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(tops[0].begin_shapes_rec(index)).merged()


def um(box):
    box = box.to_dtype(layout.dbu)
    return f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}"


metal1 = region(METAL1)
if metal1.is_empty():
    sys.stderr.write(f"pair_gds: {gds} holds no Metal1\n")
    sys.exit(1)
print(f"metal1 {um(metal1.bbox())}")
for box in sorted((polygon.bbox() for polygon in region(METAL4).each()), key=lambda box: box.left):
    print(f"metal4 {um(box)}")
