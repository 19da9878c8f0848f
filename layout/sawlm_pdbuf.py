# sawlm_pdbuf layout: pre-distorting gm/gm buffer in four device rows, its resistors and two coupling MIMs
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (extend_stripes, gate_bar, label, layer, layout, mos, place, rect, stack,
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

    "xtripn": ("trip", "trip", "vss", 6.0, 0.13, 2),
    "xtripp": ("trip", "trip", "vdd", 12.0, 0.13, 4),
    "xcopyn": ("pm", "trip", "vss", 2.5, 0.13, 1),
    "xcopyp": ("ref", "trip", "vdd", 5.0, 0.13, 2),
    "xmpd": ("pm", "pm", "vdd", 60.0, 1.0, 12),
    "xmref": ("ref", "ref", "vss", 24.0, 1.0, 12),

    "xnbase": ("biasn", "pm", "vdd", 20.2, 1.0, 4),
    "xnb0": ("biasn", "pm", "snb0", 8.0, 1.0, 1),
    "xnb0s": ("snb0", "beta0_n", "vdd", 7.2, 0.13, 1),
    "xnb1": ("biasn", "pm", "snb1", 16.0, 1.0, 2),
    "xnb1s": ("snb1", "beta1_n", "vdd", 14.4, 0.13, 2),
    "xnb2": ("biasn", "pm", "snb2", 32.0, 1.0, 4),
    "xnb2s": ("snb2", "beta2_n", "vdd", 28.8, 0.13, 4),

    "xnrep": ("biasn", "biasn", "vss", 17.26, 0.13, 4),
    "xnra0": ("biasn", "biasn", "snra0", 1.28, 0.13, 1),
    "xnra0s": ("snra0", "alpha0", "vss", 3.84, 0.13, 1),
    "xnra1": ("biasn", "biasn", "snra1", 2.56, 0.13, 2),
    "xnra1s": ("snra1", "alpha1", "vss", 7.68, 0.13, 2),
    "xnra2": ("biasn", "biasn", "snra2", 5.12, 0.13, 4),
    "xnra2s": ("snra2", "alpha2", "vss", 15.36, 0.13, 4),

    "xpbase": ("biasp", "ref", "vss", 7.39, 1.0, 4),
    "xpb0": ("biasp", "ref", "spb0", 2.93, 1.0, 1),
    "xpb0s": ("spb0", "beta0", "vss", 2.93, 0.13, 1),
    "xpb1": ("biasp", "ref", "spb1", 5.86, 1.0, 2),
    "xpb1s": ("spb1", "beta1", "vss", 5.86, 0.13, 2),
    "xpb2": ("biasp", "ref", "spb2", 11.72, 1.0, 4),
    "xpb2s": ("spb2", "beta2", "vss", 11.72, 0.13, 4),

    "xprep": ("biasp", "biasp", "vdd", 28.28, 0.13, 5),
    "xpra0": ("biasp", "biasp", "spra0", 2.56, 0.13, 1),
    "xpra0s": ("spra0", "alpha0", "vdd", 7.68, 0.13, 1),
    "xpra1": ("biasp", "biasp", "spra1", 5.12, 0.13, 2),
    "xpra1s": ("spra1", "alpha1", "vdd", 15.36, 0.13, 2),
    "xpra2": ("biasp", "biasp", "spra2", 10.24, 0.13, 4),
    "xpra2s": ("spra2", "alpha2", "vdd", 30.72, 0.13, 4),

    "xdn": ("out", "gn", "vss", 86.3, 0.13, 20),
    "xdna0": ("out", "gn", "sdna0", 6.4, 0.13, 1),
    "xdna0s": ("sdna0", "alpha0", "vss", 19.2, 0.13, 4),
    "xdna1": ("out", "gn", "sdna1", 12.8, 0.13, 2),
    "xdna1s": ("sdna1", "alpha1", "vss", 38.4, 0.13, 8),
    "xdna2": ("out", "gn", "sdna2", 25.6, 0.13, 4),
    "xdna2s": ("sdna2", "alpha2", "vss", 76.8, 0.13, 16),

    "xdp": ("out", "gp", "vdd", 141.4, 0.13, 25),
    "xdpa0": ("out", "gp", "sdpa0", 12.8, 0.13, 2),
    "xdpa0s": ("sdpa0", "alpha0", "vdd", 38.4, 0.13, 8),
    "xdpa1": ("out", "gp", "sdpa1", 25.6, 0.13, 4),
    "xdpa1s": ("sdpa1", "alpha1", "vdd", 76.8, 0.13, 16),
    "xdpa2": ("out", "gp", "sdpa2", 51.2, 0.13, 8),
    "xdpa2s": ("sdpa2", "alpha2", "vdd", 153.6, 0.13, 32),

    "xln": ("out", "gate", "vss", 65.0, 0.13, 10),
    "xlp": ("out", "gate", "vdd", 130.0, 0.13, 20),
}

# resistors: first and second pin, width, length, bends
RESISTORS = {
    "xrg": ("out", "gate", 1.07, 0.5, 0),
    "xmixn": ("pm", "vss", 3.0, 38.4, 0),
    "xmixp": ("vdd", "ref", 3.0, 38.4, 0),
    "xpres": ("biasp", "gp", 0.5, 54.0, 1),
    "xnres": ("biasn", "gn", 0.5, 81.5, 3),
}
BEND_SPACE = 1.0

# MIM capacitors: top plate, bottom plate, side
CAPACITORS = {
    "xncap": ("gn", "in", 38.0),
    "xpcap": ("gp", "in", 44.8),
}

# rows from the bottom, NMOS rows on a vss tap and PMOS rows on a vdd tap
# Each driver sits beside its replica, and each mirror's legs beside their reference.
ROWS = [
    ("n", ["xbn0", "xbn1", "xbn2", "xtripn", "xcopyn", "xmref", "xpb0", "xpb1", "xpb2", "xpbase",
           "xpb0s", "xpb1s", "xpb2s"]),
    ("p", ["xbp0", "xbp1", "xbp2", "xtripp", "xcopyp", "xmpd", "xnb0", "xnb1", "xnb2", "xnbase",
           "xnb0s", "xnb1s", "xnb2s"]),
    ("n", ["xln", "xnra0s", "xnra1s", "xnra2s", "xnra0", "xnra1", "xnra2", "xnrep", "xdn",
           "xdna0", "xdna1", "xdna2", "xdna0s", "xdna1s", "xdna2s"]),
    ("p", ["xlp", "xpra0s", "xpra1s", "xpra2s", "xpra0", "xpra1", "xpra2", "xprep", "xdp",
           "xdpa0", "xdpa1", "xdpa2", "xdpa0s", "xdpa1s", "xdpa2s"]),
]

PORTS = ["in", "out", "alpha2", "alpha1", "alpha0", "beta2", "beta1", "beta0", "vdd", "vss"]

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
    tallest = max(device.finger for device in devices.values())
    row_height = max(ACTIVE_Y + tallest + 1.2, TRACK_Y + TRACK_PITCH * len(nets) + 0.6)
    track_y = {net: row_y + TRACK_Y + TRACK_PITCH * i for i, net in enumerate(nets)}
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
    row_y += row_height

# resistors above the rows
# A bent rppd takes the length of one stripe, while extraction counts the whole path
# through each bend as well, so we draw the stripes that shorter. An odd number of bends
# keeps both contacts at one end.
def resistor(width, length, bends):
    stripe = round((length - bends * (2 * width + BEND_SPACE)) / (bends + 1), 3)
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % width, "l": "%gu" % stripe,
                                                   "b": str(bends), "ps": "%gu" % BEND_SPACE})
    body = pya.Region(cell.begin_shapes_rec(layer["polyres"])).merged()
    if body.count() != 1 or abs(body.area() * layout.dbu ** 2 / (width * length) - 1) > 0.01:
        raise RuntimeError("rppd w=%g l=%g b=%d is broken" % (width, length, bends))
    return cell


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
    for y, x1, x2 in tracks.pop(net):
        rect(top, "metal4", strap[0], y - 0.15, x2 + 0.15, y + 0.15)
        vias(top, "via3", strap[0], y - 0.15, strap[1], y + 0.15, margin=0.055)

# MIM capacitors right of the driver rows, bottom plates joined for in
# Each top plate leaves on topmetal1 to a metal5 island and a metal5 jog down to its gate track.
cap_x = row_right + 6.0
cap_y = 0.6
jog_x = {"gp": row_right + 1.0, "gn": row_right + 3.0}
for name, (plate, bottom, size) in CAPACITORS.items():
    cell = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % size, "l": "%gu" % size})
    if abs(pya.Region(cell.begin_shapes_rec(layer["mim"])).area() * layout.dbu ** 2 - size * size) > 0.01:
        raise RuntimeError("cmim %g is broken" % size)
    place(top, cell, cap_x, cap_y)
    y_track = [y for y, _, _ in tracks[plate]][0]
    island_y = min(max(y_track, cap_y + 2.0), cap_y + size - 2.0)
    x = jog_x[plate]
    rect(top, "topmetal1", x - 1.0, island_y - 1.0, cap_x + 2.0, island_y + 1.0)
    rect(top, "topvia1", x - 0.21, island_y - 0.21, x + 0.21, island_y + 0.21)
    rect(top, "metal5", x - 0.8, island_y - 0.8, x + 0.8, island_y + 0.8)
    rect(top, "metal5", x - 0.3, min(island_y, y_track) - 0.3, x + 0.3, max(island_y, y_track) + 0.3)
    rect(top, "via4", x - 0.095, y_track - 0.095, x + 0.095, y_track + 0.095)
    tracks[plate] = [(y, x1, max(x2, x)) if y == y_track else (y, x1, x2) for y, x1, x2 in tracks[plate]]
    if name == "xncap":
        rect(top, "metal5", cap_x, cap_y + size + 0.6, cap_x + size, cap_y + size + 1.8)
        label(top, "in", "metal5", cap_x + 1.0, cap_y + size + 0.6, cap_x + size - 1.0, cap_y + size + 1.8)
    cap_y += size + 2.4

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
