# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_r

Written by `afmatch time tests/cases/srbdhf/request.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p50 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p50 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p50 | our kit-cell libraries | rise | 439.88 | 461.45 | -4.68% | pass | `build/bench/timing/tt_0p50/own/run.tcl` | `build/runs/fef826f2dd05953e3cff` |
| tt_0p50 | our kit-cell libraries | fall | 441.93 | 457.42 | -3.39% | pass | `build/bench/timing/tt_0p50/own/run.tcl` | `build/runs/fef826f2dd05953e3cff` |
| tt_0p50 | our macro library | rise | 461.49 | 461.45 | +0.01% | pass | `build/bench/timing/tt_0p50/macro/run.tcl` | `build/runs/fef826f2dd05953e3cff` |
| tt_0p50 | our macro library | fall | 463.10 | 457.42 | +1.24% | pass | `build/bench/timing/tt_0p50/macro/run.tcl` | `build/runs/fef826f2dd05953e3cff` |
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 282.29 | 291.68 | -3.22% | pass | `build/bench/timing/tt_0p60/own/run.tcl` | `build/runs/5c6f7072f6d2278fa794` |
| tt_0p60 | our kit-cell libraries | fall | 285.56 | 291.29 | -1.97% | pass | `build/bench/timing/tt_0p60/own/run.tcl` | `build/runs/5c6f7072f6d2278fa794` |
| tt_0p60 | our macro library | rise | 291.58 | 291.68 | -0.03% | pass | `build/bench/timing/tt_0p60/macro/run.tcl` | `build/runs/5c6f7072f6d2278fa794` |
| tt_0p60 | our macro library | fall | 294.43 | 291.29 | +1.08% | pass | `build/bench/timing/tt_0p60/macro/run.tcl` | `build/runs/5c6f7072f6d2278fa794` |
| tt_0p70 | kit's shipped tables | rise | 227.33 | 219.38 | +3.62% | pass | `build/bench/timing/tt_0p70/shipped/run.tcl` | `build/runs/6f71ac39346e1ef18e08` |
| tt_0p70 | kit's shipped tables | fall | 231.74 | 222.74 | +4.04% | pass | `build/bench/timing/tt_0p70/shipped/run.tcl` | `build/runs/3ba5f65d8a9a71c1e2f2` |
| tt_0p70 | our kit-cell libraries | rise | 215.45 | 219.38 | -1.79% | pass | `build/bench/timing/tt_0p70/own/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our kit-cell libraries | fall | 218.87 | 220.51 | -0.74% | pass | `build/bench/timing/tt_0p70/own/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our macro library | rise | 219.26 | 219.38 | -0.06% | pass | `build/bench/timing/tt_0p70/macro/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our macro library | fall | 222.53 | 220.51 | +0.92% | pass | `build/bench/timing/tt_0p70/macro/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p80 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p80 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p80 | our kit-cell libraries | rise | 179.78 | 181.13 | -0.75% | pass | `build/bench/timing/tt_0p80/own/run.tcl` | `build/runs/8492f5aa7b6066368d2a` |
| tt_0p80 | our kit-cell libraries | fall | 183.24 | 183.11 | +0.07% | pass | `build/bench/timing/tt_0p80/own/run.tcl` | `build/runs/8492f5aa7b6066368d2a` |
| tt_0p80 | our macro library | rise | 181.05 | 181.13 | -0.05% | pass | `build/bench/timing/tt_0p80/macro/run.tcl` | `build/runs/8492f5aa7b6066368d2a` |
| tt_0p80 | our macro library | fall | 184.63 | 183.11 | +0.83% | pass | `build/bench/timing/tt_0p80/macro/run.tcl` | `build/runs/8492f5aa7b6066368d2a` |
| ss_0p63 | kit's shipped tables | rise | 337.36 | 332.82 | +1.36% | pass | `build/bench/timing/ss_0p63/shipped/run.tcl` | `build/runs/00166e1730c0f80e224b` |
| ss_0p63 | kit's shipped tables | fall | 343.26 | 336.81 | +1.92% | pass | `build/bench/timing/ss_0p63/shipped/run.tcl` | `build/runs/e58f5eeffc5c22967498` |
| ss_0p63 | our kit-cell libraries | rise | 324.25 | 332.81 | -2.57% | pass | `build/bench/timing/ss_0p63/own/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our kit-cell libraries | fall | 328.56 | 334.87 | -1.88% | pass | `build/bench/timing/ss_0p63/own/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our macro library | rise | 332.71 | 332.81 | -0.03% | pass | `build/bench/timing/ss_0p63/macro/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our macro library | fall | 336.66 | 334.87 | +0.54% | pass | `build/bench/timing/ss_0p63/macro/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin the same delay, with the stage's input at the chain's own slew. The pin is on the macro's front segment for `req_in` and on its back segment for a join pin, or on the whole subcircuit for a line of fewer than 8 stages, and `req_out` carries the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p50 | req_in | rise | none (front segment) | 0.3110 | 0.3107 | +0.10% | pass | `build/runs/faac6ae7fd76382f81a7` |
| tt_0p50 | req_in | fall | none (front segment) | 0.3427 | 0.3443 | -0.47% | pass | `build/runs/3183a30e83ac03469514` |
| tt_0p50 | join_b | rise | req_in=1 | 0.3109 | 0.3109 | -0.01% | pass | `build/runs/8c32b9c56e3c39d2bab9` |
| tt_0p50 | join_b | fall | req_in=1 | 0.3228 | 0.3235 | -0.21% | pass | `build/runs/086ea045ff0b131c7d4c` |
| tt_0p60 | req_in | rise | none (front segment) | 0.3266 | 0.3267 | -0.05% | pass | `build/runs/bbe5a576c536a9ab5ac9` |
| tt_0p60 | req_in | fall | none (front segment) | 0.3692 | 0.3706 | -0.39% | pass | `build/runs/e710a53a9e537733218c` |
| tt_0p60 | join_b | rise | req_in=1 | 0.3245 | 0.3251 | -0.19% | pass | `build/runs/ee63782eea007b9f8d1e` |
| tt_0p60 | join_b | fall | req_in=1 | 0.3460 | 0.3464 | -0.11% | pass | `build/runs/146ce4c4b670ca993d30` |
| tt_0p70 | req_in | rise | none (front segment) | 0.3420 | 0.3429 | -0.28% | pass | `build/runs/72a33766735d7da98a17` |
| tt_0p70 | req_in | fall | none (front segment) | 0.3894 | 0.3901 | -0.19% | pass | `build/runs/786606795ac09771835b` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3366 | -0.32% | pass | `build/runs/daaec51b7d9d3fe1a981` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3624 | +0.19% | pass | `build/runs/1633f61eb1a923bbfc82` |
| tt_0p80 | req_in | rise | none (front segment) | 0.3599 | 0.3613 | -0.39% | pass | `build/runs/8d539aa2b9bf34542ab8` |
| tt_0p80 | req_in | fall | none (front segment) | 0.4045 | 0.4049 | -0.09% | pass | `build/runs/3a210e8e8ee3b207b034` |
| tt_0p80 | join_b | rise | req_in=1 | 0.3453 | 0.3468 | -0.42% | pass | `build/runs/b52bfff95cfdea742b01` |
| tt_0p80 | join_b | fall | req_in=1 | 0.3760 | 0.3748 | +0.33% | pass | `build/runs/5494ce08fb216007aa3c` |
| ss_0p63 | req_in | rise | none (front segment) | 0.3194 | 0.3191 | +0.08% | pass | `build/runs/f06a2c081f4a1f321e86` |
| ss_0p63 | req_in | fall | none (front segment) | 0.3552 | 0.3561 | -0.24% | pass | `build/runs/8e73f7553bb9bede9a71` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3138 | -0.16% | pass | `build/runs/9d0aeebde165c1c1151b` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3328 | -0.11% | pass | `build/runs/524dd8ce6c238a78ad93` |

Checks not run:

- tt_0p50: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.50 V.
- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
- tt_0p80: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.80 V.
