# Converter design notes

## Integrator

`lfc_integrator` holds the integrating node. It contains the 2 pF `cap_cmim`, the reset switch and a p+ guard ring.

| Pin | Direction | Description |
|---|---|---|
| `NODE` | inout | integrating node, top plates of the MIM |
| `VRESET` | inout | reset level, 2.0 V from the testbench |
| `RST` | input | closes the NMOS of the switch when high |
| `RSTB` | input | closes the PMOS of the switch when low |
| `VDD` | supply | n-well of the PMOS |
| `VSS` | ground | MIM bottom plates, guard ring and substrate |

The capacitor is two equal `cap_cmim` units of 25.8 um by 25.8 um. With the kit's 1.5 fF/um2 and 0.04 fF/um of perimeter each unit gives 1.003 pF, so the pair gives 2.005 pF. Two units keep the halved-capacitor faults simple (one unit removed) and keep each plate well under the kit's largest MIM.

The switch is a complementary pair, `sg13_hv_nmos` 2/0.45 um and `sg13_hv_pmos` 4/0.4 um, one finger each. The PMOS does most of the work at 2.0 V, where the NMOS has only about 1 V of gate drive at a 3.0 V supply. The sizes are set by hand for now. They must settle a 5.3 pF node from the threshold to `VRESET` within 0.45 us at the slow corner, and the PMOS stays under 8 um because its drain leakage grows with width at 125 C.

`make study-switch` runs `benches/integrator_switch.sp` on the schematic netlist with 3.3 pF added in the testbench. The figures below were printed by that target on this machine. Settling is the time from the gate edge until the node is within 1 mV of 2.0 V. The estimate beside it is R C ln 1000, with R the on-resistance from an operating point at 10 mV across the switch, so it is a second simulation of the same figure. Leakage is the current at the node with the switch open and `VRESET` at 2.0 V. It is negative, so it flows into the node, and it is mostly gate-induced drain leakage of the PMOS, because it changes little with temperature.

| Corner | Node | Settling | R C ln 1000 | Leakage |
|---|---|---|---|---|
| ss, 3.0 V, 125 C | 1.0 V | 117.9 ns | 111.6 ns | -17.3 pA |
| ss, 3.0 V, 125 C | 2.0 V | | | -10.2 pA |
| ff, 3.6 V, 125 C | 1.0 V | 54.5 ns | 49.5 ns | -40.1 pA |
| ff, 3.6 V, 125 C | 2.0 V | | | -17.9 pA |
| tt, 3.3 V, 27 C | 1.0 V | 60.6 ns | 55.9 ns | -37.1 pA |

Settling takes a quarter of the 0.45 us budget at the slow corner. The switch alone uses 40 % of the 100 pA leakage limit, so the comparator's input gate must stay well below the remaining 60 pA.

### Layout

`layout/common.tcl` holds the drawing procedures and `layout/lfc_integrator.tcl` draws the cell in Magic with the kit's generators, reading the sizes file. The two MIM units are stacked in one column and strapped on TopMetal1 by the generator. The top plate leaves the column at its north end on TopMetal1 and comes down a via stack to Metal2, which runs east to the drains of the switch. The bottom plates come down to the guard ring through a via stack on the west side. The NMOS sits below the PMOS, both with their drains on the west, and the drain and source trunks on Metal2 stay 0.3 um clear of the gate pads between the devices. The PMOS has its own n+ well ring, tied to `VDD`. A closed p+ ring with contacts all round on Metal1 encloses everything and carries the `VSS` label. `make check-guard` runs `checks/guard_ring.py` on the GDS.

## Rules for parts not built yet

These come from the second review of the plan (see `doc/design_review.rst`). They bind the parts when they are built.

* `lfc_comparator` has one latch, clocked by `PHI1 or PHI2`, which makes every decision. With two latches, mismatch lets one of them always trip first, and the decisions fall back to 1 us spacing.
* The bias start-up bench (`startup`) times the 10 us ramp of the row and also prints the final output current (`final_ua`), which `signoff/bias.toml` holds to the current row's 0.5 to 2.5 uA, so a reference left at zero current fails. A second bench (`startupslow`) ramps the supply over 10 ms and prints only its final current, held to the same limits. It is not timed, because the current only settles once the supply is half way up. It runs with a 1 us step, because a 10 ns step costs about 100 s for a 12-transistor cell, and its log keeps the CPU time.
* A slow ramp lets leakage start the loop, so the 10 ms bench cannot show a missing start-up circuit. The fault `startup_deleted` removes the start-up device and must fail the 10 us start-up row.
* The `biased` gain bench also prints the converter's supply current (`idd_ua`), which `signoff/bias.toml` holds to the specification's 100 uA at every corner.
* `signoff/bias.toml` adds two corners where the reference's current is at its extremes: ss at 125 C and 3.6 V with `res` at `bcs`, and ff at -40 C and 3.0 V with `res` at `wcs`. The biased gain and supply current are held there too.
* `signoff/bias_full.toml` runs the reference's benches at the crossings and at -40 C and 125 C against both resistor extremes.
