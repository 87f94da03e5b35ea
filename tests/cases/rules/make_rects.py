# ----------------------------------------------------------------------
# make_rects.py: GDS test cells from a list of rectangles
# ----------------------------------------------------------------------

# Each line of the list is "cell layer datatype x1 y1 x2 y2" in um, and
# every cell is written to its own CELL.gds in the output folder.  With a
# top cell name, TOP.gds holds every cell as well, ten to a row on a
# pitch of 150 um, for one run of the kit's deck.

import os
import sys

import klayout.db as db

if len(sys.argv) not in (3, 4):
    sys.exit("usage: make_rects.py LIST FOLDER [TOP]")
list_path, folder = sys.argv[1:3]
PITCH = 150.0

layouts = {}
with open(list_path) as stream:
    for number, line in enumerate(stream, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 7:
            sys.exit("make_rects: line %d has %d fields, not 7" % (number, len(words)))
        name = words[0]
        layer, datatype = int(words[1]), int(words[2])
        x1, y1, x2, y2 = (float(word) for word in words[3:])

        if name not in layouts:
            layout = db.Layout()
            layout.dbu = 0.001
            layout.create_cell(name)
            layouts[name] = layout
        layout = layouts[name]
        index = layout.layer(layer, datatype)
        layout.cell(name).shapes(index).insert(db.DBox(x1, y1, x2, y2))

for name, layout in layouts.items():
    layout.write(os.path.join(folder, name + ".gds"))

if len(sys.argv) == 4:
    whole = db.Layout()
    whole.dbu = 0.001
    top = whole.create_cell(sys.argv[3])
    for place, (name, layout) in enumerate(layouts.items()):
        target = whole.create_cell(name)
        target.copy_tree(layout.cell(name))
        offset = db.DTrans(PITCH * (place % 10), PITCH * (place // 10))
        top.insert(db.DCellInstArray(target.cell_index(), offset))
    whole.write(os.path.join(folder, sys.argv[3] + ".gds"))
print("make_rects: %d cells written" % len(layouts))
