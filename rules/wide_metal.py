# ----------------------------------------------------------------------
# wide_metal.py: spacing beside wide metal lines
# ----------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_input import (db, CheckFailed, arguments, read_cell, region,
                          point_text, places_text, finish)

# Rules as the kit's deck names them, with the GDS layer of each metal.
# A line is wide above the width, and a neighbour breaks the rule when it
# lies closer than the space along a run above the run length (all um).
#          name      layer       width   run    space
RULES = [
    ("M1.e",   (8, 0),     0.30,   1.0,   0.22),
    ("M1.f",   (8, 0),    10.00,  10.0,   0.60),
    ("M2.e",   (10, 0),    0.39,   1.0,   0.24),
    ("M2.f",   (10, 0),   10.00,  10.0,   0.60),
    ("M3.e",   (30, 0),    0.39,   1.0,   0.24),
    ("M3.f",   (30, 0),   10.00,  10.0,   0.60),
    ("M4.e",   (50, 0),    0.39,   1.0,   0.24),
    ("M4.f",   (50, 0),   10.00,  10.0,   0.60),
    ("M5.e",   (67, 0),    0.39,   1.0,   0.24),
    ("M5.f",   (67, 0),   10.00,  10.0,   0.60),
    ("TM2.bR", (134, 0),   5.00,  50.0,   5.00),
]

# Metal layers that a tile must hold at least one of
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]


# Parts of the metal wider than the width.  Shrinking by half the width
# removes a line of exactly that width, so only wider lines come back.
def wide_parts(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half)


# Offsets of a polygon's points along an edge and away from it
def projections(polygon, edge):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    along, away = [], []
    for point in polygon.each_point_hull():
        rx = point.x - edge.p1.x
        ry = point.y - edge.p1.y
        along.append((rx * dx + ry * dy) / length)
        away.append(abs(rx * dy - ry * dx) / length)
    return along, away, length


def check_rule(metal, rule, dbu):
    name, layer, width_um, run_um, space_um = rule
    width = int(round(width_um / dbu))
    run = int(round(run_um / dbu))
    space = int(round(space_um / dbu))

    wide = wide_parts(metal, width)
    found = {}
    checked = 0
    for edge in wide.edges().each():
        if edge.length() <= run:
            continue
        checked += 1

        # Metal in a band of the space's depth outside the edge.  A piece
        # that touches the edge is the line's own metal running on (a
        # narrower stub or the rest of the line), not a neighbour.
        band = db.Edges([edge]).extended(0, 0, space, 0, False)
        for piece in (metal & band).each():
            along, away, length = projections(piece, edge)
            gap = min(away)
            if gap <= 0.5:
                continue
            start = max(0.0, min(along))
            end = min(length, max(along))
            if end - start <= run:
                continue

            # The middle of the gap, so that two wide lines facing each
            # other give one place
            middle = (start + end) / 2.0
            ux = (edge.p2.x - edge.p1.x) / length
            uy = (edge.p2.y - edge.p1.y) / length
            x = edge.p1.x + ux * middle - uy * gap / 2.0
            y = edge.p1.y + uy * middle + ux * gap / 2.0
            key = (name, int(round(x)), int(round(y)))
            found[key] = "%s %s space %.3f run %.3f" % (
                name, point_text(x, y, dbu), gap * dbu, (end - start) * dbu)
    return checked, [found[key] for key in sorted(found)]


def measure(layout, cell):
    dbu = layout.dbu
    metals = {layer: region(layout, cell, *layer) for layer in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        return "FAIL", "no shape on any metal layer (%s)" % " ".join(
            "%d/%d" % layer for layer in METALS)

    checked = 0
    places = []
    for rule in RULES:
        count, found = check_rule(metals[rule[1]], rule, dbu)
        checked += count
        places += found

    if places:
        return "FAIL", "%d %s inside the wide-line space: %s" % (
            len(places), "place" if len(places) == 1 else "places",
            places_text(places, shown=6))
    if checked == 0:
        return "PASS", "nothing to measure, no wide line longer than its run"
    return "PASS", "%d wide edges, no neighbour inside the space" % checked


cell_name = ""
try:
    gds_path, cell_name = arguments(globals(), "wide_metal.py GDS CELL")
    layout, cell = read_cell(gds_path, cell_name)
    verdict, text = measure(layout, cell)
except CheckFailed as error:
    verdict, text = "FAIL", str(error)
except Exception as error:
    verdict, text = "FAIL", "the check crashed: %s: %s" % (type(error).__name__, error)
finish("wide_metal", cell_name, verdict, text)
