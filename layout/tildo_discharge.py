# Tildo discharge layout
import math
import os
import sys

import klayout.db as db

from kit_shapes import centred, label, mos, rect, snapshot, tap_strip, um, via_array

PORTS = ["LDO_EN", "VIN", "VOUT", "VSS"]

# Track and column widths and spacing (um)
SIGNAL = 0.3
COLUMN = 0.4
SPACE = 0.3

# VOUT and VSS carry the discharge peak (0.52 mA at ff_hot and -20 C), so
# their straps are 1 um wide, which fits three via1 cuts under each pin.
POWER = ("VOUT", "VSS")
STRAP = 1.0

# Average current limits at Tj = 90 C (mA/um, mA per cut), from the kit's technology LEF
RATING = {"met2": 2.8, "met3": 6.8, "via": 0.29, "via2": 0.48}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tildo_discharge")


def grid(value):
    return math.ceil(round(value * 100, 6)) / 100


def width(net):
    return STRAP if net in POWER else SIGNAL


def column_width(net):
    return STRAP if net in POWER else COLUMN


def build():
    inverter_p = mos(layout, "inverter_p", "p", 0.42, 1, 1, "enable_b", "LDO_EN", "VIN")
    inverter_n = mos(layout, "inverter_n", "n", 0.42, 1, 1, "enable_b", "LDO_EN", "VSS")
    switch = mos(layout, "switch", "n", 1.6, 0.5, 1, "VOUT", "enable_b", "VSS")

    # Place the pfet in its well, then the nfets 0.42 um past the well's edge.
    # Every edge is kept on a 10 nm grid, so that the centred tap contacts land
    # on the kit's 5 nm grid.
    well_right = grid(1.0 + inverter_p.box()[2] + 0.3)
    tap_left = well_right + 0.42
    placed = [(inverter_p, 1.0), (inverter_n, tap_left + 0.8)]
    placed.append((switch, grid(placed[-1][1] + inverter_n.box()[2] + 1.0)))
    row_right = grid(placed[-1][1] + switch.box()[2])
    row_bottom = min(device.box()[1] for device, x in placed) - 1.4
    row_top = max(device.box()[3] for device, x in placed)

    # stack the lower channel, the row and the upper channel
    lower = ["VIN", "VSS"]
    upper = ["LDO_EN", "VOUT", "enable_b"]
    tracks = {}
    y = 0.0
    for net in lower:
        tracks[("down", net)] = y + SPACE + width(net) / 2
        y += SPACE + width(net)
    row_y = y + 0.85 - row_bottom
    y = row_y + row_top + 0.85
    for net in upper:
        tracks[("up", net)] = y + width(net) / 2
        y += width(net) + SPACE
    height = y

    # copy the devices in and collect their pins
    pins = []
    for device, x in placed:
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(um(x), um(row_y))))
        for net, px, py, direction, size, metal in device.pins:
            pins.append((net, x + px, row_y + py, direction, size))

    # tap the well on VIN and the substrate on VSS
    px, py = tap_strip(top, "n", 0.2, well_right - 0.3, row_y - 1.0)
    pins.append(("VIN", px, py, "down", 0.29))
    px, py = tap_strip(top, "p", tap_left, row_right, row_y - 1.0)
    pins.append(("VSS", px, py, "down", 0.29))
    rect(top, "nwell", -0.1, row_y - 1.3, well_right, row_y + inverter_p.box()[3] + 0.3)

    # run each pin on metal 1 to its track, with via1 cuts across the track
    ends = {}
    cuts_per_pin = {}
    for net, x, y, direction, size in pins:
        track = tracks[(direction, net)]
        half = width(net) / 2
        ends.setdefault((direction, net), []).append(x)
        cuts = centred(track - half + 0.06, track + half - 0.06, 0.15, 0.17)
        cuts_per_pin[net] = min(cuts_per_pin.get(net, len(cuts)), len(cuts))
        reach = cuts[0] - 0.085 if direction == "down" else cuts[-1] + 0.235
        low, high = sorted((y, reach))
        rect(top, "met1", x - size / 2, low, x + size / 2, high)
        for cut in cuts:
            rect(top, "via1", x - 0.075, cut, x + 0.075, cut + 0.15)

    # place one metal 3 column for each port right of the row
    column = {}
    edge = row_right + 1.0
    for net in PORTS:
        column[net] = edge + column_width(net) / 2
        edge += column_width(net) + 0.6

    # draw the tracks, out to the column where the net is a port
    straps = []
    for (direction, net), xs in sorted(ends.items()):
        track = tracks[(direction, net)]
        half = width(net) / 2
        left, right = min(xs) - 0.3, max(xs) + 0.3
        if net in column:
            side = column_width(net) / 2
            right = column[net] + side + 0.1
            cuts = via_array(top, "via2", column[net] - side + 0.1, track - half + 0.1,
                             column[net] + side - 0.1, track + half - 0.1, 0.2, 0.2)
            rect(top, "met3", column[net] - side, track - half - 0.05, column[net] + side, height + 0.2)
            label(top, "met3_label", net, column[net], height)
            if net in POWER:
                straps.append((net, 2 * half, right - left, cuts_per_pin[net], cuts, 2 * side))
        rect(top, "met2", left, track - half, right, track + half)

    top.flatten(True)
    return straps


def report(straps):
    """Print each power strap's size and the current that its narrowest part is rated for."""
    for net, strap, length, pin_cuts, cuts, spine in straps:
        rating = min(strap * RATING["met2"], pin_cuts * RATING["via"], cuts * RATING["via2"], spine * RATING["met3"])
        print(f"strap {net}: met2 {strap:.2f} x {length:.1f} um, {pin_cuts} via1 a pin, {cuts} via2, "
              f"met3 spine {spine:.2f} um, rated {rating:.2f} mA")


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tildo_discharge.gds"
    picture = sys.argv[2] if len(sys.argv) > 2 else None
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    print("drawing tildo_discharge")
    report(build())
    box = top.bbox()
    print(f"tildo_discharge: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    layout.write(output)
    print(f"wrote {output}")
    if picture:
        snapshot(output, picture)
        print(f"wrote {picture}")
