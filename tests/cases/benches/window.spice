* Case: one.spice with a spare RST pulse of 20 ns starting at time extra
.subckt lfc_converter vdd vss clk ibias vreset vthresh node out
rbias vdd ibias 100k
vnode node vss pwl(0 1.03 0.2u 1.03 0.4u 0.97 0.6u 0.97 0.65u 2.0 10.2u 1.03) r=0.2u
vtrip trip vss pulse(0 {vdd} 559n 2n 2n 448n 10u)
vout out vss pulse(0 {vdd} 589n 2n 2n {10u - 2n} 20u)

* Two sources in series, the spare pulse under the regular ones
vrst rst spare pulse(0 {vdd} 579n 2n 2n 400n 10u)
vspare spare vss pwl(0 0 {extra} 0 {extra + 2n} {vdd} {extra + 20n} {vdd} {extra + 22n} 0)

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
