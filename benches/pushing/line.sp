* Tildo pushing, line step at the oscillator's current
.include @HEADER@
.include @NETLIST@
.include @CELLS@

* supply stepped up 100 mV at 5 us and back down at 45 us, with 1 us edges
vin vin 0 pwl(0 {vdd} 5u {vdd} 6u {vdd + 0.1} 45u {vdd + 0.1} 46u {vdd})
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
