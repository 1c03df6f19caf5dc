* Tildo filter leakage, ff_hot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include ../../cells/tildo_filter.spice
* Lower gmin, because the default 1e-12 S across the gate's junctions alone
* moves VREF_F by about 5 uV through R_f, far more than the real leakage.
.option gmin=1e-15
.temp 85

* power the filter with the bypass open
vvin vin 0 1.98
vbypass bypass 0 0

* hold the reference at 0.6 V behind 10 kOhm
vref_source ref_source 0 0.6
rref_source ref_source vref 10k

xfilter vin 0 vref vref_f bypass tildo_filter

* place a power-down copy with the bypass closed on its own supply
vvin_down vin_down 0 1.98
vref_down ref_down 0 0
xdown vin_down 0 ref_down ref_down vin_down tildo_filter

* load with the amplifier's input device
vamp_source amp_source 0 1
vamp_drain amp_drain 0 0
xamp_input amp_drain vref_f amp_source amp_source sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
op
let error_mv = (v(vref_f) - 0.6) * 1e3
let vin_down_na = -i(vvin_down) * 1e9
print error_mv vin_down_na

* check the resistor string for a false operating point
print v(xfilter.res1) v(xfilter.res2) v(xfilter.res3) v(xfilter.res4) v(xfilter.res5) v(xfilter.res6) v(xfilter.res7)
.endc
.end
