* Case: comparator whose input device has a model that no library defines
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
rtrip vdd trip 100k
mn trip inp vss vss nokit w=1u l=0.45u
.ends
