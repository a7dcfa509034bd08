# Path delay and pin capacitance of afm_n20_x2_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_x2.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 257.39 | 246.83 | +4.28% | pass | `build/library_r_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/0cbc58b006afc6eaaa38` |
| tt_0p70 | kit's shipped tables | fall | 262.89 | 250.71 | +4.86% | pass | `build/library_r_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/75ca214b43f523ebfee8` |
| tt_0p70 | our kit-cell libraries | rise | 239.86 | 246.83 | -2.82% | pass | `build/library_r_x2/timing/tt_0p70/own/run.tcl` | `build/runs/0da005edfaedaaa4e2cd` |
| tt_0p70 | our kit-cell libraries | fall | 243.61 | 246.33 | -1.11% | pass | `build/library_r_x2/timing/tt_0p70/own/run.tcl` | `build/runs/0da005edfaedaaa4e2cd` |
| tt_0p70 | our macro library | rise | 246.57 | 246.83 | -0.11% | pass | `build/library_r_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/0da005edfaedaaa4e2cd` |
| tt_0p70 | our macro library | fall | 250.44 | 246.33 | +1.67% | pass | `build/library_r_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/0da005edfaedaaa4e2cd` |
| ss_0p63 | kit's shipped tables | rise | 384.06 | 375.63 | +2.24% | pass | `build/library_r_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/4e186524bcba83bf849a` |
| ss_0p63 | kit's shipped tables | fall | 391.67 | 380.67 | +2.89% | pass | `build/library_r_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/a5bba7dbe6daa4d33fc8` |
| ss_0p63 | our kit-cell libraries | rise | 362.98 | 375.64 | -3.37% | pass | `build/library_r_x2/timing/ss_0p63/own/run.tcl` | `build/runs/b2a6e41bf90796011edd` |
| ss_0p63 | our kit-cell libraries | fall | 367.88 | 376.27 | -2.23% | pass | `build/library_r_x2/timing/ss_0p63/own/run.tcl` | `build/runs/b2a6e41bf90796011edd` |
| ss_0p63 | our macro library | rise | 375.32 | 375.64 | -0.08% | pass | `build/library_r_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/b2a6e41bf90796011edd` |
| ss_0p63 | our macro library | fall | 380.45 | 376.27 | +1.11% | pass | `build/library_r_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/b2a6e41bf90796011edd` |
| ff_0p77 | kit's shipped tables | rise | 187.05 | 176.27 | +6.11% | pass | `build/library_r_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/a6516d5b6909b6ecc912` |
| ff_0p77 | kit's shipped tables | fall | 191.02 | 179.58 | +6.37% | pass | `build/library_r_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/f6d3f04227d630913644` |
| ff_0p77 | our kit-cell libraries | rise | 174.09 | 176.28 | -1.24% | pass | `build/library_r_x2/timing/ff_0p77/own/run.tcl` | `build/runs/7d0da115e65207bc3808` |
| ff_0p77 | our kit-cell libraries | fall | 176.92 | 176.70 | +0.12% | pass | `build/library_r_x2/timing/ff_0p77/own/run.tcl` | `build/runs/7d0da115e65207bc3808` |
| ff_0p77 | our macro library | rise | 176.10 | 176.28 | -0.10% | pass | `build/library_r_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/7d0da115e65207bc3808` |
| ff_0p77 | our macro library | fall | 179.35 | 176.70 | +1.50% | pass | `build/library_r_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/7d0da115e65207bc3808` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 1.2158 | 1.1962 | +1.63% | pass | `build/runs/b4534ef62f528ca22183` |
| tt_0p70 | req_in | fall | join_b=1 | 1.4588 | 1.4452 | +0.94% | pass | `build/runs/bc19295130afee0d51a1` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3368 | -0.38% | pass | `build/runs/2da4b57dce483b9d1a6e` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3626 | +0.12% | pass | `build/runs/69e5a92181fcc1d1c1f8` |
| ss_0p63 | req_in | rise | join_b=1 | 1.1422 | 1.1199 | +1.99% | pass | `build/runs/4fcae0b15a00093c0611` |
| ss_0p63 | req_in | fall | join_b=1 | 1.3216 | 1.3089 | +0.97% | pass | `build/runs/2e9460778d4570255812` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3139 | -0.22% | pass | `build/runs/e5b85c2e6b00b3b2f68e` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3331 | -0.18% | pass | `build/runs/1a7574e57313f758e438` |
| ff_0p77 | req_in | rise | join_b=1 | 1.3749 | 1.3526 | +1.65% | pass | `build/runs/022be303d26433c443d4` |
| ff_0p77 | req_in | fall | join_b=1 | 1.6708 | 1.6546 | +0.98% | pass | `build/runs/10bf5ab83c2807312f42` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3767 | 0.3784 | -0.47% | pass | `build/runs/08bfa511bb09bad8df21` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4179 | 0.4183 | -0.09% | pass | `build/runs/b65bf7a3e9b5dbdfb62b` |
