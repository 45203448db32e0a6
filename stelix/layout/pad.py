# ------------------------------------------------------------------
# pad.py  TopMetal2 pad body with its passivation opening
# ------------------------------------------------------------------
#
# Run as: klayout -zz -rd size=80 -rd enclosure=2.1 -rd cell=NAME
#                 -rd gds=OUT.gds -r pad.py
# Sizes are in um on the 5 nm grid. The pad's lower-left corner is
# the origin.

import sys

import pya

# GDS layers of the kit
TOPMETAL2 = (134, 0)
PASSIV = (9, 0)
DFPAD = (41, 0)

GRID = 5


def fail(message):
    sys.stderr.write(f"pad: {message}\n")
    sys.exit(1)


def nm(text):
    value = round(float(text) * 1000.0)
    if value % GRID:
        fail(f"{text} um is off the {GRID} nm grid")
    return value


def main():
    names = ("size", "enclosure", "cell", "gds")
    missing = [name for name in names if name not in globals()]
    if missing:
        fail(f"missing -rd {', '.join(missing)}")
    side, inset = nm(size), nm(enclosure)
    if side <= 2 * inset:
        fail(f"size {size} um leaves no opening inside an enclosure of {enclosure} um")

    layout = pya.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(cell)

    def put(layer, box):
        top_cell.shapes(layout.layer(*layer)).insert(box)

    # Magic's own glass layer writes dfpad only over the opening, which
    # leaves the TopMetal2 rim outside dfpad and breaks Pad.fR_TM2. The
    # kit's bondpad PCell marks the whole TopMetal2 square instead.
    pad = pya.Box(0, 0, side, side)
    put(TOPMETAL2, pad)
    put(DFPAD, pad)
    put(PASSIV, pad.enlarged(-inset, -inset))

    # No fill exclusion is drawn. Magic reads the nofill layers as
    # obstruction types, which take the pad's fringe out of its
    # extraction.
    layout.write(gds)


main()
