* Tildo output discharge leakage, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_discharge.spice
* Lower gmin, because the default 1e-12 S would hide picoampere leakage.
.option gmin=1e-15
.param vdd=1.8

* place one cell in power-down with the output discharged
vvin_down vin_down 0 {vdd}
xdown vin_down 0 0 0 tildo_discharge

* place one cell running with the output at 1.2 V
vvin_run vin_run 0 {vdd}
vout_run out_run 0 1.2
xrun vin_run 0 out_run vin_run tildo_discharge

.control
op
let vin_down_na = -i(vvin_down) * 1e9
let vin_run_na = -i(vvin_run) * 1e9
let vout_leak_na = -i(vout_run) * 1e9
print vin_down_na vin_run_na vout_leak_na
.endc
.end
