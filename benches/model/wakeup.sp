* Tildo wake-up from EN to past READY
.include @HEADER@
.include @NETLIST@
.include @CELLS@

vin vin 0 {vdd}
vdrive drive 0 {vdd}

* reference held at 0 V until EN, as in the system bench
vref_source vref_bench 0 pwl(0 0 1u 0 1.02u {vref})
rref_source vref_bench vref 10k

* clock and enable through kit buffers
vclock clock_source 0 pulse(0 {vdd} 13n 2n 2n 29.25n 62.5n)
xclock_buffer clock_bench 0 0 drive drive clk sky130_fd_sc_hd__buf_2
venable enable_bench 0 pwl(0 0 1u 0 1.002u {vdd})
xenable_buffer enable_bench 0 0 drive drive en sky130_fd_sc_hd__buf_2

* Mark the middle of every clock edge up to READY, so that ngspice steps finely as the flops switch
vmark clock_bench clock_source pulse(0 0 1.014u 1n 1n 30.25n 62.5n 186)

xdut vin 0 vout vref en clk ready tildo
iset 0 set 450u
xload vout 0 set oscillator_load

* Skip devices whose terminals barely moved, shunt every node and start the operating point with gmin
* stepping, as in the system bench
.options klu bypass=1 rshunt=1e12 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout en ready
* End 1.16 us past READY, enough for the 1 us final value and no more, because the run is costly.
tran 1n 13.3u 0 1u
wrdata wakeup.dat vout en ready
.endc
.end
