* Tildo core DC bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_ea.spice
.include ../../cells/tildo_pass.spice
.include ../../cells/tildo_core.spice
.include ../include/load.spice
.temp 27

* supplies and reference
vin vin 0 1.8
vaux aux 0 1.8
vref vref_f 0 0.6
ven ldo_en 0 1.8

* bias sink standing in for the bias block
iref aux bias_ref 2u
xbias_diode bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core with X and G2 joined
xcore vin 0 vout vref_f x x ibias ldo_en tildo_core

* load, with a sense source so the quiescent current excludes it
iset aux set 450u
vsense vout vout_load 0
xload vout_load 0 set oscillator_load

.control
save all

* sweep supply and load
foreach supply 1.62 1.8 1.98
  foreach load 10u 450u
    echo "running supply $supply V, load $load"
    alter vin dc = $supply
    alter vaux dc = $supply
    alter ven dc = $supply
    alter iset dc = $load
    op
    let iq = (-i(vin) - i(vsense)) * 1e6
    let iload = i(vsense) * 1e6
    let pass = @m.xcore.xpass.xpass.msky130_fd_pr__pfet_01v8[id] * 1e6
    let bleed = @m.xcore.xpass.xbleed.msky130_fd_pr__nfet_01v8[id] * 1e6
    echo "vout_{$load}_{$supply} = $&v(vout)"
    echo "iq_ua_{$load}_{$supply} = $&iq"
    echo "detail_{$load}_{$supply}: iload_ua = $&iload  pass_ua = $&pass  bleed_ua = $&bleed  x = $&v(x)  vg = $&v(xcore.vg)  fb = $&v(xcore.fb)"
  end
end

* disabled with the bias on, then with the bias off too
echo "running disabled states"
alter vin dc = 1.8
alter vaux dc = 1.8
alter ven dc = 0
alter iset dc = 10u
op
let idis = -i(vin) * 1e6
echo "iin_disabled_ua = $&idis  vout = $&v(vout)  x = $&v(x)  vg = $&v(xcore.vg)"
alter iref dc = 0
op
let ioff = -i(vin) * 1e6
echo "iin_power_down_ua = $&ioff  vout = $&v(vout)"
.endc
.end
