#!/usr/bin/env python3
"""Sequencer netlist to SPICE"""

import argparse
import json
import re
import sys
from pathlib import Path

PORTS = ["VIN", "VSS", "CLK", "EN", "BIAS_EN", "LDO_EN", "BYPASS", "READY"]
SUPPLIES = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(spice_text):
    """Port order of every cell in the kit's SPICE, by cell name."""
    found = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text):
        found[match[1]] = [word for word in match[2].split() if "=" not in word]
    return found


def net_names(module):
    """A name for every bit: the port's or a public wire's where there is one, else n<bit>."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                plain = re.sub(r"\W+", "_", name).strip("_")
                plain = plain if re.match(r"[A-Za-z]", plain) else "n" + plain
                names[bit] = plain if len(net["bits"]) == 1 else f"{plain}_{index}"
    return names


def to_spice(netlist, top, cell_ports):
    module = netlist["modules"][top]
    names = net_names(module)
    port_bits = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} is a bus; the sequencer has single-bit ports only")
        port_bits[port["bits"][0]] = name.upper()
    if sorted(port_bits.values()) != sorted(PORTS[2:]):
        raise ValueError(f"ports {sorted(port_bits.values())} differ from {PORTS[2:]}")

    def node(bit):
        if not isinstance(bit, int):
            raise ValueError(f"constant {bit!r} on a cell pin: map it to a tie cell")
        return port_bits.get(bit) or names[bit]

    lines = [f".subckt {top} {' '.join(PORTS)}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"{name} is a {kind}, which the kit's SPICE does not define")
        nodes = []
        for pin in cell_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                nodes.append(node(bits[0]))
            elif netlist["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction") == "output":
                nodes.append(f"unused{index}_{pin.lower()}")
            else:
                raise ValueError(f"{name} ({kind}) leaves its input {pin} open")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="tildo_seq")
    args = parser.parse_args()

    print(f"seq_spice: reading {args.json}", flush=True)
    netlist = json.loads(args.json.read_text())
    cell_ports = kit_ports(args.kit_spice.read_text())
    try:
        text = to_spice(netlist, args.top, cell_ports)
    except (KeyError, ValueError) as error:
        sys.exit(f"seq_spice: {error}")
    header = f"* Tildo sequencer, written by scripts/seq_spice.py from {args.json.name}\n"
    args.output.write_text(header + text)
    print(f"seq_spice: wrote {args.output} ({text.count(chr(10)) - 2} cells)")


if __name__ == "__main__":
    main()
