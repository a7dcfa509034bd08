# Path delay of afm_n20_x1_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 263.87 | 253.04 | +4.28% | pass | `build/library_r_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/9ca6ec44fc214c6dd557` |
| tt_0p70 | kit's shipped tables | fall | 269.18 | 256.68 | +4.87% | pass | `build/library_r_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/2a2205f260afe4ca1c19` |
| tt_0p70 | our kit-cell libraries | rise | 241.04 | 253.05 | -4.75% | pass | `build/library_r_x1/timing/tt_0p70/own/run.tcl` | `build/runs/b7ebe5d43dd52ce617de` |
| tt_0p70 | our kit-cell libraries | fall | 244.73 | 251.88 | -2.84% | pass | `build/library_r_x1/timing/tt_0p70/own/run.tcl` | `build/runs/b7ebe5d43dd52ce617de` |
| tt_0p70 | our macro library | rise | 252.83 | 253.05 | -0.09% | pass | `build/library_r_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/b7ebe5d43dd52ce617de` |
| tt_0p70 | our macro library | fall | 256.46 | 251.88 | +1.82% | pass | `build/library_r_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/b7ebe5d43dd52ce617de` |
| ss_0p63 | kit's shipped tables | rise | 394.69 | 386.72 | +2.06% | pass | `build/library_r_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/e06cc916f65b016c1314` |
| ss_0p63 | kit's shipped tables | fall | 401.81 | 391.27 | +2.69% | pass | `build/library_r_x1/timing/ss_0p63/shipped/run.tcl` | `build/runs/2068d93d7f19b60dcf4c` |
| ss_0p63 | our kit-cell libraries | rise | 365.26 | 386.72 | -5.55% | pass | `build/library_r_x1/timing/ss_0p63/own/run.tcl` | `build/runs/64e9b0568554d461f7d4` |
| ss_0p63 | our kit-cell libraries | fall | 369.86 | 386.29 | -4.25% | pass | `build/library_r_x1/timing/ss_0p63/own/run.tcl` | `build/runs/64e9b0568554d461f7d4` |
| ss_0p63 | our macro library | rise | 386.49 | 386.72 | -0.06% | pass | `build/library_r_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/64e9b0568554d461f7d4` |
| ss_0p63 | our macro library | fall | 391.12 | 386.29 | +1.25% | pass | `build/library_r_x1/timing/ss_0p63/macro/run.tcl` | `build/runs/64e9b0568554d461f7d4` |
| ff_0p77 | kit's shipped tables | rise | 190.77 | 179.90 | +6.04% | pass | `build/library_r_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/a8d6736de530f53da737` |
| ff_0p77 | kit's shipped tables | fall | 194.74 | 183.12 | +6.35% | pass | `build/library_r_x1/timing/ff_0p77/shipped/run.tcl` | `build/runs/9d72954f9bfb10ccf112` |
| ff_0p77 | our kit-cell libraries | rise | 173.60 | 179.91 | -3.50% | pass | `build/library_r_x1/timing/ff_0p77/own/run.tcl` | `build/runs/b3f55095050c2837a247` |
| ff_0p77 | our kit-cell libraries | fall | 176.47 | 179.98 | -1.95% | pass | `build/library_r_x1/timing/ff_0p77/own/run.tcl` | `build/runs/b3f55095050c2837a247` |
| ff_0p77 | our macro library | rise | 179.76 | 179.91 | -0.08% | pass | `build/library_r_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/b3f55095050c2837a247` |
| ff_0p77 | our macro library | fall | 182.92 | 179.98 | +1.63% | pass | `build/library_r_x1/timing/ff_0p77/macro/run.tcl` | `build/runs/b3f55095050c2837a247` |
