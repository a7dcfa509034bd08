# Path delay of afm_n20_xp5_a_nand2xp5_r

Written by `afmatch time requests/library/library_r.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 227.33 | 219.38 | +3.62% | pass | `build/library_r/timing/tt_0p70/shipped/run.tcl` | `build/runs/f6c426e0175e6018f293` |
| tt_0p70 | kit's shipped tables | fall | 231.74 | 222.74 | +4.04% | pass | `build/library_r/timing/tt_0p70/shipped/run.tcl` | `build/runs/93add7bcc6b0cf2f7a81` |
| tt_0p70 | our kit-cell libraries | rise | 214.00 | 219.38 | -2.45% | pass | `build/library_r/timing/tt_0p70/own/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our kit-cell libraries | fall | 217.42 | 220.50 | -1.40% | pass | `build/library_r/timing/tt_0p70/own/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our macro library | rise | 219.26 | 219.38 | -0.06% | pass | `build/library_r/timing/tt_0p70/macro/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our macro library | fall | 222.53 | 220.50 | +0.92% | pass | `build/library_r/timing/tt_0p70/macro/run.tcl` | `build/runs/30023fb332289e3807cc` |
| ss_0p63 | kit's shipped tables | rise | 337.36 | 332.82 | +1.36% | pass | `build/library_r/timing/ss_0p63/shipped/run.tcl` | `build/runs/a8558cd622f22fd37d99` |
| ss_0p63 | kit's shipped tables | fall | 343.26 | 336.81 | +1.92% | pass | `build/library_r/timing/ss_0p63/shipped/run.tcl` | `build/runs/8371701597254b8f3b87` |
| ss_0p63 | our kit-cell libraries | rise | 321.25 | 332.81 | -3.47% | pass | `build/library_r/timing/ss_0p63/own/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our kit-cell libraries | fall | 325.57 | 334.87 | -2.78% | pass | `build/library_r/timing/ss_0p63/own/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our macro library | rise | 332.71 | 332.81 | -0.03% | pass | `build/library_r/timing/ss_0p63/macro/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our macro library | fall | 336.66 | 334.87 | +0.54% | pass | `build/library_r/timing/ss_0p63/macro/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ff_0p77 | kit's shipped tables | rise | 166.14 | 156.94 | +5.87% | pass | `build/library_r/timing/ff_0p77/shipped/run.tcl` | `build/runs/57d6ce6e6e82f6e2dc22` |
| ff_0p77 | kit's shipped tables | fall | 169.46 | 159.82 | +6.03% | pass | `build/library_r/timing/ff_0p77/shipped/run.tcl` | `build/runs/1ba8b7be88d238e3b64c` |
| ff_0p77 | our kit-cell libraries | rise | 154.67 | 156.93 | -1.44% | pass | `build/library_r/timing/ff_0p77/own/run.tcl` | `build/runs/76a2fe41c29f3334c948` |
| ff_0p77 | our kit-cell libraries | fall | 157.30 | 158.32 | -0.64% | pass | `build/library_r/timing/ff_0p77/own/run.tcl` | `build/runs/76a2fe41c29f3334c948` |
| ff_0p77 | our macro library | rise | 156.85 | 156.93 | -0.05% | pass | `build/library_r/timing/ff_0p77/macro/run.tcl` | `build/runs/76a2fe41c29f3334c948` |
| ff_0p77 | our macro library | fall | 159.67 | 158.32 | +0.85% | pass | `build/library_r/timing/ff_0p77/macro/run.tcl` | `build/runs/76a2fe41c29f3334c948` |
