# lofty-pulse

lofty-pulse sizes 3.3 V analog circuits on IHP SG13G2 from design equations written in Tcl. Its first proof is a clocked light-to-frequency converter of the kind that sits under each detection well of a colorimetric point-of-care chip. The photodiode discharges an integrating node from `VRESET` (2.0 V), a comparator clocked at both phases of a 1 MHz clock finds the node below `VTHRESH` (1.0 V), and a reset switch restores the node for one phase. Each reset toggles a divide-by-two flip-flop, so the output frequency is

    f = I / (2 dQ),   dQ = C_node (VRESET - VTHRESH)

With 5 pF on the node (a 3 pF photodiode model and a 2 pF `cap_cmim`) the nominal gain is 100 Hz/nA. The second proof is the beta-multiplier reference on `rppd` that biases the comparator.

## Status

| Cell | Schematic | Layout | Sign-off |
|---|---|---|---|
| `lfc_integrator` | `xschem/lfc_integrator.sch` | `layout/lfc_integrator.tcl` | DRC, LVS and extraction |
| `lfc_comparator` | `xschem/lfc_comparator.sch` | `layout/lfc_comparator.tcl` | DRC, LVS and extraction; offset rows met after extraction at 0.5, 1 and 2.5 uA |
| `lfc_clockgen` | `xschem/lfc_clockgen.sch` | `layout/lfc_clockgen.tcl` | DRC, LVS and extraction; gap row met after extraction |
| `lfc_control` | `xschem/lfc_control.sch` | `layout/lfc_control.tcl` | DRC, LVS and extraction |
| `lfc_converter` | `xschem/lfc_converter.sch` | not yet | reset count on the schematics; other rows pending |
| `lfc_bias` | not yet | not yet | pending |

Every specification row that is not met yet, and every part of the plan that is not built yet, is listed with its reason in `signoff/pending`. Device sizes are written by `lofty-pulse size lfc` from `recipes/lfc.tcl` into `design/lfc.sizes.tcl`, and the build checks that the committed sizes, predictions and schematics equal a fresh run. The tool is described in `doc/tool.md`, and the cells in `doc/design.md`. `make study-cost` measures the CPU per clock period of the comparator and of the converter on its extracted cells (`doc/reports/simulation-cost.md`), `make study-gap` the clock generator's gaps at every corner of both configurations, `make study-latch` the comparator's regeneration time constant, `make study-supply` its supply current at every corner, and `make study-converter` runs the reset-count bench on the converter over its extracted cells at the same corners (`doc/design.md`, "On the extracted cells").

## Tools

The build needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout (with its Python module, found through `$PYTHON_EXE` or `python3`), netgen, Tcl 8.6 with tcllib, and `signoff`, the sign-off command installed on the design machines. `signoff run` ends with its verdict line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

    make        # netlists, layouts, own checks and sign-off
    make test   # unit tests, then everything that make does

Everything is written under `build/`. The sign-off reports land in `build/signoff/lfc/` and `build/signoff/bias/`.
