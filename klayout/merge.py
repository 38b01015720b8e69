# Writes every cell's GDS into one library file. Each cell's generated
# device cells keep their own contents: a name that two cells share is
# renamed on reading, never merged.
#
#   klayout -zz -rd out=build/gds/ufrez.gds -rd cells="A B" -rd folder=build/gds -r klayout/merge.py

import os
import sys

import pya


# KLayout 0.30 exits 0 on sys.exit("text") and prints nothing, so a guard
# writes its own message and exits 1.
def fail(message):
    sys.stderr.write("merge.py: %s\n" % message)
    sys.exit(1)


names = cells.split()
if not names:
    fail("no cells given")

options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell

library = pya.Layout()
for name in names:
    path = os.path.join(folder, name + ".gds")
    if not os.path.isfile(path):
        fail("no GDS for cell %s (%s)" % (name, path))
    library.read(path, options)
    if library.cell(name) is None:
        fail("%s holds no cell %s" % (path, name))

tops = sorted(cell.name for cell in library.top_cells())
if tops != sorted(names):
    fail("top cells %s are not the cells %s" % (tops, sorted(names)))
library.write(out)
