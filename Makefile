# Tildo build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BENCHES = system noise accuracy load_step stability power_down psrr bias_startup

.PHONY: all seq unit sim signoff test plots clean

all: seq

seq: build/seq/tildo_seq.spice

build/seq/tildo_seq.json: rtl/tildo_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	SEQ_OUT=build/seq yosys -q -l build/seq/yosys.log -c scripts/synth_seq.tcl

build/seq/tildo_seq.spice: build/seq/tildo_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(KIT_SPICE) $(KIT_LIBERTY) $@

unit:
	$(PYTHON) -m pytest -q tests

sim: seq
	$(SIGNOFF) sim signoff/tildo.toml $(BENCHES) --corner tt

signoff: seq
	$(SIGNOFF) run signoff/tildo.toml

test: unit signoff

# Plots for the documents, from fresh typical-corner runs
RUNS = build/signoff/tildo.sim
plots: seq
	$(SIGNOFF) sim signoff/tildo.toml stability --corner tt
	$(SIGNOFF) sim signoff/tildo.toml system --corner tt
	$(PYTHON) scripts/plot_figures.py --label "signoff sim at tt, schematic, $(shell date +%F)" \
		--system $(RUNS).system/spec/system/tt_iload_450u \
		--stability $(foreach load,10u 70u 450u,$(RUNS).stability/spec/stability/tt_iload_$(load))

clean:
	rm -rf build
