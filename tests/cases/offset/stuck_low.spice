* Case: comparator whose TRIP never leaves VSS
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
rtrip trip vss 1k
.ends
