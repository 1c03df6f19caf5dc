* block, extracted by Magic, with its inner labels lost
.subckt block VIN VSS OUT IN
X0 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X1 net_9_9 IN OUT VIN sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X2 OUT IN net_9_9 VIN sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X3 net_9_9 net_9_9 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X4 OUT VSS VSS sky130_fd_pr__res_high_po_1p41 l=10
X5 net_3_2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=46
X6 net_9_9 net_3_2 VSS sky130_fd_pr__res_high_po_0p69 l=46
X7 OUT net_9_9 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X8 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X9 net_5_1 net_5_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=12
X10 net_6_1 net_6_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=12
X11 OUT net_6_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=12
X12 net_7_1 net_5_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=12
X13 net_8_1 net_8_1 VIN VIN sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X14 net_9_1 net_10_1 VIN VIN sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
Cw0 OUT VSS 1.2e-15
.ends block
