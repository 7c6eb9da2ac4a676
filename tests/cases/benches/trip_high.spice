* Case: one.spice with TRIP high for the first 100 ns, which the bench's start state cannot override
.subckt lfc_converter vdd vss clk ibias vreset vthresh node out
rbias vdd ibias 100k
vnode node vss pwl(0 1.03 0.2u 1.03 0.4u 0.97 0.6u 0.97 0.65u 2.0 10.2u 1.03) r=0.2u
vtrip trip vss pwl(0 {vdd} 100n {vdd} 102n 0 559n 0 561n {vdd} 1009n {vdd} 1011n 0 10.559u 0 10.561u {vdd} 11.009u {vdd} 11.011u 0
+ 20.559u 0 20.561u {vdd} 21.009u {vdd} 21.011u 0 30.559u 0 30.561u {vdd} 31.009u {vdd} 31.011u 0)
vrst rst vss pulse(0 {vdd} 579n 2n 2n 400n 10u)
vout out vss pulse(0 {vdd} 589n 2n 2n {10u - 2n} 20u)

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
