# Path delay and pin capacitance of afm_n20_xp67_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_xp67.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 293.86 | 280.30 | +4.84% | pass | `build/library_r_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/804b94163651c2f582fe` |
| tt_0p70 | kit's shipped tables | fall | 299.04 | 283.70 | +5.41% | pass | `build/library_r_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/4920be4f07fb08dbfede` |
| tt_0p70 | our kit-cell libraries | rise | 268.24 | 280.32 | -4.31% | pass | `build/library_r_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/d62b5869114641cab965` |
| tt_0p70 | our kit-cell libraries | fall | 271.94 | 278.49 | -2.35% | pass | `build/library_r_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/d62b5869114641cab965` |
| tt_0p70 | our macro library | rise | 280.12 | 280.32 | -0.07% | pass | `build/library_r_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/d62b5869114641cab965` |
| tt_0p70 | our macro library | fall | 283.53 | 278.49 | +1.81% | pass | `build/library_r_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/d62b5869114641cab965` |
| ss_0p63 | kit's shipped tables | rise | 443.29 | 432.05 | +2.60% | pass | `build/library_r_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/143cad4fd9aab371cde5` |
| ss_0p63 | kit's shipped tables | fall | 450.17 | 436.22 | +3.20% | pass | `build/library_r_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/bb4ed89bebe09f9cf547` |
| ss_0p63 | our kit-cell libraries | rise | 411.51 | 432.05 | -4.75% | pass | `build/library_r_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/28f696a4714df604fb8b` |
| ss_0p63 | our kit-cell libraries | fall | 415.96 | 430.81 | -3.45% | pass | `build/library_r_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/28f696a4714df604fb8b` |
| ss_0p63 | our macro library | rise | 431.85 | 432.05 | -0.05% | pass | `build/library_r_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/28f696a4714df604fb8b` |
| ss_0p63 | our macro library | fall | 436.11 | 430.81 | +1.23% | pass | `build/library_r_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/28f696a4714df604fb8b` |
| ff_0p77 | kit's shipped tables | rise | 210.68 | 197.28 | +6.79% | pass | `build/library_r_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/17563d641e2b6fcdc137` |
| ff_0p77 | kit's shipped tables | fall | 214.70 | 200.42 | +7.13% | pass | `build/library_r_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/03b636e7781f5b951569` |
| ff_0p77 | our kit-cell libraries | rise | 192.02 | 197.28 | -2.67% | pass | `build/library_r_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/40cfe13c9808c71e857c` |
| ff_0p77 | our kit-cell libraries | fall | 195.15 | 197.02 | -0.95% | pass | `build/library_r_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/40cfe13c9808c71e857c` |
| ff_0p77 | our macro library | rise | 197.13 | 197.28 | -0.08% | pass | `build/library_r_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/40cfe13c9808c71e857c` |
| ff_0p77 | our macro library | fall | 200.21 | 197.02 | +1.62% | pass | `build/library_r_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/40cfe13c9808c71e857c` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.4681 | 0.4664 | +0.35% | pass | `build/runs/2f9106c00198032181d2` |
| tt_0p70 | req_in | fall | join_b=1 | 0.5489 | 0.5495 | -0.10% | pass | `build/runs/00b114831c37b4947aab` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3366 | -0.33% | pass | `build/runs/6637615c114e42cd1bc2` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3624 | +0.19% | pass | `build/runs/b44c47408eb5928c7013` |
| ss_0p63 | req_in | rise | join_b=1 | 0.4437 | 0.4407 | +0.66% | pass | `build/runs/f14302b12946e618915f` |
| ss_0p63 | req_in | fall | join_b=1 | 0.5040 | 0.5046 | -0.12% | pass | `build/runs/f160711b28617e58f653` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3138 | -0.17% | pass | `build/runs/f41d3c787f0d04dd0307` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3328 | -0.11% | pass | `build/runs/62efda6c22886ac2f90d` |
| ff_0p77 | req_in | rise | join_b=1 | 0.5137 | 0.5122 | +0.28% | pass | `build/runs/b900cc96e7ec6f5bd8ba` |
| ff_0p77 | req_in | fall | join_b=1 | 0.6187 | 0.6179 | +0.13% | pass | `build/runs/cef661897ffed69f6786` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3767 | 0.3782 | -0.42% | pass | `build/runs/65b83088ef915ceb9cc4` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4179 | 0.4181 | -0.04% | pass | `build/runs/fce9ba23212999a25fbb` |
