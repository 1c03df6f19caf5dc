# Tildo reference filter layout
import os
import sys

import klayout.db as db

from kit_shapes import SD, capacitor, centred, label, mos, rect, resistors, snapshot, um

# Capacitor units (um), stacked in one column on a shared bottom plate. At
# this pitch each unit's kit strap reaches the plate above, which joins the
# top plates without more metal 4.
SIDE = 50.0
PITCH = 51.2
UNITS = 4
HEIGHT = (UNITS - 1) * PITCH + SIDE

# Filter legs (um), laid under the upper three units
LEG_WIDTH = 0.35
LEG_LENGTH = 135.0
LEGS = 8
LEG_PITCH = LEG_WIDTH + 0.6
LEGS_X = -0.8
LEGS_Y = 64.2

# Substrate ring round the legs (um): inner gap to the resistor marker, tap width
RING_GAP = 0.6
TAP = 0.41
RING_RIGHT = 18.0

# Shared bottom plate, with a strip on the left for the ring's vias and the VSS pin
SHEET_LEFT = -3.0

# Tracks below and above the switch row (um, lower edge), 0.3 um of metal 2
# each. The lower ones stay 1.34 um above the capacitors, because metal 3 that
# lands on them must keep that far from a plate (capm.2b).
TRACK = 0.3
ROW_Y = HEIGHT + 4.0
LOWER = {"VREF": HEIGHT + 1.4, "VREF_F": HEIGHT + 2.1, "VIN": HEIGHT + 2.1}
UPPER = {"bypass_b": ROW_Y + 1.8, "BYPASS": ROW_Y + 2.4}
TOP = ROW_Y + 3.3

# Pin columns on metal 3 (um, left edge), 0.8 um wide. VIN and VSS carry
# only the inverter's switching current and leakage, so signal widths serve.
COLUMN = 0.8
COLUMNS = {"VREF_F": 0.4, "VREF": 8.0, "BYPASS": 18.5, "VIN": 20.0}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tildo_filter")


def place(device, x, y, mirror=False):
    """Copy a device in with its diffusion's lower left corner at x, y; mirrored, drains face left."""
    diffusion = device.diffusion
    if mirror:
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Trans.M90, um(x + diffusion), um(y))))
    else:
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(um(x), um(y))))
    pins = {}
    for net, px, py, direction, pin_width, metal in device.pins:
        px = x + diffusion - px if mirror else x + px
        pins.setdefault(net, []).append((px, y + py))
    return pins


def transistor(name, kind, w, drain, gate, source):
    device = mos(layout, name, kind, w, 0.15, 1, drain, gate, source)
    device.diffusion = 2 * SD + 0.15
    return device


def via1(x, y):
    """Via from a 0.29 um metal 1 drop onto a track centred at y."""
    rect(top, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def drop(x, y, track):
    """Metal 1 from a pin at x, y to a track centred at track, with its via."""
    rect(top, "met1", x - 0.145, min(y, track - 0.16), x + 0.145, max(y, track + 0.16))
    via1(x, track)


def track(net, rows, x1, x2):
    y = rows[net]
    rect(top, "met2", x1, y, x2, y + TRACK)
    return y + TRACK / 2


def column(net, bottom, via_y):
    """Pin column from a track up to the top edge, labelled there."""
    x = COLUMNS[net]
    rect(top, "met3", x, bottom, x + COLUMN, TOP)
    via2(x + COLUMN / 2, via_y)
    label(top, "met3_label", net, x + COLUMN / 2, TOP - 0.2)
    return x + COLUMN / 2


def capacitors():
    """Four units on one metal 3 sheet, top plates joined by the kit straps."""
    unit = capacitor(layout, "filter_cap", SIDE, "VREF_F", "VSS")
    for index in range(UNITS):
        top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(0, um(index * PITCH))))
    rect(top, "met3", SHEET_LEFT, -0.2, SIDE + 0.2, HEIGHT + 0.2)


def legs():
    """Eight legs folded so that both chain ends sit at the top, VREF_F leftmost."""
    chain = ["VREF"] + [f"res{index}" for index in range(1, LEGS)] + ["VREF_F"]
    units = []
    for position in range(LEGS):
        leg = LEGS - 1 - position
        upper, lower = (chain[leg], chain[leg + 1]) if leg % 2 == 0 else (chain[leg + 1], chain[leg])
        units.append((upper, lower))
    group = resistors(layout, "filter_legs", LEG_WIDTH, LEG_LENGTH, units, xhigh=True)

    # join neighbours at the end that they share
    for position in range(LEGS - 1):
        shared = set(units[position]) & set(units[position + 1])
        low, high = (-2.05, -1.45) if shared == {units[position][1]} else (LEG_LENGTH + 1.45, LEG_LENGTH + 2.05)
        rect(group.cell, "met1", position * LEG_PITCH + 0.05, low, (position + 1) * LEG_PITCH + LEG_WIDTH - 0.05, high)
    top.insert(db.CellInstArray(group.cell.cell_index(), db.Trans(um(LEGS_X), um(LEGS_Y))))

    # return the top head of each chain end
    ends = {}
    for position, (upper, lower) in enumerate(units):
        if upper in ("VREF", "VREF_F"):
            ends[upper] = (LEGS_X + position * LEG_PITCH + LEG_WIDTH / 2, LEGS_Y + LEG_LENGTH + 2.05)
    return ends


def ring():
    """Substrate tap ring on VSS round the legs, strapped in metal 1 where no leg end crosses."""
    left = LEGS_X - 0.2 - RING_GAP - TAP
    bottom = LEGS_Y - 2.28 - RING_GAP - TAP
    upper = LEGS_Y + LEG_LENGTH + 2.28 + RING_GAP
    sides = [(left, bottom, left + TAP, upper + TAP), (RING_RIGHT, bottom, RING_RIGHT + TAP, upper + TAP),
             (left, bottom, RING_RIGHT + TAP, bottom + TAP), (left, upper, RING_RIGHT + TAP, upper + TAP)]
    for index, (x1, y1, x2, y2) in enumerate(sides):
        rect(top, "tap", x1, y1, x2, y2)
        rect(top, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        rect(top, "li", x1, y1, x2, y2)
        inset = TAP if index < 2 else 0.0
        for x in centred(x1 + 0.12, x2 - 0.12, 0.17, 0.17):
            for y in centred(y1 + inset + 0.12, y2 - inset - 0.12, 0.17, 0.17):
                rect(top, "licon", x, y, x + 0.17, y + 0.17)

    # strap the ring in metal 1, leaving the top open over the leg ends
    straps = sides[:3] + [(LEGS_X + LEGS * LEG_PITCH + 1.0, upper, RING_RIGHT + TAP, upper + TAP)]
    for index, (x1, y1, x2, y2) in enumerate(straps):
        rect(top, "met1", x1, y1, x2, y2)
        inset = TAP if index < 2 else 0.0
        for x in centred(x1 + 0.06, x2 - 0.06, 0.17, 0.19):
            for y in centred(y1 + inset + 0.06, y2 - inset - 0.06, 0.17, 0.19):
                rect(top, "mcon", x, y, x + 0.17, y + 0.17)

    # tie the left side up to the bottom plate, outside the capacitor units
    for y in centred(bottom + 2.0, upper - 2.0, 0.41, 4.6):
        rect(top, "met2", left, y, left + TAP, y + TAP)
        rect(top, "via1", left + 0.13, y + 0.13, left + 0.28, y + 0.28)
        rect(top, "via2", left + 0.105, y + 0.105, left + 0.305, y + 0.305)
    return upper + TAP / 2


def switch_row():
    """Bypass gate and its inverter in one row, the gate's two devices side by side."""
    gate_n = transistor("gate_n", "n", 0.84, "VREF_F", "BYPASS", "VREF")
    gate_p = transistor("gate_p", "p", 0.84, "VREF_F", "bypass_b", "VREF")
    inverter_p = transistor("inverter_p", "p", 0.42, "bypass_b", "BYPASS", "VIN")
    inverter_n = transistor("inverter_n", "n", 0.42, "bypass_b", "BYPASS", "VSS")

    # Face both gate drains left, towards VREF_F, so that the gates' controls
    # arrive from the right and never pass the filtered node's wiring.
    pins = [place(gate_n, 12.0, ROW_Y, mirror=True), place(gate_p, 13.4, ROW_Y, mirror=True),
            place(inverter_p, 15.0, ROW_Y), place(inverter_n, 16.6, ROW_Y, mirror=True)]

    # n-well on VIN for both p devices, with its tap under them
    rect(top, "nwell", 13.1, ROW_Y - 1.3, 16.0, ROW_Y + 1.65)
    tap = ROW_Y - 1.0
    rect(top, "tap", 13.35, tap, 15.75, tap + TAP)
    rect(top, "nsdm", 13.225, tap - 0.125, 15.875, tap + TAP + 0.125)
    rect(top, "li", 13.35, tap + 0.12, 15.75, tap + 0.29)
    for x in centred(13.47, 15.63, 0.17, 0.17):
        rect(top, "licon", x, tap + 0.12, x + 0.17, tap + 0.29)
    return pins, tap


def build():
    capacitors()
    ends = legs()
    ring_y = ring()
    pins, tap = switch_row()
    gate_n, gate_p, inverter_p, inverter_n = pins

    # filtered node: leg end, both drains, capacitor plates and pin
    vref_f = track("VREF_F", LOWER, LEGS_X, gate_p["VREF_F"][0][0] + 0.3)
    drop(*ends["VREF_F"], vref_f)
    for x, y in gate_n["VREF_F"] + gate_p["VREF_F"]:
        drop(x, y, vref_f)

    # bring the top plate up through metal 4 to the pin column
    x = COLUMNS["VREF_F"]
    landing = HEIGHT + 1.8
    rect(top, "met4", x, HEIGHT - 0.6, x + COLUMN, landing + 0.2)
    rect(top, "via3", x + 0.3, landing - 0.1, x + 0.5, landing + 0.1)
    column("VREF_F", landing - 0.165, vref_f)

    # reference: leg end, both sources and pin
    vref = track("VREF", LOWER, ends["VREF"][0] - 0.3, gate_p["VREF"][0][0] + 0.3)
    drop(*ends["VREF"], vref)
    for x, y in gate_n["VREF"] + gate_p["VREF"]:
        drop(x, y, vref)
    column("VREF", vref - 0.17, vref)

    # supply: inverter source, well tap and pin
    vin = track("VIN", LOWER, inverter_p["VIN"][0][0] - 0.3, COLUMNS["VIN"] + COLUMN)
    x, y = inverter_p["VIN"][0]
    drop(x, y, vin)
    rect(top, "mcon", x - 0.085, tap + 0.12, x + 0.085, tap + 0.29)
    column("VIN", vin - 0.17, vin)

    # ground: inverter source down to the ring, and the sheet up to the top edge
    x, y = inverter_n["VSS"][0]
    rect(top, "met1", x - 0.145, ring_y - 0.2, x + 0.145, y)
    rect(top, "met3", SHEET_LEFT, HEIGHT, SHEET_LEFT + 2.0, TOP)
    label(top, "met3_label", "VSS", SHEET_LEFT + 1.0, TOP - 0.2)

    # inverter output to the p device's gate
    bypass_b = track("bypass_b", UPPER, gate_p["bypass_b"][0][0] - 0.3, inverter_n["bypass_b"][0][0] + 0.3)
    for x, y in gate_p["bypass_b"] + inverter_p["bypass_b"] + inverter_n["bypass_b"]:
        drop(x, y, bypass_b)

    # control to the n device's gate and the inverter, and up to its pin
    bypass = track("BYPASS", UPPER, gate_n["BYPASS"][0][0] - 0.3, COLUMNS["BYPASS"] + COLUMN)
    for x, y in gate_n["BYPASS"] + inverter_p["BYPASS"] + inverter_n["BYPASS"]:
        drop(x, y, bypass)
    column("BYPASS", bypass - 0.17, bypass)
    top.flatten(True)


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tildo_filter.gds"
    picture = sys.argv[2] if len(sys.argv) > 2 else None
    os.makedirs(os.path.dirname(output), exist_ok=True)
    print("drawing tildo_filter")
    build()
    box = top.bbox()
    print(f"tildo_filter: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
    layout.write(output)
    print(f"wrote {output}")
    if picture:
        snapshot(output, picture)
        print(f"wrote {picture}")
