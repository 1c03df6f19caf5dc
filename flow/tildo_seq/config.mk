# Sequencer flow configuration

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tildo_seq
export DESIGN_NICKNAME = tildo_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tildo_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Read the RTL with slang, as scripts/synth_seq.tcl does, so that the routed block and the
# simulated netlist come from one elaboration
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Repair timing at both Liberty extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.2 ns. With 0.1 ns, the 5% derate of the final timing left the removal
# checks under 0.1 ns at the fast corner.
export HOLD_SLACK_MARGIN = 0.2

# Signal pins on the edge that faces the macro's channel
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

# Keep out the clock delay buffers, whose kit layout breaks Magic's licon.8a rule
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2
