# Path delay of afm_n20_x2_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_x2.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 203.00 | 193.10 | +5.13% | pass | `build/library_l_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/13077a131da3ab4d476b` |
| tt_0p70 | kit's shipped tables | fall | 208.53 | 198.11 | +5.26% | pass | `build/library_l_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/22a5728ebf202f892a95` |
| tt_0p70 | our kit-cell libraries | rise | 185.02 | 193.10 | -4.18% | pass | `build/library_l_x2/timing/tt_0p70/own/run.tcl` | `build/runs/e87b23f98766557d95c5` |
| tt_0p70 | our kit-cell libraries | fall | 189.43 | 196.05 | -3.38% | pass | `build/library_l_x2/timing/tt_0p70/own/run.tcl` | `build/runs/e87b23f98766557d95c5` |
| tt_0p70 | our macro library | rise | 192.93 | 193.10 | -0.09% | pass | `build/library_l_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/e87b23f98766557d95c5` |
| tt_0p70 | our macro library | fall | 197.88 | 196.05 | +0.94% | pass | `build/library_l_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/e87b23f98766557d95c5` |
| ss_0p63 | kit's shipped tables | rise | 288.01 | 277.95 | +3.62% | pass | `build/library_l_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/c29fdbd56cdc9161109b` |
| ss_0p63 | kit's shipped tables | fall | 295.87 | 284.60 | +3.96% | pass | `build/library_l_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/4f05a1f815888dedd6ec` |
| ss_0p63 | our kit-cell libraries | rise | 263.54 | 277.95 | -5.19% | pass | `build/library_l_x2/timing/ss_0p63/own/run.tcl` | `build/runs/8b4c080d5015da24659b` |
| ss_0p63 | our kit-cell libraries | fall | 269.84 | 283.55 | -4.84% | pass | `build/library_l_x2/timing/ss_0p63/own/run.tcl` | `build/runs/8b4c080d5015da24659b` |
| ss_0p63 | our macro library | rise | 277.70 | 277.95 | -0.09% | pass | `build/library_l_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/8b4c080d5015da24659b` |
| ss_0p63 | our macro library | fall | 284.33 | 283.55 | +0.27% | pass | `build/library_l_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/8b4c080d5015da24659b` |
| ff_0p77 | kit's shipped tables | rise | 154.49 | 144.91 | +6.61% | pass | `build/library_l_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/a3d16d7d0ba7ac5d7958` |
| ff_0p77 | kit's shipped tables | fall | 158.79 | 149.09 | +6.51% | pass | `build/library_l_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/ac214590e613244bd1dd` |
| ff_0p77 | our kit-cell libraries | rise | 140.40 | 144.91 | -3.12% | pass | `build/library_l_x2/timing/ff_0p77/own/run.tcl` | `build/runs/162ddb82a3568d8bc1bd` |
| ff_0p77 | our kit-cell libraries | fall | 143.83 | 147.45 | -2.46% | pass | `build/library_l_x2/timing/ff_0p77/own/run.tcl` | `build/runs/162ddb82a3568d8bc1bd` |
| ff_0p77 | our macro library | rise | 144.80 | 144.91 | -0.08% | pass | `build/library_l_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/162ddb82a3568d8bc1bd` |
| ff_0p77 | our macro library | fall | 148.95 | 147.45 | +1.01% | pass | `build/library_l_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/162ddb82a3568d8bc1bd` |
