# ----------------------------------------------------------------------
# make_layouts.py: GDS test layouts of cells, shapes and placements
# ----------------------------------------------------------------------

# Each line of the list starts with the layout's name and is one of
#   NAME rect CELL LAYER DATATYPE X1 Y1 X2 Y2
#   NAME text CELL LAYER DATATYPE X Y STRING
#   NAME place PARENT CHILD X Y
# in um.  Every layout is written to NAME.gds in the output folder, with
# its cells made on first use.

import os
import sys

import klayout.db as db

FIELDS = {"rect": 9, "text": 8, "place": 6}

if len(sys.argv) != 3:
    sys.exit("usage: make_layouts.py LIST FOLDER")
list_path, folder = sys.argv[1:3]

layouts = {}


def cell_of(layout, name):
    cell = layout.cell(name)
    return cell if cell is not None else layout.create_cell(name)


with open(list_path) as stream:
    for number, line in enumerate(stream, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2 or FIELDS.get(words[1]) != len(words):
            sys.exit("make_layouts: line %d is not a rect, text or place line: %s"
                     % (number, line.strip()))
        name, kind = words[0], words[1]
        if name not in layouts:
            layouts[name] = db.Layout()
            layouts[name].dbu = 0.001
        layout = layouts[name]

        if kind == "rect":
            index = layout.layer(int(words[3]), int(words[4]))
            box = db.DBox(*(float(word) for word in words[5:9]))
            cell_of(layout, words[2]).shapes(index).insert(box)
        elif kind == "text":
            index = layout.layer(int(words[3]), int(words[4]))
            where = db.DTrans(float(words[5]), float(words[6]))
            cell_of(layout, words[2]).shapes(index).insert(db.DText(words[7], where))
        else:
            parent = cell_of(layout, words[2])
            child = cell_of(layout, words[3])
            where = db.DTrans(float(words[4]), float(words[5]))
            parent.insert(db.DCellInstArray(child.cell_index(), where))

for name, layout in layouts.items():
    layout.write(os.path.join(folder, name + ".gds"))
print("make_layouts: %d layouts written" % len(layouts))
