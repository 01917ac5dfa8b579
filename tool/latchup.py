# Latch-up measure of rule LU.b

import math
import os
import sys

# Load the shared module from beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_script import Script, db
from gds_script import ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB

# Under klayout -b the options arrive as -rd name=value, which are global strings.
GIVEN = {name: value for name, value in globals().items()
         if isinstance(value, str) and not name.startswith("_")}

OPTIONS = ("gds", "limit")

# LU.b of the kit (um)
LIMIT = 20.0

# Corners of the disk that grows the ties. The sag of the inscribed polygon is
# 7.5e-5 of the radius, 1.5 nm at 20 um.
DISK_POINTS = 256


SCRIPT = Script("latchup", "latchup check", OPTIONS, GIVEN)
stop = SCRIPT.stop


def options():
    given = SCRIPT.options()
    try:
        given["limit"] = float(given.get("limit", LIMIT))
    except ValueError:
        stop("limit %s is not a number" % given["limit"])
    if not given["limit"] > 0:
        stop("limit %g is not positive" % given["limit"])
    return given


read_layout = SCRIPT.read_layout


# Derive the N+ areas and ties as the kit's DRC deck does
def derive(layout):
    top = layout.top_cell()

    def drawn(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    activ = drawn(ACTIV)
    digisub = drawn(DIGISUB)
    seam = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(top.bbox()) - drawn(PWELL_BLOCK) - drawn(NWELL) - seam
    nplus = ((activ - drawn(PSD) - drawn(NSD_BLOCK)) & pwell).merged()
    ties = ((activ & drawn(PSD)) & pwell).merged()
    return nplus, ties


# Grow the ties by a radius in database units
def cover(ties, radius):
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])
    grown = ties.dup()
    for edge in ties.edges().each():
        length = edge.length()
        normal_x = -edge.dy() * radius / length
        normal_y = edge.dx() * radius / length
        grown.insert(db.Polygon([db.Point(round(point.x + side * normal_x), round(point.y + side * normal_y))
                                 for point, side in ((edge.p1, 1), (edge.p2, 1), (edge.p2, -1), (edge.p1, -1))]))
        grown.insert(disk.moved(edge.p1.x, edge.p1.y))
    return grown.merged()


# Find the nearest point of the tie edges, in database units
def nearest(point, edges):
    best = None
    for edge in edges:
        dx, dy = edge.dx(), edge.dy()
        share = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / float(dx * dx + dy * dy)
        share = min(1.0, max(0.0, share))
        x, y = edge.p1.x + share * dx, edge.p1.y + share * dy
        distance = math.hypot(point.x - x, point.y - y)
        if best is None or distance < best[0]:
            best = (distance, (x, y))
    return best


# Find the point of an area farthest from every tie. The remainder of the area
# outside the grown ties shrinks onto that point as the radius is searched, and
# its corners and centre are then measured exactly.
def farthest(area, ties, edges):
    box = area.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 2
    remainder = area - ties
    while high - low > 1:
        middle = (low + high) // 2
        rest = area - cover(ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, remainder = middle, rest
    points = [edge.p1 for polygon in list(remainder.each()) + list(area.each()) for edge in polygon.each_edge()]
    points += [polygon.bbox().center() for polygon in remainder.each() if polygon.inside(polygon.bbox().center())]
    best = None
    for point in points:
        distance, tie = nearest(point, edges)
        if best is None or distance > best[0]:
            best = (distance, point, tie)
    return best


def main():
    given = options()
    limit = given["limit"]
    layout = read_layout(given["gds"])
    dbu = layout.dbu
    nplus, ties = derive(layout)
    print("%d N+ areas outside an n-well, %d substrate ties" % (nplus.count(), ties.count()))
    if nplus.is_empty():
        stop("no N+ area outside an n-well in %s" % given["gds"])
    if ties.is_empty():
        stop("no substrate tie (Activ with pSD outside an n-well) in %s" % given["gds"])
    edges = list(ties.edges().each())

    # Measure each N+ area
    worst = None
    failures = []
    for index, polygon in enumerate(nplus.each()):
        distance, point, tie = farthest(db.Region(polygon), ties, edges)
        box = polygon.bbox()
        place = "(%.3f, %.3f)" % (point.x * dbu, point.y * dbu)
        print("  N+ area %d, box (%.3f, %.3f) to (%.3f, %.3f) um: largest distance %.3f um at %s um, to the tie at (%.3f, %.3f) um"
              % (index + 1, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu,
                 distance * dbu, place, tie[0] * dbu, tie[1] * dbu))
        if worst is None or distance > worst[0]:
            worst = (distance, place)
        if distance * dbu > limit:
            failures.append("LU.b: N+ area %d has a point at %s um %.3f um from the nearest tie, over %g um"
                            % (index + 1, place, distance * dbu, limit))

    # Report the worst point
    print("largest distance %.3f um at %s um, limit %g um" % (worst[0] * dbu, worst[1], limit))
    print("%d of %d N+ areas over the limit" % (len(failures), nplus.count()))
    for failure in failures:
        print("FAIL " + failure)
    print("latchup check %s" % ("FAIL" if failures else "PASS"))
    sys.exit(1 if failures else 0)


main()
