* Tildo discharge of the block alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tildo_discharge.spice
.include include/load.spice

.param vdd=1.8 vref=0.6

* supplies
vin vin 0 {vdd}
vdrive drive 0 {vdd}
vhold hold 0 1.2

* release the output at 1.98 us and drop LDO_EN at 2 us, each through a kit buffer
vrelease release_bench 0 pwl(0 0 1.98u 0 1.982u {vdd})
venable enable_bench 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xrelease_buffer release_bench 0 0 drive drive release sky130_fd_sc_hd__buf_2
xldo_buffer enable_bench 0 0 drive drive ldo_en sky130_fd_sc_hd__buf_2

* Hold the output at 1.2 V through a pfet that opens just before the edge.
* It is sized to carry the divider and bleed with a few mV of drop, yet loses
* against a discharge switch that is stuck on, which the level guard then catches.
xhold vout release hold hold sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* block under test
xdut vin 0 vout ldo_en tildo_discharge

* load with its sink off
xload vout 0 0 oscillator_load

* pass device held off, as its gate is while LDO_EN is low
xpass vout vin vin vin sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

* 120 kOhm divider
xdivider1 vout divider1 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider2 divider1 divider2 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider3 divider2 divider3 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider4 divider3 divider4 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider5 divider4 divider5 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider6 divider5 divider6 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider7 divider6 divider7 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider8 divider7 divider8 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider9 divider8 divider9 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider10 divider9 divider10 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider11 divider10 divider11 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdivider12 divider11 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

* light-load bleed
xset vout bleed_gate 0 sky130_fd_pr__res_xhigh_po w=0.35 l=80
xbleed_diode bleed_gate bleed_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed vout bleed_gate 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* Miller capacitor with its nulling resistor, far plate held near VIN by the
* core's hold devices, switched on throughout
xzero vout comp 0 sky130_fd_pr__res_high_po w=1.41 l=10
xmiller comp x sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xhold_x x_hold 0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_x_diode x x x_hold vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout ldo_en
echo "running the discharge transient"
tran 2n 7u 0 2n
wrdata discharge.dat vout ldo_en
.endc
.end
