# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_l

Written by `afmatch time requests/library/library_l.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 179.11 | 170.92 | +4.79% | pass | `build/library_l/timing/tt_0p70/shipped/run.tcl` | `build/runs/d2bd808d217367957e6f` |
| tt_0p70 | kit's shipped tables | fall | 183.90 | 175.31 | +4.90% | pass | `build/library_l/timing/tt_0p70/shipped/run.tcl` | `build/runs/6402af57a969ca3557e6` |
| tt_0p70 | our kit-cell libraries | rise | 170.05 | 170.92 | -0.51% | pass | `build/library_l/timing/tt_0p70/own/run.tcl` | `build/runs/df6f034ca4e2b5583ee4` |
| tt_0p70 | our kit-cell libraries | fall | 174.15 | 174.37 | -0.13% | pass | `build/library_l/timing/tt_0p70/own/run.tcl` | `build/runs/df6f034ca4e2b5583ee4` |
| tt_0p70 | our macro library | rise | 170.85 | 170.92 | -0.04% | pass | `build/library_l/timing/tt_0p70/macro/run.tcl` | `build/runs/df6f034ca4e2b5583ee4` |
| tt_0p70 | our macro library | fall | 175.16 | 174.37 | +0.45% | pass | `build/library_l/timing/tt_0p70/macro/run.tcl` | `build/runs/df6f034ca4e2b5583ee4` |
| ss_0p63 | kit's shipped tables | rise | 252.14 | 245.25 | +2.81% | pass | `build/library_l/timing/ss_0p63/shipped/run.tcl` | `build/runs/e62b3a6a19081042cd1c` |
| ss_0p63 | kit's shipped tables | fall | 258.93 | 251.03 | +3.15% | pass | `build/library_l/timing/ss_0p63/shipped/run.tcl` | `build/runs/4438e5740899d1a7842f` |
| ss_0p63 | our kit-cell libraries | rise | 242.17 | 245.25 | -1.25% | pass | `build/library_l/timing/ss_0p63/own/run.tcl` | `build/runs/6cf6a16ee2f4f1dad0b3` |
| ss_0p63 | our kit-cell libraries | fall | 247.93 | 250.74 | -1.12% | pass | `build/library_l/timing/ss_0p63/own/run.tcl` | `build/runs/6cf6a16ee2f4f1dad0b3` |
| ss_0p63 | our macro library | rise | 245.13 | 245.25 | -0.05% | pass | `build/library_l/timing/ss_0p63/macro/run.tcl` | `build/runs/6cf6a16ee2f4f1dad0b3` |
| ss_0p63 | our macro library | fall | 250.84 | 250.74 | +0.04% | pass | `build/library_l/timing/ss_0p63/macro/run.tcl` | `build/runs/6cf6a16ee2f4f1dad0b3` |
| ff_0p77 | kit's shipped tables | rise | 136.54 | 128.65 | +6.13% | pass | `build/library_l/timing/ff_0p77/shipped/run.tcl` | `build/runs/27847242c665b317d204` |
| ff_0p77 | kit's shipped tables | fall | 140.32 | 132.29 | +6.07% | pass | `build/library_l/timing/ff_0p77/shipped/run.tcl` | `build/runs/f294861c666b0be195f8` |
| ff_0p77 | our kit-cell libraries | rise | 128.67 | 128.64 | +0.02% | pass | `build/library_l/timing/ff_0p77/own/run.tcl` | `build/runs/f43cae0d295120c3a98e` |
| ff_0p77 | our kit-cell libraries | fall | 131.95 | 131.50 | +0.34% | pass | `build/library_l/timing/ff_0p77/own/run.tcl` | `build/runs/f43cae0d295120c3a98e` |
| ff_0p77 | our macro library | rise | 128.59 | 128.64 | -0.05% | pass | `build/library_l/timing/ff_0p77/macro/run.tcl` | `build/runs/f43cae0d295120c3a98e` |
| ff_0p77 | our macro library | fall | 132.19 | 131.50 | +0.52% | pass | `build/library_l/timing/ff_0p77/macro/run.tcl` | `build/runs/f43cae0d295120c3a98e` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.3750 | 0.3773 | -0.60% | pass | `build/runs/ada70c98ff98abf1d71b` |
| tt_0p70 | req_in | fall | join_b=1 | 0.4080 | 0.4082 | -0.05% | pass | `build/runs/163fb41e47d52710113f` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3491 | 0.3504 | -0.36% | pass | `build/runs/7bb86886ef6c5f506f3c` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3797 | 0.3784 | +0.34% | pass | `build/runs/4bbde58ea5fda9fdec42` |
| ss_0p63 | req_in | rise | join_b=1 | 0.3485 | 0.3483 | +0.05% | pass | `build/runs/07c5d26d2724eb0d36bd` |
| ss_0p63 | req_in | fall | join_b=1 | 0.3728 | 0.3731 | -0.09% | pass | `build/runs/6f9cb381807a8e02280c` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3242 | 0.3248 | -0.18% | pass | `build/runs/442804b275d2079e93f5` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3483 | 0.3482 | +0.01% | pass | `build/runs/b641b2de7b19b56d7c2f` |
| ff_0p77 | req_in | rise | join_b=1 | 0.4275 | 0.4354 | -1.81% | pass | `build/runs/456cf56fcdd2b1636fec` |
| ff_0p77 | req_in | fall | join_b=1 | 0.4634 | 0.4632 | +0.03% | pass | `build/runs/8e006a1e5ec4afce0adb` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3879 | 0.3911 | -0.80% | pass | `build/runs/16d80ea67c1996ba0edb` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4294 | 0.4271 | +0.53% | pass | `build/runs/9dbfaadfee778285bd10` |
