v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIP dir=in}
L 4 -80 -20 -60 -20 {}
T {TRIP} -57 -26 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=RST dir=out}
L 4 60 -20 80 -20 {}
T {RST} 57 -26 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=RSTB dir=out}
L 4 60 0 80 0 {}
T {RSTB} 57 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out}
L 4 60 20 80 20 {}
T {OUT} 57 14 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -57 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -57 14 0 0 0.15 0.15 {}
T {@symname} -55 -60 0 0 0.2 0.2 {}
T {Typed out by xschem/lfc_converter.py} -55 65 0 0 0.1 0.1 {}
T {@name} -55 45 0 0 0.2 0.2 {}
