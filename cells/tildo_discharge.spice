* Tildo output discharge
.subckt tildo_discharge VIN VSS VOUT LDO_EN

* enable inverter
xinv_n enable_b LDO_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage in power-down, speed not needed
xinv_p enable_b LDO_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage while the LDO runs

* discharge switch
xswitch VOUT enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 2.2 kOhm on at ss, 85 C and 1.62 V, with room for the Miller capacitor and X clamp on VOUT; longer than minimum for low off-leakage at 1.2 V
.ends tildo_discharge
