* Tildo output discharge, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_discharge.spice
.include ../include/load.spice
.param vdd=1.8

* power the cell and drop the enable at 2 us
vvin vin 0 {vdd}
vldo_en ldo_en 0 pulse({vdd} 0 2u 3n 3n 1 2)

* start the output at 1.2 V with the load current off
xdischarge vin 0 vout ldo_en tildo_discharge
xload vout 0 set oscillator_load
iset 0 set 0
.ic v(vout)=1.2

* measure the on-resistance at 50 mV on a second cell
vprobe_vin probe_vin 0 {vdd}
vprobe_out probe_out 0 0.05
xprobe probe_vin 0 probe_out 0 tildo_discharge

.control
op
let ron = 0.05 / abs(i(vprobe_out))
print ron

save v(vout)
echo "running the discharge transient"
tran 2n 6u 0 2n
meas tran vout_start find v(vout) at=1.9u

* time from the enable edge to below 10 mV
let t_low = 0
meas tran t_low when v(vout)=0.01 fall=1
if t_low > 2u
  let discharge_us = (t_low - 2u) * 1e6
  print discharge_us
else
  echo "discharge_us = failed"
end
.endc
.end
