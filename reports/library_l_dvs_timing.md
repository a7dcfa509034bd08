# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_dvs.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p45 | our kit-cell libraries | rise | 349.38 | 363.74 | -3.95% | pass | `build/library_l_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/26bbeabb1c3ebe117f8f` |
| tt_0p45 | our kit-cell libraries | fall | 355.19 | 366.89 | -3.19% | pass | `build/library_l_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/26bbeabb1c3ebe117f8f` |
| tt_0p45 | our macro library | rise | 363.69 | 363.74 | -0.01% | pass | `build/library_l_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/26bbeabb1c3ebe117f8f` |
| tt_0p45 | our macro library | fall | 369.06 | 366.89 | +0.59% | pass | `build/library_l_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/26bbeabb1c3ebe117f8f` |
| tt_0p50 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p50 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p50 | our kit-cell libraries | rise | 279.80 | 289.47 | -3.34% | pass | `build/library_l_dvs/timing/tt_0p50/own/run.tcl` | `build/runs/378ea8f53ab6aebd36f3` |
| tt_0p50 | our kit-cell libraries | fall | 285.16 | 292.70 | -2.58% | pass | `build/library_l_dvs/timing/tt_0p50/own/run.tcl` | `build/runs/378ea8f53ab6aebd36f3` |
| tt_0p50 | our macro library | rise | 289.36 | 289.47 | -0.04% | pass | `build/library_l_dvs/timing/tt_0p50/macro/run.tcl` | `build/runs/378ea8f53ab6aebd36f3` |
| tt_0p50 | our macro library | fall | 294.32 | 292.70 | +0.55% | pass | `build/library_l_dvs/timing/tt_0p50/macro/run.tcl` | `build/runs/378ea8f53ab6aebd36f3` |
| tt_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p55 | our kit-cell libraries | rise | 236.14 | 242.49 | -2.62% | pass | `build/library_l_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/486c223a2a153b9d0ef8` |
| tt_0p55 | our kit-cell libraries | fall | 241.06 | 245.78 | -1.92% | pass | `build/library_l_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/486c223a2a153b9d0ef8` |
| tt_0p55 | our macro library | rise | 242.36 | 242.49 | -0.05% | pass | `build/library_l_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/486c223a2a153b9d0ef8` |
| tt_0p55 | our macro library | fall | 247.04 | 245.78 | +0.51% | pass | `build/library_l_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/486c223a2a153b9d0ef8` |
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 206.88 | 210.57 | -1.76% | pass | `build/library_l_dvs/timing/tt_0p60/own/run.tcl` | `build/runs/01082b47e902335dd688` |
| tt_0p60 | our kit-cell libraries | fall | 211.42 | 213.91 | -1.16% | pass | `build/library_l_dvs/timing/tt_0p60/own/run.tcl` | `build/runs/01082b47e902335dd688` |
| tt_0p60 | our macro library | rise | 210.45 | 210.57 | -0.06% | pass | `build/library_l_dvs/timing/tt_0p60/macro/run.tcl` | `build/runs/01082b47e902335dd688` |
| tt_0p60 | our macro library | fall | 214.95 | 213.91 | +0.49% | pass | `build/library_l_dvs/timing/tt_0p60/macro/run.tcl` | `build/runs/01082b47e902335dd688` |
| tt_0p65 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p65 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p65 | our kit-cell libraries | rise | 185.76 | 187.78 | -1.07% | pass | `build/library_l_dvs/timing/tt_0p65/own/run.tcl` | `build/runs/e809b22c5f1b68daaaa2` |
| tt_0p65 | our kit-cell libraries | fall | 190.04 | 191.16 | -0.59% | pass | `build/library_l_dvs/timing/tt_0p65/own/run.tcl` | `build/runs/e809b22c5f1b68daaaa2` |
| tt_0p65 | our macro library | rise | 187.68 | 187.78 | -0.05% | pass | `build/library_l_dvs/timing/tt_0p65/macro/run.tcl` | `build/runs/e809b22c5f1b68daaaa2` |
| tt_0p65 | our macro library | fall | 192.06 | 191.16 | +0.47% | pass | `build/library_l_dvs/timing/tt_0p65/macro/run.tcl` | `build/runs/e809b22c5f1b68daaaa2` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | req_in | rise | join_b=1 | 0.3204 | 0.3201 | +0.09% | pass | `build/runs/ffed2574a56d7f40ce2e` |
| tt_0p45 | req_in | fall | join_b=1 | 0.3568 | 0.3583 | -0.43% | pass | `build/runs/24a082857ff4512ec1c6` |
| tt_0p45 | join_b | rise | req_in=1 | 0.3175 | 0.3178 | -0.10% | pass | `build/runs/26476af179e8c28cdd13` |
| tt_0p45 | join_b | fall | req_in=1 | 0.3348 | 0.3357 | -0.28% | pass | `build/runs/4c71223faf424baa26b4` |
| tt_0p50 | req_in | rise | join_b=1 | 0.3302 | 0.3301 | +0.02% | pass | `build/runs/eb5801f32c7882e9d390` |
| tt_0p50 | req_in | fall | join_b=1 | 0.3703 | 0.3717 | -0.38% | pass | `build/runs/dc56fc38affa80043f8e` |
| tt_0p50 | join_b | rise | req_in=1 | 0.3249 | 0.3255 | -0.19% | pass | `build/runs/446cb8df7225fd869e6f` |
| tt_0p50 | join_b | fall | req_in=1 | 0.3465 | 0.3471 | -0.17% | pass | `build/runs/d1ee1c9b8edccf0f8428` |
| tt_0p55 | req_in | rise | join_b=1 | 0.3403 | 0.3406 | -0.08% | pass | `build/runs/1143f7248058277d45df` |
| tt_0p55 | req_in | fall | join_b=1 | 0.3819 | 0.3829 | -0.27% | pass | `build/runs/675ea8a999c72896c6e4` |
| tt_0p55 | join_b | rise | req_in=1 | 0.3315 | 0.3324 | -0.25% | pass | `build/runs/1163c5fba6c091e23317` |
| tt_0p55 | join_b | fall | req_in=1 | 0.3565 | 0.3565 | +0.01% | pass | `build/runs/761628b99dd7c6167610` |
| tt_0p60 | req_in | rise | join_b=1 | 0.3512 | 0.3516 | -0.11% | pass | `build/runs/c84bfe005ba3a2690eaa` |
| tt_0p60 | req_in | fall | join_b=1 | 0.3919 | 0.3925 | -0.16% | pass | `build/runs/321ce5670bb52f646702` |
| tt_0p60 | join_b | rise | req_in=1 | 0.3378 | 0.3387 | -0.27% | pass | `build/runs/355570b1fd6f661d1c07` |
| tt_0p60 | join_b | fall | req_in=1 | 0.3652 | 0.3646 | +0.17% | pass | `build/runs/7864342fc4722f7a7217` |
| tt_0p65 | req_in | rise | join_b=1 | 0.3628 | 0.3638 | -0.28% | pass | `build/runs/f74c1b277bfd8a5c6643` |
| tt_0p65 | req_in | fall | join_b=1 | 0.4004 | 0.4008 | -0.10% | pass | `build/runs/818692198d9e0db6c332` |
| tt_0p65 | join_b | rise | req_in=1 | 0.3436 | 0.3446 | -0.29% | pass | `build/runs/93ae5c032df59ff25bb3` |
| tt_0p65 | join_b | fall | req_in=1 | 0.3728 | 0.3718 | +0.27% | pass | `build/runs/653352543d27fa0caea9` |

Checks not run:

- tt_0p45: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.45 V.
- tt_0p50: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.50 V.
- tt_0p55: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.55 V.
- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
- tt_0p65: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.65 V.
