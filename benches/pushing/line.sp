* Tildo pushing, line step at the oscillator's current
.include @HEADER@
.include @NETLIST@
.include @CELLS@

* supply stepped up 100 mV at 5 us and back down at 45 us, with 1 us edges
* Start at most 100 mV below the top of the VIN range, so that the step stays inside it
.param vstart={min(vdd, 1.88)}
vin vin 0 pwl(0 {vstart} 5u {vstart} 6u {vstart + 0.1} 45u {vstart + 0.1} 46u {vstart})
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k
xcontrols drive 0 bias_en ldo_en bypass quiet_controls

xdut vin 0 vout vref bias_en ldo_en bypass tildo_ldo
iset 0 set @LOAD@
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
