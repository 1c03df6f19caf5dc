* Tildo output level, quiet mode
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

.control
set num_threads=1
op
let vout_v = v(vout)
print vout_v
.endc
.end
