* Tildo filter settling with the bypass closed
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tildo_filter.spice

.param vdd=1.8 vref=0.6

* supplies
vin vin 0 {vdd}
vdrive drive 0 {vdd}

* reference, held at 0 V until 1 us and then stepped behind 10 kOhm, as at enable
vref_source vref_bench 0 pwl(0 0 1u 0 1.02u {vref})
rref_source vref_bench vref 10k

* bypass closed through a kit buffer
xbypass_buffer drive 0 0 drive drive bypass sky130_fd_sc_hd__buf_2

xdut vin 0 vref vref_f bypass tildo_filter

* Load VREF_F with the amplifier inputs that it feeds, the first stage's four
* reference units and the second stage's reference device, with sources,
* wells and drains held at their levels in regulation at tt.
vpair_tail pair_tail 0 1.05
vpair_drain pair_drain 0 0.62
vstage_tail stage_tail 0 1.1
xin_ref1 pair_drain vref_f pair_tail pair_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xin_ref2 pair_drain vref_f pair_tail pair_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xin_ref3 pair_drain vref_f pair_tail pair_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xin_ref4 pair_drain vref_f pair_tail pair_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xstage_ref 0 vref_f stage_tail stage_tail sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref_f vref_bench
echo "running the settling transient"
tran 1n 8u 0 1n
let vref_source = v(vref_bench)
wrdata filter_settle.dat vref_f vref_source
.endc
.end
