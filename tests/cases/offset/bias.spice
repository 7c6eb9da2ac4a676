* Case: behavioural comparator with an offset of 0.2 mV plus 4 mV per uA drawn from IBIAS, in both phases
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k
btrip trip vss v = ((v(phi1) > v(vdd) / 2 || v(phi2) > v(vdd) / 2) && v(inp) - v(inn) < 0.2e-3 + 0.04 * (v(vdd) - v(ibias))) ? v(vdd) : 0
.ends
