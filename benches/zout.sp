* Tildo output impedance, quiet mode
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

* regulator and load
xdut vin 0 vout vref bias_en ldo_en bypass tildo_ldo
iset 0 set {iload}
xload vout 0 set oscillator_load

* 1 A into VOUT, so that VOUT reads the impedance in ohms
iprobe 0 vout dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout
op
let vout_op = v(vout)
ac dec 40 100 100meg
let zout_ohm = abs(v(vout))
let zout_deg = cph(v(vout)) * 180 / pi
let vout_op = zout_ohm * 0 + op1.vout_op
wrdata zout.dat zout_ohm zout_deg vout_op
.endc
.end
