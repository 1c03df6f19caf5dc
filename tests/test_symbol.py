# Macro symbol tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import tildo_symbol  # noqa: E402

SPICE = ".subckt tildo VIN VSS VOUT VREF EN CLK READY\n.ends tildo\n"
LABELS = {"VIN": (0, -80, 0), "VSS": (0, 80, 0), "VOUT": (100, -20, 1), "VREF": (-100, -40, 0),
          "EN": (-100, 0, 0), "CLK": (-100, 40, 0), "READY": (100, 20, 1)}


def test_pins_follow_the_subcircuit_in_order():
    order = tildo_symbol.ports(SPICE, "tildo")
    text = tildo_symbol.symbol("tildo", order, "cells/tildo.spice")
    names = [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5")]
    assert names == ["VIN", "VSS", "VOUT", "VREF", "EN", "CLK", "READY"]
    assert "{name=VOUT dir=out}" in text and "{name=EN dir=in}" in text


@pytest.mark.parametrize("spice", [SPICE.replace("tildo VIN", "other VIN"), SPICE.replace(" READY", " READY TEST"),
                                   SPICE.replace(" CLK", "")])
def test_missing_subcircuit_or_other_ports_fail(spice):
    with pytest.raises(ValueError):
        tildo_symbol.ports(spice, "tildo")


def test_xschem_netlists_the_symbol_in_port_order(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    text = tildo_symbol.symbol("tildo", tildo_symbol.ports(SPICE, "tildo"), "cells/tildo.spice")
    (tmp_path / "tildo.sym").write_text(text)

    # place the symbol with a named label on every pin
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {tildo.sym} 0 0 0 0 {name=x1}"]
    for index, (port, (x, y, flip)) in enumerate(LABELS.items()):
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} lab=net_{port.lower()}}}")
    (tmp_path / "top.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "xschemrc").write_text(f'set XSCHEM_LIBRARY_PATH "$XSCHEM_SHAREDIR/xschem_library:{tmp_path}"\n'
                                       "set undo_type memory\n")
    (tmp_path / "home" / ".xschem").mkdir(parents=True)

    # xschem's exit code counts warnings, so the netlist itself is judged
    subprocess.run([xschem, "-n", "-s", "-x", "-q", "-o", str(tmp_path), "--rcfile", str(tmp_path / "xschemrc"),
                    str(tmp_path / "top.sch")], cwd=tmp_path, env={"HOME": str(tmp_path / "home"), "PATH": "/usr/bin:/bin"},
                   capture_output=True, timeout=120)
    netlist = (tmp_path / "top.spice").read_text()
    assert "x1 net_vin net_vss net_vout net_vref net_en net_clk net_ready tildo" in netlist
