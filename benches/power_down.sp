* Tildo power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include include/macro_cells.spice
.include include/load.spice

* The sink is fixed at 10 uA here, because the power-down row sets no load.
.param vdd=1.8 vref=0.6 iload_fixed=10u clock_stop=0

* supplies and reference
vin vin 0 {vdd}
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k

* Clock throughout, or with clock_stop=1 for its first 16 cycles after EN falls, and enable from 1 to 14 us
vclock clock_source 0 pulse(0 {vdd} 13n 2n 2n 29.25n 62.5n {clock_stop ? 240 : 0})
xclock_buffer clock_bench 0 0 drive drive clk sky130_fd_sc_hd__buf_2
venable enable_bench 0 pwl(0 0 1u 0 1.002u {vdd} 14u {vdd} 14.002u 0)
xenable_buffer enable_bench 0 0 drive drive en sky130_fd_sc_hd__buf_2

* Mark the middle of every clock edge while the sequencer counts, as in the system testbench
vmark clock_bench clock_source pulse(0 0 1.014u 1n 1n 30.25n 62.5n 190)

* macro and load
xdut vin 0 vout vref en clk ready tildo
iset 0 set {iload_fixed}
xload vout 0 set oscillator_load

* Skip devices whose terminals barely moved, shunt every node and start the operating point with gmin
* stepping, as in the system testbench
.options klu bypass=1 rshunt=1e12 noopiter

* Run until X's clamp has charged the Miller capacitor, whose current falls as 1/t. With the clock running
* 90 us leaves the 2 us halfway back within 2 to 4% of the last 2 us at tt and ff_hot. With the clock
* stopped the current falls to a few nA and takes about 3 ms, where the steps grow to 1 us. Over such steps
* the trapezoidal rule leaves VIN's current alternating by tens of nA from one step to the next, so the run
* with the clock stopped integrates with Gear's method. Note that ngspice takes some clock edges in fewer
* steps from 61 to 122 us, between two powers of two in seconds, and reads the clock's share about 2% lower
* there.
.csparam clock_stop = {clock_stop}
.csparam run_stop = {clock_stop ? 4m : 90u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vin#branch vout en ready
if clock_stop > 0
  option method=gear
end
tran 1n $&run_stop 0 1u
let ivin = i(vin)
wrdata power_down.dat ivin vout en ready
.endc
.end
