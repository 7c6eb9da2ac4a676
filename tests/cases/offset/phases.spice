* Case: behavioural comparator that trips below vos1 while PHI1 is high and below vos2 while PHI2 is high
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
btrip trip vss v = v(vdd) * ((v(phi1) > v(vdd) / 2 && v(inp) - v(inn) < {vos1}) || (v(phi2) > v(vdd) / 2 && v(inp) - v(inn) < {vos2}))
.ends
