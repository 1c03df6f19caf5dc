* Tildo model parameters, bias start-up
.include @HEADER@
.include @NETLIST@
.include @CELLS@

.param ibias_design=2u
.csparam ibias_design={ibias_design}

vvin vin 0 {vdd}
vlogic logic 0 {vdd}

ven en_in 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)
xbuf en_in 0 0 logic logic bias_en sky130_fd_sc_hd__buf_2

* bias into the diode of the core's first mirror
xbias vin 0 bias_en ibias tildo_bias
xdiode diode diode vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe diode ibias 0

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bias_en vprobe#branch
tran 1n 4u 0 2n
let ibias = i(vprobe)
let enable = v(bias_en)
let design = ibias * 0 + ibias_design
wrdata bias.dat ibias enable design
.endc
.end
