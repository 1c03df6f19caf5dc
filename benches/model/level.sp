* Tildo model parameters, output level
.include @HEADER@
.include @NETLIST@
.include @CELLS@

vin vin 0 {vdd}
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k
xcontrols drive 0 bias_en ldo_en bypass quiet_controls

xdut vin 0 vout vref bias_en ldo_en bypass tildo_ldo
iset 0 set 450u
xload vout 0 set oscillator_load

.control
set num_threads=1
op
let vout_v = v(vout)
print vout_v
.endc
.end
