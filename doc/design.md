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

`recipes/lfc.tcl` sizes the cell and `lofty-pulse size lfc` writes the result into `design/lfc.sizes.tcl`. The capacitor is two equal square `cap_cmim` units. With the kit's 1.5 fF/um2 and 0.04 fF/um of perimeter the solver puts each side at 25.77 um, so the pair gives 2.001 pF. Two units keep the halved-capacitor faults simple (one unit removed) and keep each plate well under the kit's largest MIM.

The switch is a complementary pair of one finger each, `sg13_hv_pmos` 2.3/0.4 um and `sg13_hv_nmos` 2.1/0.45 um. It must settle a 5.3 pF node from the threshold to `VRESET` within 0.45 us at the slow corner, and the recipe sizes it for half of that, to 1 mV:

    R_on <= 0.45 us / (2 x 5.3 pF x ln(1 V / 1 mV)) = 6.15 kOhm

Near the end of the step only the PMOS conducts well. Its gate sees `VRESET` (2.0 V) and its well sits 1.0 V above its source at the slow corner's 3.0 V supply. The recipe takes its on-resistance from the tables at 50 mV across the switch, which gives 13.6 kOhm um at `ss_125`, and rounds the width up to 2.3 um (5.93 kOhm). The NMOS gets the same gate area, so the charge that `RST` and `RSTB` couple into the node roughly cancels. The NMOS is left out of the on-resistance because its source-to-bulk voltage of 2.0 V lies beyond the tables. At the fast corner the well sits 1.6 V above the source, also beyond the tables, so that corner is not evaluated for settling. Its PMOS is the strongest of the three. The PMOS stays under 8 um because its drain leakage at 125 C grows with width.

With no photocurrent the node rests at `VRESET` behind the open switch. The recipe predicts that leakage with one ngspice operating point of the two devices at each leakage point, because the tables hold channel current only and leave out junction and gate-induced drain leakage. Positive leakage leaves the node, in the same sense as the photocurrent.

| Point | Predicted leakage |
|---|---|
| `tt temp=125` | -7.7 pA |
| `ss_3v0_125c temp=125` | -5.8 pA |
| `ff_3v6_m40c temp=125` | -10.3 pA |

`make study-switch` runs `benches/integrator_switch.sp` on the schematic netlist with 3.3 pF added in the testbench, and printed the figures below on this machine on 2026-12-24. Settling is the time from the gate edge until the node is within 1 mV of 2.0 V, here with both devices conducting. The estimate beside it is R C ln 1000, with R the on-resistance from an operating point at 10 mV across the switch, so it is a second simulation of the same figure. Leakage is the current into the devices with the switch open and `VRESET` at 2.0 V. It is negative, so it flows into the node.

| Corner | Node | Settling | R C ln 1000 | Leakage |
|---|---|---|---|---|
| ss, 3.0 V, 125 C | 1.0 V | 178.1 ns | 180.8 ns | -9.9 pA |
| ss, 3.0 V, 125 C | 2.0 V | | | -5.8 pA |
| ff, 3.6 V, 125 C | 1.0 V | 62.9 ns | 59.1 ns | -23.1 pA |
| ff, 3.6 V, 125 C | 2.0 V | | | -10.3 pA |
| tt, 3.3 V, 27 C | 1.0 V | 73.4 ns | 70.6 ns | -0.017 pA |

Settling takes 40 % of the 0.45 us budget at the slow corner, a little less than the recipe's 217 ns because the NMOS helps early in the step. The leakage at 2.0 V matches the recipe's predictions. It grows when the node sits lower, to 23 pA at 1.0 V at the fast corner, so the leakage bench must hold the node at `VRESET` to measure what the recipe predicts. At 27 C the leakage is negligible.

An earlier version of the bench printed -41.4 pA at 27 C. Its settling node has no DC path while the switch is open, and at 27 C, where the devices leak least, ngspice found no operating point by gmin or source stepping and took the end of a pseudo-transient instead. The bench now ties that node to ground through 1 TOhm, and `make study-switch` fails when gmin and source stepping both fail. The recipe's own leakage runs (`tool/spice.tcl`) refuse such a point too.

### Layout

`layout/common.tcl` holds the drawing procedures and `layout/lfc_integrator.tcl` draws the cell in Magic with the kit's generators, reading the sizes file. The two MIM units are stacked in one column and strapped on TopMetal1 by the generator. The top plate leaves the column at its north end on TopMetal1 and comes down a via stack to Metal2, which runs east to the drains of the switch. The bottom plates come down to the guard ring through a via stack on the west side. The NMOS sits below the PMOS, both with their drains on the west, and the drain and source trunks on Metal2 stay 0.3 um clear of the gate pads between the devices. The PMOS has its own n+ well ring, tied to `VDD`. A closed p+ ring with contacts all round on Metal1 encloses everything and carries the `VSS` label. `make check-guard` runs `checks/guard_ring.py` on the GDS.

## Comparator

`lfc_comparator` decides on both clock phases with one latch. A NOR of `PHI1` and `PHI2` enables it, so the decision is made at the start of each phase and every inner net of the latch is reset low in the gaps, which returns `TRIP` to zero there.

| Pin | Direction | Description |
|---|---|---|
| `INP` | input | integrating node |
| `INN` | input | threshold, 1.0 V from the testbench |
| `PHI1`, `PHI2` | input | non-overlapping phases |
| `IBIAS` | inout | bias, 1 uA sunk by the testbench or the reference |
| `TRIP` | output | high for the rest of a phase that found `INP` below `INN` |
| `VDD`, `VSS` | supply | |

The preamplifier is a PMOS pair in its own well, so that its source-to-bulk voltage is zero and the tables hold it at every corner, with diode-connected NMOS loads. The pair carries 1 uA a side from a tail mirrored twice from `IBIAS`. Its outputs drive the PMOS inputs of a regenerative latch whose inner nets are reset to `VSS`, and `TRIP` is the latch output `qb` after two inverters, with a matching inverter on `qa`.

The recipe sizes the pair from the PMOS matching constant of `lofty-pulse matching` (4.9 mV um at its worst corner). Each side is 3.0/1.25 um, drawn as two units for a common-centroid quad. The loads (0.5/10 um) give the preamplifier a gain of about 3.1, and the mismatch of the loads, the latch inputs (4/1 um) and the cross-coupled pairs (2/1 um) is referred to the input through it. That predicts a 3 sigma offset of 14.2 mV with a mean of zero. The signoff run of 2026-12-24 on the schematic measured mean plus and minus 3 sigma of -10.6 and +10.7 mV at tt, -10.1 and +10.4 mV at `ss_3v0_125c` and -11.3 and +11.1 mV at `ff_3v6_m40c`, so the prediction is about a third too high, mostly because it counts the cross-coupled pairs in full. On the extracted cell (`signoff run signoff/lfc.toml --only drc,lvs,pex,spec`, 2026-12-24) the same figures were -11.0 and +12.8 mV at tt, -11.9 and +12.0 mV at `ss_3v0_125c` and -9.5 and +14.7 mV at `ff_3v6_m40c`. The layout adds a systematic offset of 1 to 3.5 mV (see below), and every figure stays within the prediction's band.

The recipe also checks the latch's regeneration at the slow corner. At the metastable point the NMOS cross pair (2/1 um) has 125 uS at `ss_3v0_125c`, and it must resolve about 394 fF on each output (its own MIM, twice the MIM across the outputs, and the wiring that the extraction shows). That is a time constant of 3.14 ns, and a 0.5 mV input, 1.6 mV after the preamplifier, grows to half the supply in 21.5 ns, under the recipe's bound of a tenth of the 450 ns phase. `make study-latch` holds the input of the extracted cell 2 mV and 20 mV below the threshold at `ss_3v0_125c` and printed decisions 45.4 ns and 37.5 ns after the enable edge, so the time constant from simulation is 3.42 ns, 9 % above the hand figure. The rest of the delay comes from the enable gate and the output buffer, which the slowing capacitors also load.

Every switching net of the latch, the enable and the output buffer carries an 8 by 8 um MIM (about 97 fF), and two more sit across the latch pairs. They slow the latch to a few ns, which costs nothing at a 450 ns phase but keeps ngspice from diverging on the clock edges (see `doc/reports/simulation-cost.md`). They add at most about 8 uA of supply current at 1 MHz (12 x 97 fF x 3.3 V x 2 MHz).

The offset bench ramps `INP` from 30 mV above to 30 mV below the threshold at 0.5 mV per decision and prints `offset_mv`, the input difference at the first rising edge of `TRIP`. A last drop to 0.5 V below the threshold makes any working comparator trip, and a comparator that never trips prints 1000 mV, which fails the row.

### Comparator layout

`layout/lfc_comparator.tcl` draws the cell in Magic from the kit's generators. It reads the device sizes from `design/lfc.sizes.tcl` and the connections from the schematic's netlist, so the layout follows both without hand edits. The transistors sit in five rows, from the bottom: the NMOS loads and cross-coupled pair, the other NMOS, every PMOS with its well on `VDD`, and two rows for the input quad. Each row has a tap stripe on its north side, an n+ stripe in the PMOS wells and a p+ stripe in the substrate.

Every source and drain leaves its device on Metal2 upwards into the channel above the row, and every gate leaves downwards into the channel below. In a channel each net has one horizontal Metal3 track, and each track runs east to a vertical Metal4 spine for its net. The 12 MIM units stand in two columns east of the spines and reach them on TopMetal1 straps. Column A holds the two units across the latch at its top, with their bottom plates brought up to TopMetal1 beside them. Every other bottom plate lies on one Metal5 plane that is tied to the `VSS` spine.

The input pair is a common-centroid quad. The first quad row holds `M1A` and `M2A`, the second holds `M2B` and `M1B`, so each side of the pair has one unit on each diagonal. Each row has a dummy at both ends, with all its terminals on `tail`, which the sign-off's LVS drops as shorted. The right-hand device of every matched pair is mirrored, so that the two drains (or shared sources) meet between them.

The matched nets `outp`/`outn`, `a`/`b` and `qa`/`qb` need more care than their devices. A first version of the layout routed them like every other net. Its extracted netlist put 9 fF between `latchb` and `qb` along 100 um of neighbouring spines, and the latch then resolved the same way whatever the input (an offset of -280 mV at tt without mismatch). The pairs now run on neighbouring tracks and spines, with a `VSS` shield track or spine on each side of every pair, and each pair's tracks start at the same place. Their tracks lie at the edge of each channel that the stubs of other nets never cross. The units on `a`, `b`, `qa` and `qb` sit next to each other in column B, so that their straps are equally long. After these changes `signoff sim signoff/lfc.toml offset --samples 0` on the extracted cell printed 1.95 mV at tt, 0.92 mV at `ss_3v0_125c` and 3.47 mV at `ff_3v6_m40c`, against -0.05 mV for the schematic at tt. What is left comes mostly from 2.5 fF more capacitance to `VSS` on `b` than on `a`.

The cell measures 6529 um2 in the sign-off's area figure, and most of it is the two MIM columns.

## Rules for parts not built yet

These come from the second review of the plan (see `doc/design_review.rst`). They bind the parts when they are built.

* The bias start-up bench (`startup`) times the 10 us ramp of the row and also prints the final output current (`final_ua`), which `signoff/bias.toml` holds to the current row's 0.5 to 2.5 uA, so a reference left at zero current fails. A second bench (`startupslow`) ramps the supply over 10 ms and prints only its final current, held to the same limits. It is not timed, because the current only settles once the supply is half way up. It runs with a 1 us step, because a 10 ns step costs about 100 s for a 12-transistor cell, and its log keeps the CPU time.
* A slow ramp lets leakage start the loop, so the 10 ms bench cannot show a missing start-up circuit. The fault `startup_deleted` removes the start-up device and must fail the 10 us start-up row.
* The `biased` gain bench also prints the converter's supply current (`idd_ua`), which `signoff/bias.toml` holds to the specification's 100 uA at every corner.
* `signoff/bias.toml` adds two corners where the reference's current is at its extremes: ss at 125 C and 3.6 V with `res` at `bcs`, and ff at -40 C and 3.0 V with `res` at `wcs`. The biased gain and supply current are held there too.
* `signoff/bias_full.toml` runs the reference's benches at the crossings and at -40 C and 125 C against both resistor extremes.
