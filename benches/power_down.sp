* Tildo power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/macro_cells.spice
.include include/load.spice

* The sink is fixed at 10 uA here, because the power-down row sets no load.
.param vdd=1.8 vref=0.6 iload_fixed=10u

* supplies and reference
vin vin 0 {vdd}
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k

* clock throughout, enable from 1 to 14 us
vclock clock_bench 0 pulse(0 {vdd} 13n 2n 2n 29.25n 62.5n)
xclock_buffer clock_bench 0 0 drive drive clk sky130_fd_sc_hd__buf_2
venable enable_bench 0 pwl(0 0 1u 0 1.002u {vdd} 14u {vdd} 14.002u 0)
xenable_buffer enable_bench 0 0 drive drive en sky130_fd_sc_hd__buf_2

* macro and load
xdut vin 0 vout vref en clk ready tildo
iset 0 set {iload_fixed}
xload vout 0 set oscillator_load

* The kit's cell netlists carry no junction areas or wiring, and their flops then lose clock
* edges in ngspice. Give every node 1 fF and tighten the truncation tolerance.
.option trtol=1 cshunt=1e-15

.control
set wr_singlescale
set wr_vecnames
save vin#branch
tran 1n 20u 0 5n
let ivin = i(vin)
wrdata power_down.dat ivin
.endc
.end
