* Case: comparator whose TRIP is high in the second period, 10 uA from VDD
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
rload vdd vss 330k
vtrip trip vss pwl(0 0 1.5u 0 1.51u {vdd} 1.9u {vdd} 1.91u 0)
.ends
