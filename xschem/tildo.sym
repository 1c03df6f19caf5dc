v {xschem version=3.4.5 file_version=1.2
* Written by scripts/tildo_symbol.py from cells/tildo.spice
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60.0 80 -60.0 80 60.0 -80 60.0 -80 -60.0 {}
L 4 0 -60 0 -80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=inout}
T {VIN} -10 -55 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} -10 43 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VOUT dir=out}
T {VOUT} 75 -26 0 1 0.2 0.2 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREF dir=in}
T {VREF} -75 -46 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
T {EN} -75 -6 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
T {CLK} -75 34 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=READY dir=out}
T {READY} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -85 0 0 0.3 0.3 {}
T {@name} -80 65 0 0 0.2 0.2 {}
