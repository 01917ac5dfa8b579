# Wide-line spacing measure

import os
import sys

# Load the shared module from beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_script import Script, db

# Under klayout -b the options arrive as -rd name=value, which are global strings.
GIVEN = {name: value for name, value in globals().items()
         if isinstance(value, str) and not name.startswith("_")}

OPTIONS = ("gds",)

# GDS layers of the kit
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal1": (126, 0), "topmetal2": (134, 0)}

# Rules as name, layer, width, run and space (um); a line must be wider and run longer
RULES = [("M1.e", "metal1", 0.3, 1.0, 0.22), ("M1.f", "metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    RULES += [("M%d.e" % number, "metal%d" % number, 0.39, 1.0, 0.24),
              ("M%d.f" % number, "metal%d" % number, 10.0, 10.0, 0.6)]
RULES.append(("TM2.bR", "topmetal2", 5.0, 50.0, 5.0))

# Reach of the least-space search beyond each rule's space (um)
REACH = 1.0
PLACES = 20


SCRIPT = Script("wide_metal", "wide metal check", OPTIONS, GIVEN)
stop = SCRIPT.stop


read_layout = SCRIPT.read_layout


def metal_regions(layout):
    top = layout.top_cell()
    regions = {}
    for name, (number, datatype) in METALS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
        print("%s %d/%d: %d polygons" % (name, number, datatype, regions[name].count()))
    if all(region.is_empty() for region in regions.values()):
        stop("no metal in %s" % layout.top_cell().name)
    return regions


def place(layout, box):
    center = box.center()
    return "(%.3f, %.3f) um" % (center.x * layout.dbu, center.y * layout.dbu)


# Measure one rule, returning its violations
def measure(layout, metal, rule):
    name, layer, width, run, space = rule
    dbu = layout.dbu
    title = "%s %s (wider than %g um, run over %g um, space %g um)" % (layer, name, width, run, space)

    # Keep the parts wider than the bound, where a line of exactly that width shrinks to nothing
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        print("%s: no wide line" % title)
        return []
    wide_edges = wide.edges()

    # Find facing edges within reach, then keep those that run along a wide part past the bound.
    # A separation check of the metal against its own wide parts would miss two wide lines,
    # because each wide edge is shielded by the metal edge on top of it.
    reach = space + REACH
    least_run = int(round(run / dbu)) + 1
    found = []
    for pair in metal.space_check(int(round(reach / dbu)), False, db.Region.Projection,
                                  None, least_run, None).each():
        sections = db.Edges([pair.first, pair.second]) & wide_edges
        longest = max([section.length() for section in sections.each()] + [0])
        if longest >= least_run:
            found.append((pair.distance(), pair.bbox().left, pair.bbox().bottom, pair, longest))
    found.sort(key=lambda item: item[:3])

    if not found:
        print("%s: %d wide parts, no space under %g um over such a run" % (title, wide.count(), reach))
        return []
    least = found[0][3]
    print("%s: %d wide parts, least space %.3f um at %s"
          % (title, wide.count(), least.distance() * dbu, place(layout, least.bbox())))

    # List the violations
    violations = []
    bound = int(round(space / dbu))
    for distance, _, _, pair, longest in found:
        if distance < bound:
            violations.append("%s %s: space %.3f um under %g um over a run of %.3f um at %s"
                              % (layer, name, distance * dbu, space, longest * dbu,
                                 place(layout, pair.bbox())))
    for text in violations[:PLACES]:
        print("  violation " + text)
    if len(violations) > PLACES:
        print("  and %d more violations" % (len(violations) - PLACES))
    return violations


def main():
    given = SCRIPT.options()
    layout = read_layout(given["gds"])
    regions = metal_regions(layout)
    violations = []
    for rule in RULES:
        violations += measure(layout, regions[rule[1]], rule)
    print("topmetal1: no wide-line rule")
    counts = {}
    for text in violations:
        rule = text.split(":")[0]
        counts[rule] = counts.get(rule, 0) + 1
    for rule, count in counts.items():
        print("FAIL %s: %d violations" % (rule, count))
    print("wide metal check %s" % ("FAIL" if violations else "PASS"))
    sys.exit(1 if violations else 0)


main()
