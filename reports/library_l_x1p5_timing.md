# Path delay of afm_n20_x1p5_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_x1p5.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 195.02 | 185.43 | +5.17% | pass | `build/library_l_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/5fbd1f5d54dbfdcf2830` |
| tt_0p70 | kit's shipped tables | fall | 199.96 | 190.11 | +5.18% | pass | `build/library_l_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/1b4ed37e96039429cb4b` |
| tt_0p70 | our kit-cell libraries | rise | 177.82 | 185.43 | -4.10% | pass | `build/library_l_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/b2643dcb68d54f22a245` |
| tt_0p70 | our kit-cell libraries | fall | 181.77 | 188.40 | -3.52% | pass | `build/library_l_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/b2643dcb68d54f22a245` |
| tt_0p70 | our macro library | rise | 185.28 | 185.43 | -0.08% | pass | `build/library_l_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/b2643dcb68d54f22a245` |
| tt_0p70 | our macro library | fall | 189.90 | 188.40 | +0.80% | pass | `build/library_l_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/b2643dcb68d54f22a245` |
| ss_0p63 | kit's shipped tables | rise | 275.39 | 265.89 | +3.57% | pass | `build/library_l_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/ab77c95f0f7524de2ccd` |
| ss_0p63 | kit's shipped tables | fall | 282.61 | 272.17 | +3.83% | pass | `build/library_l_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/8d615306f09336e71a5b` |
| ss_0p63 | our kit-cell libraries | rise | 251.45 | 265.90 | -5.43% | pass | `build/library_l_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/2c5a63d9661ca0be4ebd` |
| ss_0p63 | our kit-cell libraries | fall | 257.12 | 271.37 | -5.25% | pass | `build/library_l_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/2c5a63d9661ca0be4ebd` |
| ss_0p63 | our macro library | rise | 265.65 | 265.90 | -0.09% | pass | `build/library_l_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/2c5a63d9661ca0be4ebd` |
| ss_0p63 | our macro library | fall | 271.91 | 271.37 | +0.20% | pass | `build/library_l_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/2c5a63d9661ca0be4ebd` |
| ff_0p77 | kit's shipped tables | rise | 148.66 | 139.64 | +6.46% | pass | `build/library_l_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/e43ac457be58e326725f` |
| ff_0p77 | kit's shipped tables | fall | 152.60 | 143.50 | +6.34% | pass | `build/library_l_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/c089ad713072d4b036c0` |
| ff_0p77 | our kit-cell libraries | rise | 135.27 | 139.65 | -3.13% | pass | `build/library_l_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/fe9c4f74256e8518a909` |
| ff_0p77 | our kit-cell libraries | fall | 138.40 | 142.12 | -2.62% | pass | `build/library_l_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/fe9c4f74256e8518a909` |
| ff_0p77 | our macro library | rise | 139.53 | 139.65 | -0.08% | pass | `build/library_l_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/fe9c4f74256e8518a909` |
| ff_0p77 | our macro library | fall | 143.37 | 142.12 | +0.88% | pass | `build/library_l_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/fe9c4f74256e8518a909` |
