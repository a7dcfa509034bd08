# Path delay and pin capacitance of afm_n20_x1p5_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_x1p5.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 247.16 | 237.38 | +4.12% | pass | `build/library_r_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/c20e5c3858ec0442beeb` |
| tt_0p70 | kit's shipped tables | fall | 251.90 | 240.95 | +4.54% | pass | `build/library_r_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/18c0b3b01093face0e63` |
| tt_0p70 | our kit-cell libraries | rise | 230.76 | 237.38 | -2.79% | pass | `build/library_r_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/739a86e5a861f2165410` |
| tt_0p70 | our kit-cell libraries | fall | 233.94 | 237.25 | -1.39% | pass | `build/library_r_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/739a86e5a861f2165410` |
| tt_0p70 | our macro library | rise | 237.14 | 237.38 | -0.10% | pass | `build/library_r_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/739a86e5a861f2165410` |
| tt_0p70 | our macro library | fall | 240.69 | 237.25 | +1.45% | pass | `build/library_r_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/739a86e5a861f2165410` |
| ss_0p63 | kit's shipped tables | rise | 367.25 | 359.77 | +2.08% | pass | `build/library_r_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/186841de9cbb58f60c8d` |
| ss_0p63 | kit's shipped tables | fall | 373.95 | 364.34 | +2.64% | pass | `build/library_r_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/22980ef7819f3fae2e92` |
| ss_0p63 | our kit-cell libraries | rise | 347.10 | 359.77 | -3.52% | pass | `build/library_r_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/301b3913aaf46addf863` |
| ss_0p63 | our kit-cell libraries | fall | 351.33 | 360.73 | -2.61% | pass | `build/library_r_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/301b3913aaf46addf863` |
| ss_0p63 | our macro library | rise | 359.48 | 359.77 | -0.08% | pass | `build/library_r_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/301b3913aaf46addf863` |
| ss_0p63 | our macro library | fall | 364.14 | 360.73 | +0.94% | pass | `build/library_r_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/301b3913aaf46addf863` |
| ff_0p77 | kit's shipped tables | rise | 180.56 | 170.12 | +6.14% | pass | `build/library_r_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/534ada3f78e7972920b8` |
| ff_0p77 | kit's shipped tables | fall | 184.07 | 173.14 | +6.31% | pass | `build/library_r_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/252837eb74cfa9dbfa71` |
| ff_0p77 | our kit-cell libraries | rise | 168.33 | 170.13 | -1.06% | pass | `build/library_r_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/054aef73a4fba81694ce` |
| ff_0p77 | our kit-cell libraries | fall | 170.76 | 170.70 | +0.04% | pass | `build/library_r_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/054aef73a4fba81694ce` |
| ff_0p77 | our macro library | rise | 169.97 | 170.13 | -0.10% | pass | `build/library_r_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/054aef73a4fba81694ce` |
| ff_0p77 | our macro library | fall | 172.94 | 170.70 | +1.31% | pass | `build/library_r_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/054aef73a4fba81694ce` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.9715 | 0.9585 | +1.36% | pass | `build/runs/2e65ade42d0ff255b0cf` |
| tt_0p70 | req_in | fall | join_b=1 | 1.1463 | 1.1378 | +0.74% | pass | `build/runs/ea5dad3645e352aaa772` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3368 | -0.37% | pass | `build/runs/b0128c84465ebcda094c` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3626 | +0.13% | pass | `build/runs/b789108a9982309dac2a` |
| ss_0p63 | req_in | rise | join_b=1 | 0.9123 | 0.8973 | +1.67% | pass | `build/runs/dab29d39f95a1381abef` |
| ss_0p63 | req_in | fall | join_b=1 | 1.0439 | 1.0360 | +0.76% | pass | `build/runs/1f69bbd20cf8889479ba` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3139 | -0.22% | pass | `build/runs/61e223133bf0ede0c944` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3331 | -0.18% | pass | `build/runs/8ef1e90e1ca9c874c2fd` |
| ff_0p77 | req_in | rise | join_b=1 | 1.0960 | 1.0818 | +1.32% | pass | `build/runs/2635141a76a2f44161af` |
| ff_0p77 | req_in | fall | join_b=1 | 1.3058 | 1.2944 | +0.88% | pass | `build/runs/aeaf5e0316a9ad138143` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3767 | 0.3784 | -0.47% | pass | `build/runs/a0bd789ac435c6d60c9b` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4179 | 0.4183 | -0.08% | pass | `build/runs/3bc2829be8508291d7da` |
