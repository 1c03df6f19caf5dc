* Noise breakdown test block, schematic
.subckt block VIN VSS OUT IN
xamp VIN VSS OUT IN amp
xload OUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ one unit
.ends block

.subckt amp VIN VSS OUT IN
xpair1 OUT IN tail VIN sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
xpair2 OUT IN tail VIN sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2
xcopy OUT tail VSS VIN sky130_fd_pr__pfet_01v8 w=10 l=1
xstage2 tail tail VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
+ nf=1
xmirror OUT tail VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
xres_a tail mid VSS sky130_fd_pr__res_high_po w=0.69 l=46
xres_b mid VSS VSS sky130_fd_pr__res_high_po w=0.69 l=46
xdiode_ref down_ref down_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12
xdiode_fb down_fb down_fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12
xpull OUT down_fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12
xcopy_ref up down_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12
xkeep_diode keep keep VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xkeep_load load bias2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends amp
