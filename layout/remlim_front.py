# ============================================================================
# remlim_front.py           layout of the drawn front end
# ============================================================================

import os

import pya

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------

PAIR_FINGER_W        = 4.0
PAIR_L               = 0.13

TAIL_FINGER_W        = 5.0
INPUT_LEG_NG         = 9          # xita, xitb, xisb
INPUT_FAST_LEG_NG    = 18         # xitc, xisw
GAIN_LEG_NG          = 12         # xgta, xgtb, xgsb
GAIN_FAST_LEG_NG     = 24         # xgtc, xgsw
TAIL_L               = 0.26
SWITCH_L             = 0.13

CORRECTION_FINGER_W  = 4.0
CORRECTION_NG        = 8
CORRECTION_L         = 0.26
CASCODE_FINGER_W     = 4.0
CASCODE_NG           = 2
CASCODE_L            = 0.13
CORRECTION_TAIL_W    = 4.75
CORRECTION_TAIL_NG   = 2          # leg a
CORRECTION_LEG_B_NG  = 4          # leg b and its switch

BYPASS_FINGER_W      = 6.0
BYPASS_NG            = 6
BYPASS_L             = 0.13

INVERTER_P_W         = 1.0
INVERTER_N_W         = 0.5
NAND_W               = 1.0
DECODE_L             = 0.13

TERMINATION_W        = 8.0
TERMINATION_L        = 1.4
PULLUP_W             = 1.0
PULLUP_L             = 38.0
DEGENERATION_W       = 1.0
DEGENERATION_L       = 7.5
LOAD_W               = 2.0
INPUT_LOAD_LOW       = 0.60       # xil1, xil2
INPUT_LOAD_MID       = 1.5        # xim1, xim2
INPUT_LOAD_UP        = 1.475      # xiu1, xiu2
GAIN_LOAD_LOW        = 0.985      # xgl1, xgl2
GAIN_LOAD_MID        = 1.34       # xgm1, xgm2
GAIN_LOAD_UP         = 3.168      # xgu1, xgu2

CMIM_W               = 36.0
CMIM_L               = 36.0

# Gate of every finger along a pair row, unit by unit, end dummies aside: P
# is the row's positive input and N its negative one. The middle finger of a
# unit is a C_N dummy. It takes the input opposite to its outer fingers and
# splits the drain strip of the device that those fingers belong to.
INPUT_FINGERS        = "PNP NPN PNP NPN PNP NPN"
GAIN_FINGERS         = "PNP NPN PNP NPN PNP NPN"

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

# The cell is mirrored about x = 0 with the p side on the left. Supply and
# bias trunks run up both edges on Metal3, and wires reach them on Metal2.
EDGE = {
    "fast":  (16.6, 17.0),
    "vtail": (17.3, 17.7),
    "vss":   (18.0, 19.0),
    "vdd":   (19.3, 20.3),
}
PULLUP_X             = -21.7
TOP_Y                = 67.4

# qrt and nqrt run on Metal3 lanes just inside the trunks, nqrt below the
# decode (left only) and qrt above it (both sides)
MODE_LANE_X          = 16.2

ROW_Y                = [2.0, 9.5, 17.0, 25.0]
TIE_ROWS             = [0.2, 7.6, 15.1, 22.45, 30.5]
ROW_GAP              = 1.0
LEG_GAP              = 0.5        # gain legs, whose row is the widest
CMIM_Y               = 1.0
TERMINATION_Y        = 39.6
CTAP_Y               = 38.8
INPUT_Y              = 42.8
GAIN_Y               = 49.2
GAIN_LOAD_Y          = 54.5
GAIN_BYPASS_Y        = 54.8
BYPASS_Y             = 44.0
INPUT_QUARTER_Y      = 51.0
GAIN_QUARTER_Y       = 58.0
FASTB_LINE           = (61.0, 61.5)
FASTB_JOG_Y          = (43.0, 43.4)
TOP_TIE_Y            = 63.5
VSS_RAIL             = (64.7, 65.4)
VDD_RAIL             = (65.8, 66.8)

DECODE_X             = -15.0
DECODE_PITCH         = 1.5
DECODE_N_Y           = 32.0
DECODE_P_Y           = 35.7
DECODE_TRACK         = {"fast": 33.45, "fastb": 34.0, "nqrt": 34.55, "quarter": 35.1}
QRT_LINE             = (37.3, 37.6)

# The correction pairs start CORRECTION_EDGE from the axis, and their
# degeneration lies above row 4's upper tie row, reached on Metal3 risers.
CORRECTION_EDGE      = 2.0
CS_RISER_X           = 1.65
DEGENERATION_Y       = 32.0

CASCODE_X            = 5.68
LOAD_X               = 6.6
TIE_X                = 8.0
FASTB_X              = 9.5
FASTB_FEED_X         = -13.8
BYPASS_X             = 10.1
GAIN_BYPASS_X        = 4.54
WIRE_Y               = 47.15
IN_N_RISER           = 5.9
SIGNAL_X             = 2.55
SIGNAL_HALF          = 0.15

# bus rows over a 4 um pair row, a 5 um tail row and the correction row
BUS_NEG              = (0.20, 0.80)
BUS_TAIL             = (1.70, 2.30)
BUS_POS              = (3.20, 3.80)
TAIL_BUS_LOW         = (0.25, 2.25)
TAIL_BUS_HIGH        = (2.75, 4.75)
CORRECTION_BUS_LOW   = (0.25, 1.75)
CORRECTION_BUS_HIGH  = (2.25, 3.75)

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
}
LABEL_PURPOSE        = 25
METALS               = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS                 = ["Via1", "Via2", "Via3", "Via4"]

GRID                 = 0.005
CUT                  = 0.19
CUT_SPACE            = 0.22
CUT_SPACE_ARRAY      = 0.29       # arrays of more than 3 by 3
CUT_MARGIN           = 0.05
CONT                 = 0.16
POLY_PAD             = 0.30
GATE_END             = 0.18       # PCell gate extension beyond Activ
LEVEL_STEP           = 0.52       # second gate strap below the first
MIN_AREA             = 0.15       # Metal2 to Metal5, rounded up
STRIP_PAD            = 0.105      # half width of Metal1 under a Via1 on a strip

# klayout -rd out=PATH -rd png=PATH sets these
OUT_GDS              = globals().get("out", "build/layout/remlim_front.gds")
OUT_PNG              = globals().get("png", "")

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("remlim_front")


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):.3f}u"


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(name, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.shapes(layer(name)).insert(pya.DBox(x0, y0, x1, y1))
    return (x0, y0, x1, y1)


def label(name, text, x, y):
    top.shapes(layer(name, LABEL_PURPOSE)).insert(pya.DText(text, snap(x), snap(y)))


def cut_array(cut, x0, y0, x1, y1):
    """Cuts centred in a box, CUT_MARGIN from its edges where they fit."""
    width, height = x1 - x0 - 2 * CUT_MARGIN, y1 - y0 - 2 * CUT_MARGIN
    count_x = max(1, int((width + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6))
    count_y = max(1, int((height + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6))
    space_x = CUT_SPACE
    if count_x > 3 and count_y > 3:
        space_x = CUT_SPACE_ARRAY
        count_x = max(1, int((width + space_x) / (CUT + space_x) + 1e-6))
    start_x = snap(x0 + (x1 - x0 - count_x * CUT - (count_x - 1) * space_x) / 2)
    start_y = snap(y0 + (y1 - y0 - count_y * CUT - (count_y - 1) * CUT_SPACE) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (CUT + space_x)
            y = start_y + j * (CUT + CUT_SPACE)
            rect(cut, x, y, x + CUT, y + CUT)


def via(bottom, upper, x0, y0, x1, y1):
    """A via stack between two metals over one box, with every metal between."""
    low, high = METALS.index(bottom), METALS.index(upper)
    rect(bottom, x0, y0, x1, y1)
    rect(upper, x0, y0, x1, y1)
    for index in range(low + 1, high):
        # a landing pad grows along its longer side to the least metal area
        grow_x = grow_y = 0.0
        if (x1 - x0) * (y1 - y0) < MIN_AREA:
            if x1 - x0 >= y1 - y0:
                grow_x = (MIN_AREA / (y1 - y0) - (x1 - x0)) / 2
            else:
                grow_y = (MIN_AREA / (x1 - x0) - (y1 - y0)) / 2
        rect(METALS[index], x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)
    for index in range(low, high):
        cut_array(CUTS[index], x0, y0, x1, y1)


def vertical(metal, x, y0, y1, half=SIGNAL_HALF):
    return rect(metal, x - half, y0, x + half, y1)


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, name):
    return [shape.dbbox().transformed(trans) for shape in cell.each_shape(layer(name)) if not shape.is_text()]


def width_of(ng, length):
    return 0.30 + ng * (length + 0.38)

# ----------------------------------------------------------------------------
# MOS finger rows
# ----------------------------------------------------------------------------


class Row:
    """One MOS PCell whose every finger and diffusion strip has its own net."""

    def __init__(self, kind, finger_w, length, gates, strips, x, y):
        assert len(strips) == len(gates) + 1
        self.length, self.gates, self.strips = length, gates, strips
        ng = len(gates)
        cell, trans = pcell(kind, {"w": um(finger_w * ng), "l": um(length), "ng": str(ng)}, x, y)
        self.x0, self.y0 = snap(x), snap(y)
        self.y1 = self.y0 + finger_w
        self.x1 = max(box.right for box in shapes_of(cell, trans, "Activ"))
        self.gate_x = sorted({snap(box.center().x) for box in shapes_of(cell, trans, "GatPoly")})
        pitch = length + 0.38
        self.strip_x = [snap(self.gate_x[0] - pitch / 2 + k * pitch) for k in range(ng + 1)]

    def strap_y(self, side, level):
        """Bottom and top of the poly pads of one strap level."""
        offset = GATE_END + (level - 1) * LEVEL_STEP
        if side == "bottom":
            return self.y0 - offset - POLY_PAD, self.y0 - offset
        return self.y1 + offset, self.y1 + offset + POLY_PAD

    def gate_pads(self, indices, side="bottom", level=1):
        """A contacted poly pad on each chosen gate; returns the strap's y range."""
        pad_bottom, pad_top = self.strap_y(side, level)
        half = self.length / 2
        for k in indices:
            x = self.gate_x[k]
            if side == "bottom":
                rect("GatPoly", x - half, pad_top, x + half, self.y0 - GATE_END + 0.01)
            else:
                rect("GatPoly", x - half, self.y1 + GATE_END - 0.01, x + half, pad_bottom)
            rect("GatPoly", x - POLY_PAD / 2, pad_bottom, x + POLY_PAD / 2, pad_top)
            rect("Cont", x - CONT / 2, pad_bottom + 0.07, x + CONT / 2, pad_bottom + 0.07 + CONT)
        return pad_bottom + 0.02, pad_top - 0.02

    def gate_strap(self, net, side="bottom", level=1, left=None, right=None):
        """Pads on every gate of a net and one Metal1 strap through them."""
        indices = [k for k, name in enumerate(self.gates) if name == net]
        y0, y1 = self.gate_pads(indices, side, level)
        x0 = self.gate_x[indices[0]] - POLY_PAD / 2 if left is None else left
        x1 = self.gate_x[indices[-1]] + POLY_PAD / 2 if right is None else right
        return rect("Metal1", x0, y0, x1, y1)

    def strip_bus(self, net, low, high, left=None, right=None):
        """Via1 columns from every strip of a net up to one Metal2 bus over the row."""
        indices = [k for k, name in enumerate(self.strips) if name == net]
        y0, y1 = self.y0 + low, self.y0 + high
        for k in indices:
            x = self.strip_x[k]
            rect("Metal1", x - STRIP_PAD, y0, x + STRIP_PAD, y1)
            cut_array("Via1", x - STRIP_PAD, y0, x + STRIP_PAD, y1)
        x0 = self.strip_x[indices[0]] - 0.15 if left is None else left
        x1 = self.strip_x[indices[-1]] + 0.15 if right is None else right
        return rect("Metal2", x0, y0, x1, y1)


def plain_device(kind, finger_w, length, ng, source, drain, gate, x, y):
    strips = [source if k % 2 == 0 else drain for k in range(ng + 1)]
    return Row(kind, finger_w, length, [gate] * ng, strips, x, y)


def pair_row(fingers, y, pos, neg, drain_pos, drain_neg, tail):
    """Interdigitated pair with its C_N dummies, centred on the axis.

    An end dummy on each side has its gate and both strips on the tail, so
    it is a shorted device.
    """
    inputs = {"P": pos, "N": neg}
    gates, strips = [tail], [tail, tail]
    for unit in fingers.split():
        drain = drain_neg if unit[0] == "P" else drain_pos
        gates += [inputs[letter] for letter in unit]
        strips += [drain, drain, tail]
    gates.append(tail)
    strips.append(tail)
    width = width_of(len(gates), PAIR_L)
    row = Row("nmos", PAIR_FINGER_W, PAIR_L, gates, strips, -width / 2, y)

    pad_bottom, pad_top = row.strap_y("bottom", 1)
    for gate, strip in ((0, 0), (len(gates) - 1, len(strips) - 1)):
        row.gate_pads([gate])
        x_strip, x_gate = row.strip_x[strip], row.gate_x[gate]
        rect("Metal1", x_strip - 0.08, pad_bottom + 0.02, x_strip + 0.08, row.y0 + 0.2)
        rect("Metal1", min(x_strip - 0.08, x_gate - 0.15), pad_bottom + 0.02,
             max(x_strip + 0.08, x_gate + 0.15), pad_top - 0.02)
    return row

# ----------------------------------------------------------------------------
# Passive devices and ties
# ----------------------------------------------------------------------------


class Resistor:
    """rppd with its body along y from (x, y); low and high are its Metal1 heads."""

    def __init__(self, w, l, x, y, rotation=0):
        cell, trans = pcell("rppd", {"w": um(w), "l": um(l), "b": "0", "ps": "0.18u"}, x, y, rotation)
        heads = shapes_of(cell, trans, "Metal1")
        order = (lambda box: box.left) if rotation % 2 else (lambda box: box.bottom)
        self.low, self.high = min(heads, key=order), max(heads, key=order)


def tap(kind, x, y, w, l):
    cell, trans = pcell(kind, {"w": um(w), "l": um(l)}, x, y)
    metal = shapes_of(cell, trans, "Metal1")
    box = metal[0]
    for other in metal[1:]:
        box = box + other
    return box


def edge_via(net, y0, y1, side, bottom="Metal2"):
    inner, outer = EDGE[net]
    x0, x1 = (inner, outer) if side > 0 else (-outer, -inner)
    via(bottom, "Metal3", x0, y0, x1, y1)


def to_edge(net, y0, y1, x_from, side, metal="Metal2"):
    """A wire from x_from out to a net's edge trunk on one side."""
    inner, outer = EDGE[net]
    rect(metal, x_from, y0, side * outer, y1)
    x0, x1 = (inner, outer) if side > 0 else (-outer, -inner)
    if metal == "Metal4":
        via("Metal3", "Metal4", x0, y0, x1, y1)
    else:
        edge_via(net, y0, y1, side, metal)

# ----------------------------------------------------------------------------
# Edge trunks
# ----------------------------------------------------------------------------

for inner, outer in EDGE.values():
    rect("Metal3", inner, 0.0, outer, TOP_Y)
    rect("Metal3", -outer, 0.0, -inner, TOP_Y)

# ----------------------------------------------------------------------------
# Substrate ties of the tail area
# ----------------------------------------------------------------------------

tie_rows = []
for y in TIE_ROWS:
    metal = tap("ptap1", -16.4, y, 32.8, 0.78)
    rect("Metal2", -EDGE["vss"][1], metal.bottom, EDGE["vss"][1], metal.top)
    via("Metal1", "Metal2", metal.left + 0.3, metal.bottom, metal.right - 0.3, metal.top)
    for side in (-1, 1):
        edge_via("vss", metal.bottom, metal.top, side)
    tie_rows.append(metal)

# ----------------------------------------------------------------------------
# Tail rows
# ----------------------------------------------------------------------------


def tail_row(y, devices, gap):
    """Tail devices (length, ng, source, drain, gate) side by side, centred on the axis."""
    widths = [width_of(ng, length) for length, ng, _, _, _ in devices]
    x = -(sum(widths) + gap * (len(devices) - 1)) / 2
    row = []
    for (length, ng, source, drain, gate), width in zip(devices, widths):
        row.append(plain_device("nmos", TAIL_FINGER_W, length, ng, source, drain, gate, x, y))
        x += width + gap
    return row


def lane_strap(device, net):
    """Gate strap of a left-end device out to the nqrt lane."""
    strap = device.gate_strap(net, left=-MODE_LANE_X - 0.15)
    via("Metal1", "Metal3", -MODE_LANE_X - 0.15, strap[1], -MODE_LANE_X + 0.15, strap[3])


# ----------------------------------------------------------------------------
# Row 1: gain stage 1 tail legs
# ----------------------------------------------------------------------------

y = ROW_Y[0]
gain_leg_b, gain_leg_a, gain_leg_c = tail_row(y, [
    (TAIL_L, GAIN_LEG_NG, "glegb", "gtail", "vtail"),
    (TAIL_L, GAIN_LEG_NG, "vss", "gtail", "vtail"),
    (TAIL_L, GAIN_FAST_LEG_NG, "glegc", "gtail", "vtail")], LEG_GAP)
for leg in (gain_leg_b, gain_leg_a, gain_leg_c):
    leg.strip_bus("gtail", *TAIL_BUS_LOW)
rect("Metal2", gain_leg_b.x0, y + TAIL_BUS_LOW[0], gain_leg_c.x1, y + TAIL_BUS_LOW[1])
gain_leg_b.strip_bus("glegb", *TAIL_BUS_HIGH)
gain_leg_c.strip_bus("glegc", *TAIL_BUS_HIGH)

# leg a's sources reach vss through the tie row above
bus = gain_leg_a.strip_bus("vss", *TAIL_BUS_HIGH)
rect("Metal2", bus[0], bus[3], bus[2], tie_rows[1].bottom)

strap = gain_leg_b.gate_strap("vtail", left=-EDGE["vtail"][1], right=EDGE["vtail"][1])
gain_leg_a.gate_pads(range(GAIN_LEG_NG))
gain_leg_c.gate_pads(range(GAIN_FAST_LEG_NG))
for side in (-1, 1):
    edge_via("vtail", strap[1], strap[3], side, "Metal1")

# ----------------------------------------------------------------------------
# Row 2: mode switches of both tails
# ----------------------------------------------------------------------------

y = ROW_Y[1]
gain_quarter_switch, input_switch, gain_switch = tail_row(y, [
    (SWITCH_L, GAIN_LEG_NG, "vss", "glegb", "nqrt"),
    (SWITCH_L, INPUT_FAST_LEG_NG, "vss", "ilegc", "fast"),
    (SWITCH_L, GAIN_FAST_LEG_NG, "vss", "glegc", "fast")], ROW_GAP)
for switch in (gain_quarter_switch, input_switch, gain_switch):
    switch.strip_bus("vss", *TAIL_BUS_LOW)
bus = rect("Metal2", gain_quarter_switch.x0, y + TAIL_BUS_LOW[0], gain_switch.x1, y + TAIL_BUS_LOW[1])
to_edge("vss", bus[1], bus[3], bus[0], -1)
to_edge("vss", bus[1], bus[3], bus[2], +1)
gain_quarter_switch.strip_bus("glegb", *TAIL_BUS_HIGH)
input_switch.strip_bus("ilegc", *TAIL_BUS_HIGH)
gain_switch.strip_bus("glegc", *TAIL_BUS_HIGH)

lane_strap(gain_quarter_switch, "nqrt")
strap = input_switch.gate_strap("fast", right=EDGE["fast"][1])
gain_switch.gate_pads(range(GAIN_FAST_LEG_NG))
edge_via("fast", strap[1], strap[3], +1, "Metal1")

# ----------------------------------------------------------------------------
# Row 3: input stage tail legs
# ----------------------------------------------------------------------------

# The quarter switch sits at the row's end beside its leg, so that ilegb is
# one bus across the two.
y = ROW_Y[2]
input_quarter_switch, input_leg_b, input_leg_c, input_leg_a = tail_row(y, [
    (SWITCH_L, INPUT_LEG_NG, "vss", "ilegb", "nqrt"),
    (TAIL_L, INPUT_LEG_NG, "ilegb", "itail", "vtin"),
    (TAIL_L, INPUT_FAST_LEG_NG, "ilegc", "itail", "vtin"),
    (TAIL_L, INPUT_LEG_NG, "vss", "itail", "vtin")], ROW_GAP)
for leg in (input_leg_b, input_leg_c, input_leg_a):
    leg.strip_bus("itail", *TAIL_BUS_HIGH)
rect("Metal2", input_leg_b.x0, y + TAIL_BUS_HIGH[0], input_leg_a.x1, y + TAIL_BUS_HIGH[1])
bus = input_quarter_switch.strip_bus("vss", *TAIL_BUS_HIGH)
to_edge("vss", bus[1], bus[3], bus[0], -1)
bus = input_leg_a.strip_bus("vss", *TAIL_BUS_LOW)
to_edge("vss", bus[1], bus[3], bus[2], +1)
input_quarter_switch.strip_bus("ilegb", *TAIL_BUS_LOW)
input_leg_b.strip_bus("ilegb", *TAIL_BUS_LOW, left=input_quarter_switch.x1 - 0.2)
input_leg_c.strip_bus("ilegc", *TAIL_BUS_LOW)

lane_strap(input_quarter_switch, "nqrt")
# vtin ends in a Metal2 pad under the vtail trunk, where the bias's route
# lands
strap = input_leg_b.gate_strap("vtin", right=EDGE["vtail"][1])
input_leg_c.gate_pads(range(INPUT_FAST_LEG_NG))
input_leg_a.gate_pads(range(INPUT_LEG_NG))
via("Metal1", "Metal2", EDGE["vtail"][0], strap[1], EDGE["vtail"][1], strap[3])
vtin_pad = rect("Metal2", EDGE["vtail"][0] - 0.4, strap[1], EDGE["vtail"][1], strap[3])

# leg links: glegb and glegc from row 1 up to row 2, ilegc from row 2 up to row 3
for first, second, (low, high) in (
        (gain_leg_b, gain_quarter_switch, ((ROW_Y[0], TAIL_BUS_HIGH), (ROW_Y[1], TAIL_BUS_HIGH))),
        (gain_leg_c, gain_switch, ((ROW_Y[0], TAIL_BUS_HIGH), (ROW_Y[1], TAIL_BUS_HIGH))),
        (input_switch, input_leg_c, ((ROW_Y[1], TAIL_BUS_HIGH), (ROW_Y[2], TAIL_BUS_LOW)))):
    x = snap((max(first.x0, second.x0) + min(first.x1, second.x1)) / 2)
    vertical("Metal3", x, low[0] + low[1][0], high[0] + high[1][1], 0.3)
    for row_y, (bus_low, bus_high) in (low, high):
        via("Metal2", "Metal3", x - 0.3, row_y + bus_low, x + 0.3, row_y + bus_high)

# nqrt lane from the row 2 switch up to the decode
vertical("Metal3", -MODE_LANE_X, ROW_Y[1] - GATE_END - POLY_PAD, DECODE_TRACK["nqrt"] + 0.15, 0.1)

# ----------------------------------------------------------------------------
# Row 4: offset correction pairs, their tails and the degeneration resistor
# ----------------------------------------------------------------------------

y = ROW_Y[3]
correction_gap = 0.6
correction_gates, cs_buses = {}, {}
for side, tag, cascode_source, correction in ((-1, "1", "ccp", "corp"), (1, "2", "ccn", "corn")):
    cs, clb = "cs" + tag, "clb" + tag

    # from the axis outwards: pair, tail leg b, switch, tail leg a
    widths = [width_of(CORRECTION_NG, CORRECTION_L), width_of(CORRECTION_LEG_B_NG, TAIL_L),
              width_of(CORRECTION_LEG_B_NG, SWITCH_L), width_of(CORRECTION_TAIL_NG, TAIL_L)]
    places, edge = [], CORRECTION_EDGE
    for width in widths:
        places.append(-edge - width if side < 0 else edge)
        edge += width + correction_gap
    pair = plain_device("nmos", CORRECTION_FINGER_W, CORRECTION_L, CORRECTION_NG, cs, cascode_source, correction,
                        places[0], y)
    tail_b = plain_device("nmos", CORRECTION_TAIL_W, TAIL_L, CORRECTION_LEG_B_NG, clb, cs, "vtail", places[1], y)
    switch = plain_device("nmos", CORRECTION_TAIL_W, SWITCH_L, CORRECTION_LEG_B_NG, "vss", clb, "fast", places[2], y)
    tail_a = plain_device("nmos", CORRECTION_TAIL_W, TAIL_L, CORRECTION_TAIL_NG, "vss", cs, "vtail", places[3], y)

    # low buses: vss under tail a and the switch, cs under tail b and the pair
    buses = [tail_a.strip_bus("vss", *CORRECTION_BUS_LOW), switch.strip_bus("vss", *CORRECTION_BUS_LOW)]
    x_low, x_high = min(b[0] for b in buses), max(b[2] for b in buses)
    rect("Metal2", x_low, y + CORRECTION_BUS_LOW[0], x_high, y + CORRECTION_BUS_LOW[1])
    to_edge("vss", y + CORRECTION_BUS_LOW[0], y + CORRECTION_BUS_LOW[1], x_low if side < 0 else x_high, side)
    buses = [tail_b.strip_bus(cs, *CORRECTION_BUS_LOW), pair.strip_bus(cs, *CORRECTION_BUS_LOW)]
    x_low, x_high = min(b[0] for b in buses), max(b[2] for b in buses)
    cs_buses[tag] = rect("Metal2", x_low - (0.6 if side > 0 else 0), y + CORRECTION_BUS_LOW[0],
                         x_high + (0.6 if side < 0 else 0), y + CORRECTION_BUS_LOW[1])

    # high buses: cs over tail a, clb over the switch and tail b, cascode source over the pair
    tail_a.strip_bus(cs, *CORRECTION_BUS_HIGH)
    buses = [switch.strip_bus(clb, *CORRECTION_BUS_HIGH), tail_b.strip_bus(clb, *CORRECTION_BUS_HIGH)]
    rect("Metal2", min(b[0] for b in buses), y + CORRECTION_BUS_HIGH[0],
         max(b[2] for b in buses), y + CORRECTION_BUS_HIGH[1])
    pair.strip_bus(cascode_source, *CORRECTION_BUS_HIGH)

    # cs jumper from tail a's high bus over the switch to tail b's low bus
    x_a = (tail_a.x0 + tail_a.x1) / 2
    x_b = (tail_b.x0 + tail_b.x1) / 2
    via("Metal2", "Metal3", x_a - 0.3, y + CORRECTION_BUS_HIGH[0], x_a + 0.3, y + CORRECTION_BUS_HIGH[1])
    via("Metal2", "Metal3", x_b - 0.3, y + CORRECTION_BUS_LOW[0], x_b + 0.3, y + CORRECTION_BUS_LOW[1])
    rect("Metal3", min(x_a, x_b) - 0.3, y + CORRECTION_BUS_HIGH[0], max(x_a, x_b) + 0.3, y + CORRECTION_BUS_HIGH[1])
    vertical("Metal3", x_b, y + CORRECTION_BUS_LOW[0], y + CORRECTION_BUS_HIGH[1], 0.3)

    # gates: vtail on level 1 through both tail legs, fast on level 2 out to the edge
    outer = {"left": -EDGE["vtail"][1]} if side < 0 else {"right": EDGE["vtail"][1]}
    strap = tail_a.gate_strap("vtail", **outer)
    strap_b = tail_b.gate_strap("vtail")
    rect("Metal1", min(strap[0], strap_b[0]), strap[1], max(strap[2], strap_b[2]), strap[3])
    edge_via("vtail", strap[1], strap[3], side, "Metal1")
    # the fast strap of the left switch runs on across the row and joins the
    # trunks of both edges
    outer = {"left": -EDGE["fast"][1], "right": EDGE["fast"][1]} if side < 0 else {}
    strap = switch.gate_strap("fast", level=2, **outer)
    edge_via("fast", strap[1], strap[3], side, "Metal1")
    correction_gates[correction] = pair.gate_strap(correction)

# degeneration above the tie row, on risers from the inner ends of the cs buses
degeneration = Resistor(DEGENERATION_W, DEGENERATION_L, DEGENERATION_L / 2, DEGENERATION_Y, rotation=1)
for side, head, tag in ((-1, degeneration.low, "1"), (1, degeneration.high, "2")):
    bus = cs_buses[tag]
    x = side * CS_RISER_X
    via("Metal2", "Metal3", x - 0.15, bus[1] + 0.35, x + 0.15, bus[3] - 0.35)
    vertical("Metal3", x, bus[1] + 0.35, head.top - 0.1)
    via("Metal2", "Metal3", x - 0.15, head.bottom + 0.1, x + 0.15, head.top - 0.1)
    rect("Metal2", min(x - 0.15, head.left), head.bottom + 0.1, max(x + 0.15, head.right), head.top - 0.1)
    via("Metal1", "Metal2", head.left, head.bottom + 0.1, head.right, head.top - 0.1)

# ----------------------------------------------------------------------------
# Mode decode, under the centre tap capacitor on the left
# ----------------------------------------------------------------------------

# Columns from the left: the fast inverter, the NAND's two inputs and the qrt
# inverter. Each column is an nmos under a pmos on one gate, with the gate's
# pad on its input's track. The pad sits left of the gate, clear of the
# output strip on the right.
DECODE = [
    # gate       n width       n strips          p strips
    ("fast",     INVERTER_N_W, ["vss", "fastb"], ["vdd", "fastb"]),   # xfn, xfp
    ("fastb",    NAND_W,       ["dmid", "nqrt"], ["vdd", "nqrt"]),    # xdn1, xdp1
    ("quarter",  NAND_W,       ["dmid", "vss"],  ["vdd", "nqrt"]),    # xdn2, xdp2
    ("nqrt",     INVERTER_N_W, ["vss", "qrt"],   ["vdd", "qrt"]),     # xqn, xqp
]

decode_n, decode_p, decode_pad = [], [], []
for k, (gate, n_width, n_strips, p_strips) in enumerate(DECODE):
    x = DECODE_X + k * DECODE_PITCH
    n = Row("nmos", n_width, DECODE_L, [gate], n_strips, x, DECODE_N_Y)
    p = Row("pmos", INVERTER_P_W, DECODE_L, [gate], p_strips, x, DECODE_P_Y)
    x_gate, track = n.gate_x[0], DECODE_TRACK[gate]
    x_pad = x_gate - 0.2
    rect("GatPoly", x_gate - DECODE_L / 2, n.y1 + GATE_END - 0.01, x_gate + DECODE_L / 2, p.y0 - GATE_END + 0.01)
    rect("GatPoly", x_pad - POLY_PAD / 2, track - POLY_PAD / 2, x_gate + DECODE_L / 2, track + POLY_PAD / 2)
    rect("Cont", x_pad - CONT / 2, track - CONT / 2, x_pad + CONT / 2, track + CONT / 2)
    via("Metal1", "Metal2", x_pad - 0.15, track - 0.15, x_pad + 0.15, track + 0.15)
    if n_strips[1] == p_strips[1]:
        rect("Metal1", n.strip_x[1] - 0.08, n.y0, n.strip_x[1] + 0.08, p.y1)
    decode_n.append(n)
    decode_p.append(p)
    decode_pad.append(x_pad)
fast_inverter, nand_fastb, nand_quarter, qrt_inverter = range(4)


def track_wire(net, x0, x1):
    y = DECODE_TRACK[net]
    return rect("Metal2", x0, y - 0.15, x1, y + 0.15)


def track_landing(net, x):
    y = DECODE_TRACK[net]
    via("Metal1", "Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# fast in from the left trunk
wire = track_wire("fast", -EDGE["fast"][1], decode_pad[fast_inverter] + 0.15)
edge_via("fast", wire[1], wire[3], -1)

# fastb to the NAND and up to the bypass risers
x_out = decode_n[fast_inverter].strip_x[1]
track_landing("fastb", x_out)
wire = track_wire("fastb", x_out - 0.15, decode_pad[nand_fastb] + 0.15)
via("Metal2", "Metal3", FASTB_FEED_X - 0.25, wire[1], FASTB_FEED_X + 0.25, wire[3])
vertical("Metal3", FASTB_FEED_X, wire[1], FASTB_JOG_Y[1], 0.25)
rect("Metal3", FASTB_FEED_X - 0.25, FASTB_JOG_Y[0], -FASTB_X + 0.25, FASTB_JOG_Y[1])
vertical("Metal3", -FASTB_X, FASTB_JOG_Y[0], BYPASS_Y - 0.6, 0.25)

# nqrt: both pmos drains and the upper nmos drain, to the qrt inverter and
# down the lane to the tail switches
x_out = decode_n[nand_fastb].strip_x[1]
track_landing("nqrt", x_out)
wire = track_wire("nqrt", -MODE_LANE_X - 0.15, decode_pad[qrt_inverter] + 0.15)
via("Metal2", "Metal3", -MODE_LANE_X - 0.15, wire[1], -MODE_LANE_X + 0.15, wire[3])
p_nand_fastb, p_nand_quarter = decode_p[nand_fastb], decode_p[nand_quarter]
for row in (p_nand_fastb, p_nand_quarter):
    via("Metal1", "Metal2", row.strip_x[1] - STRIP_PAD, row.y0, row.strip_x[1] + STRIP_PAD, row.y1)
rect("Metal2", p_nand_fastb.strip_x[1] - STRIP_PAD, p_nand_fastb.y0,
     p_nand_quarter.strip_x[1] + STRIP_PAD, p_nand_fastb.y1)

# dmid between the two NAND nmos
n_nand_fastb, n_nand_quarter = decode_n[nand_fastb], decode_n[nand_quarter]
for row in (n_nand_fastb, n_nand_quarter):
    via("Metal1", "Metal2", row.strip_x[0] - STRIP_PAD, row.y0, row.strip_x[0] + STRIP_PAD, row.y1)
rect("Metal2", n_nand_fastb.strip_x[0] - STRIP_PAD, n_nand_fastb.y0,
     n_nand_quarter.strip_x[0] + STRIP_PAD, n_nand_fastb.y1)

# quarter in from the cell's left side
quarter_wire = track_wire("quarter", -EDGE["vdd"][1], decode_pad[nand_quarter] + 0.15)

# sources: nmos down to the tie row below, pmos up to a vdd rail
tie_top = tie_rows[-1].top - 0.05
for row, strip in ((decode_n[fast_inverter], 0), (n_nand_quarter, 1), (decode_n[qrt_inverter], 0)):
    x = row.strip_x[strip]
    rect("Metal1", x - 0.08, tie_top, x + 0.08, row.y0)
rail = rect("Metal1", -EDGE["vdd"][1], DECODE_P_Y + INVERTER_P_W + 0.2,
            decode_p[-1].x1, DECODE_P_Y + INVERTER_P_W + 0.5)
edge_via("vdd", rail[1], rail[3], -1, "Metal1")
for row in decode_p:
    rect("Metal1", row.strip_x[0] - 0.08, row.y1, row.strip_x[0] + 0.08, rail[1])
tie = tap("ntap1", DECODE_X - 1.6, DECODE_P_Y, 1.0, 1.0)
rect("Metal1", tie.left, tie.top, tie.right, rail[1])
rect("NWell", DECODE_X - 1.91, DECODE_P_Y - 0.31, decode_p[-1].x1 + 0.31, DECODE_P_Y + INVERTER_P_W + 0.31)

# qrt up over the rail, across the cell and up both lanes to the switches
row = decode_p[qrt_inverter]
x_out = row.strip_x[1]
via("Metal1", "Metal2", x_out - STRIP_PAD, row.y0, x_out + STRIP_PAD, row.y1)
rect("Metal2", x_out - STRIP_PAD, row.y0, x_out + STRIP_PAD, QRT_LINE[1])
rect("Metal2", -MODE_LANE_X - 0.15, QRT_LINE[0], MODE_LANE_X + 0.15, QRT_LINE[1])
for side in (-1, 1):
    x = side * MODE_LANE_X
    via("Metal2", "Metal3", x - 0.15, QRT_LINE[0], x + 0.15, QRT_LINE[1])
    vertical("Metal3", x, QRT_LINE[0], GAIN_QUARTER_Y - GATE_END, 0.1)

# ----------------------------------------------------------------------------
# Centre tap capacitor, termination and pull-up
# ----------------------------------------------------------------------------

pcell("cmim", {"w": um(CMIM_W), "l": um(CMIM_L)}, -CMIM_W / 2, CMIM_Y)
plate_top = CMIM_Y + CMIM_L
for side in (-1, 1):
    # bottom plate to vss from the ring outside the MIM
    x0 = side * (CMIM_W / 2 + 0.05)
    for y0 in (CMIM_Y + 2.0, CMIM_Y + CMIM_L / 2, CMIM_Y + CMIM_L - 3.0):
        via("Metal3", "Metal5", min(x0, x0 + side * 0.5), y0, max(x0, x0 + side * 0.5), y0 + 1.0)

termination_p = Resistor(TERMINATION_W, TERMINATION_L, -1.0 - TERMINATION_W, TERMINATION_Y)
termination_n = Resistor(TERMINATION_W, TERMINATION_L, 1.0, TERMINATION_Y)
for x in (-5.0, 5.0):
    pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 3, "vn_rows": 3,
                        "vt1_columns": 1, "vt1_rows": 1}, x, CTAP_Y)
    rect("TopMetal1", x - 0.82, plate_top - 1.0, x + 0.82, CTAP_Y + 0.82)
ctap_bar = rect("Metal1", PULLUP_X + 0.02, termination_p.low.bottom, termination_n.low.right, termination_p.low.top)

pullup = Resistor(PULLUP_W, PULLUP_L, PULLUP_X, termination_p.low.bottom + 0.3 - PULLUP_L)
rect("Metal1", pullup.high.left, pullup.high.bottom, pullup.high.right, ctap_bar[3])
head = pullup.low
via("Metal1", "Metal2", head.left, head.bottom, head.right, head.top)
to_edge("vdd", head.bottom - 0.05, head.top + 0.05, head.left, -1)

# ----------------------------------------------------------------------------
# Input stage
# ----------------------------------------------------------------------------

# The tail bus runs between the two drain buses, so that the drains couple to
# an AC ground rather than to each other.
input_row = pair_row(INPUT_FINGERS, INPUT_Y, "inp", "inn", "in_p", "in_n", "itail")
inp_strap = input_row.gate_strap("inp", level=1)
inn_strap = input_row.gate_strap("inn", level=2)
input_row.strip_bus("in_n", *BUS_NEG)
input_row.strip_bus("itail", *BUS_TAIL)
input_row.strip_bus("in_p", *BUS_POS)

# Inputs come up from the termination heads, one from each side. They are
# narrow because the inp landing sits under the in_n bus.
for head, strap, side in ((termination_p.high, inp_strap, -1), (termination_n.high, inn_strap, 1)):
    x0, x1 = sorted((side * 3.7, side * 4.3))
    rect("Metal2", x0, head.bottom, x1, strap[3])
    via("Metal1", "Metal2", x0, head.bottom, x1, head.top)
    via("Metal1", "Metal2", x0, strap[1], x1, strap[3])

# tail trunks along the axis: itail on Metal3, gtail on Metal4
vertical("Metal3", 0.0, ROW_Y[2] + TAIL_BUS_HIGH[0], INPUT_Y + BUS_TAIL[1], 0.35)
via("Metal2", "Metal3", -0.3, INPUT_Y + BUS_TAIL[0], 0.3, INPUT_Y + BUS_TAIL[1])
via("Metal2", "Metal3", -0.3, ROW_Y[2] + TAIL_BUS_HIGH[0], 0.3, ROW_Y[2] + TAIL_BUS_HIGH[1])

# ----------------------------------------------------------------------------
# Input stage loads, bypass switches and correction cascodes
# ----------------------------------------------------------------------------

outer_wells = {}
signal_bars = {}
for side, drain, mid, upper, cascode_source in ((-1, "in_p", "imidp", "itopp", "ccp"),
                                                (1, "in_n", "imidn", "itopn", "ccn")):
    # stage output up to gain stage 1 (in_p) or to its load wire (in_n)
    x_signal = side * SIGNAL_X
    bus = BUS_POS if drain == "in_p" else BUS_NEG
    end = GAIN_Y - GATE_END - 0.02 if drain == "in_p" else WIRE_Y + 0.5
    vertical("Metal3", x_signal, INPUT_Y + bus[0], end)
    via("Metal2", "Metal3", x_signal - SIGNAL_HALF, INPUT_Y + bus[0], x_signal + SIGNAL_HALF, INPUT_Y + bus[1])

    # correction cascode, drain on the stage output, gate on vdd
    x_cascode = -CASCODE_X - width_of(CASCODE_NG, CASCODE_L) if side < 0 else CASCODE_X
    cascode = Row("nmos", CASCODE_FINGER_W, CASCODE_L, ["vdd"] * CASCODE_NG, [cascode_source, drain, cascode_source],
                  x_cascode, INPUT_Y)
    cascode.strip_bus(cascode_source, *BUS_NEG)
    cascode.strip_bus(drain, *BUS_POS)
    x_mid = cascode.strip_x[1]
    vertical("Metal3", x_mid, INPUT_Y + BUS_POS[0], WIRE_Y + 0.5)
    via("Metal2", "Metal3", x_mid - 0.15, INPUT_Y + BUS_POS[0], x_mid + 0.15, INPUT_Y + BUS_POS[1])
    gate = cascode.gate_strap("vdd")
    via("Metal1", "Metal2", gate[0], gate[1], gate[2], gate[3])
    to_edge("vdd", gate[1], gate[3], gate[2] if side > 0 else gate[0], side)

    # cascode source down to its correction pair in row 4
    y_low = ROW_Y[3] + CORRECTION_BUS_HIGH[0]
    vertical("Metal3", x_mid, y_low, INPUT_Y + BUS_NEG[1], 0.3)
    via("Metal2", "Metal3", x_mid - 0.3, y_low, x_mid + 0.3, ROW_Y[3] + CORRECTION_BUS_HIGH[1])
    via("Metal2", "Metal3", x_mid - 0.3, INPUT_Y + BUS_NEG[0], x_mid + 0.3, INPUT_Y + BUS_NEG[1])

    # load: three segments in a column from the output up to vdd
    x_load = -LOAD_X - LOAD_W if side < 0 else LOAD_X
    low = Resistor(LOAD_W, INPUT_LOAD_LOW, x_load, WIRE_Y + 0.66)
    middle = Resistor(LOAD_W, INPUT_LOAD_MID, x_load, low.high.top + 0.63)
    up = Resistor(LOAD_W, INPUT_LOAD_UP, x_load, middle.high.top + 0.63)
    x_far = low.low.left + 0.3 if side < 0 else low.low.right - 0.3
    signal_bars[drain] = rect("Metal3", min(x_signal, x_far) - SIGNAL_HALF, WIRE_Y + 0.2,
                              max(x_signal, x_far) + SIGNAL_HALF, WIRE_Y + 0.5)
    via("Metal1", "Metal3", low.low.left + 0.3, low.low.bottom, low.low.right - 0.3, low.low.top)
    for lower, higher in ((low, middle), (middle, up)):
        rect("Metal1", lower.high.left, lower.high.bottom, lower.high.right, higher.low.top)

    # bypass switches outside the column: fastb across the upper two
    # segments, qrt above it across the top segment
    x_bypass = -BYPASS_X - width_of(BYPASS_NG, BYPASS_L) if side < 0 else BYPASS_X
    bypass = plain_device("pmos", BYPASS_FINGER_W, BYPASS_L, BYPASS_NG, "vdd", mid, "fastb", x_bypass, BYPASS_Y)
    vdd_bus = bypass.strip_bus("vdd", 0.25, 2.5)
    mid_bus = bypass.strip_bus(mid, 3.5, 5.75)
    quarter = plain_device("pmos", BYPASS_FINGER_W, BYPASS_L, BYPASS_NG, "vdd", upper, "qrt", x_bypass, INPUT_QUARTER_Y)
    upper_bus = quarter.strip_bus(upper, 0.25, 2.25)
    supply_bus = quarter.strip_bus("vdd", 2.75, 5.75)
    for lower, higher, bus in ((low, middle, mid_bus), (middle, up, upper_bus)):
        y0, y1 = lower.high.bottom + 0.03, higher.low.top - 0.03
        if side < 0:
            rect("Metal2", bus[2] - 0.2, y0, higher.low.right, y1)
        else:
            rect("Metal2", higher.low.left, y0, bus[0] + 0.2, y1)
        via("Metal1", "Metal2", higher.low.left, y0, higher.low.right, y1)

    # top segment to vdd through the quarter switch's source bus
    head = up.high
    via("Metal1", "Metal2", head.left, head.bottom, head.right, head.top)
    if side < 0:
        rect("Metal2", supply_bus[2] - 0.2, head.bottom, head.right, head.top)
    else:
        rect("Metal2", head.left, head.bottom, supply_bus[0] + 0.2, head.top)

    # n-well tie outside the fastb switch. The well runs on over the switches
    # of both stages, and its only other tie is beside the gain qrt switch.
    # Each tie carries the kit's buried layer, which must stay 1.5 um from the
    # one that the deck derives under a wide well, so no tie sits in between.
    x_tie = bypass.x0 - 1.4 if side < 0 else bypass.x1 + 0.4
    tie = tap("ntap1", x_tie, BYPASS_Y, 1.0, BYPASS_FINGER_W)
    via("Metal1", "Metal2", tie.left, vdd_bus[1], tie.right, vdd_bus[3])
    for bus in (vdd_bus, supply_bus):
        to_edge("vdd", bus[1], bus[3], bus[0] if side < 0 else bus[2], side)
    outer_wells[side] = (min(x_tie, bypass.x0) - 0.31, max(x_tie + 1.0, bypass.x1) + 0.31)

    # gates: fastb to its riser, qrt out to the lane
    reach = {"right": -FASTB_X + 0.25} if side < 0 else {"left": FASTB_X - 0.25}
    gate = bypass.gate_strap("fastb", **reach)
    via("Metal1", "Metal3", side * FASTB_X - 0.25, gate[1], side * FASTB_X + 0.25, gate[3])
    lane = {"left": -MODE_LANE_X - 0.15} if side < 0 else {"right": MODE_LANE_X + 0.15}
    gate = quarter.gate_strap("qrt", **lane)
    via("Metal1", "Metal3", side * MODE_LANE_X - 0.15, gate[1], side * MODE_LANE_X + 0.15, gate[3])

    # substrate tie beside the cascode, to vss on Metal4
    x_tie = -TIE_X - 1.0 if side < 0 else TIE_X
    tie = tap("ptap1", x_tie, INPUT_Y, 1.0, 3.6)
    via("Metal1", "Metal4", tie.left, tie.bottom + 1.0, tie.right, tie.bottom + 2.0)
    to_edge("vss", tie.bottom + 1.0, tie.bottom + 2.0, tie.left if side < 0 else tie.right, side, "Metal4")

for side in (-1, 1):
    vertical("Metal3", side * FASTB_X, BYPASS_Y - 0.6, FASTB_LINE[1], 0.25)

# ----------------------------------------------------------------------------
# Gain stage 1
# ----------------------------------------------------------------------------

# in_p gates are strapped below the row and in_n gates above it, which keeps
# the two straps apart. in_n reaches its strap past the row's end.
# The drain bus nearest each strap is the one that its C_N dummies drive, so
# the strap adds to neutralization rather than to Miller capacitance.
GAIN_BUS = {"outp": BUS_NEG, "outn": BUS_POS}
gain_row = pair_row(GAIN_FINGERS, GAIN_Y, "in_p", "in_n", "outp", "outn", "gtail")
in_p_strap = gain_row.gate_strap("in_p", side="bottom")
in_n_strap = gain_row.gate_strap("in_n", side="top", right=IN_N_RISER + SIGNAL_HALF)
gain_row.strip_bus("outp", *GAIN_BUS["outp"])
gain_row.strip_bus("gtail", *BUS_TAIL)
gain_row.strip_bus("outn", *GAIN_BUS["outn"])
via("Metal1", "Metal3", -SIGNAL_X - 0.3, in_p_strap[1], -SIGNAL_X + 0.3, in_p_strap[3])
vertical("Metal3", IN_N_RISER, WIRE_Y + 0.2, in_n_strap[3])
via("Metal1", "Metal3", IN_N_RISER - SIGNAL_HALF, in_n_strap[1], IN_N_RISER + SIGNAL_HALF, in_n_strap[3])

vertical("Metal4", 0.0, ROW_Y[0] + TAIL_BUS_LOW[0], GAIN_Y + BUS_TAIL[1], 0.35)
via("Metal2", "Metal4", -0.3, GAIN_Y + BUS_TAIL[0], 0.3, GAIN_Y + BUS_TAIL[1])
via("Metal2", "Metal4", -0.3, ROW_Y[0] + TAIL_BUS_LOW[0], 0.3, ROW_Y[0] + TAIL_BUS_LOW[1])

# ----------------------------------------------------------------------------
# Gain stage 1 loads and bypass switches
# ----------------------------------------------------------------------------

# gmid leaves the column on the fastb switch's lower bus, gtop over that
# switch's upper part, which carries no via, to the qrt switch outside.
for side, drain, mid, upper in ((-1, "outp", "gmidp", "gtopp"), (1, "outn", "gmidn", "gtopn")):
    x_signal = side * SIGNAL_X
    low = Resistor(LOAD_W, GAIN_LOAD_LOW, x_signal - LOAD_W / 2, GAIN_LOAD_Y)
    middle = Resistor(LOAD_W, GAIN_LOAD_MID, x_signal - LOAD_W / 2, low.high.top + 0.73)
    up = Resistor(LOAD_W, GAIN_LOAD_UP, x_signal - LOAD_W / 2, middle.high.top + 0.73)
    bus = GAIN_BUS[drain]
    vertical("Metal3", x_signal, GAIN_Y + bus[0], low.low.top)
    via("Metal2", "Metal3", x_signal - SIGNAL_HALF, GAIN_Y + bus[0], x_signal + SIGNAL_HALF, GAIN_Y + bus[1])
    via("Metal1", "Metal3", x_signal - 0.3, low.low.bottom, x_signal + 0.3, low.low.top)
    for lower, higher in ((low, middle), (middle, up)):
        rect("Metal1", lower.high.left, lower.high.bottom, lower.high.right, higher.low.top)

    x_bypass = -GAIN_BYPASS_X - width_of(BYPASS_NG, BYPASS_L) if side < 0 else GAIN_BYPASS_X
    bypass = plain_device("pmos", BYPASS_FINGER_W, BYPASS_L, BYPASS_NG, "vdd", mid, "fastb", x_bypass, GAIN_BYPASS_Y)
    mid_bus = bypass.strip_bus(mid, 0.25, 2.5)
    vdd_bus = bypass.strip_bus("vdd", 4.45, 5.75)
    x_quarter = -BYPASS_X - width_of(BYPASS_NG, BYPASS_L) if side < 0 else BYPASS_X
    quarter = plain_device("pmos", BYPASS_FINGER_W, BYPASS_L, BYPASS_NG, "vdd", upper, "qrt", x_quarter, GAIN_QUARTER_Y)
    upper_bus = quarter.strip_bus(upper, 0.25, 2.25)
    supply_bus = quarter.strip_bus("vdd", 2.75, 5.75)
    for lower, higher, bus in ((low, middle, mid_bus), (middle, up, upper_bus)):
        y0, y1 = lower.high.bottom + 0.03, higher.low.top - 0.03
        if side < 0:
            rect("Metal2", bus[2] - 0.2, y0, lower.high.right, y1)
        else:
            rect("Metal2", lower.high.left, y0, bus[0] + 0.2, y1)
        via("Metal1", "Metal2", lower.high.left, y0, lower.high.right, y1)

    x_tie = quarter.x0 - 1.4 if side < 0 else quarter.x1 + 0.4
    tie = tap("ntap1", x_tie, GAIN_QUARTER_Y, 1.0, BYPASS_FINGER_W)
    via("Metal1", "Metal2", tie.left, supply_bus[1], tie.right, supply_bus[3])
    to_edge("vdd", supply_bus[1], supply_bus[3], supply_bus[0] if side < 0 else supply_bus[2], side)

    # one n-well over the fastb switch and the column of switches outside it
    well_x0, well_x1 = outer_wells[side]
    rect("NWell", well_x0, BYPASS_Y - 0.31, well_x1, GAIN_QUARTER_Y + BYPASS_FINGER_W + 0.31)
    inner = bypass.x1 + 0.31 if side < 0 else bypass.x0 - 0.31
    rect("NWell", min(inner, well_x0), GAIN_BYPASS_Y - 0.31, max(inner, well_x1),
         GAIN_BYPASS_Y + BYPASS_FINGER_W + 0.31)

    # vdd risers to the top rail, over the fastb line and the vss rail
    x_riser = (bypass.x0 + bypass.x1) / 2
    vertical("Metal3", x_riser, vdd_bus[1], VDD_RAIL[1], 0.3)
    via("Metal2", "Metal3", x_riser - 0.3, vdd_bus[1], x_riser + 0.3, vdd_bus[3])
    via("Metal2", "Metal3", x_riser - 0.3, VDD_RAIL[0], x_riser + 0.3, VDD_RAIL[1])
    head = up.high
    vertical("Metal3", x_signal, head.bottom, VDD_RAIL[1], 0.3)
    via("Metal1", "Metal3", x_signal - 0.3, head.bottom, x_signal + 0.3, head.top)
    via("Metal2", "Metal3", x_signal - 0.3, VDD_RAIL[0], x_signal + 0.3, VDD_RAIL[1])

    gate = bypass.gate_strap("fastb", side="top")
    via("Metal1", "Metal2", gate[0], gate[1], gate[2], gate[3])
    lane = {"left": -MODE_LANE_X - 0.15} if side < 0 else {"right": MODE_LANE_X + 0.15}
    gate = quarter.gate_strap("qrt", **lane)
    via("Metal1", "Metal3", side * MODE_LANE_X - 0.15, gate[1], side * MODE_LANE_X + 0.15, gate[3])

rect("Metal2", -FASTB_X - 0.25, FASTB_LINE[0], FASTB_X + 0.25, FASTB_LINE[1])
for side in (-1, 1):
    via("Metal2", "Metal3", side * FASTB_X - 0.25, FASTB_LINE[0], side * FASTB_X + 0.25, FASTB_LINE[1])

# ----------------------------------------------------------------------------
# Top rails
# ----------------------------------------------------------------------------

rect("Metal2", -EDGE["vss"][1], VSS_RAIL[0], EDGE["vss"][1], VSS_RAIL[1])
rect("Metal2", -EDGE["vdd"][1], VDD_RAIL[0], EDGE["vdd"][1], VDD_RAIL[1])
for side in (-1, 1):
    edge_via("vss", VSS_RAIL[0], VSS_RAIL[1], side)
    edge_via("vdd", VDD_RAIL[0], VDD_RAIL[1], side)
metal = tap("ptap1", -9.0, TOP_TIE_Y, 18.0, 0.78)
rect("Metal2", metal.left, metal.bottom, metal.right, VSS_RAIL[1])
via("Metal1", "Metal2", metal.left + 0.3, metal.bottom, metal.right - 0.3, metal.top)

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

label("Metal2", "vdd", 0.0, sum(VDD_RAIL) / 2)
label("Metal2", "vss", 0.0, sum(VSS_RAIL) / 2)
label("Metal1", "inp", termination_p.high.center().x, termination_p.high.center().y)
label("Metal1", "inn", termination_n.high.center().x, termination_n.high.center().y)
label("Metal3", "outp", -SIGNAL_X, GAIN_LOAD_Y - 0.3)
label("Metal3", "outn", SIGNAL_X, GAIN_LOAD_Y - 0.3)
for name, box in signal_bars.items():
    label("Metal3", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
for name, box in correction_gates.items():
    label("Metal1", name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
label("Metal3", "vtail", -sum(EDGE["vtail"]) / 2, 5.0)
label("Metal2", "vtin", (vtin_pad[0] + vtin_pad[2]) / 2, (vtin_pad[1] + vtin_pad[3]) / 2)
label("Metal2", "gtail", (gain_leg_a.x0 + gain_leg_a.x1) / 2, ROW_Y[0] + sum(TAIL_BUS_LOW) / 2)
label("Metal3", "fast", -sum(EDGE["fast"]) / 2, 5.0)
label("Metal2", "quarter", quarter_wire[0] + 0.3, (quarter_wire[1] + quarter_wire[3]) / 2)

# nbias passes the front untouched and needs only a labelled piece of metal
rect("Metal2", 14.0, 34.0, 15.0, 34.5)
label("Metal2", "nbias", 14.5, 34.25)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

os.makedirs(os.path.dirname(OUT_GDS) or ".", exist_ok=True)
layout.write(OUT_GDS)

if OUT_PNG:
    view = pya.LayoutView()
    view.load_layout(OUT_GDS, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(OUT_PNG) or ".", exist_ok=True)
    view.save_image(OUT_PNG, 560, 820)
