# Simulation cost

The plan budgets 40 ms of CPU per simulated clock period for the extracted converter and asks for the plan to be revisited above 50 ms. The first clocked cell is `lfc_comparator`, and it alone costs several times that.

## Comparator and proxy

`make study-cost` extracts the comparator with `signoff extract signoff/lfc.toml lfc_comparator` and runs three decks on one thread at tt, 3.3 V and 27 C with `reltol=1e-4`, each for 66 clock periods. The offset bench (`benches/offset.sp`) runs once on the schematic netlist and once on the extracted one. The proxy (`benches/cost_proxy.sp`) stands for the part of the converter that switches in every period: the extracted comparator, driven by a phase generator of two cross-coupled NOR gates with four inverters in each feedback path, all hv devices with 96 fF of MIM on every output, as in the comparator. Its phases come out with a 39.6 ns gap. The input alternates 20 mV either side of the threshold every 3 us, so `TRIP` switches as in a conversion. CPU is user plus system time of the ngspice process. Four runs of `make study-cost` on 2026-12-24 on this machine (8 cores, ngspice 45), two of them while sign-off runs loaded the other cores, gave the ranges below. The same deck varied by up to 20 % from run to run.

| Deck | Netlist | CPU | Per clock period |
|---|---|---|---|
| offset | comparator, schematic | 8.9 to 10.8 s | 134 to 163 ms |
| offset | comparator, extracted | 11.8 to 13.4 s | 179 to 203 ms |
| cost_proxy | extracted comparator and phase generator | 32.0 to 35.6 s | 485 to 539 ms |

An earlier measurement on the schematic, with a deck that `signoff sim` wrote, gave 294 ms per period with `reltol=1e-4` and 117 ms with the default tolerance. The deck that `signoff sim` writes for the extracted comparator took 12.8 s here, close to the study's 11.8 s, so the two set-ups agree now, and we did not find what made the earlier figure higher.

In `signoff run signoff/lfc.toml --only drc,lvs,pex,spec` the offset row on the extracted comparator, 40 mismatch samples at each of the three corners, took 232 s of wall time on 8 cores, and the whole command 3 min 53 s of wall time and 26.2 min of CPU.

## Why the comparator is expensive

The kit's non-RF hv PSP cards carry a bulk resistance network (`rbulko`, `rwello`, `rjunso`, `rjundo` set without the `rfmode` factor that the lv and RF cards have), and PSP has no voltage limiting. When a long time step falls across a clock edge, Newton diverges, an iterate reaches NaN on an internal bulk node, and ngspice retries every smaller step from that NaN, so the run aborts with `Timestep too small`. A study run of the first comparator aborted in nearly every run of 54 clock periods. Three measures keep the runs alive:

* about 97 fF of MIM on every switching net of the latch, enable and output buffer, so that no net moves more than a fraction of a volt in one step;
* a pacer source in each clocked bench that puts a breakpoint 2 ns before every clock edge;
* `reltol=1e-4` in `[spice]` of `signoff/lfc.toml`. With the default tolerance 1 of 120 offset runs still aborted.

With all three, 120 offset runs of the sized comparator finished without an abort. Most of the cost sits in the four clock edges of each period.

## Consequence for the plan

The proxy is twelve to thirteen times the plan's 40 ms per period. At 500 ms the gain bench (about 2,200 periods) needs 18 CPU-minutes per corner for the always-switching part alone, and the INL short form (about 16,000 periods) 133. The budget of the plan does not hold, so it must be revisited before the converter's benches are written. This is listed in `signoff/pending`.
