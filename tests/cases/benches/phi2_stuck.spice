* Case: clock generator whose PHI2 never rises, with PHI1 as in phases.spice at 30 ns gaps
.subckt lfc_clockgen clk phi1 phi2 vdd vss
vphi1 phi1 vss pulse(0 {vdd} 44n 2n 2n 468n 1u)
rphi2 phi2 vss 1k
.ends

* Comparator as a passive load
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
rtrip trip vss 1k
.ends
