* Tildo supply rejection, quiet mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/ldo_cells.spice
.include include/load.spice
.include include/quiet.spice

.param vdd=1.8 vref=0.6 iload=450u

* supplies and reference, with the ripple on VIN alone, read at 100 kHz and 1 MHz
vin vin 0 dc {vdd} ac 1
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k
xcontrols drive 0 bias_en ldo_en bypass quiet_controls

* regulator and load
xdut vin 0 vout vref bias_en ldo_en bypass tildo_ldo
iset 0 set {iload}
xload vout 0 set oscillator_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout
op
let vout_op = v(vout)
ac dec 20 1k 10meg
let vout_op = abs(vout) * 0 + op1.vout_op
wrdata psrr.dat vout vout_op
.endc
.end
