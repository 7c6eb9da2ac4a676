v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Integrating node: 2 pF MIM, complementary reset switch} 40 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MN l=0.45u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MP l=0.4u w=2.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l3 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l5 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l6 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l7 sig_type=std_logic lab=VRESET}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l9 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l10 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l11 sig_type=std_logic lab=VRESET}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 80 -480 0 0 {name=p1 lab=NODE}
C {devices/iopin.sym} 80 -450 0 0 {name=p2 lab=VRESET}
C {devices/ipin.sym} 80 -420 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} 80 -390 0 0 {name=p4 lab=RSTB}
C {devices/iopin.sym} 80 -360 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 80 -330 0 0 {name=p6 lab=VSS}
