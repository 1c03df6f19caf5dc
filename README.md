# Tildo

Tildo is a capless, low-noise 1.2 V LDO hard macro in SKY130. It supplies the power oscillator of a
duty-cycled Bluetooth Low Energy transmitter, where supply noise turns into phase noise and frequency drift.
The regulator's 0.6 V reference is therefore filtered by a large RC during the packet. That filter would
take hundreds of microseconds to charge, so a transmission gate bypasses its resistor during wake-up and
opens once the output has settled. A sequencer on the 16 MHz clock steps the macro through bias, bypass,
release and ready, and READY rises about 11.2 us after EN.

```
 VREF --[10k, bench]--+--[ R_f 8 MOhm ]--+-- VREF_F --> EA (+)                VIN
                      +----[ bypass ]----+                |                    |
                                     C_f 20 pF            EA -- X/G2 --> VG --> pass --+-- VOUT
                                                          (-) FB <-- divider <---------+    |
 EN, CLK --> tildo_seq --> BIAS_EN, LDO_EN, BYPASS, READY    IBIAS <-- bias   discharge --+  load

 second stage: pair G2 vs VREF_F, tail gate <-- [8 MOhm, 1 pF to VIN, shorted while BYPASS] <-- IBIAS
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | Input supply of every block, the sequencer included |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | Regulated output for 10 to 450 uA beside 100 pF of MIM decoupling |
| VREF | input | 0.6 V | Reference, 10 kOhm source resistance |
| EN | input | VIN logic | Enable, asynchronous to CLK. It must be low while VIN ramps. |
| CLK | input | VIN logic | 16 MHz |
| READY | output | VIN logic | High once the output has settled and the filter is quiet |

## Blocks

| Cell | File | Contents |
|---|---|---|
| tildo_ea | cells/tildo_ea.spice | Symmetric OTA with a pfet_01v8_lvt pair on a tail that tracks the load (3 uA fixed, 27 uA more for the first few us of SETTLE, and a 1:53 copy of the pass current); a second stage that compares G2 with VREF_F in a pfet_01v8_lvt pair on a 20 uA tail, whose gate is filtered from IBIAS by 8 MOhm and 1 pF and shorted while BYPASS is high; a 15 pF Miller capacitor with a 2.6 kOhm nulling resistor from VOUT to X; a release catch that sinks VOUT once FB sits about 8 mV above VREF_F |
| tildo_pass | cells/tildo_pass.spice | 400/0.35 pfet_01v8 pass device with its 1:28.6 gate diode, 120 kOhm res_high_po divider with a 10 pF feed-forward capacitor across its top half, light-load bleed of about 20 uA that fades out above about 120 uA |
| tildo_filter | cells/tildo_filter.spice, layout/tildo_filter.py | 8 MOhm res_xhigh_po over the substrate and 20 pF cap_mim_m3_1, with a transmission-gate bypass |
| tildo_bias | cells/tildo_bias.spice, layout/tildo_bias.py | Beta multiplier with start-up, 2 uA into the amplifier's bias diode; IBIAS lifted to VIN while BIAS_EN is low |
| tildo_discharge | cells/tildo_discharge.spice, layout/tildo_discharge.py | 1.6/0.5 switch from VOUT to VSS while LDO_EN is low |
| tildo_seq | rtl/tildo_seq.sv, flow/tildo_seq/ | Sequencer, placed and routed by the kit's stock flow and simulated as the routed netlist of the kit's cells |
| tildo_core | cells/tildo_core.spice, layout/tildo_core.py | The drawn core: tildo_ea and tildo_pass in one layout cell |
| tildo_model | model/tildo_model.sv | Real-number model of the macro around the sequencer RTL, for Icarus (`doc/model.rst`) |
| tildo_ldo | cells/tildo_ldo.spice | The analog blocks wired together |
| tildo | cells/tildo.spice, layout/tildo.py, xschem/tildo.sym | The hard macro: tildo_ldo and the sequencer, with its LEF abstract and symbol |

Every drawn block shares the kit device shapes of `layout/kit_shapes.py`.

The sequence is OFF (EN low, bypass closed, output discharged), BIAS for 16 cycles, SETTLE for 144 cycles
with the regulator on and the bypass closed, RELEASE for 16 cycles with the bypass open, and READY. EN low
resets every flop at once. The clock passes a kit clock-gate cell and stops while EN is low and in READY.

## Results

The figures below come from the whole `signoff run` of every configuration in the CI run on a clean clone
of commit 1c3699c (2026-12-21). Each figure is the worst over the corners that the row names: tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). "Extracted
blocks" means that the core, the filter, the bias and the discharge were each simulated as their C-only
extraction and the sequencer as its routed netlist of the kit's cells, with the flow's wire loads. Only
the testbenches' own drivers (the kit buffers on the enables and the clock, the load and the reference
source) are not part of a layout, which is why signoff labels these rows "on the schematic". Every row is
met and every configuration ends `SIGNOFF PASS`.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Output noise, 10 kHz to 1 MHz, quiet mode, 450 uA | at most 120 uVrms | 53.3 uVrms | ff_hot | extracted blocks | met |
| Enable to within 1% of final, 450 uA | at most 10 us | 6.04 us | ss_cold | extracted blocks | met |
| Highest output from enable to the end of the run, 450 uA | at most 1.26 V | 1.2016 V | ss_cold | extracted blocks | met |
| Output level over load and supply | 1.164 to 1.236 V | 1.1965 to 1.2005 V | ff_hot, 10 uA, 1.98 V | extracted blocks | met |
| Output level with mismatch, mean and 3 sigma of 30 samples | 1.164 to 1.236 V | 1.1873 to 1.2126 V | ff_hot and ss_cold, 450 uA | extracted blocks | met |
| Undershoot, 10 to 450 uA in 1 us | at most 100 mV | 68.8 mV | ss_cold | extracted blocks | met |
| Phase margin, 10 to 450 uA | at least 45 deg | 52.0 deg | ff_hot, 10 uA | extracted blocks | met |
| Phase margin at 10 uA with mismatch, 30 samples at each corner | at least 45 deg | 48.1 deg | ff_hot, sample 17 | extracted blocks | met |
| Quiescent current in READY, tt | at most 100 uA | 87.2 uA | tt, 450 uA | extracted blocks | met |
| Power-down current, clock running | at most 2 uA | 0.73 uA | ff_hot | extracted blocks | met |
| Output error from READY on, tt (function_tt) | at most 1% | 0.028% | tt, 450 uA | extracted blocks | met |
| Output error from READY on (function) | at most 1% | 0.036% | ff_hot, 450 uA | extracted blocks | met |
| Bias start-up to within 10%, IBIAS loaded by the core | at most 1 us | 0.200 us | ss_cold | extracted blocks | met |
| Bias start-up with mismatch, 30 samples at tt | at most 1 us | 0.156 us | tt, sample 16 | extracted blocks | met |
| Discharge to 10 mV at -20 and 85 C, tildo_ldo | at most 3 us | 1.99 us | ss_cold, 85 C | extracted blocks | met |
| Model wake-up time against the transistors, tt | at most 10% | 0.90% | tt | model against the extracted blocks | met |
| Logic testbench failures and unknown outputs after reset | 0 | 0 and 0 | | model and RTL in Icarus | met |
| Sequencer slack at slow and fast corners, 5% derate, and flow violations | at least 0 ns, 0 | 0.8015 ns slow, 0.2232 ns fast, 0 violations | fast corner | routed sequencer | met |
| Load release, highest output after 450 to 10 uA in 1 us | at most 1.26 V | 1.2464 V | tt | extracted blocks | met |
| Ring cycles after the load's rise and after its fall | 0 | 0 and 0 | every corner | extracted blocks | met |
| READY time, both wake-ups | 11.0 to 11.3 us | 11.139 to 11.140 us | every corner | extracted blocks | met |
| Line step, 100 mV on VIN with 1 us edges, from 1.62 and 1.88 V | at most 10 mV | 1.48 mV | ss_cold, from 1.62 V | extracted blocks | met |
| Carrier shift from the line step at the oscillator's current | at most 50 kHz | 34.6 kHz | ss_cold | extracted blocks | met |
| Carrier phase noise at 1 MHz from the output noise | at most -124.5 dBc/Hz | -126.19 dBc/Hz | ss_cold | extracted blocks | met |
| Supply rejection at 100 kHz, 450 uA (stretch) | at least 30 dB | 39.5 dB | ss_cold | extracted blocks | met |
| Release step over 20 us after release, 450 uA (stretch) | at most 1 mV | 0.285 mV | ff_hot | extracted blocks | met |
| Power-off current of the extracted macro, EN low, clock running | at most 2 uA | 0.55 uA | ff_hot | macro extracted whole | met |

The rows from the load release to the carrier phase noise are the project's own rows in
`signoff/tildo.toml` (the ring cycles stand for step_ringing and release_ringing, the READY time for
ready_time and ready_time_early), as are the two mismatch rows and discharge_time, and the last row is the
macro's own row in `signoff/tildo_macro.toml`. Note that the output error from READY on and the release
step carry about 0.6 mV peak to peak of numerical wander from the device bypass that the clocked
testbenches use (Testbenches, below).

The release step is held at 450 uA only. It is missed at 10 uA at ss_cold, where the output is still
settling when the bypass opens: 4.15 mV in `signoff sim signoff/tildo.toml system --corner ss_cold --at
iload=10u` on commit d576b93. The datasheet (Electrical characteristics) defines the figure, and
signoff/pending lists the miss.

The phase margin with mismatch runs at every corner and is worst at ff_hot. The bias start-up with
mismatch runs at tt, and `signoff sim` on commit 3679230 gave 0.089 to 0.211 us over 30 samples at
ss_cold, where it is worst. The bias alone
(`signoff sim signoff/tildo_bias.toml bias_alone --corner ss_cold --samples 30`) gave 1.200 to 1.703 uA
over its 30 samples, so the block row bias_current (1.4 to 2.9 uA) holds the nominal design only, and no
row holds the bias current in mismatch.

The loop was reworked for the oscillator's load (Supply rejection attempts, Loop levers at the
oscillator's load, and the design notes). Its design targets, which gate nothing, stand as follows in the
same CI run unless another run is named.

| Target | Aim | Figure |
|---|---|---|
| Phase margin at 10, 70 and 450 uA, every corner | at least 50 deg | 52.0 deg (ff_hot, 10 uA) |
| Carrier shift from the line step | at most 35 kHz | 34.6 kHz (ss_cold) |
| Carrier phase noise at 1 MHz | at most -125.5 dBc/Hz | -126.19 dBc/Hz (ss_cold) |
| Output noise | at most 60 uVrms | 53.3 uVrms (ff_hot) |
| Quiescent current at tt, 450 and 10 uA | at most 88 and 70 uA | 87.2 and 66.7 uA |
| Wake-up at ss_cold | at most 8 us | 6.04 us |
| Load release | at most 1.25 V | 1.2464 V (tt) |
| Settled power-down current at ff_hot, clock running | at most 0.3 uA | 0.397 uA (`make characterise` on commit 1c3699c), missed |

The settled power-down current is mostly the sequencer's clock gate and leakage at 85 C: the macro held
off with EN low from the start draws 0.55 uA there. The older targets of 80 uA of quiescent current and
40 dB of rejection at 100 kHz are missed at 450 uA (87.2 uA) and at ss_cold (39.5 dB).

### Supply rejection and the oscillator

The second stage compares G2 with the filtered reference VREF_F in a pair whose tail gate is filtered from
IBIAS, so VIN ripple no longer reaches the drive branch directly (doc/psrr_attempts.rst). The first stage's
tail tracks the pass current, and a 10 pF capacitor across the divider's top half raises the loop gain
from a few hundred kHz, which together bring the line step at ss_cold from 3.26 to 1.54 mV at the
oscillator's current. The drawn core now loses 0.6 to 1.0 dB of rejection at 100 kHz against its
schematic, against 3.2 dB before, because the tail filter's node no longer runs over the substrate.

![Supply rejection at the three corners](doc/plots/psrr.png)

![Line step at the three corners](doc/plots/line_step.png)

The pushing testbench loads a lumped 2.4 GHz LC oscillator model and turns the regulator's figures into
carrier error through the oscillator's own pushing K.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Oscillator frequency at 1.2 V | 2.4022 GHz | 2.4025 GHz | 2.4006 GHz |
| Oscillator current at 1.2 V | 452 uA | 399 uA | 503 uA |
| Pushing K | 18.3 MHz/V | 22.5 MHz/V | 12.4 MHz/V |
| Output step for 100 mV on VIN at that current, from the corner's supply or 1.88 V | 1.06 mV | 1.54 mV | 0.96 mV |
| Carrier shift from that step | 19.4 kHz | 34.6 kHz | 11.9 kHz |
| Output noise density at 1 MHz | 32.7 nV/rtHz | 30.9 nV/rtHz | 36.1 nV/rtHz |
| Phase noise that it adds at 1 MHz | -127.47 dBc/Hz | -126.19 dBc/Hz | -129.97 dBc/Hz |
| Supply rejection at 100 kHz and 1 MHz | 42.5 and 32.1 dB | 39.5 and 28.9 dB | 43.5 and 33.4 dB |

The oscillator's figures and the supply rejection come from the CI run named in Results.

### Hard macro

The macro is one layout, `build/layout/tildo.gds`, which `make macro` assembles with `layout/tildo.py`
from the four drawn blocks and the routed sequencer's GDS. The blocks stand in one row with their top
edges aligned: the core, the filter beside the core's VREF_F pin, the bias, the discharge and the
sequencer, which is turned over so that its pins face up like the others. Every block brings its pins out
on metal 3 at its top edge. Above the row, a channel of metal 2 tracks (1.6 um for VIN, VSS and VOUT,
0.4 um for the rest) joins them through metal 3 stubs, with VREF_F between VSS and VIN and away from the
switching nets. VIN and VSS run as 4 um rings round the whole, VIN inside, on metal 4 up the sides and
metal 5 across, and the sequencer's metal 5 supply stripes run out to them. The signal ports and VOUT
rise on metal 4 to the top edge beside the pins that they serve. `make macro` also writes the LEF
abstract `build/layout/tildo.lef` with Magic (`scripts/macro_lef.tcl`), and `make symbol` the xschem
symbol `xschem/tildo.sym`, which is committed and written by `scripts/tildo_symbol.py` from
`cells/tildo.spice`.

![Layout of the macro](doc/plots/macro_layout.png)

The macro measures 482.1 by 299.1 um (144,182 um2). Its pins are all on metal 4.

| Port | Pin on metal 4 | Position (um, from the lower left corner) |
|---|---|---|
| VIN | the inner ring, 4 um wide | left side at x = 6.0 to 10.0, and round the macro |
| VSS | the outer ring, 4 um wide | left side at x = 0 to 4.0, and round the macro |
| VOUT | 3.2 um riser | x = 176.4 to 179.6 at the top edge |
| VREF | 0.6 um riser | x = 324.7 to 325.3 at the top edge |
| READY | 0.6 um riser | x = 453.4 to 454.0 at the top edge |
| CLK | 0.6 um riser | x = 457.4 to 458.0 at the top edge |
| EN | 0.6 um riser | x = 461.4 to 462.0 at the top edge |

Every block is signed off on its own, and the macro as a whole, each in a configuration of kind analog.
The main configuration, `signoff/tildo.toml`, then simulates the extractions of the core, the filter,
the bias and the discharge, and the routed sequencer as its netlist, in every testbench that holds them.
The figures below come from `signoff run` of each configuration in the CI run on a clean clone of commit 1c3699c.

| Configuration | Block | Size | Wiring | Own rows |
|---|---|---|---|---|
| `signoff/tildo_core.toml` | tildo_core | 248.8 by 251.9 um | 3.64 pF | core_level, the output of the core alone with a 2 uA bias sink and a 450 uA load: 1.1971 to 1.2008 V |
| `signoff/tildo_filter.toml` | tildo_filter | 53.2 by 211.1 um | 897 fF | filter_settle, the reference step to VREF_F within 0.1% with the bypass closed, at most 3 us: 2.42 us at ss_cold (1.78 us at tt) |
| `signoff/tildo_bias.toml` | tildo_bias | 61.8 by 53.4 um | 286 fF | bias_current, 1.4 to 2.9 uA: 1.419 to 2.837 uA (2.009 uA at tt); bias_start, at most 1 us: 0.204 us at ss_cold |
| `signoff/tildo_discharge.toml` | tildo_discharge | 14.0 by 9.7 um | 9.4 fF | discharge_time of the block alone at -20 and 85 C, at most 3 us: 1.51 us at ss_cold and 85 C |
| `signoff/tildo_macro.toml` | tildo | 482.1 by 299.1 um | 5.89 pF | macro_power_off, the VIN current with EN low and the clock running, at most 2 uA: 0.55 uA at ff_hot (0.24 uA at tt) |

Each passes zero DRC errors in KLayout's deck and Magic's full rules, an LVS match and C-only extraction.
The macro's LVS matches 1,108 devices of the whole layout against `cells/tildo.spice`, with the routed
sequencer as the kit's cells (`build/seq/tildo_seq_cells.spice`), its LEF abstract is checked against the
layout, and its committed symbol against a fresh one. The core's VIN, VOUT and VSS run as 1.6 um straps
with via arrays rated above 4 mA, and the divider is tapped at the VOUT pin (`doc/design_notes.rst`, Power
straps). In the macro, VOUT reaches its pin through 1.6 um of metal 2 and a 3.2 um metal 4 riser, about
2 ohm outside the loop.

The main configuration has four planted faults: a grounded start-up gate in the bias, in both its
schematic and its layout (bias_startup prints no start-up time), a feedback tap one unit low in both the
schematic and the layout of the core (output_level), a SETTLE count one bit short (the logic testbench),
and the tail filter's switch with its gate on VSS, so that it never opens (carrier_noise). The layout
faults of the block configurations are a misplaced divider tap in the core and one leg of R_f shorted in
the filter, and LVS catches both. The core's configuration also plants the tracking device of the
first-stage tail ten times too wide, in its schematic and its layout, and core_level catches it (the
output runs up to within 30 to 50 mV of VIN).

The datasheet (`doc/datasheet.rst`) gives the ports, the operating conditions, the sequence, every row with
its typical and worst value, and the main curves.

![Two wake-ups at tt and 450 uA](doc/plots/wake_up.png)

![Loop gain at tt](doc/plots/loop_gain.png)

The plots are made by `make plots` (`scripts/plot_figures.py`) from fresh `signoff sim` runs with the
drawn blocks extracted, and each names its run. The layout pictures are drawn by `layout/tildo_core.py` and
`layout/tildo.py`, the same scripts that `make layout` and `make macro` run.

## Using it

You need the sky130A kit under `$PDK_ROOT`, ngspice, Yosys with `read_slang`, Icarus Verilog 13, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, xschem, Python 3 with NumPy, pytest and the
klayout module, Matplotlib (for `make plots` and its tests), and `signoff`, the project's sign-off command. `signoff`
runs every bench at every corner and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | Builds the sequencer netlist and runs every bench of the macro at the typical corner, printing its figures |
| `make test` | Runs what CI runs: the unit tests, the build from source and `signoff run` on every configuration in `signoff/` |
| `make seq` | Places and routes the sequencer if its RTL or flow changed, and writes the routed netlist as `build/seq/tildo_seq.spice` (the kit's cells with junctions and the flow's wire loads, for the testbenches) and `build/seq/tildo_seq_cells.spice` (plain kit cells, for LVS) |
| `make logic` | Runs the logic testbench and the reset test in Icarus and prints `failures` and `unknown_outputs` |
| `make packet` | Runs the real-number model over one packet, with parameters in `PACKET_ARGS` (`doc/model.rst`) |
| `make layout` | Draws the core, the filter, the bias and the discharge into `build/layout/` |
| `make macro` | Assembles the macro into `build/layout/tildo.gds` and writes its LEF abstract `build/layout/tildo.lef` |
| `make symbol` | Writes the xschem symbol `xschem/tildo.sym` from `cells/tildo.spice` |
| `make flow` | Places and routes the sequencer into `build/flow` if its RTL or flow changed, and prints its slack and violations (Sequencer layout, below) |
| `make corners` | Runs the analog benches at the crossings of process, supply and temperature outside the locked corners (`doc/corners.rst`) |
| `make plots` | Renews the plots in `doc/plots` from fresh runs at tt, and at every corner for the supply rejection and the line step |
| `make characterise` | Runs the datasheet's characterisation at the three corners (dropout, output impedance, the 100 ns load edge, the phase margin with mismatch and the power-down current with the clock running and stopped), and writes `doc/characterisation.csv` and the output impedance plot |

CI runs `.ci/run`, which checks for every tool, calls `make test`, prints `signoff/pending` and ends with a
line of passed and failed counts. `make test` runs one simulation a core, leaving two cores for the rest of
the machine and at most six at once (`SIGNOFF_JOBS`, two on a machine of two to four cores), and prints
the time of each configuration's run. The clocked testbenches (system at four operating points,
power_down and the model bench's own wake-up) take most of it, and the longest single run is power_down at
ff_hot, which runs to 90 us with the clock running so that the power-down current settles (about 21
CPU-minutes). The whole CI run on a clean clone of commit 1c3699c took 26 minutes 55 seconds and 111
CPU-minutes (109.2 user, 1.7 system), of which `signoff run signoff/tildo.toml` took 21 minutes 20 seconds
and 97 CPU-minutes, the macro's configuration 3 minutes 14 seconds and 9.4 CPU-minutes, and the flow of
`make seq` 1 minute 24 seconds. `make characterise` ran beside it at the lowest priority. Note that CPU
time on these machines moves by up to 40% with their load.

## Sequencer layout

`make flow` runs `scripts/flow_seq.py`, which places and routes tildo_seq with the stock
OpenROAD-flow-scripts flow for sky130hd, from `flow/tildo_seq/config.mk`, `flow/tildo_seq/constraint.sdc`
and `flow/tildo_seq/io.tcl`, which puts every signal pin on the lower edge. Yosys reads the RTL through
slang. The flow repairs timing at the slow and fast Liberty corners together, with a hold margin of
0.2 ns, on one core, and keeps out the clkdlybuf4s15 delay cells, whose kit layouts break one of Magic's
rules. The routed block is then timed in one OpenROAD session for each corner, with only that corner's
Liberty loaded, the flow's extraction annotated and a 5% derate (`flow/tildo_seq/corner_timing.tcl`). The
antennas are checked on the final database in the first of these sessions. Under signoff, the bench flow
runs the script and its output goes to `$SIGNOFF_DIR/flow`, otherwise to `build/flow`. The bench flow also
fails unless its final netlist equals `build/flow`'s, which is the one that the clocked testbenches
simulate, so the slack rows and the transients judge the same cells. `--reports-only` reads the reports
of the last run again.

`make seq` reads the flow's final netlist (`6_final.v`, which leaves out only the tap and fill cells) with
Yosys (`scripts/seq_netlist.tcl`), and `scripts/seq_spice.py` writes it as SPICE. The testbench netlist
holds its own copy of each kit cell with junction areas, perimeters and estimated inner-net loads, and
loads every net between cells with its capacitance in the flow's SPEF. The routed block has 75 cells: the
logic, three clkbuf_8 clock buffers, three dlygate4sd3_1 hold cells on the synchroniser and five
clkdlybuf4s25_1 delay cells on EN and the outputs.

| Figure | Limit | Value | Source |
|---|---|---|---|
| slack_slow_ns | at least 0 | 0.8015 | sky130_fd_sc_hd__ss_100C_1v60, worst of setup, recovery, hold and removal |
| slack_fast_ns | at least 0 | 0.2232 | sky130_fd_sc_hd__ff_n40C_1v95, the same checks |
| violations | 0 | 0 | the detailed router's DRC report and check_antennas |

The values are from the bench flow in the CI run on a clean clone of commit 1c3699c. One run of the
script took 2.0 CPU-minutes, and two runs gave the same final netlist. The block has 16 flops, because
synthesis merges the LDO_EN flop with the state bit that always equals it, and is placed in a 52.4 by
52.4 um die.

| Constraint | Value | Reason |
|---|---|---|
| Clock on CLK | 62.5 ns | 16 MHz |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | margin for the jitter of the clock source |
| Input drive | sky130_fd_sc_hd__buf_4 | CLK and EN come from outside the macro |
| Output load | 10 fF | the analog inputs take a few fF of gate each, plus wiring |
| EN | false path | asynchronous to CLK, released through the synchroniser |
| Outputs | output delay 0 on CLK | the analog blocks have no clock, so one cycle is a loose bound that still catches a broken route |

## Testbenches

Every sign-off testbench is a plain ngspice deck in `benches/`. Each feeds VREF from 0.6 V behind 10 kOhm,
drives CLK and the enables through kit buffers on a supply of their own, and loads VOUT with a transistor
current sink beside a 100 pF cap_mim_m3_1. Quiet mode means the bias and regulator enabled and the bypass
open. The figures of the transient and AC benches are taken from the data each run writes, by
`benches/measure.py`, whose tests are in `tests/`.

Every testbench of the regulator writes VOUT, because a dead circuit also gives low noise, a flat output
with no undershoot and a power-down current near 0. Its figures are printed only when VOUT lies within
1.164 to 1.236 V, and otherwise the script prints a `note:` with the level and exits 0, so the row fails
for lack of its figure. The AC and noise benches write the operating point of VOUT as the column
`vout_op`. The transient benches test the level where the table below says.

Every wake-up is measured by one rule, in the system bench, in the model bench's transistor run and in
the model's packet. The final value is the mean of VOUT over the 1 us after READY rises. The settling
time runs from EN's rise to the last exit from the final value +/-1%, searched to the end of that
wake-up's record (EN's fall, or the end of the run). In the system bench both wake-ups are judged against
the first one's final value, so a second wake-up that settles somewhere else is caught, and both final
values must lie in the window.

| Bench | Circuit | Figures |
|---|---|---|
| system | tildo with the sequencer, VREF held at 0 V until EN first rises, two wake-ups with EN low from 31.5 to 34.5 us, to 1.9 us past the second READY | t_settle_us, vout_peak_v, ready_error_pct, release_step_mv, iq_ua, t_ready_us and t_ready_early_us (the later and the earlier wake-up), vout_final_v |
| noise | leaves wired as tildo_ldo, quiet mode, .noise | vn_uvrms (10 kHz to 1 MHz) |
| accuracy | tildo_ldo, quiet mode, operating point | vout_v |
| load_step | tildo_ldo, quiet mode, 10 to 450 uA with 1 us edges (t_edge), VOUT tested before the step and over the last 1 us | undershoot_mv, overshoot_mv, vout_max_v (from the load's fall on), ring_cycles (after the rise), ring_cycles_release (after the fall) |
| stability | leaves wired as tildo_ldo, loop broken between X and G2 | pm_deg, gm_db, ugf_khz |
| power_down | tildo, EN high from 1 to 14 us, clock running (or stopped 16 cycles after EN falls, with clock_stop=1), 10 uA sink, READY and VOUT tested before EN falls | ipd_ua (18 to 20 us), ipd_settled_ua (the last 2 us, printed only when the 2 us halfway from EN's fall lie within 5% of it), t_pd_settle_us (EN's fall to the last exit of the 1 us mean from +/-10% of the settled current) |
| psrr | tildo_ldo, quiet mode, AC on VIN | psrr_db at 100 kHz, psrr_1mhz_db at 1 MHz |
| line | tildo_ldo, quiet mode, VIN stepped up by 100 mV at 5 us and back at 45 us with 1 us edges | vout_step_mv (both edges, against VOUT before the first) |
| pushing | `benches/pushing.py`: the oscillator load at three supplies, then tildo_ldo at its current for a line step and .noise (below) | pushing_mhz_per_v, f_osc_ghz, iosc_ua, vout_step_mv, vn_1mhz_nv, carrier_line_khz, carrier_noise_dbc |
| bias_startup | tildo_bias loading IBIAS of tildo_core in the BIAS state (LDO_EN low, BYPASS high), so the bias drives the input diode, both tails' gates and the shorted tail filter | t_start_us, ibias_ua |
| discharge | tildo_ldo in quiet mode with a 10 uA sink, then at 2 us LDO_EN and BIAS_EN fall and BYPASS rises through kit buffers and the sink turns off, VOUT tested before the edge | discharge_us (LDO_EN's fall to 10 mV) |
| core_level | tildo_core alone with a 2 uA bias sink and X tied to G2 (`signoff/tildo_core.toml`) | vout_v |
| filter_settle | tildo_filter alone with the bypass closed, VREF stepped from 0 V at 1 us, VREF_F loaded by the amplifier inputs that it feeds (`signoff/tildo_filter.toml`) | t_settle_us (to within 0.1% of VREF_F's final value, printed only within 1% of VREF) |
| bias_alone | tildo_bias alone, BIAS_EN rising through a kit buffer, IBIAS loaded by the core's input diode and the gates of both tails (`signoff/tildo_bias.toml`) | ibias_ua, t_start_us |
| discharge_alone | tildo_discharge alone, VOUT held at 1.2 V with the macro's loads on it in kit devices, then LDO_EN falling through a kit buffer (`signoff/tildo_discharge.toml`) | discharge_us |
| power_off | the extracted macro with EN low through a kit buffer and the clock running, 3 us (`signoff/tildo_macro.toml`) | ipd_ua (mean VIN current over the last 2 us, printed only when VOUT stays below 10 mV, READY low and the clock pin takes charge), clock_pin_ff |
| model | `benches/model.py`: block runs at the corner set the real-number model's parameters, the model runs over a 368 us packet in Icarus, and its own transistor run of tildo from EN to 1.16 us past READY judges the model's wake-up (tt only) | wakeup_error_pct, t_wake_us, vout_v, vn_uvrms, t_wake_transistor_us |
| dropout | tildo_ldo, quiet mode, 450 uA, VIN swept down from 1.98 V with the enables driven from VIN (no row) | dropout_mv (VIN less VOUT where VOUT first falls 1% below its value at 1.98 V), vin_dropout_v |
| zout | tildo_ldo, quiet mode, 1 A of AC into VOUT from 100 Hz to 100 MHz (no row) | zout_1khz_ohm, zout_100khz_ohm, zout_1mhz_ohm, zout_peak_ohm and zout_peak_khz |
| noise_breakdown | `benches/noise_breakdown.py`: the noise testbench with a per-device summary, the extracted devices matched to the schematic's, R_f and the tail filter added as in the noise testbench (no row) | breakdown.csv in the run folder, vn_1mhz_nv, vn_uvrms, and the sources' sums against both totals |
| logic | `scripts/logic.py`: the logic testbench and the reset test in Icarus, around the sequencer RTL and the model, no corners | failures, unknown_outputs |
| flow | `scripts/flow_seq.py`: the stock OpenROAD flow on tildo_seq, timed at the slow and fast Liberty corners with a 5% derate, no corners | slack_slow_ns, slack_fast_ns, violations |

The block testbenches in `benches/blocks` were used to size each block on its own and are not part of
sign-off. signoff runs only the benches that a row names, so dropout, zout and noise_breakdown cost CI
nothing. They serve the datasheet and the design notes.

Note that the kit's res_xhigh_po is noiseless in ngspice's .noise, so the noise testbenches add the thermal
noise of the reference filter's R_f and of the second stage's tail filter, each from its conductance and
its gain to the output. R_f's conductance is taken on a spare filter and the tail filter's on a spare core
held off, with 10 mV across each.

### Oscillator pushing

The pushing testbench carries the output's supply noise and line steps over to the carrier. Its load is a
lumped 2.4 GHz power oscillator in `benches/include/oscillator.spice`, which is a testbench part and not part
of the macro. It contains a cross-coupled nfet_01v8 pair (30/0.15 um, 6 fingers) whose current is set by
the supply through a 1.06 kOhm tail resistor, an ideal tank (3.3 nH from the supply to each drain, 0.636 pF
and 1.5 kOhm across, a Q of 15) and the 100 pF cap_mim_m3_1 decoupling. A 50 uA pulse of 50 ps starts it.

The script runs the oscillator from an ideal source at 1.18, 1.20 and 1.22 V for 40 ns with a 0.5 ps step.
The frequency is fitted to the upward zero crossings across the tank once every cycle's peak lies within 2%
of the last, and the pushing K is the slope of a straight line through the three frequencies. K is only
printed when every run settles for at least 20 cycles at 2.0 to 2.8 GHz and 50 mV peak or more. The
regulator is then run at the oscillator's average current at 1.2 V, as in the line testbench, and with
.noise as in the noise testbench. The carrier figures are defined below, with vn
the output noise density at f = 1 MHz, the filter resistor's thermal noise included. They are only printed
when VOUT lies within 1.164 to 1.236 V.

| Figure | Value |
|---|---|
| carrier_line_khz | abs(K) times vout_step_mv |
| carrier_noise_dbc | 10 log10((K vn)^2 / (2 f^2)) |

The line step starts from the corner's supply or from 1.88 V, whichever is lower, so that it stays
inside the VIN range (from 1.88 V at ff_hot). Each oscillator run takes about 2 CPU-seconds and the whole testbench about 30. At tt, a 0.25 ps step moved K
by 0.03% and the frequency by 2 ppm.

The clocked testbenches (system, power_down and the model bench's own wake-up) simulate the sequencer as
the routed netlist that `make seq` writes (Sequencer layout). Zero-volt pulse sources in series with the
buffered clock put a breakpoint in every clock edge while the sequencer counts, because ngspice otherwise
steps over the edges and the flops lose them. The transient uses KLU and device bypass, which leaves about
0.6 mV peak to peak of numerical wander on VOUT, so the release step is good to a few tenths of a
millivolt (`doc/design_notes.rst`, Sequencer).

## Documents

- `doc/datasheet.rst`: the datasheet, for integrating the macro.
- `doc/design_review.rst`: the findings of the design review, with their fixes and the rows that cover them.
- `doc/design_notes.rst`: failures met during design, with their causes and fixes.
- `doc/corners.rst`: the runs at the crossings of process, supply and temperature, with their results, on the first design.
- `doc/model.rst`: the real-number model, its parameters, the packet run and the logic testbenches.
- `doc/psrr_attempts.rst`: where the supply reaches the output, three attempts at the stretch row psrr, the stage that was adopted, the attempts at the carrier shift from a line step, and the loop levers that met it.
