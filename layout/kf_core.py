import argparse
import math
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from kanfilt import core, synth  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5, 16), "met2": (69, 5, 16), "met4": (71, 5, 16)}

# band rows, from the bottom of the p-tap ring
VSS_TAP = (0.20, 0.60)
VSS_LI = (0.20, 1.10)
VSS_MET1 = (0.10, 0.75)
NMOS_DIFF = (0.87, 5.04)
NMOS_SOURCE = 0.93
NMOS_GATE = (1.155, 4.755)
NMOS_DRAIN = 4.81
RING_TAP = (5.31, 5.71)
NMOS_SELECT = (0.735, 5.165)
NWELL_BOTTOM = 6.00
SPINE_CONTACT = 10.935
PMOS_DIFF = (11.30, 15.42)
PMOS_DRAIN = 11.36
RUNG_BOTTOM = 11.585
RUNG_PITCH = 0.64
RAIL_LI = (15.19, 16.10)
RAIL_TAP = (15.70, 16.10)
RAIL_MET1 = (15.55, 16.35)
NWELL_TOP = 16.40
STACK = 6

# channel tracks over the ring and the n-well edge, each pair between vss shields
TRACK_Y = 5.60
TRACK_PITCH = 0.50
BAND_TRACKS = ["inp", "inn", "vss", "outp", "outn", "vss", "x2p", "x2n", "vss", "x3p", "x3n", "vss"]

# inner stack nodes of one inverter joined across its blocks, in local interconnect under the tracks
# or in metal 2 over the pmos rows
LI_LINES = [5.975 + 0.34 * index for index in range(14)]
METAL2_LINES = [12.03 + 0.40 * index for index in range(9)]
STUB_PITCH = 0.40
# a stub down to the local interconnect passes the gate and drain columns
COLUMN_CLEARANCE = 0.415

# straps on metal 4, the gap between them over a vss shield
VSS_STRAP = (-0.05, 7.85)
RAIL_STRAP = (8.35, 16.45)
STACK_PITCH = 4.0

# fingers and groups
STRIP_GAP = 0.27
GROUP_GAP = 1.05
# room at each end of a group for the stubs of its single end fingers
END_GAP = 1.2


# unit capacitor cell and its routing channel
UNIT = core.UNIT_MIM_UM
PLATE = 0.14
CHANNEL_MARGIN = 1.25
TRACK_WIDTH = 0.37
TRACK_SPACE = 0.30
CHANNEL_TRACKS = 7
PITCH_X = UNIT + 2 * PLATE + 2 * CHANNEL_MARGIN + CHANNEL_TRACKS * TRACK_WIDTH + (CHANNEL_TRACKS - 1) * TRACK_SPACE
PITCH_Y = 8.50
ARRAY_ROWS = 7
TOP_STUB = 5.0
CONTACT_X = 6.3
BOTTOM_STUB = 0.435

DROP_FIRST_COLUMN = 10
DROP_COLUMN_STEP = 10

BUS_PITCH = 0.60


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
            self.box_pin(number, pin, x, y)

    def box_pin(self, number, datatype, x, y):
        x, y = snap(x), snap(y)
        self.cell.add(gdstk.rectangle((x - 0.07, y - 0.07), (x + 0.07, y + 0.07), layer=number, datatype=datatype))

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

    def via3(self, x, y):
        self.square("via3", x, y, 0.20)
        self.square("met3", x, y, 0.38)
        self.square("met4", x, y, 0.33)

    def poly_contact(self, x, y):
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.square("poly", x, y, 0.37)
        self.box("li", x - 0.1, y - 0.185, x + 0.1, y + 0.185)
        self.mcon(x, y)


def centre(left, width):
    # on the grid, so that a contact over a 1.035 um finger keeps its exact size
    return snap(left + width / 2)


def contact_columns(left, width):
    middle = centre(left, width)
    return [middle - 0.17, middle + 0.17] if width >= 0.8 else [middle]


# transconductor band

def rung(k):
    bottom = RUNG_BOTTOM + k * RUNG_PITCH
    return bottom, bottom + 0.35


def pmos_rows():
    # drain row, five inner rows, source row
    rows = [PMOS_DRAIN]
    for k in range(STACK):
        rows.append(rung(k)[1] + 0.055)
    return rows


def inner_rows():
    return [bottom + 0.085 for bottom in pmos_rows()[1:-1]]


def track_y(index):
    return TRACK_Y + index * TRACK_PITCH


def signal_track(net):
    return track_y(BAND_TRACKS.index(net))


def shield_tracks():
    return [track_y(index) for index, net in enumerate(BAND_TRACKS) if net == "vss"]


def fingers(drawing, left, count, width):
    pitch = width + STRIP_GAP
    lefts = [left + index * pitch for index in range(count)]
    right = lefts[-1] + width
    for x in lefts:
        drawing.box("diff", x, NMOS_DIFF[0], x + width, NMOS_DIFF[1])
        drawing.box("diff", x, PMOS_DIFF[0], x + width, PMOS_DIFF[1])
        for middle in contact_columns(x, width):
            for bottom in [NMOS_SOURCE, NMOS_DRAIN] + pmos_rows():
                drawing.box("licon", middle - 0.085, bottom, middle + 0.085, bottom + 0.17)

    # gates, the pmos rungs joined by a spine in the gap
    drawing.box("poly", left - 0.635, NMOS_GATE[0], right + 0.13, NMOS_GATE[1])
    for k in range(STACK):
        bottom, top = rung(k)
        drawing.box("poly", left - 0.635, bottom, right + 0.13, top)
    drawing.box("poly", left - 0.635, SPINE_CONTACT - 0.185, left - 0.265, rung(STACK - 1)[1])
    column = left - 0.45
    drawing.poly_contact(column, sum(NMOS_GATE) / 2)
    drawing.poly_contact(column, SPINE_CONTACT)
    return lefts, right


def dummy(drawing, left):
    # gates and diffusions on the supplies, and a vss column that ties the track shields
    lefts, right = fingers(drawing, left, 1, 1.0)
    column = left - 0.45
    nmos_contact = sum(NMOS_GATE) / 2
    low, high = left + 0.5 - 0.255, left + 0.5 + 0.255
    drawing.box("li", low, VSS_LI[0], high, NMOS_DRAIN + 0.25)
    drawing.box("li", column - 0.1, nmos_contact - 0.185, high, nmos_contact + 0.185)
    drawing.box("li", low, SPINE_CONTACT - 0.185, high, RAIL_LI[0] + 0.1)
    drawing.box("li", column - 0.1, SPINE_CONTACT - 0.185, high, SPINE_CONTACT + 0.185)
    tie = left + 0.5
    drawing.box("met1", tie - 0.145, VSS_MET1[0], tie + 0.145, shield_tracks()[-1] + 0.16)
    for y in shield_tracks():
        drawing.via1(tie, y, track=True)
    return right


def block_layout(left, count, width):
    pitch = width + STRIP_GAP
    lefts = [left + index * pitch for index in range(count)]
    return {"left": left, "right": lefts[-1] + width, "count": count, "width": width,
            "gate_x": left - 0.45, "drain_x": centre(lefts[count // 2], width)}


def stub_places(territory, columns, low_needed):
    # low stubs first where they clear every column, then the rest anywhere, all a stub pitch apart
    start, end = territory[0] + 0.13, territory[1] - 0.27
    steps = int(round((end - start) / 0.005))
    grid = [snap(start + step * 0.005) for step in range(steps + 1)]
    placed = []

    def free(x):
        return all(abs(x - other) >= STUB_PITCH - 1e-6 for other, _ in placed)

    for x in grid:
        if len(placed) == low_needed:
            break
        if free(x) and all(abs(x - column) >= COLUMN_CLEARANCE - 1e-6 for column in columns):
            placed.append((x, "low"))
    if len(placed) < low_needed:
        return None
    for x in grid:
        if len(placed) == len(inner_rows()):
            break
        if free(x):
            placed.append((x, "high"))
    if len(placed) < len(inner_rows()):
        return None
    return sorted(placed)


def interleaved(drawing, left, blocks, nets):
    # blocks of (inverter, finger count) side by side, each inverter's stack nodes joined across its blocks
    x = left + GROUP_GAP + END_GAP
    laid = []
    for name, count in blocks:
        block = block_layout(x, count, nets[name][2])
        block["name"] = name
        laid.append(block)
        x = block["right"] + GROUP_GAP
    right = laid[-1]["right"]
    columns = [block["gate_x"] for block in laid] + [block["drain_x"] for block in laid]
    for index, block in enumerate(laid):
        begin = block["left"] - 1.0 - (END_GAP if index == 0 else 0.0)
        finish = laid[index + 1]["left"] - 1.0 if index + 1 < len(laid) else block["right"] + END_GAP + 0.05
        block["territory"] = (begin, finish)

    # stack nodes to local interconnect where every block of the inverter has room, the rest to metal 2
    names = list(dict.fromkeys(name for name, _ in blocks))
    low = {}
    for name in names:
        room = []
        for block in laid:
            if block["name"] != name:
                continue
            most = 0
            for needed in range(len(inner_rows()), -1, -1):
                if stub_places(block["territory"], columns, needed):
                    most = needed
                    break
            room.append(most)
        low[name] = min(room)
    while sum(low.values()) > len(LI_LINES):
        low[max(names, key=lambda item: low[item])] -= 1
    if sum(len(inner_rows()) - low[name] for name in names) > len(METAL2_LINES):
        raise ValueError(f"stack nodes need more metal 2 lines than the band holds: {low}")
    lines = {}
    li_index = metal2_index = 0
    for name in names:
        for k in range(len(inner_rows())):
            if k < low[name]:
                lines[(name, k)] = ("li", LI_LINES[li_index])
                li_index += 1
            else:
                lines[(name, k)] = ("met2", METAL2_LINES[metal2_index])
                metal2_index += 1
    assert li_index <= len(LI_LINES) and metal2_index <= len(METAL2_LINES)

    reach = {}
    for block in laid:
        name = block["name"]
        gate, out, width = nets[name]
        draw_block(drawing, block, gate, out)
        places = stub_places(block["territory"], columns, low[name])
        assert places, (name, block)
        lows = [x for x, kind in places if kind == "low"]
        highs = [x for x, kind in places if kind == "high"]
        for k, row in enumerate(inner_rows()):
            layer, line = lines[(name, k)]
            x = lows.pop(0) if layer == "li" else highs.pop(0)
            strap = strap_span(block)
            drawing.box("li", min(strap[0], x - 0.085), row - 0.085, max(strap[1], x + 0.085), row + 0.085)
            # the stub itself encloses its contacts, a pad would crowd the next stub
            drawing.square("mcon", x, row, 0.17)
            drawing.box("met1", x - 0.13, min(row, line) - 0.16, x + 0.13, max(row, line) + 0.16)
            if layer == "li":
                drawing.square("mcon", x, line, 0.17)
            else:
                drawing.via1(x, line, track=True)
            reach.setdefault((name, k), []).append(x)
        assert not lows and not highs, (name, lows, highs)
    for (name, k), xs in reach.items():
        layer, line = lines[(name, k)]
        if len(xs) < 2:
            continue
        if layer == "li":
            drawing.box("li", min(xs) - 0.085, line - 0.085, max(xs) + 0.085, line + 0.085)
        else:
            drawing.box("met2", min(xs) - 0.16, line - 0.13, max(xs) + 0.16, line + 0.13)
    return right + GROUP_GAP + END_GAP


def strap_span(block):
    pitch = block["width"] + STRIP_GAP
    first = centre(block["left"], block["width"])
    last = centre(block["left"] + (block["count"] - 1) * pitch, block["width"])
    return first - 0.255 - 0.08, last + 0.255 + 0.08


def draw_block(drawing, block, gate, out):
    lefts, right = fingers(drawing, block["left"], block["count"], block["width"])
    strap = strap_span(block)
    # drain and inner-node straps
    for bottom in [NMOS_DRAIN] + pmos_rows()[:-1]:
        drawing.box("li", strap[0], bottom, strap[1], bottom + 0.17)
    # gate and output to the channel
    column = block["gate_x"]
    nmos_contact = sum(NMOS_GATE) / 2
    drawing.box("met1", column - 0.145, nmos_contact - 0.145, column + 0.145, SPINE_CONTACT + 0.145)
    drawing.via1(column, signal_track(gate), track=True)
    middle = block["drain_x"]
    drawing.mcon(middle, NMOS_DRAIN + 0.085)
    drawing.mcon(middle, PMOS_DRAIN + 0.085)
    drawing.box("met1", middle - 0.145, NMOS_DRAIN - 0.06, middle + 0.145, PMOS_DRAIN + 0.23)
    drawing.via1(middle, signal_track(out), track=True)


def inverters(inp, inn, outp, outn, cross):
    # gate, output and finger width of the six inverters of kf_gm
    return {"sn": (inp, outn, 1.0), "sp": (inn, outp, 1.0), "an": (outn, outn, 1.0),
            "ap": (outp, outp, 1.0), "cn": (outn, outp, cross), "cp": (outp, outn, cross)}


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


def transconductor(drawing, left, ports, signal, common, cross):
    nets = inverters(*ports, cross)
    right = dummy(drawing, left)
    x = interleaved(drawing, right, runs(pair_sequence(signal)), nets)
    right = dummy(drawing, x)
    return interleaved(drawing, right, runs(common_sequence(common)), nets)


# cells that drive one state side by side
# x1 has g12 alone, and its current runs along the band to the nearest drop
BAND_ORDER = ["g12", "g21", "g23", "g32", "g33", "gb3"]


def band(drawing, design, left):
    start = left
    x = left + 1.5
    nodes = [node.split() for node in core.NODES]
    cells = {cell[0]: cell for cell in design["cells"]}
    for name in BAND_ORDER:
        _, row, column, value = cells[name]
        inputs = ["inp", "inn"] if column is None else list(nodes[column])
        if value < 0:
            inputs.reverse()
        x = transconductor(drawing, x, inputs + nodes[row], design["fingers"][name],
                           core.common_fingers(design["fingers"][name]), core.CROSS_UM[name])
    x = dummy(drawing, x) + GROUP_GAP
    end = x + 0.5
    return start, end


def supply_stack(drawing, x, y):
    # rail or vss line up to its metal 4 strap
    drawing.box("met2", x, y - 0.30, x + 1.2, y + 0.30)
    drawing.box("met3", x, y - 0.325, x + 1.2, y + 0.325)
    for offset in (0.2, 0.6, 1.0):
        drawing.square("via1", x + offset, y, 0.15)
    for offset in (0.3, 0.9):
        drawing.square("via2", x + offset, y, 0.20)
        drawing.square("via3", x + offset, y, 0.20)


def band_frame(drawing, start, end, keep_out):
    # p-tap ring at vss around the nmos row
    ring_left, ring_right = start, end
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
        x += 1.0
    drawing.box("lvtn", ring_left + 0.6, NMOS_GATE[0] - 0.18, ring_right - 0.6, NMOS_GATE[1] + 0.18)

    # n-well on the rail with its tap row
    drawing.box("nwell", ring_left - 0.5, NWELL_BOTTOM, ring_right + 0.5, NWELL_TOP)
    drawing.box("psdm", ring_left, PMOS_DIFF[0] - 0.125, ring_right, PMOS_DIFF[1] + 0.125)
    drawing.box("nsdm", ring_left, PMOS_DIFF[1] + 0.125, ring_right, RAIL_TAP[1] + 0.13)
    drawing.box("tap", ring_left, RAIL_TAP[0], ring_right, RAIL_TAP[1])
    drawing.box("li", ring_left, RAIL_LI[0], ring_right, RAIL_LI[1])
    drawing.box("lvtn", ring_left + 0.6, rung(0)[0] - 0.18, ring_right - 0.6, rung(STACK - 1)[1] + 0.18)
    x = ring_left + 0.3
    while x < ring_right - 0.3:
        drawing.square("licon", x, sum(RAIL_TAP) / 2, 0.17)
        x += 0.51
    drawing.box("met1", ring_left, RAIL_MET1[0], ring_right, RAIL_MET1[1])
    x = ring_left + 0.3
    while x < ring_right - 0.3:
        drawing.mcon(x, sum(RAIL_TAP) / 2)
        x += 1.0

    # channel tracks along the band
    for index in range(len(BAND_TRACKS)):
        y = track_y(index)
        drawing.box("met2", ring_left, y - 0.15, ring_right, y + 0.15)

    # straps over the band, fed at both ends, with stacks down to the lines at a short pitch
    drawing.box("met4", ring_left, VSS_STRAP[0], ring_right, VSS_STRAP[1])
    drawing.box("met4", ring_left, RAIL_STRAP[0], ring_right, RAIL_STRAP[1])
    x = ring_left + 0.5
    while x + 1.2 < ring_right - 0.5:
        drawing.box("met1", x, RAIL_MET1[0], x + 1.2, RAIL_MET1[1])
        supply_stack(drawing, x, sum(RAIL_MET1) / 2)
        if not any(low - 1.0 < x + 1.2 and x < high + 1.0 for low, high in keep_out):
            supply_stack(drawing, x, sum(VSS_MET1) / 2)
        x += STACK_PITCH


# capacitor array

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
    # spread each state over the half array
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
    left = interleave(pieces(capacitors, rows))
    columns = 2 * len(left)
    grid = {}
    remaining = {capacitor["name"]: capacitor["units"] for capacitor in capacitors}
    pair = {capacitor["name"]: 0 for capacitor in capacitors}

    def put(capacitor, row, column, mirror_row, mirror_column):
        name = capacitor["name"]
        plus_top = pair[name] % 2 == 0
        pair[name] += 1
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


# whole units against the sizing, each state at trim 10 with its extracted parasitics (make extract):
# C2 -0.95 % and C3 -0.81 % against C1, the groups of 13, 18 and 17 units step 15.5, 15.9 and 16.2 % of
# each whole state, so the ratio error is -1.6 to +0.2 % over the four trims (printed by make extract)
def array(drawing, capacitors, origin):
    grid, columns = place(capacitors, ARRAY_ROWS)
    x0, y0 = origin
    ends = {"vss": []}
    for column in range(-1, columns + 1):
        x = x0 + (column + 1) * PITCH_X
        first = x + UNIT + PLATE + CHANNEL_MARGIN + TRACK_WIDTH / 2
        # each capacitor's pair of tracks between vss shields
        present = []
        for row in range(ARRAY_ROWS):
            if (row, column) in grid and grid[(row, column)][0] not in present:
                present.append(grid[(row, column)][0])
        order = ["vss"]
        for capacitor in present:
            order += [capacitor["plus"], capacitor["minus"], "vss"]
        assert len(order) <= CHANNEL_TRACKS, order
        spots = [first + index * (TRACK_WIDTH + TRACK_SPACE) for index in range(len(order))]
        channel = {net: spot for net, spot in zip(order, spots) if net != "vss"}
        channel["vss"] = spots[0]
        lowest = {}
        for row in range(-1, ARRAY_ROWS + 1):
            y = y0 + (row + 1) * PITCH_Y
            if (row, column) not in grid:
                top = bottom = "vss"
                unit_cell(drawing, x, y, top, bottom, channel, dummy=True)
            else:
                capacitor, plus_top = grid[(row, column)]
                top, bottom = (capacitor["plus"], capacitor["minus"]) if plus_top else \
                    (capacitor["minus"], capacitor["plus"])
                unit_cell(drawing, x, y, top, bottom, channel)
            for net, stub in ((top, y + TOP_STUB), (bottom, y + BOTTOM_STUB)):
                lowest[net] = min(lowest.get(net, stub), stub - 0.1)
        for net, track_x in channel.items():
            if net != "vss":
                ends.setdefault(net, []).append((track_x, lowest[net]))
        # shields run the whole column
        for net, spot in zip(order, spots):
            if net == "vss":
                ends["vss"].append((spot, y0 + BOTTOM_STUB - 0.1))
    return ends, (ARRAY_ROWS + 2) * PITCH_Y


# trim switches and decoder

def kit_devices():
    devices = []
    for capacitor in core.capacitors():
        if "group" not in capacitor:
            continue
        plus, minus = core.NODES[capacitor["state"]].split()
        name, group_index = capacitor["name"], capacitor["group"]
        devices.append(("n", 4.0, plus, f"connect{group_index}", f"{name}a"))
        devices.append(("n", 4.0, minus, f"connect{group_index}", f"{name}b"))
        devices.append(("n", 0.42, f"{name}a", f"open{group_index}", f"{name}b"))
    text = (pathlib.Path(__file__).resolve().parent.parent / "cir" / "kf_trim.spice").read_text()
    decoder = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        drain, gate, source = words[1:4]
        kind = "p" if "pfet" in words[5] else "n"
        width = float(next(word for word in words if word.startswith("w="))[2:])
        decoder.append((kind, width, drain, gate, source))
    devices += [device for device in decoder if device[0] == "n"]
    pfets = [device for device in decoder if device[0] == "p"]
    return devices, pfets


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


def switch_row(drawing, x0, y):
    nfets, pfets = kit_devices()
    terminals = []
    x = x0
    for _, width, drain, gate, source in nfets:
        terminals += switch(drawing, x, y, width, drain, gate, source)
        x += 1.35 + 0.6
    n_end = x - 0.6
    drawing.box("nsdm", x0 - 0.125, y - 0.125, n_end + 0.125, y + 4.125)
    drawing.box("tap", x0 - 0.5, y + 4.5, n_end + 0.5, y + 4.9)
    drawing.box("psdm", x0 - 0.625, y + 4.375, n_end + 0.625, y + 5.025)
    p_start = n_end + 2.0
    x = p_start
    for _, width, drain, gate, source in pfets:
        terminals += switch(drawing, x, y, width, drain, gate, source)
        x += 1.35 + 0.6
    p_end = x - 0.6
    drawing.box("psdm", p_start - 0.125, y - 0.125, p_end + 0.125, y + 0.545)
    drawing.box("tap", p_start - 0.3, y + 4.5, p_end + 0.6, y + 4.9)
    drawing.box("nsdm", p_start - 0.425, y + 4.375, p_end + 0.725, y + 5.025)
    drawing.box("nwell", p_start - 0.6, y - 0.3, p_end + 0.9, y + 5.2)

    # tap rows, vss below the band and vdd in the decoder's own well
    for start, end, net in ((x0 - 0.5, n_end + 0.5, "vss"), (p_start - 0.3, p_end + 0.6, "vdd")):
        drawing.box("li", start, y + 4.5, end, y + 4.9)
        drawing.box("met1", start, y + 4.5, end, y + 4.9)
        position = start + 0.3
        while position < end - 0.3:
            drawing.square("licon", position, y + 4.7, 0.17)
            position += 0.51
        position = start + 0.3
        while position < end - 0.3:
            drawing.mcon(position, y + 4.7)
            position += 1.0
    terminals.append((x0 - 0.3, "vss", y + 4.7))
    terminals.append((p_end + 0.4, "vdd", y + 4.7))
    return terminals, (x0 - 0.5, n_end + 0.5), (p_start, p_end)


def bus_nets():
    # control nets, then every pair of the states and trim groups between vss shields
    nets = ["vdd", "trim0", "trim1", "connect1", "connect2", "connect3", "open1", "open2", "open3", "n1", "p3"]
    pairs = [node.split() for node in core.NODES]
    pairs += [[capacitor["plus"], capacitor["minus"]] for capacitor in core.capacitors() if "group" in capacitor]
    nets.append("vss")
    for plus, minus in pairs:
        nets += [plus, minus, "vss"]
    return nets, pairs


def draw(out):
    design = synth.design()
    capacitors = core.capacitors(design)
    drawing = Drawing("kf_core")

    # array at the bottom, the bus above it, then the switches and the band
    ends, array_height = array(drawing, capacitors, (0.0, 0.0))
    nets, pairs = bus_nets()
    bus_bottom = array_height + 2.0
    rows = [bus_bottom + index * BUS_PITCH for index in range(len(nets))]
    bus = {}
    for net, y in zip(nets, rows):
        bus.setdefault(net, y)
    shields = [y for net, y in zip(nets, rows) if net == "vss"]
    row_y = bus_bottom + len(nets) * BUS_PITCH + 1.5
    terminals, n_span, _ = switch_row(drawing, 2.0, row_y)
    band_y = row_y + 6.2

    # state nodes from the band down to the bus between vss shields, above a column of units where no track rises
    drops = ["vss"]
    for node in core.NODES:
        drops += node.split() + ["vss"]
    # a group of drops every ten columns along the whole band, the last ones beyond the array's last column
    band_drawing = Drawing("band")
    start, end = band(band_drawing, design, 0.0)
    groups = []
    column = DROP_FIRST_COLUMN
    while column * PITCH_X + len(drops) * 0.75 < end - 2.0:
        groups.append([column * PITCH_X + 0.5 + index * 0.75 for index in range(len(drops))])
        column += DROP_COLUMN_STEP
    band_frame(band_drawing, start, end, [(group[0] - 0.2, group[-1] + 0.2) for group in groups])
    drawing.cell.add(*[polygon.copy().translate(0, band_y) for polygon in band_drawing.cell.polygons])

    connections = {net: [] for net in nets}
    # switch and decoder terminals down to the bus
    for x, net, y in terminals:
        drawing.box("met1", x - 0.145, bus[net] - 0.16, x + 0.145, y + 0.145)
        drawing.via1(x, bus[net], track=True)
        connections[net].append(x)
    # array tracks up to the bus, shields through every vss row
    for net, tracks in ends.items():
        for x, y in tracks:
            top = shields[-1] if net == "vss" else bus[net]
            drawing.box("met3", x - TRACK_WIDTH / 2, y, x + TRACK_WIDTH / 2, top + 0.185)
            for level in (shields if net == "vss" else [bus[net]]):
                drawing.via2(x, level, track=True)
            connections[net].append(x)
    band_shields = [band_y + y for y in shield_tracks()]
    for net, x in [(net, x) for group in groups for net, x in zip(drops, group)]:
        if net == "vss":
            top = band_shields[-1]
            drawing.box("met3", x - 0.185, shields[0] - 0.185, x + 0.185, top + 0.185)
            for level in shields + band_shields:
                drawing.via2(x, level, track=True)
            drawing.via2(x, band_y + sum(VSS_MET1) / 2)
            drawing.via1(x, band_y + sum(VSS_MET1) / 2)
        else:
            top = band_y + signal_track(net)
            drawing.via2(x, top, track=True)
            drawing.box("met3", x - 0.185, bus[net] - 0.185, x + 0.185, top + 0.185)
            drawing.via2(x, bus[net], track=True)
        connections[net].append(x)

    # both tracks of a pair run the same length, the shields the whole bus
    spans = {net: (min(xs), max(xs)) for net, xs in connections.items() if xs}
    for plus, minus in pairs:
        union = (min(spans[plus][0], spans[minus][0]), max(spans[plus][1], spans[minus][1]))
        spans[plus] = spans[minus] = union
    whole = (min(low for low, _ in spans.values()), max(high for _, high in spans.values()))
    for net, y in zip(nets, rows):
        low, high = whole if net == "vss" else spans[net]
        drawing.box("met2", low - 0.2, y - 0.15, high + 0.2, y + 0.15)

    # vss of the switches joined to the band's ring
    drawing.box("met1", n_span[0], row_y + 4.5, n_span[0] + 2.0, band_y + VSS_MET1[1])

    # ports
    for net in ("inp", "inn", "outp", "outn"):
        drawing.label("met2", net, start + 0.5, band_y + signal_track(net))
    # inner state nodes and trim groups named for probes and the extraction's figures
    for net in ("x2p", "x2n", "x3p", "x3n"):
        drawing.label("met2", net, start + 0.5, band_y + signal_track(net), port=False)
    for plus, minus in pairs[3:]:
        for net in (plus, minus):
            drawing.label("met2", net, spans[net][0], bus[net], port=False)
    # supplies at both ends of their straps
    for x in (start + 1.0, end - 1.0):
        drawing.label("met4", "vss", x, band_y + sum(VSS_STRAP) / 2)
        drawing.label("met4", "rail", x, band_y + sum(RAIL_STRAP) / 2)
    for net in ("vdd", "trim0", "trim1"):
        drawing.label("met2", net, min(connections[net]), bus[net])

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
