# sawlm_pdbuf layout: pre-distorting gm/gm buffer in four device rows, its resistors and three coupling MIMs
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (extend_stripes, resistor, gate_bar, label, layer, layout, mos, place, rect, stack,
                 stripe, tap_rail, tap_stripes, vias, write)

OUTPUT = "build/gds/sawlm_pdbuf.gds"

# devices: drain, gate and source nets, total width, length and drawn fingers
# The alpha replica legs and their switches are drawn as 1, 2 and 4 fingers of one unit
# device, so every code bit is a matched copy of bit 0. The fingers are the schematic's.
DEVICES = {
    "xbn0": ("beta0_n", "beta0", "vss", 0.5, 0.13, 1),
    "xbn1": ("beta1_n", "beta1", "vss", 0.5, 0.13, 1),
    "xbn2": ("beta2_n", "beta2", "vss", 0.5, 0.13, 1),
    "xbp0": ("beta0_n", "beta0", "vdd", 1.0, 0.13, 1),
    "xbp1": ("beta1_n", "beta1", "vdd", 1.0, 0.13, 1),
    "xbp2": ("beta2_n", "beta2", "vdd", 1.0, 0.13, 1),

    "xnbase": ("biasn", "vbp", "vdd", 5.0, 0.13, 2),
    "xnb0": ("snb0", "vbp", "vdd", 2.5, 0.13, 1),
    "xnb0s": ("biasn", "beta0_n", "snb0", 2.5, 0.13, 1),
    "xnb1": ("snb1", "vbp", "vdd", 5.0, 0.13, 2),
    "xnb1s": ("biasn", "beta1_n", "snb1", 5.0, 0.13, 2),
    "xnb2": ("snb2", "vbp", "vdd", 10.0, 0.13, 4),
    "xnb2s": ("biasn", "beta2_n", "snb2", 10.0, 0.13, 4),

    "xnrep": ("biasn", "biasn", "vss", 17.26, 0.13, 4),
    "xnra0": ("biasn", "biasn", "snra0", 1.28, 0.13, 1),
    "xnra0s": ("snra0", "alpha0", "vss", 3.84, 0.13, 1),
    "xnra1": ("biasn", "biasn", "snra1", 2.56, 0.13, 2),
    "xnra1s": ("snra1", "alpha1", "vss", 7.68, 0.13, 2),
    "xnra2": ("biasn", "biasn", "snra2", 5.12, 0.13, 4),
    "xnra2s": ("snra2", "alpha2", "vss", 15.36, 0.13, 4),

    "xpbase": ("biasp", "vbn", "spbase", 3.0, 0.13, 1),
    "xpbases": ("spbase", "vdd", "vss", 7.5, 0.13, 3),
    "xpb0": ("biasp", "vbn", "spb0", 1.5, 0.13, 1),
    "xpb0s": ("spb0", "beta0", "vss", 3.75, 0.13, 1),
    "xpb1": ("biasp", "vbn", "spb1", 3.0, 0.13, 1),
    "xpb1s": ("spb1", "beta1", "vss", 7.5, 0.13, 3),
    "xpb2": ("biasp", "vbn", "spb2", 6.0, 0.13, 2),
    "xpb2s": ("spb2", "beta2", "vss", 15.0, 0.13, 6),

    "xprep": ("biasp", "biasp", "vdd", 28.28, 0.13, 5),
    "xpra0": ("biasp", "biasp", "spra0", 2.56, 0.13, 1),
    "xpra0s": ("spra0", "alpha0", "vdd", 7.68, 0.13, 1),
    "xpra1": ("biasp", "biasp", "spra1", 5.12, 0.13, 2),
    "xpra1s": ("spra1", "alpha1", "vdd", 15.36, 0.13, 2),
    "xpra2": ("biasp", "biasp", "spra2", 10.24, 0.13, 4),
    "xpra2s": ("spra2", "alpha2", "vdd", 30.72, 0.13, 4),

    "xdn": ("out", "gn", "vss", 129.45, 0.13, 30),
    "xdna0": ("out", "gn", "sdna0", 9.6, 0.13, 2),
    "xdna0s": ("sdna0", "alpha0", "vss", 28.8, 0.13, 6),
    "xdna1": ("out", "gn", "sdna1", 19.2, 0.13, 4),
    "xdna1s": ("sdna1", "alpha1", "vss", 57.6, 0.13, 12),
    "xdna2": ("out", "gn", "sdna2", 38.4, 0.13, 8),
    "xdna2s": ("sdna2", "alpha2", "vss", 115.2, 0.13, 24),

    "xdp": ("out", "gp", "vdd", 212.1, 0.13, 38),
    "xdpa0": ("out", "gp", "sdpa0", 19.2, 0.13, 4),
    "xdpa0s": ("sdpa0", "alpha0", "vdd", 57.6, 0.13, 12),
    "xdpa1": ("out", "gp", "sdpa1", 38.4, 0.13, 8),
    "xdpa1s": ("sdpa1", "alpha1", "vdd", 115.2, 0.13, 24),
    "xdpa2": ("out", "gp", "sdpa2", 76.8, 0.13, 16),
    "xdpa2s": ("sdpa2", "alpha2", "vdd", 230.4, 0.13, 48),

    "xln": ("out", "gate", "vss", 97.5, 0.13, 15),
    "xlp": ("out", "lgate", "vdd", 195.0, 0.13, 30),
}

# resistors: first and second pin, width, length, bends
RESISTORS = {}

# gate bias resistors, standing above row 4 left of the load MIM: left and right contact nets
# with the row of each one's track, width, length, bends, and their x
GATE_RESISTORS = {
    "xpres": (("gp", 3), ("biasp", 3), 0.5, 18.0, 1, -58.0),
    "xnres": (("gn", 2), ("biasn", 2), 0.5, 27.2, 1, -66.0),
    "xlres": (("lgate", 3), ("vbp", 1), 0.5, 37.2, 1, -74.0),
}

# driver MIM capacitors: top plate, bottom plate, side
CAPACITORS = {
    "xncap": ("gn", "in", 46.5),
    "xpcap": ("gp", "in", 54.9),
}

# load: coupling MIM with its top plate on out, the series resistor to the PMOS gate, and the
# NMOS gate resistor xrg, all drawn beside the load devices at the drivers' end
LOAD_CAP = 38.0
LOAD_SERIES = (5.0, 1.0)
LOAD_GATE = (1.34, 0.9)

# rows from the bottom, NMOS rows on a vss tap and PMOS rows on a vdd tap
# Each driver ends its row, next to its coupling capacitor, and the load devices sit beside the
# drivers, so out stays within the last 60 um of rows 3 and 4.
ROWS = [
    ("n", ["xbn0", "xbn1", "xbn2", "xpbase", "xpbases", "xpb0", "xpb0s", "xpb1", "xpb1s", "xpb2",
           "xpb2s"]),
    ("p", ["xbp0", "xbp1", "xbp2", "xnbase", "xnb0", "xnb0s", "xnb1", "xnb1s", "xnb2", "xnb2s"]),
    ("n", ["xnra0s", "xnra1s", "xnra2s", "xnra0", "xnra1", "xnra2", "xnrep", "xdna0s", "xdna1s",
           "xdna2s", "xln", "xdna0", "xdna1", "xdna2", "xdn"]),
    ("p", ["xpra0s", "xpra1s", "xpra2s", "xpra0", "xpra1", "xpra2", "xprep", "xdpa0s", "xdpa1s",
           "xdpa2s", "xdpa0", "xdpa1", "xdpa2", "xlp", "xdp"]),
]

GATES = ["gn", "gp", "lgate", "gate", "out"]
PORTS = ["in", "out", "alpha2", "alpha1", "alpha0", "beta2", "beta1", "beta0", "vbn", "vbp", "vdd", "vss"]

# row geometry, in um from the bottom of a row
SOURCE_STRAP = 1.3
DRAIN_STRAP = 2.1
ACTIVE_Y = 2.8
TRACK_Y = 1.0
TRACK_PITCH = 0.6
STUB_PITCH = 0.6
SLOT_GAP = 1.0
DEVICE_X = 0.5
VSS_STRAP = (-2.6, -1.8)
VDD_STRAP = (-1.4, -0.6)
TRUNK_X = -3.6
TRUNK_PITCH = 0.8
RAIL_LEFT = -2.8

top = layout.create_cell("sawlm_pdbuf")

# device rows
# Every device has its source stripes on a metal2 strap (or run down into the rail), its
# drain stripes on a second strap and its gate fingers on a poly bar above. Each terminal
# rises on its own metal3 stub to a metal4 track of its net that runs along the row.
tracks = {}
row_spans = []
row_y = 0.0
row_right = 0.0
for kind, names in ROWS:
    rail = "vss" if kind == "n" else "vdd"
    devices = {name: mos("nmos" if kind == "n" else "pmos", *DEVICES[name][3:]) for name in names}
    nets = []
    for name in names:
        for net in DEVICES[name][:3]:
            if net != rail and net not in nets:
                nets.append(net)

    # Gate and output tracks get an empty slot on each side, against their coupling to the
    # neighbouring tracks.
    slots = []
    for net in nets:
        if net in GATES:
            slots += [None] if slots and slots[-1] is not None else []
            slots += [net, None]
        else:
            slots.append(net)
    tallest = max(device.finger for device in devices.values())
    row_height = max(ACTIVE_Y + tallest + 1.2, TRACK_Y + TRACK_PITCH * len(slots) + 0.6)
    track_y = {net: row_y + TRACK_Y + TRACK_PITCH * i for i, net in enumerate(slots) if net}
    stubs = {net: [] for net in nets}

    x = DEVICE_X
    for name in names:
        drain, gate, source = DEVICES[name][:3]
        device = devices[name]
        active_y = row_y + ACTIVE_Y
        place(top, device.cell, x, active_y)
        gate_x = x + 0.59
        drain_x = gate_x + STUB_PITCH
        source_x = drain_x + STUB_PITCH
        right = max(x + 0.3 + device.pitch * device.fingers, source_x + 0.3)

        # gate bar
        bar_y = gate_bar(top, device, x, active_y + device.finger)
        stack(top, gate_x, bar_y, 1, 3)
        stubs[gate].append((gate_x, bar_y))

        # source and drain straps
        for terminal, net, strap_y, stub_x in (("source", source, SOURCE_STRAP, source_x),
                                               ("drain", drain, DRAIN_STRAP, drain_x)):
            ks = range(0 if terminal == "source" else 1, device.fingers + 1, 2)
            if net == rail:
                extend_stripes(top, device, x, ks, row_y + 0.4, active_y)
                continue
            extend_stripes(top, device, x, ks, row_y + strap_y - 0.2, active_y)
            tap_stripes(top, device, x, ks, row_y + strap_y - 0.2, row_y + strap_y + 0.2)
            xs = [stripe(device, x, k) for k in ks] + [stub_x]
            rect(top, "metal2", min(xs) - 0.15, row_y + strap_y - 0.2, max(xs) + 0.15, row_y + strap_y + 0.2)
            stack(top, stub_x, row_y + strap_y, 2, 3)
            stubs[net].append((stub_x, row_y + strap_y))
        x = right + SLOT_GAP

    # stubs and tracks
    for net, points in stubs.items():
        y = track_y[net]
        for stub_x, stub_y in points:
            rect(top, "metal3", stub_x - 0.15, min(stub_y, y) - 0.15, stub_x + 0.15, max(stub_y, y + 0.2) + 0.15)
            rect(top, "via3", stub_x - 0.095, y - 0.095, stub_x + 0.095, y + 0.095)
        tracks.setdefault(net, []).append((y, min(p[0] for p in points), max(p[0] for p in points)))

    # tap rail, its well and its supply strap
    tap_rail(top, "ptap" if kind == "n" else "ntap", RAIL_LEFT, x, row_y)
    if kind == "p":
        rect(top, "nwell", RAIL_LEFT - 0.35, row_y - 0.15, x + 0.35, row_y + row_height - 0.55)
    strap = VSS_STRAP if kind == "n" else VDD_STRAP
    vias(top, "via2", strap[0], row_y + 0.1, strap[1], row_y + 0.7)

    row_right = max(row_right, x)
    row_spans.append((row_y, row_y + row_height))
    row_y += row_height

# resistors above the rows
def contacts(cell, transform):
    pads = pya.Region(cell.begin_shapes_rec(layer["metal1"])).merged().each()
    return sorted((transform * pad.to_dtype(layout.dbu)).bbox() for pad in pads)


def riser(net, x, y, track_y):
    """Metal3 from a contact up to a metal4 track of its own."""
    stack(top, x, y, 1, 3)
    rect(top, "metal3", x - 0.15, y - 0.15, x + 0.15, track_y + 0.15)
    rect(top, "via3", x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
    tracks.setdefault(net, []).append((track_y, x, x))


# long ones lie along x with their first contact on the left, one band each
band_y = row_y + 1.5
short = []
for name, (first, second, width, length, bends) in RESISTORS.items():
    if length < 5:
        short.append(name)
        continue
    cell = resistor(width, length, bends)
    span = cell.dbbox().width()
    transform = pya.DTrans(3, False, pya.DVector(1.0, band_y + span))
    place(top, cell, 1.0, band_y + span, 3)
    pads = contacts(cell, transform)
    band_top = band_y + span + 1.0
    if bends:
        for net, pad in zip((second, first), pads):
            stack(top, pad.center().x, pad.center().y, 1, 4)
            tracks.setdefault(net, []).append((pad.center().y, pad.center().x, pad.center().x))
    else:
        stack(top, pads[0].center().x, pads[0].bottom + 0.3, 1, 4)
        tracks.setdefault(first, []).append((pads[0].bottom + 0.3, pads[0].center().x, pads[0].center().x))
        riser(second, pads[1].center().x, pads[1].bottom + 0.3, band_top)
    band_y = band_top + 1.0

# short ones stand side by side, each contact rising to a track of its own above them
x = 1.0
track_y = band_y + 3.0
for name in short:
    first, second, width, length, bends = RESISTORS[name]
    cell = resistor(width, length, bends)
    place(top, cell, x, band_y + 0.7)
    pads = contacts(cell, pya.DTrans(pya.DVector(x, band_y + 0.7)))
    for net, pad, offset in ((first, pads[0], 0.2), (second, pads[-1], 0.8)):
        riser(net, pad.left + offset, pad.center().y, track_y)
        track_y += TRACK_PITCH
    x += width + 2.0
band_y = track_y + 0.5

# supply straps, with the resistors' supply tracks landing on them
top_y = band_y
for net, strap in (("vss", VSS_STRAP), ("vdd", VDD_STRAP)):
    rect(top, "metal3", strap[0], 0.0, strap[1], top_y)
    label(top, net, "metal3", strap[0], top_y - 1.5, strap[1], top_y - 0.5)
    for y, x1, x2 in tracks.pop(net, []):
        rect(top, "metal4", strap[0], y - 0.15, x2 + 0.15, y + 0.15)
        vias(top, "via3", strap[0], y - 0.15, strap[1], y + 0.15, margin=0.055)


# MIM PCell, checked like the MOS ones
def mim(size):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % size, "l": "%gu" % size})
    if abs(pya.Region(cell.begin_shapes_rec(layer["mim"])).area() * layout.dbu ** 2 - size * size) > 0.01:
        raise RuntimeError("cmim %g is broken" % size)
    return cell


def row_track(net, row):
    bottom, top = row_spans[row]
    return [place for place in tracks[net] if bottom <= place[0] <= top][0]


def plate_jog(net, track, jog_x, plate_x, island_y):
    """Topmetal1 from a top plate to a metal5 jog, which lands on the net's metal4 track in a row."""
    y_track = track[0]
    rect(top, "topmetal1", jog_x - 1.0, island_y - 1.0, plate_x, island_y + 1.0)
    rect(top, "topvia1", jog_x - 0.21, island_y - 0.21, jog_x + 0.21, island_y + 0.21)
    rect(top, "metal5", jog_x - 0.8, island_y - 0.8, jog_x + 0.8, island_y + 0.8)
    rect(top, "metal5", jog_x - 0.3, min(island_y, y_track) - 0.3, jog_x + 0.3, max(island_y, y_track) + 0.3)
    rect(top, "via4", jog_x - 0.095, y_track - 0.095, jog_x + 0.095, y_track + 0.095)
    tracks[net] = [(y, min(x1, jog_x), max(x2, jog_x)) if (y, x1, x2) == track else (y, x1, x2)
                   for y, x1, x2 in tracks[net]]


# driver MIMs at the right end of their rows, beside the driver gates
# The NMOS one hangs down from the top of the NMOS driver row and the PMOS one rises from the
# bottom of the PMOS row, so each top plate meets its gate track a few um from the last finger.
# A metal5 strip in the gap between them joins the bottom plates for in.
cap_x = row_right + 6.0
gap_y = row_spans[2][1]
jog_x = {"gp": row_right + 1.0, "gn": row_right + 3.0}
for name, (plate, bottom, size) in CAPACITORS.items():
    cap_y = gap_y - 1.2 - size if name == "xncap" else gap_y + 1.2
    place(top, mim(size), cap_x, cap_y)
    track = row_track(plate, 2 if name == "xncap" else 3)
    island_y = min(max(track[0], cap_y + 2.0), cap_y + size - 2.0)
    plate_jog(plate, track, jog_x[plate], cap_x + 2.0, island_y)
rect(top, "metal5", cap_x, gap_y - 0.6, cap_x + min(size for _, _, size in CAPACITORS.values()), gap_y + 0.6)
label(top, "in", "metal5", cap_x + 1.0, gap_y - 0.6, cap_x + 20.0, gap_y + 0.6)

def drop_to_track(net, row, point):
    """A resistor contact dropped on metal5 to its net's track in a row; the track reaches it."""
    track = row_track(net, row)
    stack(top, point.x, point.y, 1, 5)
    rect(top, "metal5", point.x - 0.3, track[0] - 0.3, point.x + 0.3, point.y + 0.3)
    rect(top, "via4", point.x - 0.095, track[0] - 0.095, point.x + 0.095, track[0] + 0.095)
    tracks[net] = [(y, min(x1, point.x), max(x2, point.x)) if (y, x1, x2) == track else (y, x1, x2)
                   for y, x1, x2 in tracks[net]]


# load MIM above the load PMOS, its series resistor standing between the row and the MIM
# The resistor's lower contact drops on a metal5 jog to the lgate track, and its upper contact
# rises into the MIM's bottom plate. The top plate reaches out's track on the left.
width, length = LOAD_SERIES
series = resistor(width, length, 0)
series_x = row_right - LOAD_CAP - 4.0
series_y = row_spans[3][1] + 1.5
place(top, series, series_x, series_y)
pads = contacts(series, pya.DTrans(pya.DVector(series_x, series_y)))
lower, upper = pads[0].center(), pads[-1].center()
drop_to_track("lgate", 3, lower)
load_y = upper.y + 1.5
stack(top, upper.x, upper.y, 1, 5)
rect(top, "metal5", upper.x - 0.3, upper.y - 0.3, upper.x + 0.3, load_y + 1.0)
load_x = series_x - 1.0
place(top, mim(LOAD_CAP), load_x, load_y)
out_jog = load_x - 2.5
plate_jog("out", row_track("out", 3), out_jog, load_x + 2.0, load_y + 2.0)

# xrg left of the out jog: its lower contact drops on metal5 across row 4 to the gate track in
# row 3, and its upper contact joins the out jog
width, length = LOAD_GATE
gate_resistor = resistor(width, length, 0)
gate_x = out_jog - 5.0
place(top, gate_resistor, gate_x, series_y)
pads = contacts(gate_resistor, pya.DTrans(pya.DVector(gate_x, series_y)))
lower, upper = pads[0].center(), pads[-1].center()
drop_to_track("gate", 2, lower)
stack(top, upper.x, upper.y, 1, 5)
rect(top, "metal5", upper.x - 0.3, upper.y - 0.3, out_jog + 0.3, upper.y + 0.3)

# gate bias resistors
# Each contact drops on a metal5 jog to its net's track in a lower row, so the gate nets stay
# within the drivers' end of their rows instead of running to a trunk on the far side.
def extend(net, track, x):
    tracks[net] = [(y, min(x1, x), max(x2, x)) if (y, x1, x2) == track else (y, x1, x2)
                   for y, x1, x2 in tracks[net]]


for name, (left, right, width, length, bends, offset) in GATE_RESISTORS.items():
    cell = resistor(width, length, bends)
    x = row_right + offset
    y = row_spans[3][1] + 1.5 - cell.dbbox().bottom
    place(top, cell, x, y)
    pads = sorted(contacts(cell, pya.DTrans(pya.DVector(x, y))), key=lambda pad: pad.left)
    for (net, row), pad in zip((left, right), (pads[0], pads[-1])):
        centre = pad.center()
        track = row_track(net, row)
        stack(top, centre.x, centre.y, 1, 5)
        rect(top, "metal5", centre.x - 0.3, track[0] - 0.3, centre.x + 0.3, centre.y + 0.3)
        rect(top, "via4", centre.x - 0.095, track[0] - 0.095, centre.x + 0.095, track[0] + 0.095)
        extend(net, track, centre.x)

# out joins its two rows on a short metal5 trunk over the last PMOS driver fingers, where the
# port is labelled
out_x = row_right - 2.0
places = tracks.pop("out")
for y, x1, x2 in places:
    rect(top, "metal4", x1 - 0.15, y - 0.15, max(x2, out_x) + 0.15, y + 0.15)
    rect(top, "via4", out_x - 0.095, y - 0.095, out_x + 0.095, y + 0.095)
ys = [y for y, _, _ in places]
rect(top, "metal5", out_x - 0.2, min(ys) - 0.3, out_x + 0.2, max(ys) + 0.3)
label(top, "out", "metal5", out_x - 0.2, min(ys) - 0.3, out_x + 0.2, min(ys) + 0.3)

# metal4 tracks, with a metal5 trunk left of the rows for every net that leaves its row
trunk = 0
for net in sorted(tracks):
    places = tracks[net]
    if len(places) == 1 and net not in PORTS:
        y, x1, x2 = places[0]
        rect(top, "metal4", x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)
        continue
    x = TRUNK_X - TRUNK_PITCH * trunk
    trunk += 1
    ys = [y for y, _, _ in places]
    for y, x1, x2 in places:
        rect(top, "metal4", x - 0.15, y - 0.15, x2 + 0.15, y + 0.15)
        rect(top, "via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, "metal5", x - 0.2, min(ys) - 0.3, x + 0.2, max(ys) + 0.3)
    if net in PORTS:
        label(top, net, "metal5", x - 0.2, min(ys) - 0.3, x + 0.2, min(ys) + 0.3)

write(top, OUTPUT)
