v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Reset driver and divide-by-two: clocked-inverter master and slave, toggled on the rising edge of TRIP. Typed out by xschem/lfc_logic.py} 40 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} 80 -800 0 0 {name=p1 lab=TRIP}
C {devices/opin.sym} 80 -770 0 0 {name=p2 lab=RST}
C {devices/opin.sym} 80 -740 0 0 {name=p3 lab=RSTB}
C {devices/opin.sym} 80 -710 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 80 -680 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 80 -650 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MD1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l2 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l3 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -700 0 0 {name=MD1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -730 0 0 {name=l5 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l6 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 480 -670 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -700 0 0 {name=MD2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -730 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l10 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 640 -670 0 0 {name=l11 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 640 -700 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -700 0 0 {name=MD2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l13 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l14 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -700 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -700 0 0 {name=MM1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -730 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 960 -670 0 0 {name=l19 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 960 -700 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -700 0 0 {name=MM2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 0 {name=l21 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l22 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=l23 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -700 0 0 {name=MM3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -730 0 0 {name=l25 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l26 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1280 -670 0 0 {name=l27 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -700 0 0 {name=MM4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -730 0 0 {name=l29 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1400 -700 0 0 {name=l30 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1440 -670 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=MS1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l34 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l35 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 320 -560 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -560 0 0 {name=MS2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l37 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 440 -560 0 0 {name=l38 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l39 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -560 0 0 {name=MS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -590 0 0 {name=l41 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l42 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 640 -530 0 0 {name=l43 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 640 -560 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -560 0 0 {name=MS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l45 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 760 -560 0 0 {name=l46 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -560 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -560 0 0 {name=MOP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -590 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -560 0 0 {name=l50 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 960 -530 0 0 {name=l51 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -560 0 0 {name=MON l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -590 0 0 {name=l53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l54 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -560 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -560 0 0 {name=MKP l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -590 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 -560 0 0 {name=l58 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 -530 0 0 {name=l59 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -560 0 0 {name=MKN l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -590 0 0 {name=l61 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1400 -560 0 0 {name=l62 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1440 -530 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -560 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -420 0 0 {name=CM model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l65 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 300 -390 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 -420 0 0 {name=CS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l67 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 460 -390 0 0 {name=l68 sig_type=std_logic lab=VSS}
