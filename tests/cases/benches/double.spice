* Case: converter whose TRIP is held across the gap, so that RST pulses and OUT toggles twice per conversion
.subckt lfc_converter vdd vss clk ibias vreset vthresh node out
rbias vdd ibias 100k
vnode node vss pwl(0 1.03 0.2u 1.03 0.4u 0.97 0.6u 0.97 0.65u 2.0 10.2u 1.03) r=0.2u

* TRIP from 0.56 to 1.51 us, RST at 0.58 and 1.08 us, OUT up at 0.59 and down at 1.09 us
vtrip trip vss pulse(0 {vdd} 559n 2n 2n 948n 10u)
vrst rst vss pwl(0 0 579n 0 581n {vdd} 981n {vdd} 983n 0 1079n 0 1081n {vdd} 1481n {vdd} 1483n 0 10u 0) r=0
vout out vss pulse(0 {vdd} 589n 2n 2n 498n 10u)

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
