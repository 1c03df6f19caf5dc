* Tildo wake-up, two cycles
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/macro_cells.spice
.include include/load.spice

.param vdd=1.8 vref=0.6 iload=450u

* supplies
vin vin 0 {vdd}
vdrive drive 0 {vdd}

* reference, held at 0 V until the first enable
vref_source vref_bench 0 pwl(0 0 1u 0 1.02u {vref})
rref_source vref_bench vref 10k

* clock and enable through kit buffers
vclock clock_source 0 pulse(0 {vdd} 13n 2n 2n 29.25n 62.5n)
xclock_buffer clock_bench 0 0 drive drive clk sky130_fd_sc_hd__buf_2
venable enable_bench 0 pwl(0 0 1u 0 1.002u {vdd} 31.5u {vdd} 31.502u 0 34.5u 0 34.502u {vdd})
xenable_buffer enable_bench 0 0 drive drive en sky130_fd_sc_hd__buf_2

* Mark the middle of every clock edge while the sequencer counts, from EN to just past READY. Each
* mark is a breakpoint, so ngspice takes short steps as the flops switch. Without the marks it steps
* over the edges and the counter loses carries.
vmark_first clock_mark clock_source pulse(0 0 1.014u 1n 1n 30.25n 62.5n 190)
vmark_second clock_bench clock_mark pulse(0 0 34.514u 1n 1n 30.25n 62.5n 186)

* macro
xdut vin 0 vout vref en clk ready tildo

* load
vload_sense vout vout_load 0
iset 0 set {iload}
xload vout_load 0 set oscillator_load

* Skip devices whose terminals barely moved. This cuts the run time by 40% and leaves about 0.6 mV
* peak to peak of numerical wander on VOUT, which sets the floor of release_step_mv. Give every node
* 1 TOhm to ground and start the operating point with gmin stepping, because a plain Newton start lands
* the tail filter's res_xhigh_po chain with the bias off on a false solution of hundreds of kilovolts.
.options klu bypass=1 rshunt=1e12 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout en ready xdut.bypass vin#branch vload_sense#branch
tran 1n 47.5u 0 1u
let bypass = v(xdut.bypass)
let ivin = i(vin)
let iload = i(vload_sense)
wrdata system.dat vout en ready bypass ivin iload
.endc
.end
