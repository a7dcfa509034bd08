# Path delay and pin capacitance of afm_n20_x1_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 173.21 | 163.14 | +6.18% | pass | `build/library_sl_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/b8b30135a1134da59132` |
| tt_0p70 | kit's shipped tables | fall | 178.83 | 168.63 | +6.05% | pass | `build/library_sl_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/e97eee1ee18fb3655ed0` |
| tt_0p70 | our kit-cell libraries | rise | 162.90 | 163.14 | -0.15% | pass | `build/library_sl_x1/timing/tt_0p70/own/run.tcl` | `build/runs/fb88a840206d39435087` |
| tt_0p70 | our kit-cell libraries | fall | 167.94 | 168.07 | -0.08% | pass | `build/library_sl_x1/timing/tt_0p70/own/run.tcl` | `build/runs/fb88a840206d39435087` |
| tt_0p70 | our macro library | rise | 163.05 | 163.14 | -0.05% | pass | `build/library_sl_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/fb88a840206d39435087` |
| tt_0p70 | our macro library | fall | 168.51 | 168.07 | +0.27% | pass | `build/library_sl_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/fb88a840206d39435087` |
| ss_0p63 | kit's shipped tables | rise | 238.09 | 227.11 | +4.84% | pass | `build/library_sl_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/9bca09d491333240eaf1` |
| ss_0p63 | kit's shipped tables | fall | 245.55 | 234.06 | +4.91% | pass | `build/library_sl_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/8f8cb9ad199a01497738` |
| ss_0p63 | our kit-cell libraries | rise | 225.78 | 227.12 | -0.59% | pass | `build/library_sl_x1/timing/ss_0p63/own/run.tcl` | `build/runs/8454c78e738fdcf5cc88` |
| ss_0p63 | our kit-cell libraries | fall | 232.51 | 234.03 | -0.65% | pass | `build/library_sl_x1/timing/ss_0p63/own/run.tcl` | `build/runs/8454c78e738fdcf5cc88` |
| ss_0p63 | our macro library | rise | 226.97 | 227.12 | -0.06% | pass | `build/library_sl_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/8454c78e738fdcf5cc88` |
| ss_0p63 | our macro library | fall | 233.88 | 234.03 | -0.06% | pass | `build/library_sl_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/8454c78e738fdcf5cc88` |
| ff_0p77 | kit's shipped tables | rise | 135.97 | 126.63 | +7.38% | pass | `build/library_sl_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/b6d3ec2facf7d24756ca` |
| ff_0p77 | kit's shipped tables | fall | 140.76 | 131.43 | +7.10% | pass | `build/library_sl_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/5e6c176d191b29ad8972` |
| ff_0p77 | our kit-cell libraries | rise | 127.58 | 126.63 | +0.75% | pass | `build/library_sl_x1/timing/ff_0p77/own/run.tcl` | `build/runs/aa2a49ec7cc1d1c31d9e` |
| ff_0p77 | our kit-cell libraries | fall | 131.90 | 130.87 | +0.79% | pass | `build/library_sl_x1/timing/ff_0p77/own/run.tcl` | `build/runs/aa2a49ec7cc1d1c31d9e` |
| ff_0p77 | our macro library | rise | 126.56 | 126.63 | -0.06% | pass | `build/library_sl_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/aa2a49ec7cc1d1c31d9e` |
| ff_0p77 | our macro library | fall | 131.35 | 130.87 | +0.37% | pass | `build/library_sl_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/aa2a49ec7cc1d1c31d9e` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.7877 | 0.7871 | +0.07% | pass | `build/runs/2faa23cc0ffca55e0dae` |
| tt_0p70 | req_in | fall | join_b=1 | 0.8098 | 0.8059 | +0.48% | pass | `build/runs/38a3417fafeab32ee25e` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3655 | 0.3679 | -0.66% | pass | `build/runs/d7f63b0c57c1e9be67d7` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3991 | 0.3976 | +0.38% | pass | `build/runs/c0ea1dd61276eac253dc` |
| ss_0p63 | req_in | rise | join_b=1 | 0.7324 | 0.7269 | +0.76% | pass | `build/runs/70f306e18215de3cc45e` |
| ss_0p63 | req_in | fall | join_b=1 | 0.7381 | 0.7344 | +0.50% | pass | `build/runs/edacb67e16dedfb5bcbb` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3384 | 0.3399 | -0.43% | pass | `build/runs/a9554bd08f8b4b4af518` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3658 | 0.3660 | -0.06% | pass | `build/runs/55033119a5d668e253e5` |
| ff_0p77 | req_in | rise | join_b=1 | 0.8913 | 0.9040 | -1.40% | pass | `build/runs/702e97f4ba27519b24fc` |
| ff_0p77 | req_in | fall | join_b=1 | 0.9243 | 0.9205 | +0.42% | pass | `build/runs/07d49d9a90e6b19aaa1d` |
| ff_0p77 | join_b | rise | req_in=1 | 0.4085 | 0.4125 | -0.97% | pass | `build/runs/9c2b2a4ac3a2a13dcbab` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4539 | 0.4517 | +0.49% | pass | `build/runs/fc86ba11c43949ab31e7` |
