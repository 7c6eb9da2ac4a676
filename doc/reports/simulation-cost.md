# Simulation cost

The plan first budgeted 40 ms of CPU per simulated clock period for the extracted converter and asked for the plan to be revisited above 50 ms. The first clocked cell, `lfc_comparator`, alone cost several times that. The plan then allowed 200 ms (goal 150 ms), and now allows 350 ms for the converter (goal 250 ms) and 300 ms for the comparator's offset search (goal 200 ms). The converter's figure is in the section "Converter" below.

## Comparator

`make study-cost` extracts the comparator with `signoff extract signoff/lfc.toml lfc_comparator` and runs the offset search (`benches/offset.sp`) and the earlier offset ramp (`benches/offset_ramp.sp`) on one thread at tt, 3.3 V and 27 C with the sign-off's options, once on the schematic netlist and once on the extracted one. CPU is user plus system time of the ngspice process. For the lean comparator (29 transistors, no capacitor, 3,418 um2) two runs on 2026-12-25, with nothing else running, gave:

| Deck | Netlist | Periods | CPU | Per clock period |
|---|---|---|---|---|
| offset ramp | comparator, schematic | 66 | 12.4 and 12.8 s | 188 and 194 ms |
| offset ramp | comparator, extracted | 66 | 24.3 and 22.5 s | 367 and 340 ms |
| offset search | comparator, schematic | 10.4 | 2.1 and 1.9 s | 200 and 187 ms |
| offset search | comparator, extracted | 10.4 | 4.2 and 3.9 s | 405 and 375 ms |

The search on the extracted cell misses the plan's 300 ms (goal 200 ms). Two probes show where the time goes. With only the first pacer the search took 3.1 s (298 ms a period), so the three pacers that the cell needs without its MIMs cost about a quarter. With the pieces of `VDD` and `VSS` merged into one node each in the extracted netlist, which removes 128 of its 227 resistors, the search took 2.8 s (265 ms a period), so about a third of the cost is the resistor mesh that the extraction draws between the supply terminals of the 29 devices.

The earlier comparator (30 transistors, 34 with the quad's dummies, twelve MIM units, 10,589 um2) measured on 2026-12-24, when the machine ran about 30 % faster than on 2026-12-25:

| Deck | Netlist | Periods | CPU | Per clock period |
|---|---|---|---|---|
| offset ramp | comparator, schematic | 66 | 6.0 s | 90 ms |
| offset ramp | comparator, extracted | 66 | 20.1 s | 305 ms |
| offset search | comparator, schematic | 10.4 | 1.1 s | 107 ms |
| offset search | comparator, extracted | 10.4 | 5.0 s | 480 ms |
| cost_proxy | extracted comparator and phase generator | 66 | 38.5 s | 583 ms |

The proxy stood for the converter before it was built: the extracted comparator driven by a phase generator of hv gates with 96 fF of MIM on every output. It was removed with this change, because the converter itself is now measured (below) and the proxy's MIMs no longer stand for anything in the design. On 2026-12-25 the earlier ramp on the extracted cell took 401 ms a period, so the earlier search would have taken about 630 ms that day, against 375 to 405 ms for the lean cell.

## Offset search and tolerance

The search replaced the 66-period ramp, and each sample now takes eight transients of 1.3 us. At `--samples 0` the two benches read within 0.1 mV of each other at the three CI corners (`doc/design.md`).

`[spice] options` in `signoff/lfc.toml` is `reltol=1e-4 trtol=50`. Before it was set, the offset search ran side by side in one batch on the extracted cell with `reltol=1e-4` alone and with `trtol=50` added, at tt, `ss_3v0_125c` and `ff_3v6_m40c`, at 1, 2.5 and 0.5 uA with their gaps, and for each of the three phase settings of the bench (54 runs, 8 at a time, 2026-12-24). All 432 decisions were equal, and so every printed offset. The runs with `trtol=50` took 120.1 s of CPU against 223.0 s, a ratio of 0.54. On the previous layout of this change the same comparison flipped one decision, at `ss_3v0_125c`, 0.5 uA and `phase=1` (-0.5 against 0 mV), and gave a ratio of 0.59 while a sign-off run loaded the other cores.

`signoff run signoff/lfc.toml` took 6 min 57 s of wall time and 29.2 CPU-minutes on 8 cores on 2026-12-24, of which the spec stage took 161 s (280 offset samples) and the faults 255 s. The fault `half_width_input` reruns the offset row's 120 samples, which at about 5 s a sample on one core is about 10 minutes when the sign-off gives each fault one core of a small machine. `.ci/run` on a clean clone under `taskset -c 0,1` (2 cores, empty HOME) ran green in 22 min 32 s on 2026-12-24, against 53 min 21 s before this change. Its spec stage took 632 s and its faults 484 s. On all 8 cores the same run took 8 min 28 s.

## Why the comparator was expensive

The kit's non-RF hv PSP cards carry a bulk resistance network (`rbulko`, `rwello`, `rjunso`, `rjundo` set without the `rfmode` factor that the lv and RF cards have), and PSP has no voltage limiting. When a long time step falls across a clock edge, Newton diverges, an iterate reaches NaN on an internal bulk node, and ngspice retries every smaller step from that NaN, so the run aborts with `Timestep too small`. A study run of the first comparator aborted in nearly every run of 54 clock periods. Three measures keep the runs alive:

* about 97 fF of MIM on every switching net of the latch, enable and output buffer, so that no net moves more than a fraction of a volt in one step;
* a pacer source in each clocked bench that puts a breakpoint 2 ns before every clock edge;
* `reltol=1e-4` in `[spice]` of `signoff/lfc.toml`. With the default tolerance 1 of 120 ramp runs still aborted. `trtol=50` was added later (see above).

With all three, 120 offset runs of the sized comparator finished without an abort. Most of the cost sits in the four clock edges of each period.

The lean comparator has none of the MIMs. Its benches carry more breakpoints instead: the offset bench 1, 2 and 3 ns into every phase edge and every 2 ns for 20 ns after every rising one, the converter's benches every 2 ns from 12 to 60 ns after every clock edge. The runs that stopped without them are in `doc/design.md` ("Offset bench" and "On the extracted cells").

## Converter

`make study-cost` also runs `benches/cost_converter.sp`, 100 clock periods at 100 nA with two resets, on the converter as the sign-off simulates it before its own layout: the schematic's top level over the four extracted cells (`build/study/lfc_converter.spice`, 57 transistors, of which the comparator holds 29). The plan's budget is 350 ms of CPU per clock period at tt on one thread, with 250 ms as the goal.

| Attempt | Netlist and options | Per clock period | Time points a period |
|---|---|---|---|
| 1, first design | comparator, control and integrator extracted, clock generator's schematic, control without its MIMs, one pacer, Sparse | 408 ms | 154 |
| 2, KLU | the same netlist, `klu` added to the options | 245 ms | 154 |
| 3, as built | all four cells extracted, the divider's MIMs, `xmu=0.4`, a second pacer, Sparse | 614 ms | 214 |
| 4 | clock generator redrawn with one `rppd` body per resistor, a third pacer at 1, 2 and 3 ns into every clock edge | 815 ms (836 ms for attempt 3, same day) | 266 |
| 5, as built now | the lean comparator, the second pacer every 2 ns from 12 to 60 ns after every clock edge | 754 and 747 ms | 392 |

Attempt 2 was cheaper because ngspice's Sparse solver spent about half of every point factoring the matrix of the comparator's rc network (12.7 s of 27.3 s in a 60-period run), and KLU cut that to 5.0 s. But converter runs with KLU stopped with a time step too small at tt and at ff_3v6_m40c in the reset-count bench, and the last run of the cost deck with KLU and the measures of attempt 3 stopped at 99 us, so KLU is not used. Attempt 3 is the design that runs at all six points of the reset-count row (see "In the converter" in `doc/design.md`). The second pacer adds four breakpoints after every clock edge, which raised the time points a period from 154 to 214. The same deck with the first design's bench and options (one pacer, no `xmu`) stopped at the first clock edge on the final netlist.

Attempt 4 is the design that runs at every corner of both configurations on the extracted cells (`make study-converter`, see "On the extracted cells" in `doc/design.md`). It was measured on 2026-12-25 with at most one other single-thread run on the machine, and attempt 3's netlist and benches, from a clean clone of the commit before the change, were measured the same way straight after it. Attempt 4 took 81.5 s for 100 periods, in 266 time points and 1,051 Newton iterations a period (3.95 a point), and attempt 3 took 83.6 s, in 214 points and 945 iterations (4.42 a point). The third pacer adds about 50 points a period, but the shorter steps into each clock edge need fewer iterations, so the cost did not grow. The machine ran slower that day than on 2026-12-24: the offset ramp on the extracted comparator took 401 ms a period against 305 ms, and attempt 3 836 ms against 614 ms. Compared with the plan's 350 ms, attempt 4 stands at about 600 ms on the earlier day's scale.

Attempt 5 was measured twice with `make study-cost` on 2026-12-25 with nothing else running: 75.4 and 74.7 s for 100 periods, in 392 time points and 1,400 Newton iterations a period (3.57 a point). The lean comparator cut the cost of each time point by a third (1.9 against 3.1 ms), but the second pacer's 50 breakpoints a period, which the converter over it needs to run at all (see "On the extracted cells" in `doc/design.md`), took back most of the gain.

Two probes on the prototype of attempt 1 show where the cost sits. The comparator extracted with `parasitics = "c"` instead of `rc` cost 196 ms a period, against 408 ms, with nearly the same time points, so the wire resistance of the comparator alone doubles the cost. Ideal phases in place of the clock generator cut the cost by 12 %. The control cell's 16 transistors switch only at a reset, but they are evaluated at every time point like the rest.

Every figure in this section is from single runs on this machine (8 cores, ngspice 45), on 2026-12-24 except for attempt 4 and its same-day comparison. Attempt 3 first ran with three other single-thread runs on an otherwise idle machine. The budget row stays in `signoff/pending` with the figure of the design that runs. Bringing it under 350 ms needs a comparator whose extracted netlist is cheaper to factor, or fewer time points per edge, and that is a change to a signed-off cell.

`.ci/run` on a clean clone of this change (commit 4e48864, 8 cores, empty HOME) ran green in 10 min 36 s. Its lfc spec stage, now with the gap and reset-count benches, took 246 s and its faults 247 s. The 2-core run was not repeated for this change. With the redrawn clock generator and the three pacers, `.ci/run` on a clean clone (commit 652b9ed, `taskset -c 0,1`, empty HOME) ran green in 39 min 11 s on 2026-12-25, while `make study-converter` ran on the other six cores. Its lfc spec stage took 1,254 s and its faults 714 s.

With the lean comparator, `.ci/run` on a clean clone of commit d480df3 under `taskset -c 0,1` with an empty HOME ran green in 40 min 26 s on 2026-12-25, while `make study-converter` ran on the other six cores, so the figure is an upper bound. Its lfc spec stage, now with 360 offset samples (`offset_bias_low` also at `ss_3v0_125c`), took 1,409 s and its faults 594 s.

## Consequence for the plan

The proxy first measured about fourteen times the plan's old 40 ms per period, and the plan was revised to 200 ms and then to 350 ms. The converter over the lean comparator costs about 750 ms a period on the slower machine of 2026-12-25. At that rate the gain short form (about 420 periods) needs about 5.3 CPU-minutes per corner, and the INL short form (about 5,000 periods) about 63, which would take the INL row alone far past the plan's 25 minutes of CI on 8 cores. The converter's gain and INL benches therefore need fewer time points per clock period than the converter's benches now take, or a cheaper extraction of the supply nets. This is listed in `signoff/pending` (`plan:budget`).
