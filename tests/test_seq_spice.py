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


# Junctions and wire loads

CELL = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

LIBERTY = """
library (test) {
    capacitive_load_unit(1.0000000000, "pf");
    wire_load("Small") {
      capacitance : 1.42e-05;
      slope : 8.3631;
      fanout_length( 1, 23.2746);
      fanout_length( 2, 32.1136);
      fanout_length( 6, 84.2649);
    }
    default_wire_load : "Small" ;
}
"""


def test_spice_numbers_read_their_suffix():
    assert seq_spice.spice_number("420000u") == pytest.approx(0.42)
    assert seq_spice.spice_number("1e+06u") == pytest.approx(1.0)
    assert seq_spice.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(ValueError):
        seq_spice.spice_number("wide")


def test_junctions_follow_the_width():
    geometry = seq_spice.junctions(0.42)
    assert geometry["ad"] == pytest.approx(0.1218) and geometry["as"] == pytest.approx(0.1218)
    assert geometry["pd"] == pytest.approx(1.42) and geometry["ps"] == pytest.approx(1.42)
    with pytest.raises(ValueError):
        seq_spice.junctions(0)


def test_kit_cells_are_cut_at_their_ends():
    cells = seq_spice.kit_cells(KIT + CELL)
    assert set(cells) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1"}
    assert "X1 VPWR" in cells["sky130_fd_sc_hd__inv_1"]
    assert "conb" not in cells["sky130_fd_sc_hd__inv_1"]


def test_annotated_cell_is_renamed_and_every_transistor_gets_junctions():
    text = seq_spice.annotated_cell(CELL, "tildo_seq__inv_1")
    assert text.startswith(".subckt tildo_seq__inv_1 A VGND VNB VPB VPWR Y\n")
    assert text.rstrip().endswith(".ends tildo_seq__inv_1")
    assert "w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in text
    assert "w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in text
    assert "sky130_fd_sc_hd__inv_1" not in text


BUFFER = """.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X a_27_47# a_9_9# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_9_9# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_inner_nets_get_wire_loads_by_gates_and_diffusions():
    text = seq_spice.annotated_cell(BUFFER, "tildo_seq__buf_1")
    assert "cwire0 a_27_47# VGND 1.450f" in text
    assert "cwire1 a_9_9# VGND 0.100f" in text
    assert text.count("cwire") == 2


def test_inner_wire_loads_need_a_ground_port():
    with pytest.raises(ValueError):
        seq_spice.annotated_cell(BUFFER.replace(" VGND VNB ", " VSS VSUB ", 1), "tildo_seq__buf_1")


def test_annotated_cell_refuses_a_transistor_without_a_plain_width():
    with pytest.raises(ValueError):
        seq_spice.annotated_cell(CELL.replace("w=650000u ", ""), "tildo_seq__inv_1")
    with pytest.raises(ValueError):
        seq_spice.annotated_cell(CELL.replace("l=150000u\n", "l=150000u ad=0.1\n", 1), "tildo_seq__inv_1")


def test_wire_load_comes_from_the_default_model():
    load = seq_spice.wire_load(LIBERTY)
    assert load["ff_per_um"] == pytest.approx(0.0142)
    assert seq_spice.wire_capacitance_ff(1, load) == pytest.approx(0.3305, abs=1e-3)
    assert seq_spice.wire_capacitance_ff(8, load) == pytest.approx((84.2649 + 2 * 8.3631) * 0.0142)
    assert seq_spice.wire_capacitance_ff(0, load) == 0.0


def test_wire_load_without_a_default_or_a_unit_fails():
    with pytest.raises(ValueError):
        seq_spice.wire_load(LIBERTY.replace('default_wire_load : "Small" ;', ""))
    with pytest.raises(ValueError):
        seq_spice.wire_load(LIBERTY.replace('capacitive_load_unit(1.0000000000, "pf");', ""))
    with pytest.raises(ValueError):
        seq_spice.wire_load(LIBERTY.replace('"Small") {', '"Large") {'))


def test_nets_get_wire_loads_by_fanout_and_cells_their_copies():
    cells = {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [8], "A": [3]},
               "port_directions": {"A": "input", "Y": "output"}},
        "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4], "A": [8]},
               "port_directions": {"A": "input", "Y": "output"}},
        "u3": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [5], "A": [8]},
               "port_directions": {"A": "input", "Y": "output"}},
    }
    load = seq_spice.wire_load(LIBERTY)
    copies = {"sky130_fd_sc_hd__inv_1": "tildo_seq__inv_1"}
    text = seq_spice.to_spice(netlist(cells), "tildo_seq", seq_spice.kit_ports(KIT), copies, load)
    assert "x0 EN VSS VSS VIN VIN n7_y tildo_seq__inv_1" in text
    assert "sky130_fd_sc_hd__inv_1" not in text
    assert "cwire_n7_y n7_y VSS 0.456f" in text
    assert "cwire_en EN VSS 0.330f" in text
    assert "cwire_bias_en BIAS_EN VSS 0.330f" in text
