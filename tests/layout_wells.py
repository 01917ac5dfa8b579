# N-well islands of a layout

import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

# NWell.drawing in the kit's .lyp
NWELL = (31, 0)

# Under klayout -zz the layout comes from -rd gds=PATH, else from the command line.
path = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else None)
if not path:
    print("layout_wells: give the layout file")
    sys.exit(2)

# Read the layout
layout = db.Layout()
layout.read(path)
tops = layout.top_cells()
if len(tops) != 1:
    print("layout_wells: %d top cells in %s, 1 expected" % (len(tops), path))
    sys.exit(1)
top = tops[0]
unit = layout.dbu
print("layout %s top %s dbu %g" % (path, top.name, unit))

# Merge the flattened n-well
layer = layout.find_layer(*NWELL)
if layer is None:
    print("layout_wells: no layer %d/%d" % NWELL)
    sys.exit(1)
region = db.Region(top.begin_shapes_rec(layer))
region.merge()

# Print each island in um
islands = sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
for polygon in islands:
    box = polygon.bbox()
    print("island %.4f %.4f %.4f %.4f %.6f" % (box.left * unit, box.bottom * unit,
          box.width() * unit, box.height() * unit, polygon.area() * unit * unit))
print("islands %d" % len(islands))
