# Path delay and pin capacitance of afm_n20_x1p5_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_x1p5.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 195.02 | 185.43 | +5.17% | pass | `build/library_l_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/32ac066c687e051213f5` |
| tt_0p70 | kit's shipped tables | fall | 199.96 | 190.11 | +5.18% | pass | `build/library_l_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/c433888f135b9dc9efb5` |
| tt_0p70 | our kit-cell libraries | rise | 184.28 | 185.43 | -0.62% | pass | `build/library_l_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/484cbe6d6b8ae5470760` |
| tt_0p70 | our kit-cell libraries | fall | 188.44 | 188.42 | +0.01% | pass | `build/library_l_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/484cbe6d6b8ae5470760` |
| tt_0p70 | our macro library | rise | 185.28 | 185.43 | -0.08% | pass | `build/library_l_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/484cbe6d6b8ae5470760` |
| tt_0p70 | our macro library | fall | 189.90 | 188.42 | +0.79% | pass | `build/library_l_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/484cbe6d6b8ae5470760` |
| ss_0p63 | kit's shipped tables | rise | 275.39 | 265.89 | +3.57% | pass | `build/library_l_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/575f3dc256f686be1fbc` |
| ss_0p63 | kit's shipped tables | fall | 282.61 | 272.17 | +3.83% | pass | `build/library_l_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/14c414849d635ab34b98` |
| ss_0p63 | our kit-cell libraries | rise | 262.33 | 265.90 | -1.34% | pass | `build/library_l_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/461195bb3ac578b168fc` |
| ss_0p63 | our kit-cell libraries | fall | 268.34 | 271.40 | -1.13% | pass | `build/library_l_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/461195bb3ac578b168fc` |
| ss_0p63 | our macro library | rise | 265.65 | 265.90 | -0.09% | pass | `build/library_l_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/461195bb3ac578b168fc` |
| ss_0p63 | our macro library | fall | 271.91 | 271.40 | +0.19% | pass | `build/library_l_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/461195bb3ac578b168fc` |
| ff_0p77 | kit's shipped tables | rise | 148.66 | 139.64 | +6.46% | pass | `build/library_l_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/f16b7f7a6c95d18c3d96` |
| ff_0p77 | kit's shipped tables | fall | 152.60 | 143.50 | +6.34% | pass | `build/library_l_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/3cd7b8efd743986e727a` |
| ff_0p77 | our kit-cell libraries | rise | 140.76 | 139.65 | +0.80% | pass | `build/library_l_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/8e7e67a58ee4123eee4a` |
| ff_0p77 | our kit-cell libraries | fall | 144.10 | 142.14 | +1.38% | pass | `build/library_l_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/8e7e67a58ee4123eee4a` |
| ff_0p77 | our macro library | rise | 139.53 | 139.65 | -0.08% | pass | `build/library_l_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/8e7e67a58ee4123eee4a` |
| ff_0p77 | our macro library | fall | 143.37 | 142.14 | +0.86% | pass | `build/library_l_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/8e7e67a58ee4123eee4a` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 1.1170 | 1.1084 | +0.77% | pass | `build/runs/99c0e7bd9b51a31a1114` |
| tt_0p70 | req_in | fall | join_b=1 | 1.2052 | 1.1939 | +0.95% | pass | `build/runs/60ab74a461bfdb8ba148` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3491 | 0.3506 | -0.43% | pass | `build/runs/8ac80d6371547006a3cf` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3797 | 0.3786 | +0.28% | pass | `build/runs/c7333d40b2d6eab04ffe` |
| ss_0p63 | req_in | rise | join_b=1 | 1.0430 | 1.0268 | +1.58% | pass | `build/runs/1ca51d20783e73d9af61` |
| ss_0p63 | req_in | fall | join_b=1 | 1.0998 | 1.0896 | +0.93% | pass | `build/runs/bfe9bf80230907c6952b` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3242 | 0.3250 | -0.24% | pass | `build/runs/0b5f96c92494bee02d35` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3483 | 0.3484 | -0.04% | pass | `build/runs/e0fcd5be236563d3e0f2` |
| ff_0p77 | req_in | rise | join_b=1 | 1.2868 | 1.2999 | -1.01% | pass | `build/runs/5e5357506c1eb5cf23c4` |
| ff_0p77 | req_in | fall | join_b=1 | 1.3736 | 1.3597 | +1.02% | pass | `build/runs/043ba93b64f5df9ac1ae` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3879 | 0.3913 | -0.87% | pass | `build/runs/af3498c213d8e6234831` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4294 | 0.4273 | +0.48% | pass | `build/runs/1c7cf40560a03c5f5752` |
