# Tildo core layout
import os
import sys

import klayout.db as db

from kit_shapes import (Device, capacitor, centred, label, mos, rect, resistors, snapshot, tap_column,
                        tap_strip, um, via_array)

PORTS = ["VIN", "VSS", "VOUT", "VREF_F", "X", "G2", "IBIAS", "LDO_EN", "BYPASS"]

# Device gap and space between tracks (um)
GAP = 1.0
SPACE = 0.3

# Power straps (um), sized for 1 mA each. The LEF's figure needs only
# 0.36 um of metal 2, but 1.6 um also covers the 0.65 mA/um that the kit's
# maintainers estimate for metals 1 and 2, and keeps each path under 8 ohm.
POWER = ("VIN", "VOUT", "VSS")
STRAP = 1.6

# The divider's top runs on its own line and joins VOUT only at the pin, so
# that the drop along the output strap stays inside the loop.
SENSE = {"vout_sense": "VOUT"}

# The tail filter node must follow VIN, so its track and column run between VIN
# and IBIAS, which follows VIN through its diode, rather than beside a signal.
SHIELDED = {"quiet_bias": "VIN", "IBIAS": "quiet_bias"}

# Average current limits at Tj = 90 C (mA/um, mA per cut) and sheet and cut
# resistance (ohm/sq, ohm), from the kit's technology LEF. It gives no
# figure at 85 C, so the lower ones at 90 C are used.
RATING = {"met2": 2.8, "met3": 6.8, "via2": 0.48}
RESISTANCE = {"met2": 0.125, "met3": 0.047, "via2": 3.41}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tildo_core")


class Row:
    def __init__(self, name, devices, tap=None, right=False, channel_well=False):
        self.name = name
        self.devices = devices
        self.tap = tap
        self.right = right
        self.channel_well = channel_well


def track_order(net):
    """Channel order by name, with each shielded net right after its shield."""
    return track_order(SHIELDED[net]) + "\0" if net in SHIELDED else net


def track_width(net):
    return STRAP if net in POWER else 0.3


def column_width(net):
    return STRAP if net in POWER else 0.4


def place(rows):
    """Stack the rows with a channel of metal 2 tracks below and above each."""
    # line up each row's devices, leaving room for the tap contact on the left
    for row in rows:
        x = 1.0 if row.tap else 0.0
        row.placed = []
        for device in row.devices:
            left, bottom, right, height = device.box()
            row.placed.append((device, x - left))
            x += right - left + GAP
        row.width = x - GAP
        row.x0 = 0.0
        boxes = [device.box() for device in row.devices]
        row.bottom = min(box[1] for box in boxes) - (1.4 if row.tap else 0)
        row.top = max(box[3] for box in boxes)

    # Push the rows above the capacitors against the spine, so that their
    # tracks stay as short as the narrower rows allow.
    widest = max(row.width for row in rows)
    for row in rows:
        if row.right:
            row.x0 = widest - row.width
            row.placed = [(device, x + row.x0) for device, x in row.placed]

    # assign one track to each net of each channel
    nets = {}
    for number, row in enumerate(rows):
        for device, x in row.placed:
            for net, px, py, direction, width, metal in device.pins:
                nets.setdefault((number, direction), set()).add(net)
        if row.tap:
            nets.setdefault((number, "down"), set()).add(row.tap[1])
    spine_nets = sorted(
        {net for channel in nets.values() for net in channel
         if net in PORTS or net in SENSE or sum(net in other for other in nets.values()) > 1},
        key=lambda net: (net not in PORTS, net))

    # keep each sense line beside the port that it joins, and each shielded net beside its shield
    for sense, port in list(SENSE.items()) + list(SHIELDED.items()):
        spine_nets.remove(sense)
        spine_nets.insert(spine_nets.index(port) + 1, sense)

    # stack each row between its own lower and upper channel
    y = 0.0
    tracks = {}
    for number, row in enumerate(rows):
        for net in sorted(nets.get((number, "down"), ()), key=track_order):
            width = track_width(net)
            tracks[(number, "down", net)] = y + SPACE + width / 2
            y += SPACE + width
        y += 0.85 - row.bottom
        row.y = y
        y += row.top + 0.85
        for net in sorted(nets.get((number, "up"), ()), key=track_order):
            width = track_width(net)
            tracks[(number, "up", net)] = y + width / 2
            y += width + SPACE
    height = y + SPACE

    # copy the devices in and collect their pins
    pins = []
    for number, row in enumerate(rows):
        for device, x in row.placed:
            top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(um(x), um(row.y))))
            for net, px, py, direction, width, metal in device.pins:
                pins.append((number, net, x + px, row.y + py, direction, width, metal))
        if row.tap:
            kind, net = row.tap
            px, py = tap_strip(top, kind, row.x0 + 0.2, row.x0 + row.width, row.y - 1.0)
            pins.append((number, net, px, py, "down", 0.29, "met1"))
            if kind == "n":
                low, high = row.y - 1.3, row.y + max(device.box()[3] for device in row.devices) + 0.3
                left, right = row.x0 - 0.1, row.x0 + row.width + 0.3
                if row.channel_well:
                    below = rows[number - 1]
                    low = below.y + below.top + 0.5
                    high = max(tracks[key] for key in tracks if key[:2] == (number, "up")) + 0.5
                    right = max(row.width for row in rows) + 2.0
                rect(top, "nwell", left, low, right, high)
    return pins, tracks, spine_nets, height


def route(rows, pins, tracks, spine_nets, height):
    """Run every pin to its channel track, and every track of a shared net to the spine."""
    column = {}
    edge = max(row.width for row in rows) + 2.8
    for net in spine_nets:
        column[net] = edge + column_width(net) / 2
        edge += column_width(net) + 0.6
    ends = {}
    for number, net, x, y, direction, width, metal in pins:
        track = tracks[(number, direction, net)]
        half = track_width(net) / 2
        ends.setdefault((number, direction, net), []).append(x)
        if metal == "met1":
            # fill the track's width with via1 cuts under the pin
            cuts = centred(track - half + 0.06, track + half - 0.06, 0.15, 0.17)
            reach = cuts[0] - 0.085 if direction == "down" else cuts[-1] + 0.235
            low, high = sorted((y, reach))
            rect(top, "met1", x - width / 2, low, x + width / 2, high)
            for cut in cuts:
                rect(top, "via1", x - 0.075, cut, x + 0.075, cut + 0.15)
        elif metal == "met3":
            reach = track - 0.16 if direction == "down" else track + 0.16
            low, high = sorted((y, reach))
            rect(top, "met3", x - width / 2, low - 0.05, x + width / 2, high + 0.05)
            rect(top, "via2", x - 0.1, track - 0.1, x + 0.1, track + 0.1)
        else:
            low, high = sorted((y, track))
            rect(top, "met4", x - width / 2, low, x + width / 2, high + 0.35)
            rect(top, "met3", x - 0.35, track - 0.35, x + 0.35, track + 0.35)
            rect(top, "via3", x - 0.1, track - 0.1, x + 0.1, track + 0.1)
            rect(top, "via2", x - 0.1, track - 0.1, x + 0.1, track + 0.1)

    # draw the tracks, out to the spine where the net is shared
    spans = {}
    straps = []
    for (number, direction, net), xs in sorted(ends.items()):
        track = tracks[(number, direction, net)]
        half = track_width(net) / 2
        left, right = min(xs) - 0.3, max(xs) + 0.3
        cuts = 0
        if net in column:
            side = column_width(net) / 2
            right = column[net] + side + 0.1
            spans.setdefault(net, []).append((track - half, track + half))
            cuts = via_array(top, "via2", column[net] - side + 0.1, track - half + 0.1,
                             column[net] + side - 0.1, track + half - 0.1, 0.2, 0.2)
        rect(top, "met2", left, track - half, right, track + half)
        if net in POWER:
            channel = "lower" if direction == "down" else "upper"
            straps.append(dict(net=net, metal="met2", where=f"{rows[number].name} row, {channel} channel",
                               width=2 * half, length=right - left, cuts=cuts, y=track, end=right))

    # draw the spine and label the ports at its top
    for net, x in column.items():
        side = column_width(net) / 2
        low = min(span[0] for span in spans[net]) - 0.05
        high = max(span[1] for span in spans[net]) + 0.05
        if net in PORTS or net in SENSE:
            high = height + 0.2
        rect(top, "met3", x - side, low, x + side, high)
        if net in PORTS:
            label(top, "met3_label", net, x, height)
        if net in POWER:
            straps.append(dict(net=net, metal="met3", where="spine", width=2 * side, length=high - low,
                               cuts=0, y=height))

    # join each sense line to its port at the pin
    for sense, port in SENSE.items():
        rect(top, "met3", column[port], height - 0.2, column[sense], height + 0.2)

    # Label the tail-gate filter node, because testbenches probe xcore.quiet_bias
    # and the extraction keeps a net's name only where it is labelled.
    high = max(span[1] for span in spans["quiet_bias"])
    label(top, "met3_label", "quiet_bias", column["quiet_bias"], high)
    return straps


def pair_unit(name, side):
    """One unit of the input pair: two 10 um fingers sharing a drain."""
    drain, gate = {"ref": ("down_ref", "VREF_F"), "fb": ("down_fb", "fb"), "dummy": ("tail", "tail")}[side]
    return mos(layout, name, "p", 10, 1, 2, drain, gate, "tail", lvt=True)


def divider():
    """Twelve 10 kOhm units, upper and lower halves interleaved, ends folded so neighbours share a channel."""
    chain = ["vout_sense", "top1", "top2", "top3", "top4", "top5", "fb",
             "bottom1", "bottom2", "bottom3", "bottom4", "bottom5", "VSS"]
    units = []
    for index in range(12):
        first, second = chain[index], chain[index + 1]
        units.append((first, second) if index % 2 == 0 else (second, first))
    order = [units[0], units[6], units[1], units[7], units[2], units[8],
             units[3], units[9], units[4], units[10], units[5], units[11]]
    dummy = ("VSS", "VSS")
    return resistors(layout, "divider", 1.41, 42.2, [dummy] + order + [dummy])


def pass_array():
    """Pass device in two halves around its gate diode and the bleed replica, with well taps between."""
    devices = [
        mos(layout, "pass_dummy_left", "p", 20, 0.35, 1, "VIN", "VIN", "VIN"),
        mos(layout, "pass_left", "p", 20, 0.35, 10, "VOUT", "vg", "VIN"),
        mos(layout, "gate", "p", 14, 0.35, 1, "vg", "vg", "VIN"),
        mos(layout, "replica", "p", 2, 0.35, 1, "replica", "vg", "VIN"),
        mos(layout, "pass_right", "p", 20, 0.35, 10, "VOUT", "vg", "VIN"),
        mos(layout, "pass_dummy_right", "p", 20, 0.35, 1, "VIN", "VIN", "VIN"),
    ]

    # Put a tap column beside every 20 um finger group, because the row's
    # tap strip alone leaves their tops more than 15 um from a tap (LU.3).
    array = [tap_column(layout, "pass_tap_0", 20)]
    for index, device in enumerate(devices):
        array.append(device)
        if device.cell.name != "gate":
            array.append(tap_column(layout, f"pass_tap_{index + 1}", 20))
    return array


def raised(device, lift):
    """A device lifted within its row, with its pins."""
    wrapper = Device(layout, f"{device.cell.name}_raised")
    wrapper.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(0, um(lift))))
    for net, x, y, direction, width, metal in device.pins:
        wrapper.pin(net, x, y + lift, direction, width, metal)
    return wrapper


def folded_chain(name, first, stem, last, width, length, count):
    """Poly legs in one chain from first to last, bridged at alternate ends, so both ends share a side."""
    chain = [first] + [f"{stem}{index}" for index in range(1, count)] + [last]
    units = [(chain[index], chain[index + 1]) if index % 2 == 0 else (chain[index + 1], chain[index])
             for index in range(count)]
    legs = resistors(layout, name, width, length, units, xhigh=True)

    # join each pair of neighbours that share a node
    pitch = width + 0.6
    for index in range(count - 1):
        low, high = (-2.05, -1.45) if index % 2 == 0 else (length + 1.45, length + 2.05)
        rect(legs.cell, "met1", index * pitch + 0.05, low, (index + 1) * pitch + width - 0.05, high)
    return legs, pitch


def quiet_filter(width, length, count):
    """Tail-gate filter legs lying in one folded chain, from IBIAS to quiet_bias."""
    legs, pitch = folded_chain("quiet_legs", "IBIAS", "quiet", "quiet_bias", width, length, count)

    # Lay the legs down, upper ends to the right beside the tail, and bring out
    # the chain's two ends there. A long quiet_bias track over the substrate
    # couples VSS onto the tail gate and costs about 3 dB of supply rejection.
    # The legs sit 0.2 um up so that the marker stays 0.525 um clear of the
    # row's n-tap (rpm.3).
    device = Device(layout, "quiet_filter")
    lift = 0.2
    device.cell.insert(db.CellInstArray(legs.cell.cell_index(), db.Trans(db.Trans.M45, 0, um(lift))))
    device.pin("IBIAS", length + 1.0, lift + 0.3, "down", 0.32)
    device.pin("quiet_bias", length + 1.0, lift + (count - 1) * pitch + 0.05, "up", 0.32)
    return device


def timer_legs(width, length, count):
    """Boost timer legs standing in one folded chain from LDO_EN to boost_gate, both ends at the top."""
    legs, pitch = folded_chain("timer_legs", "LDO_EN", "timer", "boost_gate", width, length, count)

    # Lift the legs so that their marker stays 0.525 um clear of the row's n-tap (rpm.3).
    device = Device(layout, "boost_timer_legs")
    lift = 2.4
    device.cell.insert(db.CellInstArray(legs.cell.cell_index(), db.Trans(0, um(lift))))
    device.pin("LDO_EN", width / 2, lift + length + 2.05, "up", 0.32)
    device.pin("boost_gate", (count - 1) * pitch + width / 2, lift + length + 2.05, "up", 0.32)
    return device


def build():
    # Raise the tail filter's capacitor to the top of the row, so that its
    # plate reaches the channel without a long stub over the substrate.
    miller_side = 86.6
    passives = Row("passives", [
        capacitor(layout, "miller", miller_side, "comp", "X"),
        resistors(layout, "zero", 1.41, 10, [("comp", "VOUT")]),
        capacitor(layout, "feed_forward", 70.7, "fb", "VOUT"),
        divider(),
        resistors(layout, "set", 0.35, 80, [("VOUT", "bleed_gate")], xhigh=True),
        raised(capacitor(layout, "quiet_cap", 22.4, "quiet_bias", "VIN"), miller_side - 22.4),
    ])

    # Keep the filter legs over an n-well on VIN, clear of substrate noise, and
    # put the tail and the switch in the same well, so quiet_bias stays short.
    # The well also runs under the channels on either side, where the
    # quiet_bias tracks would otherwise couple to the substrate.
    quiet = Row("filter", [
        quiet_filter(0.35, 135, 8),
        mos(layout, "stage_tail", "p", 4, 2, 10, "stage_tail", "quiet_bias", "VIN", lvt=True),
        mos(layout, "quiet_switch", "p", 2, 0.35, 1, "quiet_bias", "bypass_b", "IBIAS", lvt=True),
    ], tap=("n", "VIN"), right=True, channel_well=True)
    nmos = Row("nmos", [
        mos(layout, "mirror_dummy_left", "n", 12, 12, 1, "VSS", "VSS", "VSS", lvt=True),
        mos(layout, "diode_ref", "n", 12, 12, 1, "down_ref", "down_ref", "VSS", lvt=True),
        mos(layout, "copy_ref", "n", 12, 12, 1, "up", "down_ref", "VSS", lvt=True),
        mos(layout, "diode_fb", "n", 12, 12, 1, "down_fb", "down_fb", "VSS", lvt=True),
        mos(layout, "pull_down", "n", 12, 12, 1, "X", "down_fb", "VSS", lvt=True),
        mos(layout, "mirror_dummy_right", "n", 12, 12, 1, "VSS", "VSS", "VSS", lvt=True),
        mos(layout, "bypass_n", "n", 0.42, 0.15, 1, "bypass_b", "BYPASS", "VSS"),
        mos(layout, "replica_diode", "n", 1, 1, 1, "replica", "replica", "VSS"),
        mos(layout, "replica_sink", "n", 1, 1, 1, "bleed_gate", "replica", "VSS"),
        mos(layout, "bleed_diode", "n", 1, 0.5, 1, "bleed_gate", "bleed_gate", "VSS"),
        mos(layout, "bleed", "n", 6, 0.5, 4, "VOUT", "bleed_gate", "VSS"),
        mos(layout, "catch_down", "n", 7.5, 12, 1, "catch", "down_fb", "VSS", lvt=True),
        mos(layout, "catch_diode", "n", 0.5, 0.5, 1, "catch", "catch", "VSS"),
        mos(layout, "catch", "n", 10, 0.5, 6, "VOUT", "catch", "VSS"),
        mos(layout, "diode_drive", "n", 1, 2, 1, "drive", "drive", "VSS", lvt=True),
        mos(layout, "sink", "n", 4, 2, 1, "vg", "drive", "VSS", lvt=True),
    ], tap=("p", "VSS"), right=True)
    # The drive node's pole sets the light-load margin, so its branch sits at
    # the spine end of its rows.
    stage = Row("stage", [
        mos(layout, "stage_ref", "p", 8, 1, 8, "VSS", "VREF_F", "stage_tail", lvt=True),
        mos(layout, "stage_g2", "p", 8, 1, 8, "drive", "G2", "stage_tail", lvt=True),
    ], tap=("n", "stage_tail"), right=True)
    pmos = Row("pmos", [
        mos(layout, "bias", "p", 4, 2, 1, "IBIAS", "IBIAS", "VIN", lvt=True),
        mos(layout, "tail", "p", 3, 2, 2, "tail", "IBIAS", "VIN", lvt=True),
        mos(layout, "boost", "p", 3, 2, 18, "tail", "IBIAS", "boost", lvt=True),
        mos(layout, "boost_switch", "p", 4, 0.15, 1, "boost", "bypass_b", "boost_timed"),
        mos(layout, "boost_timer", "p", 4, 0.35, 1, "boost_timed", "boost_gate", "VIN", lvt=True),
        timer_legs(0.35, 20, 14),
        capacitor(layout, "timer_cap", 22.4, "boost_gate", "VSS"),
        mos(layout, "track", "p", 7.5, 0.35, 1, "tail", "vg", "VIN"),
        mos(layout, "diode_up", "p", 4, 4, 1, "up", "up", "VIN", lvt=True),
        mos(layout, "pull_up", "p", 4, 4, 1, "X", "up", "VIN", lvt=True),
        mos(layout, "catch_up", "p", 2, 4, 1, "catch", "up", "VIN", lvt=True),
        mos(layout, "hold_x", "p", 0.42, 0.15, 1, "x_hold", "LDO_EN", "VIN"),
        mos(layout, "hold_x_diode", "p", 2, 0.5, 1, "X", "X", "x_hold"),
        mos(layout, "hold_vg", "p", 1, 0.15, 1, "vg", "LDO_EN", "VIN"),
        mos(layout, "bypass_p", "p", 0.42, 0.15, 1, "bypass_b", "BYPASS", "VIN"),
    ] + pass_array(), tap=("n", "VIN"), right=True)

    # place the input pair common-centroid, ABBA over BAAB, in the tail well
    pair_lower = Row("pair lower", [pair_unit(f"pair_{index}", side) for index, side in
                      enumerate(["dummy", "ref", "fb", "fb", "ref", "dummy"])], tap=("n", "tail"), right=True)
    pair_upper = Row("pair upper", [pair_unit(f"pair_{index + 6}", side) for index, side in
                      enumerate(["dummy", "fb", "ref", "ref", "fb", "dummy"])], tap=("n", "tail"), right=True)

    # Put the pass row on top, so that the output strap runs straight from
    # the pass array to the pins along the top edge.
    rows = [passives, quiet, nmos, stage, pair_lower, pair_upper, pmos]
    pins, tracks, spine_nets, height = place(rows)
    straps = route(rows, pins, tracks, spine_nets, height)

    # join the two pair rows into one well
    rect(top, "nwell", pair_lower.x0 - 0.1, pair_lower.y - 1.3, pair_lower.x0 + pair_lower.width + 0.3, pair_upper.y)
    start = min(x for device, x in pmos.placed if device.cell.name.startswith("pass"))
    top.flatten(True)
    return straps, start


def report(straps, start):
    """Print every power strap's size, cuts, current rating and end-to-end resistance, and each supply's path."""
    for strap in straps:
        rating = strap["width"] * RATING[strap["metal"]]
        strap["ohm"] = strap["length"] / strap["width"] * RESISTANCE[strap["metal"]]
        line = f"strap {strap['net']} ({strap['where']}): {strap['metal']} {strap['width']:.2f} x {strap['length']:.1f} um"
        if strap["cuts"]:
            rating = min(rating, strap["cuts"] * RATING["via2"])
            strap["ohm"] += RESISTANCE["via2"] / strap["cuts"]
            line += f", {strap['cuts']} via2"
        print(f"{line}, rated {rating:.2f} mA, {strap['ohm']:.2f} ohm")

    # sum the pass row's strap from the array's far end and the spine above it
    for net in ("VIN", "VOUT"):
        track = [strap for strap in straps if strap["net"] == net and strap["where"].startswith("pmos")][0]
        spine = [strap for strap in straps if strap["net"] == net and strap["metal"] == "met3"][0]
        along = (track["end"] - start) / track["width"] * RESISTANCE["met2"] + RESISTANCE["via2"] / track["cuts"]
        rise = (spine["y"] - track["y"]) / spine["width"] * RESISTANCE["met3"]
        print(f"path {net}: pass array to pin at most {along + rise:.2f} ohm")


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tildo_core.gds"
    picture = sys.argv[2] if len(sys.argv) > 2 else None
    os.makedirs(os.path.dirname(output), exist_ok=True)
    print("drawing tildo_core")
    straps, start = build()
    report(straps, start)
    box = top.bbox()
    print(f"tildo_core: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
    layout.write(output)
    print(f"wrote {output}")
    if picture:
        snapshot(output, picture)
        print(f"wrote {picture}")
