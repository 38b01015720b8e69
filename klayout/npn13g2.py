# Writes the kit's npn13G2 PCell (library SG13_dev) for each Nx into one flat
# GDS a device, with a Tcl dict of its Metal1 terminals beside it.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd out=build/devices -rd nx="1 2 3 4" -r klayout/npn13g2.py

import os
import sys

import pya


# KLayout 0.30 exits 0 on sys.exit("text") and prints nothing, so a guard
# writes its own message and exits 1.
def fail(message):
    sys.stderr.write("npn13g2.py: %s\n" % message)
    sys.exit(1)


DBU_UM = 0.001


def um(value):
    return "%.3f" % (value * DBU_UM)


def box_text(box):
    return "{%s %s %s %s}" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


def write_device(folder, nx):
    name = "npn13G2_Nx%d" % nx
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if pcell is None:
        fail("no PCell npn13G2 in library SG13_dev (KLAYOUT_PATH must hold the kit's libs.tech/klayout)")
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)

    # terminals from the PCell's own labels
    metal1 = pya.Region(top.shapes(layout.layer(8, 0))).merged()
    labels = {}
    for shape in top.shapes(layout.layer(63, 0)).each():
        if shape.is_text() and shape.text.string in ("C", "B", "E"):
            labels[shape.text.string] = shape.text.trans.disp
    if sorted(labels) != ["B", "C", "E"]:
        fail("%s lacks a C, B or E label" % name)

    pins = {"C": [], "B": [], "E": []}
    for polygon in metal1.each():
        box = polygon.bbox()
        if box.contains(labels["C"]):
            pins["C"].append(box)
        elif box.contains(labels["B"]):
            pins["B"].append(box)
        else:
            pins["E"].append(box)
    if len(pins["C"]) != 1 or len(pins["B"]) != 1 or len(pins["E"]) != nx:
        fail("%s has %d collector, %d base and %d emitter pads"
                 % (name, len(pins["C"]), len(pins["B"]), len(pins["E"])))

    # the PCell joins the emitters on Metal2 itself, with its own via1 cuts
    metal2 = pya.Region(top.shapes(layout.layer(10, 0))).merged()
    if metal2.count() != 1:
        fail("%s has %d Metal2 shapes, not one emitter strap" % (name, metal2.count()))

    layout.write(os.path.join(folder, name + ".gds"))
    with open(os.path.join(folder, name + ".pins"), "w") as out:
        out.write("# written by klayout/npn13g2.py from the kit's PCell npn13G2, Nx = %d\n" % nx)
        out.write("bbox %s\n" % box_text(top.bbox()))
        for terminal in ("C", "B", "E"):
            boxes = sorted(pins[terminal], key=lambda box: box.left)
            out.write("%s {%s}\n" % (terminal, " ".join(box_text(box) for box in boxes)))
        out.write("E2 %s\n" % box_text(metal2.bbox()))


folder = globals().get("out", "build/devices")
counts = [int(word) for word in globals().get("nx", "1 2 3 4").split()]
os.makedirs(folder, exist_ok=True)
for count in counts:
    write_device(folder, count)
