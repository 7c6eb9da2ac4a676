* Case: a converter that never resets, whose TRIP, RST, OUT, qb and s are pulled to the wrong
* level, so that only the bench's start state puts them right at the start. NODE is left to
* the bench's photocurrent and 3 pF, with 2.3 pF here for 5.3 pF in all.
.subckt lfc_converter vdd vss clk ibias vreset vthresh node out
rbias vdd ibias 100k
cnode node vss 2.3p
rtrip trip vdd 1meg
ctrip trip vss 1p
rrst rst vdd 1meg
crst rst vss 1p
rout out vdd 1meg
rrstb rstb vss 1meg
xcmp vdd vss lfc_latch_nodes
xctl vdd vss lfc_divider_nodes
.ends

.subckt lfc_latch_nodes vdd vss
rqa qa vss 1meg
rqb qb vdd 1meg
cqb qb vss 1p
rtb tb vss 1meg
rda da vdd 1meg
.ends

.subckt lfc_divider_nodes vdd vss
rmb mb vss 1meg
rs s vss 1meg
cs s vss 1p
.ends
