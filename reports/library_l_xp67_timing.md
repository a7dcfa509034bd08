# Path delay of afm_n20_xp67_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_xp67.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 230.55 | 218.26 | +5.63% | pass | `build/library_l_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/5e02f37423f9567c0982` |
| tt_0p70 | kit's shipped tables | fall | 236.15 | 223.01 | +5.89% | pass | `build/library_l_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/89382c0dedc41f9efd7b` |
| tt_0p70 | our kit-cell libraries | rise | 209.33 | 218.27 | -4.10% | pass | `build/library_l_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/d6d8a5fe6878f43eb798` |
| tt_0p70 | our kit-cell libraries | fall | 214.00 | 220.52 | -2.96% | pass | `build/library_l_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/d6d8a5fe6878f43eb798` |
| tt_0p70 | our macro library | rise | 218.12 | 218.27 | -0.07% | pass | `build/library_l_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/d6d8a5fe6878f43eb798` |
| tt_0p70 | our macro library | fall | 222.81 | 220.52 | +1.04% | pass | `build/library_l_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/d6d8a5fe6878f43eb798` |
| ss_0p63 | kit's shipped tables | rise | 329.80 | 318.19 | +3.65% | pass | `build/library_l_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/dbb04dc136f49a502ef9` |
| ss_0p63 | kit's shipped tables | fall | 337.17 | 324.23 | +3.99% | pass | `build/library_l_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/21b6ee0e323fed0ad9f8` |
| ss_0p63 | our kit-cell libraries | rise | 302.09 | 318.20 | -5.06% | pass | `build/library_l_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/4c29c001735b919cd4c5` |
| ss_0p63 | our kit-cell libraries | fall | 308.20 | 322.86 | -4.54% | pass | `build/library_l_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/4c29c001735b919cd4c5` |
| ss_0p63 | our macro library | rise | 318.00 | 318.20 | -0.06% | pass | `build/library_l_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/4c29c001735b919cd4c5` |
| ss_0p63 | our macro library | fall | 324.05 | 322.86 | +0.37% | pass | `build/library_l_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/4c29c001735b919cd4c5` |
| ff_0p77 | kit's shipped tables | rise | 172.59 | 161.34 | +6.97% | pass | `build/library_l_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/02dcb070def3d9bf6166` |
| ff_0p77 | kit's shipped tables | fall | 176.98 | 165.47 | +6.96% | pass | `build/library_l_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/f7e82fa7cd9119b60764` |
| ff_0p77 | our kit-cell libraries | rise | 156.49 | 161.34 | -3.01% | pass | `build/library_l_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/9d87f8b27af3962d2c50` |
| ff_0p77 | our kit-cell libraries | fall | 160.17 | 163.52 | -2.05% | pass | `build/library_l_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/9d87f8b27af3962d2c50` |
| ff_0p77 | our macro library | rise | 161.26 | 161.34 | -0.05% | pass | `build/library_l_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/9d87f8b27af3962d2c50` |
| ff_0p77 | our macro library | fall | 165.34 | 163.52 | +1.11% | pass | `build/library_l_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/9d87f8b27af3962d2c50` |
