# Path delay of afm_n20_xp5_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 149.86 | 141.47 | +5.93% | pass | `build/library_sl/timing/tt_0p70/shipped/run.tcl` | `build/runs/b5ed595e0cd4f78654d5` |
| tt_0p70 | kit's shipped tables | fall | 154.85 | 146.24 | +5.89% | pass | `build/library_sl/timing/tt_0p70/shipped/run.tcl` | `build/runs/7aa922dd52a108b0958f` |
| tt_0p70 | our kit-cell libraries | rise | 140.06 | 141.47 | -1.00% | pass | `build/library_sl/timing/tt_0p70/own/run.tcl` | `build/runs/ba3679757f55543d1996` |
| tt_0p70 | our kit-cell libraries | fall | 144.44 | 146.09 | -1.13% | pass | `build/library_sl/timing/tt_0p70/own/run.tcl` | `build/runs/ba3679757f55543d1996` |
| tt_0p70 | our macro library | rise | 141.42 | 141.47 | -0.04% | pass | `build/library_sl/timing/tt_0p70/macro/run.tcl` | `build/runs/ba3679757f55543d1996` |
| tt_0p70 | our macro library | fall | 146.17 | 146.09 | +0.05% | pass | `build/library_sl/timing/tt_0p70/macro/run.tcl` | `build/runs/ba3679757f55543d1996` |
| ss_0p63 | kit's shipped tables | rise | 203.71 | 195.40 | +4.25% | pass | `build/library_sl/timing/ss_0p63/shipped/run.tcl` | `build/runs/20af21a8b2cebbcdfa0c` |
| ss_0p63 | kit's shipped tables | fall | 210.54 | 201.63 | +4.42% | pass | `build/library_sl/timing/ss_0p63/shipped/run.tcl` | `build/runs/0b511afae269420ccf7a` |
| ss_0p63 | our kit-cell libraries | rise | 192.03 | 195.40 | -1.72% | pass | `build/library_sl/timing/ss_0p63/own/run.tcl` | `build/runs/eb6490ddc24d0ac4faee` |
| ss_0p63 | our kit-cell libraries | fall | 197.93 | 201.62 | -1.83% | pass | `build/library_sl/timing/ss_0p63/own/run.tcl` | `build/runs/eb6490ddc24d0ac4faee` |
| ss_0p63 | our macro library | rise | 195.34 | 195.40 | -0.03% | pass | `build/library_sl/timing/ss_0p63/macro/run.tcl` | `build/runs/eb6490ddc24d0ac4faee` |
| ss_0p63 | our macro library | fall | 201.51 | 201.62 | -0.05% | pass | `build/library_sl/timing/ss_0p63/macro/run.tcl` | `build/runs/eb6490ddc24d0ac4faee` |
| ff_0p77 | kit's shipped tables | rise | 118.35 | 110.86 | +6.76% | pass | `build/library_sl/timing/ff_0p77/shipped/run.tcl` | `build/runs/2f3ac40369196b27b5ff` |
| ff_0p77 | kit's shipped tables | fall | 122.45 | 114.90 | +6.57% | pass | `build/library_sl/timing/ff_0p77/shipped/run.tcl` | `build/runs/17e9e82a9c6fb5b4a74a` |
| ff_0p77 | our kit-cell libraries | rise | 110.47 | 110.86 | -0.35% | pass | `build/library_sl/timing/ff_0p77/own/run.tcl` | `build/runs/598a272694fa79a2b85e` |
| ff_0p77 | our kit-cell libraries | fall | 114.13 | 114.71 | -0.51% | pass | `build/library_sl/timing/ff_0p77/own/run.tcl` | `build/runs/598a272694fa79a2b85e` |
| ff_0p77 | our macro library | rise | 110.82 | 110.86 | -0.04% | pass | `build/library_sl/timing/ff_0p77/macro/run.tcl` | `build/runs/598a272694fa79a2b85e` |
| ff_0p77 | our macro library | fall | 114.85 | 114.71 | +0.12% | pass | `build/library_sl/timing/ff_0p77/macro/run.tcl` | `build/runs/598a272694fa79a2b85e` |
