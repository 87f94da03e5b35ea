# ----------------------------------------------------------------------
# layout_input.py: GDS reading shared by the rule scripts
# ----------------------------------------------------------------------

import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckFailed(Exception):
    pass


# Path and cell from `klayout -b -r script -rd gds=.. -rd cell=..` or
# from the command line of python3
def arguments(scope, usage):
    if "gds" in scope or "cell" in scope:
        return scope.get("gds", ""), scope.get("cell", "")
    if len(sys.argv) != 3:
        raise CheckFailed("usage: %s" % usage)
    return sys.argv[1], sys.argv[2]


def read_cell(path, cell_name):
    if path == "":
        raise CheckFailed("no GDS path given")
    if cell_name == "":
        raise CheckFailed("no top cell given")
    if not os.path.isfile(path):
        raise CheckFailed("no file at %s" % path)

    # KLayout guesses the format from the contents, so a text file can
    # read as some other format without error; the GDS header is checked
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise CheckFailed("%s is not a GDS file (no HEADER record)" % path)

    # The reader prints its warnings on stdout, which must carry the one
    # line of the verdict, so they are sent to stderr
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise CheckFailed("%s is unreadable: %s" % (path, message))
    finally:
        os.dup2(saved, 1)
        os.close(saved)

    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(each.name for each in layout.each_cell())
        raise CheckFailed("%s holds no cell %s (cells: %s)"
                          % (path, cell_name, " ".join(names) or "none"))
    if cell.bbox().empty():
        raise CheckFailed("cell %s holds no shapes" % cell_name)
    return layout, cell


# Merged shapes of one GDS layer/datatype under the cell, flattened
def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def point_text(x, y, dbu):
    return "%.3f,%.3f" % (x * dbu, y * dbu)


def places_text(places, shown=8):
    text = " ".join(places[:shown])
    if len(places) > shown:
        text += " and %d more" % (len(places) - shown)
    return text


def finish(prefix, cell_name, verdict, text):
    print("%s: %s %s %s" % (prefix, cell_name or "-", verdict, text))
    sys.stdout.flush()
    sys.exit(0 if verdict == "PASS" else 1)
