# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_dvs.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p45 | our kit-cell libraries | rise | 617.36 | 654.77 | -5.71% | pass | `build/library_r_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our kit-cell libraries | fall | 617.18 | 645.85 | -4.44% | pass | `build/library_r_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our macro library | rise | 654.82 | 654.77 | +0.01% | pass | `build/library_r_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our macro library | fall | 654.22 | 645.85 | +1.30% | pass | `build/library_r_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p50 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p50 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p50 | our kit-cell libraries | rise | 439.88 | 461.45 | -4.68% | pass | `build/library_r_dvs/timing/tt_0p50/own/run.tcl` | `build/runs/fef826f2dd05953e3cff` |
| tt_0p50 | our kit-cell libraries | fall | 441.93 | 457.42 | -3.39% | pass | `build/library_r_dvs/timing/tt_0p50/own/run.tcl` | `build/runs/fef826f2dd05953e3cff` |
| tt_0p50 | our macro library | rise | 461.49 | 461.45 | +0.01% | pass | `build/library_r_dvs/timing/tt_0p50/macro/run.tcl` | `build/runs/fef826f2dd05953e3cff` |
| tt_0p50 | our macro library | fall | 463.10 | 457.42 | +1.24% | pass | `build/library_r_dvs/timing/tt_0p50/macro/run.tcl` | `build/runs/fef826f2dd05953e3cff` |
| tt_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p55 | our kit-cell libraries | rise | 342.38 | 355.99 | -3.82% | pass | `build/library_r_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/afcc6e6bda78df538a59` |
| tt_0p55 | our kit-cell libraries | fall | 345.24 | 354.27 | -2.55% | pass | `build/library_r_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/afcc6e6bda78df538a59` |
| tt_0p55 | our macro library | rise | 355.96 | 355.99 | -0.01% | pass | `build/library_r_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/afcc6e6bda78df538a59` |
| tt_0p55 | our macro library | fall | 358.40 | 354.27 | +1.17% | pass | `build/library_r_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/afcc6e6bda78df538a59` |
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 282.29 | 291.68 | -3.22% | pass | `build/library_r_dvs/timing/tt_0p60/own/run.tcl` | `build/runs/5c6f7072f6d2278fa794` |
| tt_0p60 | our kit-cell libraries | fall | 285.56 | 291.29 | -1.97% | pass | `build/library_r_dvs/timing/tt_0p60/own/run.tcl` | `build/runs/5c6f7072f6d2278fa794` |
| tt_0p60 | our macro library | rise | 291.58 | 291.68 | -0.03% | pass | `build/library_r_dvs/timing/tt_0p60/macro/run.tcl` | `build/runs/5c6f7072f6d2278fa794` |
| tt_0p60 | our macro library | fall | 294.43 | 291.29 | +1.08% | pass | `build/library_r_dvs/timing/tt_0p60/macro/run.tcl` | `build/runs/5c6f7072f6d2278fa794` |
| tt_0p65 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p65 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p65 | our kit-cell libraries | rise | 242.79 | 249.17 | -2.56% | pass | `build/library_r_dvs/timing/tt_0p65/own/run.tcl` | `build/runs/4420af1db9e660b3e7a4` |
| tt_0p65 | our kit-cell libraries | fall | 246.18 | 249.68 | -1.40% | pass | `build/library_r_dvs/timing/tt_0p65/own/run.tcl` | `build/runs/4420af1db9e660b3e7a4` |
| tt_0p65 | our macro library | rise | 249.05 | 249.17 | -0.05% | pass | `build/library_r_dvs/timing/tt_0p65/macro/run.tcl` | `build/runs/4420af1db9e660b3e7a4` |
| tt_0p65 | our macro library | fall | 252.14 | 249.68 | +0.99% | pass | `build/library_r_dvs/timing/tt_0p65/macro/run.tcl` | `build/runs/4420af1db9e660b3e7a4` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | req_in | rise | join_b=1 | 0.3017 | 0.3014 | +0.10% | pass | `build/runs/bc63226635a2817ce739` |
| tt_0p45 | req_in | fall | join_b=1 | 0.3272 | 0.3287 | -0.47% | pass | `build/runs/8b08718740b79d9b50ba` |
| tt_0p45 | join_b | rise | req_in=1 | 0.3022 | 0.3021 | +0.04% | pass | `build/runs/e9c186c99fbc84339a08` |
| tt_0p45 | join_b | fall | req_in=1 | 0.3089 | 0.3093 | -0.15% | pass | `build/runs/e6f1ea1ddf8375d83d92` |
| tt_0p50 | req_in | rise | join_b=1 | 0.3110 | 0.3107 | +0.10% | pass | `build/runs/0600e75220f1464df751` |
| tt_0p50 | req_in | fall | join_b=1 | 0.3427 | 0.3443 | -0.47% | pass | `build/runs/e7c2c44034e05d3f8f2c` |
| tt_0p50 | join_b | rise | req_in=1 | 0.3109 | 0.3109 | -0.01% | pass | `build/runs/7fb8275201cf8604ee08` |
| tt_0p50 | join_b | fall | req_in=1 | 0.3228 | 0.3235 | -0.22% | pass | `build/runs/8d7b28d71f1cce121a1a` |
| tt_0p55 | req_in | rise | join_b=1 | 0.3191 | 0.3190 | +0.04% | pass | `build/runs/0be7ddb54b57ca9f8ac2` |
| tt_0p55 | req_in | fall | join_b=1 | 0.3567 | 0.3582 | -0.42% | pass | `build/runs/829aea4970b0e3f98f72` |
| tt_0p55 | join_b | rise | req_in=1 | 0.3181 | 0.3185 | -0.11% | pass | `build/runs/405022e1f9e88b32adba` |
| tt_0p55 | join_b | fall | req_in=1 | 0.3352 | 0.3358 | -0.18% | pass | `build/runs/c490bf1da69da883c2f0` |
| tt_0p60 | req_in | rise | join_b=1 | 0.3266 | 0.3267 | -0.05% | pass | `build/runs/1fba6de62f76fd833226` |
| tt_0p60 | req_in | fall | join_b=1 | 0.3692 | 0.3706 | -0.38% | pass | `build/runs/a85c18f41924d44168a7` |
| tt_0p60 | join_b | rise | req_in=1 | 0.3245 | 0.3251 | -0.19% | pass | `build/runs/c85ae3569a04315b8693` |
| tt_0p60 | join_b | fall | req_in=1 | 0.3460 | 0.3464 | -0.12% | pass | `build/runs/34ddb39a3958d1d19c16` |
| tt_0p65 | req_in | rise | join_b=1 | 0.3340 | 0.3346 | -0.16% | pass | `build/runs/4828f783faddfd2223b9` |
| tt_0p65 | req_in | fall | join_b=1 | 0.3800 | 0.3811 | -0.28% | pass | `build/runs/87e8bfa8ab5ac4567dda` |
| tt_0p65 | join_b | rise | req_in=1 | 0.3302 | 0.3310 | -0.26% | pass | `build/runs/de8b9f8ddc61b6a273ed` |
| tt_0p65 | join_b | fall | req_in=1 | 0.3551 | 0.3550 | +0.02% | pass | `build/runs/08e49f8cf09169a0e668` |

Checks not run:

- tt_0p45: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.45 V.
- tt_0p50: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.50 V.
- tt_0p55: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.55 V.
- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
- tt_0p65: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.65 V.
