* Case: comparator drawing 10 uA from VDD, with 1 mA more during the first 0.9 us
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
rload vdd vss 330k
iearly vdd vss pwl(0 1m 0.9u 1m 0.91u 0)
rtrip trip vss 1meg
.ends
