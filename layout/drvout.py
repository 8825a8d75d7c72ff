"""drvout layout"""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LABEL = {MET3: (70, 5), MET4: (71, 5)}
PIN = {MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# transistor pitch: 0.15 um gate, 0.33 um contacted source or drain, 0.31 um at the ends
GATE = 0.15
INNER_SD = 0.33
END_SD = 0.31
PITCH = GATE + INNER_SD
DEVICE_GAP = 0.8
TAP_WIDTH = 0.41
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7
WIRE = 0.3

# legs: name, fingers, finger width, regions on the ring side, ring-side net, inner net, gate net
# The data leg's drain faces the resistors; the code leg's drain meets the data leg's source on the
# ring side, so the inner side of a code leg is its supply.
# Finger counts equal the schematic's nf. Base and data fingers stay under 3 um, in the kit's model
# bin of the small legs, because 4 um fingers raised the ZQ step from code 31 to 32 at ff.
PMOS_ROW = [
    ("pbase", 6, 2.2, "source", "vdd", "rpbase", "gp"),
    ("pcode5", 10, 4.03, "drain", "cp5", "vdd", "pub5"),
    ("pdata5", 6, 2.03, "source", "cp5", "rp5", "gp"),
    ("pcode4", 5, 4.03, "drain", "cp4", "vdd", "pub4"),
    ("pdata4", 4, 1.52, "source", "cp4", "rp4", "gp"),
    ("pcode3", 3, 3.36, "drain", "cp3", "vdd", "pub3"),
    ("pdata3", 2, 1.52, "source", "cp3", "rp3", "gp"),
    ("pcode2", 2, 2.52, "drain", "cp2", "vdd", "pub2"),
    ("pdata2", 1, 1.52, "source", "cp2", "rp2", "gp"),
    ("pcode1", 1, 2.52, "drain", "cp1", "vdd", "pub1"),
    ("pdata1", 1, 1.0, "source", "cp1", "rp1", "gp"),
    ("pcode0", 1, 1.26, "drain", "cp0", "vdd", "pub0"),
    ("pdata0", 1, 1.0, "source", "cp0", "rp0", "gp"),
]
NMOS_ROW = [
    ("nbase", 2, 2.5, "source", "vss", "rnbase", "gn"),
    ("ncode5", 4, 2.64, "drain", "cn5", "vss", "pd5"),
    ("ndata5", 2, 2.88, "source", "cn5", "rn5", "gn"),
    ("ncode4", 2, 2.64, "drain", "cn4", "vss", "pd4"),
    ("ndata4", 1, 2.88, "source", "cn4", "rn4", "gn"),
    ("ncode3", 1, 2.64, "drain", "cn3", "vss", "pd3"),
    ("ndata3", 1, 1.44, "source", "cn3", "rn3", "gn"),
    ("ncode2", 1, 1.32, "drain", "cn2", "vss", "pd2"),
    ("ndata2", 1, 0.84, "source", "cn2", "rn2", "gn"),
    ("ncode1", 1, 0.66, "drain", "cn1", "vss", "pd1"),
    ("ndata1", 1, 0.6, "source", "cn1", "rn1", "gn"),
    ("ncode0", 1, 0.42, "drain", "cn0", "vss", "pd0"),
    ("ndata0", 1, 0.42, "source", "cn0", "rn0", "gn"),
]
SUPPLIES = ("vdd", "vss")

# poly resistors of each slice strength: width, length and count. The short legs stand under (or
# over) their drains, the long ones lie in lanes beside the pad line with their far head under the
# drain. A stronger slice has one or two kit width steps more, with lengths set on the kit's model,
# and where the kit has no width step left a leg takes two resistors side by side.
RESISTORS = {
    1: {"rpbase": (2.85, 1.185, 1), "rp5": (2.85, 1.32, 1), "rp4": (1.41, 1.34, 1), "rp3": (0.69, 1.37, 1),
        "rp2": (0.35, 1.365, 1), "rp1": (0.35, 5.79, 1), "rp0": (0.35, 18.42, 1),
        "rnbase": (1.41, 0.695, 1), "rn5": (1.41, 1.255, 1), "rn4": (0.69, 1.285, 1), "rn3": (0.35, 1.305, 1),
        "rn2": (0.35, 3.72, 1), "rn1": (0.35, 8.805, 1), "rn0": (0.35, 20.64, 1)},
    2: {"rpbase": (5.73, 1.17, 1), "rp5": (5.73, 1.305, 1), "rp4": (2.85, 1.315, 1), "rp3": (1.41, 1.335, 1),
        "rp2": (0.69, 1.35, 1), "rp1": (0.69, 6.02, 1), "rp0": (0.69, 19.365, 1),
        "rnbase": (2.85, 0.665, 1), "rn5": (2.85, 1.23, 1), "rn4": (1.41, 1.25, 1), "rn3": (0.69, 1.285, 1),
        "rn2": (0.69, 3.835, 1), "rn1": (0.69, 9.205, 1), "rn0": (0.69, 21.71, 1)},
    4: {"rpbase": (5.73, 1.17, 2), "rp5": (5.73, 1.305, 2), "rp4": (5.73, 1.305, 1), "rp3": (2.85, 1.31, 1),
        "rp2": (1.41, 1.315, 1), "rp1": (1.41, 6.09, 1), "rp0": (1.41, 19.735, 1),
        "rnbase": (5.73, 0.65, 1), "rn5": (5.73, 1.22, 1), "rn4": (2.85, 1.225, 1), "rn3": (1.41, 1.25, 1),
        "rn2": (1.41, 3.855, 1), "rn1": (1.41, 9.35, 1), "rn0": (1.41, 22.13, 1)},
}
STANDING_P = ["rpbase", "rp5", "rp4", "rp3", "rp2"]
STANDING_N = ["rnbase", "rn5", "rn4", "rn3"]
LANES_P = ["rp0", "rp1"]
LANES_N = ["rn2", "rn1", "rn0"]
LANE_SPACE = 0.75
PAIR_GAP = 0.8
HEAD = 2.08
LICON_HEAD = 2.0

GATE_TRACKS_P = ["gp", "pub0", "pub1", "pub2", "pub3", "pub4", "pub5"]
GATE_TRACKS_N = ["gn", "pd0", "pd1", "pd2", "pd3", "pd4", "pd5"]

UNITS = 4
SEGMENT_STRENGTHS = [1, 1, 2, 4]


def snap(value):
    return round(value / GRID) * GRID


def centred(low, high, size, pitch):
    """starts of as many cuts as fit between low and high, centred there"""
    count = int((high - low - size) / pitch + 1e-6) + 1
    start = (low + high) / 2 - ((count - 1) * pitch + size) / 2
    return [start + index * pitch for index in range(count)]


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.verticals = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.box(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.box(MET2, x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.box(MET2, x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        self.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def vertical(self, net, x, y0, y1):
        """met2 from y0 to y1, kept for the crossing check"""
        low, high = sorted((y0, y1))
        self.box(MET2, x - WIRE / 2, low - 0.16, x + WIRE / 2, high + 0.16)
        self.verticals.append((net, snap(x), low - 0.16, high + 0.16))


# transistors

def device_length(fingers):
    return 2 * END_SD + fingers * GATE + (fingers - 1) * INNER_SD


def draw_row(drawing, row, kind, x_start, edge, side, widest):
    """One row of legs; side is +1 when the ring lies above the diffusion edge, -1 below."""
    def y(d):
        return edge + side * d

    def box(layer, x0, d0, x1, d1):
        drawing.box(layer, x0, y(d0), x1, y(d1))

    gates_at = {}
    drains_at = {}
    x0 = x_start
    first = x0
    previous = (None, None)
    for name, fingers, width, ring_regions, ring_net, inner_net, gate_net in row:
        x1 = x0 + device_length(fingers)
        box(DIFF, x0, -width, x1, 0)

        # gates and their strap with the contact on the left
        gates = [x0 + END_SD + index * PITCH for index in range(fingers)]
        for gate in gates:
            box(POLY, gate, -width - 0.13, gate + GATE, 0.2)
        box(POLY, x0 - 0.53, 0.15, gates[-1] + GATE, 0.35)
        box(POLY, x0 - 0.53, 0.15, x0 - 0.2, 0.42)
        box(LICON, x0 - 0.45, 0.2, x0 - 0.28, 0.37)
        box(NPC, x0 - 0.55, 0.1, x0 - 0.18, 0.47)
        box(LI, x0 - 0.54, 0.2, x0 - 0.19, 0.37)
        box(MCON, x0 - 0.45, 0.2, x0 - 0.28, 0.37)
        box(MET1, x0 - 0.51, 0.125, x0 - 0.22, 0.445)
        gate_x = x0 - 0.365
        drawing.via1(gate_x, y(0.285))
        gates_at.setdefault(gate_net, []).append((gate_x, y(0.285)))

        # sources and drains, each run to the bar on its side
        # A drain bar on a resistor net sits right past its own diffusion, because every um of strap
        # out to the widest leg adds to the pad's capacitance; only supply bars reach the ring.
        inner = widest if inner_net in SUPPLIES else width
        centres = [x0 + 0.145] + [gate + GATE + INNER_SD / 2 for gate in gates[:-1]] + [x1 - 0.145]
        for index, centre in enumerate(centres):
            is_source = index % 2 == 0
            low, high = drawing_contacts(drawing, y, centre, width)
            if is_source == (ring_regions == "source"):
                box(MET1, centre - 0.115, low, centre + 0.115, 0.92)
            else:
                box(MET1, centre - 0.115, -inner - 0.56, centre + 0.115, high)

        # bars, the supply one carried into the ring; it clears the next gate contact by 0.155 um
        box(MET1, x0 + 0.03, 0.6, x1 - 0.03, 1.31 if ring_net in SUPPLIES else 0.92)
        box(MET1, x0 + 0.03, -inner - 1.2 if inner_net in SUPPLIES else -inner - 0.56, x1 - 0.03, -inner - 0.24)
        if previous[0] == ring_net:
            box(MET1, previous[1] - 0.03, 0.6, x0 + 0.03, 0.92)
        previous = (ring_net, x1)
        if inner_net not in SUPPLIES:
            drains_at[inner_net] = ((x0 + x1) / 2, y(-inner - 0.4))
        x0 = x1 + DEVICE_GAP

    # implant over every diffusion of the row
    implant = PSDM if kind == "p" else NSDM
    box(implant, first - 0.125, -widest - 0.125, x0 - DEVICE_GAP + 0.125, 0.125)
    return gates_at, drains_at, x0 - DEVICE_GAP


def drawing_contacts(drawing, y, centre, width):
    """licon, li and mcon on one source or drain; returns the mcon span as distances"""
    licons = centred(-width + 0.06, -0.06, 0.17, 0.34)
    for d in licons:
        drawing.box(LICON, centre - 0.085, y(d), centre + 0.085, y(d + 0.17))
    li_low, li_high = licons[0] - 0.085, licons[-1] + 0.17 + 0.085
    drawing.box(LI, centre - 0.085, y(li_low), centre + 0.085, y(li_high))
    mcons = centred(li_low, li_high, 0.17, 0.36)
    for d in mcons:
        drawing.box(MCON, centre - 0.085, y(d), centre + 0.085, y(d + 0.17))
    return mcons[0] - 0.06, mcons[-1] + 0.17 + 0.06


def draw_ring(drawing, kind, x0, x1, y0, y1):
    """tap ring with li and met1 on every side; y0 to y1 is the tap's outer extent"""
    implant = NSDM if kind == "p" else PSDM
    sides = [(x0, y0, x1, y0 + TAP_WIDTH), (x0, y1 - TAP_WIDTH, x1, y1),
             (x0, y0, x0 + TAP_WIDTH, y1), (x1 - TAP_WIDTH, y0, x1, y1)]
    for left, bottom, right, top in sides:
        drawing.box(TAP, left, bottom, right, top)
        drawing.box(MET1, left, bottom, right, top)
        horizontal = right - left > top - bottom
        if horizontal:
            cy = (bottom + top) / 2
            drawing.box(LI, left + 0.12, cy - 0.085, right - 0.12, cy + 0.085)
            count = int((right - left - 0.6) / 0.68) + 1
            for index in range(count):
                x = left + 0.3 + index * 0.68
                drawing.square(LICON, x, cy, 0.17)
                drawing.square(MCON, x, cy, 0.17)
        else:
            cx = (left + right) / 2
            drawing.box(LI, cx - 0.085, bottom + 0.12, cx + 0.085, top - 0.12)
            count = int((top - bottom - 1.6) / 0.68) + 1
            for index in range(count):
                y = bottom + 0.8 + index * 0.68
                drawing.square(LICON, cx, y, 0.17)
                drawing.square(MCON, cx, y, 0.17)
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP_WIDTH + 0.125)
    drawing.box(implant, x0 - 0.125, y1 - TAP_WIDTH - 0.125, x1 + 0.125, y1 + 0.125)
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x0 + TAP_WIDTH + 0.125, y1 + 0.125)
    drawing.box(implant, x1 - TAP_WIDTH - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "p":
        drawing.box(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


# poly resistors

class Oriented:
    """boxes given along and across a resistor, which runs along y (standing) or along x (lane)"""

    def __init__(self, drawing, lane):
        self.drawing = drawing
        self.lane = lane

    def box(self, layer, along0, across0, along1, across1):
        if self.lane:
            self.drawing.box(layer, along0, across0, along1, across1)
        else:
            self.drawing.box(layer, across0, along0, across1, along1)


def draw_resistor(drawing, lane, across, width, pad_end, body_start, length):
    """poly resistor with a head at each end; body_start is the body edge at the pad head, and the
    body runs away from pad_end (+1 or -1); returns the centres of the pad head and the far head"""
    shape = Oriented(drawing, lane)
    direction = -pad_end
    body_end = body_start + direction * length
    pad_tip = body_start - direction * HEAD
    far_tip = body_end + direction * HEAD
    half = width / 2
    shape.box(POLY, pad_tip, across - half, far_tip, across + half)
    shape.box(POLYRES, body_start, across - half, body_end, across + half)
    for start, tip in ((body_start, pad_tip), (body_end, far_tip)):
        sense = 1 if tip > start else -1
        draw_head(shape, across, width, start - sense * 0.08, tip)
    return (body_start + pad_tip) / 2, (body_end + far_tip) / 2


def draw_head(shape, across, width, along0, along1):
    """licon, li, mcon and met1 of one head between along0 and along1"""
    low, high = sorted((along0, along1))
    count = max(1, round((width + 0.02) / 0.71))
    start = across - (count - 1) * 0.71 / 2
    middle = (low + high) / 2
    for index in range(count):
        centre = start + index * 0.71
        shape.box(LICON, middle - LICON_HEAD / 2, centre - 0.095, middle + LICON_HEAD / 2, centre + 0.095)
    shape.box(LI, low, across - width / 2, high, across + width / 2)
    columns = int((width - 0.17) / 0.36 + 1e-6) + 1 if width > 0.5 else 1
    for column in range(columns):
        centre = across - (columns - 1) * 0.36 / 2 + column * 0.36
        for along in centred(low + 0.06, high - 0.06, 0.17, 0.36):
            shape.box(MCON, along, centre - 0.085, along + 0.17, centre + 0.085)
    half = max(width / 2 - 0.05, 0.16)
    shape.box(MET1, low + 0.025, across - half, high - 0.025, across + half)


# one slice

def scaled_row(row, strength):
    """a transistor row with every finger count times strength, at the same finger widths"""
    return [(name, fingers * strength, *rest) for name, fingers, *rest in row]


def lanes_height(nets, strength):
    widths = [RESISTORS[strength][net][0] for net in nets]
    return sum(widths) + LANE_SPACE * (len(widths) - 1)


def lane_centres(nets, strength, near_edge, direction):
    """lane centres outward from near_edge, the first net nearest; direction is +1 up, -1 down"""
    centres = []
    edge = near_edge
    for net in nets:
        width = RESISTORS[strength][net][0]
        centres.append(edge + direction * width / 2)
        edge += direction * (width + LANE_SPACE)
    return centres


def floorplan():
    """heights shared by every slice strength, so that rings, pad line and tracks abut"""
    widest_n = max(row[2] for row in NMOS_ROW)
    widest_p = max(row[2] for row in PMOS_ROW)

    def longest(nets):
        return max(RESISTORS[strength][net][1] for strength in RESISTORS for net in nets)

    def deepest(nets):
        return max(lanes_height(nets, strength) for strength in RESISTORS)

    # heights from the bottom: NMOS gate tracks, NMOS ring, standing pull-down legs, pull-down lanes,
    # pad line, pull-up lanes, standing pull-up legs, PMOS ring, PMOS gate tracks
    plan = {"gate_n_y": [0.35 + index * TRACK_PITCH for index in range(len(GATE_TRACKS_N))]}
    plan["ring_n_low"] = plan["gate_n_y"][-1] + 0.8
    plan["edge_n"] = plan["ring_n_low"] + 1.61
    plan["ring_n_high"] = plan["edge_n"] + widest_n + 1.46
    plan["standing_n_low"] = plan["ring_n_high"] + 0.8
    plan["standing_n_high"] = plan["standing_n_low"] + longest(STANDING_N) + 2 * HEAD
    plan["pad_y"] = plan["standing_n_high"] + 0.725 + deepest(LANES_N) + 1.025
    plan["standing_p_low"] = plan["pad_y"] + 1.025 + deepest(LANES_P) + 0.725
    plan["standing_p_high"] = plan["standing_p_low"] + longest(STANDING_P) + 2 * HEAD
    plan["ring_p_low"] = plan["standing_p_high"] + 0.8
    plan["edge_p"] = plan["ring_p_low"] + widest_p + 1.46
    plan["ring_p_high"] = plan["edge_p"] + 1.61
    plan["gate_p_y"] = [plan["ring_p_high"] + 0.6 + index * TRACK_PITCH for index in range(len(GATE_TRACKS_P))]
    plan["height"] = plan["gate_p_y"][-1] + 0.55
    return plan


def slice_cell(library, strength, plan):
    name = "drvout_slice" if strength == 1 else f"drvout_slice{strength}"
    cell = library.new_cell(name)
    drawing = Drawing(cell)
    resistors = RESISTORS[strength]

    widest_n = max(row[2] for row in NMOS_ROW)
    widest_p = max(row[2] for row in PMOS_ROW)
    x_start = TAP_WIDTH + 0.5 + 0.54
    pad_y = plan["pad_y"]

    # lanes hug the pad line, so a slice with narrower lanes leaves its gap next to the standing legs
    lane_n_y = lane_centres(reversed(LANES_N), strength, pad_y - 1.025, -1)[::-1]
    lane_p_y = lane_centres(LANES_P, strength, pad_y + 1.025, +1)

    # transistor rows
    pmos = scaled_row(PMOS_ROW, strength)
    nmos = scaled_row(NMOS_ROW, strength)
    gates_p, drains_p, end_p = draw_row(drawing, pmos, "p", x_start, plan["edge_p"], +1, widest_p)
    gates_n, drains_n, end_n = draw_row(drawing, nmos, "n", x_start, plan["edge_n"], -1, widest_n)
    width = snap(max(end_p, end_n) + 0.5 + TAP_WIDTH)

    # guard rings, which also tie the wells and carry the supplies along the row
    draw_ring(drawing, "p", 0, width, plan["ring_p_low"], plan["ring_p_high"])
    draw_ring(drawing, "n", 0, width, plan["ring_n_low"], plan["ring_n_high"])

    # resistors: (net, pad riser x, pad head y, far riser x, far head y, drain bar y)
    legs = []
    extent = []
    for standing, lanes, drains, toward, low, high, lane_y in (
            (STANDING_P, LANES_P, drains_p, +1, plan["standing_p_low"], plan["standing_p_high"], lane_p_y),
            (STANDING_N, LANES_N, drains_n, -1, plan["standing_n_low"], plan["standing_n_high"], lane_n_y)):
        pad_edge = low if toward > 0 else high
        for net in standing:
            width_r, length, count = resistors[net]
            drain_x, drain_y = drains[net]

            # A wide resistor is moved right of a drain near the slice edge, to keep its implant
            # boxes clear of the next slice's; its far riser still lands on the drain bar.
            offsets = [(index - (count - 1) / 2) * (width_r + PAIR_GAP) for index in range(count)]
            centre = max(drain_x, width_r / 2 + (count - 1) * (width_r + PAIR_GAP) / 2 + 1.2)
            for offset in offsets:
                x = snap(centre + offset)
                far_x = snap(min(max(drain_x + offset, x - width_r / 2 + 0.3), x + width_r / 2 - 0.3))
                pad_head, far_head = draw_resistor(drawing, False, x, width_r, -toward, pad_edge + toward * HEAD,
                                                   length)
                legs.append((net, x, pad_head, far_x, far_head, drain_y))
                extent.append((x - width_r / 2, min(pad_head, far_head) - HEAD / 2,
                               x + width_r / 2, max(pad_head, far_head) + HEAD / 2))
        for net, y_lane in zip(lanes, lane_y):
            width_r, length, _ = resistors[net]
            drain_x = drains[net][0]
            far_tip = drain_x + 0.3
            body_start = far_tip - HEAD - length
            pad_head, far_head = draw_resistor(drawing, True, y_lane, width_r, -1, body_start, length)
            legs.append((net, pad_head, y_lane, drain_x - 0.1, y_lane, drains[net][1]))
            extent.append((body_start - HEAD, y_lane - width_r / 2, far_tip, y_lane + width_r / 2))

    left = min(box[0] for box in extent)
    right = max(box[2] for box in extent)
    bottom = min(box[1] for box in extent)
    top = max(box[3] for box in extent)
    drawing.box(RPM, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    drawing.box(PSDM, left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    drawing.box(NPC, left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)

    # pad line, and a riser from every pad head to it
    drawing.box(MET3, 0, pad_y - 0.4, width, pad_y + 0.4)
    standing_x = [x for net, x, _, _, _, _ in legs if net in STANDING_P + STANDING_N]
    pad_vias = []
    for net, pad_x, pad_head_y, far_x, far_y, drain_y in legs:
        if net in LANES_P + LANES_N:
            pad_x = clear_of((pad_x - 0.85, pad_x + 0.85), standing_x, net)
        drawing.via1(pad_x, pad_head_y)
        drawing.vertical("pad", pad_x, pad_head_y, pad_y)

        # risers from above and below that land side by side share one via
        near = [x for x in pad_vias if abs(x - pad_x) < 0.45]
        if near:
            drawing.box(MET2, min(near[0], pad_x) - WIRE / 2, pad_y - 0.185, max(near[0], pad_x) + WIRE / 2, pad_y + 0.185)
        else:
            drawing.via2(pad_x, pad_y)
            pad_vias.append(pad_x)

        # far head straight to its drain bar
        drawing.via1(far_x, far_y)
        drawing.vertical(net, far_x, far_y, drain_y)
        drawing.via1(far_x, drain_y)

    # gate channels: code lines run the full width, the slice gate stops short of the edges
    for tracks, track_y, gates in ((GATE_TRACKS_P, plan["gate_p_y"], gates_p),
                                   (GATE_TRACKS_N, plan["gate_n_y"], gates_n)):
        for net, ty in zip(tracks, track_y):
            if net in ("gp", "gn"):
                drawing.box(MET3, 0.35, ty - TRACK_WIDTH / 2, width - 0.35, ty + TRACK_WIDTH / 2)
            else:
                drawing.box(MET3, 0, ty - TRACK_WIDTH / 2, width, ty + TRACK_WIDTH / 2)
            for gx, gy in gates[net]:
                drawing.vertical(net, gx, gy, ty)
                drawing.via2(gx, ty)

    check_verticals(drawing.verticals)
    return cell, width


def clear_of(span, others, net):
    """a riser position within span, nearest its middle, clear of the others by a met2 space"""
    low, high = span
    centre = (low + high) / 2
    candidates = sorted((snap(low + step * GRID) for step in range(int((high - low) / GRID) + 1)),
                        key=lambda x: abs(x - centre))
    for candidate in candidates:
        if all(abs(candidate - other) >= WIRE + 0.14 for other in others):
            return candidate
    raise SystemExit(f"no room for the riser of {net}")


def check_verticals(verticals):
    """stop on two met2 risers of different nets closer than a met2 space"""
    for index, (net, x, low, high) in enumerate(verticals):
        for other, ox, olow, ohigh in verticals[index + 1:]:
            if net != other and abs(x - ox) < WIRE + 0.14 and low < ohigh and olow < high:
                raise SystemExit(f"met2 risers of {net} and {other} collide at x = {x:.3f}")


# the stage

def build(path):
    library = gdstk.Library("eisq", unit=1e-6, precision=1e-9)
    plan = floorplan()
    slices = {strength: slice_cell(library, strength, plan) for strength in sorted(set(SEGMENT_STRENGTHS))}
    top = library.new_cell("drvout")
    drawing = Drawing(top)
    height = snap(plan["height"])
    row_pitch = snap(height + 0.6)
    row_width = sum(slices[strength][1] for strength in SEGMENT_STRENGTHS)
    gate_p_y = dict(zip(GATE_TRACKS_P, plan["gate_p_y"]))
    gate_n_y = dict(zip(GATE_TRACKS_N, plan["gate_n_y"]))

    # spines left of the array: supplies and pad wide, code lines narrow
    spines = {}
    x = -0.8
    for net in ["pad", "vdd", "vss"]:
        spines[net] = (x - 1.0, x)
        x -= 1.3
    for net in [f"pub{bit}" for bit in range(6)] + [f"pd{bit}" for bit in range(6)]:
        spines[net] = (x - 0.4, x)
        x -= 0.7
    spine_left = x
    block_top = UNITS * row_pitch - 0.6
    for net, (left, right) in spines.items():
        drawing.box(MET4, left, 0, right, block_top)

    for unit in range(UNITS):
        y0 = unit * row_pitch

        # one slice a segment, its gates labelled on the slice's own tracks
        x = 0.0
        for segment, strength in enumerate(SEGMENT_STRENGTHS):
            cell, width = slices[strength]
            top.add(gdstk.Reference(cell, (x, y0)))
            for gate, tracks in (("gp", gate_p_y), ("gn", gate_n_y)):
                label(drawing, MET3, f"{gate}{unit}_{segment}", x + 1.0, y0 + tracks[gate])
            x += width

        # code lines, pad and supplies out to their spines
        for tracks in (gate_p_y, gate_n_y):
            for net, ty in tracks.items():
                if net in spines:
                    reach(drawing, spines[net], y0 + ty)
        reach(drawing, spines["pad"], y0 + plan["pad_y"], wide=True)
        for net, ry in (("vdd", plan["ring_p_high"] - TAP_WIDTH / 2), ("vss", plan["ring_n_low"] + TAP_WIDTH / 2)):
            left, right = spines[net]
            drawing.box(MET1, (left + right) / 2 - 0.3, y0 + ry - 0.205, 0, y0 + ry + 0.205)
            stack(drawing, (left + right) / 2, y0 + ry)

    # ports
    for net, (left, right) in spines.items():
        label(drawing, MET4, net, (left + right) / 2, block_top - 1.0)
    x = spine_left - 0.6
    for net in [f"pu{bit}" for bit in range(6)] + [f"pdb{bit}" for bit in range(6)]:
        drawing.box(MET4, x - 0.6, block_top - 1.6, x, block_top - 0.4)
        label(drawing, MET4, net, x - 0.3, block_top - 1.0)
        x -= 1.0

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    widths = ", ".join(f"{slices[strength][1]:.3f}" for strength in sorted(slices))
    print(f"drvout: slices {widths} x {height:.3f} um, block {row_width - spine_left:.1f} x {block_top:.1f} um, "
          f"written to {path}")


def reach(drawing, spine, y, wide=False):
    """carry a met3 line left to its spine and drop a via there"""
    left, right = spine
    half = 0.5 if wide else TRACK_WIDTH / 2
    drawing.box(MET3, (left + right) / 2 - 0.2, y - half, 0.0, y + half)
    drawing.via3((left + right) / 2, y)


def stack(drawing, x, y):
    """met1 up to met4"""
    drawing.via1(x, y)
    drawing.via2(x, y)
    drawing.via3(x, y)
    drawing.square(MET3, x, y, 0.5)


def label(drawing, layer, text, x, y):
    drawing.square(PIN[layer], x, y, 0.2)
    drawing.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def main():
    parser = argparse.ArgumentParser(description="Draw drvout")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "layout" / "drvout.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
