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

SPEF = r"""*SPEF "ieee 1481-1999"
*DESIGN "tildo_seq"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _07_
*2 en
*3 count\[0\]

*D_NET *1 0.00125
*CONN
*END

*D_NET *2 0.0004
*END

*D_NET *3 0.0021
*END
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


def test_spef_loads_are_read_in_ff_by_net_name():
    loads = seq_spice.spef_loads(SPEF)
    assert loads == pytest.approx({"_07_": 1.25, "en": 0.4, "count[0]": 2.1})
    assert seq_spice.spef_loads(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))["_07_"] == pytest.approx(0.00125)


def test_spef_without_a_unit_or_nets_or_with_a_garbled_net_fails():
    with pytest.raises(ValueError):
        seq_spice.spef_loads(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(ValueError):
        seq_spice.spef_loads(SPEF.split("*D_NET")[0])
    with pytest.raises(ValueError):
        seq_spice.spef_loads(SPEF.replace("*D_NET *2 0.0004", "*D_NET *2 lots"))
    with pytest.raises(ValueError):
        seq_spice.spef_loads(SPEF.replace("*D_NET *2 0.0004", "*D_NET *9 0.0004"))


def test_nets_get_their_routed_loads_and_cells_their_copies():
    cells = {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [8], "A": [3]},
               "port_directions": {"A": "input", "Y": "output"}},
        "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4], "A": [8]},
               "port_directions": {"A": "input", "Y": "output"}},
    }
    design = netlist(cells)
    design["modules"]["tildo_seq"]["netnames"] |= {"_07_": {"bits": [8]}, "en": {"bits": [3]}, "bias_en": {"bits": [4]}}
    loads = {"_07_": 1.25, "en": 0.4, "bias_en": 0.75}
    copies = {"sky130_fd_sc_hd__inv_1": "tildo_seq__inv_1"}
    text = seq_spice.to_spice(design, "tildo_seq", seq_spice.kit_ports(KIT), copies, loads)
    assert "x0 EN VSS VSS VIN VIN n07 tildo_seq__inv_1" in text
    assert "sky130_fd_sc_hd__inv_1" not in text
    assert "cwire_n07 n07 VSS 1.250f" in text
    assert "cwire_en EN VSS 0.400f" in text
    assert "cwire_bias_en BIAS_EN VSS 0.750f" in text


def test_net_without_a_routed_load_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4], "A": [3]}}}
    design = netlist(cells)
    design["modules"]["tildo_seq"]["netnames"] |= {"en": {"bits": [3]}, "bias_en": {"bits": [4]}}
    with pytest.raises(ValueError):
        seq_spice.to_spice(design, "tildo_seq", seq_spice.kit_ports(KIT), loads={"en": 0.4})
