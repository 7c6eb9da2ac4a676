* Case: clock generator with gap1 after PHI1 and gap2 after PHI2, as ideal pulses
.subckt lfc_clockgen clk phi1 phi2 vdd vss

* Each period PHI2 falls through VDD/2 at 15 ns and PHI1 at 515 ns, each edge 2 ns long
vphi1 phi1 vss pulse(0 {vdd} {14n + gap2} 2n 2n {498n - gap2} 1u)
vphi2 phi2 vss pulse({vdd} 0 14n 2n 2n {498n + gap1} 1u)
.ends

* Comparator as a passive load
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
rtrip trip vss 1k
.ends
