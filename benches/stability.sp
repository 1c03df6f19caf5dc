* Tildo loop gain, broken between X and G2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/ldo_cells.spice
.include include/load.spice
.include include/quiet.spice

.param vdd=1.8 vref=0.6 iload=450u

* supplies and reference
vin vin 0 {vdd}
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k
xcontrols drive 0 bias_en ldo_en bypass quiet_controls

* leaves wired as tildo_ldo, with the loop opened at the second-stage gate
xfilter vin 0 vref vref_f bypass tildo_filter
xbias vin 0 bias_en ibias tildo_bias
xcore vin 0 vout vref_f x g2 ibias ldo_en bypass tildo_core
xdischarge vin 0 vout ldo_en tildo_discharge
cwire_vref_f vref_f 0 15f
cwire_ibias ibias 0 10f
vbreak g2 x dc 0 ac 1

* load
iset 0 set {iload}
xload vout 0 set oscillator_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x g2 vout
op
let vout_op = v(vout)
* Stop at 100 MHz. Above it the gate capacitance at G2 loads X, and the ratio is no longer the loop gain.
ac dec 40 1 100meg
let loop = -v(x)/v(g2)
let vout_op = abs(loop) * 0 + op1.vout_op
wrdata stability.dat loop vout_op
.endc
.end
