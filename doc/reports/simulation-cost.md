# Simulation cost

The plan budgets 40 ms of CPU per simulated clock period for the extracted converter and asks for the plan to be revisited above 50 ms. The first clocked cell is `lfc_comparator`, and it alone costs several times that.

## Comparator

The figures below come from the offset bench (`benches/offset.sp`, 66 clock periods) on the comparator's schematic netlist at tt, 3.3 V, 27 C, as `signoff sim signoff/lfc.toml offset --corner tt --samples 0` wrote it, rerun on one thread with `/usr/bin/time ngspice -b run.sp` on this machine (8 cores, AMD EPYC, ngspice 45) on 2026-12-24.

| Options | CPU | Per clock period |
|---|---|---|
| defaults | 7.75 s | 117 ms |
| `reltol=1e-4` (as signed off) | 19.4 s | 294 ms |

The whole offset row, 40 mismatch samples at each of the three corners, took 3 min 53 s of wall time and 29.9 min of CPU with `reltol=1e-4` in `signoff run signoff/lfc.toml --only spec` on 8 cores.

The extracted comparator has no layout yet, so its figure is not measured. Neither is a clocked proxy of the converter's always-switching part.

## Why the comparator is expensive

The kit's non-RF hv PSP cards carry a bulk resistance network (`rbulko`, `rwello`, `rjunso`, `rjundo` set without the `rfmode` factor that the lv and RF cards have), and PSP has no voltage limiting. When a long time step falls across a clock edge, Newton diverges, an iterate reaches NaN on an internal bulk node, and ngspice retries every smaller step from that NaN, so the run aborts with `Timestep too small`. A study run of the first comparator aborted in nearly every run of 54 clock periods. Three measures keep the runs alive:

* about 97 fF of MIM on every switching net of the latch, enable and output buffer, so that no net moves more than a fraction of a volt in one step;
* a pacer source in each clocked bench that puts a breakpoint 2 ns before every clock edge;
* `reltol=1e-4` in `[spice]` of `signoff/lfc.toml`. With the default tolerance 1 of 120 offset runs still aborted.

With all three, 120 offset runs of the sized comparator finished without an abort. Most of the cost sits in the four clock edges of each period.

## Consequence for the plan

At 294 ms per period the gain bench (about 2,200 periods) needs 11 CPU-minutes per corner for the comparator alone, and the INL short form (about 16,000 periods) 78. The budget of the plan does not hold, so it must be revisited before the converter's benches are written. This is listed in `signoff/pending`.
