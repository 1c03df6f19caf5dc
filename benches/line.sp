* Tildo line step, quiet mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/ldo_cells.spice
.include include/load.spice
.include include/quiet.spice

.param vdd=1.8 vref=0.6 iload=450u

* supply stepped up 100 mV at 5 us and back down at 45 us, with 1 us edges
vin vin 0 pwl(0 {vdd} 5u {vdd} 6u {vdd + 0.1} 45u {vdd + 0.1} 46u {vdd})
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
save vout vin
tran 1n 85u 0 5n
wrdata line.dat vout vin
.endc
.end
