#!/usr/bin/env python3
# Switch quad layout (spice/quad.spice): four final LO inverters, eight switches, 32 MIM units.
# Run from the project root: $PYTHON_EXE layout/quad.py  ->  build/layout/quad.gds (top cell quad);
# QUAD_GDS=path writes a trial layout elsewhere, so that the sign-off's GDS stays untouched.

import os

import klayout.db as db

# final inverters: a resize is a change to these three lines
INV_W = 64.0
INV_FINGERS = 8
INV_L = 0.15

# switches and path capacitors, as in spice/quad.spice
SW_W = 120.0
SW_FINGERS = 16
SW_L = 0.15
MIM_SIDE = 35.0

OUT = os.environ.get("QUAD_GDS", os.path.join("build", "layout", "quad.gds"))

GRID = 0.005
STRIP = 0.29    # source/drain strip between fingers, as the schematic's ad/as assume
MIM_E3 = 0.5           # met3 bottom plate past capm
MIM_GAP_X = 2.5        # capm to capm across columns: met3 plates 1.5 apart
MIM_GAP_Y = 4.5        # capm to capm along a column: room for the joining tabs
MIM_VIA_PITCH = 2.4    # via3 grid on the top plate

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "capm": (89, 44),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

# cut size, cut space, enclosure by the layer below, enclosure by the layer above
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
CUT_BETWEEN = {"li": "mcon", "m1": "via", "m2": "via2", "m3": "via3", "m4": "via4"}


def snap(value):
    return round(value / GRID) * GRID


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("quad")
index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


# drawing helpers

def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def wire(layer, x1, y1, x2, y2, width):
    """Straight Manhattan wire from (x1, y1) to (x2, y2), square ends half a width past each point."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        return box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    return box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def cut_array(cut, x1, y1, x2, y2, size, space):
    """As many cuts as fit in the box, centred on it and on the grid."""
    pitch = size + space
    nx = int((x2 - x1 + space) / pitch + 1e-6)
    ny = int((y2 - y1 + space) / pitch + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no {cut} fits in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
    x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def via_stack(x1, y1, x2, y2, lower, upper, draw_metals=True):
    """Metals from lower to upper over the box, with every cut between them."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        if draw_metals:
            box(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        cut = CUT_BETWEEN[METALS[level]]
        size, space, below, above = CUTS[cut]
        margin = max(below, above)
        cut_array(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)


def label(layer, text, x1, y1, x2, y2):
    """Port: a pin shape and its text, on metal in the top cell."""
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*PIN[layer])).insert(db.DBox(x1, y1, x2, y2))
    position = db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, position))
    top.shapes(layout.layer(*PIN[layer])).insert(db.DText(text, position))


def contact_column(x_center, y1, y2):
    """Licons, li1 and met1 along one source/drain strip; met1 wide enough for a via."""
    pitch = 0.34
    n = int((y2 - y1 - 0.24 + 0.17) / pitch)
    y0 = snap((y1 + y2 - (n * pitch - 0.17)) / 2)
    for j in range(n):
        box("licon", x_center - 0.085, y0 + j * pitch, x_center + 0.085, y0 + j * pitch + 0.17)
    box("li", x_center - 0.085, y0 - 0.08, x_center + 0.085, y0 + (n - 1) * pitch + 0.17 + 0.08)
    m = int((y2 - y1 - 0.2 + 0.19) / 0.36)
    z0 = snap((y1 + y2 - (m * 0.36 - 0.19)) / 2)
    for j in range(m):
        box("mcon", x_center - 0.085, z0 + j * 0.36, x_center + 0.085, z0 + j * 0.36 + 0.17)
    return box("m1", x_center - 0.13, y1 + 0.04, x_center + 0.13, y2 - 0.04)


def tap_strip(x1, y1, x2, y2, implant, metal=True):
    """Substrate (psdm) or n-well (nsdm) tap with licons, li1 and, where free, met1."""
    box("tap", x1, y1, x2, y2)
    box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = (x2 - x1) >= (y2 - y1)
    if horizontal:
        cut_array("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
        box("li", x1, y1, x2, y2)
        if metal:
            cut_array("mcon", x1 + 0.1, y1 + 0.06, x2 - 0.1, y2 - 0.06, 0.17, 0.19)
            box("m1", x1, y1, x2, y2)
    else:
        cut_array("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
        box("li", x1, y1, x2, y2)


def poly_pad(x_center, y_center):
    """Poly landing for one gate: licon, li1 and the npc opening."""
    box("poly", x_center - 0.135, y_center - 0.165, x_center + 0.135, y_center + 0.165)
    box("licon", x_center - 0.085, y_center - 0.085, x_center + 0.085, y_center + 0.085)
    box("li", x_center - 0.085, y_center - 0.165, x_center + 0.085, y_center + 0.165)


def mosfet(x0, y0, width, strips, length, poly_low, poly_high):
    """Finger row: diffusion of one finger width, strips of STRIP between gates of `length`.

    strips is the list of strip nets (one more than fingers). Poly runs from poly_low to
    poly_high. Returns the strip centres and gate centres in x.
    """
    pitch = STRIP + length
    fingers = len(strips) - 1
    x_end = x0 + fingers * pitch + STRIP
    box("diff", x0, y0, x_end, y0 + width)
    strip_x = [snap(x0 + i * pitch + STRIP / 2) for i in range(fingers + 1)]
    gate_x = [snap(x0 + i * pitch + STRIP + length / 2) for i in range(fingers)]
    for x in gate_x:
        box("poly", x - length / 2, poly_low, x + length / 2, poly_high)
    for x in strip_x:
        contact_column(x, y0, y0 + width)
    return strip_x, gate_x


def mim_unit(x, y):
    """One cap_mim_m3_1 unit: capm square, met3 bottom plate, met4 sheet on the top plate.

    Magic takes the met4 sheet over capm as coupling to the met3 plate, which the top plate
    screens in silicon: `signoff extract signoff/quad.toml quad` gives 1.83 pF between BIP
    and BIN from it, besides the 16 units. The same extraction of a met4 mesh on the via3
    columns gave 1.60 pF through its sidewalls, so the sheet stays.
    """
    box("capm", x, y, x + MIM_SIDE, y + MIM_SIDE)
    box("m3", x - MIM_E3, y - MIM_E3, x + MIM_SIDE + MIM_E3, y + MIM_SIDE + MIM_E3)
    box("m4", x, y, x + MIM_SIDE, y + MIM_SIDE)
    n = int((MIM_SIDE - 1.0) / MIM_VIA_PITCH) + 1
    start = snap(x + (MIM_SIDE - (n - 1) * MIM_VIA_PITCH - 0.2) / 2)
    ystart = snap(y + (MIM_SIDE - (n - 1) * MIM_VIA_PITCH - 0.2) / 2)
    for i in range(n):
        for j in range(n):
            x1, y1 = start + i * MIM_VIA_PITCH, ystart + j * MIM_VIA_PITCH
            box("via3", x1, y1, x1 + 0.2, y1 + 0.2)


# ---------------------------------------------------------------------------
# switch array
#
# One diffusion chain per row carries all eight switches. Every strip is shared by the
# fingers on either side, which works because each baseband node is the source of one RFP
# switch and one RFN switch: RFP lo1 BIP lo3 RFN lo2 BQP lo4 RFP lo2 BQN lo4 RFN lo1 BIN lo3 RFP
# holds one finger of each switch. A row repeats that period four times, so no strip carries
# two fingers of one switch. Rows of type B swap P and N, which turns each RFP switch into its
# path's RFN switch with the same gate; rows run A B B A from the top, and the lower pair is
# the upper pair mirrored, so every switch has its centroid at the centre of the block.
#
# Mirrored periods inside a row (the first layout) put two fingers of one switch on the
# strips at the mirror points, and their contacts then carry twice the current. A dummy
# finger (gate and outer strip on VSS) closes each row end, so that the end strip is shared
# like every other: Magic models a strip with one finger on it as a ladder of single licons
# fed from one point, which added about 0.9 ohm to path 1 in the "rc" extraction.

PERIOD_STRIPS = ["RFP", "BIP", "RFN", "BQP", "RFP", "BQN", "RFN", "BIN", "RFP"]
PERIOD_GATES = ["lo1", "lo3", "lo2", "lo4", "lo2", "lo4", "lo1", "lo3"]
SWAP = {"RFP": "RFN", "RFN": "RFP", "BIP": "BIN", "BIN": "BIP", "BQP": "BQN", "BQN": "BQP", "VSS": "VSS"}


def chain(periods):
    strips, gates = ["RFP"], []
    for k in range(periods):
        strips += PERIOD_STRIPS[1:]
        gates += PERIOD_GATES
    return strips, gates


PERIODS = SW_FINGERS // 4          # each period holds one finger of each of the 8 switches
UPPER_STRIPS, UPPER_GATES = chain(PERIODS)
UPPER_STRIPS = ["VSS"] + UPPER_STRIPS + ["VSS"]
UPPER_GATES = ["VSS"] + UPPER_GATES + ["VSS"]
PAIR_GATES = {"upper": UPPER_GATES, "lower": UPPER_GATES[::-1]}
ROW_STRIPS = {
    1: UPPER_STRIPS,
    2: [SWAP[n] for n in UPPER_STRIPS],
    3: [SWAP[n] for n in UPPER_STRIPS[::-1]],
    4: UPPER_STRIPS[::-1],
}
FINGER_W = snap(SW_W / SW_FINGERS)
ROW_LEN = (len(UPPER_STRIPS) - 1) * (STRIP + SW_L) + STRIP
ROW_X0 = snap(-ROW_LEN / 2)

CHANNEL = 3.6        # gate channel between the two rows of a pair
TAP_GAP = 0.5        # diffusion to substrate tap
TAP_W = 0.41
MID = TAP_GAP * 2 + TAP_W

# rows from the bottom: row 4 (A), row 3 (B), middle tap, row 2 (B), row 1 (A)
row4_y = snap(-MID / 2 - FINGER_W - CHANNEL - FINGER_W)
row3_y = snap(row4_y + FINGER_W + CHANNEL)
row2_y = snap(MID / 2)
row1_y = snap(row2_y + FINGER_W + CHANNEL)
ROWS = [(1, "A", "upper", row1_y), (2, "B", "upper", row2_y), (3, "B", "lower", row3_y), (4, "A", "lower", row4_y)]
CHANNELS = {"A": (row2_y + FINGER_W, "upper"), "B": (row4_y + FINGER_W, "lower")}   # channel bottoms

# pads in two staggered rows, so that neighbouring gates 0.44 um apart can both be contacted
PAD_LOW, PAD_HIGH = 1.44, 2.16
# gate lines in each channel; every LO net gets one outer and one inner line over the two
# channels, so the li1 stubs add the same length to each
LINE_Y = {"A": {"lo1": 0.6, "lo2": 1.4, "lo3": 2.2, "lo4": 3.0},
          "B": {"lo2": 0.6, "lo1": 1.4, "lo4": 2.2, "lo3": 3.0}}
LINE_W = 0.5

# six buses across each row, from the channel side; B rows mirror A with P and N swapped.
# 1.0 um wide (0.85 before) to hold three vias a strip.
BUS_ORDER_A = ["RFP", "BIP", "BQP", "BQN", "BIN", "RFN"]
BUS_W = 1.0
BUS_PITCH = 1.2

# vertical risers beside the rows, inner to outer; the right side swaps P and N so that each
# net of a pair has the same total length. The baseband risers are met3 and met4 together,
# the RF risers met3 alone (met4 on them as well added 11 fF to each RF node for 0.1 ohm).
# 3.3 um wide, so that two via4 columns land on the trunk; 2 um risers read 22.6 ohm in the
# "rc" run of the first layout. A baseband riser separates the two RF risers of a side, which
# keeps RFP-RFN coupling at 13 fF (32 fF with the RF risers side by side).
RISER_W = 3.3
RISER_PITCH = RISER_W + 0.5
RISERS_LEFT = ["RFP", "BIP", "RFN", "BQP", "BIN", "BQN"]
RISERS_RIGHT = [SWAP[n] for n in RISERS_LEFT]
RING_X = snap(ROW_X0 - TAP_GAP - TAP_W)          # left ring tap, outer edge
RISER_X0 = snap(-RING_X + 0.5)                    # first riser's inner edge, |x|


def riser_x(net):
    """(x1, x2) of the riser of net on the left and on the right."""
    out = []
    for side, order in ((-1, RISERS_LEFT), (1, RISERS_RIGHT)):
        i = order.index(net)
        inner = RISER_X0 + i * RISER_PITCH
        a, b = side * inner, side * (inner + RISER_W)
        out.append((min(a, b), max(a, b)))
    return out


RISER_OUTER = RISER_X0 + 5 * RISER_PITCH + RISER_W

# LO risers (met2) outside the baseband risers: lo1, lo2 on the left, lo3, lo4 mirrored right
LO_RISER_W = 0.6
LO_RISER = {"lo1": (-(RISER_OUTER + 0.6 + LO_RISER_W), -(RISER_OUTER + 0.6)),
            "lo2": (-(RISER_OUTER + 1.6 + LO_RISER_W), -(RISER_OUTER + 1.6))}
LO_RISER["lo3"] = (-LO_RISER["lo1"][1], -LO_RISER["lo1"][0])
LO_RISER["lo4"] = (-LO_RISER["lo2"][1], -LO_RISER["lo2"][0])
LEFT_FED = ("lo1", "lo2")
# lines start at the outer riser and hops end at the inner one on every net, so the inner
# net's lines and the outer net's hop each carry a short stub past their own riser
LO_LEFT, LO_INNER = LO_RISER["lo2"][0], LO_RISER["lo1"][1]

gate_centres = None
for row, kind, pair, y in ROWS:
    strips = ROW_STRIPS[row]
    gates = PAIR_GATES[pair]
    # poly runs from the row's outer end-cap into its channel, through to the partner row
    channel_below = row in (1, 3)
    if channel_below:
        poly_low, poly_high = y - CHANNEL, y + FINGER_W + 0.13
    else:
        poly_low, poly_high = y - 0.13, y + FINGER_W

    strip_x, gate_centres = mosfet(ROW_X0, y, FINGER_W, strips, SW_L, poly_low, poly_high)

    # the outer strips are VSS, joined on li1 to the ring's sides
    for sx, ring in ((strip_x[0], RING_X + 0.1), (strip_x[-1], -RING_X - 0.1)):
        box("li", min(sx, ring), y + 0.3, max(sx, ring), y + FINGER_W - 0.3)

    # buses over the row, channel side first
    order = BUS_ORDER_A if kind == "A" else [SWAP[n] for n in BUS_ORDER_A]
    first = y + (FINGER_W - 5 * BUS_PITCH - BUS_W) / 2
    for i, net in enumerate(order):
        k = i if channel_below else 5 - i
        b1 = snap(first + k * BUS_PITCH)
        b2 = b1 + BUS_W
        (l1, l2), (r1, r2) = riser_x(net)
        box("m2", l1 + 0.05, b1, r2 - 0.05, b2)
        for r in ((l1, l2), (r1, r2)):
            cut_array("via2", r[0] + 0.1, b1 + 0.085, r[1] - 0.1, b2 - 0.085, 0.2, 0.2)
        # three vias a strip; one and two read 23.2 and 22.9 ohm in the "rc" run of the first
        # layout
        for x, strip_net in zip(strip_x, strips):
            if strip_net == net:
                for j in range(3):
                    box("via", x - 0.075, b1 + 0.105 + j * 0.32, x + 0.075, b1 + 0.255 + j * 0.32)

# implants and threshold adjust over each row pair and its channel
for low, high in ((row4_y, row3_y + FINGER_W), (row2_y, row1_y + FINGER_W)):
    box("nsdm", ROW_X0 - 0.125, low - 0.125, ROW_X0 + ROW_LEN + 0.125, high + 0.125)
    box("lvtn", ROW_X0 - 0.18, low - 0.18, ROW_X0 + ROW_LEN + 0.18, high + 0.18)

# gate pads, stubs and LO lines in the two channels
first_gate, last_gate = gate_centres[1], gate_centres[-2]
for name, (y0, pair) in CHANNELS.items():
    for i, x in enumerate(gate_centres):
        net = PAIR_GATES[pair][i]
        pad = y0 + (PAD_LOW if i % 2 == 1 else PAD_HIGH)
        poly_pad(x, pad)
        if net == "VSS":
            ring = RING_X + 0.1 if x < 0 else -RING_X - 0.1
            box("li", min(x, ring) - 0.085, pad - 0.165, max(x, ring) + 0.085, pad + 0.165)
            continue
        line = y0 + LINE_Y[name][net]
        box("li", x - 0.085, min(pad, line) - 0.085, x + 0.085, max(pad, line) + 0.085)
        box("mcon", x - 0.085, line - 0.085, x + 0.085, line + 0.085)
    box("npc", gate_centres[0] - 0.3, y0 + PAD_LOW - 0.185, gate_centres[-1] + 0.3, y0 + PAD_HIGH + 0.185)
    for net, offset in LINE_Y[name].items():
        line = y0 + offset
        r1, r2 = LO_RISER[net]
        if net in LEFT_FED:
            box("m1", LO_LEFT, line - LINE_W / 2, last_gate + 0.3, line + LINE_W / 2)
        else:
            box("m1", first_gate - 0.3, line - LINE_W / 2, -LO_LEFT, line + LINE_W / 2)
        cut_array("via", r1 + 0.085, line - LINE_W / 2 + 0.085, r2 - 0.085, line + LINE_W / 2 - 0.085, 0.15, 0.17)

# substrate tap ring round the switch rows, with the middle strip between the row pairs
ring_top = row1_y + FINGER_W + TAP_GAP
ring_bottom = row4_y - TAP_GAP
tap_strip(RING_X, ring_top, -RING_X, ring_top + TAP_W, "psdm")
tap_strip(RING_X, ring_bottom - TAP_W, -RING_X, ring_bottom, "psdm")
# the sides cross the LO lines, so they stay on li1
for x1 in (RING_X, -RING_X - TAP_W):
    for y1, y2 in ((ring_bottom, -TAP_W / 2), (TAP_W / 2, ring_top)):
        tap_strip(x1, y1, x1 + TAP_W, y2, "psdm", metal=False)

SWITCH_TOP = ring_top + TAP_W
SWITCH_BOTTOM = ring_bottom - TAP_W

# ---------------------------------------------------------------------------
# final inverters
#
# One inverter: substrate tap, N fingers, gap with the poly gate bar and the output bus,
# P fingers, n-well tap, drawn upwards from its substrate tap at y = 0 and its outer
# side at x = 0. Two sit on each side of the switch rows, mirrored about the middle tap,
# so the pair shares one substrate tap strip on the VSS line through the middle.

INV_FINGER_W = snap(INV_W / INV_FINGERS)
INV_X0 = 1.0      # room on the outer side for the gate contact
INV_LEN = INV_FINGERS * (STRIP + INV_L) + STRIP
INV_WIDTH = INV_X0 + INV_LEN + 0.6
INV_N_Y = TAP_W / 2 + 0.3
INV_GAP = 1.5
INV_P_Y = INV_N_Y + INV_FINGER_W + INV_GAP
INV_NTAP_Y = INV_P_Y + INV_FINGER_W + 0.3
INV_HEIGHT = INV_NTAP_Y + TAP_W
INV_OUT = (INV_N_Y + INV_FINGER_W + 0.62, INV_N_Y + INV_FINGER_W + 1.22)   # output bus, local y
INV_IN = INV_N_Y + INV_FINGER_W + 0.415                                    # gate bar centre


def inverter(origin_x, origin_y, flip_x, flip_y):
    """Draws one final inverter; flip_x puts its outer side on the right, flip_y turns it down."""
    sx = -1 if flip_x else 1
    sy = -1 if flip_y else 1

    def X(x):
        return origin_x + sx * x

    def Y(y):
        return origin_y + sy * y

    def b(layer, x1, y1, x2, y2):
        return box(layer, X(x1), Y(y1), X(x2), Y(y2))

    pitch = STRIP + INV_L
    drains = [i % 2 == 1 for i in range(INV_FINGERS + 1)]
    strip_x = [INV_X0 + i * pitch + STRIP / 2 for i in range(INV_FINGERS + 1)]
    gate_x = [INV_X0 + i * pitch + STRIP + INV_L / 2 for i in range(INV_FINGERS)]

    # diffusions, implants, n-well
    for y0, implant in ((INV_N_Y, "nsdm"), (INV_P_Y, "psdm")):
        b("diff", INV_X0, y0, INV_X0 + INV_LEN, y0 + INV_FINGER_W)
        b(implant, INV_X0 - 0.125, y0 - 0.125, INV_X0 + INV_LEN + 0.125, y0 + INV_FINGER_W + 0.125)
    b("nwell", 0.0, INV_P_Y - 0.18 - 0.2, INV_WIDTH, INV_HEIGHT + 0.18)
    x1, x2 = sorted((X(0.2), X(INV_WIDTH - 0.2)))
    y1, y2 = sorted((Y(INV_NTAP_Y), Y(INV_HEIGHT)))
    tap_strip(x1, y1, x2, y2, "nsdm")

    # gates: one poly per finger through both devices, joined by the bar in the gap
    for x in gate_x:
        b("poly", x - INV_L / 2, INV_N_Y - 0.13, x + INV_L / 2, INV_P_Y + INV_FINGER_W + 0.13)
    bar = (INV_IN - 0.165, INV_IN + 0.165)
    b("poly", 0.3, bar[0], gate_x[-1] + 0.165, bar[1])
    b("npc", 0.2, bar[0] - 0.1, gate_x[-1] + 0.3, bar[1] + 0.1)
    for x in [0.5] + gate_x:
        b("licon", x - 0.085, INV_IN - 0.085, x + 0.085, INV_IN + 0.085)
    b("li", 0.3, INV_IN - 0.085, gate_x[-1] + 0.165, INV_IN + 0.085)
    b("mcon", 0.415, INV_IN - 0.085, 0.585, INV_IN + 0.085)

    # strips: sources run to their taps, drains run across the gap
    for x, drain in zip(strip_x, drains):
        for y0 in (INV_N_Y, INV_P_Y):
            n = int((INV_FINGER_W - 0.24 + 0.17) / 0.34)
            c0 = y0 + (INV_FINGER_W - (n * 0.34 - 0.17)) / 2
            for j in range(n):
                b("licon", x - 0.085, c0 + j * 0.34, x + 0.085, c0 + j * 0.34 + 0.17)
            b("li", x - 0.085, c0 - 0.08, x + 0.085, c0 + (n - 1) * 0.34 + 0.17 + 0.08)
            m = int((INV_FINGER_W - 0.2 + 0.19) / 0.36)
            z0 = y0 + (INV_FINGER_W - (m * 0.36 - 0.19)) / 2
            for j in range(m):
                b("mcon", x - 0.085, z0 + j * 0.36, x + 0.085, z0 + j * 0.36 + 0.17)
        if not drain:
            b("m1", x - 0.13, 0.0, x + 0.13, INV_N_Y + INV_FINGER_W - 0.04)
            b("m1", x - 0.13, INV_P_Y + 0.04, x + 0.13, INV_HEIGHT)
        else:
            b("m1", x - 0.13, INV_N_Y + 0.04, x + 0.13, INV_P_Y + INV_FINGER_W - 0.04)
            b("via", x - 0.075, INV_OUT[0] + 0.225, x + 0.075, INV_OUT[0] + 0.375)

    # output bus in the gap, out to the inner side
    b("m2", strip_x[1] - 0.13, INV_OUT[0], INV_WIDTH + 0.4, INV_OUT[1])
    return {"out": (X(INV_WIDTH + 0.4), Y((INV_OUT[0] + INV_OUT[1]) / 2)),
            "in": (X(0.5), Y(INV_IN)),
            "ntap": (Y(INV_NTAP_Y), Y(INV_HEIGHT))}


# left inverters face right, right inverters are their mirror images
INV_OUTER = snap(LO_RISER["lo2"][0] - 0.6 - (INV_WIDTH + 0.4))
inverters = {
    "lo1": inverter(INV_OUTER, 0.0, False, False),
    "lo2": inverter(INV_OUTER, 0.0, False, True),
    "lo3": inverter(-INV_OUTER, 0.0, True, False),
    "lo4": inverter(-INV_OUTER, 0.0, True, True),
}

# VSS line through the middle: switch middle tap and both inverter pairs' substrate taps
tap_strip(INV_OUTER + 0.2, -TAP_W / 2, -INV_OUTER - 0.2, TAP_W / 2, "psdm")

# LO: inverter output, a met3 hop over the other riser, the met2 riser, the channel lines.
# Hops and lines are equally long on every net, and the risers are all drawn to the
# longest one's length, so every LO route has the same drawn length.
lo_route = {}
for net, (r1, r2) in LO_RISER.items():
    out_x, out_y = inverters[net]["out"]
    side = -1 if net in LEFT_FED else 1
    hop_outer = out_x + side * 0.6
    hop_inner = side * -LO_INNER
    box("m3", min(hop_outer, hop_inner), out_y - 0.3, max(hop_outer, hop_inner), out_y + 0.3)
    cut_array("via2", min(hop_outer, out_x) + 0.085, out_y - 0.215, max(hop_outer, out_x) - 0.085, out_y + 0.215, 0.2, 0.2)
    cut_array("via2", r1 + 0.085, out_y - 0.215, r2 - 0.085, out_y + 0.215, 0.2, 0.2)
    low = min(CHANNELS["B"][0] + LINE_Y["B"][net] - LINE_W / 2, out_y - 0.3)
    high = max(CHANNELS["A"][0] + LINE_Y["A"][net] + LINE_W / 2, out_y + 0.3)
    hop = abs(hop_inner - hop_outer)
    lines = 2 * (last_gate + 0.3 - LO_LEFT)
    lo_route[net] = [low, high, hop + lines]
riser_length = max(high - low for low, high, _ in lo_route.values())
for net, (r1, r2) in LO_RISER.items():
    low, high, rest = lo_route[net]
    box("m2", r1, high - riser_length, r2, high)
    lo_route[net] = riser_length + rest

# VDD rails outside the inverters, joined under the block
RAIL_W = 1.2
VDD_RAIL = {-1: (INV_OUTER - 0.6 - RAIL_W, INV_OUTER - 0.6), 1: (-INV_OUTER + 0.6, -INV_OUTER + 0.6 + RAIL_W)}
# RF bars on met5, 5 um tall (1.5 um on met4 before) and 1.8 um apart for met5's spacing;
# the RFP risers pass under the RFN bar on met3
RF_BAR_H = 5.0
RF_BAR = {"RFN": (SWITCH_BOTTOM - 1.8 - RF_BAR_H, SWITCH_BOTTOM - 1.8)}
RF_BAR["RFP"] = (RF_BAR["RFN"][0] - 1.8 - RF_BAR_H, RF_BAR["RFN"][0] - 1.8)
VSS_BAR = (RF_BAR["RFP"][0] - 3.0, RF_BAR["RFP"][0] - 1.5)
VDD_BAR = (VSS_BAR[0] - 2.5, VSS_BAR[0] - 1.0)

for side, (x1, x2) in VDD_RAIL.items():
    for net in (("lo1", "lo2") if side < 0 else ("lo3", "lo4")):
        y1, y2 = sorted(inverters[net]["ntap"])
        inner = INV_OUTER + 0.2 if side < 0 else -INV_OUTER - 0.2
        box("m1", min(x1, inner), y1, max(x2, inner), y2)
        via_stack(x1, y1, x2, y2, "m1", "m3")
    top_ntap = max(inverters["lo1"]["ntap"])
    box("m3", x1, VDD_BAR[0], x2, top_ntap)
    via_stack(x1, VDD_BAR[0], x2, VDD_BAR[1], "m2", "m3")
box("m2", VDD_RAIL[-1][0], VDD_BAR[0], VDD_RAIL[1][1], VDD_BAR[1])
label("m2", "VDD", -3.0, VDD_BAR[0], 3.0, VDD_BAR[1])

# VSS: straps from the ring's bottom strip down to the VSS bar
for x in (-5.0, 0.0, 5.0):
    box("m1", x - 0.5, VSS_BAR[0], x + 0.5, SWITCH_BOTTOM + TAP_W)
    via_stack(x - 0.5, VSS_BAR[0], x + 0.5, VSS_BAR[1], "m1", "m2")
box("m2", -6.0, VSS_BAR[0], 6.0, VSS_BAR[1])
label("m2", "VSS", -3.0, VSS_BAR[0], 3.0, VSS_BAR[1])

# LO inputs: met1 from each gate bar out past the VDD rail
for net, pin in (("lo1", "LOB1"), ("lo2", "LOB2"), ("lo3", "LOB3"), ("lo4", "LOB4")):
    x, y = inverters[net]["in"]
    side = -1 if net in LEFT_FED else 1
    end = VDD_RAIL[side][0] - 1.0 if side < 0 else VDD_RAIL[side][1] + 1.0
    box("m1", min(x - side * 0.2, end), y - 0.2, max(x - side * 0.2, end), y + 0.2)
    label("m1", pin, min(end, end - side * 0.6), y - 0.2, max(end, end - side * 0.6), y + 0.2)

# ---------------------------------------------------------------------------
# riser ends: RF down to its two bars, baseband up to the trunk
#
# Figures of trial layouts in this file come from `signoff extract` with parasitics = "rc",
# solved through Magic's resistor network with each finger as 1/16 of the switch; that solve
# agreed with the quad bench on the same extraction within 0.01 ohm. The "rc" run of this
# layout (make quad-rc) reads 19.26 ohm at ss, 20.53 ohm with the same wiring and 112 um
# switches, and 22.62 ohm for the first layout.

lowest_bus = row4_y + (FINGER_W - 5 * BUS_PITCH - BUS_W) / 2
highest_bus = row1_y + (FINGER_W + 5 * BUS_PITCH + BUS_W) / 2

# met5 trunk, 8 um (4 um before): from the far riser to the pin at the trunk's end it took
# 0.45 ohm of the first layout's "rc" figure
TRUNK_ORDER = ["BIP", "BIN", "BQP", "BQN"]      # bottom to top
TRUNK_W = 8.0
TRUNK_PITCH = TRUNK_W + 2.0
TRUNK_Y0 = snap(SWITCH_TOP + 4.0)
TRUNK = {net: (TRUNK_Y0 + i * TRUNK_PITCH, TRUNK_Y0 + i * TRUNK_PITCH + TRUNK_W) for i, net in enumerate(TRUNK_ORDER)}
TRUNK_TOP = TRUNK_Y0 + 3 * TRUNK_PITCH + TRUNK_W


def doubled(x1, y1, x2, y2):
    """met4 over a met3 riser, joined by via3 patches every 3 um."""
    box("m4", x1, y1, x2, y2)
    y = y1 + 0.2
    while y + 0.8 < y2 - 0.2:
        cut_array("via3", x1 + 0.09, y, x2 - 0.09, y + 0.8, 0.2, 0.2)
        y += 3.0


for net in RISERS_LEFT:
    for x1, x2 in riser_x(net):
        if net.startswith("RF"):
            b1, b2 = RF_BAR[net]
            box("m3", x1, b1, x2, highest_bus)
            box("m4", x1, b1, x2, b2)
            via_stack(x1, b1, x2, b2, "m3", "m5", draw_metals=False)
        else:
            b1, b2 = TRUNK[net]
            box("m3", x1, lowest_bus, x2, b2 - 0.3)
            doubled(x1, lowest_bus, x2, b2 - 0.3)
            via_stack(x1, b1 + 0.3, x2, b2 - 0.3, "m4", "m5", draw_metals=False)

for net, (b1, b2) in RF_BAR.items():
    (l1, l2), (r1, r2) = riser_x(net)
    box("m5", l1, b1, r2, b2)
    label("m5", net, -1.0, b1, 1.0, b2)

# ---------------------------------------------------------------------------
# path capacitors
#
# 4 columns of 8 units. Columns 0 and 3 hold paths 1 and 3 (BIP, BIN), columns 1 and 2 paths
# 2 and 4 (BQP, BQN); within a column the paths alternate and the order mirrors about the
# middle, so every path has its centroid at the array centre. Each column carries its two
# nets as spines through its own plates: in the gap between two units, the left half joins
# one net and the right half the other, met3 bottom plate to met4 top plate through via3.
#
# A ring of dummy units (capm 10 um across, both plates on VSS) surrounds the array at the
# array's own gaps, so that the outer I columns see a neighbour on both sides as the inner Q
# columns do. Under the array it is cut where the exits pass, at both edges of every column.

PLATES = {1: ("BIP", "BIN"), 3: ("BIN", "BIP"), 2: ("BQN", "BQP"), 4: ("BQP", "BQN")}   # (top, bottom)
COLUMNS = [
    (("BIP", "BIN"), [1, 3, 1, 3, 3, 1, 3, 1]),
    (("BQP", "BQN"), [2, 4, 2, 4, 4, 2, 4, 2]),
    (("BQN", "BQP"), [4, 2, 4, 2, 2, 4, 2, 4]),
    (("BIN", "BIP"), [3, 1, 3, 1, 1, 3, 1, 3]),
]
MIM_PITCH_X = MIM_SIDE + MIM_GAP_X
MIM_PITCH_Y = MIM_SIDE + MIM_GAP_Y
MIM_X0 = snap(-2 * MIM_PITCH_X + MIM_GAP_X / 2)
DUMMY_W = 10.0      # capm width of the dummy ring
DUMMY_TIE = 1.0     # met4 past the dummy's capm, where via3 joins the plates
MIM_Y0 = snap(TRUNK_TOP + 5.0 + DUMMY_TIE + DUMMY_W + MIM_GAP_Y)
EXIT_W = 4.0


def plate_layer(path, net):
    top_net, bottom_net = PLATES[path]
    if net == top_net:
        return "m4"
    assert net == bottom_net, (path, net)
    return "m3"


def halves(x):
    return (x - MIM_E3, x + MIM_SIDE / 2 - 0.5), (x + MIM_SIDE / 2 + 0.5, x + MIM_SIDE + MIM_E3)


def join(layer_low, layer_high, x1, x2, y0):
    """Joins one net across the gap above y0 (lower capm top) between two units of a column."""
    y1 = y0 + MIM_GAP_Y
    if layer_low == layer_high:
        grow = MIM_E3 if layer_low == "m3" else 0.0
        box(layer_low, x1, y0 - grow, x2, y1 + grow)
        return
    if layer_low == "m3":
        box("m3", x1, y0, x2, y1 - 1.5)
        box("m4", x1, y0 + 0.5, x2, y1)
        cut_array("via3", x1 + 0.09, y0 + 0.59, x2 - 0.09, y1 - 1.59, 0.2, 0.2)
    else:
        box("m4", x1, y0, x2, y1 - 0.5)
        box("m3", x1, y0 + 1.5, x2, y1)
        cut_array("via3", x1 + 0.09, y0 + 1.59, x2 - 0.09, y1 - 0.59, 0.2, 0.2)


for column, ((left_net, right_net), paths) in enumerate(COLUMNS):
    x = MIM_X0 + column * MIM_PITCH_X
    for row, path in enumerate(paths):
        mim_unit(x, MIM_Y0 + row * MIM_PITCH_Y)
    for row in range(len(paths) - 1):
        y0 = MIM_Y0 + row * MIM_PITCH_Y + MIM_SIDE
        for net, (x1, x2) in zip((left_net, right_net), halves(x)):
            join(plate_layer(paths[row], net), plate_layer(paths[row + 1], net), x1, x2, y0)

    # exits from the bottom unit down to the trunk, at the column's outer edges so they
    # stay clear of the switch risers under the middle columns
    (l1, _), (_, r2) = halves(x)
    for net, (x1, x2) in ((left_net, (l1, l1 + EXIT_W)), (right_net, (r2 - EXIT_W, r2))):
        b1, b2 = TRUNK[net]
        if plate_layer(paths[0], net) == "m4":
            box("m4", x1, b1, x2, MIM_Y0)
        else:
            box("m3", x1, MIM_Y0 - 3.0, x2, MIM_Y0)
            box("m4", x1, b1, x2, MIM_Y0 - 0.5)
            cut_array("via3", x1 + 0.09, MIM_Y0 - 2.91, x2 - 0.09, MIM_Y0 - 0.59, 0.2, 0.2)
        via_stack(x1, b1, x2, b2, "m4", "m5", draw_metals=False)

# dummy ring


def dummy(x1, y1, x2, y2, side):
    """A dummy unit with both plates on VSS: capm, met3 under it, met4 on it and DUMMY_TIE past
    it on one side, where via3 joins met4 to the met3 plate."""
    box("capm", x1, y1, x2, y2)
    grow = {"left": (DUMMY_TIE, 0, 0, 0), "right": (0, 0, DUMMY_TIE, 0),
            "down": (0, DUMMY_TIE, 0, 0), "up": (0, 0, 0, DUMMY_TIE)}[side]
    left, bottom, right, upper = x1 - grow[0], y1 - grow[1], x2 + grow[2], y2 + grow[3]
    box("m3", left - MIM_E3, bottom - MIM_E3, right + MIM_E3, upper + MIM_E3)
    box("m4", left, bottom, right, upper)
    cut_array("via3", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5, 0.2, 2.2)
    tie = {"left": (left, y1, x1, y2), "right": (x2, y1, right, y2),
           "down": (x1, bottom, x2, y1), "up": (x1, y2, x2, upper)}[side]
    cut_array("via3", tie[0] + 0.3, tie[1] + 0.3, tie[2] - 0.3, tie[3] - 0.3, 0.2, 0.2)


ARRAY_X = (MIM_X0, MIM_X0 + 4 * MIM_PITCH_X - MIM_GAP_X)
ARRAY_Y = (MIM_Y0, MIM_Y0 + 8 * MIM_PITCH_Y - MIM_GAP_Y)
RING_LEFT = (ARRAY_X[0] - MIM_GAP_X - DUMMY_W, ARRAY_X[0] - MIM_GAP_X)
RING_RIGHT = (ARRAY_X[1] + MIM_GAP_X, ARRAY_X[1] + MIM_GAP_X + DUMMY_W)
RING_BOTTOM = (ARRAY_Y[0] - MIM_GAP_Y - DUMMY_W, ARRAY_Y[0] - MIM_GAP_Y)
RING_TOP = (ARRAY_Y[1] + MIM_GAP_Y, ARRAY_Y[1] + MIM_GAP_Y + DUMMY_W)
ring_rows = [RING_BOTTOM] + [(MIM_Y0 + r * MIM_PITCH_Y, MIM_Y0 + r * MIM_PITCH_Y + MIM_SIDE) for r in range(8)] + [RING_TOP]
for y1, y2 in ring_rows:
    dummy(RING_LEFT[0], y1, RING_LEFT[1], y2, "left")
    dummy(RING_RIGHT[0], y1, RING_RIGHT[1], y2, "right")
for column in range(4):
    x = MIM_X0 + column * MIM_PITCH_X
    dummy(x, RING_TOP[0], x + MIM_SIDE, RING_TOP[1], "up")
    # under the array the exits pass at both edges of every column
    dummy(x + EXIT_W + 0.5, RING_BOTTOM[0], x + MIM_SIDE - EXIT_W - 0.5, RING_BOTTOM[1], "down")

# one met3 ring under every dummy, and a met3 strap to the switches' tap ring between the
# exits of the middle columns. Both plates on VSS make each dummy a shorted device, which
# LVS drops.
ring_outer = (RING_LEFT[0] - DUMMY_TIE - MIM_E3, RING_BOTTOM[0] - DUMMY_TIE - MIM_E3,
              RING_RIGHT[1] + DUMMY_TIE + MIM_E3, RING_TOP[1] + DUMMY_TIE + MIM_E3)
box("m3", ring_outer[0], ring_outer[1], RING_LEFT[1] + MIM_E3, ring_outer[3])
box("m3", RING_RIGHT[0] - MIM_E3, ring_outer[1], ring_outer[2], ring_outer[3])
box("m3", ring_outer[0], ring_outer[1], ring_outer[2], RING_BOTTOM[1] + MIM_E3)
box("m3", ring_outer[0], RING_TOP[0] - MIM_E3, ring_outer[2], ring_outer[3])
box("m3", -0.5, ring_top, 0.5, ring_outer[1] + 1.0)
via_stack(-0.5, ring_top, 0.5, ring_top + TAP_W, "m1", "m3")

TRUNK_X = (MIM_X0 - MIM_E3, MIM_X0 + 4 * MIM_PITCH_X - MIM_GAP_X + MIM_E3)
for net, (b1, b2) in TRUNK.items():
    box("m5", TRUNK_X[0], b1, TRUNK_X[1], b2)
    at = TRUNK_X[0] if net.startswith("BI") else TRUNK_X[1] - 3.0
    label("m5", net, at, b1, at + 3.0, b2)

# ---------------------------------------------------------------------------

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"quad: {bbox.width():.1f} x {bbox.height():.1f} um, area {bbox.width() * bbox.height():.0f} um2 -> {OUT}")
print("LO route, hop + riser + lines: " + ", ".join(f"{net} {length:.2f} um" for net, length in sorted(lo_route.items())))
