# lofty-pulse

lofty-pulse is a Tcl program (`bin/lofty-pulse`, with its parts under `tool/`). It builds device tables from ngspice sweeps, runs a block's recipe of design equations against them, and writes the sizes into the sizes file and the xschem schematics.

| Command | Reads | Writes |
|---|---|---|
| `lofty-pulse tables` | the kit's models | `build/tables/CORNER.tsv` |
| `lofty-pulse size RECIPE` | `spec/RECIPE.tcl`, the tables, `recipes/RECIPE.tcl` | `design/RECIPE.sizes.tcl`, `design/RECIPE.predicted.tsv` |
| `lofty-pulse schematics RECIPE` | `design/RECIPE.sizes.tcl`, `xschem/CELL.sch` | `xschem/CELL.sch` |
| `lofty-pulse matching` | the kit's mismatch models | `build/tables/matching.tsv` |
| `lofty-pulse compare RECIPE` | `design/RECIPE.predicted.tsv`, signoff's `values.csv` | `doc/reports/RECIPE-compare.md` |

`make` runs all three into `build/regen/` and fails when the result differs from the committed files. `make resize` copies a fresh result over the committed files.

## Tables

There is one table per corner, for the processes tt, ss and ff at -40, 27 and 125 C (`tt_m40` to `ff_125`). Each comes from one ngspice deck, so the models load once per corner, and the nine decks run in parallel with one thread each. A deck holds one `sg13_hv_nmos` and one `sg13_hv_pmos` of 10 um for each length (0.45 or 0.4, 0.6, 0.8, 1, 1.5, 2, 3, 5 and 10 um) and sweeps VGS from 0 to 3.6 V in 25 mV steps at VDS of 0.05, 0.2, 0.5, 1.0, 1.65, 2.5, 3.0 and 3.6 V and VSB of 0, 0.5, 1.0 and 1.5 V. PMOS voltages are stored as magnitudes.

| Column | Unit | Meaning |
|---|---|---|
| `device`, `l` | um | kit device and drawn length |
| `vds`, `vsb`, `vgs` | V | bias |
| `id_w` | A/um | channel current per width |
| `gm_id`, `gds_id` | 1/V | |
| `ft` | Hz | gm / (2 pi Cgg) |
| `vth` | V | |
| `cgg_w` | F/um | total gate capacitance per width |

The total gate capacitance is the PSP instance's `cgg` plus its overlap terms `cgsol` and `cgdol`. Their sum matched an AC analysis of the gate within 1 %, while `cgg` alone reads about 20 % low. The current is the channel current, so the tables leave out junction leakage and gate-induced drain leakage. Recipes that need a leakage run a small ngspice operating point instead. `doc/reports/tables.md` has the run times.

## Matching constants

`lofty-pulse matching` runs six ngspice decks per table corner with the kit's mismatch models, with the seeds 11 to 16 (`-decks` and `-seed` change them). Each deck holds 300 diode-connected pairs of 4/1 um devices of each kind at 1 uA, and every instance draws its own mismatch when the deck is parsed, so a single operating point gives all samples of a deck. The decks are pooled by their variances, because one deck of 300 pairs gives the constant only to about 6 %, and one deck of 2,000 pairs runs far longer than six of 300. The table gives the standard deviation of the gate-voltage difference of a pair and the Pelgrom constant A = sigma / sqrt(2) x sqrt(W L) of one device. On this kit it is about 4.7 mV um for the PMOS and 6.9 mV um for the NMOS at every corner, close to the 4.5 mV um that the plan's review assumed for the PMOS. The recipe also reads the kit's own mismatch constants for the current factor (mobility, width and length) from the model files under `$PDK_ROOT`.

## Lookups and solver

`lookup DEVICE CORNER L VDS VSB GM_ID` returns `id_w`, `gm_id`, `gds_id`, `ft`, `vgs`, `vth` and `cgg_w`, and `by_vgs` does the same at a given VGS. Both interpolate linearly in gm/ID (or VGS) along each sweep, linearly in VDS and VSB, and linearly in 1/L between the two nearest lengths. A point outside the swept range is an error that names the quantity, never an extrapolation. The gm/ID branch starts at the peak, which is searched only above the last point where gm/ID exceeds q/kT or the current is not positive, because deep-subthreshold rows carry leakage.

On the grid a lookup agrees with a direct operating point within 0.25 %. Between grid points the linear rule reads high: up to 8 % in fT, because fT falls about as 1/L², and up to 15 % in gds/ID near the onset of saturation between 0.5 and 1.0 V. These points are listed misses in `tests/misses`, and the fix (a finer grid or another interpolation) is open in `signoff/pending`.

`solve NAME SCRIPT LO HI ?-tolerance T?` finds a root by bisection and stops after 60 halvings or when the bracket is narrower than the tolerance. A bracket without a sign change is an error that names the equation.

## Recipes

A recipe is evaluated in a namespace that holds the specification dict (`spec`) and these commands:

| Command | Use |
|---|---|
| `lookup`, `by_vgs`, `solve` | as above |
| `table_corner CORNER ?TEMP?` | the table of a locked corner, such as `ss_125` for `ss_3v0_125c` |
| `worst VALUES max/min` | the worst entry of a list of names and values |
| `matching DEVICE TABLE` | the Pelgrom constant (mV um) that `lofty-pulse matching` measured for that table corner |
| `kit_mismatch DEVICE` | the kit's one-device mismatch constants of an hv device: `delvto` (V um), `factuo` (fraction um), `dw` and `dl` (um) |
| `device CELL NAME MODEL PARAMS` | sets a device's `w`, `l` and `ng` (um) |
| `predict ROW POINT VALUE UNIT {LOW HIGH}` | a prediction at one of signoff's points, with the band that measured over predicted must lie in, narrower than a factor of two |
| `spice TAG DECK NAMES` | runs a small deck in `build/size/RECIPE/` and returns its printed figures |
| `regeneration C GM START FINAL` | the time a latch of time constant C/GM needs to grow START volts to FINAL |
| `unmet CHECK REASON` | declares a row or check that the recipe cannot meet |
| `note TEXT` | prints a line of the design |

An unmet check is printed and makes the run exit non-zero, unless `signoff/pending` (or the file that `-pending` names) lists it as `recipe:RECIPE:CHECK` with its reason. A listed check that is met fails the run too, so the list cannot go stale. `-config` names the signoff configuration whose own rows join the specification's (default `signoff/RECIPE.toml`). Rows that the recipe does not predict yet are printed as such. Every error ends the run with one line, and files are written under temporary names and renamed only when the run is complete, so a failed run replaces nothing.

## Comparison

`lofty-pulse compare RECIPE` matches every prediction with signoff's measurement of the same row and point label in `build/signoff/RECIPE/spec/values.csv`, and writes a table of predicted, measured, their ratio, the band and a verdict. An offset row has two predictions at one label, mean minus and mean plus 3 sigma, matched in that order. Where a point was measured on both the schematic and the extracted netlist, the extracted figure counts. The command fails on a missing measurement, a ratio outside the band (which includes a swapped sign), an exceeded upper bound or a unit that differs.
