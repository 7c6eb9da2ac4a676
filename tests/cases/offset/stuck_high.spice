* Case: comparator whose TRIP never leaves VDD
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
rtrip trip vdd 1k
.ends
