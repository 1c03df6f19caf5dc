* Tildo load step, quiet mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/ldo_cells.spice
.include include/load.spice
.include include/quiet.spice

.param vdd=1.8 vref=0.6 iload=10u iload_high=450u t_edge=1u

* supplies and reference
vin vin 0 {vdd}
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k
xcontrols drive 0 bias_en ldo_en bypass quiet_controls

* regulator
xdut vin 0 vout vref bias_en ldo_en bypass tildo_ldo

* load stepped up at 5 us and back down at 25 us
iset 0 set_probe pwl(0 {iload} 5u {iload} {5u + t_edge} {iload_high} 25u {iload_high} {25u + t_edge} {iload})
vset_sense set_probe set 0
xload vout 0 set oscillator_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vset_sense#branch
tran 1n 50u 0 5n
let iset = i(vset_sense)
wrdata load_step.dat vout iset
.endc
.end
