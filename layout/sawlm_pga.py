# sawlm_pga layout: 15 inverter units and a dummy in a 4 x 4 common-centroid array, with the
# PMOS gate couplings of the four code bits beside it
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (extend_stripes, resistor, gate_bar, label, layer, layout, mos, place, rect, stack,
                 tap_rail, tap_stripes, vias, write)

OUTPUT = "build/gds/sawlm_pga.gds"

# unit cell, in um from its lower left corner
UNIT_WIDTH = 10.0
UNIT_HEIGHT = 13.3
NMOS_Y = 1.3
PMOS_Y = 6.6
SWITCH_X = 0.6
SIGNAL_X = 6.6
IN_X = 6.3
OUT_X = 9.3
ON_X = 1.9
ON_N_X = 4.6
GATE_X = 8.0

# code bit of each place, top row first, with d for the dummy
# One unit cannot sit on the centroid of a 4 x 4 array, so bit 0 and the dummy share the
# centre diagonal that bit 1 does not take.
ARRAY = ["2332",
         "3d13",
         "3103",
         "2332"]

# code tracks (metal4) in each row, and the vertical code lines left of the array
# Every row carries all eight tracks, so that each unit has the same wiring above it.
ON_TRACK = {3: 1.6, 2: 2.4, 1: 3.2, 0: 4.0}
ON_N_TRACK = {3: 7.4, 2: 8.2, 1: 9.0, 0: 9.8}
LINES = ["pga0", "pga0_n", "pga1", "pga1_n", "pga2", "pga2_n", "pga3", "pga3_n"]
LINE_X = {net: -1.0 - 0.8 * i for i, net in enumerate(LINES)}
INVERTER_X = -9.2
LEFT = -10.5
ARRAY_WIDTH = 4 * UNIT_WIDTH
ARRAY_HEIGHT = 4 * UNIT_HEIGHT
VSS_STRAP = (40.6, 41.8)
VDD_STRAP = (42.4, 43.6)

# PMOS gate nets: a metal5 track in each row that holds the bit, and a metal4 spine of each bit
# right of the straps up to a metal4 bus above the array
# Spines further right end lower, so that no spine crosses another bit's bus.
GATE_TRACK = {3: 4.75, 2: 5.3, 1: 5.85, 0: 6.4}
SPINE_X = {3: 44.6, 2: 45.4, 1: 46.2, 0: 47.0}
BUS_Y = {0: 54.2, 1: 55.0, 2: 55.8, 3: 56.6}
IN_RISER_X = 48.0

# coupling capacitors (side) and bias resistors (width, length, bends), as in the schematic
# A bent rppd takes the length of one stripe, while extraction counts the whole path through
# each bend as well, so we draw the stripes that shorter. Odd bends keep both ends together.
CAPACITORS = {3: 34.83, 2: 26.08, 1: 20.49, 0: 17.7}
RESISTORS = {3: (0.5, 49.0, 1), 2: (0.5, 88.0, 3), 1: (0.5, 142.0, 3), 0: (0.5, 190.0, 5)}
RESISTOR_X = 48.5
RESISTOR_Y = 1.0
CAP_Y = 58.0
VBP_BAR = 41.0

# unit and inverter devices
switch_n = mos("nmos", 15.0, 0.13, 5)
signal_n = mos("nmos", 6.0, 0.13, 2)
signal_p = mos("pmos", 20.0, 0.13, 5)
switch_p = mos("pmos", 50.0, 0.13, 10)
inverter_n = mos("nmos", 0.5, 0.13, 1)
inverter_p = mos("pmos", 1.0, 0.13, 1)


def unit_devices(cell):
    place(cell, switch_n.cell, SWITCH_X, NMOS_Y)
    place(cell, signal_n.cell, SIGNAL_X, NMOS_Y)
    place(cell, signal_p.cell, SIGNAL_X, PMOS_Y)
    place(cell, switch_p.cell, SWITCH_X, PMOS_Y)

    # one implant over both PMOS, whose own pSD edges would sit 0.24 um apart
    rect(cell, "psd", SWITCH_X - 0.18, PMOS_Y - 0.3, SIGNAL_X + 3.03, PMOS_Y + switch_p.finger + 0.3)

    # source stripes of the switches run into the rails
    extend_stripes(cell, switch_n, SWITCH_X, (0, 2, 4), 0.4, NMOS_Y)
    extend_stripes(cell, switch_p, SWITCH_X, range(0, 11, 2), PMOS_Y + switch_p.finger, UNIT_HEIGHT - 0.9)

    top_n = NMOS_Y + switch_n.finger
    bars = {
        "on": gate_bar(cell, switch_n, SWITCH_X, top_n),
        "in_n": gate_bar(cell, signal_n, SIGNAL_X, top_n),
        "gate": gate_bar(cell, signal_p, SIGNAL_X, PMOS_Y, above=False),
        "on_n": gate_bar(cell, switch_p, SWITCH_X, PMOS_Y, above=False),
    }
    return bars


# working unit
unit = layout.create_cell("sawlm_pga_unit")
bars = unit_devices(unit)

# source nodes and drains
tap_stripes(unit, switch_n, SWITCH_X, (1, 3, 5), 1.7, 2.5)
tap_stripes(unit, signal_n, SIGNAL_X, (0, 2), 1.7, 2.5)
rect(unit, "metal2", 1.05, 1.7, 7.92, 2.5)
tap_stripes(unit, signal_n, SIGNAL_X, (1,), 3.3, 4.1)
rect(unit, "metal2", 7.05, 3.3, 9.55, 4.1)
tap_stripes(unit, switch_p, SWITCH_X, (1, 3, 5, 7, 9), 9.0, 9.8)
tap_stripes(unit, signal_p, SIGNAL_X, (0, 2, 4), 9.0, 9.8)
rect(unit, "metal2", 1.05, 9.0, 8.95, 9.8)
tap_stripes(unit, signal_p, SIGNAL_X, (1, 3, 5), 7.2, 8.0)
rect(unit, "metal2", 7.05, 7.2, 9.55, 8.0)

# input and output columns
rect(unit, "metal1", 6.0, bars["in_n"] - 0.13, 7.24, bars["in_n"] + 0.72)
stack(unit, IN_X, bars["in_n"] + 0.42, 1, 3)
rect(unit, "metal3", IN_X - 0.2, 0.0, IN_X + 0.2, UNIT_HEIGHT)
vias(unit, "via2", OUT_X - 0.2, 3.3, OUT_X + 0.2, 4.1)
vias(unit, "via2", OUT_X - 0.2, 7.2, OUT_X + 0.2, 8.0)
rect(unit, "metal3", OUT_X - 0.2, 0.0, OUT_X + 0.2, UNIT_HEIGHT)

# switch gates, joined to their code tracks in the top cell
stack(unit, ON_X, bars["on"], 1, 3)
stack(unit, ON_N_X, bars["on_n"], 1, 3)

# PMOS gate, down on metal2 to the gate tracks; the top cell drops its bit's via stack
stack(unit, GATE_X, bars["gate"], 1, 2)
rect(unit, "metal2", GATE_X - 0.15, min(GATE_TRACK.values()) - 0.3, GATE_X + 0.15, max(GATE_TRACK.values()) + 0.3)

# dummy: PMOS stripes and gates tied to vdd through one metal2 plate, NMOS drains on out
# The dummy's two NMOS clamp out at power-up, when the cathode supply pulls it below vss. Their
# gates and sources sit on vss through the left joiner, beside the out strap.
dummy = layout.create_cell("sawlm_pga_dummy")
bars = unit_devices(dummy)
tap_stripes(dummy, switch_n, SWITCH_X, (0, 2, 4), 1.7, 2.5)
tap_stripes(dummy, signal_n, SIGNAL_X, (0, 2), 1.7, 2.5)
rect(dummy, "metal2", 0.55, 0.1, 7.92, 2.5)
tap_stripes(dummy, switch_n, SWITCH_X, (1, 3, 5), 3.3, 4.1)
tap_stripes(dummy, signal_n, SIGNAL_X, (1,), 3.3, 4.1)
rect(dummy, "metal2", 1.1, 3.3, 9.55, 4.1)
vias(dummy, "via2", OUT_X - 0.2, 3.3, OUT_X + 0.2, 4.1)
for x1, x2 in ((SWITCH_X + 0.34, SWITCH_X + 2.5), (SIGNAL_X + 0.34, SIGNAL_X + 0.98)):
    vias(dummy, "via1", x1, bars["on"] - 0.13, x2, bars["on"] + 0.13, margin=0.035)
rect(dummy, "metal2", 0.55, bars["on"] - 0.18, 8.0, bars["on"] + 0.22)
rect(dummy, "metal2", 0.55, 0.1, 0.85, bars["on"] + 0.22)
tap_stripes(dummy, switch_p, SWITCH_X, range(11), 7.0, 11.4)
tap_stripes(dummy, signal_p, SIGNAL_X, range(6), 7.0, 10.4)
for x1, x2 in ((SWITCH_X + 0.34, SWITCH_X + 5.06), (SIGNAL_X + 0.34, SIGNAL_X + 2.51)):
    vias(dummy, "via1", x1, bars["on_n"] - 0.13, x2, bars["on_n"] + 0.13, margin=0.035)
rect(dummy, "metal2", 0.55, 6.0, 9.7, UNIT_HEIGHT - 0.6)
rect(dummy, "metal3", IN_X - 0.2, 0.0, IN_X + 0.2, UNIT_HEIGHT)
rect(dummy, "metal3", OUT_X - 0.2, 0.0, OUT_X + 0.2, UNIT_HEIGHT)

# code bit inverter
inverter = layout.create_cell("sawlm_pga_inverter")
place(inverter, inverter_n.cell, 0, NMOS_Y)
place(inverter, inverter_p.cell, 0, PMOS_Y)
rect(inverter, "metal1", 0.07, 0.4, 0.23, NMOS_Y)
rect(inverter, "metal1", 0.07, PMOS_Y + 1.0, 0.23, UNIT_HEIGHT - 0.9)
rect(inverter, "metal1", 0.58, NMOS_Y, 0.74, PMOS_Y + 1.0)
rect(inverter, "poly", 0.34, NMOS_Y + 0.6, 0.47, PMOS_Y - 0.1)
rect(inverter, "poly", -0.45, 3.4, 0.47, 3.9)
rect(inverter, "cont", -0.35, 3.57, -0.19, 3.73)
rect(inverter, "metal1", -0.40, 3.4, -0.14, 3.9)
rect(inverter, "metal1", 0.555, 4.25, 0.765, 4.75)

# rows: taps, rails, well, then the units and the code tracks
top = layout.create_cell("sawlm_pga")
lowest = {}
for row in range(4):
    y = row * UNIT_HEIGHT
    tap_rail(top, "ptap", LEFT, ARRAY_WIDTH, y, metal_right=VSS_STRAP[1])
    tap_rail(top, "ntap", LEFT, ARRAY_WIDTH, y + 12.0, metal_right=VDD_STRAP[1])
    rect(top, "nwell", LEFT - 0.35, y + 5.7, ARRAY_WIDTH + 0.35, y + 12.95)
    vias(top, "via2", VSS_STRAP[0], y + 0.1, VSS_STRAP[1], y + 0.7)
    vias(top, "via2", VDD_STRAP[0], y + 12.1, VDD_STRAP[1], y + 12.7)

    for bit in range(4):
        for track, net in ((ON_TRACK[bit], "pga%d" % bit), (ON_N_TRACK[bit], "pga%d_n" % bit)):
            rect(top, "metal4", LINE_X["pga3_n"] - 0.25, y + track - 0.15, ARRAY_WIDTH - 0.1, y + track + 0.15)
            x = LINE_X[net]
            vias(top, "via3", x - 0.15, y + track - 0.15, x + 0.15, y + track + 0.15, margin=0.055)

    for column, code in enumerate(ARRAY[3 - row]):
        x = column * UNIT_WIDTH
        if code == "d":
            place(top, dummy, x, y)
            continue
        place(top, unit, x, y)
        bit = int(code)
        on, on_n = ON_TRACK[bit], ON_N_TRACK[bit]
        rect(top, "metal3", x + ON_X - 0.15, y + on - 0.15, x + ON_X + 0.15, y + 5.3)
        vias(top, "via3", x + ON_X - 0.15, y + on - 0.15, x + ON_X + 0.15, y + on + 0.15, margin=0.055)
        rect(top, "metal3", x + ON_N_X - 0.15, y + 6.0, x + ON_N_X + 0.15, y + on_n + 0.15)
        vias(top, "via3", x + ON_N_X - 0.15, y + on_n - 0.15, x + ON_N_X + 0.15, y + on_n + 0.15, margin=0.055)
        stack(top, x + GATE_X, y + GATE_TRACK[bit], 2, 5)

    # gate tracks, from the row's first unit of each bit to its spine
    # Each track loads its gate and through the coupling also in, so none runs where it is not used.
    codes = ARRAY[3 - row]
    for bit, track in GATE_TRACK.items():
        if str(bit) not in codes:
            continue
        first = codes.index(str(bit)) * UNIT_WIDTH + GATE_X - 0.3
        rect(top, "metal5", first, y + track - 0.15, SPINE_X[bit] + 0.2, y + track + 0.15)
        rect(top, "via4", SPINE_X[bit] - 0.095, y + track - 0.095, SPINE_X[bit] + 0.095, y + track + 0.095)
        lowest[bit] = min(lowest.get(bit, y + track), y + track)

    # this row's code bit inverter, from pgaN to pgaN_n
    place(top, inverter, INVERTER_X, y)
    line_in, line_out = LINE_X["pga%d" % row], LINE_X["pga%d_n" % row]
    stack(top, INVERTER_X - 0.27, y + 3.65, 1, 2)
    rect(top, "metal2", INVERTER_X - 0.42, y + 3.5, line_in + 0.15, y + 3.8)
    vias(top, "via2", line_in - 0.15, y + 3.5, line_in + 0.15, y + 3.8, margin=0.055)
    stack(top, INVERTER_X + 0.66, y + 4.5, 1, 2)
    rect(top, "metal2", INVERTER_X + 0.5, y + 4.35, line_out + 0.15, y + 4.65)
    vias(top, "via2", line_out - 0.15, y + 4.35, line_out + 0.15, y + 4.65, margin=0.055)

# code lines and supply straps
for net, x in LINE_X.items():
    rect(top, "metal3", x - 0.15, 0.0, x + 0.15, ARRAY_HEIGHT)
rect(top, "metal3", VSS_STRAP[0], 0.0, VSS_STRAP[1], ARRAY_HEIGHT)
rect(top, "metal3", VDD_STRAP[0], 0.0, VDD_STRAP[1], ARRAY_HEIGHT)

# input and output trunks across the array, one via column per unit column
# The input trunk keeps a row from the output trunk and clear of the code tracks, because
# whatever couples to in loads PDBUF, and out couples with the PGA's gain on top.
IN_TRUNK = (3 * UNIT_HEIGHT - 2.4, 3 * UNIT_HEIGHT - 1.2)
OUT_TRUNK = (2 * UNIT_HEIGHT - 1.15, 2 * UNIT_HEIGHT + 0.95)
rect(top, "metal4", 0.0, IN_TRUNK[0], ARRAY_WIDTH, IN_TRUNK[1])
rect(top, "metal4", 0.0, OUT_TRUNK[0], ARRAY_WIDTH, OUT_TRUNK[1])
for column in range(4):
    x = column * UNIT_WIDTH
    vias(top, "via3", x + IN_X - 0.2, IN_TRUNK[0], x + IN_X + 0.2, IN_TRUNK[1])
    vias(top, "via3", x + OUT_X - 0.2, OUT_TRUNK[0], x + OUT_X + 0.2, OUT_TRUNK[1])

# bias resistors right of the spines, turned so that both ends are on top
# The first end of each joins the vbp bar, the second rises on metal3 to its bit's bus.
bus_ends = {bit: [SPINE_X[bit]] for bit in BUS_Y}
x = RESISTOR_X
vbp_pads = []
for bit in (3, 2, 1, 0):
    cell = resistor(*RESISTORS[bit])
    box = cell.dbbox()
    transform = pya.DTrans(2, False, pya.DVector(x + box.right, RESISTOR_Y + box.top))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    pads = sorted((transform * pad.to_dtype(layout.dbu)).bbox()
                  for pad in pya.Region(cell.begin_shapes_rec(layer["metal1"])).merged().each())
    first, second = pads[0].center(), pads[-1].center()
    stack(top, first.x, first.y, 1, 2)
    rect(top, "metal2", first.x - 0.15, first.y - 0.15, first.x + 0.15, VBP_BAR + 0.2)
    vbp_pads.append(first.x)
    stack(top, second.x, second.y, 1, 3)
    rect(top, "metal3", second.x - 0.15, second.y - 0.15, second.x + 0.15, BUS_Y[bit] + 0.15)
    rect(top, "via3", second.x - 0.095, BUS_Y[bit] - 0.095, second.x + 0.095, BUS_Y[bit] + 0.095)
    bus_ends[bit].append(second.x)
    x += box.width() + 2.0
VBP_X = RESISTOR_X + 0.2
rect(top, "metal2", VBP_X - 0.3, VBP_BAR - 0.2, max(vbp_pads) + 0.15, VBP_BAR + 0.2)
stack(top, VBP_X, VBP_BAR, 2, 3)
rect(top, "metal3", VBP_X - 0.3, VBP_BAR - 0.3, VBP_X + 0.3, VBP_BAR + 0.3)

# coupling capacitors in a row above the array, bottom plates on the gates
# Each bottom plate drops on metal5 to its bit's bus, right of the spines.
x = 0.0
for bit in (3, 2, 1, 0):
    size = CAPACITORS[bit]
    cell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % size, "l": "%gu" % size})
    if abs(pya.Region(cell.begin_shapes_rec(layer["mim"])).area() * layout.dbu ** 2 - size * size) > 0.01:
        raise RuntimeError("cmim %g is broken" % size)
    place(top, cell, x, CAP_Y)
    drop = x + size - 1.0 if bit == 3 else max(x + 1.0, IN_RISER_X + 1.6)
    rect(top, "metal5", drop - 0.3, BUS_Y[bit] - 0.3, drop + 0.3, CAP_Y)
    rect(top, "via4", drop - 0.095, BUS_Y[bit] - 0.095, drop + 0.095, BUS_Y[bit] + 0.095)
    bus_ends[bit].append(drop)
    x += size + 2.4
caps_right = x - 2.4

# spines and buses
for bit, spine in SPINE_X.items():
    rect(top, "metal4", spine - 0.2, lowest[bit] - 0.2, spine + 0.2, BUS_Y[bit] + 0.2)
    rect(top, "metal4", min(bus_ends[bit]) - 0.2, BUS_Y[bit] - 0.2, max(bus_ends[bit]) + 0.2, BUS_Y[bit] + 0.2)

# top plates joined on topmetal1, and down to the input trunk on metal5 right of the spines
# The metal5 run stays off the array, whose wiring would otherwise load in.
in_y = (IN_TRUNK[0] + IN_TRUNK[1]) / 2
island = (IN_RISER_X, BUS_Y[3] - 0.3)
rect(top, "metal5", ARRAY_WIDTH - 2.0, IN_TRUNK[0], IN_RISER_X + 0.3, IN_TRUNK[1])
vias(top, "via4", ARRAY_WIDTH - 2.0, IN_TRUNK[0], ARRAY_WIDTH - 0.2, IN_TRUNK[1])
rect(top, "metal5", IN_RISER_X - 0.3, IN_TRUNK[0], IN_RISER_X + 0.3, island[1])
rect(top, "metal5", island[0] - 0.8, island[1] - 0.8, island[0] + 0.8, island[1] + 0.8)
rect(top, "topvia1", island[0] - 0.21, island[1] - 0.21, island[0] + 0.21, island[1] + 0.21)
rect(top, "topmetal1", island[0] - 1.0, island[1] - 1.0, island[0] + 1.0, CAP_Y + 2.5)
rect(top, "topmetal1", 0.5, CAP_Y + 0.5, caps_right - 0.5, CAP_Y + 2.5)

# port labels on metal, in the top cell

label(top, "in", "metal4", 1.0, IN_TRUNK[0], 3.0, IN_TRUNK[1])
label(top, "out", "metal4", 1.0, OUT_TRUNK[0], 3.0, OUT_TRUNK[1])
for bit in range(4):
    x = LINE_X["pga%d" % bit]
    label(top, "pga%d" % bit, "metal3", x - 0.15, ARRAY_HEIGHT - 1.5, x + 0.15, ARRAY_HEIGHT - 0.5)
label(top, "vss", "metal3", VSS_STRAP[0], ARRAY_HEIGHT - 1.5, VSS_STRAP[1], ARRAY_HEIGHT - 0.5)
label(top, "vdd", "metal3", VDD_STRAP[0], ARRAY_HEIGHT - 1.5, VDD_STRAP[1], ARRAY_HEIGHT - 0.5)
label(top, "vbp", "metal3", VBP_X - 0.3, VBP_BAR - 0.3, VBP_X + 0.3, VBP_BAR + 0.3)

# vbn reaches no device here; its pin stays in the port list with a pad of its own
rect(top, "metal3", VBP_X - 0.3, VBP_BAR + 1.2, VBP_X + 0.3, VBP_BAR + 1.8)
label(top, "vbn", "metal3", VBP_X - 0.3, VBP_BAR + 1.2, VBP_X + 0.3, VBP_BAR + 1.8)

write(top, OUTPUT)
