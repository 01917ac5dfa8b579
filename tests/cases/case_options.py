# Options of the case generators

import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db


# Read case=NAME and gds=PATH; a garbled case writes a text file and ends the run
def case_options(tag, given):
    given = dict(given)
    for word in sys.argv[1:]:
        name, equals, value = word.partition("=")
        given[name] = value
    case, path = given.get("case"), given.get("gds")
    if not case or not path:
        print("%s: give case=NAME and gds=PATH" % tag)
        sys.exit(2)
    if case == "garbled":
        with open(path, "w") as channel:
            channel.write("This is a text file, not a GDS stream.\n")
        print("%s: wrote the text file %s" % (tag, path))
        sys.exit(0)
    return given, case, path
