import sys

import klayout.db as db

CASES = {
    "clean": "two rows ABBA and BAAB with a dummy at each end, a P+ ring, a resistor row and a MiM capacitor",
    "gap": "the right side of the ring is cut by 1 um",
    "gap_5nm": "the right side of the ring is cut by 5 nm",
    "no_left": "row 1 has no dummy at its left end",
    "no_right": "row 1 has no dummy at its right end",
    "second_row": "row 2 has no dummy at its left end, row 1 is complete",
    "ring_n": "the ring is N+ tap (nsdm) instead of P+",
    "no_ring": "no tap ring at all",
    "half_tied": "the right end finger of row 1 has its gate and left side on VSS and its right side on TAIL",
    "resistor": "the resistor row has no dummy at its right end",
    "no_urpm": "the resistor row without its urpm implant",
    "apart_1999": "the right dummy of row 1 is 1.999 um from the next gate",
    "apart_2000": "the right dummy of row 1 is 2.000 um from the next gate",
    "shift_1nm": "the right dummy of row 1 sits 1 nm higher than the row",
    "shift_2nm": "the right dummy of row 1 sits 2 nm higher than the row",
    "tap_between": "a tap strip lies between row 1 and its right dummy",
    "no_labels": "the clean layout without port labels",
}

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
URPM = (79, 20)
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
CAPM = (89, 44)
LI_LABEL = (67, 5)
MET4_LABEL = (71, 5)

# SIZES (um)
STRIP = 0.5             # source/drain strip between gates
LENGTH = 0.5            # gate length
WIDTH = 2.0             # finger width
ISLAND_GAP = 0.3        # diffusion to diffusion
TRACK = 0.5             # metal1 track pitch
COLUMN = 0.6            # metal2 column pitch

SD_NETS = ["VSS", "TAIL", "FN", "FP"]
GATE_NETS = ["VSS", "INP", "INN"]
COLUMNS = ["VSS", "TAIL", "FN", "FP", "INP", "INN"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("guard_pair")
        self.tracks = {}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(name, x, y))

    def contact(self, layer, x, y):
        self.box(layer, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def track(self, net, y, x):
        self.tracks.setdefault((net, y), []).append(x)


# ISLANDS
# An island is one diffusion with its gates, and strips holds the nets of the n + 1 strips around
# the n gates.  Strips run down in li to their tracks, gates up from a poly head.
def island(drawing, x, bottom, strips, gates, sd_tracks, gate_tracks):
    count = len(gates)
    width = (count + 1) * STRIP + count * LENGTH
    top = bottom + WIDTH
    drawing.box(DIFF, x, bottom, x + width, top)
    drawing.box(NSDM, x - 0.125, bottom - 0.125, x + width + 0.125, top + 0.125)
    for index, net in enumerate(strips):
        centre = x + index * (STRIP + LENGTH) + STRIP / 2
        track_y = sd_tracks[net]
        drawing.contact(LICON, centre, bottom + WIDTH / 2)
        drawing.box(LI, centre - 0.085, track_y - 0.085, centre + 0.085, bottom + WIDTH / 2 + 0.085)
        drawing.contact(MCON, centre, track_y)
        drawing.track(net, track_y, centre)
    for index, net in enumerate(gates):
        left = x + STRIP + index * (STRIP + LENGTH)
        centre = left + LENGTH / 2
        track_y = gate_tracks[net]
        drawing.box(POLY, left, bottom - 0.13, left + LENGTH, top + 0.6)
        drawing.contact(LICON, centre, top + 0.4)
        drawing.box(LI, centre - 0.085, top + 0.315, centre + 0.085, track_y + 0.085)
        drawing.contact(MCON, centre, track_y)
        drawing.track(net, track_y, centre)
    return x + width


def row(drawing, bottom, pattern, case, number):
    sd_tracks = {net: bottom - 0.5 - index * TRACK for index, net in enumerate(SD_NETS)}
    gate_tracks = {net: bottom + WIDTH + 0.9 + index * TRACK for index, net in enumerate(GATE_NETS)}
    drain = {"A": "FN", "B": "FP"}
    gate = {"A": "INP", "B": "INN"}
    strips = [drain[pattern[0]]]
    for index, device in enumerate(pattern):
        strips.append("TAIL" if index % 2 == 0 else drain[device])
    gates = [gate[device] for device in pattern]

    left_dummy = not (case == "no_left" and number == 1 or case == "second_row" and number == 2)
    right_dummy = not (case == "no_right" and number == 1)
    x = 1.0
    if left_dummy:
        x = island(drawing, x, bottom, ["VSS", "VSS"], ["VSS"], sd_tracks, gate_tracks) + ISLAND_GAP
    else:
        x += 2 * STRIP + LENGTH + ISLAND_GAP
    x = island(drawing, x, bottom, strips, gates, sd_tracks, gate_tracks)
    if not right_dummy:
        return

    # The gap between the last gate of the row and the dummy gate is 2 * STRIP + ISLAND_GAP.
    gap = ISLAND_GAP
    right_bottom = bottom
    outer = "VSS"
    if number == 1:
        gap = {"apart_1999": 1.999, "apart_2000": 2.0}.get(case, 2 * STRIP + ISLAND_GAP) - 2 * STRIP
        right_bottom += {"shift_1nm": 0.001, "shift_2nm": 0.002}.get(case, 0.0)
        if case == "half_tied":
            outer = "TAIL"
        if case == "tap_between":
            drawing.box(TAP, x + gap / 2 - 0.05, bottom, x + gap / 2 + 0.05, bottom + WIDTH)
            drawing.box(PSDM, x + gap / 2 - 0.05, bottom, x + gap / 2 + 0.05, bottom + WIDTH)
    island(drawing, x + gap, right_bottom, ["VSS", outer], ["VSS"], sd_tracks, gate_tracks)


# ROUTES
# Each track runs in metal1 to its net's metal2 column right of the ring.  The port columns
# climb to metal4, where the labels are.
def routes(drawing, column_x, labels):
    tops = {}
    for (net, y), xs in drawing.tracks.items():
        x = column_x[net]
        drawing.box(MET1, min(xs) - 0.145, y - 0.145, x + 0.145, y + 0.145)
        drawing.box(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for net, x in column_x.items():
        ys = [y for (track_net, y) in drawing.tracks if track_net == net]
        top = max(ys) + 1.0 + COLUMNS.index(net)
        tops[net] = top
        drawing.box(MET2, x - 0.14, min(ys) - 0.14, x + 0.14, top + 0.2)
        if net not in ("VSS", "INP", "INN"):
            continue
        drawing.box(VIA2, x - 0.1, top - 0.1, x + 0.1, top + 0.1)
        drawing.box(MET3, x - 0.2, top - 0.2, x + 0.2, top + 0.2)
        drawing.box(VIA3, x - 0.1, top - 0.1, x + 0.1, top + 0.1)
        drawing.box(MET4, x - 0.3, top - 0.3, x + 2.0, top + 0.3)
        if labels:
            drawing.text(MET4_LABEL, net, x + 1.0, top)
    return tops


def ring(drawing, x0, y0, x1, y1, case):
    if case == "no_ring":
        return
    implant = NSDM if case == "ring_n" else PSDM
    cut = {"gap": 1.0, "gap_5nm": 0.005}.get(case, 0.0)
    middle = (y0 + y1) / 2
    sides = [(x0, y0, x1, y0 + 0.3), (x0, y1 - 0.3, x1, y1), (x0, y0, x0 + 0.3, y1)]
    if cut:
        sides += [(x1 - 0.3, y0, x1, middle - cut / 2), (x1 - 0.3, middle + cut / 2, x1, y1)]
    else:
        sides.append((x1 - 0.3, y0, x1, y1))
    for side in sides:
        drawing.box(TAP, *side)
        drawing.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)


# RESISTORS
# Segments of 0.35 um poly under one urpm, body 4 um.  R1 and R2 meet at the bottom, R1 has the
# label RA on its top head, and a dummy has li from head to head.
def resistors(drawing, x, bottom, case, labels):
    kinds = ["dummy", "R1", "R2"] + ([] if case == "resistor" else ["dummy"])
    body = 4.0
    head = 0.6
    top = bottom + 2 * head + body
    for index, kind in enumerate(kinds):
        left = x + index * 0.83
        centre = left + 0.175
        drawing.box(POLY, left, bottom, left + 0.35, top)
        drawing.box(POLY_RES, left, bottom + head, left + 0.35, top - head)
        for y in (bottom + head / 2, top - head / 2):
            drawing.contact(LICON, centre, y)
            drawing.box(LI, centre - 0.125, y - 0.2, centre + 0.125, y + 0.2)
        if kind == "dummy":
            drawing.box(LI, centre - 0.125, bottom + head / 2, centre + 0.125, top - head / 2)
    first = x + 0.83 + 0.175
    drawing.box(LI, first - 0.125, bottom + head / 2 - 0.2, first + 0.83 + 0.125, bottom + head / 2 + 0.2)
    if labels:
        drawing.text(LI_LABEL, "RA", first, top - head / 2)
    right = x + (len(kinds) - 1) * 0.83 + 0.35
    if case != "no_urpm":
        drawing.box(URPM, x - 0.4, bottom - 0.4, right + 0.4, top + 0.4)
    drawing.box(PSDM, x - 0.4, bottom - 0.4, right + 0.4, top + 0.4)


# MIM CAPACITOR
# From INP (capm, via3 to metal4) to VSS (metal3 plate, strapped to the VSS column).  Via3 on
# capm must not join the metal3 plate below it.
def capacitor(drawing, column_x, tops):
    vss = tops["VSS"]
    inp = tops["INP"]
    drawing.box(MET3, 20.0, vss - 2.5, 23.0, vss + 0.2)
    drawing.box(MET3, column_x["VSS"], vss - 0.2, 20.0, vss + 0.2)
    drawing.box(CAPM, 20.5, vss - 2.0, 22.5, vss - 0.5)
    drawing.box(VIA3, 21.4, vss - 1.35, 21.6, vss - 1.15)
    drawing.box(MET4, 21.3, vss - 1.45, 21.7, inp + 0.3)
    drawing.box(MET4, column_x["INP"] + 1.9, inp - 0.3, 21.7, inp + 0.3)


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in CASES:
        print(f"pair.py: usage: pair.py CASE OUT.gds (CASE: {' '.join(CASES)})", file=sys.stderr)
        return 2
    case, path = arguments
    drawing = Drawing()
    row(drawing, 0.0, "ABBA", case, 1)
    row(drawing, 6.5, "BAAB", case, 2)
    ring(drawing, -0.2, -2.8, 12.8, 11.4, case)
    column_x = {net: 14.0 + index * COLUMN for index, net in enumerate(COLUMNS)}
    tops = routes(drawing, column_x, case != "no_labels")
    capacitor(drawing, column_x, tops)
    resistors(drawing, 20.0, 0.0, case, case != "no_labels")
    drawing.layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
