* Case: comparator without its IBIAS port
.subckt lfc_comparator inp inn phi1 phi2 trip vdd vss
btrip trip vss v = (v(phi1) > v(vdd) / 2 && v(inp) < v(inn)) ? v(vdd) : 0
.ends
