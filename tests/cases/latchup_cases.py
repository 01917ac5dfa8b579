# Layouts for the latch-up measure tests

import os
import sys

# Load the shared options and the database module from beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from case_options import case_options, db

# Under klayout -b the options arrive as -rd name=value, which are global strings.
GIVEN = {name: value for name, value in globals().items()
         if isinstance(value, str) and not name.startswith("_")}

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)

# pSD enclosure of a tie (um)
PSD_ENCLOSURE = 0.2


class Drawing:
    def __init__(self, turn):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cases")
        self.sense = -1.0 if turn else 1.0

    # Draw a box, turned by 180 degrees about the origin when asked
    def box(self, spec, left, bottom, right, top):
        left, right = sorted((self.sense * left, self.sense * right))
        bottom, top = sorted((self.sense * bottom, self.sense * top))
        self.top.shapes(self.layout.layer(*spec)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - PSD_ENCLOSURE, bottom - PSD_ENCLOSURE, right + PSD_ENCLOSURE, top + PSD_ENCLOSURE)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def write(self, path):
        self.layout.write(path)


# A tie left of x = 0 and an N+ strip 1 um wide whose far edge lies at reach
def gap_case(drawing, reach):
    drawing.tie(-2.0, 0.0, 0.0, 2.0)
    drawing.nplus(reach - 1.0, 0.0, reach, 2.0)


# An N+ strip between two ties 2 reach apart, farthest from both on its middle line
def between_case(drawing, reach):
    drawing.tie(-2.0, 0.0, 0.0, 2.0)
    drawing.tie(2 * reach, 0.0, 2 * reach + 2.0, 2.0)
    drawing.nplus(1.0, 0.0, 2 * reach - 1.0, 2.0)


# An N+ box off the corner of the tie, whose far corner lies 12 um across and 14 um up
def corner_case(drawing):
    drawing.tie(-2.0, -2.0, 0.0, 0.0)
    drawing.nplus(5.0, 5.0, 12.0, 14.0)


# An L of a near arm up beside the tie and a far arm out to reach, drawn in
# either order. A split leaves 0.5 um between the arms, so they are two areas.
def parts_case(drawing, reach, order, split):
    drawing.tie(-2.0, 0.0, 0.0, 2.0)
    arms = [(1.0, 0.0, reach, 2.0), (1.0, 2.5 if split else 2.0, 3.0, 10.0)]
    if order == "near":
        arms.reverse()
    for arm in arms:
        drawing.nplus(*arm)


# Two ties with the N+ area 15 um from the second one and 30 um from the first
def ties_case(drawing):
    drawing.tie(-2.0, 0.0, 0.0, 2.0)
    drawing.tie(40.0, 0.0, 42.0, 2.0)
    drawing.nplus(25.0, 0.0, 30.0, 2.0)


# An N+ area 3 um from the tie and one in an n-well 32 um from it
def well_case(drawing):
    drawing.tie(-2.0, 0.0, 0.0, 2.0)
    drawing.nplus(1.0, 0.0, 3.0, 2.0)
    drawing.nplus(30.0, 0.0, 32.0, 2.0)
    drawing.box(NWELL, 29.0, -1.0, 33.0, 3.0)


# An N+ area 3 um from the tie, one under PWell:block and one under nSD:block
def blocked_case(drawing):
    drawing.tie(-2.0, 0.0, 0.0, 2.0)
    drawing.nplus(1.0, 0.0, 3.0, 2.0)
    drawing.nplus(30.0, 0.0, 32.0, 2.0)
    drawing.box(PWELL_BLOCK, 29.0, -1.0, 33.0, 3.0)
    drawing.nplus(40.0, 0.0, 42.0, 2.0)
    drawing.box(NSD_BLOCK, 39.0, -1.0, 43.0, 3.0)


# An N+ strip to x = 30 um under an n-well from edge onwards
def straddle_case(drawing, edge):
    drawing.tie(-2.0, 0.0, 0.0, 2.0)
    drawing.nplus(1.0, 0.0, 30.0, 2.0)
    drawing.box(NWELL, edge, -1.0, 35.0, 3.0)


def main():
    given, case, path = case_options("latchup_cases", GIVEN)

    drawing = Drawing(given.get("turn") == "1")
    reach = float(given.get("reach", "19.9"))
    if case == "gap":
        gap_case(drawing, reach)
    elif case == "between":
        between_case(drawing, reach)
    elif case == "corner":
        corner_case(drawing)
    elif case == "parts":
        parts_case(drawing, reach, given.get("order", "far"), given.get("split") == "1")
    elif case == "ties":
        ties_case(drawing)
    elif case == "well":
        well_case(drawing)
    elif case == "blocked":
        blocked_case(drawing)
    elif case == "straddle":
        straddle_case(drawing, float(given.get("edge", "19.9")))
    elif case == "untied":
        drawing.nplus(1.0, 0.0, 3.0, 2.0)
    elif case == "bare":
        drawing.tie(-2.0, 0.0, 0.0, 2.0)
    else:
        print("latchup_cases: unknown case %s" % case)
        sys.exit(2)
    drawing.write(path)
    print("latchup_cases: wrote %s to %s" % (case, path))


main()
