* Tildo core output noise bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_ea.spice
.include ../../cells/tildo_pass.spice
.include ../../cells/tildo_core.spice
.include ../include/load.spice
.temp 27
* KLU breaks .noise in this ngspice build, so force Sparse
.options sparse

* supplies and an ideal reference, so only the core is counted
vin vin 0 1.8
vaux aux 0 1.8
vref vref_f 0 dc 0.6 ac 1
ven ldo_en 0 1.8

* bias sink standing in for the bias block
iref aux bias_ref 2u
xbias_diode bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core with X and G2 joined
xcore vin 0 vout vref_f x x ibias ldo_en tildo_core

* load
iset aux set 450u
xload vout 0 set oscillator_load

.control
echo "running noise at 450 uA"
op
echo "op: vout = $&v(vout)"
if abs(v(vout) - 1.2) > 0.05
  echo "op_check = fail"
end

* integrate output noise over the band
noise v(vout) vref dec 40 10k 1meg 1
setplot noise2
let total_uv = onoise_total * 1e6
echo "noise_uvrms_10k_1m = $&total_uv"
print onoise_total

* spot densities
setplot noise1
let density = onoise_spectrum * 1e9
let spot_10k = density[0]
let spot_100k = density[40]
let spot_1m = density[80]
echo "density_nv_10k = $&spot_10k"
echo "density_nv_100k = $&spot_100k"
echo "density_nv_1m = $&spot_1m"
.endc
.end
