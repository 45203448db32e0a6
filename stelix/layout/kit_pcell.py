# ------------------------------------------------------------------
# kit_pcell.py  Kit PCell to GDS, with its pin boxes
# ------------------------------------------------------------------
#
# Run as: klayout -zz -rd device=npn13G2 -rd nx=4 -rd le=0.9
#                 -rd cell=NAME -rd gds=OUT.gds -rd pins=OUT.tcl -r kit_pcell.py
# cmim takes -rd w= -rd l= and rppd -rd w= -rd l= (um) in place of nx and le.
# KLAYOUT_PATH must point at the kit's klayout folder so that the
# SG13_dev library is registered.

import sys
import pya

KIT_NAMES = {"npn13G2": "npn13G2", "npn13G2l": "npn13G2L", "cmim": "cmim", "rppd": "rppd"}
SIZES = {"npn13G2": ("nx", "le"), "npn13G2l": ("nx", "le"), "cmim": ("w", "l"), "rppd": ("w", "l")}

# Pin text of the npn PCells and the pin layer it sits on
NPN_PINS = {"C": (8, 2), "B": (8, 2), "E": (10, 2)}


def fail(message):
    sys.stderr.write(f"kit_pcell: {message}\n")
    sys.exit(1)


def box_text(box):
    return " ".join(f"{value / 1000:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def shapes_on(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return [shape for shape in cell.shapes(index).each() if not shape.is_text()]


# ==================================================================
# Pins of each device kind
# ==================================================================

def npn_pins(layout, top):
    texts = layout.layer(63, 0)
    found = {}
    for name, (layer, datatype) in NPN_PINS.items():
        labels = [shape.text for shape in top.shapes(texts).each() if shape.is_text() and shape.text.string == name]
        if len(labels) != 1:
            fail(f"{device} has {len(labels)} texts {name}")
        spot = labels[0].trans.disp
        near = [shape.bbox() for shape in shapes_on(layout, top, layer, datatype) if shape.bbox().contains(spot)]
        if len(near) != 1:
            fail(f"{device} pin {name}: {len(near)} pin shapes under its text")
        found[name] = near[0]

    # substrate ring of the PCell (Activ, the largest shape)
    activ = shapes_on(layout, top, 1, 0)
    ring = max((shape.bbox() for shape in activ), key=lambda box: box.area())

    # ring width from the two leftmost x edges of the ring polygon
    edges = sorted({point.x for shape in activ if shape.bbox() == ring
                    for point in shape.polygon.each_point_hull()})
    if len(edges) < 4:
        fail(f"{device}: the substrate ring of the PCell is not where expected")
    lines = [f"ring {{{box_text(ring)}}}", f"ring_width {(edges[1] - edges[0]) / 1000:.3f}"]
    lines += [f"{name} {{{box_text(found[name])}}}" for name in ("C", "B", "E")]
    return lines


# PLUS is the TopMetal1 over the MIM, MINUS the Metal5 plate
def cmim_pins(layout, top):
    lines = []
    for name, layer in (("MIM", 36), ("PLUS", 126), ("MINUS", 67)):
        shapes = shapes_on(layout, top, layer, 0)
        if len(shapes) != 1:
            fail(f"cmim has {len(shapes)} shapes on layer {layer}/0")
        lines.append(f"{name} {{{box_text(shapes[0].bbox())}}}")
    return lines


# A is the lower Metal1 head, B the upper one
def rppd_pins(layout, top):
    heads = sorted((shape.bbox() for shape in shapes_on(layout, top, 8, 2)), key=lambda box: box.bottom)
    if len(heads) != 2:
        fail(f"rppd has {len(heads)} Metal1 pin shapes")
    body = [shape.bbox() for shape in shapes_on(layout, top, 128, 0)]
    if len(body) != 1:
        fail(f"rppd has {len(body)} PolyRes shapes; bent resistors are not drawn")
    return [f"A {{{box_text(heads[0])}}}", f"B {{{box_text(heads[1])}}}", f"body {{{box_text(body[0])}}}"]


def main():
    if "device" not in globals():
        fail("missing -rd device")
    if device not in KIT_NAMES:
        fail(f"unknown device {device}")
    names = SIZES[device] + ("cell", "gds", "pins")
    missing = [name for name in names if name not in globals()]
    if missing:
        fail(f"missing -rd {', '.join(missing)}")
    if pya.Library.library_by_name("SG13_dev") is None:
        fail("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    if device in ("cmim", "rppd"):
        params = {"w": float(w) * 1e-6, "l": float(l) * 1e-6}
        if device == "rppd":
            params["b"] = 0
    else:
        params = {"Nx": int(nx)}
        if device == "npn13G2l":
            params["le"] = f"{float(le)}u"
    pcell = layout.create_cell(KIT_NAMES[device], "SG13_dev", params)
    if pcell is None or pcell.bbox().empty():
        fail(f"the kit drew nothing for {device} {params}")

    top = layout.create_cell(cell)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)

    pins_of = {"cmim": cmim_pins, "rppd": rppd_pins}.get(device, npn_pins)
    lines = pins_of(layout, top)

    layout.write(gds)
    with open(pins, "w") as out:
        out.write(f"# generated by stelix/layout/kit_pcell.py from the kit PCell {KIT_NAMES[device]} {params}\n")
        out.write(f"bbox {{{box_text(top.bbox())}}}\n")
        for line in lines:
            out.write(line + "\n")


main()
