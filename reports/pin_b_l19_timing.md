# Path delay and pin capacitance of afm_n19_xp5_b_nor2xp33_l

Written by `afmatch time tests/cases/pin_b/l19_nor2.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 204.39 | 209.90 | -2.62% | pass | `build/pin_b_l19/timing/tt_0p60/own/run.tcl` | `build/runs/bed2ebf0505e1aa8561a` |
| tt_0p60 | our kit-cell libraries | fall | 199.99 | 205.68 | -2.77% | pass | `build/pin_b_l19/timing/tt_0p60/own/run.tcl` | `build/runs/bed2ebf0505e1aa8561a` |
| tt_0p60 | our macro library | rise | 209.60 | 209.90 | -0.14% | pass | `build/pin_b_l19/timing/tt_0p60/macro/run.tcl` | `build/runs/bed2ebf0505e1aa8561a` |
| tt_0p60 | our macro library | fall | 205.41 | 205.68 | -0.13% | pass | `build/pin_b_l19/timing/tt_0p60/macro/run.tcl` | `build/runs/bed2ebf0505e1aa8561a` |
| ff_0p77 | kit's shipped tables | rise | 140.56 | 124.56 | +12.85% | MISS | `build/pin_b_l19/timing/ff_0p77/shipped/run.tcl` | `build/runs/30f1640222c07deb9ffa` |
| ff_0p77 | kit's shipped tables | fall | 141.86 | 126.02 | +12.57% | MISS | `build/pin_b_l19/timing/ff_0p77/shipped/run.tcl` | `build/runs/a5987182af8deda7adba` |
| ff_0p77 | our kit-cell libraries | rise | 123.88 | 124.56 | -0.55% | pass | `build/pin_b_l19/timing/ff_0p77/own/run.tcl` | `build/runs/e98309a4711ae9c06e14` |
| ff_0p77 | our kit-cell libraries | fall | 125.31 | 126.02 | -0.57% | pass | `build/pin_b_l19/timing/ff_0p77/own/run.tcl` | `build/runs/e98309a4711ae9c06e14` |
| ff_0p77 | our macro library | rise | 124.45 | 124.56 | -0.09% | pass | `build/pin_b_l19/timing/ff_0p77/macro/run.tcl` | `build/runs/e98309a4711ae9c06e14` |
| ff_0p77 | our macro library | fall | 125.92 | 126.02 | -0.08% | pass | `build/pin_b_l19/timing/ff_0p77/macro/run.tcl` | `build/runs/e98309a4711ae9c06e14` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p60 | req_in | rise | join_b=0 | 0.3358 | 0.3352 | +0.20% | pass | `build/runs/1cdd227f3440b8f5ae10` |
| tt_0p60 | req_in | fall | join_b=0 | 0.3613 | 0.3588 | +0.70% | pass | `build/runs/90def7c0cd9f12610953` |
| tt_0p60 | join_b | rise | req_in=1 | 0.2595 | 0.2603 | -0.32% | pass | `build/runs/e12c4ee34be535f6811f` |
| tt_0p60 | join_b | fall | req_in=1 | 0.2318 | 0.2321 | -0.11% | pass | `build/runs/bd23947165925725e97e` |
| ff_0p77 | req_in | rise | join_b=0 | 0.3905 | 0.3921 | -0.42% | pass | `build/runs/088733b32f9418f2bac9` |
| ff_0p77 | req_in | fall | join_b=0 | 0.4297 | 0.4227 | +1.66% | pass | `build/runs/7577639e069e604ee2bf` |
| ff_0p77 | join_b | rise | req_in=1 | 0.2977 | 0.3016 | -1.29% | pass | `build/runs/75cea90f24ff9964dfe3` |
| ff_0p77 | join_b | fall | req_in=1 | 0.2593 | 0.2590 | +0.12% | pass | `build/runs/8e5c61db3edd584e67f0` |

Checks not run:

- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
