* Tildo model parameters, enable step with the bias on
.include @HEADER@
.include @NETLIST@
.include @CELLS@

vin vin 0 {vdd}
vdrive drive 0 {vdd}

* reference stepped at the start, behind the bench's 10 kOhm
vref_source vref_bench 0 pwl(0 0 10n 0 30n {vref})
rref_source vref_bench vref 10k

* bypass closed from the start, the bias on at 1 us as in the BIAS state, LDO_EN up at 2 us and down at 12 us
vbias_source bias_source 0 pwl(0 0 1u 0 1.002u {vdd})
xbias_buffer bias_source 0 0 drive drive bias_en sky130_fd_sc_hd__buf_2
xbypass_buffer drive 0 0 drive drive bypass sky130_fd_sc_hd__buf_2
vldo_source ldo_source 0 pwl(0 0 2u 0 2.002u {vdd} 12u {vdd} 12.002u 0)
xldo_buffer ldo_source 0 0 drive drive ldo_en sky130_fd_sc_hd__buf_2

xdut vin 0 vout vref bias_en ldo_en bypass tildo_ldo
iset 0 set 450u
xload vout 0 set oscillator_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout vref_bench ldo_en xdut.vref_f
tran 1n 15u 0 5n
let vref_f = v(xdut.vref_f)
let vref_source = v(vref_bench)
wrdata rise.dat vout vref_source ldo_en vref_f
.endc
.end
