# Path delay and pin capacitance of afm_n20_x1_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 263.87 | 253.04 | +4.28% | pass | `build/library_r_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/f15aeaaa77a89756b55b` |
| tt_0p70 | kit's shipped tables | fall | 269.18 | 256.68 | +4.87% | pass | `build/library_r_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/f300db980cfc0f5f7b44` |
| tt_0p70 | our kit-cell libraries | rise | 243.91 | 253.05 | -3.61% | pass | `build/library_r_x1/timing/tt_0p70/own/run.tcl` | `build/runs/392ed4dc963d760af439` |
| tt_0p70 | our kit-cell libraries | fall | 247.61 | 251.89 | -1.70% | pass | `build/library_r_x1/timing/tt_0p70/own/run.tcl` | `build/runs/392ed4dc963d760af439` |
| tt_0p70 | our macro library | rise | 252.83 | 253.05 | -0.09% | pass | `build/library_r_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/392ed4dc963d760af439` |
| tt_0p70 | our macro library | fall | 256.46 | 251.89 | +1.81% | pass | `build/library_r_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/392ed4dc963d760af439` |
| ss_0p63 | kit's shipped tables | rise | 394.69 | 386.72 | +2.06% | pass | `build/library_r_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/54fba66518c41f41e7bf` |
| ss_0p63 | kit's shipped tables | fall | 401.81 | 391.27 | +2.69% | pass | `build/library_r_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/5ea375731eb00df5b805` |
| ss_0p63 | our kit-cell libraries | rise | 370.66 | 386.72 | -4.15% | pass | `build/library_r_x1/timing/ss_0p63/own/run.tcl` | `build/runs/599675f96245f5a5ba15` |
| ss_0p63 | our kit-cell libraries | fall | 375.27 | 386.32 | -2.86% | pass | `build/library_r_x1/timing/ss_0p63/own/run.tcl` | `build/runs/599675f96245f5a5ba15` |
| ss_0p63 | our macro library | rise | 386.49 | 386.72 | -0.06% | pass | `build/library_r_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/599675f96245f5a5ba15` |
| ss_0p63 | our macro library | fall | 391.12 | 386.32 | +1.24% | pass | `build/library_r_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/599675f96245f5a5ba15` |
| ff_0p77 | kit's shipped tables | rise | 190.77 | 179.90 | +6.04% | pass | `build/library_r_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/b145164b0ee9ca8cd0f7` |
| ff_0p77 | kit's shipped tables | fall | 194.74 | 183.12 | +6.35% | pass | `build/library_r_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/16e6591b1ec6a6d86de8` |
| ff_0p77 | our kit-cell libraries | rise | 175.92 | 179.91 | -2.22% | pass | `build/library_r_x1/timing/ff_0p77/own/run.tcl` | `build/runs/cc991c47f5e8cd7ab102` |
| ff_0p77 | our kit-cell libraries | fall | 178.81 | 179.99 | -0.66% | pass | `build/library_r_x1/timing/ff_0p77/own/run.tcl` | `build/runs/cc991c47f5e8cd7ab102` |
| ff_0p77 | our macro library | rise | 179.76 | 179.91 | -0.08% | pass | `build/library_r_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/cc991c47f5e8cd7ab102` |
| ff_0p77 | our macro library | fall | 182.92 | 179.99 | +1.63% | pass | `build/library_r_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/cc991c47f5e8cd7ab102` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.6165 | 0.6109 | +0.93% | pass | `build/runs/a856403722f2a766c745` |
| tt_0p70 | req_in | fall | join_b=1 | 0.7382 | 0.7361 | +0.29% | pass | `build/runs/7a421fdffe53b988bffb` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3367 | -0.35% | pass | `build/runs/6a432ee796357ec39407` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3625 | +0.15% | pass | `build/runs/a8d85c934e0ab58212db` |
| ss_0p63 | req_in | rise | join_b=1 | 0.5796 | 0.5728 | +1.18% | pass | `build/runs/17a10704a5a859ccd92d` |
| ss_0p63 | req_in | fall | join_b=1 | 0.6699 | 0.6686 | +0.20% | pass | `build/runs/6e6f94e60b2ffdf3499a` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3138 | -0.19% | pass | `build/runs/dc30eafc2d4a119a1047` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3330 | -0.15% | pass | `build/runs/4ba52ca4deb110c0b149` |
| ff_0p77 | req_in | rise | join_b=1 | 0.6876 | 0.6819 | +0.84% | pass | `build/runs/7f98eda076cbff6eb697` |
| ff_0p77 | req_in | fall | join_b=1 | 0.8424 | 0.8388 | +0.43% | pass | `build/runs/bd01824e4d584d33bb6e` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3767 | 0.3783 | -0.44% | pass | `build/runs/d111d583437aa87bc294` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4179 | 0.4182 | -0.06% | pass | `build/runs/fc75f7cb73fdaf062d55` |
