# SG13G2 layer table and drawing helpers shared by the block scripts, one layout per KLayout run
import collections
import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "mim": (36, 0),
    "polyres": (128, 0), "metal3.pin": (30, 2), "metal4.pin": (50, 2), "metal5.pin": (67, 2),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

Device = collections.namedtuple("Device", "cell finger pitch length fingers")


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


def stack(cell, x, y, lowest, highest):
    """Via stack from metal LOWEST up to metal HIGHEST at (x, y), with pads of legal area."""
    for level in range(lowest, highest):
        rect(cell, "via%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if level > lowest:
            rect(cell, "metal%d" % level, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def contact_row(cell, x1, x2, y):
    """0.16 um contacts on a 0.4 um pitch from x1 to x2, their bottom edges at y."""
    x = x1
    while x + 0.16 <= x2 + 1e-6:
        rect(cell, "cont", x, y, x + 0.16, y + 0.16)
        x += 0.4


def label(cell, name, metal, x1, y1, x2, y2):
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    centre = pya.DVector((x1 + x2) / 2, (y1 + y2) / 2)
    cell.shapes(layer[metal + ".pin"]).insert(pya.DText(name, pya.DTrans(centre)))


def place(cell, child, x, y, rotation=0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, False, pya.DVector(x, y))))


def write(top, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print("wrote %s, %.1f x %.1f um" % (path, top.dbbox().width(), top.dbbox().height()))


# kit MOS PCells
# The PCells draw broken devices without an error for some widths, so we check each
# device's active area, stripes, contacts and fingers before anything is strapped to it.
# The finger width is snapped to the 5 nm grid, hence the tolerance on the height.
def mos(kind, width, length, fingers):
    cell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length, "ng": str(fingers)})
    pitch = length + 0.38
    activ = pya.Region(cell.begin_shapes_rec(layer["activ"])).merged()
    stripes = pya.Region(cell.begin_shapes_rec(layer["metal1"])).merged()
    contacts = pya.Region(cell.begin_shapes_rec(layer["cont"]))
    gates = pya.Region(cell.begin_shapes_rec(layer["poly"])).merged()
    box = activ.bbox().to_dtype(layout.dbu)
    problems = []
    if abs(box.width() - (0.3 + pitch * fingers)) > 1e-3 or abs(box.height() - width / fingers) > 0.005:
        problems.append("active area %s" % box)
    if stripes.count() != fingers + 1:
        problems.append("%d source and drain stripes" % stripes.count())
    if any(contacts.interacting(pya.Region(stripe)).is_empty() for stripe in stripes.each()):
        problems.append("a stripe without contacts")
    if gates.count() != fingers:
        problems.append("%d gate fingers" % gates.count())
    if problems:
        raise RuntimeError("%s w=%g ng=%d is broken: %s" % (kind, width, fingers, ", ".join(problems)))
    return Device(cell, box.height(), pitch, length, fingers)


# A bent rppd takes the length of one stripe, while extraction counts the whole path through
# each bend as well, so we draw the stripes that much shorter. An odd number of bends keeps both
# contacts at one end; the PCell draws an even one broken.
BEND_SPACE = 1.0


def resistor(width, length, bends):
    stripe = round((length - bends * (2 * width + BEND_SPACE)) / (bends + 1), 3)
    if abs(stripe * 200 - round(stripe * 200)) > 1e-6:
        raise RuntimeError("rppd w=%g l=%g b=%d has stripes of %g um, off the 5 nm grid" % (width, length, bends, stripe))
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % width, "l": "%gu" % stripe,
                                                   "b": str(bends), "ps": "%gu" % BEND_SPACE})
    body = pya.Region(cell.begin_shapes_rec(layer["polyres"])).merged()
    if body.count() != 1 or abs(body.area() * layout.dbu ** 2 / (width * length) - 1) > 0.01:
        raise RuntimeError("rppd w=%g l=%g b=%d is broken" % (width, length, bends))
    return cell


# helpers on a device placed with its active area's lower left corner at x0
def stripe(device, x0, k):
    return x0 + 0.15 + device.pitch * k


def extend_stripes(cell, device, x0, ks, y1, y2):
    """Metal1 runs of 0.16 um on the chosen source and drain stripes."""
    for k in ks:
        x = stripe(device, x0, k)
        rect(cell, "metal1", x - 0.08, y1, x + 0.08, y2)


def tap_stripes(cell, device, x0, ks, y1, y2):
    """Metal1 pads and via1 columns on the chosen stripes, under a metal2 strap."""
    for k in ks:
        x = stripe(device, x0, k)
        rect(cell, "metal1", x - 0.105, y1, x + 0.105, y2)
        vias(cell, "via1", x - 0.095, y1, x + 0.095, y2, margin=0.1)


def gate_bar(cell, device, x0, edge, above=True):
    """Poly bar joining the fingers beyond the active edge, contacted to a metal1 bar."""
    left = x0 + 0.34
    right = max(left + device.pitch * (device.fingers - 1) + device.length, x0 + 0.94)
    sign = 1 if above else -1
    near, far = edge + sign * 0.10, edge + sign * 0.48
    rect(cell, "poly", left, min(near, far), right, max(near, far))
    contact_y = edge + sign * 0.33
    contact_row(cell, left + 0.07, right - 0.07, contact_y - 0.08)
    rect(cell, "metal1", left, contact_y - 0.13, right, contact_y + 0.13)
    return contact_y


def tap_rail(cell, kind, x1, x2, y, metal_right=None):
    """Substrate or well tap on a 0.4 um active stripe from x1 to x2, with a metal1 and metal2 rail."""
    rect(cell, "activ", x1, y + 0.2, x2, y + 0.6)
    if kind == "ptap":
        rect(cell, "psd", x1 - 0.15, y + 0.05, x2 + 0.15, y + 0.75)
    contact_row(cell, x1 + 0.12, x2 - 0.12, y + 0.32)
    for metal in ("metal1", "metal2"):
        rect(cell, metal, x1, y + 0.1, x2 if metal_right is None else metal_right, y + 0.7)
    vias(cell, "via1", x1, y + 0.1, x2, y + 0.7)
