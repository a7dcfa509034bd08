# Path delay of afm_n20_x2_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_x2.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 169.86 | 159.53 | +6.47% | pass | `build/library_sl_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/c50887b5841bf974a73b` |
| tt_0p70 | kit's shipped tables | fall | 175.49 | 165.11 | +6.29% | pass | `build/library_sl_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/e574e4a0abab0770bfcb` |
| tt_0p70 | our kit-cell libraries | rise | 154.47 | 159.53 | -3.18% | pass | `build/library_sl_x2/timing/tt_0p70/own/run.tcl` | `build/runs/00c44fb288780bfb5ed1` |
| tt_0p70 | our kit-cell libraries | fall | 159.26 | 164.62 | -3.26% | pass | `build/library_sl_x2/timing/tt_0p70/own/run.tcl` | `build/runs/00c44fb288780bfb5ed1` |
| tt_0p70 | our macro library | rise | 159.43 | 159.53 | -0.07% | pass | `build/library_sl_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/00c44fb288780bfb5ed1` |
| tt_0p70 | our macro library | fall | 164.97 | 164.62 | +0.21% | pass | `build/library_sl_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/00c44fb288780bfb5ed1` |
| ss_0p63 | kit's shipped tables | rise | 232.37 | 221.06 | +5.12% | pass | `build/library_sl_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/72c488aecf07a371d418` |
| ss_0p63 | kit's shipped tables | fall | 240.03 | 228.23 | +5.17% | pass | `build/library_sl_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/95ba631682da6b0b42f2` |
| ss_0p63 | our kit-cell libraries | rise | 211.67 | 221.06 | -4.25% | pass | `build/library_sl_x2/timing/ss_0p63/own/run.tcl` | `build/runs/ee430c562993b177b224` |
| ss_0p63 | our kit-cell libraries | fall | 218.22 | 228.21 | -4.38% | pass | `build/library_sl_x2/timing/ss_0p63/own/run.tcl` | `build/runs/ee430c562993b177b224` |
| ss_0p63 | our macro library | rise | 220.89 | 221.06 | -0.08% | pass | `build/library_sl_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/ee430c562993b177b224` |
| ss_0p63 | our macro library | fall | 228.01 | 228.21 | -0.09% | pass | `build/library_sl_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/ee430c562993b177b224` |
| ff_0p77 | kit's shipped tables | rise | 134.15 | 124.58 | +7.68% | pass | `build/library_sl_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/96ffe12e14e8b7966e9b` |
| ff_0p77 | kit's shipped tables | fall | 138.91 | 129.39 | +7.36% | pass | `build/library_sl_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/c1e7493981bb3e2cab86` |
| ff_0p77 | our kit-cell libraries | rise | 121.68 | 124.58 | -2.32% | pass | `build/library_sl_x2/timing/ff_0p77/own/run.tcl` | `build/runs/eb6ad2f027d5ccfa7ad6` |
| ff_0p77 | our kit-cell libraries | fall | 125.80 | 128.89 | -2.40% | pass | `build/library_sl_x2/timing/ff_0p77/own/run.tcl` | `build/runs/eb6ad2f027d5ccfa7ad6` |
| ff_0p77 | our macro library | rise | 124.49 | 124.58 | -0.07% | pass | `build/library_sl_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/eb6ad2f027d5ccfa7ad6` |
| ff_0p77 | our macro library | fall | 129.30 | 128.89 | +0.32% | pass | `build/library_sl_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/eb6ad2f027d5ccfa7ad6` |
