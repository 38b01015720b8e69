# Magic writes its rppd cells without EXTBlock (111/0), and the kit's deck
# then sees no resistor. We add it over each resistor cell's pSD and
# SalBlock, the same shape the kit's own rppd PCell draws.
#
#   klayout -zz -rd src=IN.gds -rd dst=OUT.gds -r klayout/extblock.py

import sys

import pya


# KLayout 0.30 exits 0 on sys.exit("text") and prints nothing, so a guard
# writes its own message and exits 1.
def fail(message):
    sys.stderr.write("extblock.py: %s\n" % message)
    sys.exit(1)


POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(src)

polyres = layout.find_layer(*POLYRES)
psd = layout.find_layer(*PSD)
salblock = layout.find_layer(*SALBLOCK)
extblock = layout.layer(*EXTBLOCK)

for cell in layout.each_cell():
    if polyres is None or cell.shapes(polyres).is_empty():
        continue
    if psd is None or salblock is None:
        fail("%s has PolyRes but no pSD or SalBlock" % cell.name)
    region = pya.Region(cell.shapes(psd)) + pya.Region(cell.shapes(salblock))
    if region.is_empty():
        fail("resistor cell %s has no pSD or SalBlock" % cell.name)
    cell.shapes(extblock).insert(region.merged())

layout.write(dst)
