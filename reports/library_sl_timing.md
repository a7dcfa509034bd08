# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 149.86 | 141.47 | +5.93% | pass | `build/library_sl/timing/tt_0p70/shipped/run.tcl` | `build/runs/7274ec25d8a313bc3df0` |
| tt_0p70 | kit's shipped tables | fall | 154.85 | 146.24 | +5.89% | pass | `build/library_sl/timing/tt_0p70/shipped/run.tcl` | `build/runs/72a30577a56cbb629060` |
| tt_0p70 | our kit-cell libraries | rise | 142.69 | 141.47 | +0.86% | pass | `build/library_sl/timing/tt_0p70/own/run.tcl` | `build/runs/26c6a0cdf59902a88494` |
| tt_0p70 | our kit-cell libraries | fall | 147.11 | 146.10 | +0.69% | pass | `build/library_sl/timing/tt_0p70/own/run.tcl` | `build/runs/26c6a0cdf59902a88494` |
| tt_0p70 | our macro library | rise | 141.42 | 141.47 | -0.04% | pass | `build/library_sl/timing/tt_0p70/macro/run.tcl` | `build/runs/26c6a0cdf59902a88494` |
| tt_0p70 | our macro library | fall | 146.17 | 146.10 | +0.05% | pass | `build/library_sl/timing/tt_0p70/macro/run.tcl` | `build/runs/26c6a0cdf59902a88494` |
| ss_0p63 | kit's shipped tables | rise | 203.71 | 195.40 | +4.25% | pass | `build/library_sl/timing/ss_0p63/shipped/run.tcl` | `build/runs/42dc8e482bfab73fea7a` |
| ss_0p63 | kit's shipped tables | fall | 210.54 | 201.63 | +4.42% | pass | `build/library_sl/timing/ss_0p63/shipped/run.tcl` | `build/runs/6bc12a865cbf39aeda51` |
| ss_0p63 | our kit-cell libraries | rise | 196.61 | 195.40 | +0.62% | pass | `build/library_sl/timing/ss_0p63/own/run.tcl` | `build/runs/c90e52ed3ac6734c7f35` |
| ss_0p63 | our kit-cell libraries | fall | 202.54 | 201.63 | +0.45% | pass | `build/library_sl/timing/ss_0p63/own/run.tcl` | `build/runs/c90e52ed3ac6734c7f35` |
| ss_0p63 | our macro library | rise | 195.34 | 195.40 | -0.03% | pass | `build/library_sl/timing/ss_0p63/macro/run.tcl` | `build/runs/c90e52ed3ac6734c7f35` |
| ss_0p63 | our macro library | fall | 201.51 | 201.63 | -0.06% | pass | `build/library_sl/timing/ss_0p63/macro/run.tcl` | `build/runs/c90e52ed3ac6734c7f35` |
| ff_0p77 | kit's shipped tables | rise | 118.35 | 110.86 | +6.76% | pass | `build/library_sl/timing/ff_0p77/shipped/run.tcl` | `build/runs/c0f30d2aa4f4b90362a6` |
| ff_0p77 | kit's shipped tables | fall | 122.45 | 114.90 | +6.57% | pass | `build/library_sl/timing/ff_0p77/shipped/run.tcl` | `build/runs/22bd0dbd015f63f99520` |
| ff_0p77 | our kit-cell libraries | rise | 112.08 | 110.86 | +1.10% | pass | `build/library_sl/timing/ff_0p77/own/run.tcl` | `build/runs/7b221d8369ee6e16a0c4` |
| ff_0p77 | our kit-cell libraries | fall | 115.76 | 114.71 | +0.91% | pass | `build/library_sl/timing/ff_0p77/own/run.tcl` | `build/runs/7b221d8369ee6e16a0c4` |
| ff_0p77 | our macro library | rise | 110.82 | 110.86 | -0.04% | pass | `build/library_sl/timing/ff_0p77/macro/run.tcl` | `build/runs/7b221d8369ee6e16a0c4` |
| ff_0p77 | our macro library | fall | 114.85 | 114.71 | +0.11% | pass | `build/library_sl/timing/ff_0p77/macro/run.tcl` | `build/runs/7b221d8369ee6e16a0c4` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.4209 | 0.4308 | -2.30% | pass | `build/runs/8b189a36d42ba0a90a04` |
| tt_0p70 | req_in | fall | join_b=1 | 0.4263 | 0.4264 | -0.01% | pass | `build/runs/5336917149b8d151911e` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3655 | 0.3678 | -0.62% | pass | `build/runs/6ddffa28faa76f74fa30` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3991 | 0.3975 | +0.41% | pass | `build/runs/cb2da863a4081624c146` |
| ss_0p63 | req_in | rise | join_b=1 | 0.3905 | 0.3972 | -1.68% | pass | `build/runs/31fdd8cb355e467bca4f` |
| ss_0p63 | req_in | fall | join_b=1 | 0.3898 | 0.3901 | -0.08% | pass | `build/runs/833b0f48623204667ec3` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3384 | 0.3398 | -0.40% | pass | `build/runs/b38c2eb74f598fdf2cc9` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3658 | 0.3660 | -0.04% | pass | `build/runs/83399721e51f82108df8` |
| ff_0p77 | req_in | rise | join_b=1 | 0.4760 | 0.4890 | -2.65% | pass | `build/runs/fc42353d838de8ed94a4` |
| ff_0p77 | req_in | fall | join_b=1 | 0.4851 | 0.4854 | -0.05% | pass | `build/runs/8cac92bd7c1426782105` |
| ff_0p77 | join_b | rise | req_in=1 | 0.4085 | 0.4124 | -0.94% | pass | `build/runs/863cb944644aa2df1603` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4539 | 0.4517 | +0.51% | pass | `build/runs/8a60f3a4e77c7fd17d17` |
