# Path delay and pin capacitance of afm_n20_xp33_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_xp33.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 207.96 | 200.89 | +3.52% | pass | `build/library_l_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/1e1a24ebc7956b3e85b8` |
| tt_0p70 | kit's shipped tables | fall | 213.06 | 205.28 | +3.79% | pass | `build/library_l_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/e0fa8fae08b78500387f` |
| tt_0p70 | our kit-cell libraries | rise | 198.41 | 200.88 | -1.23% | pass | `build/library_l_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/7296b07de684df755f9d` |
| tt_0p70 | our kit-cell libraries | fall | 202.90 | 204.23 | -0.65% | pass | `build/library_l_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/7296b07de684df755f9d` |
| tt_0p70 | our macro library | rise | 200.84 | 200.88 | -0.02% | pass | `build/library_l_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/7296b07de684df755f9d` |
| tt_0p70 | our macro library | fall | 205.14 | 204.23 | +0.45% | pass | `build/library_l_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/7296b07de684df755f9d` |
| ss_0p63 | kit's shipped tables | rise | 296.69 | 291.43 | +1.80% | pass | `build/library_l_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/d3f752a194fe167e5136` |
| ss_0p63 | kit's shipped tables | fall | 302.96 | 296.55 | +2.16% | pass | `build/library_l_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/5bed45c7a9895e4a4ae5` |
| ss_0p63 | our kit-cell libraries | rise | 287.39 | 291.43 | -1.39% | pass | `build/library_l_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/17c3db18f4b5f989b468` |
| ss_0p63 | our kit-cell libraries | fall | 292.90 | 296.26 | -1.14% | pass | `build/library_l_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/17c3db18f4b5f989b468` |
| ss_0p63 | our macro library | rise | 291.39 | 291.43 | -0.01% | pass | `build/library_l_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/17c3db18f4b5f989b468` |
| ss_0p63 | our macro library | fall | 296.45 | 296.26 | +0.06% | pass | `build/library_l_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/17c3db18f4b5f989b468` |
| ff_0p77 | kit's shipped tables | rise | 156.93 | 149.44 | +5.02% | pass | `build/library_l_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/ea5f390beac721287078` |
| ff_0p77 | kit's shipped tables | fall | 161.29 | 153.42 | +5.13% | pass | `build/library_l_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/47a2c64f52be44652450` |
| ff_0p77 | our kit-cell libraries | rise | 149.00 | 149.43 | -0.29% | pass | `build/library_l_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/a1eb58c30665a9710f9b` |
| ff_0p77 | our kit-cell libraries | fall | 152.74 | 152.54 | +0.13% | pass | `build/library_l_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/a1eb58c30665a9710f9b` |
| ff_0p77 | our macro library | rise | 149.40 | 149.43 | -0.02% | pass | `build/library_l_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/a1eb58c30665a9710f9b` |
| ff_0p77 | our macro library | fall | 153.34 | 152.54 | +0.53% | pass | `build/library_l_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/a1eb58c30665a9710f9b` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.2515 | 0.2547 | -1.24% | pass | `build/runs/4f9dab1424d54733ef75` |
| tt_0p70 | req_in | fall | join_b=1 | 0.2860 | 0.2867 | -0.26% | pass | `build/runs/b2b05abb6e5eedb4182d` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3491 | 0.3502 | -0.31% | pass | `build/runs/5b2d43a0018829671d58` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3797 | 0.3781 | +0.41% | pass | `build/runs/c2578b1638c67fa9fac2` |
| ss_0p63 | req_in | rise | join_b=1 | 0.2370 | 0.2385 | -0.59% | pass | `build/runs/94e602a8e7ef995032f5` |
| ss_0p63 | req_in | fall | join_b=1 | 0.2632 | 0.2638 | -0.26% | pass | `build/runs/3cb68b64ce3e88af7826` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3242 | 0.3246 | -0.13% | pass | `build/runs/e2c59c2ec67c8be02738` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3483 | 0.3480 | +0.09% | pass | `build/runs/a0997f9ff0ab43281faf` |
| ff_0p77 | req_in | rise | join_b=1 | 0.2802 | 0.2862 | -2.10% | pass | `build/runs/d6e55825339b448011f1` |
| ff_0p77 | req_in | fall | join_b=1 | 0.3211 | 0.3218 | -0.21% | pass | `build/runs/ba1058295ec12af0833f` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3879 | 0.3908 | -0.74% | pass | `build/runs/0b237c32203305ea2a27` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4294 | 0.4268 | +0.61% | pass | `build/runs/39c784cc0b24d3f7d540` |
