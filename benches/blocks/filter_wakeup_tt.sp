* Tildo filter wake-up, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_filter.spice
.param vdd=1.8

* power the filter with the bypass closed
vvin vin 0 {vdd}
vbypass bypass 0 {vdd}

* step the reference from 0 V at 1 us behind 10 kOhm
vref_source ref_source 0 pwl(0 0 1u 0 1.005u 0.6)
rref_source ref_source vref 10k

xfilter vin 0 vref vref_f bypass tildo_filter

* load with the amplifier's input device
vamp_source amp_source 0 1
vamp_drain amp_drain 0 0
xamp_input amp_drain vref_f amp_source amp_source sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
save v(vref_f)
echo "running the wake-up transient"
tran 2n 10u 0 2n

* time from the step to within 0.1 % of 0.6 V
let t_cross = 0
meas tran t_cross when v(vref_f)=0.5994 rise=1
if t_cross > 1u
  let settle_us = (t_cross - 1u) * 1e6
  print settle_us
else
  echo "settle_us = failed"
end
meas tran vref_f_end find v(vref_f) at=10u
.endc
.end
