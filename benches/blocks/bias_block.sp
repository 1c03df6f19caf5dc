* Tildo bias block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_bias.spice

* corner: change the section, .temp and vdd for ss (1.62 V, -20 C) or ff (1.98 V, 85 C)
.temp 27
.param vdd=1.8

* enable at 1 us, then 100 ns low at 6 us
vvin vin 0 {vdd}
venable enable 0 pulse(0 {vdd} 1u 2n 2n 30u 60u)
vtoggle en enable pulse(0 {-vdd} 6u 2n 2n 98n 60u)
xdut vin 0 en ibias tildo_bias
xload diode diode vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe diode ibias 0

* supply ramp over 20 us with the enable tied to the supply
vramp vramp 0 pwl(0 0 20u {vdd})
xramp vramp 0 vramp ibias_ramp tildo_bias
xload_ramp diode_ramp diode_ramp vramp vramp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_ramp diode_ramp ibias_ramp 0

* Gear integration, because trapezoidal rings the probe currents by 0.3 % from step to step.
.option method=gear
.save v(vramp) i(vvin) i(vprobe) i(vprobe_ramp)
.tran 1n 25u 0 2n

.control
echo "bias block: enable at 1 us, toggle at 6 us, supply ramp to 20 us"
run

* average the supply current before the enable and before the toggle
let ivin = -i(vvin)
let off = (time ge 0.5u) * (time le 0.95u)
let on = (time ge 5.5u) * (time le 5.95u)
let ivin_off_na = 1e9 * mean(ivin * off) / mean(off)
let ivin_on_ua = 1e6 * mean(ivin * on) / mean(on)

* average the output current before the toggle and at the end
let ib = i(vprobe)
let tail = time ge 24u
let final = mean(ib * on) / mean(on)
let final_end = mean(ib * tail) / mean(tail)
let ibias_ua = 1e6 * final
let ibias_end_ua = 1e6 * final_end

* time the start at the first sample after the last one outside 10 %
let outside = (abs(ib - final) gt 0.1 * final) * (time ge 1.001u) * (time le 5.95u)
let t_last = vecmax(outside * time)
let t_start_us = 1e6 * (vecmin(time + 1 * (time le t_last)) - 1.001u)

* time the restart after the toggle the same way
let outside = (abs(ib - final_end) gt 0.1 * final_end) * (time ge 6.101u)
let t_last = vecmax(outside * time)
let t_restart_us = 1e6 * (vecmin(time + 1 * (time le t_last)) - 6.101u)

* find the supply at which the ramped block first reaches half the current
let ir = i(vprobe_ramp)
let ibias_ramp_ua = 1e6 * mean(ir * tail) / mean(tail)
let vin_half_v = vecmin(v(vramp) + 10 * (ir lt 0.5 * final))

echo "ibias_ua = $&ibias_ua"
echo "t_start_us = $&t_start_us"
echo "ivin_on_ua = $&ivin_on_ua"
echo "ivin_off_na = $&ivin_off_na"
echo "t_restart_us = $&t_restart_us"
echo "ibias_end_ua = $&ibias_end_ua"
echo "ibias_ramp_ua = $&ibias_ramp_ua"
echo "vin_half_v = $&vin_half_v"
.endc
.end
