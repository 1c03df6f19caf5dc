* Tildo bias start-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tildo_bias.spice

.param vdd=1.8
* design output current of tildo_bias
.param ibias_design=2u
.csparam ibias_design={ibias_design}

* supplies
vvin vin 0 {vdd}
vlogic logic 0 {vdd}

* enable through a kit buffer, rising at 1 us
ven en_in 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)
xbuf en_in 0 0 logic logic bias_en sky130_fd_sc_hd__buf_2

* bias block with the error amplifier's input diode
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
wrdata bias_startup.dat ibias enable design
.endc
.end
