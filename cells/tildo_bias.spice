* Tildo bias
.subckt tildo_bias VIN VSS BIAS_EN IBIAS

* enable inverter
xinv_p enb BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives three small gates
xinv_n enb BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives three small gates

* power-down clamps
xoff_p pbias BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only has to hold the mirror gates at VIN
xoff_out IBIAS BIAS_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts IBIAS to VIN, so no tail copies the output sink's leakage
xoff_n nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only has to hold the pair and the sink at VSS

* PMOS mirror
xmirror_diode pbias pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA at 0.67 V source-gate at ss_cold, L 2 for output resistance
xmirror_out nbias pbias VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the diode

* NMOS pair
xpair_unit nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10 keeps 1 uA near weak inversion
xpair_wide1 pbias nbias src VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 units put n Ut ln 8 across the resistor, each drawn apart so it draws its own mismatch
xpair_wide2 pbias nbias src VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xpair_wide
xpair_wide3 pbias nbias src VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xpair_wide
xpair_wide4 pbias nbias src VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xpair_wide
xpair_wide5 pbias nbias src VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xpair_wide
xpair_wide6 pbias nbias src VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xpair_wide
xpair_wide7 pbias nbias src VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xpair_wide
xpair_wide8 pbias nbias src VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xpair_wide

* degeneration
xres_a src res_ab VSS sky130_fd_pr__res_high_po w=0.69 l=46 $ four pieces of 22 kOhm set 1 uA a branch
xres_b res_ab res_bc VSS sky130_fd_pr__res_high_po w=0.69 l=46 $ same as the first
xres_c res_bc res_cd VSS sky130_fd_pr__res_high_po w=0.69 l=46 $ same as the first
xres_d res_cd VSS VSS sky130_fd_pr__res_high_po w=0.69 l=46 $ same as the first

* output sink
xout1 IBIAS nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two units for 2 uA, drawn apart beside the pair's units
xout2 IBIAS nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of xout

* start-up
* Keep the long pull-up gates at VSS and switch with the short device. The long channels then hold charge
* at VIN while the block is off and kick the injector at enable, while switched long gates pull kick below VSS.
xstart_pull pull_mid VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series give about 0.3 uA
xstart_pull2 pull VSS pull_mid VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second half of the pull-up
xstart_switch kick enb pull VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, so it passes the stored charge at once
xstart_clamp kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only has to hold kick low in power-down
xstart_sense kick nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit sinks about four times the pull-up
xstart_inject pbias kick nbias VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror on while kick is high
.ends tildo_bias
