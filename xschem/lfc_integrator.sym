v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=NODE dir=inout}
L 4 -80 -50 -60 -50 {}
T {NODE} -57 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VRESET dir=inout}
L 4 -80 -30 -60 -30 {}
T {VRESET} -57 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RST dir=in}
L 4 -80 -10 -60 -10 {}
T {RST} -57 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=RSTB dir=in}
L 4 -80 10 -60 10 {}
T {RSTB} -57 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VDD dir=inout}
L 4 -80 30 -60 30 {}
T {VDD} -57 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSS dir=inout}
L 4 -80 50 -60 50 {}
T {VSS} -57 44 0 0 0.15 0.15 {}
T {@symname} -55 -90 0 0 0.2 0.2 {}
T {Typed out by xschem/lfc_converter.py} -55 95 0 0 0.1 0.1 {}
T {@name} -55 75 0 0 0.2 0.2 {}
