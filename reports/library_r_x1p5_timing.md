# Path delay of afm_n20_x1p5_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_x1p5.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 247.16 | 237.38 | +4.12% | pass | `build/library_r_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/dab0d5244a436be77745` |
| tt_0p70 | kit's shipped tables | fall | 251.90 | 240.95 | +4.54% | pass | `build/library_r_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/838233081b6f43ab439c` |
| tt_0p70 | our kit-cell libraries | rise | 225.59 | 237.38 | -4.97% | pass | `build/library_r_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/7b62f09f382b46a3f510` |
| tt_0p70 | our kit-cell libraries | fall | 228.77 | 237.23 | -3.57% | pass | `build/library_r_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/7b62f09f382b46a3f510` |
| tt_0p70 | our macro library | rise | 237.14 | 237.38 | -0.10% | pass | `build/library_r_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/7b62f09f382b46a3f510` |
| tt_0p70 | our macro library | fall | 240.69 | 237.23 | +1.46% | pass | `build/library_r_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/7b62f09f382b46a3f510` |
| ss_0p63 | kit's shipped tables | rise | 367.25 | 359.77 | +2.08% | pass | `build/library_r_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/407524987c9c6c8445cc` |
| ss_0p63 | kit's shipped tables | fall | 373.95 | 364.34 | +2.64% | pass | `build/library_r_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/dbf9d25f49b39aaf63ee` |
| ss_0p63 | our kit-cell libraries | rise | 337.59 | 359.77 | -6.16% | pass | `build/library_r_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/fc116ae78b73159c4e65` |
| ss_0p63 | our kit-cell libraries | fall | 341.84 | 360.69 | -5.23% | pass | `build/library_r_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/fc116ae78b73159c4e65` |
| ss_0p63 | our macro library | rise | 359.48 | 359.77 | -0.08% | pass | `build/library_r_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/fc116ae78b73159c4e65` |
| ss_0p63 | our macro library | fall | 364.14 | 360.69 | +0.96% | pass | `build/library_r_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/fc116ae78b73159c4e65` |
| ff_0p77 | kit's shipped tables | rise | 180.56 | 170.12 | +6.14% | pass | `build/library_r_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/36823d99ba790ee648c6` |
| ff_0p77 | kit's shipped tables | fall | 184.07 | 173.14 | +6.31% | pass | `build/library_r_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/137ee077ad342fae3669` |
| ff_0p77 | our kit-cell libraries | rise | 164.05 | 170.13 | -3.57% | pass | `build/library_r_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/0c4d19ed9b9ead3e283a` |
| ff_0p77 | our kit-cell libraries | fall | 166.45 | 170.69 | -2.48% | pass | `build/library_r_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/0c4d19ed9b9ead3e283a` |
| ff_0p77 | our macro library | rise | 169.97 | 170.13 | -0.10% | pass | `build/library_r_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/0c4d19ed9b9ead3e283a` |
| ff_0p77 | our macro library | fall | 172.94 | 170.69 | +1.32% | pass | `build/library_r_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/0c4d19ed9b9ead3e283a` |
