v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Light-to-frequency converter: clock generator, comparator, control and integrator. Typed out by xschem/lfc_converter.py} 40 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 80 -770 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 80 -740 0 0 {name=p3 lab=CLK}
C {devices/iopin.sym} 80 -710 0 0 {name=p4 lab=IBIAS}
C {devices/iopin.sym} 80 -680 0 0 {name=p5 lab=VRESET}
C {devices/ipin.sym} 80 -650 0 0 {name=p6 lab=VTHRESH}
C {devices/iopin.sym} 80 -620 0 0 {name=p7 lab=NODE}
C {devices/opin.sym} 80 -590 0 0 {name=p8 lab=OUT}
C {lfc_clockgen.sym} 300 -600 0 0 {name=xclk}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 380 -620 0 1 {name=l2 sig_type=std_logic lab=PHI1}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l3 sig_type=std_logic lab=PHI2}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -580 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lfc_comparator.sym} 700 -600 0 0 {name=xcmp}
C {devices/lab_pin.sym} 620 -660 0 0 {name=l6 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 620 -640 0 0 {name=l7 sig_type=std_logic lab=VTHRESH}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l8 sig_type=std_logic lab=PHI1}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l9 sig_type=std_logic lab=PHI2}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 780 -660 0 1 {name=l11 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lfc_control.sym} 1100 -600 0 0 {name=xctl}
C {devices/lab_pin.sym} 1020 -620 0 0 {name=l14 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1180 -620 0 1 {name=l15 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1180 -600 0 1 {name=l16 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1180 -580 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -580 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lfc_integrator.sym} 1500 -600 0 0 {name=xint}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l20 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l21 sig_type=std_logic lab=VRESET}
C {devices/lab_pin.sym} 1420 -610 0 0 {name=l22 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l23 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -550 0 0 {name=l25 sig_type=std_logic lab=VSS}
