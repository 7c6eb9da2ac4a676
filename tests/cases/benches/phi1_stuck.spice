* Case: clock generator whose PHI1 never rises, with PHI2 as in phases.spice at 30 ns gaps
.subckt lfc_clockgen clk phi1 phi2 vdd vss
rphi1 phi1 vss 1k
vphi2 phi2 vss pulse({vdd} 0 14n 2n 2n 528n 1u)
.ends

* Comparator as a passive load
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
rtrip trip vss 1k
.ends
