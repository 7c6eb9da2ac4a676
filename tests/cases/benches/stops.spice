* Case: converter whose RST sticks high after the third reset, so NODE stays at VRESET after three crossings
.subckt lfc_converter vdd vss clk ibias vreset vthresh node out
rbias vdd ibias 100k
vnode node vss pwl(0 1.03 0.2u 1.03 0.4u 0.97 0.6u 0.97 0.65u 2.0 10.2u 1.03 10.4u 0.97 10.6u 0.97 10.65u 2.0
+ 20.2u 1.03 20.4u 0.97 20.6u 0.97 20.65u 2.0)
vtrip trip vss pwl(0 0 559n 0 561n {vdd} 1009n {vdd} 1011n 0 10.559u 0 10.561u {vdd} 11.009u {vdd} 11.011u 0
+ 20.559u 0 20.561u {vdd} 21.009u {vdd} 21.011u 0)
vrst rst vss pwl(0 0 579n 0 581n {vdd} 981n {vdd} 983n 0 10.579u 0 10.581u {vdd} 10.981u {vdd} 10.983u 0
+ 20.579u 0 20.581u {vdd})
vout out vss pwl(0 0 589n 0 591n {vdd} 10.589u {vdd} 10.591u 0 20.589u 0 20.591u {vdd})

* Nodes that the bench's start state sets, each on a resistor of its own
xcmp vss lfc_latch_nodes
xctl vss lfc_divider_nodes
rrstb rstb vss 1meg
.ends

.subckt lfc_latch_nodes vss
rqa qa vss 1meg
rqb qb vss 1meg
rtb tb vss 1meg
rda da vss 1meg
.ends

.subckt lfc_divider_nodes vss
rmb mb vss 1meg
rs s vss 1meg
.ends
