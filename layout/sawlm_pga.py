# sawlm_pga layout: 15 inverter units and a dummy in a 4 x 4 common-centroid array
import os

import pya

OUTPUT = "build/gds/sawlm_pga.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "metal3.pin": (30, 2), "metal4.pin": (50, 2),
}

# unit cell, in um from its lower left corner
UNIT_WIDTH = 10.0
UNIT_HEIGHT = 13.3
NMOS_Y = 1.3
PMOS_Y = 6.6
SWITCH_X = 0.6
SIGNAL_X = 6.6
PITCH = 0.51
IN_X = 6.3
OUT_X = 9.3
ON_X = 1.9
ON_N_X = 4.6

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

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def vias(cell, name, x1, y1, x2, y2, margin=0.06):
    """Fill a rectangle with 0.19 um cuts, spaced wider in arrays over 3 x 3."""
    size = 0.19
    for pitch in (0.41, 0.48):
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
        if columns <= 3 or rows <= 3:
            break
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
            rect(cell, name, x, y, x + size, y + size)


def stack(cell, x, y, highest):
    """Via stack from metal1 up to metal HIGHEST at (x, y), with pads of legal area."""
    for level in range(1, highest):
        vias(cell, "via%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if level > 1:
            rect(cell, "metal%d" % level, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


# kit PCells
# The PCells draw broken devices without an error for some widths, so we check each
# variant's active area, stripes, contacts and fingers before anything is strapped to it.
def device(kind, width, fingers):
    cell = layout.create_cell(kind, "SG13_dev", {"w": width, "l": "0.13u", "ng": str(fingers)})
    finger = float(width.rstrip("u")) / fingers
    activ = pya.Region(cell.begin_shapes_rec(layer["activ"])).merged()
    stripes = pya.Region(cell.begin_shapes_rec(layer["metal1"])).merged()
    contacts = pya.Region(cell.begin_shapes_rec(layer["cont"]))
    gates = pya.Region(cell.begin_shapes_rec(layer["poly"])).merged()
    box = activ.bbox().to_dtype(layout.dbu)
    problems = []
    if abs(box.width() - (0.3 + PITCH * fingers)) > 1e-3 or abs(box.height() - finger) > 1e-3:
        problems.append("active area %s" % box)
    if stripes.count() != fingers + 1:
        problems.append("%d source and drain stripes" % stripes.count())
    if any(contacts.interacting(pya.Region(stripe)).is_empty() for stripe in stripes.each()):
        problems.append("a stripe without contacts")
    if gates.count() != fingers:
        problems.append("%d gate fingers" % gates.count())
    if problems:
        raise RuntimeError("%s w=%s ng=%d is broken: %s" % (kind, width, fingers, ", ".join(problems)))
    return cell, finger


def stripe(x0, k):
    return x0 + 0.15 + PITCH * k


def gate_bar(cell, x0, fingers, edge, above):
    """Poly bar joining the fingers beyond the active edge, contacted to a metal1 bar."""
    left = x0 + 0.34
    right = left + PITCH * (fingers - 1) + 0.13
    sign = 1 if above else -1
    near, far = edge + sign * 0.10, edge + sign * 0.48
    rect(cell, "poly", left, min(near, far), right, max(near, far))
    contact_y = edge + sign * 0.33
    x = left + 0.07
    while x + 0.16 <= right - 0.07 + 1e-6:
        rect(cell, "cont", x, contact_y - 0.08, x + 0.16, contact_y + 0.08)
        x += 0.4
    rect(cell, "metal1", left, contact_y - 0.13, right, contact_y + 0.13)
    return contact_y


def tap_stripes(cell, x0, ks, y1, y2):
    """Metal1 pads and via1 columns on the chosen stripes, under a metal2 strap."""
    for k in ks:
        x = stripe(x0, k)
        rect(cell, "metal1", x - 0.105, y1, x + 0.105, y2)
        vias(cell, "via1", x - 0.095, y1, x + 0.095, y2, margin=0.1)


switch_n, finger_n = device("nmos", "17.5u", 5)
signal_n, _ = device("nmos", "7u", 2)
signal_p, _ = device("pmos", "20u", 5)
switch_p, finger_sp = device("pmos", "50u", 10)
inverter_n, _ = device("nmos", "0.5u", 1)
inverter_p, _ = device("pmos", "1u", 1)


def place(cell, child, x, y):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(x, y))))


def label(cell, name, metal, x1, y1, x2, y2):
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    centre = pya.DVector((x1 + x2) / 2, (y1 + y2) / 2)
    cell.shapes(layer[metal + ".pin"]).insert(pya.DText(name, pya.DTrans(centre)))


def unit_devices(cell):
    place(cell, switch_n, SWITCH_X, NMOS_Y)
    place(cell, signal_n, SIGNAL_X, NMOS_Y)
    place(cell, signal_p, SIGNAL_X, PMOS_Y)
    place(cell, switch_p, SWITCH_X, PMOS_Y)

    # one implant over both PMOS, whose own pSD edges would sit 0.24 um apart
    rect(cell, "psd", SWITCH_X - 0.18, PMOS_Y - 0.3, SIGNAL_X + 3.03, PMOS_Y + finger_sp + 0.3)

    # source stripes of the switches run into the rails
    for k in (0, 2, 4):
        x = stripe(SWITCH_X, k)
        rect(cell, "metal1", x - 0.08, 0.4, x + 0.08, NMOS_Y)
    for k in range(0, 11, 2):
        x = stripe(SWITCH_X, k)
        rect(cell, "metal1", x - 0.08, PMOS_Y + finger_sp, x + 0.08, UNIT_HEIGHT - 0.9)

    top_n = NMOS_Y + finger_n
    bars = {
        "on": gate_bar(cell, SWITCH_X, 5, top_n, True),
        "in_n": gate_bar(cell, SIGNAL_X, 2, top_n, True),
        "in_p": gate_bar(cell, SIGNAL_X, 5, PMOS_Y, False),
        "on_n": gate_bar(cell, SWITCH_X, 10, PMOS_Y, False),
    }
    return bars


# working unit
unit = layout.create_cell("sawlm_pga_unit")
bars = unit_devices(unit)

# source nodes and drains
tap_stripes(unit, SWITCH_X, (1, 3, 5), 1.7, 2.5)
tap_stripes(unit, SIGNAL_X, (0, 2), 1.7, 2.5)
rect(unit, "metal2", 1.05, 1.7, 7.92, 2.5)
tap_stripes(unit, SIGNAL_X, (1,), 3.3, 4.1)
rect(unit, "metal2", 7.05, 3.3, 9.55, 4.1)
tap_stripes(unit, SWITCH_X, (1, 3, 5, 7, 9), 9.0, 9.8)
tap_stripes(unit, SIGNAL_X, (0, 2, 4), 9.0, 9.8)
rect(unit, "metal2", 1.05, 9.0, 8.95, 9.8)
tap_stripes(unit, SIGNAL_X, (1, 3, 5), 7.2, 8.0)
rect(unit, "metal2", 7.05, 7.2, 9.55, 8.0)

# input and output columns
rect(unit, "metal1", 6.0, bars["in_n"] - 0.13, 7.24, bars["in_p"] + 0.13)
stack(unit, IN_X, 5.7, 3)
rect(unit, "metal3", IN_X - 0.2, 0.0, IN_X + 0.2, UNIT_HEIGHT)
vias(unit, "via2", OUT_X - 0.2, 3.3, OUT_X + 0.2, 4.1)
vias(unit, "via2", OUT_X - 0.2, 7.2, OUT_X + 0.2, 8.0)
rect(unit, "metal3", OUT_X - 0.2, 0.0, OUT_X + 0.2, UNIT_HEIGHT)

# switch gates, joined to their code tracks in the top cell
stack(unit, ON_X, bars["on"], 3)
stack(unit, ON_N_X, bars["on_n"], 3)

# dummy: every stripe and gate of each type tied to its rail through one metal2 plate
dummy = layout.create_cell("sawlm_pga_dummy")
bars = unit_devices(dummy)
tap_stripes(dummy, SWITCH_X, range(6), 1.7, 4.6)
tap_stripes(dummy, SIGNAL_X, range(3), 1.7, 4.6)
tap_stripes(dummy, SWITCH_X, range(11), 7.0, 11.4)
tap_stripes(dummy, SIGNAL_X, range(6), 7.0, 10.4)
for x1, x2 in ((SWITCH_X + 0.34, SWITCH_X + 2.5), (SIGNAL_X + 0.34, SIGNAL_X + 0.98)):
    vias(dummy, "via1", x1, bars["on"] - 0.13, x2, bars["on"] + 0.13, margin=0.035)
for x1, x2 in ((SWITCH_X + 0.34, SWITCH_X + 5.06), (SIGNAL_X + 0.34, SIGNAL_X + 2.51)):
    vias(dummy, "via1", x1, bars["on_n"] - 0.13, x2, bars["on_n"] + 0.13, margin=0.035)
rect(dummy, "metal2", 0.55, 0.1, 8.0, 5.35)
rect(dummy, "metal2", 0.55, 6.0, 9.7, UNIT_HEIGHT - 0.6)
rect(dummy, "metal3", IN_X - 0.2, 0.0, IN_X + 0.2, UNIT_HEIGHT)
rect(dummy, "metal3", OUT_X - 0.2, 0.0, OUT_X + 0.2, UNIT_HEIGHT)

# code bit inverter
inverter = layout.create_cell("sawlm_pga_inverter")
place(inverter, inverter_n, 0, NMOS_Y)
place(inverter, inverter_p, 0, PMOS_Y)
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
for row in range(4):
    y = row * UNIT_HEIGHT
    rect(top, "activ", LEFT, y + 0.2, ARRAY_WIDTH, y + 0.6)
    rect(top, "psd", LEFT - 0.15, y + 0.05, ARRAY_WIDTH + 0.15, y + 0.75)
    rect(top, "activ", LEFT, y + 12.2, ARRAY_WIDTH, y + 12.6)
    rect(top, "nwell", LEFT - 0.35, y + 5.7, ARRAY_WIDTH + 0.35, y + 12.95)
    for y1 in (0.32, 12.32):
        x = LEFT + 0.12
        while x + 0.16 <= ARRAY_WIDTH - 0.12:
            rect(top, "cont", x, y + y1, x + 0.16, y + y1 + 0.16)
            x += 0.4
    rect(top, "metal1", LEFT, y + 0.1, VSS_STRAP[1], y + 0.7)
    rect(top, "metal2", LEFT, y + 0.1, VSS_STRAP[1], y + 0.7)
    rect(top, "metal1", LEFT, y + 12.1, VDD_STRAP[1], y + 12.7)
    rect(top, "metal2", LEFT, y + 12.1, VDD_STRAP[1], y + 12.7)
    vias(top, "via1", LEFT, y + 0.1, ARRAY_WIDTH, y + 0.7)
    vias(top, "via1", LEFT, y + 12.1, ARRAY_WIDTH, y + 12.7)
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

    # this row's code bit inverter, from pgaN to pgaN_n
    place(top, inverter, INVERTER_X, y)
    line_in, line_out = LINE_X["pga%d" % row], LINE_X["pga%d_n" % row]
    stack(top, INVERTER_X - 0.27, y + 3.65, 2)
    rect(top, "metal2", INVERTER_X - 0.42, y + 3.5, line_in + 0.15, y + 3.8)
    vias(top, "via2", line_in - 0.15, y + 3.5, line_in + 0.15, y + 3.8, margin=0.055)
    stack(top, INVERTER_X + 0.66, y + 4.5, 2)
    rect(top, "metal2", INVERTER_X + 0.5, y + 4.35, line_out + 0.15, y + 4.65)
    vias(top, "via2", line_out - 0.15, y + 4.35, line_out + 0.15, y + 4.65, margin=0.055)

# code lines and supply straps
for net, x in LINE_X.items():
    rect(top, "metal3", x - 0.15, 0.0, x + 0.15, ARRAY_HEIGHT)
rect(top, "metal3", VSS_STRAP[0], 0.0, VSS_STRAP[1], ARRAY_HEIGHT)
rect(top, "metal3", VDD_STRAP[0], 0.0, VDD_STRAP[1], ARRAY_HEIGHT)

# input and output trunks across the middle of the array, one via column per unit column
IN_TRUNK = (2 * UNIT_HEIGHT - 2.85, 2 * UNIT_HEIGHT - 1.65)
OUT_TRUNK = (2 * UNIT_HEIGHT - 1.15, 2 * UNIT_HEIGHT + 0.95)
rect(top, "metal4", 0.0, IN_TRUNK[0], ARRAY_WIDTH, IN_TRUNK[1])
rect(top, "metal4", 0.0, OUT_TRUNK[0], ARRAY_WIDTH, OUT_TRUNK[1])
for column in range(4):
    x = column * UNIT_WIDTH
    vias(top, "via3", x + IN_X - 0.2, IN_TRUNK[0], x + IN_X + 0.2, IN_TRUNK[1])
    vias(top, "via3", x + OUT_X - 0.2, OUT_TRUNK[0], x + OUT_X + 0.2, OUT_TRUNK[1])

# port labels on metal, in the top cell

label(top, "in", "metal4", 1.0, IN_TRUNK[0], 3.0, IN_TRUNK[1])
label(top, "out", "metal4", 1.0, OUT_TRUNK[0], 3.0, OUT_TRUNK[1])
for bit in range(4):
    x = LINE_X["pga%d" % bit]
    label(top, "pga%d" % bit, "metal3", x - 0.15, ARRAY_HEIGHT - 1.5, x + 0.15, ARRAY_HEIGHT - 0.5)
label(top, "vss", "metal3", VSS_STRAP[0], ARRAY_HEIGHT - 1.5, VSS_STRAP[1], ARRAY_HEIGHT - 0.5)
label(top, "vdd", "metal3", VDD_STRAP[0], ARRAY_HEIGHT - 1.5, VDD_STRAP[1], ARRAY_HEIGHT - 0.5)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote %s, %.1f x %.1f um" % (OUTPUT, top.dbbox().width(), top.dbbox().height()))
