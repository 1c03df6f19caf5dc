* Power oscillator load
.subckt power_oscillator SUPPLY VSS OUTP OUTN
* ideal tank, 2.4 GHz with a Q of 15
* The capacitor is 0.636 pF because the pair adds about 30 fF across the tank.
lleft SUPPLY OUTP 3.3n
lright SUPPLY OUTN 3.3n
ctank OUTP OUTN 0.636p
rtank OUTP OUTN 1.5k

* cross-coupled pair
xleft OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xright OUTN OUTP tail VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* tail resistor, 450 uA at 1.2 V and tt
rtail tail VSS 1.06k

* oscillator decoupling
xdecap SUPPLY VSS sky130_fd_pr__cap_mim_m3_1 w=223.5 l=223.5
.ends power_oscillator
