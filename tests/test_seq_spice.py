# Sequencer netlist writer tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seq_spice  # noqa: E402

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(cells, extra_ports=()):
    ports = {name: {"direction": "input", "bits": [index + 2]} for index, name in enumerate(["clk", "en"])}
    ports |= {name: {"direction": "output", "bits": [index + 4]} for index, name in enumerate(["bias_en", "ldo_en", "bypass", "ready"])}
    for name, bit in extra_ports:
        ports[name] = {"direction": "input", "bits": [bit]}
    return {"modules": {
        "tildo_seq": {"ports": ports, "cells": cells, "netnames": {"$7\\y": {"bits": [8], "hide_name": 1}}},
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output"}, "LO": {"direction": "output"}}},
    }}


def test_pins_follow_the_kit_order():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4], "A": [3]}}}
    text = seq_spice.to_spice(netlist(cells), "tildo_seq", seq_spice.kit_ports(KIT))
    assert ".subckt tildo_seq VIN VSS CLK EN BIAS_EN LDO_EN BYPASS READY" in text
    assert "x0 EN VSS VSS VIN VIN BIAS_EN sky130_fd_sc_hd__inv_1" in text


def test_inner_nets_get_names_that_start_with_a_letter():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [8], "A": [3]}}}
    text = seq_spice.to_spice(netlist(cells), "tildo_seq", seq_spice.kit_ports(KIT))
    assert " n7_y " in text


def test_unused_tie_output_gets_its_own_net():
    cells = {"u1": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [7]}}}
    text = seq_spice.to_spice(netlist(cells), "tildo_seq", seq_spice.kit_ports(KIT))
    assert "x0 VSS VSS VIN VIN READY unused0_lo sky130_fd_sc_hd__conb_1" in text


def test_constant_on_a_pin_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4], "A": ["1"]}}}
    with pytest.raises(ValueError):
        seq_spice.to_spice(netlist(cells), "tildo_seq", seq_spice.kit_ports(KIT))


def test_open_input_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4]}}}
    with pytest.raises(ValueError):
        seq_spice.to_spice(netlist(cells), "tildo_seq", seq_spice.kit_ports(KIT))


def test_cell_missing_from_the_kit_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {"Y": [4]}}}
    with pytest.raises(ValueError):
        seq_spice.to_spice(netlist(cells), "tildo_seq", seq_spice.kit_ports(KIT))


def test_extra_port_fails():
    with pytest.raises(ValueError):
        seq_spice.to_spice(netlist({}, [("test", 9)]), "tildo_seq", seq_spice.kit_ports(KIT))
