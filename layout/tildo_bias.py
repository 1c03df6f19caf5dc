# Tildo bias layout
import os
import sys

import klayout.db as db

from kit_shapes import Device, centred, label, mos, rect, resistors, snapshot, tap_strip, um, via_array

PORTS = ["VIN", "VSS", "BIAS_EN", "IBIAS"]

# Device gap and space between tracks (um)
GAP = 1.0
SPACE = 0.3

# The supplies carry a few uA, but their spines are widened for the straps that join them at the top edge.
POWER = ("VIN", "VSS")

# The start-up nodes join neighbouring rows by a short riser at their left end rather than a
# spine, and their tracks lie next to that row, because every fF on kick shares the charge
# that the pull-up stored and slows the start.
LOCAL = ("kick", "pull")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tildo_bias")


class Row:
    def __init__(self, name, devices, tap=None, raised=False):
        self.name = name
        self.devices = devices
        self.tap = tap
        self.raised = raised


def column_width(net):
    return 0.8 if net in POWER else 0.4


def place(rows):
    """Stack the rows with a channel of metal 2 tracks below and above each."""
    # line up each row's devices, leaving room for the tap contact on the left
    for row in rows:
        x = 1.0 if row.tap else 0.0
        row.placed = []
        boxes = [device.box() for device in row.devices]
        row.bottom = min(box[1] for box in boxes) - (1.4 if row.tap else 0)
        row.top = max(box[3] for box in boxes)
        for device, (left, bottom, right, height) in zip(row.devices, boxes):
            lift = row.top - height if row.raised else 0.0
            row.placed.append((device, x - left, lift))
            x += right - left + GAP
        row.width = x - GAP

    # assign one track to each net of each channel
    nets = {}
    for number, row in enumerate(rows):
        for device, x, lift in row.placed:
            for net, px, py, direction, width, metal in device.pins:
                nets.setdefault((number, direction), set()).add(net)
        if row.tap:
            nets.setdefault((number, "down"), set()).add(row.tap[1])
    spine_nets = sorted(
        {net for channel in nets.values() for net in channel
         if net not in LOCAL and (net in PORTS or sum(net in other for other in nets.values()) > 1)},
        key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))

    # stack each row between its own lower and upper channel
    y = 0.0
    tracks = {}
    for number, row in enumerate(rows):
        for net in sorted(nets.get((number, "down"), ()), key=lambda net: (net not in LOCAL, net)):
            tracks[(number, "down", net)] = y + SPACE + 0.15
            y += SPACE + 0.3
        y += 0.85 - row.bottom
        row.y = y
        y += row.top + 0.85
        for net in sorted(nets.get((number, "up"), ()), key=lambda net: (net in LOCAL, net)):
            tracks[(number, "up", net)] = y + 0.15
            y += 0.3 + SPACE
    height = y + SPACE

    # copy the devices in and collect their pins
    pins = []
    for number, row in enumerate(rows):
        for device, x, lift in row.placed:
            top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(um(x), um(row.y + lift))))
            for net, px, py, direction, width, metal in device.pins:
                pins.append((number, net, x + px, row.y + lift + py, direction, width))
        if row.tap:
            kind, net = row.tap
            px, py = tap_strip(top, kind, 0.2, row.width, row.y - 1.0)
            pins.append((number, net, px, py, "down", 0.29))
    return pins, tracks, spine_nets, height


def route(rows, pins, tracks, spine_nets, height):
    """Run every pin to its channel track, and every track of a shared net to its spine."""
    column = {}
    edge = max(row.width for row in rows) + 2.8
    for net in spine_nets:
        column[net] = edge + column_width(net) / 2
        edge += column_width(net) + 0.6

    # put each riser over the leftmost pin of its net
    for net in LOCAL:
        column[net] = min(x for number, name, x, y, direction, width in pins if name == net)

    # drop each pin on metal 1 to its track, with via1 cuts across the track
    ends = {}
    for number, net, x, y, direction, width in pins:
        track = tracks[(number, direction, net)]
        ends.setdefault((number, direction, net), []).append(x)
        cuts = centred(track - 0.09, track + 0.09, 0.15, 0.17)
        reach = cuts[0] - 0.085 if direction == "down" else cuts[-1] + 0.235
        low, high = sorted((y, reach))
        rect(top, "met1", x - width / 2, low, x + width / 2, high)
        for cut in cuts:
            rect(top, "via1", x - 0.075, cut, x + 0.075, cut + 0.15)

    # draw the tracks, out to the spine where the net is shared
    spans = {}
    for (number, direction, net), xs in sorted(ends.items()):
        track = tracks[(number, direction, net)]
        left, right = min(xs) - 0.3, max(xs) + 0.3
        if net in column:
            side = column_width(net) / 2
            left, right = min(left, column[net] - side - 0.1), max(right, column[net] + side + 0.1)
            spans.setdefault(net, []).append(track)
            via_array(top, "via2", column[net] - side + 0.1, track - 0.05, column[net] + side - 0.1, track + 0.05,
                      0.2, 0.2)
        rect(top, "met2", left, track - 0.15, right, track + 0.15)

    # run each spine up, ports to the top edge with their labels
    for net, x in column.items():
        side = column_width(net) / 2
        low = min(spans[net]) - 0.2
        high = height if net in PORTS else max(spans[net]) + 0.2
        rect(top, "met3", x - side, low, x + side, high)
        if net in PORTS:
            label(top, "met3_label", net, x, height - 0.2)


def nmos_unit(name, drain, gate, source):
    return mos(layout, name, "n", 10, 1, 1, drain, gate, source)


def degeneration():
    """Four 0.69 um legs of one chain lying down, joined at alternate ends, from src to VSS."""
    width, length = 0.69, 46
    chain = ["src", "res_ab", "res_bc", "res_cd", "VSS"]
    units = [(chain[index], chain[index + 1]) if index % 2 == 0 else (chain[index + 1], chain[index])
             for index in range(4)]
    legs = resistors(layout, "degeneration_legs", width, length, units)

    # join each pair of neighbours that share a node
    pitch = width + 0.6
    for index in range(3):
        low, high = (-2.05, -1.45) if index % 2 == 0 else (length + 1.45, length + 2.05)
        rect(legs.cell, "met1", index * pitch + 0.05, low, (index + 1) * pitch + width - 0.05, high)

    # Lay the legs down with their upper ends to the left, where both ends of the chain come out.
    device = Device(layout, "degeneration")
    lift = 0.2
    device.cell.insert(db.CellInstArray(legs.cell.cell_index(), db.Trans(db.Trans.R90, 0, um(lift))))
    device.pin("src", -(length + 1.0), lift + 0.3, "down", 0.32)
    device.pin("VSS", -(length + 1.0), lift + 3 * pitch + 0.05, "up", 0.32)
    return device


def build():
    resistor = Row("resistor", [degeneration()])

    # Place the 1:8 pair common-centroid about its unit diode, with the output sink's two
    # units (which copy that diode) placed symmetrically inside, and dummies at both ends.
    pattern = "-BBBCBABCBBB-"
    roles = {"-": ("VSS", "VSS", "VSS"), "A": ("nbias", "nbias", "VSS"),
             "B": ("pbias", "nbias", "src"), "C": ("IBIAS", "nbias", "VSS")}
    array = [nmos_unit(f"pair_{index}", *roles[role]) for index, role in enumerate(pattern)]

    # Raise the small devices to the top of the row, so that their gates and drains reach
    # the channel above directly and only their sources run down the row's height.
    nmos = Row("nmos", [
        nmos_unit("start_sense", "kick", "nbias", "VSS"),
        mos(layout, "start_clamp", "n", 0.42, 0.5, 1, "kick", "enb", "VSS"),
        mos(layout, "start_inject", "n", 0.42, 1, 1, "pbias", "kick", "nbias"),
    ] + array + [
        mos(layout, "off_n", "n", 0.42, 0.5, 1, "nbias", "enb", "VSS"),
        mos(layout, "inv_n", "n", 0.42, 0.5, 1, "enb", "BIAS_EN", "VSS"),
    ], tap=("p", "VSS"), raised=True)

    # Keep the PMOS mirror side by side between dummies. The start-up switch and the
    # second pull-up are drawn with source and drain exchanged, so that kick and pull
    # face the row below.
    mirror = Row("mirror", [
        mos(layout, "start_switch", "p", 0.42, 0.5, 1, "pull", "enb", "kick"),
        mos(layout, "mirror_dummy_left", "p", 10, 2, 1, "VIN", "VIN", "VIN", lvt=True),
        mos(layout, "mirror_diode", "p", 10, 2, 1, "pbias", "pbias", "VIN", lvt=True),
        mos(layout, "mirror_out", "p", 10, 2, 1, "nbias", "pbias", "VIN", lvt=True),
        mos(layout, "mirror_dummy_right", "p", 10, 2, 1, "VIN", "VIN", "VIN", lvt=True),
        mos(layout, "off_p", "p", 0.42, 0.5, 1, "pbias", "BIAS_EN", "VIN"),
        mos(layout, "off_out", "p", 0.42, 0.5, 1, "IBIAS", "BIAS_EN", "VIN"),
        mos(layout, "inv_p", "p", 0.42, 0.5, 1, "enb", "BIAS_EN", "VIN"),
    ], tap=("n", "VIN"))
    start = Row("start", [
        mos(layout, "start_pull2", "p", 0.42, 20, 1, "pull_mid", "VSS", "pull"),
        mos(layout, "start_pull", "p", 0.42, 20, 1, "pull_mid", "VSS", "VIN"),
    ], tap=("n", "VIN"))

    rows = [resistor, nmos, mirror, start]
    pins, tracks, spine_nets, height = place(rows)
    route(rows, pins, tracks, spine_nets, height)

    # cover both PMOS rows with one well
    right = max(mirror.width, start.width) + 0.3
    rect(top, "nwell", -0.1, mirror.y - 1.3, right, start.y + start.top + 0.3)
    top.flatten(True)


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tildo_bias.gds"
    picture = sys.argv[2] if len(sys.argv) > 2 else None
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    print("drawing tildo_bias")
    build()
    box = top.bbox()
    print(f"tildo_bias: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
    layout.write(output)
    print(f"wrote {output}")
    if picture:
        snapshot(output, picture)
        print(f"wrote {picture}")
