# Path delay of afm_n20_xp5_a_nand2xp5_l

Written by `afmatch time requests/library/library_l.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 179.11 | 170.92 | +4.79% | pass | `build/library_l/timing/tt_0p70/shipped/run.tcl` | `build/runs/f5fe8bf971834b903c8d` |
| tt_0p70 | kit's shipped tables | fall | 183.90 | 175.31 | +4.90% | pass | `build/library_l/timing/tt_0p70/shipped/run.tcl` | `build/runs/cb9e6b303bcae4d459e9` |
| tt_0p70 | our kit-cell libraries | rise | 167.97 | 170.92 | -1.72% | pass | `build/library_l/timing/tt_0p70/own/run.tcl` | `build/runs/b3cffe14da53536e59e7` |
| tt_0p70 | our kit-cell libraries | fall | 172.04 | 174.37 | -1.34% | pass | `build/library_l/timing/tt_0p70/own/run.tcl` | `build/runs/b3cffe14da53536e59e7` |
| tt_0p70 | our macro library | rise | 170.85 | 170.92 | -0.04% | pass | `build/library_l/timing/tt_0p70/macro/run.tcl` | `build/runs/b3cffe14da53536e59e7` |
| tt_0p70 | our macro library | fall | 175.16 | 174.37 | +0.46% | pass | `build/library_l/timing/tt_0p70/macro/run.tcl` | `build/runs/b3cffe14da53536e59e7` |
| ss_0p63 | kit's shipped tables | rise | 252.14 | 245.25 | +2.81% | pass | `build/library_l/timing/ss_0p63/shipped/run.tcl` | `build/runs/7595d853d546449eb5e6` |
| ss_0p63 | kit's shipped tables | fall | 258.93 | 251.03 | +3.15% | pass | `build/library_l/timing/ss_0p63/shipped/run.tcl` | `build/runs/53bac73fc8935be62e24` |
| ss_0p63 | our kit-cell libraries | rise | 238.28 | 245.25 | -2.84% | pass | `build/library_l/timing/ss_0p63/own/run.tcl` | `build/runs/99dbe1838076be529ed7` |
| ss_0p63 | our kit-cell libraries | fall | 244.02 | 250.73 | -2.68% | pass | `build/library_l/timing/ss_0p63/own/run.tcl` | `build/runs/99dbe1838076be529ed7` |
| ss_0p63 | our macro library | rise | 245.13 | 245.25 | -0.05% | pass | `build/library_l/timing/ss_0p63/macro/run.tcl` | `build/runs/99dbe1838076be529ed7` |
| ss_0p63 | our macro library | fall | 250.84 | 250.73 | +0.04% | pass | `build/library_l/timing/ss_0p63/macro/run.tcl` | `build/runs/99dbe1838076be529ed7` |
| ff_0p77 | kit's shipped tables | rise | 136.54 | 128.65 | +6.13% | pass | `build/library_l/timing/ff_0p77/shipped/run.tcl` | `build/runs/5d664d9453974055e914` |
| ff_0p77 | kit's shipped tables | fall | 140.32 | 132.29 | +6.07% | pass | `build/library_l/timing/ff_0p77/shipped/run.tcl` | `build/runs/1d1ecfbe8b223845c4a3` |
| ff_0p77 | our kit-cell libraries | rise | 127.17 | 128.64 | -1.15% | pass | `build/library_l/timing/ff_0p77/own/run.tcl` | `build/runs/db7dfbc801f23ec96ba5` |
| ff_0p77 | our kit-cell libraries | fall | 130.43 | 131.50 | -0.81% | pass | `build/library_l/timing/ff_0p77/own/run.tcl` | `build/runs/db7dfbc801f23ec96ba5` |
| ff_0p77 | our macro library | rise | 128.59 | 128.64 | -0.05% | pass | `build/library_l/timing/ff_0p77/macro/run.tcl` | `build/runs/db7dfbc801f23ec96ba5` |
| ff_0p77 | our macro library | fall | 132.19 | 131.50 | +0.53% | pass | `build/library_l/timing/ff_0p77/macro/run.tcl` | `build/runs/db7dfbc801f23ec96ba5` |
