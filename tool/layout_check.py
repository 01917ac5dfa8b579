# Layout check of the multiplier

import math
import os
import sys

# Load the shared module from beside this file
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_script import Script, db
from gds_script import ACTIV, GATPOLY, CONT, PSD, NWELL, THICK_OXIDE, EXTBLOCK, POLYRES, METALS, VIAS, TEXT

# Under klayout -b the options arrive as -rd name=value, which are global strings.
GIVEN = {name: value for name, value in globals().items()
         if isinstance(value, str) and not name.startswith("_")}

OPTIONS = ("gds", "checks", "inputs", "shield", "well", "substrate", "convertors", "bound")
CHECKS = ("well", "substrate", "centroid", "shield")

# Shield reach and gate clearance (um)
SHIELD_REACH = 0.6
GATE_CLEARANCE = 1.0
PLACES = 5


SCRIPT = Script("layout_check", "layout check", OPTIONS, GIVEN)
stop = SCRIPT.stop


def options():
    given = SCRIPT.options()
    checks = given.get("checks", ",".join(CHECKS)).split(",")
    for check in checks:
        if check not in CHECKS:
            stop("unknown check %s, the checks are %s" % (check, ", ".join(CHECKS)))
    needs = {"well": ("well",), "substrate": ("substrate",),
             "centroid": ("convertors", "bound"), "shield": ("inputs", "shield")}
    for check in checks:
        for name in needs[check]:
            if not given.get(name):
                stop("the %s check needs the option %s" % (check, name))
    given["checks"] = checks
    return given


read_layout = SCRIPT.read_layout


# Flat connectivity, layers derived as in the kit's LVS deck
class Extraction:
    def __init__(self, layout):
        top = layout.top_cell()
        self.dbu = layout.dbu
        self.bbox = top.bbox()
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n.threads = 1

        def drawn(spec, name):
            return l2n.make_layer(layout.layer(*spec), name)

        # Read drawn layers
        activ = drawn(ACTIV, "activ")
        poly = drawn(GATPOLY, "gatpoly")
        cont = drawn(CONT, "cont")
        psd = drawn(PSD, "psd")
        nwell = drawn(NWELL, "nwell")
        thick = drawn(THICK_OXIDE, "thick")
        marker = drawn(POLYRES, "polyres")
        self.metals = [drawn(spec, "metal%d" % (index + 1)) for index, spec in enumerate(METALS)]
        vias = [drawn(spec, "via%d" % (index + 1)) for index, spec in enumerate(VIAS)]
        texts = [l2n.make_text_layer(layout.layer(spec[0], TEXT), "text%d" % (index + 1))
                 for index, spec in enumerate(METALS)]

        # Derive devices and taps
        nactiv = activ - psd
        pactiv = activ & psd
        self.poly = poly - marker
        self.gates = (poly & activ) - marker
        self.pgates = self.gates & pactiv & nwell
        self.thick_gates = self.gates & thick
        self.resistors = (marker & drawn(EXTBLOCK, "extblock")).interacting(poly)
        self.ntap = (nactiv & nwell) - poly
        self.ptap = (pactiv - nwell) - poly
        self.diffusion = activ - poly - self.ntap - self.ptap
        for name in ("poly", "ntap", "ptap", "diffusion"):
            l2n.register(getattr(self, name), name)

        # Connect as the kit does, leaving the substrate out
        for layer in [self.poly, self.ntap, self.ptap, self.diffusion, cont, nwell] + self.metals + vias:
            l2n.connect(layer)
        for layer in (self.poly, self.ntap, self.ptap, self.diffusion):
            l2n.connect(layer, cont)
        l2n.connect(nwell, self.ntap)
        l2n.connect(cont, self.metals[0])
        for index, via in enumerate(vias):
            l2n.connect(self.metals[index], via)
            l2n.connect(via, self.metals[index + 1])
        for metal, text in zip(self.metals, texts):
            l2n.connect(metal, text)
        l2n.extract_netlist()
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        self.nets = list(self.circuit.each_net())
        print("extracted %d nets, %d gates (%d pMOS, %d thick-oxide), %d resistor bodies"
              % (len(self.nets), self.gates.count(), self.pgates.count(),
                 self.thick_gates.count(), self.resistors.count()))

    def net(self, name):
        net = self.circuit.net_by_name(name)
        if net is None:
            # KLayout names a net with several labels by all of them, so a short shows here.
            joined = [item.name for item in self.nets if name in (item.name or "").split(",")]
            if joined:
                stop("the label %s is on one net with other labels (%s)" % (name, joined[0]))
            stop("no net is labelled %s" % name)
        return net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, layer, True)

    def name(self, net):
        return net.expanded_name()

    # Map each polygon to the nets touching it on one layer
    def nets_of(self, polygons, layer):
        found = {str(polygon): set() for polygon in polygons}
        region = db.Region(polygons)
        for net in self.nets:
            shapes = self.shapes(net, layer)
            if not shapes.is_empty():
                for polygon in region.interacting(shapes).each():
                    found[str(polygon)].add(net.cluster_id)
        return [found[str(polygon)] for polygon in polygons]

    def um(self, value):
        return value * self.dbu

    def point(self, point):
        return "(%.3f, %.3f)" % (self.um(point.x), self.um(point.y))

    def where(self, box):
        return self.point(box.center())


# Rings of taps
def ring_check(extraction, taps, gates, title, net_name):
    ring_net = extraction.net(net_name)
    gate_list = list(gates.each())
    print("%s ring at %s: %d devices" % (title, net_name, len(gate_list)))
    if not gate_list:
        return ["%s ring: no devices to check" % title]

    # Collect holes of each ring
    rings = list(taps.merged().each())
    nets = extraction.nets_of(rings, taps)
    closed = db.Region()
    open_count = 0
    for index, (ring, ring_nets) in enumerate(zip(rings, nets)):
        if ring.holes() == 0:
            open_count += 1
            continue
        names = ",".join(sorted(extraction.name(net) for net in extraction.nets
                                if net.cluster_id in ring_nets)) or "none"
        print("  ring %d on %s, box %s to %s, %d holes"
              % (index + 1, names, extraction.point(ring.bbox().p1),
                 extraction.point(ring.bbox().p2), ring.holes()))
        for hole_index in range(ring.holes()):
            hole = db.Region(db.Polygon(list(ring.each_point_hole(hole_index))))
            inside = gates.inside(hole).count()
            print("    hole %d of %.2f x %.2f um at %s encloses %d devices"
                  % (hole_index + 1, extraction.um(hole.bbox().width()),
                     extraction.um(hole.bbox().height()), extraction.where(hole.bbox()), inside))
            if ring_nets == {ring_net.cluster_id}:
                closed += hole
    print("  %d tap polygons without a hole" % open_count)

    # Fail gates outside every closed ring
    failures = []
    for gate in gates.not_inside(closed.merged()).each():
        failures.append("%s ring: device at %s um is outside every closed ring at %s"
                        % (title, extraction.where(gate.bbox()), net_name))
    print("  %d of %d devices inside a closed ring at %s"
          % (len(gate_list) - len(failures), len(gate_list), net_name))
    return failures


# Centroids of the quads
def moments(extraction, polygons):
    area = sum_x = sum_y = 0.0
    for polygon in polygons:
        points = [(extraction.um(point.x), extraction.um(point.y)) for point in polygon.each_point_hull()]
        part = part_x = part_y = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            part += cross
            part_x += (x0 + x1) * cross
            part_y += (y0 + y1) * cross
        # Take the hull's turning sense out of the sums
        sense = 1.0 if part > 0 else -1.0
        area += sense * part / 2
        sum_x += sense * part_x / 6
        sum_y += sense * part_y / 6
    return area, sum_x / area, sum_y / area


def spread(extraction, polygons, center):
    total = squares = 0.0
    for polygon in polygons:
        area, x, y = moments(extraction, [polygon])
        total += area
        squares += area * ((x - center[0]) ** 2 + (y - center[1]) ** 2)
    return math.sqrt(squares / total)


def centroid_check(extraction, convertors, bound):
    failures = []
    gates = list(extraction.pgates.each())
    if not gates:
        return ["centroid: no pMOS gates"]
    gate_nets = extraction.nets_of(gates, extraction.poly)
    terminals = extraction.nets_of(gates, extraction.diffusion)

    def gated(net_id):
        return [index for index, nets in enumerate(gate_nets) if nets == {net_id}]

    def device(label, quad, members):
        groups = {}
        for index in members:
            groups.setdefault(tuple(sorted(terminals[index])), []).append(index)
        if len(groups) != 1:
            failures.append("centroid: %s %s %s" % (
                label, quad, "not found" if not groups else "found %d times" % len(groups)))
            return None
        return [gates[index] for index in members]

    # Find node X and the three devices
    quads = {"M3": {}, "M2": {}, "M1": {}}
    for pair in convertors:
        first, second = (extraction.net(name).cluster_id for name in pair)
        label = ":".join(pair)
        nodes = set()
        for index in gated(first):
            nodes |= terminals[index]
        common = set()
        for index in gated(second):
            common |= terminals[index] & nodes
        if len(common) != 1:
            failures.append("centroid: %s node X %s" % (
                label, "not found" if not common else "found %d times" % len(common)))
            continue
        node = common.pop()
        print("convertor %s node X %s" % (label, extraction.name(extraction.circuit.net_by_cluster_id(node))))
        for quad, members in (("M3", [i for i in gated(first) if node in terminals[i]]),
                              ("M2", [i for i in gated(second) if node in terminals[i]]),
                              ("M1", gated(node))):
            polygons = device(label, quad, members)
            if polygons:
                quads[quad][label] = polygons

    # Compare centroids within each quad
    for quad, devices in quads.items():
        if len(devices) != len(convertors):
            continue
        print("quad %s" % quad)
        centers = {}
        for label, polygons in devices.items():
            area, x, y = moments(extraction, polygons)
            centers[label] = (x, y)
            print("  %-10s %d gates %.3f um2 centroid (%.4f, %.4f) um spread %.3f um"
                  % (label, len(polygons), area, x, y, spread(extraction, polygons, (x, y))))
        labels = list(centers)
        pairs = [(labels[one], labels[other]) for one in range(len(labels))
                 for other in range(one + 1, len(labels))]
        distances = {pair: math.hypot(centers[pair[0]][0] - centers[pair[1]][0],
                                      centers[pair[0]][1] - centers[pair[1]][1]) for pair in pairs}
        worst = max(pairs, key=lambda pair: distances[pair])
        print("  largest distance %.4f um between %s and %s, bound %g um"
              % (distances[worst], worst[0], worst[1], bound))
        if distances[worst] > bound:
            failures.append("centroid: quad %s centroids of %s and %s are %.4f um apart, over %g um"
                            % (quad, worst[0], worst[1], distances[worst], bound))
    return failures


# Shielding of the inputs
# Returns the n-tap rings whose holes hold gates of this input alone, each as
# its tap polygon and net. A gate stub leaves its unit over such a ring, the
# well tie of the input's own device.
def own_rings(extraction, gate_list, gate_nets, net):
    rings = [ring for ring in extraction.ntap.merged().each() if ring.holes() > 0]
    owners = extraction.nets_of(rings, extraction.ntap)
    found = []
    for ring, ring_nets in zip(rings, owners):
        for hole_index in range(ring.holes()):
            hole = db.Region(db.Polygon(list(ring.each_point_hole(hole_index))))
            held = [nets for gate, nets in zip(gate_list, gate_nets)
                    if not db.Region(gate).inside(hole).is_empty()]
            if held and all(nets == {net.cluster_id} for nets in held):
                found.append((db.Region(ring), ring_nets))
                break
    return found


# Measure the shielding and return each shortfall as a message. An edge on the
# block boundary is the port's opening and is not counted.
def shield_report(extraction, inputs, shield_name):
    shield = extraction.net(shield_name)
    reach = int(round(SHIELD_REACH / extraction.dbu))
    clearance = int(round(GATE_CLEARANCE / extraction.dbu))
    gate_list = list(extraction.gates.each())
    gate_nets = extraction.nets_of(gate_list, extraction.poly)
    guard = [extraction.shapes(shield, metal).merged() for metal in extraction.metals]
    block = extraction.bbox
    boundary = db.Region(block.enlarged(1, 1)) - db.Region(block.enlarged(-1, -1))
    shortfalls = []
    for name in inputs:
        net = extraction.net(name)
        own = [extraction.shapes(net, metal).merged() for metal in extraction.metals]
        gates = db.Region([gate for gate, nets in zip(gate_list, gate_nets) if nets == {net.cluster_id}])
        near_gates = gates.sized(clearance)
        ties = own_rings(extraction, gate_list, gate_nets, net)

        # Measure edges with no shield beside them
        bare_lengths = []
        bare_places = []
        near_length = 0.0
        port_length = 0.0
        for layer, (metal, beside) in enumerate(zip(own, guard)):
            covered = metal.separation_check(beside, reach, False, db.Region.Projection).first_edges()
            bare = metal.edges() - covered
            near_length += extraction.um(bare.inside_part(near_gates).length())
            bare = bare.outside_part(near_gates)
            port_length += extraction.um(bare.inside_part(boundary).length())
            bare = bare.outside_part(boundary)
            bare_lengths.append(extraction.um(bare.length()))
            bare_places += ["metal%d edge at %s um, %.3f um" % (layer + 1, extraction.where(edge.bbox()),
                                                                  extraction.um(edge.length()))
                            for edge in bare.merged().each()]

        # Find crossings and overlaps with no shield between
        crossings, overlaps = [], []
        tie_crossings = 0
        for layer, metal in enumerate(own):
            for other, wires in enumerate(extraction.metals):
                if other == layer or metal.is_empty():
                    continue
                foreign = wires - extraction.shapes(net, wires) - guard[other]
                overlap = metal & foreign
                for between in range(min(layer, other) + 1, max(layer, other)):
                    overlap -= guard[between]
                places = list(overlap.merged().each())
                owners = extraction.nets_of(places, wires)
                for polygon, nets in zip(places, owners):
                    if any(nets == tie_nets and not db.Region(polygon).interacting(tie).is_empty()
                           for tie, tie_nets in ties):
                        tie_crossings += 1
                        continue
                    names = ",".join(sorted(extraction.name(item) for item in extraction.nets
                                            if item.cluster_id in nets))
                    text = "metal%d %s metal%d of %s at %s um, %.3f um2" % (
                        layer + 1, "over" if layer > other else "under", other + 1, names or "no net",
                        extraction.where(polygon.bbox()), extraction.um(extraction.um(polygon.area())))
                    (crossings if abs(other - layer) == 1 else overlaps).append(text)

        # Report the input
        total = sum(bare_lengths)
        per_layer = ", ".join("metal%d %.3f um" % (index + 1, length)
                              for index, length in enumerate(bare_lengths) if length > 0)
        print("shield %s: %.3f um unshielded (%s), %.3f um more within %g um of its %d gates, %.3f um at the block edge"
              % (name, total, per_layer or "none", near_length, GATE_CLEARANCE, gates.count(), port_length))
        for text in bare_places[:PLACES]:
            print("  unshielded " + text)
        print("  %d crossings, %d overlaps with no %s between, %d crossings of its own units' well ties"
              % (len(crossings), len(overlaps), shield_name, tie_crossings))
        for text in crossings[:PLACES]:
            print("  crossing " + text)
        for text in overlaps[:PLACES]:
            print("  overlap " + text)
        if total > 0:
            shortfalls.append("shield: %s has %.3f um of unshielded edge" % (name, total))
        shortfalls += ["shield: %s crossing %s" % (name, text) for text in crossings]
        shortfalls += ["shield: %s overlap %s" % (name, text) for text in overlaps]
    return shortfalls


def main():
    given = options()
    layout = read_layout(given["gds"])
    extraction = Extraction(layout)
    failures = []

    # Check the rings
    if "well" in given["checks"]:
        failures += ring_check(extraction, extraction.ntap, extraction.pgates, "n-tap", given["well"])
    if "substrate" in given["checks"]:
        devices = extraction.gates + extraction.resistors
        failures += ring_check(extraction, extraction.ptap, devices, "p-tap", given["substrate"])

    # Check the centroids
    if "centroid" in given["checks"]:
        try:
            bound = float(given["bound"])
        except ValueError:
            stop("bound %s is not a number" % given["bound"])
        convertors = [pair.split(":") for pair in given["convertors"].split(",")]
        if any(len(pair) != 2 or not all(pair) for pair in convertors):
            stop("convertors %s are not pairs first:second" % given["convertors"])
        failures += centroid_check(extraction, convertors, bound)

    # Check the shields
    if "shield" in given["checks"]:
        failures += shield_report(extraction, given["inputs"].split(","), given["shield"])

    for failure in failures:
        print("FAIL " + failure)
    print("layout check %s" % ("FAIL" if failures else "PASS"))
    sys.exit(1 if failures else 0)


main()
