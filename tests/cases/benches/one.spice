* Case: converter with one RST pulse and one OUT toggle per conversion of 10 us
.subckt lfc_converter vdd vss clk ibias vreset vthresh node out
* The bench sinks 1 uA from IBIAS, so it needs a path here. Left open, it made ngspice segfault under
* the bench's .ic instead of reporting a singular matrix.
rbias vdd ibias 100k

* NODE falls through 1.0 V at 0.3 us and every 10 us after, and is reset to 2.0 V at 0.65 us.
* The source overrides the bench's photocurrent and 3 pF, and starts where the bench's .ic puts NODE.
vnode node vss pwl(0 1.03 0.2u 1.03 0.4u 0.97 0.6u 0.97 0.65u 2.0 10.2u 1.03) r=0.2u

* TRIP at 0.56 us, RST 20 ns later, OUT 10 ns after RST
vtrip trip vss pulse(0 {vdd} 559n 2n 2n 448n 10u)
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
