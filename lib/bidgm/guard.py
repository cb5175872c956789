import os
import sys

# LAYERS
# GDS layer and datatype of sky130 as Magic writes them.
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RES = (66, 13)     # resistor body, where the poly does not conduct
URPM = (79, 20)         # xhigh_po implant
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)         # MiM top plate, reached by via3 instead of metal3

# Magic writes the text of a label on datatype 5 of its metal (met4 labels are 71/5), ports
# included, whose pin box alone goes on datatype 16.
LABELS = {LI: "li", MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4"}
TEXT_DATATYPE = 5

# RULES
# - The input pair is every finger whose gate net carries one of the port labels.  It must lie
#   in the hole of one P+ tap polygon (tap inside psdm, merged).
# - A finger is one gate, poly over diff.  It is a dummy when its gate and the diffusion on
#   both sides of it are on one net.
# - A resistor segment is a poly stripe whose body (poly.res) lies under urpm.  It is a dummy
#   when both of its ends are on one net.
# - A row is the fingers, or segments, whose lower and upper edges agree within ROW_TOLERANCE,
#   in x order, split where two neighbours are ROW_GAP apart or more or a tap shape lies
#   between them.  Both ends of every row must be dummies.
ROW_GAP = 2.0           # um
ROW_TOLERANCE = 0.001   # um

GDS_HEADER = b"\x00\x06\x00\x02"


class BadInput(Exception):
    pass


try:
    import klayout.db as db
except ImportError:
    db = None


def number(value):
    return f"{value:.3f}"


def corner(box):
    return (box.left, box.bottom)


def place(box, dbu):
    return f"({number(box.center().x * dbu)}, {number(box.center().y * dbu)})"


# LAYOUT

class Layout:
    def __init__(self, gds, cell_name):
        if not os.path.isfile(gds) or not os.access(gds, os.R_OK):
            raise BadInput(f"cannot read {gds}")
        with open(gds, "rb") as handle:
            if handle.read(4) != GDS_HEADER:
                raise BadInput(f"{gds} is not a GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            reason = str(error).splitlines()[0] if str(error) else "unknown error"
            raise BadInput(f"cannot read {gds}: {reason}")
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise BadInput(f"cell {cell_name} is not in {gds}")
        self.dbu = self.layout.dbu
        self.name = cell_name

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def um(self, value):
        return round(value / self.dbu)


# CONNECTIVITY

class Nets:
    def __init__(self, layout):
        self.layers = {}
        poly = layout.region(POLY)
        diff = layout.region(DIFF)
        via3 = layout.region(VIA3)
        capm = layout.region(CAPM)
        self.add("source_drain", diff - poly)
        self.add("tap", layout.region(TAP))
        self.add("poly", poly - layout.region(POLY_RES))
        for name, layer in (("licon", LICON), ("li", LI), ("mcon", MCON), ("met1", MET1),
                            ("via", VIA), ("met2", MET2), ("via2", VIA2), ("met3", MET3),
                            ("met4", MET4)):
            self.add(name, layout.region(layer))
        self.add("via3", via3)
        self.add("via3_met3", via3 - capm)
        self.add("via3_capm", via3 & capm)
        self.add("capm", capm)

        self.extractor = db.LayoutToNetlist(layout.name, layout.dbu)
        for name, region in self.layers.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for lower, upper in (("source_drain", "licon"), ("tap", "licon"), ("poly", "licon"),
                             ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                             ("met1", "via"), ("via", "met2"), ("met2", "via2"),
                             ("via2", "met3"), ("via3", "via3_met3"), ("via3", "via3_capm"),
                             ("via3_met3", "met3"), ("via3_capm", "capm"), ("via3", "met4")):
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()
        self.names = {}

    def add(self, name, region):
        self.layers[name] = region

    def at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def label(self, net):
        if net is None:
            return "none"
        return self.names.get(net, f"net{net}")


def read_labels(layout, nets):
    labels = {}
    for metal, name in LABELS.items():
        for text in layout.texts((metal[0], TEXT_DATATYPE)).each():
            net = nets.at(name, db.Point(text.x, text.y))
            if net is None:
                continue
            labels.setdefault(text.string, set()).add(net)
            nets.names.setdefault(net, text.string)
    return labels


# FINGERS AND SEGMENTS

class Item:
    def __init__(self, box):
        self.box = box
        self.dummy = False
        self.kind = ""
        self.state = ""


def find_fingers(layout, nets, problems):
    gates = (layout.region(POLY) & layout.region(DIFF)).merged()
    fingers = []
    dbu = layout.dbu
    for gate in gates.each():
        box = gate.bbox()
        if not gate.is_box():
            problems.append(f"the gate at {place(box, dbu)} is not a rectangle")
            continue
        middle_y = (box.bottom + box.top) // 2
        middle_x = (box.left + box.right) // 2
        left = nets.at("source_drain", db.Point(box.left - 1, middle_y))
        right = nets.at("source_drain", db.Point(box.right + 1, middle_y))
        if left is None and right is None:
            below = nets.at("source_drain", db.Point(middle_x, box.bottom - 1))
            above = nets.at("source_drain", db.Point(middle_x, box.top + 1))
            if below is not None or above is not None:
                problems.append(f"the gate at {place(box, dbu)} runs along x, not across a row")
                continue
        finger = Item(box)
        finger.gate = nets.at("poly", box.center())
        finger.dummy = finger.gate is not None and left == finger.gate and right == finger.gate
        if finger.dummy:
            finger.state = f"dummy ({nets.label(finger.gate)})"
        else:
            finger.kind = "gate tied to one side only" if finger.gate in (left, right) else "active finger"
            finger.state = (f"not a dummy (gate {nets.label(finger.gate)}, sides "
                            f"{nets.label(left)} {nets.label(right)})")
        fingers.append(finger)
    return fingers


def find_segments(layout, nets, problems):
    poly = layout.region(POLY)
    bodies = layout.region(POLY_RES).merged()
    urpm = layout.region(URPM)
    segments = []
    unknown = []
    dbu = layout.dbu
    for body in bodies.each():
        box = body.bbox()
        body_region = db.Region(body)
        if not (body_region - urpm).is_empty():
            unknown.append(box)
            continue
        if box.width() > box.height():
            problems.append(f"the resistor segment at {place(box, dbu)} runs along x, not across a row")
            continue
        stripe = poly.interacting(body_region)
        ends = list((stripe - body_region).each())
        if len(ends) != 2:
            problems.append(f"the resistor segment at {place(box, dbu)} has {len(ends)} ends, not 2")
            continue
        end_nets = []
        for end in sorted(ends, key=lambda polygon: polygon.bbox().bottom):
            point = end.bbox().center()
            if not end.inside(point):
                point = next(end.each_point_hull())
            end_nets.append(nets.at("poly", point))
        segment = Item(box)
        segment.dummy = end_nets[0] is not None and end_nets[0] == end_nets[1]
        if segment.dummy:
            segment.state = f"dummy ({nets.label(end_nets[0])})"
        else:
            segment.kind = "active segment"
            segment.state = f"not a dummy (ends {nets.label(end_nets[0])} {nets.label(end_nets[1])})"
        segments.append(segment)
    if unknown:
        problems.append(f"{len(unknown)} poly resistor bodies of unknown kind, outside urpm "
                        f"{URPM[0]}/{URPM[1]}, first at {place(min(unknown, key=corner), dbu)}")
    return segments


# ROWS

def find_rows(layout, items, tap):
    tolerance = layout.um(ROW_TOLERANCE)
    gap = layout.um(ROW_GAP)
    levels = []
    for item in sorted(items, key=lambda item: (item.box.bottom, item.box.top, item.box.left)):
        for level in levels:
            reference = level[0].box
            if (abs(item.box.bottom - reference.bottom) <= tolerance
                    and abs(item.box.top - reference.top) <= tolerance):
                level.append(item)
                break
        else:
            levels.append([item])

    rows = []
    for level in levels:
        level.sort(key=lambda item: item.box.left)
        row = [level[0]]
        for item in level[1:]:
            previous = row[-1].box
            between = db.Box(previous.right, min(previous.bottom, item.box.bottom),
                             item.box.left, max(previous.top, item.box.top))
            split = item.box.left - previous.right >= gap
            if not split and between.width() > 0:
                split = not (tap & db.Region(between)).is_empty()
            if split:
                rows.append(row)
                row = []
            row.append(item)
        rows.append(row)
    rows.sort(key=lambda row: (row[0].box.bottom, row[0].box.left))
    return rows


def describe_row(layout, title, row, noun):
    dbu = layout.dbu
    bottom = min(item.box.bottom for item in row) * dbu
    top = max(item.box.top for item in row) * dbu
    left = row[0].box.left * dbu
    right = row[-1].box.right * dbu
    count = f"{len(row)} {noun}" + ("" if len(row) == 1 else "s")
    return (f"{title}: y {number(bottom)} to {number(top)}, x {number(left)} to {number(right)}, "
            f"{count}, left end {row[0].state}, right end {row[-1].state}")


# RINGS

def find_rings(tap, implant, kind):
    rings = []
    for polygon in (tap & implant).merged().each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole)))
            rings.append((kind, polygon, inner))
    return rings


def holds(inner, gates):
    return (gates - gates.inside(db.Region(inner))).is_empty()


def closed_around(region, gates):
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            if holds(db.Polygon(list(polygon.each_point_hole(hole))), gates):
                return True
    return False


# The gap of an open P+ ring: a P+ tap polygon whose bounding box holds the pair, and the part
# of that box's outline that the pocket around the pair reaches.
def ring_gap(layout, p_tap, gates):
    pair_box = gates.bbox()
    for polygon in p_tap.merged().each():
        box = polygon.bbox()
        if not box.contains(pair_box.p1) or not box.contains(pair_box.p2):
            continue
        outline = db.Region(box)
        pocket = (outline - db.Region(polygon)).interacting(gates)
        opening = pocket.edges() & outline.edges()
        if not opening.is_empty():
            return place(opening.bbox(), layout.dbu)
    return None


def pair_ring_problem(layout, tap, psdm, nsdm, gates):
    p_tap = tap & psdm
    if closed_around(p_tap, gates):
        return None
    if closed_around(tap & nsdm, gates):
        return "the tap ring around the input pair is N+ (under nsdm), not P+"
    if closed_around(tap, gates):
        return "the tap ring around the input pair is not P+ all round"
    gap = ring_gap(layout, p_tap, gates)
    if gap is not None:
        return f"the P+ ring around the input pair is open at {gap}"
    return "the input pair has no P+ ring"


# CHECK

def row_problems(rows, noun):
    groups = {}
    for index, row in enumerate(rows, 1):
        for side, item in (("left", row[0]), ("right", row[-1])):
            if not item.dummy:
                groups.setdefault((side, item.kind), []).append(str(index))
    problems = []
    for (side, kind), numbers in sorted(groups.items()):
        plural = "s" if len(numbers) > 1 else ""
        problems.append(f"no dummy at the {side} end of {noun}{plural} {' '.join(numbers)} ({kind})")
    return problems


def check(gds, cell_name, ports):
    if db is None:
        raise BadInput(f"{sys.executable} has no klayout module")
    layout = Layout(gds, cell_name)
    nets = Nets(layout)
    labels = read_labels(layout, nets)
    for port in ports:
        if port not in labels:
            raise BadInput(f"no {port} label on a metal of {cell_name}")

    problems = []
    fingers = find_fingers(layout, nets, problems)
    segments = find_segments(layout, nets, problems)
    pair_nets = set().union(*(labels[port] for port in ports))
    pair = [finger for finger in fingers if finger.gate in pair_nets]
    for port in ports:
        if not any(finger.gate in labels[port] for finger in pair):
            raise BadInput(f"no finger of {cell_name} has its gate on {port}")
    gates = db.Region()
    for finger in pair:
        gates.insert(finger.box)
    print(f"input pair: {len(pair)} fingers with gates on {' '.join(ports)}")

    tap = layout.region(TAP)
    psdm = layout.region(PSDM)
    nsdm = layout.region(NSDM)
    all_gates = db.Region()
    for finger in fingers:
        all_gates.insert(finger.box)
    all_bodies = db.Region()
    for segment in segments:
        all_bodies.insert(segment.box)
    rings = find_rings(tap, psdm, "P+") + find_rings(tap, nsdm, "N+")
    rings.sort(key=lambda ring: (ring[2].bbox().bottom, ring[2].bbox().left))
    for index, (kind, polygon, inner) in enumerate(rings, 1):
        box = polygon.bbox()
        held = all_gates.inside(db.Region(inner)).count()
        held_segments = all_bodies.inside(db.Region(inner)).count()
        note = f" and {held_segments} resistor segments" if held_segments else ""
        note += ", the input pair" if kind == "P+" and holds(inner, gates) else ""
        print(f"ring {index}: {kind} x {number(box.left * layout.dbu)} to {number(box.right * layout.dbu)}, "
              f"y {number(box.bottom * layout.dbu)} to {number(box.top * layout.dbu)}, "
              f"holds {held} fingers{note}")
    ring_problem = pair_ring_problem(layout, tap, psdm, nsdm, gates)
    if ring_problem:
        problems.insert(0, ring_problem)

    rows = find_rows(layout, fingers, tap)
    for index, row in enumerate(rows, 1):
        print(describe_row(layout, f"row {index}", row, "finger"))
    resistor_rows = find_rows(layout, segments, tap)
    for index, row in enumerate(resistor_rows, 1):
        print(describe_row(layout, f"resistor row {index}", row, "segment"))
    problems += row_problems(rows, "row")
    problems += row_problems(resistor_rows, "resistor row")

    dummies = sum(item.dummy for item in fingers + segments)
    counts = f"rings {len(rings)} rows {len(rows)} dummies {dummies} resistor rows {len(resistor_rows)}"
    if problems:
        print(f"guard: FAIL {counts}: {', '.join(problems)}")
        return 1
    print(f"guard: PASS {counts}")
    return 0


def main(arguments):
    if len(arguments) < 3:
        print("guard: usage: guard.py GDS CELL PORT...", file=sys.stderr)
        return 2
    try:
        return check(arguments[0], arguments[1], arguments[2:])
    except BadInput as error:
        sys.stdout.flush()
        print(f"guard: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
