* Tildo dropout, quiet mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/ldo_cells.spice
.include include/load.spice
.include include/quiet.spice

.param vdd=1.8 vref=0.6 iload=450u

* supply and reference, with the controls on VIN as the sequencer is in the macro
vin vin 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k
xcontrols vin 0 bias_en ldo_en bypass quiet_controls

* regulator and load
xdut vin 0 vout vref bias_en ldo_en bypass tildo_ldo
iset 0 set {iload}
xload vout 0 set oscillator_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vin
* Sweep VIN down from the top of its range, so that each point starts from the one above it. The
* output must fall 1% before VIN reaches 1.1 V, because it can't stand above VIN.
dc vin 1.98 1.1 -5m
wrdata dropout.dat vin vout
.endc
.end
