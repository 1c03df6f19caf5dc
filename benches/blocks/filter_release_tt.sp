* Tildo filter release, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_filter.spice
.option reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-19
.param vdd=1.8

* power the filter and open the bypass at 5 us
vvin vin 0 {vdd}
vbypass bypass 0 pulse({vdd} 0 5u 3n 3n 1 2)

* hold the reference at 0.6 V behind 10 kOhm
vref_source ref_source 0 0.6
rref_source ref_source vref 10k

xfilter vin 0 vref vref_f bypass tildo_filter

* load with the amplifier's input device
vamp_source amp_source 0 1
vamp_drain amp_drain 0 0
xamp_input amp_drain vref_f amp_source amp_source sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
* check the resistor string for a false operating point
op
print v(vref_f) v(xfilter.res4)

save v(vref_f)
echo "running the release transient"
tran 1n 26u 0 5n

* compare 1 us means 10 us and 20 us after release with the one before
let before = 0
let after_10us = 0
let after_20us = 0
meas tran before avg v(vref_f) from=4u to=5u
meas tran after_10us avg v(vref_f) from=15u to=16u
meas tran after_20us avg v(vref_f) from=25u to=26u
let step_10us_uv = (after_10us - before) * 1e6
let step_20us_uv = (after_20us - before) * 1e6
print step_10us_uv step_20us_uv
meas tran vref_f_min min v(vref_f) from=5u to=6u
.endc
.end
