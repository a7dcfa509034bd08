# Path delay and pin capacitance of afm_n20_xp33_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_xp33.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 173.14 | 165.40 | +4.68% | pass | `build/library_sl_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/97d5ec3af4692720fd11` |
| tt_0p70 | kit's shipped tables | fall | 178.66 | 170.51 | +4.78% | pass | `build/library_sl_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/68405263f2f2416b687a` |
| tt_0p70 | our kit-cell libraries | rise | 165.96 | 165.40 | +0.33% | pass | `build/library_sl_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/58ecc65514eeae2117b0` |
| tt_0p70 | our kit-cell libraries | fall | 170.79 | 170.37 | +0.25% | pass | `build/library_sl_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/58ecc65514eeae2117b0` |
| tt_0p70 | our macro library | rise | 165.38 | 165.40 | -0.01% | pass | `build/library_sl_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/58ecc65514eeae2117b0` |
| tt_0p70 | our macro library | fall | 170.46 | 170.37 | +0.05% | pass | `build/library_sl_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/58ecc65514eeae2117b0` |
| ss_0p63 | kit's shipped tables | rise | 239.54 | 230.86 | +3.76% | pass | `build/library_sl_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/303d7c33a9ddff6c3f8b` |
| ss_0p63 | kit's shipped tables | fall | 246.45 | 236.93 | +4.02% | pass | `build/library_sl_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/b5090ec717dcf1712367` |
| ss_0p63 | our kit-cell libraries | rise | 231.92 | 230.86 | +0.46% | pass | `build/library_sl_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/f9dd5bbb87cedca9f211` |
| ss_0p63 | our kit-cell libraries | fall | 237.93 | 236.94 | +0.42% | pass | `build/library_sl_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/f9dd5bbb87cedca9f211` |
| ss_0p63 | our macro library | rise | 230.83 | 230.86 | -0.01% | pass | `build/library_sl_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/f9dd5bbb87cedca9f211` |
| ss_0p63 | our macro library | fall | 236.85 | 236.94 | -0.04% | pass | `build/library_sl_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/f9dd5bbb87cedca9f211` |
| ff_0p77 | kit's shipped tables | rise | 135.69 | 128.05 | +5.96% | pass | `build/library_sl_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/83a4bcd846349b542520` |
| ff_0p77 | kit's shipped tables | fall | 140.53 | 132.73 | +5.88% | pass | `build/library_sl_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/410f269672363da3717b` |
| ff_0p77 | our kit-cell libraries | rise | 129.14 | 128.06 | +0.84% | pass | `build/library_sl_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/457afe0a6fd5ab0afd94` |
| ff_0p77 | our kit-cell libraries | fall | 133.42 | 132.53 | +0.67% | pass | `build/library_sl_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/457afe0a6fd5ab0afd94` |
| ff_0p77 | our macro library | rise | 128.03 | 128.06 | -0.02% | pass | `build/library_sl_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/457afe0a6fd5ab0afd94` |
| ff_0p77 | our macro library | fall | 132.69 | 132.53 | +0.12% | pass | `build/library_sl_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/457afe0a6fd5ab0afd94` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.2803 | 0.2881 | -2.68% | pass | `build/runs/505f87716e177bbd3e18` |
| tt_0p70 | req_in | fall | join_b=1 | 0.2960 | 0.2967 | -0.24% | pass | `build/runs/818f7a85b4776f58b50d` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3655 | 0.3676 | -0.56% | pass | `build/runs/f2abc39daa6f216ff40f` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3991 | 0.3972 | +0.47% | pass | `build/runs/156a45936972671d6915` |
| ss_0p63 | req_in | rise | join_b=1 | 0.2630 | 0.2693 | -2.33% | pass | `build/runs/17dcaa28ddfce19761c2` |
| ss_0p63 | req_in | fall | join_b=1 | 0.2724 | 0.2731 | -0.24% | pass | `build/runs/4d4a60c7ad485947f648` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3384 | 0.3396 | -0.34% | pass | `build/runs/c70a6c5fbbec89a8c0df` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3658 | 0.3658 | +0.01% | pass | `build/runs/7428db18bee4f0313059` |
| ff_0p77 | req_in | rise | join_b=1 | 0.3123 | 0.3227 | -3.21% | pass | `build/runs/c9628009c382cb286658` |
| ff_0p77 | req_in | fall | join_b=1 | 0.3328 | 0.3337 | -0.28% | pass | `build/runs/0c39d6746bafc8e8cd14` |
| ff_0p77 | join_b | rise | req_in=1 | 0.4085 | 0.4121 | -0.87% | pass | `build/runs/808594f4df68ca4ff65b` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4539 | 0.4514 | +0.57% | pass | `build/runs/b56ec00a6691cd05c585` |
