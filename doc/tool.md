# lofty-pulse

lofty-pulse is a Tcl program (`bin/lofty-pulse`, with its parts under `tool/`). It builds device tables from ngspice sweeps, runs a block's recipe of design equations against them, and writes the sizes into the sizes file and the xschem schematics.

| Command | Reads | Writes |
|---|---|---|
| `lofty-pulse tables` | the kit's models | `build/tables/CORNER.tsv` |
| `lofty-pulse size RECIPE` | `spec/RECIPE.tcl`, the tables, `recipes/RECIPE.tcl` | `design/RECIPE.sizes.tcl`, `design/RECIPE.predicted.tsv` |
| `lofty-pulse schematics RECIPE` | `design/RECIPE.sizes.tcl`, `xschem/CELL.sch` | `xschem/CELL.sch` |
| `lofty-pulse matching` | the kit's mismatch models | `build/tables/matching.tsv` |
| `lofty-pulse compare RECIPE` | `design/RECIPE.predicted.tsv`, signoff's `values.csv` | `doc/reports/RECIPE-compare.md` |
| `lofty-pulse kit` | the kit's model files | the kit label, on standard output |

`make` runs all three into `build/regen/` and fails when the result differs from the committed files. `make resize` copies a fresh result over the committed files.

## Tables

There is one table per corner, for the processes tt, ss and ff at -40, 27 and 125 C (`tt_m40` to `ff_125`). Each comes from one ngspice deck, so the models load once per corner, and the nine decks run in parallel with one thread each. A deck holds one `sg13_hv_nmos` and one `sg13_hv_pmos` of 10 um for each length (0.45 or 0.4, 0.6, 0.8, 1, 1.5, 2, 3, 5 and 10 um) and sweeps VGS from 0 to 3.6 V in 25 mV steps at VDS of 0.05, 0.1, 0.2, 0.5, 1.0, 1.65, 2.5, 3.0 and 3.6 V and VSB of 0, 0.5, 1.0 and 1.5 V. PMOS voltages are stored as magnitudes. The 0.1 V point is there for triode devices such as the reset switch, which the linear rule read 5 to 16 % low between 0.05 and 0.2 V.

| Column | Unit | Meaning |
|---|---|---|
| `device`, `l` | um | kit device and drawn length |
| `vds`, `vsb`, `vgs` | V | bias |
| `id_w` | A/um | channel current per width |
| `gm_id`, `gds_id` | 1/V | |
| `ft` | Hz | gm / (2 pi Cgg) |
| `vth` | V | PSP's operating-point threshold (see below) |
| `cgg_w` | F/um | total gate capacitance per width |

The total gate capacitance is the PSP instance's `cgg` plus its overlap terms `cgsol` and `cgdol`. Their sum matched an AC analysis of the gate within 1 %, while `cgg` alone reads about 20 % low. The current is the channel current, so the tables leave out junction leakage and gate-induced drain leakage. Recipes that need a leakage run a small ngspice operating point instead. `doc/reports/tables.md` has the run times.

### The vth column

`vth` is the `vth` output of the PSP model: the flat-band voltage plus the surface potential at threshold (the bulk potential plus two thermal voltages, with the source-bulk bias) and its depletion-charge term, less the DIBL shift. It leaves out the moderate-inversion region that the usual extraction methods include, so it is not the threshold that a designer reads off a sweep. For the NMOS at `tt_27`, VDS 0.05 V and VSB 0, the maximum-gm method on the table's own sweep (the tangent at the largest gm meets zero current at VGS - ID/gm, less VDS/2) gives 0.690 V for 10/0.45 um and 0.683 V for 10/10 um, while `vth` reads 53 and 120 mV lower. For the PMOS the two lie within about 30 mV of each other either way. `tests/lookup_ngspice.test` holds both NMOS figures to 3 mV. The comparator recipe uses `vth` of the input pair only to bound the loads' VGS for headroom, where a lower value is the cautious side, and its 0.15 V margin keeps the pair's VSD above 4 UT (0.14 V at 125 C) even where VSG is below `vth`.

### Header and checks

A table names in its header the corner, the temperature, the kit, the builder, the grid, its row count and a checksum of its rows:

| Line | Example | Checked on loading against |
|---|---|---|
| `corner`, `temp` | `tt`, `27` | the file name |
| `kit` | `ihp-sg13g2 (CHANGELOG [Unreleased] - 2024-10-14, models crc32 2ed689c7)` | the kit under `PDK_ROOT` now |
| `builder` | `crc32 b0761164` | `tool/tables.tcl` and `tool/templates/tables.sp` now |
| `vgs` | `0 3.6 0.025` | every sweep, point by point |
| `device` | `sg13_hv_nmos l {0.45 ...} vds {...} vsb {...}` | the sweeps present, each once and none off the grid |
| `rows` | `93960` | the rows in the file |
| `crc32` | `be18ea1a` | a CRC-32 of the rows |

The kit's checksum covers `.spiceinit`, `psp103.osdi`, `cornerMOShv.lib` and every `sg13g2_moshv_*.lib` and `sg13g2_svaricaphv_*.lib` that the corner library includes, the parameter file too. `lofty-pulse kit` prints the label. A table that fails any check stops the lookup, and with it `lofty-pulse size`, with one line that names the file and what is wrong, for example `table build/tables/tt_27.tsv was built for nokit, the kit in use is ...` or `... has 144 VGS points, the grid 145`. A file cut short ends without a line end and is named as such. CRC-32 finds damage, not a forgery.

The tables' make rule depends on the builder, its deck template and `build/tables/kit.label`. Make writes the kit's label on every run and replaces the stamp only when the label changes, so a kit update rebuilds the tables and the matching table even when its files keep their old times (a kit unpacked from an archive does). `tests/tables.test` runs `make -n` against a copy of the kit with one byte of `sg13g2_moshv_parm.lib` changed and its time kept.

## Matching constants

`lofty-pulse matching` runs six ngspice decks per table corner with the kit's mismatch models, with the seeds 11 to 16 (`-decks` and `-seed` change them). Each deck holds 300 diode-connected pairs of 4/1 um devices of each kind at 1 uA, and every instance draws its own mismatch when the deck is parsed, so a single operating point gives all samples of a deck. The decks are pooled by their variances, because one deck of 300 pairs gives the constant only to about 6 %, and one deck of 2,000 pairs runs far longer than six of 300. The table gives the standard deviation of the gate-voltage difference of a pair and the Pelgrom constant A = sigma / sqrt(2) x sqrt(W L) of one device. In the run of `make tables` for this change (six decks, seeds 11 to 16) it was 4.71 to 4.74 mV um for the PMOS and 6.90 to 6.91 mV um for the NMOS over the nine corners, close to the 4.5 mV um that the plan's review assumed for the PMOS. The recipe also reads the kit's own mismatch constants for the current factor (mobility, width and length) from the model files under `$PDK_ROOT`.

## Lookups and solver

`lookup DEVICE CORNER L VDS VSB GM_ID` returns `id_w`, `gm_id`, `gds_id`, `ft`, `vgs`, `vth` and `cgg_w`, and `by_vgs` does the same at a given VGS. Both interpolate linearly in gm/ID (or VGS) along each sweep, linearly in VDS and VSB, and linearly in 1/L between the two nearest lengths. A point outside the swept range is an error that names the quantity, never an extrapolation. The gm/ID branch starts at the peak, which is searched only above the last point where gm/ID exceeds q/kT or the current is not positive, because deep-subthreshold rows carry leakage.

On the grid a lookup agrees with a direct operating point within 0.25 % (`tests/tables.test` holds two rows to 1e-4). Between grid points the linear rule misses in three places, each a listed miss in `tests/misses` and open in `signoff/pending`:

| Where | Quantity | Error (`tests/lookup_ngspice.test`) |
|---|---|---|
| between two lengths | fT | +2.5 to +8.3 %, because fT falls about as 1/L² |
| VDS between 0.5 and 1.0 V, near the onset of saturation | gds/ID | +3.9 to +15.4 % |
| between lengths and VSB points (one PMOS at `ss_125`) | gm/ID | -2.5 % |
| VDS between 0.05, 0.1 and 0.2 V (triode), VGS 0.6 to 1.0 V | ID/W | -1.0 to -4.4 % (-16 % before VDS 0.1 V was added) |

On the 0.1 V grid point itself the triode current agreed to better than 0.01 % in the same comparison. The table's rows and the errors at the other points did not change with the added VDS point.

`solve NAME SCRIPT LO HI ?-tolerance T?` finds a root by bisection and stops after 60 halvings or when the bracket is narrower than the tolerance. Bracket ends and every value of the equation must be finite numbers, and a bracket without a sign change is an error that names the equation. Bisection closes in on a step or a pole as readily as on a root, so before returning, the solver halves the last bracket on until its ends are neighbouring doubles. A continuous equation is then within rounding of zero, while a step keeps its jump and a pole grows. An answer where the equation still jumps by more than a millionth of the larger end value is refused with the equation, the answer and the jump. The answer itself is the one of the tolerance, so a steep but continuous equation (a 2 mV bend within 0.1 um of its root, say) still passes at a coarse tolerance.

## Recipes

A recipe is evaluated in a namespace that holds the specification dict (`spec`) and these commands:

| Command | Use |
|---|---|
| `lookup`, `by_vgs`, `solve` | as above |
| `table_corner CORNER ?TEMP?` | the table of a locked corner, such as `ss_125` for `ss_3v0_125c` |
| `worst VALUES max/min` | the worst entry of a list of names and values |
| `matching DEVICE TABLE` | the Pelgrom constant (mV um) that `lofty-pulse matching` measured for that table corner |
| `kit_mismatch DEVICE` | the kit's one-device mismatch constants of an hv device: `delvto` (V um), `factuo` (fraction um), `dw` and `dl` (um) |
| `device CELL NAME MODEL PARAMS` | sets a device's `w`, `l` and `ng` (um), under the sizes file's rule below |
| `predict ROW POINT VALUE UNIT {LOW HIGH}` | a prediction at one of signoff's points, with the band that measured over predicted must lie in (see Comparison) |
| `spice TAG DECK NAMES` | runs a small deck in `build/size/RECIPE/` and returns its printed figures |
| `regeneration C GM START FINAL` | the time a latch of time constant C/GM needs to grow START volts to FINAL |
| `unmet CHECK REASON` | declares a row or check that the recipe cannot meet |
| `note TEXT` | prints a line of the design |

An unmet check is printed and makes the run exit non-zero, unless `signoff/pending` (or the file that `-pending` names) lists it as `recipe:RECIPE:CHECK` with its reason. A listed check that is met fails the run too, so the list cannot go stale. `-config` names the signoff configuration whose own rows join the specification's (default `signoff/RECIPE.toml`). Rows that the recipe does not predict yet are printed as such. Every error ends the run with one line, and files are written under temporary names and renamed only when the run is complete, so a failed run replaces nothing.

## Sizes file and schematics

Every reader of a sizes file (the schematic writer, the regeneration check and the layout scripts) goes through `::lofty::sizes::load`. It refuses a device whose `w` or `l` is missing, zero, negative or not a bare number in um (`0.45u` is refused), and a transistor whose `ng` is missing or not a positive integer. The error is one line that names the sizes file, the cell, the device, the key and the value, and `lofty-pulse schematics` then writes nothing. The writer also refuses a size that the schematic carries but the sizes file leaves out, so an old value is never kept. Kit limits on W and L are left to DRC and to the tables' length range.

## Comparison

A band is the range that measured over predicted must lie in. It must hold 1, lie strictly between 0.5 and 2 and be narrower than a factor of two, so that a factor of two either way always fails. The lfc recipe uses 0.66 to 1.3 and 0.75 to 1.45. `predict` and `compare` both apply the rule, and `compare` reads signoff's `values.csv` with tcllib's `csv` package.

`lofty-pulse compare RECIPE` matches every prediction with signoff's measurement of the same row and point label in `build/signoff/RECIPE/spec/values.csv`, and writes a table of predicted, measured, their ratio, the band and a verdict. An offset row has two predictions at one label, mean minus and mean plus 3 sigma, matched in that order. Where a point was measured on both the schematic and the extracted netlist, the extracted figure counts. The command fails on a missing measurement, a ratio outside the band (which includes a swapped sign), an exceeded upper bound or a unit that differs.

## Unit tests

`tests/all.tcl` runs every `tests/*.test` in its own `tclsh`. A test that fails and stays in is listed in `tests/misses` as a Tcl list of the test name, a glob for the text that tcltest prints under "Result was" and the reason, for example `lookup_ngspice-12 {ft off by +*} {fT +7.8 % for the PMOS at ss_125}`. With `-regexp` after the name the pattern is a regular expression. A listed test that stops with an error (a crashed ngspice, say) or gives another result fails the run, and so does a listed test that passes, so that its line is taken off.
