* Tildo output discharge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/ldo_cells.spice
.include include/load.spice

* The sink is fixed at 10 uA here, because the discharge row sets no load.
.param vdd=1.8 vref=0.6 iload_fixed=10u

* supplies and reference
vin vin 0 {vdd}
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k

* quiet mode until 2 us, then the sequencer's power-down, each control through a kit buffer
venable enable_bench 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vbypass bypass_bench 0 pwl(0 0 2u 0 2.002u {vdd})
xbias_buffer enable_bench 0 0 drive drive bias_en sky130_fd_sc_hd__buf_2
xldo_buffer enable_bench 0 0 drive drive ldo_en sky130_fd_sc_hd__buf_2
xbypass_buffer bypass_bench 0 0 drive drive bypass sky130_fd_sc_hd__buf_2

* regulator
xdut vin 0 vout vref bias_en ldo_en bypass tildo_ldo

* Turn the sink off with the enables, because its current would only help the discharge.
iset 0 set pwl(0 {iload_fixed} 2u {iload_fixed} 2.002u 0)
xload vout 0 set oscillator_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout ldo_en
tran 2n 8u 0 2n
wrdata discharge.dat vout ldo_en
.endc
.end
