# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_r

Written by `afmatch time requests/library/library_r.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 227.33 | 219.38 | +3.62% | pass | `build/library_r/timing/tt_0p70/shipped/run.tcl` | `build/runs/1be84497c4093353d029` |
| tt_0p70 | kit's shipped tables | fall | 231.74 | 222.74 | +4.04% | pass | `build/library_r/timing/tt_0p70/shipped/run.tcl` | `build/runs/051ffc16c091e28ee663` |
| tt_0p70 | our kit-cell libraries | rise | 215.45 | 219.38 | -1.79% | pass | `build/library_r/timing/tt_0p70/own/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our kit-cell libraries | fall | 218.87 | 220.51 | -0.74% | pass | `build/library_r/timing/tt_0p70/own/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our macro library | rise | 219.26 | 219.38 | -0.06% | pass | `build/library_r/timing/tt_0p70/macro/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our macro library | fall | 222.53 | 220.51 | +0.92% | pass | `build/library_r/timing/tt_0p70/macro/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| ss_0p63 | kit's shipped tables | rise | 337.36 | 332.82 | +1.36% | pass | `build/library_r/timing/ss_0p63/shipped/run.tcl` | `build/runs/36a4e62c744a0b658bad` |
| ss_0p63 | kit's shipped tables | fall | 343.26 | 336.81 | +1.92% | pass | `build/library_r/timing/ss_0p63/shipped/run.tcl` | `build/runs/639de6becd0fb03f9505` |
| ss_0p63 | our kit-cell libraries | rise | 324.25 | 332.81 | -2.57% | pass | `build/library_r/timing/ss_0p63/own/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our kit-cell libraries | fall | 328.56 | 334.87 | -1.88% | pass | `build/library_r/timing/ss_0p63/own/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our macro library | rise | 332.71 | 332.81 | -0.03% | pass | `build/library_r/timing/ss_0p63/macro/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our macro library | fall | 336.66 | 334.87 | +0.54% | pass | `build/library_r/timing/ss_0p63/macro/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ff_0p77 | kit's shipped tables | rise | 166.14 | 156.94 | +5.87% | pass | `build/library_r/timing/ff_0p77/shipped/run.tcl` | `build/runs/11d1c354117f51deb1ce` |
| ff_0p77 | kit's shipped tables | fall | 169.46 | 159.82 | +6.03% | pass | `build/library_r/timing/ff_0p77/shipped/run.tcl` | `build/runs/1e194c3a2c3d68efe7d9` |
| ff_0p77 | our kit-cell libraries | rise | 155.66 | 156.93 | -0.81% | pass | `build/library_r/timing/ff_0p77/own/run.tcl` | `build/runs/8f527b15734e51bcf729` |
| ff_0p77 | our kit-cell libraries | fall | 158.31 | 158.32 | -0.01% | pass | `build/library_r/timing/ff_0p77/own/run.tcl` | `build/runs/8f527b15734e51bcf729` |
| ff_0p77 | our macro library | rise | 156.85 | 156.93 | -0.05% | pass | `build/library_r/timing/ff_0p77/macro/run.tcl` | `build/runs/8f527b15734e51bcf729` |
| ff_0p77 | our macro library | fall | 159.67 | 158.32 | +0.85% | pass | `build/library_r/timing/ff_0p77/macro/run.tcl` | `build/runs/8f527b15734e51bcf729` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.3420 | 0.3429 | -0.28% | pass | `build/runs/6b789aaaf219d694aa53` |
| tt_0p70 | req_in | fall | join_b=1 | 0.3894 | 0.3901 | -0.19% | pass | `build/runs/2eb756d77d74794307b2` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3366 | -0.32% | pass | `build/runs/f7c5b55af0f9b9967d24` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3624 | +0.19% | pass | `build/runs/1fc3e165a6b4d9f3f869` |
| ss_0p63 | req_in | rise | join_b=1 | 0.3194 | 0.3191 | +0.08% | pass | `build/runs/938a9e83c73e7923b84c` |
| ss_0p63 | req_in | fall | join_b=1 | 0.3552 | 0.3561 | -0.24% | pass | `build/runs/b6548f443ec44284f7a7` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3138 | -0.16% | pass | `build/runs/9dd11c33ef358c49db92` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3329 | -0.11% | pass | `build/runs/1bc89b3e422e98863911` |
| ff_0p77 | req_in | rise | join_b=1 | 0.3833 | 0.3845 | -0.32% | pass | `build/runs/6955bfc16952c42e34a6` |
| ff_0p77 | req_in | fall | join_b=1 | 0.4418 | 0.4422 | -0.09% | pass | `build/runs/5cea7eded8902b960d24` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3767 | 0.3782 | -0.41% | pass | `build/runs/c9fb927719a3c672a86e` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4179 | 0.4181 | -0.04% | pass | `build/runs/e08f751ced6aa1725c10` |
