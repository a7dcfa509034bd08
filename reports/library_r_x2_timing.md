# Path delay of afm_n20_x2_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_x2.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 257.39 | 246.83 | +4.28% | pass | `build/library_r_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/0ef0de931a48d12eecf9` |
| tt_0p70 | kit's shipped tables | fall | 262.89 | 250.71 | +4.86% | pass | `build/library_r_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/f18ef51f43848b44cdae` |
| tt_0p70 | our kit-cell libraries | rise | 235.02 | 246.83 | -4.79% | pass | `build/library_r_x2/timing/tt_0p70/own/run.tcl` | `build/runs/38d69ddde7484e20e89f` |
| tt_0p70 | our kit-cell libraries | fall | 238.73 | 246.31 | -3.08% | pass | `build/library_r_x2/timing/tt_0p70/own/run.tcl` | `build/runs/38d69ddde7484e20e89f` |
| tt_0p70 | our macro library | rise | 246.57 | 246.83 | -0.11% | pass | `build/library_r_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/38d69ddde7484e20e89f` |
| tt_0p70 | our macro library | fall | 250.44 | 246.31 | +1.68% | pass | `build/library_r_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/38d69ddde7484e20e89f` |
| ss_0p63 | kit's shipped tables | rise | 384.06 | 375.63 | +2.24% | pass | `build/library_r_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/e27c7626171dca6cfff2` |
| ss_0p63 | kit's shipped tables | fall | 391.67 | 380.67 | +2.89% | pass | `build/library_r_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/da03f5abf1f6f7d76427` |
| ss_0p63 | our kit-cell libraries | rise | 354.38 | 375.64 | -5.66% | pass | `build/library_r_x2/timing/ss_0p63/own/run.tcl` | `build/runs/d4e1985f0a8e0b13c9bf` |
| ss_0p63 | our kit-cell libraries | fall | 359.20 | 376.23 | -4.53% | pass | `build/library_r_x2/timing/ss_0p63/own/run.tcl` | `build/runs/d4e1985f0a8e0b13c9bf` |
| ss_0p63 | our macro library | rise | 375.32 | 375.64 | -0.08% | pass | `build/library_r_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/d4e1985f0a8e0b13c9bf` |
| ss_0p63 | our macro library | fall | 380.45 | 376.23 | +1.12% | pass | `build/library_r_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/d4e1985f0a8e0b13c9bf` |
| ff_0p77 | kit's shipped tables | rise | 187.05 | 176.27 | +6.11% | pass | `build/library_r_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/7ed904f243037d7cbcc7` |
| ff_0p77 | kit's shipped tables | fall | 191.02 | 179.58 | +6.37% | pass | `build/library_r_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/58662bfd4ae24aa1c23e` |
| ff_0p77 | our kit-cell libraries | rise | 169.91 | 176.28 | -3.61% | pass | `build/library_r_x2/timing/ff_0p77/own/run.tcl` | `build/runs/c52baf2bf74212bc6421` |
| ff_0p77 | our kit-cell libraries | fall | 172.67 | 176.69 | -2.28% | pass | `build/library_r_x2/timing/ff_0p77/own/run.tcl` | `build/runs/c52baf2bf74212bc6421` |
| ff_0p77 | our macro library | rise | 176.10 | 176.28 | -0.10% | pass | `build/library_r_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/c52baf2bf74212bc6421` |
| ff_0p77 | our macro library | fall | 179.35 | 176.69 | +1.51% | pass | `build/library_r_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/c52baf2bf74212bc6421` |
