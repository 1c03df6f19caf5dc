* Tildo core output level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tildo_ea.spice
.include ../cells/tildo_pass.spice
.include ../cells/tildo_core.spice
.include include/load.spice

.param vdd=1.8 vref=0.6 iload=450u

* supplies and reference
vin vin 0 {vdd}
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref_f 10k

* enable through a kit buffer
xenable drive 0 0 drive drive ldo_en sky130_fd_sc_hd__buf_2

* 2 uA bias sink, mirrored from the bench's set current
iset_bias drive bias_set 2u
xbias_diode bias_set bias_set 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sink ibias bias_set 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core with X and G2 joined, the tail filter open, and the load
xdut vin 0 vout vref_f x x ibias ldo_en 0 tildo_core
iset 0 set {iload}
xload vout 0 set oscillator_load

.control
set num_threads=1
op
let vout_v = v(vout)
print vout_v
.endc
.end
