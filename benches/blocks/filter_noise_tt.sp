* Tildo filter noise, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_filter.spice
.temp 27

* power the filter with the bypass open
vvin vin 0 1.8
vbypass bypass 0 0

* hold the reference at 0.6 V behind 10 kOhm
vref_source ref_source 0 dc 0.6 ac 1
rref_source ref_source vref 10k

xfilter vin 0 vref vref_f bypass tildo_filter

* measure R_f on a second filter with 10 mV across it
vprobe_in probe_in 0 0.6
vprobe_out probe_out 0 0.59
xprobe vin 0 probe_in probe_out bypass tildo_filter

* load with the amplifier's input device
vamp_source amp_source 0 1
vamp_drain amp_drain 0 0
xamp_input amp_drain vref_f amp_source amp_source sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
op
let r_f = 0.01 / abs(i(vprobe_out))
print r_f
set resistance = $&r_f

* check the resistor string for a false operating point
print v(vref_f) v(xfilter.res4)

* compare the spot noise below the corner with the body's thermal noise
echo "running the spot noise"
noise v(vref_f) vref_source dec 10 1 10 1
setplot noise1
let kelvin = 27 + 273.15
let spot_kit = onoise_spectrum[0]
let spot_thermal = sqrt(4 * 1.380649e-23 * kelvin * $resistance)
print spot_kit spot_thermal

echo "running the band noise"
noise v(vref_f) vref_source dec 50 10k 1meg 1
setplot noise4
let noise_kit_uv = onoise_total * 1e6
print noise_kit_uv
set kit = $&noise_kit_uv

* The kit's res_xhigh_po body is a behavioral resistor and has no noise in
* .noise, so add 4kT R_f shaped by the filter's gain to the kit's figure.
setplot noise3
let kelvin = 27 + 273.15
let gain_sq = (onoise_spectrum / inoise_spectrum)^2
let density = 4 * 1.380649e-23 * kelvin * $resistance * gain_sq
let count = length(frequency)
let df = frequency[1,count-1] - frequency[0,count-2]
let body_sq = mean((density[1,count-1] + density[0,count-2]) / 2 * df) * (count - 1)
let noise_body_uv = sqrt(body_sq) * 1e6
let noise_total_uv = sqrt(body_sq + ($kit / 1e6)^2) * 1e6
print noise_body_uv noise_total_uv
.endc
.end
