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

`lfc_comparator` decides on both clock phases with one latch. A NOR of `PHI1` and `PHI2` enables it, so the decision is made at the start of each phase, and the latch's drains and outputs are reset low in the gaps, which returns `TRIP` to zero there.

| Pin | Direction | Description |
|---|---|---|
| `INP` | input | integrating node |
| `INN` | input | threshold, 1.0 V from the testbench |
| `PHI1`, `PHI2` | input | non-overlapping phases |
| `IBIAS` | inout | bias, 1 uA sunk by the testbench or the reference |
| `TRIP` | output | high for the rest of a phase that found `INP` below `INN` |
| `VDD`, `VSS` | supply | |

The preamplifier is a PMOS pair in its own well, so that its source-to-bulk voltage is zero and the tables hold it at every corner, with diode-connected NMOS loads. The tail is mirrored from `IBIAS` at four times its current, so each side carries 2 uA at the nominal 1 uA. The outputs drive the PMOS inputs `MRA` and `MRB` of a regenerative latch. In the gaps `MZA`, `MZB`, `MZQA` and `MZQB` pull the latch's drains `a`, `b` and its outputs `qa`, `qb` to `VSS`. The latch's tail node `s` is left free there. It falls through the latch inputs until they cut off, which moves it less than a reset to `VSS` would, and so kicks the preamplifier outputs less. `TRIP` is `qb` after two inverters, with a matching inverter on `qa`. The cell holds 29 transistors and no capacitor.

| Device | Size (W/L, um) | Role |
|---|---|---|
| `M1A`, `M1B`, `M2A`, `M2B` | 6/0.6 each, two units a side | input pair |
| `ML1`, `ML2` | 0.65/3.5 | diode loads |
| `MB`, `MT` | 2/2, 8/2 | bias diode and tail |
| `MRT` | 4/0.4 | latch tail switch |
| `MRA`, `MRB` | 2/1 | latch inputs |
| `MCA`, `MCB` | 12/3 | PMOS cross pair |
| `MXA`, `MXB` | 12/3 | NMOS cross pair |
| `MZA`, `MZB`, `MZQA`, `MZQB` | 0.5/0.45 | resets |

The cell before this one had a fifth reset on `s` and an 8 by 8 um MIM (97 fF) on every switching net, twelve in all, which were there only to keep ngspice converging. Its loads were 0.95/5 um and its cross pairs 6/3 um. Why each size changed is explained below.

### Bias and gap range

`lfc_bias` may deliver anywhere from 0.5 to 2.5 uA, and the clock generator's gaps may lie between 20 and 50 ns. Two own rows in `signoff/lfc.toml` hold the offset at the ends, each with 40 mismatch samples: `offset_bias_high` at 2.5 uA and 50 ns gaps at tt and `ss_3v0_125c`, and `offset_bias_low` at 0.5 uA and 20 ns gaps at tt, `ss_3v0_125c` and `ff_3v6_m40c`. The offset bench takes `ibias` and `gap` as parameters, with the locked row's 1 uA and 40 ns as defaults.

At the high end the loads set the pair's headroom. The recipe sizes them at 2.5 uA and `ss_3v0_125c`, where the loads' gate voltage must stay 0.15 V below `VTHRESH` + |VTp|. With 0.65/3.5 um they sit at 1.45 V against 1.46 V, the pair keeps 0.22 V of VSD, and the preamplifier gain is 4.36. The first build had 0.5/10 um loads, which put the pair in triode there and let the gain fall to 0.43 (review case C1 in `doc/design_review.rst`).

At the low end the outputs must recover from the latch's kick within the gap. The recipe takes the time constant as the capacitance on each output over the loads' gm. The capacitance counts the loads' gates, the latch inputs at cut-off (in a gap `MRT` is off and `s` falls through them until they turn off), the drain junctions of the pair and the load from the kit's hv cards, and 13 fF of wiring from the extracted cell (11.9 fF from `outp` to other nets, plus its 1.2 fF to `outn` once more for the differential mode). Both ends of the bias range are checked, each with its own row's gap:

| Corner | 0.5 uA: capacitance, gm | 3 tau, against 20 ns | 2.5 uA: 3 tau, against 50 ns |
|---|---|---|---|
| tt | 30 fF, 5.73 uS | 15.5 ns | 6.3 ns |
| `ss_3v0_125c` | 29 fF, 4.62 uS | 19.1 ns | 8.1 ns |
| `ff_3v6_m40c` | 30 fF, 6.62 uS | 13.6 ns | 5.3 ns |

Every point meets its gap. The earlier cell took 38.5 ns at `ss_3v0_125c`, with 60 fF on each output, of which 38 fF was wiring along a channel-routed layout with shields. The compact layout below brought the wiring to 13 fF, and the loads went from 0.95/5 um to 0.65/3.5 um, which takes 7 fF of gate off each output at the same headroom. The recovery is slowest at the hot corner, because the loads' gm/ID falls with temperature, so the low end binds at `ss_3v0_125c` rather than at `ff_3v6_m40c`, where the review found case C2. The sweep without mismatch below reads -0.5 mV there, one grid step, where the earlier cell read -1.5 mV.

### Offset

The recipe refers each pair's mismatch to the input. The pair, the loads and the latch devices each have a VT part from the matching constant of `lofty-pulse matching` and a current-factor part from the kit's mobility, width and length constants, divided by the device's gm/ID at its own operating point:

    sigma^2 = sigma_pair^2 + (sigma_load^2 + sigma_input^2 + sigma_cross_p^2 + sigma_cross_n^2) / G^2

The latch devices run at 1 to 2 V of overdrive, where the current-factor part is as large as the VT part. The pair was widened until the recipe's 3 sigma stays under 14 mV, 30 % below the limit, at every corner and bias, and the shorter loads raise the recipe's sigma by 3 to 4 %. The bench reads a quarter of its 0.5 mV step low on average, which the prediction includes.

`signoff run signoff/lfc.toml` on 2026-12-25 measured the rows on the extracted cell, 40 samples each.

| Row | Corner | Predicted | Measured, mean -+ 3 sigma |
|---|---|---|---|
| `offset` (1 uA, 40 ns) | tt | -11.5 / +11.0 mV | -11.4 / +13.0 mV |
| | `ss_3v0_125c` | -11.1 / +10.6 mV | -10.7 / +11.6 mV |
| | `ff_3v6_m40c` | -12.3 / +11.8 mV | -12.9 / +15.0 mV |
| `offset_bias_high` (2.5 uA, 50 ns) | tt | -10.6 / +10.1 mV | -10.1 / +11.0 mV |
| | `ss_3v0_125c` | -10.4 / +9.9 mV | -10.8 / +11.4 mV |
| `offset_bias_low` (0.5 uA, 20 ns) | tt | -12.6 / +12.1 mV | -12.4 / +12.8 mV |
| | `ss_3v0_125c` | -12.4 / +11.9 mV | -12.2 / +12.1 mV |
| | `ff_3v6_m40c` | -13.5 / +13.0 mV | -12.5 / +12.6 mV |

Every row meets the 20 mV limit, now also at the slow, hot, low-bias point, and `make compare` holds all 16 offset predictions within their band. Every point but one meets the 14 mV aim. The offset row at `ff_3v6_m40c` reads +15.0 mV, with a mean of +1.05 mV and a sigma of 4.64 mV against the predicted 4.01 mV. It stays listed in `signoff/pending` (`plan:offset-aim`).

We also tried 0.6/3 um loads with 2/1.5 um latch inputs, which the recipe expected to lower its sigma by 4 to 5 %. On the extracted cell the 40 samples met the aim everywhere (13.9 mV at worst, the same point), but at 0.5 uA the sigma fell far more than the recipe allows. 120 samples at `ff_3v6_m40c` gave 3.10 mV against the predicted 4.18 mV, and the 40 samples of the row put its upper figure at 0.61 of the prediction, below the band, so `make compare` failed. The recipe misses what the longer latch inputs do at low bias. Until it models that, the cell keeps the sizes whose predictions hold.

These 40 fixed seeds fall differently on every extracted netlist, because the extraction numbers the devices in its own order. On earlier layouts the 40-sample sigma at tt came out 10 % above to 16 % below the sigma of 160 to 200 samples of the same cell, so a ratio of measured to predicted near the ends of the band does not by itself show a model error.

### The latch's parasitics

With the MIMs gone, each latch output carries about 380 fF, most of it the cross pairs' own gates, and the latch became far more sensitive to an imbalance between its two halves. On the schematic with 6/3 um cross pairs, 1 fF from `qa` to `VSS` moved the offset at tt by 6.5 mV. Wider latch inputs did not change that (6.0 and 6.5 mV with 4 and 8 um), but 12/3 um cross pairs brought it to 2.5 mV, so the cross pairs were doubled. The recipe's sigma hardly notices, because the cross pairs count through the preamplifier's gain.

Even so, the first compact layouts read systematic offsets of -40.5 to +5.5 mV at `--samples 0`, and each came from a few tenths of a fF. We found them in the couplings of the extracted netlist, and for two of the layouts by taking the capacitors of one net at a time out of it:

| Step on the way to the final cell | Offset at tt, 1 uA, 40 ns: both / PHI1 / PHI2 | What the extraction showed |
|---|---|---|
| NOR split between the ends of the latch rows, `PHI1` west and `PHI2` east | -6.5 / -10.0 / -6.5 mV, and -40.5 mV on `PHI1` at 2.5 uA | `latchb` 0.8 fF more on `qb` than on `qa`, `PHI1` 0.3 fF on `qa` and `PHI2` 0.3 fF on `qb` |
| NOR in rows of its own, `PHI1` west and `PHI2` east | -8.5 / -8.5 / -10.5 mV | `latchb` in the channel where the `qa` and `qb` tracks cross, 0.9 fF more on `qb` |
| resets in a row of their own, with the NOR's NMOS at its ends | +4.5 / -1.0 / +4.5 mV | `PHI1` 0.44 fF to `a`, `PHI2` 0.44 fF to `b` |
| NOR at the east end of two rows on top | +3.5 / +3.0 / +3.5 mV | 0.55 fF more to `VSS` on `qa`, 0.91 fF from `tb` to `qb` against 0.72 fF from `da` to `qa` |
| crossing tracks swap lanes | +3.5 / +2.5 / +3.5 mV | |
| 12/3 um cross pairs, 0.65/3.5 um loads | +1.5 / +1.5 / +1.5 mV | |
| `da` and `tb` columns at the edges | +1.5 / +1.0 / +1.5 mV | |
| taps' stubs 2 um clear of the devices | +0.5 / +0.5 / +0.5 mV | |
| taps' stubs mirrored | 0 / 0 / 0 mV | `qa` and `qb` within 0.01 fF in total |

The steps ran with the sizes of their day, so they show the trend rather than each step's exact share. The rules that came out of this are in "Comparator layout".

### Phases and the sweep without mismatch

Both phases decide with one latch, and in the converter every decision before a trip is a clear no. The bench therefore gives each counted decision a no in the phase before it, with `INP` 100 mV above the threshold until 85 ns into that phase. With `phase=1` only the `PHI1` decision counts, with `phase=2` only the `PHI2` one, and the default counts both. A sweep at `--samples 0` on the extracted cell (`tool/study.sh`, sign-off options, 2026-12-25) printed:

| Corner | 1 uA, 40 ns: both / PHI1 / PHI2 | 2.5 uA, 50 ns | 0.5 uA, 20 ns |
|---|---|---|---|
| tt | 0 / 0 / 0 mV | 0 / 0 / 0 mV | -0.5 / -0.5 / -0.5 mV |
| `ss_3v0_125c` | 0 / 0 / 0 mV | 0 / 0 / 0 mV | -0.5 / -0.5 / -0.5 mV |
| `ff_3v6_m40c` | +0.5 / +0.5 / +0.5 mV | 0 / 0 / 0 mV | -0.5 / -0.5 / -0.5 mV |

The phases agree at every point. The first build read +10.46 mV at `ff_3v6_m40c`, 0.5 uA and 20 ns, and all its samples tripped on the same phase (review case C2).

### Latch

At the metastable point both sides of the latch are CMOS inverters with their inputs tied to their outputs, so `MXA` and `MCA` act as two diodes in series, fed from `VDD` through `MRT` and `MRA`, which both sit in triode. The recipe finds the side current from that stack, takes the gm of both cross pairs at their diode points, and counts on each output the gates of the far cross pair, the drain share of the near one's channel charge, the Miller-doubled overlaps between `qa` and `qb`, the junctions, the inverter's gates and 37 fF of extracted wiring (28.7 fF from `qa` to other nets plus its 8.2 fF to `qb`):

| Corner | Side current | gm, NMOS + PMOS | Capacitance | tau |
|---|---|---|---|---|
| tt | 37.9 uA | 173 + 88 uS | 397 fF | 1.53 ns |
| `ss_3v0_125c` | 20.1 uA | 96 + 53 uS | 379 fF | 2.55 ns |
| `ff_3v6_m40c` | 66.9 uA | 283 + 132 uS | 414 fF | 1.00 ns |

On the schematic of the first lean cell (6/3 um cross pairs, 0.95/5 um loads), without wiring, the same model came within 1, 3 and 6 % of the simulated time constant at these corners. The earlier model took the NMOS pair's gm at VDD/2 and counted only the gates. It gave half the simulated time constant, because the stack limits the side current to about a quarter of what the NMOS pair would carry at VDD/2, and the drain share and the overlaps add half again to the gates. `make study-latch` holds the input of the extracted cell 2 mV and 20 mV below the threshold at `ss_3v0_125c` and printed decisions 23.7 ns and 18.3 ns after the enable edge on 2026-12-25, so the time constant from simulation is 2.34 ns, 8 % below the model's 2.55 ns. A 0.5 mV input, 1.9 mV after the preamplifier, reaches half the supply in 17.0 ns by the model, under the recipe's bound of a tenth of the 450 ns phase, and the decision at 2 mV comes 24 ns into the phase. The model's figure leaves out the time the latch takes to reach its metastable point after the enable edge, about 3.5 time constants on the schematic.

### Offset bench

`benches/offset.sp` searches the input by successive approximation on a 0.5 mV grid from -64 to +64 mV. Each of its eight steps is one transient of 1.3 us, that is 1.3 clock periods, with the input held by `alter`, so a sample costs 10.4 periods. The search keeps the highest grid point that trips, as a ramp from above would find it, and prints `offset_mv`. A comparator that never trips prints -64 mV, and `tests/offset_bench.test` covers the search. The kept ramp (`benches/offset_ramp.sp`) read -0.04 mV at tt on the schematic and +0.46 mV on the extracted cell in `make study-cost` on 2026-12-25, where the search read 0 mV on both.

Without the MIMs the bench needs more breakpoints. Besides the pacer 2 ns before every phase edge, it has breakpoints 1, 2 and 3 ns into every rising and every falling phase edge, where the enable NOR switches, and every 2 ns from 1 to 21 ns after every rising edge, while the latch decides. Before them, `signoff sim` stopped 16 of 120 mismatch samples at tt with a time step too small, 1.8 to 3 ns into a phase edge. With the edge pacers alone 1 of 120 still stopped, 8 ns after `PHI2` had risen, and with decision breakpoints 5 ns apart 1 of 120 at `ff_3v6_m40c`.

### Comparator layout

`layout/lfc_comparator.tcl` draws the cell in Magic from the kit's generators. It reads the device sizes from `design/lfc.sizes.tcl` and the connections from the schematic's netlist, so the layout follows both without hand edits. The transistors sit in eight rows, each mirrored about the cell's middle. From the bottom they are the bias devices, two rows for the input quad, the NMOS latch row (loads, NMOS cross pair and the inverters' NMOS), the PMOS latch row (`MRT` on the middle, latch inputs, PMOS cross pair and the inverters' PMOS), the resets, and two rows for the enable NOR and the second output inverter at the east end. Each row has a tap stripe on its north side, n+ in the PMOS wells and p+ in the substrate.

Every source and drain leaves its device on Metal2 upwards into the channel above the row, and every gate leaves downwards into the channel below. A source on the row's bulk net drops onto the tap stripe instead. In a channel each net has a short Metal3 track from its terminals to its own Metal4 column, which stands at the mean of the net's terminals, and the columns of the pins run on to the north edge, or to the south edge for `INP`, `INN` and `IBIAS`. The input quad puts `M1A` and `M1B` on one diagonal and `M2A` and `M2B` on the other, without dummies.

The matched nets are balanced by placement, not by shields or padded tracks:

* Every matched device sits at the same distance from the middle as its partner, drawn as its mirror image, and the columns of `outp` and `outn`, `a` and `b`, `qa` and `qb` are mirror images too. `latchb` and `tail` have their columns on the middle.
* Two nets of a pair take lanes of their own in a channel, with an empty lane on either side. Where their tracks must cross, as `qa` and `qb` do to reach the far cross-pair gate, they swap lanes from one channel to the next.
* A switching net never shares a channel with the crossing tracks of `qa` and `qb`, so the resets have a row of their own above the latch.
* `PHI1` and `PHI2` stay together at the east end, away from both halves.
* `VSS` leaves at the west edge and `VDD` at the east, so that each half sees about as much of the two supplies together, and the stub from a tap to its supply column keeps 2 um from the last device.

In the extracted cell `qa` and `qb` carry 28.65 and 28.64 fF of wiring, and `outp` and `outn` 11.90 and 11.96 fF. The largest differences between mirror-image couplings are `qa` to `da` against `qb` to `tb` (0.42 and 0.27 fF) and the two supplies on `qa` and `qb` (11.21 and 11.49 fF to `VSS`, 5.76 and 5.62 fF to `VDD`), which nearly cancel. The sweep above reads within one grid step at every point.

The cell measures 3,418 um2 in the sign-off's area figure, against 10,589 um2 for the earlier cell, and its extracted netlist holds 227 wire resistors.

### Supply current

`make study-supply` runs the extracted cell for four clock periods with `INP` 20 mV above the threshold, which stands for all but the last decision of a conversion, and prints the mean supply current including the 1 uA that `IBIAS` sinks. On 2026-12-25 it printed 9.64 uA at tt, 9.71 uA at `ff_3v0_125c` and 8.44 to 11.00 uA over the nine corners. By hand, at tt: the bias diode and the tail draw 5 uA, the latch output that goes high takes about 1.25 pC per decision (380 fF to 3.3 V), which at two decisions a period is 2.5 uA, the side current of about 38 uA flows in both halves for some 10 ns while the latch resolves (1.5 uA), and the NOR and the inverters add a few tenths of a uA, about 9.3 uA in all, against the 9.64 uA simulated. For the earlier cell about 18 uA at ff and 125 C was reported with the issue for this change, of which its MIMs' charging was about 8 uA. That figure was not measured again here.

### Without the MIMs

The cell has no capacitor that only the simulator needs. The converter's and the offset's benches carry the breakpoints instead (see "Offset bench" and "On the extracted cells"). The MIMs were tried back in as the first remedy, and did not cure the converter. On the schematics, at tt and `ff_3v6_m40c` at 100 nA with the old second pacer, all twelve passed. Of the groups tried alone, the enable's two, the outputs' three and the buffer's three stopped, and only the four on `s`, `a`, `b` and across `a` and `b` passed. Over the extracted cells even those four stopped at tt. A 125 nA current into each preamplifier output, which keeps the loads from floating when the node is far from the threshold, did not help either.

## Clock generator

`lfc_clockgen` makes the two phases from `CLK` with two NOR gates, `PHI1 = NOR(clkb, d2)` and `PHI2 = NOR(CLK, d1)`. Each phase feeds the other gate through an `rppd` of 0.5 by 54.5 um and a 26 by 26 um MIM (d1 and d2). A phase falls as soon as its clock input changes, and the other phase rises only once the delayed copy has decayed to the gate's switching threshold. Both gaps are the same sequence in mirrored gates, so they come out equal within about 0.5 ns. The delay rests on the resistor and the MIM, which move by about 10 % each over the passives' corners, rather than on gate delays, which moved by a factor of 2.3 over the CI corners in a first version that delayed through long-channel gates alone. The cell has 10 transistors and no slowing capacitor.

The recipe estimates each gap as `(R + R_on) C ln(VDD / V_sw) + t_rise` (see `recipes/lfc.tcl`) and picks the resistor length for 30 ns at tt. The gap bench (`benches/gap.sp`) loads the phases with the comparator's enable inputs. It carries the converter benches' three pacers (see "On the extracted cells"), without which it stopped at ff_3v6_m40c on the redrawn cell. It was run once outside CI (`make study-gap`) on the extracted clock generator and the extracted comparator at every corner of both configurations, with the sign-off's options (`reltol=1e-4 trtol=50 xmu=0.4`). These are the gaps after PHI1 and after PHI2:

| Corner | After PHI1 (ns) | After PHI2 (ns) |
|---|---|---|
| tt | 29.04 | 28.92 |
| ss_3v0_125c | 38.97 | 38.82 |
| ff_3v6_m40c | 22.06 | 21.95 |
| ss_3v0_m40c | 30.53 | 30.43 |
| ff_3v0_125c | 29.90 | 29.77 |
| ss_passives_bcs | 26.05 | 25.91 |
| ff_passives_wcs | 32.56 | 32.47 |
| sf_3v0_125c | 29.90 | 29.76 |
| fs_3v6_m40c | 29.38 | 29.32 |

These are from the run of 2026-12-25 with the lean comparator as the load. Every gap lies within 20 to 50 ns, and the two gaps differ by at most 0.15 ns. With the earlier comparator, whose phase wiring was longer, the gaps were 1.0 to 2.2 ns longer (23.0 to 41.2 ns). The sign-off used to note that the gap bench's operating point converged only through ngspice's transient fallback at `ff_3v6_m40c`. The bench now holds the comparator's input 50 mV above the threshold, so that the enabled latch has an answer at the operating point, and in `make study-gap` the same corner then needed only dynamic gmin stepping. The bench measures the third clock period, long after the delay nodes (time constant about 30 ns) have settled. The recipe predicted 30.0, 39.2 and 23.2 ns at the three CI corners. A first version without the resistors, which delayed through long-channel gates alone, gave 6.9 to 15.9 ns over seven of these corners, a spread of 2.3 against the 2.5 that the range allows.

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

With the lean comparator the converter's second pacer changed. The comparator's MIMs had kept its enable and its decision slow. Without them, the converter over the extracted cells stopped at 10 of the 18 points of `make study-converter`, with breakpoints 15, 25, 35 and 45 ns after each clock edge (the comparator with its final sizes, before its taps' stubs were mirrored). Every stop came 17 to 27 ns after a falling clock edge, as `PHI2` rose through about 1 V and the enable NOR began to switch, and the run's last steps there were 2 to 3 ns long. These were tried on the schematics of all four cells, mostly at tt at 100 nA, `ff_3v6_m40c` at 100 nA and `ff_3v0_125c` at 50 nA, in runs of up to 60 clock periods:

| Change | Stopped |
|---|---|
| none | 3 of 3 |
| the divider cut off from `TRIP`, or the integrator's switch held open | 2 of 3 each |
| 97 fF MIM on `latchb`, on `s`, on `qa` and `qb`, or on the output buffer's nets | every group stopped at tt or at `ff_3v6_m40c` |
| all twelve MIMs of the earlier cell | 0 of 2 (tt and `ff_3v6_m40c` only) |
| MIMs on `s`, `a`, `b` and across `a` and `b` | 0 of 2, but over the extracted cells it stopped at tt |
| `itl4=5` or `30`, `abstol=1e-10`, `chgtol=1e-16`, `method=gear`, with or without `trtol=7` | at least 2 of 3 each |
| a breakpoint every 2 ns from 12 to 60 ns after every clock edge, added | 0 of 8 at four corners, with the divider and cut off, and 0 of 4 over the extracted cells |
| one every 4 ns, in place of the old second pacer | 2 of 12 at six corners, both at `ff_3v6_m40c` |

So the stops come from steps that span the enable and the decision, which the clock generator times inside the cell, and the cure is again in the benches. `benches/resets.sp`, `benches/cost_converter.sp` and `benches/gap.sp` now put a breakpoint every 2 ns from 12 to 60 ns after every clock edge, in place of the four at 15 to 45 ns. `make study-converter` then met one `RST` pulse and one `OUT` toggle per conversion at all 18 points with the same comparator. With the final cell one run failed its operating point (`ff_3v6_m40c`, 100 nA): gmin and source stepping both failed after the default 100 Newton iterations, and with `itl1=1000` the same deck converged at once, so `benches/resets.sp` and `benches/cost_converter.sp` set it. `benches/gap.sp` now holds the comparator's input 50 mV above the threshold, because with both inputs on it the latch, enabled at the operating point, had no answer and the sign-off's run at `ff_3v6_m40c` reached its operating point only by ngspice's transient fallback.

`make study-converter` on the final cell, on 2026-12-25, six runs at a time on six cores while the 2-core CI ran on the other two:

| Corner | 100 nA | 50 nA |
|---|---|---|
| tt | 4 conversions, 1.00 / 1.00, 826 ms | 4 conversions, 1.00 / 1.00, 856 ms |
| `ss_3v0_125c` | 4, 1.00 / 1.00, 844 ms | 4, 1.00 / 1.00, 844 ms |
| `ff_3v6_m40c` | 4, 1.00 / 1.00, 905 ms | 4, 1.00 / 1.00, 911 ms |
| `ss_3v0_m40c` | 4, 1.00 / 1.00, 882 ms | 4, 1.00 / 1.00, 914 ms |
| `ff_3v0_125c` | 4, 1.00 / 1.00, 870 ms | 4, 1.00 / 1.00, 796 ms |
| `ss_passives_bcs` | 4, 1.00 / 1.00, 870 ms | 4, 1.00 / 1.00, 835 ms |
| `ff_passives_wcs` | 4, 1.00 / 1.00, 935 ms | 4, 1.00 / 1.00, 841 ms |
| `sf_3v0_125c` | 4, 1.00 / 1.00, 777 ms | 4, 1.00 / 1.00, 742 ms |
| `fs_3v6_m40c` | 4, 1.00 / 1.00, 949 ms | 4, 1.00 / 1.00, 912 ms |

Each entry gives the conversions counted, the `RST` pulses and `OUT` toggles per conversion, and the CPU per clock period under that load.

## Layout rules

* Each kit resistor is one straight body from its PCell, never pieces in series joined in metal. LVS merges such pieces back, but every joint is a node of the extracted netlist that only wire resistance holds.
* A MIM's bottom plate is tied to its supply at one point, so that no supply current flows under the MIM.
* A change to a drawn cell or to a converter bench is run with `make study-converter` before it lands.
* Matched nets are balanced by placement: mirror-image devices and columns, lanes of their own with an empty lane on either side, and no switching net in a channel where a pair's tracks cross. A few tenths of a fF between the halves of the lean comparator's latch move its offset by a mV.

The first two rules came from the first stop on the extracted cells. They did not cure it by themselves (see "On the extracted cells"), but they leave the clock generator with 92 wire resistors instead of 140, and its extraction ran at every corner once the benches had their third pacer.

## Rules for parts not built yet

These come from the second review of the plan (see `doc/design_review.rst`). They bind the parts when they are built.

* The bias start-up bench (`startup`) times the 10 us ramp of the row and also prints the final output current (`final_ua`), which `signoff/bias.toml` holds to the current row's 0.5 to 2.5 uA, so a reference left at zero current fails. A second bench (`startupslow`) ramps the supply over 10 ms and prints only its final current, held to the same limits. It is not timed, because the current only settles once the supply is half way up. It runs with a 1 us step, because a 10 ns step costs about 100 s for a 12-transistor cell, and its log keeps the CPU time.
* A slow ramp lets leakage start the loop, so the 10 ms bench cannot show a missing start-up circuit. The fault `startup_deleted` removes the start-up device and must fail the 10 us start-up row.
* The `biased` gain bench also prints the converter's supply current (`idd_ua`), which `signoff/bias.toml` holds to the specification's 100 uA at every corner.
* `signoff/bias.toml` adds two corners where the reference's current is at its extremes: ss at 125 C and 3.6 V with `res` at `bcs`, and ff at -40 C and 3.0 V with `res` at `wcs`. The biased gain and supply current are held there too.
* `signoff/bias_full.toml` runs the reference's benches at the crossings and at -40 C and 125 C against both resistor extremes.
