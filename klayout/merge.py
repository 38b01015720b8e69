# Writes every cell's GDS into one library file. Each cell's generated
# device cells keep their own contents: a name that two cells share is
# renamed on reading, never merged.
#
#   klayout -zz -rd out=build/gds/ufrez.gds -rd cells="A B" -rd folder=build/gds -r klayout/merge.py

import os
import sys

import pya

names = cells.split()
if not names:
    sys.exit("merge.py: no cells given")

options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell

library = pya.Layout()
for name in names:
    path = os.path.join(folder, name + ".gds")
    if not os.path.isfile(path):
        sys.exit("merge.py: no GDS for cell %s (%s)" % (name, path))
    library.read(path, options)
    if library.cell(name) is None:
        sys.exit("merge.py: %s holds no cell %s" % (path, name))

tops = sorted(cell.name for cell in library.top_cells())
if tops != sorted(names):
    sys.exit("merge.py: top cells %s are not the cells %s" % (tops, sorted(names)))
library.write(out)
