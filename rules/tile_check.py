# ----------------------------------------------------------------------
# tile_check.py: array edges, common centroids and guard rings
# ----------------------------------------------------------------------

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_input import (db, CheckFailed, arguments, read_cell, region,
                          point_text, places_text, finish)

# GDS layers (layer, datatype)
ACTIV   = (1, 0)
GATPOLY = (5, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
MIM     = (36, 0)

# Conductors from Metal1 up, each via joining the layers either side
CONDUCTORS = [
    ("Metal1",    (8, 0)),
    ("Via1",      (19, 0)),
    ("Metal2",    (10, 0)),
    ("Via2",      (29, 0)),
    ("Metal3",    (30, 0)),
    ("Via3",      (49, 0)),
    ("Metal4",    (50, 0)),
    ("Via4",      (66, 0)),
    ("Metal5",    (67, 0)),
    ("TopVia1",   (125, 0)),
    ("TopMetal1", (126, 0)),
]

# Label datatypes that name the nets of each metal
TEXT_DATATYPES = (0, 2, 25)

# Group centroids of one array may lie this far apart (the kit's grid)
TOLERANCE_UM = 0.005

UNIT_FAMILY = re.compile(r"^gs_(nmos|pmos)_\w+$|^gs_cmim$")
DUMMY       = "_dummy"


# ======================================================================
# Leaf units
# ======================================================================

def family_of(name):
    base = name[:-len(DUMMY)] if name.endswith(DUMMY) else name
    if UNIT_FAMILY.match(base):
        return base, name.endswith(DUMMY)
    return None, False


# Probe point in the leaf's own coordinates: the foot of the rightmost
# Metal1 stub, where a stub is a Metal1 shape reaching the leaf's lowest
# y.  The foot is taken from a thin slice, so that an L-shaped stub still
# gives a point inside its metal.
def stub_foot(layout, leaf):
    bottom = leaf.bbox().bottom
    metal = region(layout, leaf, *CONDUCTORS[0][1])
    slice_box = db.Box(leaf.bbox().left, bottom, leaf.bbox().right, bottom + 2)
    feet = [piece.bbox() for piece in (metal & db.Region(slice_box)).each()]
    if not feet:
        return None
    foot = max(feet, key=lambda box: (box.center().x, box.right))
    return db.Point(foot.center().x, bottom + 1)


class Unit:
    def __init__(self, cell, family, dummy, trans):
        self.cell = cell
        self.family = family
        self.dummy = dummy
        self.trans = trans
        self.box = cell.bbox().transformed(trans)
        self.y = trans.disp.y
        self.x = trans.disp.x

    def center(self):
        return (self.box.left + self.box.right) / 2.0, (self.box.bottom + self.box.top) / 2.0


def collect_units(layout, top):
    units = []
    walk = db.RecursiveInstanceIterator(layout, top)
    while not walk.at_end():
        child = walk.inst_cell()
        family, dummy = family_of(child.name)
        if family is not None:
            units.append(Unit(child, family, dummy, walk.trans() * walk.inst_trans()))
        walk.next()
    return units


# ======================================================================
# Rows and arrays
# ======================================================================

class Row:
    def __init__(self, family, y, members):
        self.family = family
        self.y = y
        self.members = sorted(members, key=lambda unit: (unit.box.left, unit.x))
        self.units = [unit for unit in self.members if not unit.dummy]
        self.left = min(unit.box.left for unit in self.members)
        self.right = max(unit.box.right for unit in self.members)


def build_rows(units):
    grouped = {}
    for unit in units:
        grouped.setdefault((unit.family, unit.y), []).append(unit)
    rows = [Row(family, y, members) for (family, y), members in grouped.items()]
    return sorted(rows, key=lambda row: (row.y, row.family))


# The row of the same family next above (step 1) or below (step -1),
# with the row of another family that stands between, if any
def neighbour(rows, row, step):
    ordered = rows if step > 0 else list(reversed(rows))
    seen = False
    blocker = None
    for other in ordered:
        if other is row:
            seen = True
            continue
        if not seen or other.y == row.y:
            continue
        if other.family == row.family:
            return other, blocker
        if blocker is None:
            blocker = other
    return None, blocker


# Runs of adjacent rows of one family that hold units; a run of two or
# more units is an array
def find_arrays(rows):
    arrays = []
    taken = set()
    for row in rows:
        if id(row) in taken or not row.units:
            continue
        run = [row]
        while True:
            above, blocker = neighbour(rows, run[-1], 1)
            if above is None or blocker is not None or not above.units:
                break
            run.append(above)
        for member in run:
            taken.add(id(member))
        if sum(len(member.units) for member in run) >= 2:
            arrays.append(run)
    return arrays


def array_name(run, dbu):
    return "%s array at y %.3f..%.3f" % (run[0].family, run[0].y * dbu, run[-1].y * dbu)


def check_edges(rows, run, dbu):
    problems = []
    name = array_name(run, dbu)
    left = min(row.left for row in run)
    right = max(row.right for row in run)

    for step, side in ((1, "above"), (-1, "below")):
        end = run[-1] if step > 0 else run[0]
        other, blocker = neighbour(rows, end, step)
        if blocker is not None:
            problems.append("%s has no dummy row directly %s (next row is %s at y %.3f)"
                            % (name, side, blocker.family, blocker.y * dbu))
        elif other is None:
            problems.append("%s has no dummy row %s" % (name, side))
        elif other.left > left or other.right < right:
            problems.append("%s: dummy row %s spans x %.3f..%.3f, short of %.3f..%.3f"
                            % (name, side, other.left * dbu, other.right * dbu,
                               left * dbu, right * dbu))

    for row in run:
        for unit, side in ((row.members[0], "left"), (row.members[-1], "right")):
            if not unit.dummy:
                problems.append("%s: row at y %.3f has no dummy at its %s end (%s at %s)"
                                % (name, row.y * dbu, side, unit.cell.name,
                                   point_text(unit.x, unit.y, dbu)))
    return problems


# ======================================================================
# Nets of the units
# ======================================================================

# Flat extraction, so that a probed net is always the tile's own net and
# its shapes are in the tile's coordinates.  A deep extractor returns the
# leaf's net for a stub that connects to nothing above the leaf.
class Nets:
    def __init__(self, layout, top):
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.layers = []
        for name, (number, datatype) in CONDUCTORS:
            shapes = region(layout, top, number, datatype)
            self.extractor.register(shapes, name)
            self.layers.append(shapes)
        for position, layer in enumerate(self.layers):
            self.extractor.connect(layer)
            if position > 0:
                self.extractor.connect(self.layers[position - 1], layer)

        # Labels on the metals name their nets
        self.texts = []
        for position in range(0, len(CONDUCTORS), 2):
            number = CONDUCTORS[position][1][0]
            for datatype in TEXT_DATATYPES:
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                labels = db.Texts(top.begin_shapes_rec(index))
                self.extractor.register(labels, "text_%d_%d" % (number, datatype))
                self.extractor.connect(self.layers[position], labels)
                self.texts.append(labels)
        self.extractor.extract_netlist()
        self.extent = {}

    def probe(self, point):
        return self.extractor.probe_net(self.layers[0], point)

    def box_of(self, net):
        key = net.cluster_id
        if key not in self.extent:
            box = db.Box()
            for layer in self.layers:
                box += self.extractor.shapes_of_net(net, layer, True).bbox()
            self.extent[key] = box
        return self.extent[key]


# Each unit of the array by the net of its rightmost stub; a unit whose
# net cannot be found, or whose net stays inside the unit, is an error
def unit_nets(layout, nets, run, feet, dbu):
    groups = {}
    problems = []
    name = array_name(run, dbu)
    for row in run:
        for unit in row.units:
            place = point_text(unit.x, unit.y, dbu)
            index = unit.cell.cell_index()
            if index not in feet:
                feet[index] = stub_foot(layout, unit.cell)
            foot = feet[index]
            if foot is None:
                problems.append("%s: %s at %s has no Metal1 stub at its lowest y"
                                % (name, unit.cell.name, place))
                continue
            net = nets.probe(unit.trans * foot)
            if net is None:
                problems.append("%s: no net found at the stub of %s at %s"
                                % (name, unit.cell.name, place))
                continue
            extent = nets.box_of(net)
            if extent.empty() or (unit.box + extent) == unit.box:
                problems.append("%s: the stub of %s at %s joins no wiring outside the unit"
                                % (name, unit.cell.name, place))
                continue
            group = groups.setdefault(net.cluster_id, {"net": net, "units": []})
            group["units"].append(unit)
    return groups, problems


def centroid(units):
    xs = [unit.center()[0] for unit in units]
    ys = [unit.center()[1] for unit in units]
    return sum(xs) / len(xs), sum(ys) / len(ys)


# Worst pair of group centroids as (distance, dx, dy, first, second),
# in database units
def worst_pair(groups):
    labelled = []
    for number, group in enumerate(sorted(groups.values(),
                                          key=lambda each: min((unit.y, unit.x) for unit in each["units"]))):
        label = group["net"].expanded_name() if group["net"].name else "net %d" % (number + 1)
        labelled.append((label, group["units"], centroid(group["units"])))
    worst = (0.0, 0.0, 0.0, None, None)
    for first in range(len(labelled)):
        for second in range(first + 1, len(labelled)):
            one, other = labelled[first], labelled[second]
            dx = other[2][0] - one[2][0]
            dy = other[2][1] - one[2][1]
            distance = math.hypot(dx, dy)
            if distance > worst[0]:
                worst = (distance, dx, dy, one, other)
    return worst


# ======================================================================
# Guard ring
# ======================================================================

def devices(layout, cell):
    activ = region(layout, cell, *ACTIV)
    gates = activ.interacting(region(layout, cell, *GATPOLY))
    return (gates + region(layout, cell, *MIM)).merged()


# The holes of each closed ring, one region a ring.  A tie strip that
# crosses the ring splits its inside into several holes, and every one
# of them counts as inside the ring.
def holes_of(rings):
    found = []
    for polygon in rings.each():
        if polygon.holes() == 0:
            continue
        inside = db.Region()
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
        found.append(inside)
    return found


def check_ring(layout, cell, targets, dbu):
    activ = region(layout, cell, *ACTIV)
    psd = region(layout, cell, *PSD)
    nwell = region(layout, cell, *NWELL)
    kinds = [("substrate", ((activ & psd) - nwell).merged()),
             ("well", ((activ - psd) & nwell).merged())]

    if targets.is_empty():
        return None, "no device (Activ under GatPoly, or MIM) for the ring to enclose"
    count = targets.count()
    best = None
    for kind, ties in kinds:
        for hole in holes_of(ties):
            outside = targets.not_inside(hole)
            if outside.is_empty():
                return "closed %s ring around %d %s" % (kind, count, "device" if count == 1 else "devices"), None
            if best is None or outside.count() < best.count():
                best = outside
    if best is None:
        return None, "no closed ring of tie active (substrate or well)"
    places = [point_text(box.center().x, box.center().y, dbu)
              for box in (piece.bbox() for piece in best.each())]
    return None, ("no closed tie ring encloses every device, %d outside the best one at %s"
                  % (len(places), places_text(places)))


# ======================================================================
# Check
# ======================================================================

def measure(layout, cell):
    dbu = layout.dbu
    problems = []

    units = collect_units(layout, cell)
    targets = devices(layout, cell)
    covered = db.Region()
    for unit in units:
        covered.insert(unit.box)
    loose = targets.not_inside(covered.merged())
    if not loose.is_empty():
        places = [point_text(box.center().x, box.center().y, dbu)
                  for box in (piece.bbox() for piece in loose.each())]
        problems.append("%d %s outside the leaf units (gs_nmos_*, gs_pmos_*, gs_cmim): %s"
                        % (len(places), "device" if len(places) == 1 else "devices",
                           places_text(places)))
    if not units:
        problems.append("no leaf unit (gs_nmos_*, gs_pmos_*, gs_cmim) in the tile")

    # Edges and centroids of every array
    rows = build_rows(units)
    arrays = find_arrays(rows)
    nets = Nets(layout, cell) if arrays else None
    feet = {}
    worst_um = 0.0
    limit = TOLERANCE_UM / dbu
    for run in arrays:
        problems += check_edges(rows, run, dbu)
        groups, unresolved = unit_nets(layout, nets, run, feet, dbu)
        problems += unresolved
        if unresolved:
            continue
        distance, dx, dy, one, other = worst_pair(groups)
        worst_um = max(worst_um, distance * dbu)
        if distance > limit + 1e-6:
            problems.append("%s: centroids of %s (%d units) and %s (%d units) lie %.4f um apart"
                            " (offset %.4f,%.4f um, tolerance %.3f um)"
                            % (array_name(run, dbu), one[0], len(one[1]), other[0],
                               len(other[1]), distance * dbu, dx * dbu, dy * dbu, TOLERANCE_UM))

    # Guard ring of a ringed tile
    if cell.name.endswith("_ring"):
        ring, trouble = check_ring(layout, cell, targets, dbu)
        if trouble:
            problems.append(trouble)
    else:
        ring = "no ring expected"

    if problems:
        return "FAIL", "; ".join(problems)
    return "PASS", "%d %s, centroids within %.3f um, %s" % (
        len(arrays), "array" if len(arrays) == 1 else "arrays", worst_um, ring)


cell_name = ""
try:
    gds_path, cell_name = arguments(globals(), "tile_check.py GDS CELL")
    layout, cell = read_cell(gds_path, cell_name)
    verdict, text = measure(layout, cell)
except CheckFailed as error:
    verdict, text = "FAIL", str(error)
except Exception as error:
    verdict, text = "FAIL", "the check crashed: %s: %s" % (type(error).__name__, error)
finish("tile_check", cell_name, verdict, text)
