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

The preamplifier is a PMOS pair in its own well, so that its source-to-bulk voltage is zero and the tables hold it at every corner, with diode-connected NMOS loads. The tail is mirrored from `IBIAS` at four times its current, so each side carries 2 uA at the nominal 1 uA. The outputs drive the PMOS inputs of a regenerative latch whose inner nets are reset to `VSS`, and `TRIP` is the latch output `qb` after two inverters, with a matching inverter on `qa`.

| Device | Size (W/L, um) | Role |
|---|---|---|
| `M1A`, `M1B`, `M2A`, `M2B` | 6/0.6 each, two units a side | input pair |
| `ML1`, `ML2` | 0.95/5 | diode loads |
| `MB`, `MT` | 2/2, 8/2 | bias diode and tail |
| `MRA`, `MRB` | 2/1 | latch inputs |
| `MCA`, `MCB` | 6/3 | PMOS cross pair |
| `MXA`, `MXB` | 6/3 | NMOS cross pair |

### Bias and gap range

`lfc_bias` may deliver anywhere from 0.5 to 2.5 uA, and the clock generator's gaps may lie between 20 and 50 ns. Two own rows in `signoff/lfc.toml` hold the offset at the ends, each with 40 mismatch samples: `offset_bias_high` at 2.5 uA and 50 ns gaps at tt and `ss_3v0_125c`, and `offset_bias_low` at 0.5 uA and 20 ns gaps at tt and `ff_3v6_m40c`. The offset bench takes `ibias` and `gap` as parameters, with the locked row's 1 uA and 40 ns as defaults.

At the high end the loads set the pair's headroom. The recipe sizes them at 2.5 uA and `ss_3v0_125c`, where the loads' gate voltage must stay 0.15 V below `VTHRESH` + |VTp|. With 0.95/5 um they sit at 1.44 V against 1.46 V, the pair keeps 0.23 V of VSD, and the preamplifier gain is 4.33. The first build had 0.5/10 um loads, which put the pair in triode there and let the gain fall to 0.43 (review case C1 in `doc/design_review.rst`).

At the low end the outputs must recover from the latch's reset within the gap. The recipe takes the time constant as the output capacitance (loads, latch inputs and 38 fF of extracted wiring) over the loads' gm at 0.5 uA:

| Corner | Capacitance | gm | tau | 3 tau |
|---|---|---|---|---|
| tt | 61 fF | 5.76 uS | 10.6 ns | 31.7 ns |
| `ss_3v0_125c` | 60 fF | 4.64 uS | 12.8 ns | 38.5 ns |
| `ff_3v6_m40c` | 62 fF | 6.64 uS | 9.4 ns | 28.2 ns |

None meets the 20 ns gap, and the check is listed in `signoff/pending` with the attempts made. The recovery is slowest at the hot corner, because the loads' gm/ID falls with temperature, so the low end binds at `ss_3v0_125c` rather than at `ff_3v6_m40c`, where the review found case C2. The sweep below shows the same thing as a systematic offset of -1.5 mV there. The row does not run at `ss_3v0_125c` yet (see the last section).

### Offset

The recipe refers each pair's mismatch to the input. The pair, the loads and the latch devices each have a VT part from the matching constant of `lofty-pulse matching` and a current-factor part from the kit's mobility, width and length constants, divided by the device's gm/ID at its own operating point:

    sigma^2 = sigma_pair^2 + (sigma_load^2 + sigma_input^2 + sigma_cross_p^2 + sigma_cross_n^2) / G^2

The latch devices run at 1 to 2 V of overdrive, where the current-factor part is as large as the VT part. With the first latch (2/1 um cross pairs) the recipe predicted a sigma of 5.0 mV at tt, and 200 samples of the extracted cell gave 4.86 mV. The cross pairs are now 6/3 um, and the pair was widened until the recipe's 3 sigma stays under 14 mV, 30 % below the limit, at every corner and bias. The matching constant pools six decks of 300 pairs. Seven seeds of one such deck gave the 4/1 um PMOS pair a sigma of 3.04 to 3.51 mV, and the single deck used before had given 3.47 mV, 6 % above their mean. The bench reads a quarter of its 0.5 mV step low on average, which the prediction includes. On the extracted cell, 200 samples at tt (seeds 1 to 200 on the decks of `signoff sim`) gave a mean of -0.57 mV and a sigma of 3.54 mV, against the recipe's 3.58 mV.

`signoff run signoff/lfc.toml` on 2026-12-24 measured the rows on the extracted cell, 40 samples each. The two extra points were run on the same decks with the bias and gap of the other end, outside the configuration.

| Row | Corner | Predicted | Measured, mean -+ 3 sigma |
|---|---|---|---|
| `offset` (1 uA, 40 ns) | tt | -11.0 / +10.5 mV | -12.5 / +12.2 mV |
| | `ss_3v0_125c` | -10.6 / +10.1 mV | -11.8 / +11.8 mV |
| | `ff_3v6_m40c` | -11.9 / +11.4 mV | -13.2 / +12.7 mV |
| `offset_bias_high` (2.5 uA, 50 ns) | tt | -10.1 / +9.6 mV | -11.2 / +10.9 mV |
| | `ss_3v0_125c` | -9.8 / +9.3 mV | -10.8 / +10.5 mV |
| | `ff_3v6_m40c`, extra | | -12.0 / +11.6 mV |
| `offset_bias_low` (0.5 uA, 20 ns) | tt | -12.1 / +11.6 mV | -13.7 / +13.7 mV |
| | `ff_3v6_m40c` | -13.0 / +12.5 mV | -13.4 / +13.0 mV |
| | `ss_3v0_125c`, extra | -11.7 / +11.2 mV | -15.9 / +12.5 mV |

Every row meets the 20 mV limit, and every point but the extra one at `ss_3v0_125c` and 0.5 uA meets the 14 mV aim. That point has a mean of -1.7 mV and a sigma of 4.7 mV, so the slow recovery costs both a systematic offset and some sigma, which the recipe does not model. `make compare` holds the 14 predictions of the three rows within their band.

These 40 fixed seeds fall differently on every extracted netlist, because the extraction numbers the devices in its own order. On the three layouts of this change the 40-sample sigma at tt came out 10 % above, 16 % below and 16 % above the sigma of 160 to 200 samples of the same cell, so a ratio of measured to predicted near the ends of the band does not by itself show a model error.

### Phases and the sweep without mismatch

Both phases decide with one latch, and in the converter every decision before a trip is a clear no. The bench therefore gives each counted decision a no in the phase before it, with `INP` 100 mV above the threshold until 85 ns into that phase. With `phase=1` only the `PHI1` decision counts, with `phase=2` only the `PHI2` one, and the default counts both. A sweep at `--samples 0` on the extracted cell (`tool/study.sh`, sign-off options, 2026-12-24) printed:

| Corner | 1 uA, 40 ns: both / PHI1 / PHI2 | 2.5 uA, 50 ns | 0.5 uA, 20 ns |
|---|---|---|---|
| tt | -0.5 / -1.0 / -0.5 mV | -0.5 / -0.5 / -0.5 mV | -0.5 / -0.5 / -0.5 mV |
| `ss_3v0_125c` | -0.5 / -0.5 / -0.5 mV | -0.5 / -0.5 / -0.5 mV | -1.5 / -1.5 / -1.5 mV |
| `ff_3v6_m40c` | -0.5 / -1.0 / -0.5 mV | -0.5 / -1.0 / -0.5 mV | -0.5 / -0.5 / -0.5 mV |

The phases agree within one 0.5 mV step everywhere. The first build read +10.46 mV at `ff_3v6_m40c`, 0.5 uA and 20 ns, and all its samples tripped on the same phase (review case C2).

### Latch

The recipe also checks the latch's regeneration at the slow corner. At the metastable point the NMOS cross pair (6/3 um) has 126 uS at `ss_3v0_125c`, and it must resolve about 512 fF on each output (its own MIM, twice the MIM across the outputs, the wiring that the extraction shows and the gates of the cross pairs). That is a time constant of 4.05 ns, and a 0.5 mV input, 1.9 mV after the preamplifier, grows to half the supply in 27.1 ns, under the recipe's bound of a tenth of the 450 ns phase. `make study-latch` holds the input of the extracted cell 2 mV and 20 mV below the threshold at `ss_3v0_125c` and printed decisions 76.6 ns and 57.5 ns after the enable edge on 2026-12-24, so the time constant from simulation is 8.26 ns, twice the hand figure. With the 2/1 um cross pairs of the first latch the same study gave 3.42 ns against 3.14 ns. The recipe therefore misses about half of what slows the larger cross pairs, and the decision at 2 mV comes 77 ns into the phase, beyond the recipe's own bound of 45 ns. `RST` still keeps about 360 ns of the 450 ns phase at a 0.5 mV input, more than twice the 178 ns that the reset switch needs at the slow corner, but the bound and the model wait in `signoff/pending` for the converter's gain bench.

Every switching net of the latch, the enable and the output buffer carries an 8 by 8 um MIM (about 97 fF), and two more sit across the latch pairs. They slow the latch to a few ns, which costs nothing at a 450 ns phase but keeps ngspice from diverging on the clock edges (see `doc/reports/simulation-cost.md`). They add at most about 8 uA of supply current at 1 MHz (12 x 97 fF x 3.3 V x 2 MHz).

### Offset bench

`benches/offset.sp` searches the input by successive approximation on a 0.5 mV grid from -64 to +64 mV. Each of its eight steps is one transient of 1.3 us, that is 1.3 clock periods, with the input held by `alter`, so a sample costs 10.4 periods in place of the 66 of the earlier ramp. The search keeps the highest grid point that trips, as a ramp from above would find it, and prints `offset_mv`. A comparator that never trips prints -64 mV, and `tests/offset_bench.test` covers the search. At `--samples 0` on the extracted cell the search and the old ramp (`benches/offset_ramp.sp`, kept for this comparison) read -0.50 and -0.57 mV at tt, -0.50 and -0.60 mV at `ss_3v0_125c` and -0.50 and -0.55 mV at `ff_3v6_m40c`, so they agree within 0.1 mV. The ramp reads the input at the first trip to the nearest time point, and the search reads the grid point below it.

### Comparator layout

`layout/lfc_comparator.tcl` draws the cell in Magic from the kit's generators. It reads the device sizes from `design/lfc.sizes.tcl` and the connections from the schematic's netlist, so the layout follows both without hand edits. The transistors sit in five rows, from the bottom: the NMOS loads with the NMOS cross pair, the other NMOS, every PMOS with its well on `VDD`, and two rows for the input quad. Each row has a tap stripe on its north side, an n+ stripe in the PMOS wells and a p+ stripe in the substrate.

Every source and drain leaves its device on Metal2 upwards into the channel above the row, and every gate leaves downwards into the channel below. In a channel each net has one horizontal Metal3 track, and each track runs east to a vertical Metal4 spine for its net. The 12 MIM units stand in two columns east of the spines and reach them on TopMetal1 straps. Column A holds the floating units across the latch at its top, with their bottom plates brought up to TopMetal1 beside them. Every other bottom plate lies on one Metal5 plane that is tied to the `VSS` spine and stops 3 um below the floating units.

The input pair is a common-centroid quad. The first quad row holds `M1A` and `M2A`, the second holds `M2B` and `M1B`, so each side of the pair has one unit on each diagonal. Each row has a dummy at both ends, with all its terminals on `tail`, which the sign-off's LVS drops as shorted. Every half of the preamplifier and latch is the mirror image of the other half about the middle of its group, and the devices beside a group present the same nets on either side: the output inverter on `qb` and its dummy on `qa`, then the bias devices, whose gates do not switch.

The matched nets `outp`/`outn`, `a`/`b` and `qa`/`qb` need more care than their devices. A first version routed them like every other net, and 9 fF between `latchb` and `qb` along neighbouring spines made the latch resolve the same way whatever the input (-280 mV at tt without mismatch). The pairs now run on neighbouring tracks and spines with a `VSS` shield on each side. `outp` and `outn` have a shield of their own on each side, one track pitch away, so that they carry less wiring capacitance. Each pair's tracks start together and end together at the farther of the two spines. The MIM units of `qa`, `a`, `b` and `qb` sit in that order in column B, with the mirrored pair `da` and `tb` and the common `latchb` between their straps, and the slots beside the group stay empty. An earlier arrangement put 1 fF more of `s` and `nor1` on `a` than on `b` and shifted the extracted offset by up to 6.5 mV at `ff_3v6_m40c` and 0.5 uA. The top-plate spines of `a` and `qa` are 4.6 and 2.3 um longer than they need to be, so that they carry the same capacitance as those of `b` and `qb` (about 0.12 fF per um).

The extracted cell now couples the pairs almost equally to every other net. Between mirror-image couplings the largest differences are 0.21 fF (`TRIP` to `a` and to `b`), 0.20 fF (`qa` to `da` against `qb` to `tb`) and 0.17 fF (`VSS` to `outp` and to `outn`). The sweep without mismatch above reads -0.5 mV, one grid step, at every point but the slow, hot, low-bias one.

The cell measures 10589 um2 in the sign-off's area figure. The two MIM columns and the 6/3 um cross pairs take most of it.

## Clock generator

`lfc_clockgen` makes the two phases from `CLK` with two NOR gates, `PHI1 = NOR(clkb, d2)` and `PHI2 = NOR(CLK, d1)`. Each phase feeds the other gate through an `rppd` of 0.5 by 54.5 um and a 26 by 26 um MIM (d1 and d2). A phase falls as soon as its clock input changes, and the other phase rises only once the delayed copy has decayed to the gate's switching threshold. Both gaps are the same sequence in mirrored gates, so they come out equal within about 0.5 ns. The delay rests on the resistor and the MIM, which move by about 10 % each over the passives' corners, rather than on gate delays, which moved by a factor of 2.3 over the CI corners in a first version that delayed through long-channel gates alone. The cell has 10 transistors and no slowing capacitor.

The recipe estimates each gap as `(R + R_on) C ln(VDD / V_sw) + t_rise` (see `recipes/lfc.tcl`) and picks the resistor length for 30 ns at tt. The gap bench (`benches/gap.sp`) loads the phases with the comparator's enable inputs. It carries the converter benches' three pacers (see "On the extracted cells"), without which it stopped at ff_3v6_m40c on the redrawn cell. It was run once outside CI (`make study-gap`) on the extracted clock generator and the extracted comparator at every corner of both configurations, with the sign-off's options (`reltol=1e-4 trtol=50 xmu=0.4`). These are the gaps after PHI1 and after PHI2:

| Corner | After PHI1 (ns) | After PHI2 (ns) |
|---|---|---|
| tt | 30.70 | 30.26 |
| ss_3v0_125c | 41.18 | 40.63 |
| ff_3v6_m40c | 23.36 | 22.99 |
| ss_3v0_m40c | 32.35 | 31.86 |
| ff_3v0_125c | 31.63 | 31.17 |
| ss_passives_bcs | 27.78 | 27.30 |
| ff_passives_wcs | 34.19 | 33.76 |
| sf_3v0_125c | 31.70 | 31.25 |
| fs_3v6_m40c | 31.07 | 30.62 |

Every gap lies within 20 to 50 ns, and the two gaps differ by at most 0.55 ns. The sign-off notes that the gap bench's operating point converged only through ngspice's transient fallback, which may leave a node unsettled at the start. The bench measures the third clock period, long after the delay nodes (time constant about 30 ns) have settled. The recipe predicted 30.0, 39.2 and 23.2 ns at the three CI corners. A first version without the resistors, which delayed through long-channel gates alone, gave 6.9 to 15.9 ns over seven of these corners, a spread of 2.3 against the 2.5 that the range allows.

### Clock generator layout

The two MIMs sit side by side, and the ten transistors sit under the gap between them. Each delay resistor is one straight `rppd` body of 54.5 um, drawn across the cell under the MIMs, R1 above R2, with its ends brought up to the Metal3 tracks on Metal2. The MIMs' bottom plates are joined into one VSS plane on Metal5, which is tied to the VSS rail by a single via stack in the middle of the cell. Magic writes `rppd` without the EXTBlock layer (111/0), which both the kit's DRC deck and the sign-off's LVS need to recognise the resistor, so `layout/extblock.py` adds it to the GDS after Magic. The cell measures 57.2 by 27.2 um.

## Control and divider

`lfc_control` has 16 transistors. `TRIP` drives `RSTB` through one inverter and `RST` through a second. These close the reset switch and clock the divider, whose master and slave are clocked inverters. The master holds only while `TRIP` is high, for one phase at most, so it has no keeper. The slave holds for a whole conversion and has a weak keeper (0.5/3 um). Driving the clocked devices from the two inverters, not from `TRIP` itself, keeps the overlap of master and slave to one inverter delay. With ideal `TRIP` pulses, two earlier versions with transmission gates failed on the schematic. In the first, the master sampled the slave's weakly held node, and the two keepers fought, so it did not toggle. The second, clocked by `RST` and `RSTB`, missed toggles at ff_passives_wcs with 5 ns edges and at tt and sf_3v0_125c with 50 ns edges. This version toggled once per pulse at all nine corners for edges of 1 to 20 ns, and twice at some corners with 50 and 100 ns edges.

The extracted cell, run alone with 450 ns `TRIP` pulses, toggled once per pulse at tt and at ss (3.0 V, 125 C) with 5 and 20 ns edges. `RST` followed `TRIP` by 0.2 to 0.5 ns and `RSTB` by 0.1 to 0.3 ns at VDD/2, against the 20 ns that the reset driver is allowed at the slow corner. The recipe predicts 0.21 ns at ss_3v0_125c with the switch's gates as load, where the cell alone with 5 ns `TRIP` edges gave 0.42 ns. The estimate leaves out the slope of `TRIP`, so it runs about a factor of two short, which the 20 ns limit does not notice. That run was on the cell before its two MIMs were added (see below). In the converter's `resets` runs `TRIP` and `RST` cross VDD/2 within one time step, so the printed `reset_delay_ns` (-0.73 to +0.74 ns in the sign-off run of this change) shows only that the delay is well under a nanosecond.

### In the converter

The `resets` bench runs the converter at 100 and 50 nA, and counts `RST` pulses and `OUT` edges over three conversions. A conversion ends in an `RST` pulse that finds the node below the middle of its swing, and the window runs from the first such pulse to the fourth. Until the converter has a layout, the sign-off runs it on the schematics of all four cells. The first sign-off run of this change found one `RST` pulse per conversion everywhere, but `OUT` toggled four or six times in three conversions at ss_3v0_125c and ff_3v6_m40c. In the failing conversions the divider's nodes jumped within one accepted time step while `TRIP` was still at 0.07 V, so the loop of the divider, which held only a few fF, fell into its other state. Runs at ff_3v6_m40c also stopped with a time step too small, first reported at the clock generator's `clkb` net.

These measures were tried on the schematic netlists, one run at each point. All but the first and the last row had a second pacer in the bench (see below).

| Change | Points run | Wrong counts | Runs that stopped |
|---|---|---|---|
| none (the sign-off run) | 6 | 4 | 0 |
| 97 fF of MIM on `mb`, `s` and `clkb` | ff_3v6_m40c, 2 | 0 | 2 |
| the same, with `xmu=0.4` | 6 | 0 | 0 |
| the same, with `rshunt=1e15` | 6 | 0 | 2 (ff_3v6_m40c) |
| none, with `xmu=0.4` | 6 | 3 | 2 (ff_3v6_m40c) |
| 97 fF on `mb` and `s` only, with `xmu=0.4` | 6 | 0 | 0 |
| MIM on `mb`, `s` and `clkb`, `xmu=0.4`, one pacer | 6 | 0 | 1 (ff_3v6_m40c, 50 nA) |

A run with ideal phases in place of the clock generator passed at ff_3v6_m40c with no other change, so the stops come from steps that leap across the phase edges that the clock generator makes inside the cell, where no source sets a breakpoint. The design keeps the last-but-one row: `CM` and `CS` (8 by 8 um MIM each) on the divider's nodes, `xmu=0.4` in `[spice]` of `signoff/lfc.toml`, and a second pacer in the converter's benches that puts breakpoints 15 to 45 ns after every clock edge. The sign-off run with these measures then met one pulse and one toggle per conversion at all six points, on the schematics. `xmu` applies to every simulation of the configuration. Between the sign-off runs before and after it, the own offset rows' mean minus and plus 3 sigma moved by at most 0.074 mV (offset_bias_low at ff_3v6_m40c), so a few of the search's 0.5 mV decisions changed. The nominal offset row was not compared between the two runs. The control cell with its MIMs measures 21.2 by 9.2 um, with both units over the transistors.

### On the extracted cells

`make study-converter` runs the `resets` bench on the converter as the sign-off will run it once the converter is drawn: the top level of `xschem/lfc_converter.sch` over the netlists of `signoff extract`, with the options of `signoff/lfc.toml`. It runs every corner of `signoff/lfc.toml` and `signoff/lfc_full.toml` at 100 and 50 nA, one run folder and one thread each, and prints one line per corner. A run that stops, or that does not count four conversions with one `RST` pulse and one `OUT` toggle each, fails the target. It runs outside CI until the converter has a layout.

Each run starts from a fixed state. CLK is low at the operating point, so PHI2 is high and the latch is deciding. The bench sets by `.ic` the latch to the answer for a node above the threshold (`qa` and `tb` high, `qb`, `da` and `TRIP` low), `RST` low and `RSTB` high, and the divider holding `OUT` low (`mb` and `s` high). The node starts far enough above the threshold to cross it 1.29 us into the run, half way between the decisions near 1.04 and 1.54 us, so that no decision finds it within a few mV of the threshold. Left free, the operating point had sometimes settled with `TRIP` and `RST` high, and the first reset then came about 45 us late. The bench prints `start_state`, which is 1 only when `TRIP`, `RST`, `OUT` and `qb` start low and `s` high, and it prints zero counts otherwise. The count of `RST` pulses in the window follows the order of the pulses, not a comparison of time points with the measured crossings, because `meas` placed one crossing 15 ps after the first time point above VDD/2, and the fourth pulse was then counted inside the window (1.33 pulses per conversion at fs_3v6_m40c, 100 nA).

The converter over the extracted cells first stopped at ff_3v6_m40c with a time step too small, reported at a node between two of the four pieces of the clock generator's `rppd`. We redrew the clock generator with one body per resistor and with its MIM plane tied to the rail at one point (see "Clock generator layout"), and the stops moved, first reported at the VSS terminal of the input inverter's NMOS. That name says little. ngspice reports the first node, in the order of the netlist, that fails the convergence test, and the clock generator's first device is that NMOS. With the converter's instances reordered so that the comparator comes first, the same runs stopped at the same times and named the drain of the comparator's first device instead. Every stop came 1.92 ns into a rising clock edge, after an accepted step of 1.02 ns into it, and no smaller step converged after it. This matches what the cost report describes for the comparator, where an iterate of the kit's PSP cards, which have no voltage limiting, reaches NaN and every retry starts from it.

These runs used `benches/cost_converter.sp` cut to 30 clock periods, at 100 and 50 nA at all nine corners (18 points), with the options `reltol=1e-4 trtol=50 xmu=0.4` unless the row says otherwise.

| Netlist or bench | Points | Stopped |
|---|---|---|
| redrawn clock generator, two pacers | 18 | 8 |
| the same, Magic's own unreduced rc network for the clock generator | 18 | 7 |
| the same, `rppd` replaced by 28 kOhm and 2.5 fF at each end | 18 | 6 |
| the same, converter's instances reordered, comparator first | 18 | 6 |
| the same, without `xmu` | 18 | 3 |
| the same, 1 fF on every node of the clock generator that has no capacitance (100 nA only) | 9 | 1 |
| the same, `method=gear` | 18 | 0 |
| the same, `trtol=20` (time points up 42 %) | 18 | 0 |
| the same, `trtol=7` (time points doubled) | 18 | 0 |
| third pacer, breakpoints 1, 2 and 3 ns into every clock edge (time points up 28 %) | 18 | 0 |

So the stops are not in the reduction of `signoff extract` (Magic's own network stopped as often), nor in the `rppd` model. The extracted clock generator alone, with 20 fF on each phase, ran 300 clock periods at all nine corners. Full runs of the `resets` bench (261 clock periods at 100 nA, 522 at 50 nA) then separated the measures that passed the short runs:

| Measure | Runs | Stopped |
|---|---|---|
| `method=gear`, two pacers | 18 | 1 (ff_3v6_m40c, 50 nA, 385 us, on a rising edge) |
| third pacer in place of the second | 18 | 1 (sf_3v0_125c, 100 nA, 52.6 us, 27 ns after a reset) |
| inverter of L 2 um, two pacers | 18 | 1, and the operating point failed at ff_3v6_m40c, 100 nA, with and without `.ic` |
| inverter of L 2 um, `method=gear`, two pacers | 18 | 0, with the same failed operating point |
| three pacers | 18 | 0 |

The converter's benches therefore carry three pacers: breakpoints 2 ns before every clock edge, 1, 2 and 3 ns into it, and 15 to 45 ns after it.

With the three pacers, the divider's MIMs and `xmu=0.4` were each taken out in turn, on the same extracted netlists:

| Run | Points run | Stopped |
|---|---|---|
| without `CM` and `CS` (instances removed from the extracted control cell) | 9 of 18, then cut | 4 (tt at 100 and 50 nA, ff_3v6_m40c at 100 nA, ff_3v0_125c at 50 nA) |
| without `xmu` | 8 of 18, then cut | 1 (ff_3v0_125c, 100 nA, 256.6 us) |
| without `CM` and `CS`, with `trtol=7` | tt at 100 and 50 nA | 0, one pulse and one toggle per conversion |

So both stay. Each is there for the simulator, not for the circuit. A run of the extracted control cell alone, with the extracted integrator as its load and without the MIMs, which was reported with the issue for this change and not repeated here, toggled once per `TRIP` pulse at the four extreme and skewed corners. The converter without them counts right at tt when ngspice takes shorter steps (`trtol=7`, about twice the time points). The extra toggles that the converter without them showed at tt came on a `TRIP` of 0.001 to 0.05 V, which is far below the switching threshold of the inverters that drive `RST` and `RSTB` (near VDD/2), so no real divider can toggle on it. They came from steps in which the divider's loop was solved into its other state.

## Layout rules

* Each kit resistor is one straight body from its PCell, never pieces in series joined in metal. LVS merges such pieces back, but every joint is a node of the extracted netlist that only wire resistance holds.
* A MIM's bottom plate is tied to its supply at one point, so that no supply current flows under the MIM.
* A change to a drawn cell or to a converter bench is run with `make study-converter` before it lands.

The first two rules came from the first stop on the extracted cells. They did not cure it by themselves (see "On the extracted cells"), but they leave the clock generator with 92 wire resistors instead of 140, and its extraction ran at every corner once the benches had their third pacer.

## Rules for parts not built yet

These come from the second review of the plan (see `doc/design_review.rst`). They bind the parts when they are built.

* The bias start-up bench (`startup`) times the 10 us ramp of the row and also prints the final output current (`final_ua`), which `signoff/bias.toml` holds to the current row's 0.5 to 2.5 uA, so a reference left at zero current fails. A second bench (`startupslow`) ramps the supply over 10 ms and prints only its final current, held to the same limits. It is not timed, because the current only settles once the supply is half way up. It runs with a 1 us step, because a 10 ns step costs about 100 s for a 12-transistor cell, and its log keeps the CPU time.
* A slow ramp lets leakage start the loop, so the 10 ms bench cannot show a missing start-up circuit. The fault `startup_deleted` removes the start-up device and must fail the 10 us start-up row.
* The `biased` gain bench also prints the converter's supply current (`idd_ua`), which `signoff/bias.toml` holds to the specification's 100 uA at every corner.
* `signoff/bias.toml` adds two corners where the reference's current is at its extremes: ss at 125 C and 3.6 V with `res` at `bcs`, and ff at -40 C and 3.0 V with `res` at `wcs`. The biased gain and supply current are held there too.
* `signoff/bias_full.toml` runs the reference's benches at the crossings and at -40 C and 125 C against both resistor extremes.
