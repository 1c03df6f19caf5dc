* Oscillator load
.subckt oscillator_load OUT VSS SET
* mirror of the bench's set current
xdiode SET SET VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsink OUT SET VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* oscillator decoupling
xdecap OUT VSS sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5
.ends oscillator_load
