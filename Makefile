# Tildo build and checks

SHELL = /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# One simulation a core, leaving two cores for the rest of the machine, at most six, and two on a
# machine of two cores, where make and signoff themselves need little
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); jobs=$$((cores - 2)); [ $$jobs -lt 2 ] && jobs=$$((cores < 2 ? cores : 2)); \
	[ $$jobs -gt 6 ] && jobs=6; echo $$jobs)
BENCHES = system noise accuracy load_step stability power_down psrr bias_startup line pushing

.PHONY: all seq layout macro symbol flow unit sim logic packet signoff test plots characterise corners clean

all: seq

seq: build/seq/tildo_seq.spice build/seq/tildo_seq_cells.spice

# Place and route the sequencer and time it at the slow and fast corners
ROUTED = build/flow/results/sky130hd/tildo_seq/base
$(ROUTED)/6_final.v $(ROUTED)/6_final.spef $(ROUTED)/6_final.gds &: rtl/tildo_seq.sv scripts/flow_seq.py $(wildcard flow/tildo_seq/*)
	time $(PYTHON) scripts/flow_seq.py --work build/flow

flow: $(ROUTED)/6_final.v

# Netlists of the routed sequencer: annotated for the clocked testbenches, plain kit cells for LVS
build/seq/tildo_seq.json: $(ROUTED)/6_final.v scripts/seq_netlist.tcl
	mkdir -p build/seq
	SEQ_NETLIST=$< SEQ_JSON=$@ yosys -q -l build/seq/yosys.log -c scripts/seq_netlist.tcl

build/seq/tildo_seq.spice: build/seq/tildo_seq.json $(ROUTED)/6_final.spef scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(KIT_SPICE) $@ --spef $(ROUTED)/6_final.spef

build/seq/tildo_seq_cells.spice: build/seq/tildo_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(KIT_SPICE) $@

BLOCKS = $(patsubst layout/%.py,%,$(wildcard layout/tildo_*.py))
layout: $(foreach block,$(BLOCKS),build/layout/$(block).gds)

build/layout/%.gds: layout/%.py layout/kit_shapes.py
	$(PYTHON) layout/$*.py $@

# Assemble the hard macro from the drawn blocks and the routed sequencer, and write its LEF abstract
# and a fresh symbol to compare with the committed one
macro: build/layout/tildo.gds build/layout/tildo.lef build/xschem/tildo.sym

# Symbol of the macro for xschem
symbol: xschem/tildo.sym

xschem/tildo.sym build/xschem/tildo.sym: cells/tildo.spice scripts/tildo_symbol.py
	$(PYTHON) scripts/tildo_symbol.py cells/tildo.spice $@

build/layout/tildo.gds: layout/tildo.py layout/kit_shapes.py $(foreach block,$(BLOCKS),build/layout/$(block).gds) \
		$(ROUTED)/6_final.gds $(ROUTED)/6_final.v
	$(PYTHON) layout/tildo.py $@

build/layout/tildo.lef: build/layout/tildo.gds scripts/macro_lef.tcl
	MACRO_GDS=$< MACRO_LEF=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		scripts/macro_lef.tcl > build/layout/tildo_lef.log 2>&1 || { tail -20 build/layout/tildo_lef.log; exit 1; }
	@tail -1 build/layout/tildo_lef.log

unit:
	$(PYTHON) -m pytest -q tests

sim: seq
	$(SIGNOFF) sim signoff/tildo.toml $(BENCHES) --corner tt

# Sequencer testbench and reset test in Icarus
logic:
	$(PYTHON) scripts/logic.py

# Model over one packet, with parameters such as PACKET_ARGS="+t_rise_us=2.5 +seed=3"
PACKET_ARGS ?=
packet:
	$(PYTHON) scripts/logic.py --packet $(PACKET_ARGS)

# Run every configuration, and time each, even after one fails
signoff: seq layout macro
	status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		time $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

test: unit signoff

# Plots for the documents, from fresh runs at tt, and at every corner for the supply rejection and the line
# step. The stability mismatch samples and the system run at 10 uA are left out because no plot uses them.
RUNS = build/signoff/tildo.sim
PLOT_SIM = $(SIGNOFF) sim signoff/tildo.toml --corner tt -j $(SIGNOFF_JOBS)
plots: seq layout macro
	$(PYTHON) layout/tildo_core.py build/layout/tildo_core.gds doc/plots/core_layout.png
	$(PYTHON) layout/tildo.py build/layout/tildo.gds doc/plots/macro_layout.png
	$(PLOT_SIM) stability --samples 0
	$(PLOT_SIM) load_step
	$(PLOT_SIM) noise
	$(PLOT_SIM) system --at iload=450u
	$(SIGNOFF) sim signoff/tildo.toml psrr -j $(SIGNOFF_JOBS)
	$(SIGNOFF) sim signoff/tildo.toml line --at vdd=1.62 -j $(SIGNOFF_JOBS)
	$(PYTHON) scripts/plot_figures.py --label "signoff sim, extracted blocks, commit $(shell git rev-parse --short HEAD), $(shell date +%F)" \
		--system $(RUNS).system/spec/system/tt_iload_450u \
		--load-step $(RUNS).load_step/spec/load_step/tt_iload_10u_iload_high_450u_t_edge_1u \
		--noise $(RUNS).noise/spec/noise/tt_iload_450u \
		--stability $(foreach load,10u 70u 450u,$(RUNS).stability/spec/stability/tt_iload_$(load)) \
		--psrr $(foreach corner,tt ss_cold ff_hot,$(RUNS).psrr/spec/psrr/$(corner)_iload_450u) \
		--line $(foreach corner,tt ss_cold ff_hot,$(RUNS).line/spec/line/$(corner)_iload_450u_vdd_1.62)

# Datasheet figures at the three corners, which no row gates. signoff sim fails where a figure misses a
# row's limit, as the undershoot does with 100 ns edges, so its status is ignored here and the table script
# fails instead on any run or figure that is missing. The runs are removed first, so that none is stale.
CHARACTERISE_BENCHES = dropout zout load_step stability power_down
CHARACTERISE_SIM = $(SIGNOFF) sim signoff/tildo.toml --corner tt,ss_cold,ff_hot -j $(SIGNOFF_JOBS)
CHARACTERISE_LABEL = signoff sim, extracted blocks, commit $(shell git rev-parse --short HEAD), $(shell date +%F)
characterise: seq layout
	rm -rf $(foreach bench,$(CHARACTERISE_BENCHES),$(RUNS).$(bench))
	-$(CHARACTERISE_SIM) dropout --at iload=450u
	-$(CHARACTERISE_SIM) zout --at iload=10u,450u
	-$(CHARACTERISE_SIM) load_step --at iload=10u --at iload_high=450u --at t_edge=100n
	-$(CHARACTERISE_SIM) stability --samples 30 --at iload=10u
	-$(CHARACTERISE_SIM) power_down --at clock_stop=0,1
	$(PYTHON) scripts/characterise.py --label "$(CHARACTERISE_LABEL)"
	$(PYTHON) scripts/plot_figures.py --label "$(CHARACTERISE_LABEL)" \
		--zout $(foreach corner,tt ss_cold ff_hot,$(foreach load,10u 450u,$(RUNS).zout/spec/zout/$(corner)_iload_$(load)))

# Crossings of supply, temperature and process outside the locked corners, without the clocked benches
corners: seq layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) scripts/corners.py

clean:
	rm -rf build
