v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {Clocked comparator: PMOS preamplifier, latch enabled by PHI1 or PHI2. Typed out by xschem/lfc_comparator.py} 40 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} 80 -800 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 80 -770 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 80 -740 0 0 {name=p3 lab=PHI1}
C {devices/ipin.sym} 80 -710 0 0 {name=p4 lab=PHI2}
C {devices/iopin.sym} 80 -680 0 0 {name=p5 lab=IBIAS}
C {devices/opin.sym} 80 -650 0 0 {name=p6 lab=TRIP}
C {devices/iopin.sym} 80 -620 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 80 -590 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -700 0 0 {name=MT l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -730 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 480 -670 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -700 0 0 {name=M1A l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -730 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 640 -670 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 640 -700 0 0 {name=l12 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -700 0 0 {name=M1B l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -700 0 0 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -700 0 0 {name=M2A l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -730 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l18 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 960 -670 0 0 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 960 -700 0 0 {name=l20 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -700 0 0 {name=M2B l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l22 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l24 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -700 0 0 {name=ML1 l=3.5u w=0.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -730 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1280 -670 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -700 0 0 {name=ML2 l=3.5u w=0.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -730 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 -700 0 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1440 -670 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=MEP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l34 sig_type=std_logic lab=PHI1}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l35 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 320 -560 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -560 0 0 {name=MEP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -590 0 0 {name=l37 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 440 -560 0 0 {name=l38 sig_type=std_logic lab=PHI2}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l39 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 480 -560 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -560 0 0 {name=MEN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -590 0 0 {name=l41 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l42 sig_type=std_logic lab=PHI1}
C {devices/lab_pin.sym} 640 -530 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -560 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -560 0 0 {name=MEN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -590 0 0 {name=l45 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 760 -560 0 0 {name=l46 sig_type=std_logic lab=PHI2}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -560 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -560 0 0 {name=MRT l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -590 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -560 0 0 {name=l50 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 960 -530 0 0 {name=l51 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 960 -560 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -560 0 0 {name=MRA l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -590 0 0 {name=l53 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l54 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l55 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1120 -560 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -560 0 0 {name=MRB l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -590 0 0 {name=l57 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1240 -560 0 0 {name=l58 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1280 -530 0 0 {name=l59 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -560 0 0 {name=MCA l=3u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -590 0 0 {name=l61 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1400 -560 0 0 {name=l62 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1440 -530 0 0 {name=l63 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1440 -560 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -420 0 0 {name=MCB l=3u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l65 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l66 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l67 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -420 0 0 {name=MXA l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l69 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 440 -420 0 0 {name=l70 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 480 -390 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -420 0 0 {name=MXB l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -450 0 0 {name=l73 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l74 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 640 -390 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -420 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -420 0 0 {name=MZA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -450 0 0 {name=l77 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 760 -420 0 0 {name=l78 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 800 -390 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -420 0 0 {name=MZB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -450 0 0 {name=l81 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l82 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 960 -390 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -420 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -420 0 0 {name=MZQA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l85 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l86 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 1120 -390 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -420 0 0 {name=MZQB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l90 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 1280 -390 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -420 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -420 0 0 {name=MO1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 -450 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l94 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1440 -390 0 0 {name=l95 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1440 -420 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -280 0 0 {name=MO1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l97 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l98 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -280 0 0 {name=MO2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -310 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l102 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l103 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -280 0 0 {name=MO2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -310 0 0 {name=l105 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l106 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -280 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -280 0 0 {name=MODP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -310 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -280 0 0 {name=l110 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l111 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -280 0 0 {name=MODN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -310 0 0 {name=l113 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l114 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 960 -250 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -280 0 0 {name=l116 sig_type=std_logic lab=VSS}
