# Path delay and pin capacitance of afm_n19_xp5_a_nand2xp5_l

Written by `afmatch time tests/cases/srbdhf/unlike_ci.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 172.57 | 164.77 | +4.73% | pass | `build/bench_l19/timing/tt_0p70/shipped/run.tcl` | `build/runs/a7b52e02cf6104acc38c` |
| tt_0p70 | kit's shipped tables | fall | 174.58 | 166.52 | +4.83% | pass | `build/bench_l19/timing/tt_0p70/shipped/run.tcl` | `build/runs/db08436540bad2958a36` |
| tt_0p70 | our kit-cell libraries | rise | 163.84 | 164.76 | -0.56% | pass | `build/bench_l19/timing/tt_0p70/own/run.tcl` | `build/runs/22b28ece4c9f483d65de` |
| tt_0p70 | our kit-cell libraries | fall | 165.52 | 165.56 | -0.03% | pass | `build/bench_l19/timing/tt_0p70/own/run.tcl` | `build/runs/22b28ece4c9f483d65de` |
| tt_0p70 | our macro library | rise | 164.68 | 164.76 | -0.05% | pass | `build/bench_l19/timing/tt_0p70/macro/run.tcl` | `build/runs/22b28ece4c9f483d65de` |
| tt_0p70 | our macro library | fall | 166.39 | 165.56 | +0.50% | pass | `build/bench_l19/timing/tt_0p70/macro/run.tcl` | `build/runs/22b28ece4c9f483d65de` |
| ff_0p77 | kit's shipped tables | rise | 131.13 | 123.61 | +6.08% | pass | `build/bench_l19/timing/ff_0p77/shipped/run.tcl` | `build/runs/c52ba4d8129189c45f8b` |
| ff_0p77 | kit's shipped tables | fall | 133.59 | 126.02 | +6.00% | pass | `build/bench_l19/timing/ff_0p77/shipped/run.tcl` | `build/runs/6ac08a20ccfb89e101e9` |
| ff_0p77 | our kit-cell libraries | rise | 123.54 | 123.61 | -0.05% | pass | `build/bench_l19/timing/ff_0p77/own/run.tcl` | `build/runs/45b993619982254110ff` |
| ff_0p77 | our kit-cell libraries | fall | 125.80 | 125.22 | +0.46% | pass | `build/bench_l19/timing/ff_0p77/own/run.tcl` | `build/runs/45b993619982254110ff` |
| ff_0p77 | our macro library | rise | 123.54 | 123.61 | -0.05% | pass | `build/bench_l19/timing/ff_0p77/macro/run.tcl` | `build/runs/45b993619982254110ff` |
| ff_0p77 | our macro library | fall | 125.94 | 125.22 | +0.57% | pass | `build/bench_l19/timing/ff_0p77/macro/run.tcl` | `build/runs/45b993619982254110ff` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.3750 | 0.3773 | -0.60% | pass | `build/runs/ca8c21e983a064e40494` |
| tt_0p70 | req_in | fall | join_b=1 | 0.4080 | 0.4082 | -0.05% | pass | `build/runs/d1f128529d8e0902815c` |
| tt_0p70 | join_b | rise | req_in=0 | 0.3491 | 0.3504 | -0.36% | pass | `build/runs/7cdc22dde66f18f4b225` |
| tt_0p70 | join_b | fall | req_in=0 | 0.3797 | 0.3784 | +0.34% | pass | `build/runs/eed8deb0e7377ce3ffba` |
| ff_0p77 | req_in | rise | join_b=1 | 0.4275 | 0.4354 | -1.81% | pass | `build/runs/d493f3f6b89710df4b7b` |
| ff_0p77 | req_in | fall | join_b=1 | 0.4634 | 0.4632 | +0.03% | pass | `build/runs/5e5df9fab21f86773a1d` |
| ff_0p77 | join_b | rise | req_in=0 | 0.3879 | 0.3911 | -0.80% | pass | `build/runs/6923f5852a1704a1b220` |
| ff_0p77 | join_b | fall | req_in=0 | 0.4294 | 0.4271 | +0.53% | pass | `build/runs/5bec9fe73a7f05d49381` |
