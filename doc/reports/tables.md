# Table builder run time

`lofty-pulse tables` writes one ngspice deck per corner. Each deck holds all 18 transistors (nine NMOS and nine PMOS lengths, 10 um wide) and sweeps VGS from 0 to 3.6 V in 25 mV steps at 8 VDS and 4 VSB values, so the kit's models are loaded once per corner. Each corner gives 83520 rows. The builder runs the decks in parallel, each ngspice on one thread. After a corner's run, a child `tclsh` parses the sweep files and writes `build/tables/CORNER.tsv`. The option `-per-length` splits each corner into 18 decks of one transistor each (162 ngspice runs in all), which reload the models every time but write tables of the same grid and format.

We ran both forms of the full build three times, alternately, on a machine shared with other work:

    bin/lofty-pulse tables -jobs 4
    bin/lofty-pulse tables -per-length -jobs 4 -out build/tables-per-length

| Machine | |
|---|---|
| cores (`nproc`) | 8 |
| CPU (`/proc/cpuinfo`) | AMD EPYC |
| ngspice | 45 |
| date of the runs | 2026-12-24, 03:58 to 04:02 UTC |

| Run | One deck per corner | One deck per length | Ratio |
|---|---|---|---|
| 1 | 14.4 s | 18.9 s | 1.31 |
| 2 | 12.3 s | 14.6 s | 1.18 |
| 3 | 10.6 s | 16.1 s | 1.52 |
| mean | 12.4 s | 16.5 s | 1.33 |

The times are wall times from `/usr/bin/time`. They include about 1.2 s for the MD5 of the model files, which is computed in Tcl before any simulation starts. The CPU time (user plus system) was 34 to 45 s for one deck per corner and 50 to 60 s for one deck per length.

The simulations alone show a larger difference. The same decks were run again one at a time, with ngspice started directly on each. The nine corner decks took 15.0 s and the 162 per-length decks took 44.6 s, a ratio of 3.0. A single ngspice start that loads the models and solves one operating point takes 0.08 s, so the 153 extra starts account for about 12 s of the 29.6 s difference. The rest is spent inside the sweeps, where a deck of one transistor costs more per transistor than a deck of eighteen. In the full build the difference shrinks because writing a table takes 1.5 s of Tcl per corner in either form.

The per-length tables equal the one-deck tables in every row key. Up to 1 % of the rows differ in their values, and above 1 pA/um the drain current differs by at most 1e-5 of its value.

## Table contents worth knowing

The drain current in the tables is the channel current (`ids` of the PSP instance), while gm is the derivative of the whole drain terminal current, which also holds the drain leakage to the well. In deep subthreshold at high VSD, and more so with VBS above zero, the PMOS drain leakage falls as VSG rises by more than the channel current grows, so gm and fT come out negative. This happens only in PMOS rows below 3e-14 A/um (1869 of the 83520 rows at `tt_27`, 996 to 3246 at the other corners). At VSD 3 V, VBS 1 V and VSG 1.2 V, a 10/1 um PMOS draws 0.56 nA of bulk current beside 4.55 uA of channel current, so its drain terminal current is 1.2e-4 higher than the table's value.
