* Tildo macro held off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/macro_cells.spice
.include include/load.spice

* The sink is fixed at 10 uA, as in the power-down testbench.
.param vdd=1.8 vref=0.6 iload_fixed=10u

* supplies and reference
vin vin 0 {vdd}
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k

* clock running and EN low, each through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 13n 2n 2n 29.25n 62.5n)
xclock_buffer clock_source 0 0 drive drive clock_buffered sky130_fd_sc_hd__buf_2
vclock_sense clock_buffered clk 0
xenable_buffer 0 0 0 drive drive en sky130_fd_sc_hd__buf_2

* macro and load
xdut vin 0 vout vref en clk ready tildo
iset 0 set {iload_fixed}
xload vout 0 set oscillator_load

* Start the operating point with gmin stepping, as in the system testbench. A plain Newton start at
* ff_hot lands the tail filter's res_xhigh_po chain on a false solution of hundreds of megavolts, which
* rshunt alone does not prevent.
.options klu rshunt=1e12 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin#branch vclock_sense#branch vout ready clk
tran 0.5n 3u
let ivin = i(vin)
let iclk = i(vclock_sense)
wrdata power_off.dat ivin vout ready clk iclk
.endc
.end
