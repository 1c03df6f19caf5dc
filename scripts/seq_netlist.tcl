# Routed sequencer netlist to JSON
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Read the flow's final netlist over the kit's cells
read_liberty -lib $liberty
read_verilog $::env(SEQ_NETLIST)
hierarchy -check -top tildo_seq
check -assert
write_json $::env(SEQ_JSON)
