* Tildo output discharge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tildo_discharge.spice
.include include/load.spice
.param vdd=1.8

* supplies
vin vin 0 {vdd}
vdrive drive 0 {vdd}

* drop the enable at 2 us through a kit buffer
venable enable_bench 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xenable_buffer enable_bench 0 0 drive drive ldo_en sky130_fd_sc_hd__buf_2

* start the output at 1.2 V with the load current off
xdischarge vin 0 vout ldo_en tildo_discharge
xload vout 0 set oscillator_load
iset 0 set 0
.ic v(vout)=1.2

.control
save v(vout) v(ldo_en) v(vin)
tran 2n 6u 0 2n

* time from the enable edge to below 10 mV
let half = v(vin)[0] / 2
let t_edge = 0
let t_low = 0
meas tran t_edge when v(ldo_en)=$&half fall=1
meas tran t_low when v(vout)=0.01 fall=1
if t_edge > 1u
  if t_low > t_edge
    let discharge_us = (t_low - t_edge) * 1e6
    print discharge_us
  end
end
.endc
.end
