# Path delay of afm_n20_x1p5_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_x1p5.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 163.12 | 153.22 | +6.46% | pass | `build/library_sl_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/754ab5023f2a01c5c262` |
| tt_0p70 | kit's shipped tables | fall | 168.32 | 158.41 | +6.26% | pass | `build/library_sl_x1p5/timing/tt_0p70/shipped/run.tcl` | `build/runs/3cacf4baf73f18aa8f96` |
| tt_0p70 | our kit-cell libraries | rise | 148.46 | 153.23 | -3.11% | pass | `build/library_sl_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/8319106d8a0d10f31c95` |
| tt_0p70 | our kit-cell libraries | fall | 152.89 | 158.03 | -3.25% | pass | `build/library_sl_x1p5/timing/tt_0p70/own/run.tcl` | `build/runs/8319106d8a0d10f31c95` |
| tt_0p70 | our macro library | rise | 153.13 | 153.23 | -0.07% | pass | `build/library_sl_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/8319106d8a0d10f31c95` |
| tt_0p70 | our macro library | fall | 158.29 | 158.03 | +0.16% | pass | `build/library_sl_x1p5/timing/tt_0p70/macro/run.tcl` | `build/runs/8319106d8a0d10f31c95` |
| ss_0p63 | kit's shipped tables | rise | 222.09 | 211.61 | +4.95% | pass | `build/library_sl_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/020b9cbf8a7c6dd6150b` |
| ss_0p63 | kit's shipped tables | fall | 229.08 | 218.38 | +4.90% | pass | `build/library_sl_x1p5/timing/ss_0p63/shipped/run.tcl` | `build/runs/2c91adb69b0d4c39b123` |
| ss_0p63 | our kit-cell libraries | rise | 202.57 | 211.61 | -4.27% | pass | `build/library_sl_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/4a4cb02ed110730272f1` |
| ss_0p63 | our kit-cell libraries | fall | 208.46 | 218.37 | -4.54% | pass | `build/library_sl_x1p5/timing/ss_0p63/own/run.tcl` | `build/runs/4a4cb02ed110730272f1` |
| ss_0p63 | our macro library | rise | 211.46 | 211.61 | -0.07% | pass | `build/library_sl_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/4a4cb02ed110730272f1` |
| ss_0p63 | our macro library | fall | 218.18 | 218.37 | -0.09% | pass | `build/library_sl_x1p5/timing/ss_0p63/macro/run.tcl` | `build/runs/4a4cb02ed110730272f1` |
| ff_0p77 | kit's shipped tables | rise | 128.93 | 120.07 | +7.38% | pass | `build/library_sl_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/9bcf3c792176cbd3f083` |
| ff_0p77 | kit's shipped tables | fall | 133.21 | 124.48 | +7.02% | pass | `build/library_sl_x1p5/timing/ff_0p77/shipped/run.tcl` | `build/runs/1c9bb5aca5ba72a796a0` |
| ff_0p77 | our kit-cell libraries | rise | 117.43 | 120.07 | -2.19% | pass | `build/library_sl_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/8005ea01fdcc28f292b4` |
| ff_0p77 | our kit-cell libraries | fall | 121.12 | 124.08 | -2.38% | pass | `build/library_sl_x1p5/timing/ff_0p77/own/run.tcl` | `build/runs/8005ea01fdcc28f292b4` |
| ff_0p77 | our macro library | rise | 119.99 | 120.07 | -0.06% | pass | `build/library_sl_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/8005ea01fdcc28f292b4` |
| ff_0p77 | our macro library | fall | 124.40 | 124.08 | +0.26% | pass | `build/library_sl_x1p5/timing/ff_0p77/macro/run.tcl` | `build/runs/8005ea01fdcc28f292b4` |
