# Path delay of afm_n20_x1_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 207.74 | 197.84 | +5.00% | pass | `build/library_l_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/9025f6b2497b01dacf74` |
| tt_0p70 | kit's shipped tables | fall | 213.22 | 202.72 | +5.18% | pass | `build/library_l_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/5988bb2ea720c78b9b0d` |
| tt_0p70 | our kit-cell libraries | rise | 189.62 | 197.85 | -4.16% | pass | `build/library_l_x1/timing/tt_0p70/own/run.tcl` | `build/runs/166ce2bd04fa47292e0c` |
| tt_0p70 | our kit-cell libraries | fall | 194.07 | 200.42 | -3.17% | pass | `build/library_l_x1/timing/tt_0p70/own/run.tcl` | `build/runs/166ce2bd04fa47292e0c` |
| tt_0p70 | our macro library | rise | 197.70 | 197.85 | -0.08% | pass | `build/library_l_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/166ce2bd04fa47292e0c` |
| tt_0p70 | our macro library | fall | 202.52 | 200.42 | +1.05% | pass | `build/library_l_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/166ce2bd04fa47292e0c` |
| ss_0p63 | kit's shipped tables | rise | 295.49 | 286.02 | +3.31% | pass | `build/library_l_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/f2cd87cb5df33f065a58` |
| ss_0p63 | kit's shipped tables | fall | 303.06 | 292.35 | +3.66% | pass | `build/library_l_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/25bfad4a58c5b828c2fc` |
| ss_0p63 | our kit-cell libraries | rise | 271.33 | 286.03 | -5.14% | pass | `build/library_l_x1/timing/ss_0p63/own/run.tcl` | `build/runs/b2a9a1af0b986fc310f1` |
| ss_0p63 | our kit-cell libraries | fall | 277.52 | 291.10 | -4.67% | pass | `build/library_l_x1/timing/ss_0p63/own/run.tcl` | `build/runs/b2a9a1af0b986fc310f1` |
| ss_0p63 | our macro library | rise | 285.82 | 286.03 | -0.07% | pass | `build/library_l_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/b2a9a1af0b986fc310f1` |
| ss_0p63 | our macro library | fall | 292.13 | 291.10 | +0.35% | pass | `build/library_l_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/b2a9a1af0b986fc310f1` |
| ff_0p77 | kit's shipped tables | rise | 157.03 | 147.70 | +6.31% | pass | `build/library_l_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/ff1c5bcbd97123900c20` |
| ff_0p77 | kit's shipped tables | fall | 161.38 | 151.85 | +6.28% | pass | `build/library_l_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/899ab7e6db54a92b2419` |
| ff_0p77 | our kit-cell libraries | rise | 143.30 | 147.71 | -2.98% | pass | `build/library_l_x1/timing/ff_0p77/own/run.tcl` | `build/runs/020726c249c8cca2eb8b` |
| ff_0p77 | our kit-cell libraries | fall | 146.83 | 150.04 | -2.14% | pass | `build/library_l_x1/timing/ff_0p77/own/run.tcl` | `build/runs/020726c249c8cca2eb8b` |
| ff_0p77 | our macro library | rise | 147.61 | 147.71 | -0.06% | pass | `build/library_l_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/020726c249c8cca2eb8b` |
| ff_0p77 | our macro library | fall | 151.72 | 150.04 | +1.12% | pass | `build/library_l_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/020726c249c8cca2eb8b` |
