# Layouts for the wide-line spacing tests

import os
import sys

# Load the shared options and the database module from beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from case_options import case_options, db

# Under klayout -b the options arrive as -rd name=value, which are global strings.
GIVEN = {name: value for name, value in globals().items()
         if isinstance(value, str) and not name.startswith("_")}

ACTIV = (1, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

# Width of the narrow neighbour, at least the kit's least width (M1.a, Mn.a, TM2.a, um)
NEIGHBOUR = {"metal1": 0.2, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2,
             "topmetal2": 2.0}

# Overhang of the wide line past each end of the run (um)
OVERHANG = 1.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cases")

    def box(self, spec, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(path)


# Draw a wide line and a narrow neighbour above it over the run
def pair(drawing, layer, width, run, space, x=0.0):
    spec = METALS[layer]
    drawing.box(spec, x - OVERHANG, -width, x + run + OVERHANG, 0.0)
    drawing.box(spec, x, space, x + run, space + NEIGHBOUR[layer])


# Draw a narrow metal3 line, wide over its first part, with a narrow neighbour along it
def partly(drawing, wide_length, space):
    spec = METALS["metal3"]
    drawing.box(spec, 0.0, -0.2, 4.0, 0.0)
    drawing.box(spec, 0.0, -0.4, wide_length, -0.2)
    drawing.box(spec, 0.0, space, 4.0, space + 0.2)


# Draw three wide metal3 lines with the given spaces from the bottom up
def stack(drawing, spaces):
    bottom = 0.0
    for space in [0.0] + spaces:
        bottom += space
        drawing.box(METALS["metal3"], 0.0, bottom, 3.0, bottom + 0.4)
        bottom += 0.4


def main():
    given, case, path = case_options("wide_metal_cases", GIVEN)

    drawing = Drawing()
    if case == "pair":
        pair(drawing, given["layer"], float(given["width"]), float(given["run"]), float(given["space"]))
    elif case == "partly":
        partly(drawing, float(given["wide"]), float(given["space"]))
    elif case == "stack":
        stack(drawing, [float(space) for space in given["spaces"].split(",")])
    elif case == "kit":
        # Put a metal3 pair and a topmetal2 pair at the given spaces side by side
        spaces = [float(space) for space in given["spaces"].split(",")]
        pair(drawing, "metal3", 0.4, 1.1, spaces[0])
        pair(drawing, "topmetal2", 5.1, 51.0, spaces[1], x=10.0)
    elif case == "no_metal":
        drawing.box(ACTIV, 0.0, 0.0, 1.0, 1.0)
    else:
        print("wide_metal_cases: unknown case %s" % case)
        sys.exit(2)
    drawing.write(path)
    print("wide_metal_cases: wrote %s to %s" % (case, path))


main()
