# Layout render

import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    import pya as db
    import pya as lay

# Under klayout -b the paths arrive as -rd gds=... and -rd png=..., which are global strings.
GIVEN = {name: value for name, value in globals().items()
         if isinstance(value, str) and name in ("gds", "png")}


def stop(message):
    print("render: " + message)
    sys.exit(1)


def main():
    given = dict(GIVEN)
    for word in sys.argv[1:]:
        name, equals, value = word.partition("=")
        if not equals or name not in ("gds", "png"):
            stop("option %s is not gds=PATH or png=PATH" % word)
        given[name] = value
    for name in ("gds", "png"):
        if not given.get(name):
            stop("give %s=PATH" % name)
    if not os.path.isfile(given["gds"]):
        stop("no layout file %s" % given["gds"])
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
    colours = os.path.join(tech, "sg13g2.lyp")
    if not os.path.isfile(colours):
        stop("no layer colours at %s" % colours)

    # Draw the whole block at 20 pixels a micron
    view = lay.LayoutView()
    try:
        view.load_layout(given["gds"], True)
    except Exception as error:
        stop("cannot read %s: %s" % (given["gds"], str(error).splitlines()[0]))
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = int(box.width() * 20) + 100
    height = int(box.height() * 20) + 100
    view.save_image(given["png"], width, height)
    print("render: wrote %s, %d x %d pixels, of a %.2f x %.2f um layout" % (given["png"], width, height, box.width(), box.height()))


main()
