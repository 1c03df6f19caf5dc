# Sequencer synthesis to sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SEQ_OUT)

# Read the kit's cells as black boxes
read_liberty -lib $liberty
read_slang rtl/tildo_seq.sv --top tildo_seq

# Map to the kit's flops and gates
synth -top tildo_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Write the netlist
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $out/tildo_seq.v
write_json $out/tildo_seq.json
