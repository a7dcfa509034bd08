# Path delay of afm_n20_xp67_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_xp67.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 191.67 | 179.41 | +6.83% | pass | `build/library_sl_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/9eff40518bc1bbc5317c` |
| tt_0p70 | kit's shipped tables | fall | 197.32 | 184.84 | +6.75% | pass | `build/library_sl_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/2f5981322837d49912dc` |
| tt_0p70 | our kit-cell libraries | rise | 173.59 | 179.42 | -3.25% | pass | `build/library_sl_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/9f0f4a0c1fa42eb7cc39` |
| tt_0p70 | our kit-cell libraries | fall | 178.55 | 184.20 | -3.07% | pass | `build/library_sl_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/9f0f4a0c1fa42eb7cc39` |
| tt_0p70 | our macro library | rise | 179.34 | 179.42 | -0.04% | pass | `build/library_sl_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/9f0f4a0c1fa42eb7cc39` |
| tt_0p70 | our macro library | fall | 184.72 | 184.20 | +0.28% | pass | `build/library_sl_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/9f0f4a0c1fa42eb7cc39` |
| ss_0p63 | kit's shipped tables | rise | 266.13 | 251.90 | +5.65% | pass | `build/library_sl_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/2c28801d698f843475d5` |
| ss_0p63 | kit's shipped tables | fall | 273.48 | 258.64 | +5.74% | pass | `build/library_sl_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/09ecda2043c80e2d9fc8` |
| ss_0p63 | our kit-cell libraries | rise | 241.68 | 251.90 | -4.06% | pass | `build/library_sl_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/f2a177a16264cbc832b4` |
| ss_0p63 | our kit-cell libraries | fall | 248.17 | 258.60 | -4.03% | pass | `build/library_sl_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/f2a177a16264cbc832b4` |
| ss_0p63 | our macro library | rise | 251.76 | 251.90 | -0.06% | pass | `build/library_sl_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/f2a177a16264cbc832b4` |
| ss_0p63 | our macro library | fall | 258.47 | 258.60 | -0.05% | pass | `build/library_sl_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/f2a177a16264cbc832b4` |
| ff_0p77 | kit's shipped tables | rise | 149.30 | 137.88 | +8.28% | pass | `build/library_sl_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/e42600f5c2af887647d5` |
| ff_0p77 | kit's shipped tables | fall | 154.04 | 142.67 | +7.97% | pass | `build/library_sl_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/dfcdf4eede53ab299dd9` |
| ff_0p77 | our kit-cell libraries | rise | 135.05 | 137.89 | -2.06% | pass | `build/library_sl_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/b52ce35cf620626e1d9c` |
| ff_0p77 | our kit-cell libraries | fall | 139.21 | 142.04 | -2.00% | pass | `build/library_sl_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/b52ce35cf620626e1d9c` |
| ff_0p77 | our macro library | rise | 137.82 | 137.89 | -0.05% | pass | `build/library_sl_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/b52ce35cf620626e1d9c` |
| ff_0p77 | our macro library | fall | 142.61 | 142.04 | +0.39% | pass | `build/library_sl_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/b52ce35cf620626e1d9c` |
