#!/usr/bin/env python3
"""Sequencer netlist to SPICE"""

import argparse
import json
import re
import sys
from pathlib import Path

PORTS = ["VIN", "VSS", "CLK", "EN", "BIAS_EN", "LDO_EN", "BYPASS", "READY"]
SUPPLIES = {"VPWR": "VIN", "VPB": "VIN", "VGND": "VSS", "VNB": "VSS"}
KIT_PREFIX = "sky130_fd_sc_hd__"

# Drain and source extension of a contacted diffusion, as in the analog cells
DIFFUSION_UM = 0.29

# Local wiring of a cell's inner net, per gate and per drain or source on it. Fitted to Magic extractions
# of the kit's layouts of the cells that the sequencer uses (98 inner nets, 0.2 fF rms).
GATE_WIRE_FF = 0.45
DIFFUSION_WIRE_FF = 0.05

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def kit_ports(spice_text):
    """Port order of every cell in the kit's SPICE, by cell name."""
    found = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text):
        found[match[1]] = [word for word in match[2].split() if "=" not in word]
    return found


def spice_number(text):
    """Value of a SPICE number such as 420000u or 1e+06u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def kit_cells(spice_text):
    """Text of every cell in the kit's SPICE, from its .subckt line to its .ends, by cell name."""
    return {match[1]: match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*", spice_text)}


def junctions(width_um):
    """Drain and source areas (um2) and perimeters (um) of a single-finger device of this width."""
    if not width_um > 0:
        raise ValueError(f"device width {width_um} um")
    area = round(width_um * DIFFUSION_UM, 6)
    perimeter = round(2 * (width_um + DIFFUSION_UM), 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def annotated_cell(cell_text, name):
    """A kit cell renamed to name, with junctions on every transistor and wire loads on its inner nets."""
    lines = cell_text.strip().splitlines()
    header = re.match(r"(?i)\.subckt\s+\S+(.*)$", lines[0])
    if not header:
        raise ValueError("cell text does not start with a .subckt line")
    ports = [word for word in header[1].split() if "=" not in word]
    written = [f".subckt {name}{header[1]}"]
    gates, diffusions = {}, {}
    for line in lines[1:-1]:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and re.fullmatch(r"sky130_fd_pr__\w*fet\w*", words[5]):
            parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in parameters or any(key in parameters for key in ("ad", "as", "pd", "ps", "nf", "m", "mult")):
                raise ValueError(f"transistor without a plain width: {line}")

            # Widths are in um under the models' scale of 1u, so 420000u reads 0.42.
            line += " " + " ".join(f"{key}={value:g}" for key, value in junctions(spice_number(parameters["w"])).items())
            gates[words[2]] = gates.get(words[2], 0) + 1
            for net in (words[1], words[3]):
                diffusions[net] = diffusions.get(net, 0) + 1
        written.append(line)

    # Load the inner nets
    ground = next((port for port in ports if port in ("VGND", "VNB")), None)
    inner = sorted(net for net in set(gates) | set(diffusions) if net not in ports)
    if inner and not ground:
        raise ValueError(f"cell {name} has no ground port for its wire loads")
    for index, net in enumerate(inner):
        capacitance = GATE_WIRE_FF * gates.get(net, 0) + DIFFUSION_WIRE_FF * diffusions.get(net, 0)
        written.append(f"cwire{index} {net} {ground} {capacitance:.3f}f")
    written.append(f".ends {name}")
    return "\n".join(written) + "\n"


def spef_loads(text):
    """Total capacitance (fF) of every net of a SPEF file, by its name in the netlist."""
    unit = re.search(r"(?m)^\*C_UNIT\s+([\d.eE+-]+)\s+(FF|PF)\s*$", text)
    if not unit:
        raise ValueError("the SPEF gives no capacitance unit in fF or pF")
    scale = float(unit[1]) * {"FF": 1.0, "PF": 1e3}[unit[2]]
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text.split("*D_NET", 1)[0]))
    loads = {}
    for line in re.findall(r"(?m)^\*D_NET\b.*$", text):
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"SPEF net line not understood: {line!r}")
        name = names.get(words[1], words[1])
        if name.startswith("*"):
            raise ValueError(f"SPEF net {name} is not in the name map")
        try:
            loads[re.sub(r"\\(.)", r"\1", name)] = float(words[2]) * scale
        except ValueError:
            raise ValueError(f"SPEF net line not understood: {line!r}") from None
    if not loads:
        raise ValueError("the SPEF holds no nets")
    return loads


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


def to_spice(netlist, top, cell_ports, copies=None, loads=None, local_cells=""):
    """The sequencer as a .subckt of kit cells, or of the copies named in copies and defined in local_cells,
    with the wire load of every net from loads (fF by net name)."""
    copies = copies or {}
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

    def direction(cell, pin):
        return cell.get("port_directions", {}).get(pin) or \
            netlist["modules"].get(cell["type"], {}).get("ports", {}).get(pin, {}).get("direction")

    # Connect the cells
    lines = [f".subckt {top} {' '.join(PORTS)}"] + local_cells.splitlines()
    used = {}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"{name} is a {kind}, which the kit's SPICE does not define")
        nodes = []
        for pin in cell_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                nodes.append(node(bit))
                used[nodes[-1]] = bit
            elif direction(cell, pin) == "output":
                nodes.append(f"unused{index}_{pin.lower()}")
            else:
                raise ValueError(f"{name} ({kind}) leaves its input {pin} open")
        lines.append(f"x{index} {' '.join(nodes)} {copies.get(kind, kind)}")

    # Load every net with its routed wire
    if loads is not None:
        bit_names = {}
        for name, net in module["netnames"].items():
            for bit in net["bits"]:
                bit_names.setdefault(bit, []).append(name)
        for net, bit in sorted(used.items()):
            found = [loads[name] for name in bit_names.get(bit, []) if name in loads]
            if not found:
                raise ValueError(f"net {net} has no wire load")
            lines.append(f"cwire_{net.lower()} {net} VSS {found[0]:.3f}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--spef", type=Path, help="routed parasitics: annotate the cells and load every net")
    parser.add_argument("--top", default="tildo_seq")
    args = parser.parse_args()

    print(f"seq_spice: reading {args.json}", flush=True)
    netlist = json.loads(args.json.read_text())
    kit_text = args.kit_spice.read_text()
    cell_ports = kit_ports(kit_text)
    cells = kit_cells(kit_text)
    kinds = sorted({cell["type"] for cell in netlist["modules"][args.top]["cells"].values()})

    # Copy the cells under names of their own and define them inside the sequencer. signoff then neither
    # supplies the kit's unannotated cells in their place nor finds a second definition in the deck.
    try:
        if args.spef:
            copies = {kind: f"{args.top}__{kind.removeprefix(KIT_PREFIX)}" for kind in kinds}
            loads = spef_loads(args.spef.read_text())
            local_cells = "".join(annotated_cell(cells[kind], copies[kind]) for kind in kinds)
            text = to_spice(netlist, args.top, cell_ports, copies, loads, local_cells)
            kind_of_netlist = f"with wire loads from {args.spef.name}"
        else:
            text = to_spice(netlist, args.top, cell_ports)
            kind_of_netlist = "of plain kit cells"
    except (KeyError, ValueError) as error:
        sys.exit(f"seq_spice: {error}")
    header = f"* Tildo sequencer, written by scripts/seq_spice.py from {args.json.name} {kind_of_netlist}\n"
    args.output.write_text(header + text)
    print(f"seq_spice: wrote {args.output} ({len(netlist['modules'][args.top]['cells'])} cells, {kind_of_netlist})")


if __name__ == "__main__":
    main()
