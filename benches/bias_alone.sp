* Tildo bias start-up on the core's load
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

* Hold the tails' drains 0.5 V below VIN, where the pairs hold them in regulation.
vtails tails 0 {vdd - 0.5}

* bias enable rising at 1 us through a kit buffer
ven en_in 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)
xbuf en_in 0 0 logic logic bias_en sky130_fd_sc_hd__buf_2

* bias block
xbias vin 0 bias_en ibias tildo_bias
vprobe core_ibias ibias 0

* core's load in the BIAS state, as in tildo_ea
xload_diode core_ibias core_ibias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_tail tails core_ibias vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xload_stage_tail tails quiet_bias vin vin sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xload_cap quiet_bias vin sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* The switch is on while BYPASS is high and shorts the 8 MOhm filter, which is left out.
xload_switch quiet_bias 0 core_ibias vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bias_en vprobe#branch
tran 1n 5u 0 2n
let ibias = i(vprobe)
let enable = v(bias_en)
let design = ibias * 0 + ibias_design
wrdata bias_startup.dat ibias enable design
.endc
.end
