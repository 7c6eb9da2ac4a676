* Case: one.spice with a runt pulse of 20 ns on OUT at 15 us, in the second conversion
.subckt lfc_converter vdd vss clk ibias vreset vthresh node out
rbias vdd ibias 100k
vnode node vss pwl(0 1.03 0.2u 1.03 0.4u 0.97 0.6u 0.97 0.65u 2.0 10.2u 1.03) r=0.2u
vtrip trip vss pulse(0 {vdd} 559n 2n 2n 448n 10u)
vrst rst vss pulse(0 {vdd} 579n 2n 2n 400n 10u)
vout out runt pulse(0 {vdd} 589n 2n 2n {10u - 2n} 20u)
vrunt runt vss pwl(0 0 15u 0 15.002u {vdd} 15.02u {vdd} 15.022u 0)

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
