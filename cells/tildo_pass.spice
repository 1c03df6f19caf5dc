* Tildo pass device
.subckt tildo_pass VIN VSS VG VOUT FB

* gate diode and pass array
xgate VG VG VIN VIN sky130_fd_pr__pfet_01v8 w=14 l=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1:28.6 of the pass array, 2.5 uA less at full load than 1:25 for 2 deg of margin
xpass VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38 $ 20 units, 460 uA at 1.13 V source-gate at ss_cold

* divider
* Interleave the twelve units in layout so the halves track.
xdiv1 VOUT top1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit, 120 kOhm in all for 10 uA
xdiv2 top1 top2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv3 top2 top3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv4 top3 top4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv5 top4 top5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv6 top5 FB VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv7 FB bottom1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv8 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv9 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv10 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv11 bottom4 bottom5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit
xdiv12 bottom5 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm unit

* feed-forward across the divider's top half
xfeed_forward FB VOUT sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF, 265 kHz zero with the top half, at most 10 pF for the wake-up tail

* light-load bleed
* The bleed mirrors the set current less the replica current and fades out
* near 120 uA of load.
xreplica replica VG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a tenth of a pass unit
xreplica_diode replica replica VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 mirror of the replica
xreplica_sink bleed_gate replica VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy
xset VOUT bleed_gate VSS sky130_fd_pr__res_xhigh_po w=0.35 l=80 $ 590 kOhm, 1 uA set current from VOUT
xbleed_diode bleed_gate bleed_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L keeps the bleed gate node fast
xbleed VOUT bleed_gate VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 24 diode units, about 20 uA at 10 uA load
.ends tildo_pass
