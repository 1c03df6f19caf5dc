* Tildo reference filter
.subckt tildo_filter VIN VSS VREF VREF_F BYPASS

* bypass control
xinv_n bypass_b BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives one small gate
xinv_p bypass_b BYPASS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives one small gate

* bypass gate
xgate_n VREF BYPASS VREF_F VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum length for least charge, twice minimum width to charge C_f at ss_cold
xgate_p VREF bypass_b VREF_F VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same area as the nfet to cancel its charge

* filter resistor
xres1 VREF res1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ eight 1 MOhm legs set 8 MOhm, 1 kHz with the capacitor
xres2 res1 res2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xres3 res2 res3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xres4 res3 res4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xres5 res4 res5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xres6 res5 res6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xres7 res6 res7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xres8 res7 VREF_F VSS sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg

* filter capacitor
xcap1 VREF_F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ four 5 pF units make 20 pF
xcap2 VREF_F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ same unit
xcap3 VREF_F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ same unit
xcap4 VREF_F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ same unit
.ends tildo_filter
