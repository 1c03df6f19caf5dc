* Tildo bias start-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tildo_bias.spice
.include ../cells/tildo_ea.spice
.include ../cells/tildo_pass.spice
.include ../cells/tildo_core.spice
.include ../cells/tildo_discharge.spice
.include include/load.spice

.param vdd=1.8 vref=0.6
* design output current of tildo_bias
.param ibias_design=2u
.csparam ibias_design={ibias_design}

* supplies and reference
vvin vin 0 {vdd}
vlogic logic 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref_f 10k

* bias enable rising at 1 us, the regulator off and the bypass closed, as in the BIAS state
ven en_in 0 pulse(0 {vdd} 1u 1n 1n 10u 20u)
xbuf en_in 0 0 logic logic bias_en sky130_fd_sc_hd__buf_2
xldo_buffer 0 0 0 logic logic ldo_en sky130_fd_sc_hd__buf_2
xbypass_buffer logic 0 0 logic logic bypass sky130_fd_sc_hd__buf_2

* bias block loaded by the core, so IBIAS carries the input diode, both tail gates and the shorted tail filter
xbias vin 0 bias_en ibias tildo_bias
vprobe core_ibias ibias 0
xcore vin 0 vout vref_f x x core_ibias ldo_en bypass tildo_core
xdischarge vin 0 vout ldo_en tildo_discharge
iset 0 set 0
xload vout 0 set oscillator_load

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
