# Tildo kit device shapes
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "urpm": (79, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "met1_label": (68, 5), "met2_label": (69, 5),
    "met3_label": (70, 5), "met4_label": (71, 5), "met4_pin": (71, 16),
}

# Source and drain strip width (um)
SD = 0.29


def um(value):
    return int(round(value * 1000))


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def label(cell, name, text, x, y):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(db.Text(text, db.Trans(um(x), um(y))))


def centred(start, stop, size, space):
    """Positions of cuts of one size spread over start..stop, centred."""
    count = max(1, int((stop - start + space) / (size + space) + 1e-6))
    first = (start + stop - count * size - (count - 1) * space) / 2
    return [first + index * (size + space) for index in range(count)]


def via_array(cell, name, x1, y1, x2, y2, size, space):
    """Cuts spread over a box, returning their count."""
    columns = centred(x1, x2, size, space)
    lines = centred(y1, y2, size, space)
    for x in columns:
        for y in lines:
            rect(cell, name, x, y, x + size, y + size)
    return len(columns) * len(lines)


class Device:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.pins = []

    def pin(self, net, x, y, direction, width, metal="met1"):
        self.pins.append((net, x, y, direction, width, metal))

    def box(self):
        box = self.cell.bbox()
        return box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3


def mos(layout, name, kind, w, l, fingers, drain, gate, source, lvt=False):
    """Fingers of width w side by side, sources down, drains and gate up, under lvtn if lvt, n or p."""
    device = Device(layout, name)
    cell = device.cell
    total = (fingers + 1) * SD + fingers * l
    rect(cell, "diff", 0, 0, total, w)
    rect(cell, "psdm" if kind == "p" else "nsdm", -0.125, -0.125, total + 0.125, w + 0.125)
    if lvt:
        rect(cell, "lvtn", -0.18, -0.18, total + 0.18, w + 0.18)

    # draw the gates and their common bar above the diffusion
    bar = (w + 0.155, w + 0.485)
    for index in range(fingers):
        x = SD + index * (SD + l)
        rect(cell, "poly", x, -0.13, x + l, bar[1])
    rect(cell, "poly", 0, bar[0], total - SD, bar[1])

    # contact the bar once, above the first source strip
    centre = SD / 2
    rect(cell, "licon", centre - 0.085, w + 0.235, centre + 0.085, w + 0.405)
    rect(cell, "npc", centre - 0.185, w + 0.135, centre + 0.185, w + 0.505)
    rect(cell, "li", centre - 0.165, w + 0.215, centre + 0.165, w + 0.425)
    rect(cell, "mcon", centre - 0.085, w + 0.235, centre + 0.085, w + 0.405)
    device.pin(gate, centre, w + 0.205, "up", 0.29)

    # contact every source and drain strip up to metal 1
    for index in range(fingers + 1):
        centre = SD / 2 + index * (SD + l)
        licons = centred(0.06, w - 0.06, 0.17, 0.17)
        for y in licons:
            rect(cell, "licon", centre - 0.085, y, centre + 0.085, y + 0.17)
        # Stop the strip short of the gate contact on a device under 0.6 um wide.
        li = (licons[0] - 0.08, min(licons[-1] + 0.25, w + 0.045))
        rect(cell, "li", centre - 0.085, li[0], centre + 0.085, li[1])
        mcons = centred(li[0], li[1], 0.17, 0.19)
        for y in mcons:
            rect(cell, "mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
        low, high = mcons[0] - 0.03, mcons[-1] + 0.2
        rect(cell, "met1", centre - 0.145, low, centre + 0.145, high)
        if index % 2:
            device.pin(drain, centre, high, "up", 0.29)
        else:
            device.pin(source, centre, low, "down", 0.29)
    return device


def resistors(layout, name, w, l, units, xhigh=False, gap=0.6):
    """Poly resistors side by side, each unit given as (top net, bottom net)."""
    device = Device(layout, name)
    cell = device.cell
    head = 2.08
    for index, (upper, lower) in enumerate(units):
        x = index * (w + gap)
        rect(cell, "poly", x, -head, x + w, l + head)
        rect(cell, "polyres", x, 0, x + w, l)

        # contact each head through slotted licons that end at the body
        for low, high, slot in ((-head, 0.08, -2.0), (l - 0.08, l + head, l)):
            for sx in centred(x + 0.08, x + w - 0.08, 0.19, 0.52):
                rect(cell, "licon", sx, slot, sx + 0.19, slot + 2.0)
            rect(cell, "li", x, low, x + w, high)
            for cx in centred(x + 0.08, x + w - 0.08, 0.17, 0.19):
                for cy in centred(low + 0.095, high - 0.095, 0.17, 0.19):
                    rect(cell, "mcon", cx, cy, cx + 0.17, cy + 0.17)
        rect(cell, "met1", x + 0.05, -2.05, x + w - 0.05, 0.055)
        rect(cell, "met1", x + 0.05, l - 0.055, x + w - 0.05, l + 2.05)
        stub = max(w - 0.1, 0.32)
        device.pin(upper, x + w / 2, l + 2.05, "up", stub)
        device.pin(lower, x + w / 2, -2.05, "down", stub)

    # cover the whole group with one set of marker layers
    right = len(units) * (w + gap) - gap
    rect(cell, "npc", -0.095, -head - 0.095, right + 0.095, l + head + 0.095)
    margin = max(0.2, (1.27 - right) / 2)
    rect(cell, "urpm" if xhigh else "rpm", -margin, -head - 0.2, right + margin, l + head + 0.2)
    rect(cell, "psdm", -margin, -head - 0.2, right + margin, l + head + 0.2)
    return device


def capacitor(layout, name, side, plate, bottom):
    """MIM capacitor with its top plate strapped up on metal 4, bottom plate down on metal 3."""
    device = Device(layout, name)
    cell = device.cell
    rect(cell, "capm", 0, 0, side, side)
    rect(cell, "met3", -0.2, -0.2, side + 0.2, side + 0.2)
    rect(cell, "met4", 0.2, 0.2, side - 0.2, side - 0.2)
    for y in (side - 0.5, side - 0.9):
        for x in centred(0.3, side - 0.3, 0.2, 0.2):
            rect(cell, "via3", x, y, x + 0.2, y + 0.2)
    device.pin(plate, side / 2, side - 0.2, "up", 2.0, "met4")
    device.pin(bottom, side / 2, -0.2, "down", 2.0, "met3")

    # Lengthen the strap so that the metal 3 pad in the channel above stays
    # 1.34 um clear of the plate (capm.11).
    rect(cell, "met4", side / 2 - 1, side - 0.2, side / 2 + 1, side + 1.6)
    return device


def tap_column(layout, name, height):
    """Well tap standing up from the row's tap strip, to keep tall devices near a tap."""
    device = Device(layout, name)
    cell = device.cell
    rect(cell, "tap", 0, -0.7, 0.41, height)
    rect(cell, "nsdm", -0.125, -0.825, 0.535, height + 0.125)
    for y in centred(-0.58, height - 0.12, 0.17, 0.17):
        rect(cell, "licon", 0.12, y, 0.29, y + 0.17)
    rect(cell, "li", 0.12, -0.71, 0.29, height)
    return device


def tap_strip(cell, kind, x1, x2, y):
    """Well or substrate tap along a row, contacted at its left end."""
    rect(cell, "tap", x1, y, x2, y + 0.41)
    rect(cell, "nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    for x in centred(x1 + 0.12, x2 - 0.12, 0.17, 0.17):
        rect(cell, "licon", x, y + 0.12, x + 0.17, y + 0.29)
    rect(cell, "li", x1, y + 0.12, x2, y + 0.29)
    rect(cell, "mcon", x1 + 0.12, y + 0.12, x1 + 0.29, y + 0.29)
    rect(cell, "met1", x1 + 0.06, y + 0.09, x1 + 0.35, y + 0.32)
    return x1 + 0.205, y + 0.09


def snapshot(path, png, size=900):
    """Write a small picture of a layout for the documents."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)
