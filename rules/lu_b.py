# ----------------------------------------------------------------------
# lu_b.py: LU.b, N+ active within reach of a substrate tie
# ----------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_input import (db, CheckFailed, arguments, read_cell, region,
                          point_text, places_text, finish)

# GDS layers (layer, datatype)
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LIMIT_UM    = 20.0
DISC_POINTS = 1024


# A disc inside the circle of the radius (points truncated towards the
# centre), so that the reach it gives is never longer than the true one
def disc(radius):
    points = []
    for step in range(DISC_POINTS):
        angle = 2.0 * math.pi * step / DISC_POINTS
        points.append(db.Point(int(radius * math.cos(angle)),
                               int(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    if radius <= 0:
        return nplus.dup()
    reach = ties.minkowski_sum(disc(radius))
    return nplus - reach


def measure(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, *ACTIV)
    outside_well = (region(layout, cell, *NWELL) + region(layout, cell, *PWELL_BLOCK)).merged()
    p_implant = region(layout, cell, *PSD)

    nplus = activ - p_implant - region(layout, cell, *NSD_BLOCK) - outside_well
    ties = (activ & p_implant) - outside_well

    if nplus.is_empty():
        return "PASS", "nothing to measure, no N+ active outside N-well"

    if ties.is_empty():
        places = [point_text(box.center().x, box.center().y, dbu)
                  for box in (piece.bbox() for piece in nplus.each())]
        return "FAIL", ("no substrate tie (pSD active outside N-well) for the N+ active at %s"
                        % places_text(places))

    limit = int(round(LIMIT_UM / dbu))
    far = beyond(nplus, ties, limit)

    # Least reach that covers every N+ active, by bisection to one
    # database unit
    if far.is_empty():
        low, high = 0, limit
    else:
        span = (nplus.bbox() + ties.bbox())
        low, high = limit, int(math.ceil(1.01 * math.hypot(span.width(), span.height()))) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = "%.3f um" % (high * dbu)

    if far.is_empty():
        return "PASS", "worst %s" % worst
    places = [point_text(box.center().x, box.center().y, dbu)
              for box in (piece.bbox() for piece in far.each())]
    return "FAIL", ("%d %s past %g um (worst %s): %s"
                    % (len(places), "place" if len(places) == 1 else "places",
                       LIMIT_UM, worst, places_text(places)))


cell_name = ""
try:
    gds_path, cell_name = arguments(globals(), "lu_b.py GDS CELL")
    layout, cell = read_cell(gds_path, cell_name)
    verdict, text = measure(layout, cell)
except CheckFailed as error:
    verdict, text = "FAIL", str(error)
except Exception as error:
    verdict, text = "FAIL", "the check crashed: %s: %s" % (type(error).__name__, error)
finish("lu_b", cell_name, verdict, text)
