# Path delay and pin capacitance of afm_n20_x1_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 207.74 | 197.84 | +5.00% | pass | `build/library_l_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/0d641ee7ca2ea8364d70` |
| tt_0p70 | kit's shipped tables | fall | 213.22 | 202.72 | +5.18% | pass | `build/library_l_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/a4eef1908999a03533a8` |
| tt_0p70 | our kit-cell libraries | rise | 193.49 | 197.85 | -2.20% | pass | `build/library_l_x1/timing/tt_0p70/own/run.tcl` | `build/runs/4305a319bce1d31a81c8` |
| tt_0p70 | our kit-cell libraries | fall | 198.05 | 200.44 | -1.19% | pass | `build/library_l_x1/timing/tt_0p70/own/run.tcl` | `build/runs/4305a319bce1d31a81c8` |
| tt_0p70 | our macro library | rise | 197.70 | 197.85 | -0.08% | pass | `build/library_l_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/4305a319bce1d31a81c8` |
| tt_0p70 | our macro library | fall | 202.52 | 200.44 | +1.04% | pass | `build/library_l_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/4305a319bce1d31a81c8` |
| ss_0p63 | kit's shipped tables | rise | 295.49 | 286.02 | +3.31% | pass | `build/library_l_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/795152bfd244f8476bb8` |
| ss_0p63 | kit's shipped tables | fall | 303.06 | 292.35 | +3.66% | pass | `build/library_l_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/138957aff4b8febfdedf` |
| ss_0p63 | our kit-cell libraries | rise | 278.21 | 286.03 | -2.73% | pass | `build/library_l_x1/timing/ss_0p63/own/run.tcl` | `build/runs/7eec98a83c633c8bf72c` |
| ss_0p63 | our kit-cell libraries | fall | 284.51 | 291.13 | -2.27% | pass | `build/library_l_x1/timing/ss_0p63/own/run.tcl` | `build/runs/7eec98a83c633c8bf72c` |
| ss_0p63 | our macro library | rise | 285.82 | 286.03 | -0.07% | pass | `build/library_l_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/7eec98a83c633c8bf72c` |
| ss_0p63 | our macro library | fall | 292.13 | 291.13 | +0.35% | pass | `build/library_l_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/7eec98a83c633c8bf72c` |
| ff_0p77 | kit's shipped tables | rise | 157.03 | 147.70 | +6.31% | pass | `build/library_l_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/e1e44669c3912188cc9c` |
| ff_0p77 | kit's shipped tables | fall | 161.38 | 151.85 | +6.28% | pass | `build/library_l_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/6d6585a427e303d6ba0b` |
| ff_0p77 | our kit-cell libraries | rise | 146.52 | 147.71 | -0.81% | pass | `build/library_l_x1/timing/ff_0p77/own/run.tcl` | `build/runs/b03adc9714947043f439` |
| ff_0p77 | our kit-cell libraries | fall | 150.15 | 150.06 | +0.06% | pass | `build/library_l_x1/timing/ff_0p77/own/run.tcl` | `build/runs/b03adc9714947043f439` |
| ff_0p77 | our macro library | rise | 147.61 | 147.71 | -0.06% | pass | `build/library_l_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/b03adc9714947043f439` |
| ff_0p77 | our macro library | fall | 151.72 | 150.06 | +1.11% | pass | `build/library_l_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/b03adc9714947043f439` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.6864 | 0.6758 | +1.57% | pass | `build/runs/e0dc9bc6114c3594d6a4` |
| tt_0p70 | req_in | fall | join_b=1 | 0.7752 | 0.7717 | +0.46% | pass | `build/runs/3329cd7002e1ac1cf088` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3491 | 0.3505 | -0.40% | pass | `build/runs/10049a00f2d728500111` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3797 | 0.3785 | +0.31% | pass | `build/runs/e48e1777710662398e93` |
| ss_0p63 | req_in | rise | join_b=1 | 0.6409 | 0.6268 | +2.24% | pass | `build/runs/786d51982d62633e27ba` |
| ss_0p63 | req_in | fall | join_b=1 | 0.7056 | 0.7025 | +0.44% | pass | `build/runs/877855b5dc5dfa8be6db` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3242 | 0.3249 | -0.22% | pass | `build/runs/7b167f1a052fd30639c4` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3483 | 0.3483 | -0.02% | pass | `build/runs/b8931055ec761d0bb0f3` |
| ff_0p77 | req_in | rise | join_b=1 | 0.7811 | 0.7721 | +1.16% | pass | `build/runs/4b07e8f197b30fae7018` |
| ff_0p77 | req_in | fall | join_b=1 | 0.8839 | 0.8796 | +0.48% | pass | `build/runs/037f9ba200da5c2df142` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3879 | 0.3912 | -0.83% | pass | `build/runs/a04fd6e9ebee3a74a75a` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4294 | 0.4272 | +0.50% | pass | `build/runs/73917c44a6732d8c8db4` |
