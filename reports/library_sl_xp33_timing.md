# Path delay of afm_n20_xp33_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_xp33.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 173.14 | 165.40 | +4.68% | pass | `build/library_sl_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/aa6efa970847046db5c3` |
| tt_0p70 | kit's shipped tables | fall | 178.66 | 170.51 | +4.78% | pass | `build/library_sl_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/49c2ab85a45a8c581755` |
| tt_0p70 | our kit-cell libraries | rise | 163.65 | 165.40 | -1.06% | pass | `build/library_sl_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/97c56a8d52db22bb83e5` |
| tt_0p70 | our kit-cell libraries | fall | 168.61 | 170.37 | -1.03% | pass | `build/library_sl_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/97c56a8d52db22bb83e5` |
| tt_0p70 | our macro library | rise | 165.38 | 165.40 | -0.01% | pass | `build/library_sl_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/97c56a8d52db22bb83e5` |
| tt_0p70 | our macro library | fall | 170.46 | 170.37 | +0.06% | pass | `build/library_sl_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/97c56a8d52db22bb83e5` |
| ss_0p63 | kit's shipped tables | rise | 239.54 | 230.86 | +3.76% | pass | `build/library_sl_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/ed5cc63c414999a811cc` |
| ss_0p63 | kit's shipped tables | fall | 246.45 | 236.93 | +4.02% | pass | `build/library_sl_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/6f51cbc3afce146adfc4` |
| ss_0p63 | our kit-cell libraries | rise | 227.34 | 230.86 | -1.53% | pass | `build/library_sl_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/c8d4983bd289e50a8a8d` |
| ss_0p63 | our kit-cell libraries | fall | 233.62 | 236.93 | -1.40% | pass | `build/library_sl_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/c8d4983bd289e50a8a8d` |
| ss_0p63 | our macro library | rise | 230.83 | 230.86 | -0.01% | pass | `build/library_sl_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/c8d4983bd289e50a8a8d` |
| ss_0p63 | our macro library | fall | 236.85 | 236.93 | -0.03% | pass | `build/library_sl_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/c8d4983bd289e50a8a8d` |
| ff_0p77 | kit's shipped tables | rise | 135.69 | 128.05 | +5.96% | pass | `build/library_sl_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/355ef02bde3bdb7ef8f3` |
| ff_0p77 | kit's shipped tables | fall | 140.53 | 132.73 | +5.88% | pass | `build/library_sl_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/97926dea75310dda72d1` |
| ff_0p77 | our kit-cell libraries | rise | 128.03 | 128.06 | -0.02% | pass | `build/library_sl_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/1a7741c2837bcd9cb86c` |
| ff_0p77 | our kit-cell libraries | fall | 132.40 | 132.53 | -0.10% | pass | `build/library_sl_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/1a7741c2837bcd9cb86c` |
| ff_0p77 | our macro library | rise | 128.03 | 128.06 | -0.02% | pass | `build/library_sl_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/1a7741c2837bcd9cb86c` |
| ff_0p77 | our macro library | fall | 132.69 | 132.53 | +0.12% | pass | `build/library_sl_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/1a7741c2837bcd9cb86c` |
