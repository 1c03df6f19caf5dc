#!/usr/bin/env python3
"""xschem symbol of the macro, from the ports of its subcircuit"""

import argparse
import re
import sys
from pathlib import Path

# Side and direction of each port
PLACES = {
    "VIN": ("top", "inout"), "VSS": ("bottom", "inout"), "VREF": ("left", "in"), "EN": ("left", "in"),
    "CLK": ("left", "in"), "VOUT": ("right", "out"), "READY": ("right", "out"),
}
PITCH = 40
STUB = 20


def ports(spice_text, name):
    """Ports of a subcircuit, in order."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", spice_text)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    found = [word for word in match[1].split() if "=" not in word]
    unknown = [port for port in found if port not in PLACES]
    if unknown or len(found) != len(PLACES):
        raise ValueError(f"ports {found} differ from {sorted(PLACES)}")
    return found


def symbol(name, order, source):
    """Text of the symbol, with its pins in the subcircuit's order so that @pinlist follows it."""
    sides = {side: [port for port in order if PLACES[port][0] == side] for side in ("left", "right", "top", "bottom")}
    half_height = PITCH * max(len(sides["left"]), len(sides["right"]), 2) / 2
    half_width = 80
    lines = [
        f"v {{xschem version=3.4.5 file_version=1.2\n* Written by scripts/tildo_symbol.py from {source}\n}}",
        "G {}",
        f'K {{type=primitive\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
        "V {}", "S {}", "E {}",
        f"P 4 5 {-half_width} {-half_height} {half_width} {-half_height} {half_width} {half_height} "
        f"{-half_width} {half_height} {-half_width} {-half_height} {{}}",
    ]

    # place every pin with its stub and name
    for port in order:
        side, direction = PLACES[port]
        group = sides[side]
        offset = (group.index(port) - (len(group) - 1) / 2) * PITCH
        if side in ("left", "right"):
            sign = -1 if side == "left" else 1
            x, y = sign * (half_width + STUB), offset
            lines.append(f"L 4 {sign * half_width} {y:g} {x} {y:g} {{}}")
            text = (-half_width + 5, y - 6, 0) if side == "left" else (half_width - 5, y - 6, 1)
        else:
            sign = -1 if side == "top" else 1
            x, y = offset, sign * (half_height + STUB)
            lines.append(f"L 4 {x:g} {sign * half_height:g} {x:g} {y:g} {{}}")
            text = (x - 10, sign * half_height + (5 if side == "top" else -17), 0)
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={direction}}}")
        lines.append(f"T {{{port}}} {text[0]:g} {text[1]:g} 0 {text[2]} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-half_width} {-half_height - 25:g} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-half_width} {half_height + 5:g} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--name", default="tildo")
    args = parser.parse_args()
    print(f"tildo_symbol: reading {args.spice}")
    try:
        order = ports(args.spice.read_text(), args.name)
    except (OSError, ValueError) as error:
        sys.exit(f"tildo_symbol: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(symbol(args.name, order, args.spice.as_posix()))
    print(f"tildo_symbol: wrote {args.output} with pins {' '.join(order)}")


if __name__ == "__main__":
    main()
