v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=in}
L 4 -80 -60 -60 -60 {}
T {INP} -57 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=in}
L 4 -80 -40 -60 -40 {}
T {INN} -57 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PHI1 dir=in}
L 4 -80 -20 -60 -20 {}
T {PHI1} -57 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PHI2 dir=in}
L 4 -80 0 -60 0 {}
T {PHI2} -57 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=inout}
L 4 -80 20 -60 20 {}
T {IBIAS} -57 14 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=TRIP dir=out}
L 4 60 -60 80 -60 {}
T {TRIP} 57 -66 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
L 4 -80 40 -60 40 {}
T {VDD} -57 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {VSS} -57 54 0 0 0.15 0.15 {}
T {@symname} -55 -100 0 0 0.2 0.2 {}
T {Typed out by xschem/lfc_converter.py} -55 105 0 0 0.1 0.1 {}
T {@name} -55 85 0 0 0.2 0.2 {}
