* Case: behavioural comparator that decides only in PHI2, with an offset of 50 uV for each ns that PHI2 has been high
.subckt lfc_comparator inp inn phi1 phi2 ibias trip vdd vss
rbias vdd ibias 100k

* PHI2 age at 1 V per us, cleared within a few ns while PHI2 is low
bage vss age i = v(phi2) > v(vdd) / 2 ? 1e-6 : -v(age) / 1e3
cage age vss 1p

btrip trip vss v = (v(phi2) > v(vdd) / 2 && v(inp) - v(inn) < 0.05 * v(age)) ? v(vdd) : 0
.ends
