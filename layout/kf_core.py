import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from kanfilt import core, synth  # noqa: E402
from kanfilt.cells import UNIT as FINGER  # noqa: E402
from kanfilt.kit import LAYERS  # noqa: E402

LABELS = {"met1": (68, 5, 16), "met2": (69, 5, 16), "met3": (70, 5, 16), "met4": (71, 5, 16)}

# band rows, from the bottom of the p-tap ring
# every row above the nmos gate stands as far above its end as it did over the 3.6 um gate
NMOS_LENGTH = FINGER["ln"]
NMOS_SHARE = FINGER["wn"] / FINGER["wp"]
RISE = NMOS_LENGTH - 3.6
VSS_TAP = (0.20, 0.60)
VSS_LI = (0.20, 1.10)
VSS_MET1 = (0.10, 0.75)
NMOS_GATE = (1.155, 1.155 + NMOS_LENGTH)
NMOS_DIFF = (0.87, NMOS_GATE[1] + 0.285)
NMOS_SOURCE = 0.93
NMOS_DRAIN = NMOS_GATE[1] + 0.055
RING_TAP = (5.31 + RISE, 5.71 + RISE)
NMOS_SELECT = (0.735, 5.165 + RISE)
NWELL_BOTTOM = 6.00 + RISE
# an n-tap row at the foot of the well as well, no pmos is then more than 15 um from a tap
WELL_TAP = (6.25 + RISE, 6.65 + RISE)

# pmos rows on one grid, each inverter of a group on its own slot of it, so that the inner nodes of every
# inverter run as unbroken local interconnect lines across the other inverters' rungs and diffusion
ROW_ZERO = 15.95 + RISE
ROW_PITCH = 0.34
SLOTS = 4
STACK = 12
# rows with no line, where the gate column contacts each spine, so that no spine is fed over more than
# five rungs from one end
ZONE = 0.76
ZONES_AFTER = (5, 10)
SPINE_CONTACT = ROW_ZERO - 0.51
PMOS_CONTACTS = (-0.6, 0.0, 0.6)
# the drain and source rows of a finger carry its whole current, so they take as many contacts as fit, each
# p diffusion contact being some 585 ohm
DRAIN_CONTACTS = (-0.68, -0.34, 0.0, 0.34, 0.68)
SOURCE_CONTACTS = (-0.85, -0.51, -0.17, 0.17, 0.51, 0.85)

# state tracks on metal 3 over the well between its lower tap and the pmos, where nothing under them differs
# from side to side, the output pair nearest the array, the input pair above it, each pair between vss shields
TRACKS = {name: (middle + RISE, width) for name, (middle, width) in {
    "shield0": (7.15, 0.5), "p1p": (8.3, 1.2), "p1n": (9.8, 1.2), "shield1": (10.95, 0.5),
    "p2p": (12.1, 1.2), "p2n": (13.6, 1.2), "shield2": (14.75, 0.5)}.items()}
STACK_PITCH = 2.0
STITCH_PITCH = 6.0

# fingers of one block share their rungs, blocks of different gates stand a spine apart
STRIP_GAP = 0.27
# the zone contacts in the gap keep 0.235 um to both strips
BLOCK_GAP = 0.64
# poly spacing from a contact pad of a two-slot group to the rung ends of the dummy before it
GRID_MARGIN = 0.225
# room at a cell boundary where the two pairs change places
CROSSOVER_SPACE = 7.0

# unit capacitor cell and its routing channel, the state pair wide, a trim group pair narrow
UNIT = core.UNIT_MIM_UM
PLATE = 0.14
CHANNEL_MARGIN = 1.25
TRACK_SPACE = 0.30
CHANNEL_WIDTHS = (0.37, 1.0, 1.0, 0.37, 0.37, 0.37, 0.37)
CHANNEL = sum(CHANNEL_WIDTHS) + TRACK_SPACE * (len(CHANNEL_WIDTHS) - 1)
PITCH_X = UNIT + 2 * PLATE + 2 * CHANNEL_MARGIN + CHANNEL
PITCH_Y = 8.50
TOP_STUB = 5.0
CONTACT_X = 6.3
BOTTOM_STUB = 0.435
NARROW = 0.37

BUS_PITCH = 0.60
DROP = 1.0
# a hole in a strap keeps the 0.4 um that wide metal 4 needs
HOLE = 0.45
RISER = 3.0


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, port=True):
        number, texttype, pin = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))
        if port:
            x, y = snap(x), snap(y)
            self.cell.add(gdstk.rectangle((x - 0.07, y - 0.07), (x + 0.07, y + 0.07), layer=number, datatype=pin))

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.29)

    def via1(self, x, y, track=False):
        # a via onto a track needs no pad of its own, and its metal 1 pad stays inside a 0.29 um column
        self.square("via1", x, y, 0.15)
        if track:
            self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        else:
            self.square("met1", x, y, 0.32)
            self.square("met2", x, y, 0.32)

    def via2(self, x, y, track=False):
        self.square("via2", x, y, 0.20)
        self.square("met3", x, y, 0.37)
        if not track:
            self.square("met2", x, y, 0.37)

    def stack(self, x, y):
        # metal 1 column up to a metal 3 track
        self.square("via1", x, y, 0.15)
        self.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.square("met2", x, y, 0.37)
        self.square("via2", x, y, 0.20)

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        # an array of cuts inside a box, each margin from its edge
        count_x = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
        count_y = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        first_x = snap((x0 + x1 - span_x) / 2 + size / 2)
        first_y = snap((y0 + y1 - span_y) / 2 + size / 2)
        for i in range(count_x):
            for j in range(count_y):
                self.square(layer, first_x + i * (size + space), first_y + j * (size + space), size)

    def jumper(self, x0, x1, y0, y1):
        # metal 4 over a metal 3 track, landed by via3 arrays on pads at its two ends
        self.box("met4", x0, y0, x1, y1)
        for low, high in ((y0, y0 + 0.8), (y1 - 0.8, y1)):
            self.box("met3", x0, low, x1, high)
            self.cuts("via3", x0, low, x1, high, 0.2, 0.2, 0.1)

    def twin(self, x0, x1, y0, y1, landed):
        # the shape of a jumper on the other side of a pair, landed at one end only, so both sides see alike
        self.box("met4", x0, y0, x1, y1)
        low, high = (y0, y0 + 0.8) if landed == "low" else (y1 - 0.8, y1)
        self.cuts("via3", x0, low, x1, high, 0.2, 0.2, 0.1)

    def zone_contact(self, x, y):
        # short pads, the zone between two lines leaves room for a 0.33 um local interconnect pad
        self.square("licon", x, y, 0.17)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.mcon(x, y)

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.square("poly", x, y, 0.37)
        self.box("li", x - 0.1, y - 0.185, x + 0.1, y + 0.185)
        self.mcon(x, y)

    def shifted(self, other, dx, dy):
        self.cell.add(*[polygon.copy().translate(dx, dy) for polygon in other.cell.polygons])
        self.cell.add(*[gdstk.Label(label.text, (label.origin[0] + dx, label.origin[1] + dy),
                                    layer=label.layer, texttype=label.texttype) for label in other.cell.labels])


def centre(left, width):
    # on the grid, so that a contact over a 1.035 um finger keeps its exact size
    return snap(left + width / 2)


def contact_columns(left, width):
    middle = centre(left, width)
    if width >= 0.97:
        return [middle - 0.34, middle, middle + 0.34]
    return [middle - 0.17, middle + 0.17] if width >= 0.8 else [middle]


# transconductor band

def origin(slots):
    # a group of two slots stands on a grid of its own, its rows at half the rung pitch and its sources on the
    # first source rows of the full grid, so that the diffusion between its rungs is a third as long
    return ROW_ZERO + ROW_PITCH * (SLOTS - slots) * STACK


def zones_below(index, slots=SLOTS):
    return sum(1 for after in ZONES_AFTER if index >= slots * after + slots)


def row_y(index, slots=SLOTS):
    # centre of pmos row index, the rows slots * k + slot belong to the inverters on that slot
    return origin(slots) + ROW_PITCH * index + ZONE * zones_below(index, slots)


def rung_y(slot, k, slots=SLOTS):
    # centre of rung k (1 to 12) of a slot, half way between its rows on the regular grid
    index = slots * k - slots // 2 + slot
    return origin(slots) + ROW_PITCH * index + ZONE * zones_below(index, slots)


def zone_y(after, slots=SLOTS):
    # the contact row between the rungs of the lower and the upper half of the slots
    return (rung_y(slots // 2 - 1, after + 1, slots) + rung_y(slots // 2, after + 1, slots)) / 2


def spine_contact(slots=SLOTS):
    return origin(slots) - 0.51


LAST_ROW = SLOTS * STACK + SLOTS - 1
PMOS_TOP = row_y(LAST_ROW) + 0.145
RAIL_TAP = (PMOS_TOP + 0.28, PMOS_TOP + 0.68)
RAIL_LI = (row_y(SLOTS * STACK) - 0.085, RAIL_TAP[1])
RAIL_MET1 = (RAIL_TAP[0] - 0.15, RAIL_TAP[1] + 0.25)
NWELL_TOP = RAIL_MET1[1] + 0.05
BAND_HEIGHT = NWELL_TOP
LVT_PMOS = (rung_y(0, 1) - 0.175 - 0.18, rung_y(SLOTS - 1, STACK) + 0.175 + 0.18)
STRAP_SPLIT = 15.45 + RISE
VSS_STRAP = (-0.05, STRAP_SPLIT - 0.25)
RAIL_STRAP = (STRAP_SPLIT + 0.25, NWELL_TOP + 0.05)
# the part of the vss strap below the holes of the drops
VSS_LANDING = (VSS_STRAP[0], 5.85 + RISE)
VIA4_PITCH = 10.0


def track_span(name):
    middle, width = TRACKS[name]
    return middle - width / 2, middle + width / 2


def edge(name, side):
    low, high = track_span(name)
    return low if side == "low" else high


# a pair leaving the band downwards: p straight into the lower track, n on metal 4 from a pad in the gap of
# the lower shield; a pair arriving from above: n straight into the upper track, p on metal 4 from a pad in
# the gap of the middle shield
DROP_PAD = (edge("shield0", "high") - 0.8, edge("shield0", "high"))
DROP_JUMP = (DROP_PAD[0], edge("p1n", "high"))
ARRIVE_PAD = (edge("shield1", "low"), edge("shield1", "low") + 0.8)
ARRIVE_JUMP = (TRACKS["p1p"][0] - 0.4, ARRIVE_PAD[1])


def strip(drawing, x, width, slot, ends=True, slots=SLOTS):
    # one pmos strip of a slot, contacted at every row of the slot, and the nmos finger under it
    drawing.box("diff", x, row_y(slot, slots) - 0.145, x + width, row_y(slots * STACK + slot, slots) + 0.145)
    for index in range(STACK + 1):
        y = row_y(slots * index + slot, slots)
        offsets = PMOS_CONTACTS
        if ends and index == 0:
            offsets = DRAIN_CONTACTS
        elif ends and index == STACK:
            offsets = SOURCE_CONTACTS
        for offset in offsets:
            drawing.square("licon", centre(x, width) + offset, y, 0.17)
    nmos = width * NMOS_SHARE
    left = snap(x + (width - nmos) / 2)
    drawing.box("diff", left, NMOS_DIFF[0], left + nmos, NMOS_DIFF[1])
    for middle in contact_columns(left, nmos):
        for bottom in (NMOS_SOURCE, NMOS_DRAIN):
            drawing.box("licon", middle - 0.085, bottom, middle + 0.085, bottom + 0.17)
    return left, left + nmos


def gates(drawing, left, right, slot, nmos_right, zones=True, slots=SLOTS):
    # nmos gate bar, pmos rungs joined by a spine on the left, contacted below the pmos and in the zones
    column = left - BLOCK_GAP / 2
    drawing.box("poly", column - 0.185, NMOS_GATE[0], snap(nmos_right + 0.13), NMOS_GATE[1])
    for k in range(1, STACK + 1):
        y = rung_y(slot, k, slots)
        drawing.box("poly", left - 0.235, y - 0.175, right + 0.13, y + 0.175)
    drawing.box("poly", left - 0.235, spine_contact(slots), left - 0.085, rung_y(slot, STACK, slots) + 0.175)
    drawing.poly_contact(column, sum(NMOS_GATE) / 2)
    drawing.poly_contact(column, spine_contact(slots))
    if zones:
        for after in ZONES_AFTER:
            drawing.zone_contact(column, zone_y(after, slots))
    return column


def dummy(drawing, left):
    # gates and diffusions on the supplies
    width = 2.0
    nmos_left, nmos_right = strip(drawing, left, width, 0, ends=False)
    column = gates(drawing, left, left + width, 0, nmos_right, zones=False)
    nmos_contact = sum(NMOS_GATE) / 2
    middle = centre(left, width)
    drawing.box("li", nmos_left + 0.005, VSS_LI[0], nmos_right - 0.005, NMOS_DRAIN + 0.25)
    drawing.box("li", column - 0.1, nmos_contact - 0.185, nmos_right - 0.005, nmos_contact + 0.185)
    drawing.box("li", middle - 0.255, SPINE_CONTACT - 0.185, middle + 0.255, RAIL_LI[0] + 0.1)
    drawing.box("li", column - 0.1, SPINE_CONTACT - 0.185, middle, SPINE_CONTACT + 0.185)
    for index in range(STACK + 1):
        y = row_y(SLOTS * index)
        drawing.box("li", middle - 0.765, y - 0.085, middle + 0.765, y + 0.085)
    return left + width


def inverters(inp, inn, outp, outn, cross):
    # gate, output, finger width and slot of the six inverters of kf_gm
    return {"sn": (inp, outn, 1.0, 0), "sp": (inn, outp, 1.0, 1), "an": (outn, outn, 1.0, 0),
            "ap": (outp, outp, 1.0, 1), "cn": (outn, outp, cross, 2), "cp": (outp, outn, cross, 3)}


def runs(sequence):
    # a finger sequence as blocks of one inverter
    blocks = []
    for name in sequence:
        if blocks and blocks[-1][0] == name:
            blocks[-1][1] += 1
        else:
            blocks.append([name, 1])
    return [tuple(block) for block in blocks]


def pair_sequence(count):
    # ABBA, an odd count puts one AB at the centre
    half = count // 2
    before = half - half // 2
    return ["sn", "sp", "sp", "sn"] * before + ["sn", "sp"] * (count % 2) + ["sn", "sp", "sp", "sn"] * (half // 2)


def common_sequence(count):
    # ABCDDCBA, an odd count ends on ABCD, which leaves each centroid within half a finger pitch
    period = ["an", "cn", "cp", "ap", "ap", "cp", "cn", "an"]
    return period * (count // 2) + period[:4] * (count % 2)


def group(drawing, left, blocks, nets, columns):
    # blocks side by side, the inner nodes of each inverter on its slot's lines across the whole group
    slots = grid_slots(blocks, nets)
    x = left
    right = left
    for name, count in blocks:
        gate, out, scale, slot = nets[name]
        width = 2 * scale
        lefts = [x + index * (width + STRIP_GAP) for index in range(count)]
        right = lefts[-1] + width
        nmos = [strip(drawing, finger, width, slot, slots=slots) for finger in lefts]
        column = gates(drawing, x, right, slot, nmos[-1][1], slots=slots)
        drain = row_y(slot, slots)
        # drain straps, the drain column from the tracks up past the last drain row
        drawing.box("li", lefts[0] + 0.04, drain - 0.085, right - 0.04, drain + 0.085)
        # the drain rows held high enough to enclose the outer contacts, a contact to metal 1 on every finger
        drawing.box("li", nmos[0][0] + 0.005, NMOS_DRAIN - 0.08, nmos[-1][1] - 0.005, NMOS_DRAIN + 0.25)
        middle = centre(lefts[count // 2], width)
        for finger, (nmos_left, nmos_right) in zip(lefts, nmos):
            drawing.mcon(centre(nmos_left, nmos_right - nmos_left), NMOS_DRAIN + 0.085)
            drawing.mcon(centre(finger, width), drain)
        first, last = centre(lefts[0], width), centre(lefts[-1], width)
        drawing.box("met1", first - 0.145, drain - 0.145, last + 0.145, drain + 0.145)
        first, last = centre(nmos[0][0], nmos[0][1] - nmos[0][0]), centre(nmos[-1][0], nmos[-1][1] - nmos[-1][0])
        drawing.box("met1", first - 0.145, NMOS_DRAIN - 0.06, last + 0.145, NMOS_DRAIN + 0.23)
        drawing.box("met1", middle - 0.145, NMOS_DRAIN - 0.06, middle + 0.145, row_y(slots - 1, slots) + 0.145)
        # gate column from the tracks to the last zone contact
        drawing.box("met1", column - 0.145, sum(NMOS_GATE) / 2 - 0.145, column + 0.145,
                    zone_y(ZONES_AFTER[-1], slots) + 0.145)
        columns.append((middle, out))
        columns.append((column, gate))
        x = right + BLOCK_GAP
    for slot in sorted({nets[name][3] for name, _ in blocks}):
        for index in range(1, STACK):
            y = row_y(slots * index + slot, slots)
            drawing.box("li", left + 0.04, y - 0.085, right - 0.04, y + 0.085)
    return right


def grid_slots(blocks, nets):
    # a group of the first two slots only, the signal pair, takes the grid of two slots
    return 2 if all(nets[name][3] < 2 for name, _ in blocks) else SLOTS


def cell_nets(design, name):
    # the cell's output pair and its input pair, both as the states' own p and n
    nodes = [node.split() for node in core.NODES]
    cells = {cell[0]: cell for cell in design["cells"]}
    _, row, column, value = cells[name]
    inputs = ["inp", "inn"] if column is None else list(nodes[column])
    ports = inputs[::-1] if value < 0 else inputs
    return ports + nodes[row], tuple(nodes[row]), tuple(inputs)


def band(drawing, design, order, reversed_cells=()):
    # cells left to right, each a dummy, its signal group, a dummy and its common-mode group, and a dummy at
    # the end; two cells whose pairs change places stand a crossover apart
    x = 1.5
    columns = []
    cells = []
    crossovers = []
    for index, name in enumerate(order):
        ports, outputs, inputs = cell_nets(design, name)
        pairs = {"p1": outputs, "p2": None if set(inputs) == set(outputs) else inputs}
        place = None
        if index and cells[-1]["pairs"]["p1"] == pairs["p2"] and cells[-1]["pairs"]["p2"] == pairs["p1"]:
            x = dummy(drawing, x)
            place = x + 0.3
            crossovers.append(place)
            x += CROSSOVER_SPACE
        start = x
        nets = inverters(*ports, core.CROSS_UM[name])
        signal = design["fingers"][name]
        groups = [runs(pair_sequence(signal)), runs(common_sequence(core.common_fingers(signal)))]
        if name in reversed_cells:
            groups.reverse()
        first = len(columns)
        for blocks in groups:
            x = dummy(drawing, x) + BLOCK_GAP
            if grid_slots(blocks, nets) < SLOTS:
                # the first spine and zone contacts of a two-slot group stand beside the dummy's rungs
                x += GRID_MARGIN
            x = group(drawing, x, blocks, nets, columns) + BLOCK_GAP
        cells.append({"name": name, "start": start, "end": x, "pairs": pairs, "columns": columns[first:],
                      "crossover": place})
    end = dummy(drawing, x) + 1.0 + 0.5
    return {"start": 0.0, "end": end, "cells": cells, "crossovers": crossovers}


def band_tracks(layout, extend_left=None, twists=()):
    # each track's pieces as [x0, x1, net], keyed by the track's place (p1p the lower track of the output
    # pair): a cell's pairs run from the middle of its first dummy to the middle of the next cell's, a
    # crossover hands each pair to the other slot, a twist exchanges the two tracks of the output pair
    pieces = {name: [] for name in ("p1p", "p1n", "p2p", "p2n")}
    cells = layout["cells"]
    bounds = [layout["start"] + 0.5] + [cell["start"] + 1.0 for cell in cells[1:]] + [layout["end"] - 0.5]
    for index, cell in enumerate(cells):
        for slot in ("p1", "p2"):
            pair = cell["pairs"][slot]
            if pair is None:
                continue
            for side, net in zip("pn", pair):
                low, high = bounds[index], bounds[index + 1]
                if index + 1 < len(cells) and cells[index + 1]["crossover"] is not None:
                    g = crossover_geometry(cells[index + 1]["crossover"])
                    high = {"p1p": g["x0"], "p1n": g["x0"], "p2p": g["xc"], "p2n": g["xd"]}[slot + side] + 0.6
                elif index + 1 < len(cells):
                    high -= 0.3
                if cell["crossover"] is not None:
                    g = crossover_geometry(cell["crossover"])
                    low = {"p1p": g["xc"], "p1n": g["xd"], "p2p": g["x1"], "p2n": g["x1"]}[slot + side] - 0.6
                elif index:
                    low += 0.3
                pieces[slot + side].append([low, high, net])
    # equal neighbours join across their boundary
    merged = {}
    for name, items in pieces.items():
        result = []
        for item in items:
            if result and result[-1][2] == item[2] and item[0] - result[-1][1] < 0.7:
                result[-1][1] = item[1]
            else:
                result.append(item)
        merged[name] = result
    if extend_left is not None:
        for name in ("p1p", "p1n"):
            merged[name][0][0] = extend_left
    for x in twists:
        lower = next(item for item in merged["p1p"] if item[0] < x < item[1])
        upper = next(item for item in merged["p1n"] if item[0] < x < item[1])
        index = merged["p1p"].index(lower)
        merged["p1p"][index:index + 1] = [[lower[0], x - 0.9, lower[2]], [x - 0.6, lower[1], upper[2]]]
        index = merged["p1n"].index(upper)
        merged["p1n"][index:index + 1] = [[upper[0], x + 0.6, upper[2]], [x + 0.9, upper[1], lower[2]]]
    return merged


def net_at(pieces, name, x):
    return next((net for x0, x1, net in pieces[name] if x0 <= x <= x1), None)


def track_of(pieces, net, x):
    # the track that carries a net at x, clear of the ends of its piece
    for name, items in pieces.items():
        for x0, x1, other in items:
            if other == net and x0 + 0.185 <= x <= x1 - 0.185:
                return name
    raise ValueError(f"no track for {net} at {x:.2f}")


def crossover_geometry(x):
    # the left output pair climbs to the input slot on metal 4, the left input pair steps down on metal 3
    return {"x0": x + 0.6, "xb": x + 2.1, "xc": x + 2.4, "xa": x + 3.6, "xd": x + 4.0, "x1": x + 5.9}


def supply_stack(drawing, x, y):
    # rail or vss line up to its metal 4 strap
    drawing.box("met2", x, y - 0.30, x + 1.2, y + 0.30)
    drawing.box("met3", x, y - 0.325, x + 1.2, y + 0.325)
    for offset in (0.2, 0.6, 1.0):
        drawing.square("via1", x + offset, y, 0.15)
    for offset in (0.3, 0.9):
        drawing.square("via2", x + offset, y, 0.20)
        drawing.square("via3", x + offset, y, 0.20)


def overlaps(low, high, spans, margin=0.0):
    return any(low - margin < end and start < high + margin for start, end in spans)


def strap(drawing, x0, x1, y0, y1, holes):
    number, datatype = LAYERS["met4"]
    shape = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)))
    cuts = [gdstk.rectangle((snap(a), snap(b)), (snap(c), snap(d))) for a, b, c, d in holes]
    result = gdstk.boolean(shape, cuts, "not", layer=number, datatype=datatype) if cuts else \
        [gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype)]
    drawing.cell.add(*result)


def band_frame(drawing, layout, pieces, holes, gaps, keep_out, shield_start=None):
    # wells, taps, supply lines, state tracks, shields and straps of one band
    ring_left, ring_right = layout["start"], layout["end"]
    drawing.box("tap", ring_left, VSS_TAP[0], ring_right, VSS_TAP[1])
    drawing.box("tap", ring_left, RING_TAP[0], ring_right, RING_TAP[1])
    drawing.box("tap", ring_left, VSS_TAP[0], ring_left + 0.4, RING_TAP[1])
    drawing.box("tap", ring_right - 0.4, VSS_TAP[0], ring_right, RING_TAP[1])
    drawing.box("psdm", ring_left - 0.13, VSS_TAP[0] - 0.13, ring_right + 0.13, NMOS_SELECT[0])
    drawing.box("psdm", ring_left - 0.13, NMOS_SELECT[1], ring_right + 0.13, RING_TAP[1] + 0.13)
    drawing.box("psdm", ring_left - 0.13, VSS_TAP[0] - 0.13, ring_left + 0.535, RING_TAP[1] + 0.13)
    drawing.box("psdm", ring_right - 0.535, VSS_TAP[0] - 0.13, ring_right + 0.13, RING_TAP[1] + 0.13)
    drawing.box("nsdm", ring_left + 0.535, NMOS_SELECT[0], ring_right - 0.535, NMOS_SELECT[1])
    drawing.box("li", ring_left, VSS_LI[0], ring_right, VSS_LI[1])
    drawing.box("li", ring_left, RING_TAP[0], ring_right, RING_TAP[1])
    drawing.box("li", ring_left, VSS_LI[0], ring_left + 0.4, RING_TAP[1])
    drawing.box("li", ring_right - 0.4, VSS_LI[0], ring_right, RING_TAP[1])
    x = ring_left + 0.3
    while x < ring_right - 0.3:
        drawing.square("licon", x, sum(VSS_TAP) / 2, 0.17)
        drawing.square("licon", x, sum(RING_TAP) / 2, 0.17)
        x += 0.51
    y = VSS_TAP[1] + 0.3
    while y < RING_TAP[0] - 0.2:
        drawing.square("licon", ring_left + 0.2, y, 0.17)
        drawing.square("licon", ring_right - 0.2, y, 0.17)
        y += 0.51
    drawing.box("met1", ring_left, VSS_MET1[0], ring_right, VSS_MET1[1])
    x = ring_left + 0.3
    while x < ring_right - 0.3:
        drawing.mcon(x, sum(VSS_TAP) / 2)
        x += 0.5
    drawing.box("lvtn", ring_left + 0.6, NMOS_GATE[0] - 0.18, ring_right - 0.6, NMOS_GATE[1] + 0.18)

    # n-well on the rail with its tap rows, the lower one joined to the rail at both ends
    drawing.box("nwell", ring_left - 0.5, NWELL_BOTTOM, ring_right + 0.5, NWELL_TOP)
    drawing.box("tap", ring_left, WELL_TAP[0], ring_right, WELL_TAP[1])
    drawing.box("nsdm", ring_left - 0.13, WELL_TAP[0] - 0.13, ring_right + 0.13, WELL_TAP[1] + 0.13)
    drawing.box("li", ring_left, WELL_TAP[0], ring_right, WELL_TAP[1])
    for end in (ring_left, ring_right - 0.4):
        drawing.box("li", end, WELL_TAP[0], end + 0.4, RAIL_LI[1])
    x = ring_left + 0.3
    while x < ring_right - 0.3:
        drawing.square("licon", x, sum(WELL_TAP) / 2, 0.17)
        x += 0.51
    drawing.box("psdm", ring_left, row_y(0) - 0.27, ring_right, PMOS_TOP + 0.125)
    drawing.box("nsdm", ring_left - 0.13, PMOS_TOP + 0.125, ring_right + 0.13, RAIL_TAP[1] + 0.13)
    drawing.box("tap", ring_left, RAIL_TAP[0], ring_right, RAIL_TAP[1])
    drawing.box("li", ring_left, RAIL_LI[0], ring_right, RAIL_LI[1])
    drawing.box("lvtn", ring_left + 0.6, LVT_PMOS[0], ring_right - 0.6, LVT_PMOS[1])
    x = ring_left + 0.3
    while x < ring_right - 0.3:
        drawing.square("licon", x, sum(RAIL_TAP) / 2, 0.17)
        x += 0.51
    drawing.box("met1", ring_left, RAIL_MET1[0], ring_right, RAIL_MET1[1])
    x = ring_left + 0.3
    while x < ring_right - 0.3:
        drawing.mcon(x, sum(RAIL_TAP) / 2)
        x += 0.5

    # state tracks, then each column up to its track
    for name, items in pieces.items():
        low, high = track_span(name)
        for x0, x1, _ in items:
            drawing.box("met3", x0, low, x1, high)
    for cell in layout["cells"]:
        for x, net in cell["columns"]:
            drawing.stack(x, TRACKS[track_of(pieces, net, x)][0])

    # shields, cut where drops and crossovers pass, stitched to the vss strap, which covers the output pair
    # where it runs on beyond the band
    strap_left = ring_left if shield_start is None else min(ring_left, shield_start)
    for name in ("shield0", "shield1", "shield2"):
        low, high = track_span(name)
        cuts = sorted(gaps.get(name, []))
        x = ring_left + 0.5 if shield_start is None or name == "shield2" else shield_start
        for start, end in cuts + [(ring_right - 0.5, ring_right)]:
            # a piece with no stitch is left out, since a floating piece leaves its node without a dc path
            stitches = []
            if start > x:
                stitches = shield_stitches(max(x, strap_left), min(start, ring_right), low, high, holes)
            if stitches:
                drawing.box("met3", x, low, start, high)
                for stitch in stitches:
                    drawing.square("via3", stitch, (low + high) / 2, 0.20)
            x = max(x, end)

    # straps over the band, fed at both ends, with stacks down to the lines at a short pitch
    strap(drawing, strap_left, ring_right, VSS_STRAP[0], VSS_STRAP[1], holes)
    drawing.box("met4", ring_left, RAIL_STRAP[0], ring_right, RAIL_STRAP[1])
    x = ring_left + 0.5
    while x + 1.2 < ring_right - 0.5:
        if not overlaps(x, x + 1.2, keep_out.get("rail", []), 1.0):
            drawing.box("met1", x, RAIL_MET1[0], x + 1.2, RAIL_MET1[1])
            supply_stack(drawing, x, sum(RAIL_MET1) / 2)
        if not overlaps(x, x + 1.2, keep_out.get("vss", []), 1.0):
            supply_stack(drawing, x, sum(VSS_MET1) / 2)
        x += STACK_PITCH


def shield_stitches(left, right, low, high, holes):
    # vias to the vss strap every STITCH_PITCH clear of its holes, or on a short piece the first clear place
    def clear(position):
        return not any(a - 0.4 < position < c + 0.4 and b < high and low < d for a, b, c, d in holes)
    stitches = []
    stitch = left + 1.0
    while stitch < right - 0.6:
        if clear(stitch):
            stitches.append(stitch)
        stitch += STITCH_PITCH
    fine = (snap(left + 0.4 + 0.05 * step) for step in range(int((right - left) / 0.05)))
    return stitches or [position for position in fine if position < right - 0.4 and clear(position)][:1]


def crossover(drawing, x, holes, gaps):
    # the left output pair climbs to the input slot on metal 4, the left input pair steps down on metal 3
    g = crossover_geometry(x)
    for position, side in ((g["xc"], "p"), (g["xd"], "n")):
        drawing.box("met3", position - 0.6, TRACKS["p1" + side][0], position + 0.6, TRACKS["p2" + side][0])
    gaps.setdefault("shield1", []).append((g["xc"] - 0.9, g["xd"] + 0.9))
    for side, turn in (("p", g["xa"]), ("n", g["xb"])):
        y0, y1 = TRACKS["p1" + side][0], TRACKS["p2" + side][0]
        drawing.box("met4", g["x0"] - 0.4, y0 - 0.4, turn + 0.4, y0 + 0.4)
        drawing.box("met4", turn - 0.4, y0 - 0.4, turn + 0.4, y1 + 0.4)
        drawing.box("met4", turn - 0.4, y1 - 0.4, g["x1"] + 0.4, y1 + 0.4)
        for position, y in ((g["x0"], y0), (g["x1"], y1)):
            drawing.cuts("via3", position - 0.4, y - 0.4, position + 0.4, y + 0.4, 0.2, 0.2, 0.1)
    holes.append((g["x0"] - 0.85, TRACKS["p1p"][0] - 0.85, g["x1"] + 0.85, TRACKS["p2n"][0] + 0.85))


def twist(drawing, x, holes):
    # the upper track steps down on metal 3, the lower one climbs over it on metal 4
    low, high = TRACKS["p1p"][0], TRACKS["p1n"][0]
    drawing.box("met3", x - 0.6, low, x + 0.6, high)
    drawing.box("met4", x - 1.7, low - 0.4, x - 0.9, high + 0.4)
    drawing.box("met4", x - 1.7, high - 0.4, x + 1.7, high + 0.4)
    drawing.cuts("via3", x - 1.7, low - 0.4, x - 0.9, low + 0.4, 0.2, 0.2, 0.1)
    drawing.cuts("via3", x + 0.9, high - 0.4, x + 1.7, high + 0.4, 0.2, 0.2, 0.1)
    holes.append((x - 1.7 - HOLE, low - 0.4 - HOLE, x + 1.7 + HOLE, high + 0.4 + HOLE))


# capacitor arrays

def pieces(capacitors, rows):
    # each capacitor's half in column pieces, two pieces at most a column
    whole, partial = [], []
    for capacitor in capacitors:
        half = (capacitor["units"] + 1) // 2
        whole += [(capacitor, rows)] * (half // rows)
        if half % rows:
            partial.append((capacitor, half % rows))
    columns = [(piece, None) for piece in whole]
    partial.sort(key=lambda item: -item[1])
    while partial:
        upper = partial.pop(0)
        lower = None
        for index, candidate in enumerate(partial):
            if upper[1] + candidate[1] <= rows:
                lower = partial.pop(index)
                break
        columns.append((upper, lower))
    return columns


def interleave(columns):
    # spread the base and each group over the half region
    order = sorted(range(len(columns)), key=lambda index: (columns[index][0][0]["name"], index))
    result = []
    streams = {}
    for index in order:
        streams.setdefault(columns[index][0][0]["name"], []).append(columns[index])
    while any(streams.values()):
        for name in sorted(streams):
            if streams[name]:
                result.append(streams[name].pop(0))
    return result


def place(capacitors, rows):
    # each unit and its mirror through the region's centre, with opposite plates; the plate on top changes
    # with the half and again in the two edge rows, so that as many plus as minus plates face the dummies
    left = interleave(pieces(capacitors, rows))
    columns = 2 * len(left)
    grid = {}
    remaining = {capacitor["name"]: capacitor["units"] for capacitor in capacitors}

    def put(capacitor, row, column, mirror_row, mirror_column):
        name = capacitor["name"]
        plus_top = (column < columns / 2) != (row in (0, rows - 1))
        grid[(row, column)] = (capacitor, plus_top)
        remaining[name] -= 1
        if remaining[name] > 0:
            grid[(mirror_row, mirror_column)] = (capacitor, not plus_top)
            remaining[name] -= 1
        else:
            grid[(row, column)] = (capacitor, True)

    for column, (upper, lower) in enumerate(left):
        mirror = columns - 1 - column
        capacitor, height = upper
        for row in range(rows - height, rows):
            put(capacitor, row, column, rows - 1 - row, mirror)
        if lower:
            capacitor, height = lower
            for row in range(height):
                put(capacitor, row, column, rows - 1 - row, mirror)
    assert all(value == 0 for value in remaining.values()), remaining
    return grid, columns


def region_columns(capacitors, rows):
    return place(capacitors, rows)[1]


def unit_cell(drawing, x, y, top, bottom, channel, dummy=False):
    # capm on its own bottom plate, top plate up through via3, bottom plate by a tab
    drawing.box("capm", x, y, x + UNIT, y + UNIT)
    drawing.box("met3", x - PLATE, y - PLATE, x + UNIT + PLATE, y + UNIT + PLATE)
    tab = (x + UNIT + 0.24, y + BOTTOM_STUB + 0.165)
    drawing.box("met3", x + UNIT, tab[1] - 0.19, tab[0] + 0.19, tab[1] + 0.19)
    drawing.square("via3", tab[0], tab[1], 0.20)
    drawing.square("met4", tab[0], tab[1], 0.33)
    # a short column of via3 keeps metal 4 off the plate, where Magic counts it as coupling to the bottom plate
    for j in range(3):
        drawing.square("via3", x + CONTACT_X, y + TOP_STUB + 0.165 + 0.5 * (j - 1), 0.20)
    drawing.box("met4", x + CONTACT_X - 0.165, y + TOP_STUB - 0.5, x + CONTACT_X + 0.165, y + TOP_STUB + 0.83)
    top_x, bottom_x = channel[top], channel[bottom]
    if dummy:
        # dummies shorted and held at vss
        drawing.box("met4", x + CONTACT_X - 0.165, tab[1] - 0.165, tab[0] + 0.165, y + TOP_STUB + 0.83)
    else:
        drawing.box("met4", x + CONTACT_X, y + TOP_STUB, top_x + 0.165, y + TOP_STUB + 0.33)
        drawing.square("via3", top_x, y + TOP_STUB + 0.165, 0.20)
    drawing.box("met4", tab[0] - 0.165, tab[1] - 0.165, bottom_x + 0.165, tab[1] + 0.165)
    drawing.square("via3", bottom_x, tab[1], 0.20)


def channel_spots(x):
    # centres of the seven channel tracks right of a unit at x
    spots = []
    position = x + UNIT + PLATE + CHANNEL_MARGIN
    for width in CHANNEL_WIDTHS:
        spots.append(position + width / 2)
        position += width + TRACK_SPACE
    return spots


def array(drawing, regions, origin, rows):
    # regions side by side in one grid inside a ring of dummy units; each column's channel holds the state's
    # wide pair first where the column has the state's base, a trim group's narrow pair after it
    # every other column takes its pairs minus first, so a unit and its mirror, which has the other plate on
    # top and stands in a column of the other parity, are drawn alike with the two sides exchanged
    placed = [place(capacitors, rows) for capacitors in regions]
    total = sum(count for _, count in placed)
    x0, y0 = origin
    height = (rows + 2) * PITCH_Y
    columns = []
    offset = 0
    lookup = {}
    for index, (grid, count) in enumerate(placed):
        for (row, column), value in grid.items():
            lookup[(row, offset + column)] = value
        offset += count
    for column in range(-1, total + 1):
        x = x0 + (column + 1) * PITCH_X
        spots = channel_spots(x)
        present = []
        for row in range(rows):
            if (row, column) in lookup and lookup[(row, column)][0] not in present:
                present.append(lookup[(row, column)][0])
        present.sort(key=lambda capacitor: "group" in capacitor)
        assert len(present) <= 2, present
        channel = {"vss": spots[0]}
        tracks = {}
        sides = ("plus", "minus") if column % 2 == 0 else ("minus", "plus")
        for slot, capacitor in enumerate(present):
            wide = slot == 0 and "group" not in capacitor
            for side, spot in zip(sides, spots[1 + 3 * slot:3 + 3 * slot]):
                channel[capacitor[side]] = spot
                tracks[capacitor[side]] = {"x": spot, "width": DROP if wide else NARROW, "low": None}
        for row in range(-1, rows + 1):
            y = y0 + (row + 1) * PITCH_Y
            if (row, column) not in lookup:
                top = bottom = "vss"
                unit_cell(drawing, x, y, top, bottom, channel, dummy=True)
            else:
                capacitor, plus_top = lookup[(row, column)]
                top, bottom = (capacitor["plus"], capacitor["minus"]) if plus_top else \
                    (capacitor["minus"], capacitor["plus"])
                unit_cell(drawing, x, y, top, bottom, channel)
            for net, stub in ((top, y + TOP_STUB), (bottom, y + BOTTOM_STUB)):
                if net in tracks:
                    low = tracks[net]["low"]
                    tracks[net]["low"] = stub - 0.1 if low is None else min(low, stub - 0.1)
        # both tracks of a pair reach as low
        for capacitor in present:
            low = min(tracks[capacitor["plus"]]["low"], tracks[capacitor["minus"]]["low"])
            tracks[capacitor["plus"]]["low"] = tracks[capacitor["minus"]]["low"] = low
        state = None
        if present and "group" not in present[0]:
            state = (present[0]["plus"], present[0]["minus"])
        shields = [spots[0], spots[3], spots[6]] if len(present) > 1 else [spots[0], spots[3]]
        columns.append({"x": x, "tracks": tracks, "state": state, "shields": shields,
                        "bottom": y0 + BOTTOM_STUB - 0.1})
    return columns, height


# trim switches and decoder

def decoder_devices():
    text = (pathlib.Path(__file__).resolve().parent.parent / "cir" / "kf_trim.spice").read_text()
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        drain, gate, source = words[1:4]
        kind = "p" if "pfet" in words[5] else "n"
        width = float(next(word for word in words if word.startswith("w="))[2:])
        devices.append((kind, width, drain, gate, source))
    return devices


def group_switches(capacitors):
    # both halves of a group switched to the state, a short between them while it is open
    devices = []
    for capacitor in capacitors:
        if "group" not in capacitor:
            continue
        plus, minus = core.NODES[capacitor["state"]].split()
        name, index = capacitor["name"], capacitor["group"]
        devices.append(("n", 4.0, plus, f"connect{index}", f"{name}a"))
        devices.append(("n", 4.0, minus, f"connect{index}", f"{name}b"))
        devices.append(("n", 0.42, f"{name}a", f"open{index}", f"{name}b"))
    return devices


def switch(drawing, x, y, width, drain, gate, source):
    right = x + 1.35
    drawing.box("diff", x, y, right, y + width)
    count = max(1, int((width - 0.12 + 0.17) // 0.34))
    first = y + (width - (count * 0.34 - 0.17)) / 2
    for column in (x + 0.145, right - 0.145):
        for index in range(count):
            bottom = first + index * 0.34
            drawing.box("licon", column - 0.085, bottom, column + 0.085, bottom + 0.17)
        drawing.box("li", column - 0.085, first - 0.08, column + 0.085, first + (count - 1) * 0.34 + 0.25)
        drawing.mcon(column, first + 0.085)
    gate_x = x + 0.675
    drawing.box("poly", gate_x - 0.075, y - 0.3, gate_x + 0.075, y + width + 0.13)
    drawing.poly_contact(gate_x, y - 0.415)
    return [(x + 0.145, source, first + 0.085), (gate_x, gate, y - 0.415), (right - 0.145, drain, first + 0.085)]


def switch_run(drawing, x0, y, devices):
    # devices side by side at a 1.95 um pitch, their terminals and the run's right end
    terminals = []
    x = x0
    for _, width, drain, gate, source in devices:
        terminals += switch(drawing, x, y, width, drain, gate, source)
        x += 1.35 + 0.6
    return terminals, x - 0.6


def switch_row(drawing, x0, y, devices):
    # nmos devices over a p-tap row at vss, pmos devices after them in their own well with a vdd tap
    nfets = [device for device in devices if device[0] == "n"]
    pfets = [device for device in devices if device[0] == "p"]
    terminals, n_end = switch_run(drawing, x0, y, nfets)
    drawing.box("nsdm", x0 - 0.125, y - 0.125, n_end + 0.125, y + 4.125)
    drawing.box("tap", x0 - 0.5, y + 4.5, n_end + 0.5, y + 4.9)
    drawing.box("psdm", x0 - 0.625, y + 4.375, n_end + 0.625, y + 5.025)
    rows = [(x0 - 0.5, n_end + 0.5)]
    terminals.append((x0 - 0.3, "vss", y + 4.7))
    end = n_end + 0.5
    if pfets:
        p_start = n_end + 2.0
        placed, p_end = switch_run(drawing, p_start, y, pfets)
        terminals += placed
        drawing.box("psdm", p_start - 0.125, y - 0.125, p_end + 0.125, y + 0.545)
        drawing.box("tap", p_start - 0.3, y + 4.5, p_end + 0.6, y + 4.9)
        drawing.box("nsdm", p_start - 0.425, y + 4.375, p_end + 0.725, y + 5.025)
        drawing.box("nwell", p_start - 0.6, y - 0.3, p_end + 0.9, y + 5.2)
        rows.append((p_start - 0.3, p_end + 0.6))
        terminals.append((p_end + 0.4, "vdd", y + 4.7))
        end = p_end + 0.9
    for start, stop in rows:
        drawing.box("li", start, y + 4.5, stop, y + 4.9)
        drawing.box("met1", start, y + 4.5, stop, y + 4.9)
        position = start + 0.3
        while position < stop - 0.3:
            drawing.square("licon", position, y + 4.7, 0.17)
            position += 0.51
        position = start + 0.3
        while position < stop - 0.3:
            drawing.mcon(position, y + 4.7)
            position += 1.0
    return terminals, (x0 - 0.5, end)


def row_width(devices):
    nfets = sum(1 for device in devices if device[0] == "n")
    pfets = len(devices) - nfets
    return nfets * 1.95 + (pfets * 1.95 + 1.4 if pfets else 0.0)


# the bus of a tile, bottom up, each region's slots on its own nets
BUS_SLOTS = ["vss", "g3p", "g3n", "vss", "g2p", "g2n", "vss", "g1p", "g1n", "vss", "sp", "sn", "vss",
             "open3", "open2", "open1", "connect3", "connect2", "connect1", "p3", "n1", "trim1", "trim0", "vdd"]
CONTROLS = ["connect1", "connect2", "connect3", "open1", "open2", "open3"]


def region_slots(capacitors):
    # slot to net of one state's region
    slots = {}
    for capacitor in capacitors:
        if "group" in capacitor:
            slots[f"g{capacitor['group']}p"] = capacitor["plus"]
            slots[f"g{capacitor['group']}n"] = capacitor["minus"]
        else:
            slots["sp"], slots["sn"] = capacitor["plus"], capacitor["minus"]
    return slots


class Bus:
    def __init__(self, bottom, regions, reverse_controls=False):
        slots = list(BUS_SLOTS)
        if reverse_controls:
            # the decoder's lines come down the side from the tile above, the lowest one turning last
            first = slots.index(CONTROLS[-1])
            slots[first:first + len(CONTROLS)] = slots[first:first + len(CONTROLS)][::-1]
        self.rows = [bottom + index * BUS_PITCH for index in range(len(slots))]
        self.top = self.rows[-1]
        self.y = {}
        for region in regions:
            for slot, net in region.items():
                self.y[net] = self.rows[slots.index(slot)]
        for index, slot in enumerate(slots):
            if slot not in ("sp", "sn") and not slot.startswith("g"):
                self.y.setdefault(slot, self.rows[index])
        self.shields = [y for y, slot in zip(self.rows, slots) if slot == "vss"]
        self.y["vss"] = self.shields[-1]
        self.reach = {}
        self.pairs = []

    def connect(self, net, x):
        self.reach.setdefault(net, []).append(x)

    def draw(self, drawing, extra=()):
        spans = {net: [min(xs), max(xs)] for net, xs in self.reach.items()}
        for plus, minus in self.pairs:
            if plus in spans and minus in spans:
                union = [min(spans[plus][0], spans[minus][0]), max(spans[plus][1], spans[minus][1])]
                spans[plus] = spans[minus] = union
        for net, x in extra:
            spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
        inner = [span for net, span in spans.items() if net not in CONTROLS]
        whole = (min(low for low, _ in inner), max(high for _, high in inner))
        for net, (low, high) in spans.items():
            if net != "vss":
                drawing.box("met2", low - 0.2, self.y[net] - 0.15, high + 0.2, self.y[net] + 0.15)
        for y in self.shields:
            drawing.box("met2", whole[0] - 0.2, y - 0.15, whole[1] + 0.2, y + 0.15)
        return spans


def terminal_columns(drawing, bus, terminals):
    # each switch terminal down to its bus line
    for x, net, y in terminals:
        drawing.box("met1", x - 0.145, bus.y[net] - 0.16, x + 0.145, y + 0.145)
        drawing.via1(x, bus.y[net], track=True)
        bus.connect(net, x)


# floorplan: band A over its array of x1 and x2, band B over the array of x3, each band's output pair
# dropped into every column of its state where the column stands, g32's output carried down to band B
BAND_A = ["g12", "g21", "g23", "g32"]
BAND_B = ["gb3", "g33"]
ROWS_A = 6
ROWS_B = 2
TILE_GAP = 3.0


def bundle(spots):
    # the state pair of a column between its two shields, as x spans
    return [(spots[0] - NARROW / 2, spots[0] + NARROW / 2), (spots[1] - DROP / 2, spots[1] + DROP / 2),
            (spots[2] - DROP / 2, spots[2] + DROP / 2), (spots[3] - NARROW / 2, spots[3] + NARROW / 2)]


def riser_spans(x):
    # vss, p, n, vss of the pair that carries g32's output down to band B
    p = x + 0.5 + TRACK_SPACE + RISER / 2
    n = p + RISER + TRACK_SPACE
    return [(x, x + 0.5), (p - RISER / 2, p + RISER / 2), (n - RISER / 2, n + RISER / 2),
            (n + RISER / 2 + TRACK_SPACE, n + RISER / 2 + TRACK_SPACE + 0.5)]


class Tile:
    def __init__(self, layout, pieces):
        self.layout = layout
        self.pieces = pieces
        self.holes = []
        self.gaps = {}
        self.keep_out = {}

    def drop(self, drawing, band_y, shields, straight, over):
        # one side straight into the lower output track, the other over it on metal 4 to the upper one, both
        # shields into the lower shield; the middle shield is cut as far, so that the upper track loses as
        # much of its shield as the lower one
        for name in ("shield0", "shield1"):
            self.gaps.setdefault(name, []).append((shields[0][1], shields[1][0]))
        self.keep_out.setdefault("vss", []).append((shields[0][0], shields[1][1]))
        drawing.jumper(*over, band_y + DROP_JUMP[0], band_y + DROP_JUMP[1])
        drawing.twin(*straight, band_y + DROP_JUMP[0], band_y + DROP_JUMP[1], "low")
        for x0, x1 in (straight, over):
            self.holes.append((x0 - HOLE, DROP_JUMP[0] - HOLE, x1 + HOLE, DROP_JUMP[1] + HOLE))

    def arrive(self, drawing, band_y, shields, straight, over):
        # from above: one side straight into the upper output track, the other over it to the lower one
        for name in ("shield0", "shield1", "shield2"):
            self.gaps.setdefault(name, []).append((shields[0][1], shields[1][0]))
        self.keep_out.setdefault("rail", []).append((shields[0][0], shields[1][1]))
        drawing.jumper(*over, band_y + ARRIVE_JUMP[0], band_y + ARRIVE_JUMP[1])
        drawing.twin(*straight, band_y + ARRIVE_JUMP[0], band_y + ARRIVE_JUMP[1], "high")
        for x0, x1 in (straight, over):
            self.holes.append((x0 - HOLE, ARRIVE_JUMP[0] - HOLE, x1 + HOLE, ARRIVE_JUMP[1] + HOLE))


def draw(out):
    design = synth.design()
    capacitors = core.capacitors(design)
    states = [[capacitor for capacitor in capacitors if capacitor["state"] == state] for state in range(3)]
    drawing = Drawing("kf_core")

    # bands first, the arrays placed under them
    band_a, band_b = Drawing("band_a"), Drawing("band_b")
    layout_a = band(band_a, design, BAND_A)
    layout_b = band(band_b, design, BAND_B, reversed_cells=("gb3",))
    first, second = region_columns(states[0], ROWS_A), region_columns(states[1], ROWS_A)
    third = region_columns(states[2], ROWS_B)
    # x2's first column right after the crossover of g12 and g21, x1's columns to its left
    handover = crossover_geometry(layout_a["crossovers"][0])
    lead = UNIT + PLATE + CHANNEL_MARGIN
    x0_a = handover["x1"] + 1.2 - lead - (first + 1) * PITCH_X
    x0_b = (layout_b["end"] - (third + 2) * PITCH_X) / 2
    tile_a = Tile(layout_a, band_tracks(layout_a, extend_left=x0_a + PITCH_X))
    # band B's output pair changes places half way, between gb3 and g33, so each side runs as far on either track
    twist_b = layout_b["cells"][1]["start"] + 1.0
    tile_b = Tile(layout_b, band_tracks(layout_b, twists=[twist_b]))

    # heights, tile B at the bottom
    height_b = (ROWS_B + 2) * PITCH_Y
    height_a = (ROWS_A + 2) * PITCH_Y
    bus_b = Bus(height_b + 2.0, [region_slots(states[2])], reverse_controls=True)
    switches_b = bus_b.top + 1.5
    band_y_b = switches_b + 6.2
    array_y_a = band_y_b + BAND_HEIGHT + TILE_GAP
    bus_a = Bus(array_y_a + height_a + 2.0, [region_slots(states[0]), region_slots(states[1])])
    switches_a = bus_a.top + 1.5
    band_y_a = switches_a + 6.2
    for bus in (bus_a, bus_b):
        for node in core.NODES:
            bus.pairs.append(tuple(node.split()))
        bus.pairs += [(capacitor["plus"], capacitor["minus"]) for capacitor in capacitors if "group" in capacitor]

    # arrays and their tracks, each state column dropped into its band
    columns_a, _ = array(drawing, [states[0], states[1]], (x0_a, array_y_a), ROWS_A)
    columns_b, _ = array(drawing, [states[2]], (x0_b, 0.0), ROWS_B)
    for columns, bus, tile, band_y in ((columns_a, bus_a, tile_a, band_y_a), (columns_b, bus_b, tile_b, band_y_b)):
        for column in columns:
            spots = channel_spots(column["x"])
            state = column["state"]
            for net, track in column["tracks"].items():
                width = track["width"]
                if state and net in state:
                    lower = net_at(tile.pieces, "p1p", track["x"])
                    top = band_y + (TRACKS["p1p"][0] if net == lower else DROP_PAD[1])
                else:
                    top = bus.y[net] + 0.185
                drawing.box("met3", track["x"] - width / 2, track["low"], track["x"] + width / 2, top)
                drawing.via2(track["x"], bus.y[net], track=True)
                bus.connect(net, track["x"])
            shield_top = band_y + edge("shield0", "high") if state else bus.shields[-1] + 0.185
            for x in column["shields"]:
                drawing.box("met3", x - NARROW / 2, column["bottom"], x + NARROW / 2, shield_top)
                for y in bus.shields:
                    drawing.via2(x, y, track=True)
                bus.connect("vss", x)
            if state:
                spans = bundle(spots)
                lower = net_at(tile.pieces, "p1p", spots[1])
                left = next(net for net, track in column["tracks"].items() if track["x"] == spots[1])
                straight, over = (spans[1], spans[2]) if left == lower else (spans[2], spans[1])
                tile.drop(drawing, band_y, (spans[0], spans[3]), straight, over)

    # g32's output down the free side of array A to band B, over g33 where band B has no input pair
    g32 = layout_a["cells"][-1]
    g33 = layout_b["cells"][-1]
    right_a = x0_a + (first + second + 2) * PITCH_X
    low = max(g32["start"], g33["start"], right_a + 40.0)
    high = min(g32["end"], g33["end"]) - 20.0
    assert low + 10.0 < high, (low, high)
    riser_x = snap((low + high) / 2)
    spans = riser_spans(riser_x)
    sides = {"x3p": spans[1], "x3n": spans[2]}
    below = net_at(tile_a.pieces, "p1p", riser_x)
    above = net_at(tile_b.pieces, "p1n", riser_x)
    for net, (x0, x1) in sides.items():
        y0 = band_y_b + (TRACKS["p1n"][0] if net == above else ARRIVE_PAD[0])
        y1 = band_y_a + (TRACKS["p1p"][0] if net == below else DROP_PAD[1])
        drawing.box("met3", x0, y0, x1, y1)
    for x0, x1 in (spans[0], spans[3]):
        drawing.box("met3", x0, band_y_b + edge("shield1", "low"), x1, band_y_a + edge("shield0", "high"))
    other = {"x3p": "x3n", "x3n": "x3p"}
    tile_a.drop(drawing, band_y_a, (spans[0], spans[3]), sides[below], sides[other[below]])
    tile_b.arrive(drawing, band_y_b, (spans[0], spans[3]), sides[above], sides[other[above]])

    # trim switches over their groups, the decoder beside array A
    for capacitors_of, bus, columns, y in ((states[0], bus_a, columns_a[1:first + 1], switches_a),
                                           (states[1], bus_a, columns_a[first + 1:first + second + 1], switches_a),
                                           (states[2], bus_b, columns_b[1:-1], switches_b)):
        devices = group_switches(capacitors_of)
        middle = (columns[0]["x"] + columns[-1]["x"] + PITCH_X) / 2
        terminals, _ = switch_row(drawing, snap(middle - row_width(devices) / 2), y, devices)
        terminal_columns(drawing, bus, terminals)
    decoder = decoder_devices()
    terminals, decoder_span = switch_row(drawing, snap(right_a + 4.0), switches_a, decoder)
    assert decoder_span[1] + 2.0 < riser_x, (decoder_span, riser_x)
    terminal_columns(drawing, bus_a, terminals)

    # decoder outputs down the right side to tile B, lower lines turning first
    run = max(layout_a["end"], layout_b["end"]) + 14.0
    order = sorted(CONTROLS, key=lambda net: bus_a.y[net])
    extra_a, extra_b = [], []
    for index, net in enumerate(order):
        x = run + index * BUS_PITCH
        drawing.box("met2", x - 0.15, bus_b.y[net] - 0.15, x + 0.15, bus_a.y[net] + 0.15)
        extra_a.append((net, x))
        extra_b.append((net, x))
    bus_a.draw(drawing, extra_a)
    bus_b.draw(drawing, extra_b)

    # bands with their tracks, shields and straps
    twist(band_b, twist_b, tile_b.holes)
    for tile, source, band_y in ((tile_a, band_a, band_y_a), (tile_b, band_b, band_y_b)):
        for x in tile.layout["crossovers"]:
            crossover(source, x, tile.holes, tile.gaps)
        band_frame(source, tile.layout, tile.pieces, tile.holes, tile.gaps, tile.keep_out,
                   shield_start=tile.pieces["p1p"][0][0])
        drawing.shifted(source, 0.0, band_y)

    # rail and vss of the two bands joined on metal 5 at both ends, and again between array A and the riser,
    # clear of the riser and of every hole in the straps that they cross
    end = min(layout_a["end"], layout_b["end"])
    ends = [(2.0, "rail", 4.0), (8.0, "vss", 4.0), (end - 12.0, "rail", 4.0), (end - 6.0, "vss", 4.0)]
    riser = riser_spans(riser_x)
    x = snap(right_a + 12.0)
    while x + 14.0 < end - 14.0:
        clear = not overlaps(x - 2.0, x + 16.0, [(riser[0][0], riser[3][1])])
        clear = clear and not any(overlaps(x - 1.0, x + 7.0, [(a, c)]) for a, _, c, _ in tile_a.holes)
        clear = clear and not any(overlaps(x + 7.0, x + 15.0, [(a, c)]) for a, _, c, _ in tile_b.holes)
        if clear:
            ends += [(x, "rail", 6.0), (x + 8.0, "vss", 6.0)]
            x += 40.0
        else:
            x += 2.0
    for x, net, width in ends:
        strap_span = RAIL_STRAP if net == "rail" else VSS_LANDING
        drawing.box("met5", x, band_y_b + strap_span[0] + 0.2, x + width, band_y_a + strap_span[1] - 0.2)
        for band_y in (band_y_a, band_y_b):
            drawing.box("met4", x, band_y + strap_span[0], x + width, band_y + strap_span[1])
            drawing.cuts("via4", x, band_y + strap_span[0] + 0.2, x + width, band_y + strap_span[1] - 0.2,
                         0.8, 0.8, 0.35)

    # each band's rail and vss straps doubled on metal 5 along the band, broken where a strap of the other
    # net crosses on its way to the other band
    crossing = {"rail": [(x, width) for x, net, width in ends if net == "vss"],
                "vss": [(x, width) for x, net, width in ends if net == "rail"]}
    for band_y, layout, crossed in ((band_y_a, layout_a, "vss"), (band_y_b, layout_b, "rail")):
        for net, strap_span in (("rail", RAIL_STRAP), ("vss", VSS_LANDING)):
            blocked = sorted((x - 1.6, x + width + 1.6) for x, width in crossing[net]) if net == crossed else []
            low = layout["start"] + 0.5
            for start, stop in blocked + [(layout["end"] - 0.5, layout["end"] - 0.5)]:
                if start - low >= 4.0:
                    y0, y1 = band_y + strap_span[0] + 0.2, band_y + strap_span[1] - 0.2
                    drawing.box("met5", low, y0, start, y1)
                    position = low
                    while position + 4.0 <= start:
                        # no cuts where a strap from the other band lands with cuts of its own
                        if not overlaps(position, position + 4.0, [(x, x + width) for x, _, width in ends], 1.0):
                            drawing.cuts("via4", position, y0, position + 4.0, y1, 0.8, 0.8, 0.35)
                        position += VIA4_PITCH
                low = max(low, stop)

    # ports on metal in the top cell, the inner states and trim groups named for probes
    for band_y, layout in ((band_y_a, layout_a), (band_y_b, layout_b)):
        for x in (layout["start"] + 1.0, layout["end"] - 1.0):
            drawing.label("met4", "vss", x, band_y + 1.0)
            drawing.label("met4", "rail", x, band_y + sum(RAIL_STRAP) / 2)
    extension = tile_a.pieces["p1p"][0][0]
    for net, slot in (("outp", "p1p"), ("outn", "p1n")):
        drawing.label("met3", net, extension + 0.6, band_y_a + TRACKS[slot][0])
    for net, slot in (("inp", "p2p"), ("inn", "p2n")):
        drawing.label("met3", net, tile_b.pieces[slot][0][0] + 0.6, band_y_b + TRACKS[slot][0])
    for tile, band_y in ((tile_a, band_y_a), (tile_b, band_y_b)):
        for slot, items in tile.pieces.items():
            for x0, _, net in items:
                if net in ("x2p", "x2n", "x3p", "x3n"):
                    drawing.label("met3", net, x0 + 0.6, band_y + TRACKS[slot][0], port=False)
    for capacitor in capacitors:
        if "group" in capacitor:
            bus = bus_a if capacitor["state"] < 2 else bus_b
            for net in (capacitor["plus"], capacitor["minus"]):
                drawing.label("met2", net, min(bus.reach[net]), bus.y[net], port=False)
    for net in ("vdd", "trim0", "trim1"):
        drawing.label("met2", net, min(bus_a.reach[net]), bus_a.y[net])

    library = gdstk.Library("kf_core", unit=1e-6, precision=5e-9)
    library.add(drawing.cell)
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/kf_core.gds")
    args = parser.parse_args()
    draw(args.out)


if __name__ == "__main__":
    main()
