# Layouts for the layout check tests

import os
import sys

# Load the shared options and the database module from beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from case_options import case_options, db

# Under klayout -b the options arrive as -rd name=value, which are global strings.
GIVEN = {name: value for name, value in globals().items()
         if isinstance(value, str) and not name.startswith("_")}

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METALS = ((8, 0), (10, 0), (30, 0))
VIAS = ((19, 0), (29, 0))

# Activ space of the kit (Act.b, um)
ACTIV_SPACE = 0.21

# Units of the quads, left to right
QUAD_ORDER = "ABCDDCBA"
PITCH = 3.0
TRACK_PITCH = 1.0

# Nets of each convertor: first input, second input, node X, M1 drain, M2 drain
CONVERTORS = {
    "A": ("v1", "v2", "xa", "out", "r"),
    "B": ("v1b", "v2", "xb", "r", "out"),
    "C": ("v1", "v2b", "xc", "r", "out"),
    "D": ("v1b", "v2b", "xd", "out", "r"),
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cases")

    def box(self, spec, left, bottom, right, top):
        box = db.DBox(left, bottom, right, top)
        self.top.shapes(self.layout.layer(*spec)).insert(box)

    def label(self, metal, text, x, y):
        spec = METALS[metal]
        self.top.shapes(self.layout.layer(spec[0], 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def square(self, spec, x, y, half):
        self.box(spec, x - half, y - half, x + half, y + half)

    # Stack a contact and vias up to the given metal (0 is metal1)
    def stack(self, x, y, metal):
        self.square(CONT, x, y, 0.08)
        self.square(METALS[0], x, y, 0.2)
        for level in range(metal):
            self.square(VIAS[level], x, y, 0.1)
            self.square(METALS[level + 1], x, y, 0.2)

    # Draw four sides of a ring, cutting the right side by the gap
    def frame(self, spec, left, bottom, right, top, width, gap=0.0):
        self.box(spec, left, bottom, right, bottom + width)
        self.box(spec, left, top - width, right, top)
        self.box(spec, left, bottom, left + width, top)
        middle = (bottom + top) / 2
        if gap > 0:
            self.box(spec, right - width, bottom, right, middle - gap / 2)
            self.box(spec, right - width, middle + gap / 2, right, top)
        else:
            self.box(spec, right - width, bottom, right, top)

    # Draw a single-gate MOS of W 1 um and L 0.5 um and return its terminals
    def mos(self, x, y, pmos):
        self.box(ACTIV, x - 1.0, y - 0.5, x + 1.0, y + 0.5)
        self.box(GATPOLY, x - 0.25, y - 0.8, x + 0.25, y + 1.6)
        self.box(THICK_OXIDE, x - 1.3, y - 1.0, x + 1.3, y + 1.8)
        if pmos:
            self.box(PSD, x - 1.2, y - 0.7, x + 1.2, y + 0.7)
        return {"left": (x - 0.65, y), "gate": (x, y + 1.4), "right": (x + 0.65, y)}

    def write(self, path):
        self.layout.write(path)


# Rings
def ring_case(drawing, case):
    pmos = case.startswith("well")
    gap = ACTIV_SPACE if case.endswith("gap") else 0.0
    net = "vx" if case == "well_other" else ("vdd" if pmos else "vss")
    if pmos:
        drawing.box(NWELL, -4.0, -4.0, 4.0, 5.0)
    drawing.mos(0.0, 0.0, pmos)

    # Draw the tap ring and its metal1
    if case != "well_none":
        drawing.frame(ACTIV, -3.0, -3.0, 3.0, 4.0, 0.4, gap)
        if not pmos:
            drawing.frame(PSD, -3.2, -3.2, 3.2, 4.2, 0.8)
        drawing.frame(METALS[0], -3.0, -3.0, 3.0, 4.0, 0.4)
        for x, y in ((-2.8, -2.8), (2.8, 3.8), (-2.8, 3.8)):
            drawing.square(CONT, x, y, 0.08)
        drawing.label(0, net, -2.8, 0.0)

    # Label the ring net elsewhere when the ring does not carry it
    if case in ("well_other", "well_none"):
        drawing.box(METALS[0], 6.0, 0.0, 7.0, 1.0)
        drawing.label(0, "vdd", 6.5, 0.5)


# Quads of the four convertors
def quad_case(drawing, case, shifts):
    # Read the moves, quad:convertor:dx or quad:convertor:dx:dy in um
    moves = {}
    for shift in filter(None, (shifts or "").split(",")):
        quad, convertor, *amounts = shift.split(":")
        moves[(quad, convertor)] = tuple(float(amount) for amount in amounts + ["0"])[:2]
    terminals = []
    drawing.box(NWELL, -2.0, -2.0, 3 * (len(QUAD_ORDER) + 2) * PITCH + 2.0, 2.5)
    for index, quad in enumerate(("M3", "M2", "M1")):
        start = index * (len(QUAD_ORDER) + 2) * PITCH
        for slot, convertor in enumerate(QUAD_ORDER):
            if case == "quad_missing" and (quad, convertor) == ("M1", "C"):
                continue
            first, second, node, drain1, drain2 = CONVERTORS[convertor]
            nets = {"M3": (node, first, "vdd"), "M2": (drain2, second, node),
                    "M1": (drain1, node, "vdd")}[quad]
            dx, dy = moves.get((quad, convertor), (0.0, 0.0))
            places = drawing.mos(start + slot * PITCH + dx, dy, True)
            terminals += zip(nets, (places["left"], places["gate"], places["right"]))

    # Add a second M3 of convertor A with its own drain
    if case == "quad_twice":
        places = drawing.mos(3 * (len(QUAD_ORDER) + 2) * PITCH, 0.0, True)
        terminals += zip(("xa", "v1", "extra"), (places["left"], places["gate"], places["right"]))

    # Route each terminal up a metal2 stub to its net's metal3 track
    names = sorted(set(net for net, place in terminals))
    left = -2.0
    right = max(place[0] for net, place in terminals) + 2.0
    for track, net in enumerate(names):
        y = 3.0 + track * TRACK_PITCH
        drawing.box(METALS[2], left, y - 0.2, right, y + 0.2)
        if not net.startswith("x") and not (case == "quad_no_label" and net == "v2b"):
            drawing.label(2, net, left + 0.3, y)
        for terminal, (x, bottom) in terminals:
            if terminal == net:
                drawing.stack(x, bottom, 1)
                drawing.box(METALS[1], x - 0.1, bottom, x + 0.1, y)
                drawing.square(VIAS[1], x, y, 0.1)


# Inputs beside a shield
def shield_case(drawing, case, space):
    drawing.box(METALS[2], 0.0, 0.0, 20.0, 0.2)
    drawing.label(2, "v1", 10.0, 0.1)

    # Ring the input with vss at the given space, cutting 1 um of the top side twice when bare.
    # A port case leaves the left side open, where the input ends on the layout's edge.
    inner, outer = space, space + 0.4
    start = 0.0 if case.startswith("shield_port") else -outer
    drawing.box(METALS[2], start, -outer, 20.0 + outer, -inner)
    if start < 0:
        drawing.box(METALS[2], -outer, -outer, -inner, 1.2 + outer)
    drawing.box(METALS[2], 20.0 + inner, -outer, 20.0 + outer, 1.2 + outer)
    drawing.box(METALS[2], start, 0.8 + outer, 20.0 + outer, 1.2 + outer)
    pieces = ((start, 1.0), (2.0, 10.0), (11.0, 20.0 + outer)) if case == "shield_bare" else ((start, 20.0 + outer),)
    for left, right in pieces:
        middle = (left + right) / 2
        drawing.box(METALS[2], left, 0.2 + inner, right, 0.2 + outer)
        drawing.box(METALS[2], middle - 0.2, 0.2 + outer, middle + 0.2, 0.8 + outer)
    drawing.label(2, "vss", 15.0, -inner - 0.2)

    # Put a gate of the input under its left end
    drawing.box(ACTIV, 0.5, -1.2, 2.5, -0.4)
    drawing.box(GATPOLY, 1.25, -1.5, 1.75, 0.3)
    drawing.stack(1.5, 0.1, 1)
    drawing.square(VIAS[1], 1.5, 0.1, 0.1)

    # Run a metal1 line of n2 under the input, covered by a vss metal2 plate unless bare
    drawing.box(METALS[0], 4.9, -2.0, 5.1, 2.5)
    drawing.label(0, "n2", 5.0, -1.8)
    if case != "shield_bare":
        drawing.box(METALS[1], 4.5, -outer, 5.5, 0.8)
        drawing.square(VIAS[1], 5.0, -inner - 0.2, 0.1)

    # Cross the input with a metal2 line of n1 when bare
    if case == "shield_bare":
        drawing.box(METALS[1], 14.9, -2.0, 15.1, 2.5)
        drawing.label(1, "n1", 15.0, -1.8)

    # Put a shape left of the port end, which then no longer lies on the edge
    if case == "shield_port_inside":
        drawing.box(METALS[0], -2.0, 5.0, -1.6, 5.4)
        drawing.label(0, "n4", -1.8, 5.2)


# A pMOS of input v1 in an n-tap ring of net xa, its gate stub leaving over the
# ring between vss lines. In tie_other the ring also holds a gate of another net.
def tie_case(drawing, case):
    drawing.box(NWELL, -5.0, -5.0, 5.0, 6.0)
    drawing.mos(0.0, 0.0, True)
    drawing.frame(ACTIV, -4.0, -4.0, 4.0, 4.0, 0.4)
    drawing.frame(METALS[0], -4.0, -4.0, 4.0, 4.0, 0.4)
    for x, y in ((-3.8, -3.8), (3.8, 3.8)):
        drawing.square(CONT, x, y, 0.08)
    drawing.label(0, "xa", -3.8, 0.0)
    if case == "tie_other":
        drawing.mos(2.0, -2.5, True)

    # Lead the gate out on metal2
    drawing.stack(0.0, 1.2, 1)
    drawing.box(METALS[1], -0.15, 1.2, 0.15, 5.0)
    drawing.label(1, "v1", 0.0, 4.8)
    drawing.box(METALS[1], -0.7, 1.0, -0.45, 5.5)
    drawing.box(METALS[1], 0.45, 1.0, 0.7, 5.5)
    drawing.box(METALS[1], -0.7, 5.3, 0.7, 5.5)
    drawing.label(1, "vss", 0.0, 5.4)


def main():
    given, case, path = case_options("layout_check_cases", GIVEN)

    drawing = Drawing()
    if case.startswith("well") or case.startswith("substrate"):
        ring_case(drawing, case)
    elif case.startswith("quad"):
        quad_case(drawing, case, given.get("shift"))
    elif case.startswith("shield"):
        shield_case(drawing, case, float(given.get("space", "0.3")))
    elif case.startswith("tie"):
        tie_case(drawing, case)
    else:
        print("layout_check_cases: unknown case %s" % case)
        sys.exit(2)
    drawing.write(path)
    print("layout_check_cases: wrote %s to %s" % (case, path))


main()
