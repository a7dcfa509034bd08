# Path delay and pin capacitance of afm_n20_x1p5_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_x1p5.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 163.12 | 153.22 | +6.46% | pass | `build/library_sl_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/e16cb431d9cee7dc3f7d` |
| tt_0p70 | kit's shipped tables | fall | 168.32 | 158.41 | +6.26% | pass | `build/library_sl_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/d4433122878671697de8` |
| tt_0p70 | our kit-cell libraries | rise | 155.85 | 153.23 | +1.71% | pass | `build/library_sl_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/d6f1b8d8b7ea8adb9da4` |
| tt_0p70 | our kit-cell libraries | fall | 160.60 | 158.05 | +1.61% | pass | `build/library_sl_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/d6f1b8d8b7ea8adb9da4` |
| tt_0p70 | our macro library | rise | 153.13 | 153.23 | -0.07% | pass | `build/library_sl_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/d6f1b8d8b7ea8adb9da4` |
| tt_0p70 | our macro library | fall | 158.29 | 158.05 | +0.15% | pass | `build/library_sl_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/d6f1b8d8b7ea8adb9da4` |
| ss_0p63 | kit's shipped tables | rise | 222.09 | 211.61 | +4.95% | pass | `build/library_sl_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/6429ace1ca1ac7647467` |
| ss_0p63 | kit's shipped tables | fall | 229.08 | 218.38 | +4.90% | pass | `build/library_sl_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/58f648b2cd9feeb4f725` |
| ss_0p63 | our kit-cell libraries | rise | 214.06 | 211.61 | +1.16% | pass | `build/library_sl_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/553d96af9de0c29b51c4` |
| ss_0p63 | our kit-cell libraries | fall | 220.43 | 218.37 | +0.94% | pass | `build/library_sl_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/553d96af9de0c29b51c4` |
| ss_0p63 | our macro library | rise | 211.46 | 211.61 | -0.07% | pass | `build/library_sl_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/553d96af9de0c29b51c4` |
| ss_0p63 | our macro library | fall | 218.18 | 218.37 | -0.09% | pass | `build/library_sl_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/553d96af9de0c29b51c4` |
| ff_0p77 | kit's shipped tables | rise | 128.93 | 120.07 | +7.38% | pass | `build/library_sl_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/d2cc5556f224428f5a6a` |
| ff_0p77 | kit's shipped tables | fall | 133.21 | 124.48 | +7.02% | pass | `build/library_sl_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/b81a9e0ed7307bd3dcb6` |
| ff_0p77 | our kit-cell libraries | rise | 123.05 | 120.07 | +2.48% | pass | `build/library_sl_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/570ad66e5a1074c6d89f` |
| ff_0p77 | our kit-cell libraries | fall | 126.97 | 124.09 | +2.32% | pass | `build/library_sl_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/570ad66e5a1074c6d89f` |
| ff_0p77 | our macro library | rise | 119.99 | 120.07 | -0.06% | pass | `build/library_sl_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/570ad66e5a1074c6d89f` |
| ff_0p77 | our macro library | fall | 124.40 | 124.09 | +0.25% | pass | `build/library_sl_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/570ad66e5a1074c6d89f` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 1.2826 | 1.3065 | -1.83% | pass | `build/runs/b34a8eceeb2c43671db5` |
| tt_0p70 | req_in | fall | join_b=1 | 1.2642 | 1.2517 | +1.00% | pass | `build/runs/727d663c2c83dd700632` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3655 | 0.3680 | -0.68% | pass | `build/runs/50ced13a739d53dbeeac` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3991 | 0.3976 | +0.37% | pass | `build/runs/c5c8795c48debff48d9f` |
| ss_0p63 | req_in | rise | join_b=1 | 1.1952 | 1.2092 | -1.15% | pass | `build/runs/1cf9638757bb0ec028df` |
| ss_0p63 | req_in | fall | join_b=1 | 1.1533 | 1.1426 | +0.94% | pass | `build/runs/db96f95216a9b0c1f8db` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3384 | 0.3400 | -0.45% | pass | `build/runs/30f514c1230137437cb9` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3658 | 0.3661 | -0.08% | pass | `build/runs/a5b08ed43fefceb06aab` |
| ff_0p77 | req_in | rise | join_b=1 | 1.4418 | 1.4689 | -1.85% | pass | `build/runs/d364890ef4727b1844e1` |
| ff_0p77 | req_in | fall | join_b=1 | 1.4425 | 1.4297 | +0.89% | pass | `build/runs/a9e05051a18735d1a163` |
| ff_0p77 | join_b | rise | req_in=1 | 0.4085 | 0.4126 | -1.00% | pass | `build/runs/3bfca9239866f1adfc7d` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4539 | 0.4518 | +0.48% | pass | `build/runs/c8012fbcaf29a840003a` |
