# Tildo hard macro layout
import os
import re
import sys

import klayout.db as db

from kit_shapes import LAYERS, label, rect, snapshot, um, via_array

BLOCKS = "build/layout"
ROUTED = "build/flow/results/sky130hd/tildo_seq/base"
PORTS = ["VIN", "VSS", "VOUT", "VREF", "EN", "CLK", "READY"]

# Blocks from left to right along the row, each with its pins on its top edge. The filter sits beside
# the core's VREF_F pin, and the sequencer is turned over so that its pins face the channel too.
ROW = ["tildo_core", "tildo_filter", "tildo_bias", "tildo_discharge", "tildo_seq"]
GAP = 6.0

# Each block's pins and the macro net that they join
NETS = {
    "tildo_core": {"VIN": "VIN", "VSS": "VSS", "VOUT": "VOUT", "VREF_F": "vref_f", "X": "x", "G2": "x",
                   "IBIAS": "ibias", "LDO_EN": "ldo_en", "BYPASS": "bypass"},
    "tildo_filter": {"VIN": "VIN", "VSS": "VSS", "VREF": "VREF", "VREF_F": "vref_f", "BYPASS": "bypass"},
    "tildo_bias": {"VIN": "VIN", "VSS": "VSS", "BIAS_EN": "bias_en", "IBIAS": "ibias"},
    "tildo_discharge": {"VIN": "VIN", "VSS": "VSS", "VOUT": "VOUT", "LDO_EN": "ldo_en"},
    "tildo_seq": {"clk": "CLK", "en": "EN", "bias_en": "bias_en", "ldo_en": "ldo_en", "bypass": "bypass",
                  "ready": "READY"},
}

# Channel tracks from the row upwards. The filtered reference runs between the two supplies, away
# from the switching nets, and the supplies and the output are straps.
TRACKS = ["VOUT", "VSS", "vref_f", "VIN", "ibias", "x", "VREF", "bias_en", "ldo_en", "bypass", "EN", "CLK",
          "READY"]
POWER = {"VIN", "VSS", "VOUT"}
STRAP = 1.6
SIGNAL = 0.4
SPACE = 0.6

# Risers of the signal ports and the output to metal 4 pins on the top edge, each at an offset from a
# block's left edge where no stub crosses the channel: the output's beside the core's pins, the
# reference's in the gap before the bias, and the sequencer's beyond its last pin.
RISERS = {"VOUT": ("tildo_core", 164.0), "VREF": ("tildo_bias", -GAP / 2), "READY": ("tildo_seq", 38.0),
          "CLK": ("tildo_seq", 42.0), "EN": ("tildo_seq", 46.0)}

# Rings on metal 4 up the sides and metal 5 across, VIN inside VSS
RING = 4.0
RING_SPACE = 2.0
MARGIN = 4.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tildo")


def load(path, name):
    """Copy a block's cell tree in from its GDS."""
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        sys.exit(f"tildo: {path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def metal_under(cell, metal, x, y):
    """Bounding box of the metal under a pin label, cut to a 0.2 um band below it (um)."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
    band = region & db.Region(db.Box(cell.bbox().left, um(y) - 200, cell.bbox().right, um(y)))
    point = db.Region(db.Box(um(x) - 1, um(y) - 2, um(x) + 1, um(y)))
    found = [polygon.bbox() for polygon in band.interacting(point).each()]
    if not found:
        sys.exit(f"tildo: no {metal} under the pin at ({x:.3f}, {y:.3f}) of {cell.name}")
    box = found[0]
    return box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3


def analog_pins(cell):
    """Pins of a drawn block: its metal 3 labels, with the spine under each."""
    labels = [(shape.text_string, shape.text_pos.x * 1e-3, shape.text_pos.y * 1e-3)
              for shape in cell.shapes(layout.layer(*LAYERS["met3_label"])).each() if shape.is_text()]
    return {name: metal_under(cell, "met3", x, y) for name, x, y in labels}


def routed_pins():
    """Signal pins and supply stripes of the routed sequencer, from its DEF (um)."""
    text = open(f"{ROUTED}/6_final.def").read()
    scale = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text)[1])
    section = text[text.index("\nPINS"):text.index("END PINS")]
    pins, stripes = {}, {}
    for block in section.split(";"):
        name = re.search(r"-\s+(\S+)\s+\+\s+NET", block)
        place = re.search(r"(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", block)
        if not (name and place):
            continue
        cx, cy = int(place[1]), int(place[2])
        boxes = [tuple((cx + int(a)) / scale if i % 2 == 0 else (cy + int(a)) / scale
                       for i, a in enumerate(match[1:]))
                 for match in re.findall(r"LAYER (\S+) \(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                                         block)]
        layers = re.findall(r"LAYER (\S+)", block)
        if name[1] in ("VDD", "VSS"):
            stripes[name[1]] = [box for box, metal in zip(boxes, layers) if metal == "met5"]
        else:
            pins[name[1]] = (layers[0], boxes[0])
    die = re.search(r"DIEAREA \( 0 0 \) \( (\d+) (\d+) \)", text)
    return pins, stripes, (int(die[1]) / scale, int(die[2]) / scale)


def track_width(net):
    return STRAP if net in POWER else SIGNAL


def stack(x1, y1, x2, y2, metals):
    """Cuts between metal 2 and the highest metal named, spread over a box."""
    cuts = {"met3": ("via2", 0.2, 0.2), "met4": ("via3", 0.2, 0.2), "met5": ("via4", 0.8, 0.8)}
    for metal in metals:
        name, size, space = cuts[metal]
        inset = 0.19 if metal == "met5" else 0.1
        via_array(top, name, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)


def build():
    # place the row with every top edge on one line
    cells = {name: load(f"{BLOCKS}/{name}.gds", name) for name in ROW[:-1]}
    cells["tildo_seq"] = load(f"{ROUTED}/6_final.gds", "tildo_seq")
    row_top = max(cell.bbox().height() for cell in cells.values()) * 1e-3
    x = 0.0
    pins = []
    lefts = {}
    for name in ROW:
        cell = cells[name]
        box = cell.bbox()
        lefts[name] = x
        if name == "tildo_seq":
            routed, stripes, (width, height) = routed_pins()
            shift = (x + width, row_top)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R180, um(shift[0]), um(shift[1]))))
            for pin, (metal, (x1, y1, x2, y2)) in routed.items():
                pins.append((NETS[name][pin], shift[0] - x2, shift[0] - x1, shift[1] - y2, metal))
            seq_stripes = {net: [(shift[0] - x2, shift[1] - y2, shift[0] - x1, shift[1] - y1)
                                 for x1, y1, x2, y2 in boxes] for net, boxes in stripes.items()}
            x += width
        else:
            shift = (x - box.left * 1e-3, row_top - box.top * 1e-3)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(shift[0]), um(shift[1]))))
            for pin, (x1, y1, x2, y2) in analog_pins(cell).items():
                if pin in NETS[name]:
                    pins.append((NETS[name][pin], x1 + shift[0], x2 + shift[0], y2 + shift[1], "met3"))
            x += box.width() * 1e-3
        x += GAP
    row_right = x - GAP

    # lay the channel's tracks above the row
    tracks = {}
    y = row_top + 1.0
    for net in TRACKS:
        width = track_width(net)
        tracks[net] = (y + SPACE, y + SPACE + width)
        y += SPACE + width
    channel_top = y + SPACE

    # rise from every pin to its track
    spans = []
    for net, x1, x2, y_pin, metal in pins:
        low, high = tracks[net]
        if metal == "met2":
            # Step the sequencer's metal 2 pin, turned over so that y_pin is its lower end, up to metal 3
            # just above its edge.
            centre = (x1 + x2) / 2
            x1, x2 = centre - 0.2, centre + 0.2
            rect(top, "met2", centre - 0.07, y_pin, centre + 0.07, row_top + 0.6)
            rect(top, "met2", x1, row_top + 0.3, x2, row_top + 0.8)
            rect(top, "via2", centre - 0.1, row_top + 0.45, centre + 0.1, row_top + 0.65)
            y_pin = row_top + 0.3
        rect(top, "met3", x1, y_pin - 0.1, x2, high)
        stack(x1, low, x2, high, ["met3"])
        spans.append((net, x1, x2))
    for index, (net, x1, x2) in enumerate(spans):
        for other, y1, y2 in spans[index + 1:]:
            if net != other and x1 < y2 + 0.3 and y1 < x2 + 0.3:
                sys.exit(f"tildo: the stubs of {net} and {other} collide near x = {x1:.2f} um")

    # draw each track over the pins and the riser that it joins
    ends = {}
    risers = {net: lefts[block] + offset for net, (block, offset) in RISERS.items()}
    for net, centre in risers.items():
        half = STRAP if net == "VOUT" else 0.3
        ends[net] = (centre - half, centre + half)
        for other, x1, x2 in spans:
            if other != net and x1 < centre + half + 0.3 and centre - half - 0.3 < x2 and tracks[other][1] > tracks[net][0]:
                sys.exit(f"tildo: the riser of {net} meets the stub of {other} near x = {centre:.2f} um")
    for net, x1, x2 in spans:
        left, right = ends.get(net, (x1, x2))
        ends[net] = (min(left, x1), max(right, x2))

    # place the rings round the row and the channel
    inner = (-MARGIN - RING, -MARGIN - RING, row_right + MARGIN + RING, channel_top + MARGIN + RING)
    bottom = min(cell.bbox().bottom * 1e-3 + (row_top - cell.bbox().top * 1e-3) for cell in cells.values())
    inner = (inner[0], bottom + inner[1], inner[2], inner[3])
    outer = (inner[0] - RING_SPACE - RING, inner[1] - RING_SPACE - RING,
             inner[2] + RING_SPACE + RING, inner[3] + RING_SPACE + RING)
    for net, (x1, y1, x2, y2) in (("VIN", inner), ("VSS", outer)):
        rect(top, "met4", x1, y1, x1 + RING, y2)
        rect(top, "met4", x2 - RING, y1, x2, y2)
        rect(top, "met5", x1, y1, x2, y1 + RING)
        rect(top, "met5", x1, y2 - RING, x2, y2)
        for cx, cy in ((x1, y1), (x2 - RING, y1), (x1, y2 - RING), (x2 - RING, y2 - RING)):
            via_array(top, "via4", cx + 0.31, cy + 0.31, cx + RING - 0.31, cy + RING - 0.31, 0.8, 0.8)
        label(top, "met4_label", net, x1 + RING / 2, (y1 + y2) / 2)
        ends[net] = (x1, x2)

    # run the supplies out to their rings, and the rest between their pins
    for net, (left, right) in ends.items():
        low, high = tracks[net]
        rect(top, "met2", left, low, right, high)
        if net in ("VIN", "VSS"):
            ring = inner if net == "VIN" else outer
            for side in (ring[0], ring[2] - RING):
                rect(top, "met3", side, low, side + RING, high)
                stack(side, low, side + RING, high, ["met3", "met4"])

    # join the sequencer's supply stripes to the rings
    for net, ring in (("VDD", inner), ("VSS", outer)):
        for x1, y1, x2, y2 in seq_stripes[net]:
            rect(top, "met5", x1, y1, ring[2], y2)
            via_array(top, "via4", ring[2] - RING + 0.31, y1 + 0.31, ring[2] - 0.31, y2 - 0.31, 0.8, 0.8)

    # bring the signal ports and the output up to the top edge
    edge = outer[3] + 1.0
    for net, centre in risers.items():
        low, high = tracks[net]
        half = STRAP if net == "VOUT" else 0.3
        rect(top, "met3", centre - half, low, centre + half, high)
        stack(centre - half, low, centre + half, high, ["met3", "met4"])
        rect(top, "met4", centre - half, low, centre + half, edge)
        label(top, "met4_label", net, centre, edge - 0.3)

    # put the lower left corner at the origin
    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))
    return top.bbox()


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tildo.gds"
    picture = sys.argv[2] if len(sys.argv) > 2 else None
    os.makedirs(os.path.dirname(output), exist_ok=True)
    print("placing the blocks of tildo")
    box = build()
    print(f"tildo: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")
    layout.write(output)
    print(f"wrote {output}")
    if picture:
        snapshot(output, picture)
        print(f"wrote {picture}")
