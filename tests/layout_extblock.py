# Resistor EXTBlock cover

import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

# Layers from the kit's .lyp
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# Rppd.d EXTBlock enclosure, in nm
ENCLOSURE = 180

# Under klayout -zz the layout comes from -rd gds=PATH, else from the command line.
path = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else None)
if not path:
    print("layout_extblock: give the layout file")
    sys.exit(2)

# Read the layout
layout = db.Layout()
layout.read(path)
tops = layout.top_cells()
if len(tops) != 1:
    print("layout_extblock: %d top cells in %s, 1 expected" % (len(tops), path))
    sys.exit(1)
top = tops[0]
unit = layout.dbu


def region(pair):
    layer = layout.find_layer(*pair)
    if layer is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(layer))
    shapes.merge()
    return shapes


# Find the uncovered enclosure
bodies = region(POLYRES)
poly = region(GATPOLY).interacting(bodies)
uncovered = poly.sized(int(round(ENCLOSURE * 0.001 / unit))) - region(EXTBLOCK)
print("layout %s top %s dbu %g" % (path, top.name, unit))
print("resistors %d" % bodies.count())
print("uncovered %.6f" % (uncovered.area() * unit * unit))
