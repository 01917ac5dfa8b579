# Options and layout reading of the KLayout scripts

import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

# GDS layers of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
METALS = ((8, 0), (10, 0), (30, 0), (50, 0), (67, 0))
VIAS = ((19, 0), (29, 0), (49, 0), (66, 0))
TEXT = 25


class Script:
    def __init__(self, tag, title, allowed, given):
        self.tag = tag
        self.title = title
        self.allowed = allowed
        self.given = given

    def stop(self, message):
        print("%s: %s" % (self.tag, message))
        print("%s FAIL" % self.title)
        sys.exit(1)

    # Merge name=value words of the command line into the -rd options
    def options(self):
        given = dict(self.given)
        for word in sys.argv[1:]:
            name, equals, value = word.partition("=")
            if not equals:
                self.stop("option %s is not of the form name=value" % word)
            given[name] = value
        for name in given:
            if name not in self.allowed:
                self.stop("unknown option %s" % name)
        if not given.get("gds"):
            self.stop("no layout given (gds=PATH)")
        return given

    # Read one top cell and flatten it
    def read_layout(self, path):
        if not os.path.isfile(path):
            self.stop("no layout file %s" % path)
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as error:
            self.stop("cannot read %s: %s" % (path, str(error).splitlines()[0]))
        tops = layout.top_cells()
        if len(tops) != 1:
            self.stop("%d top cells in %s, 1 expected" % (len(tops), path))
        tops[0].flatten(True)
        print("layout %s top %s dbu %g" % (path, tops[0].name, layout.dbu))
        return layout
