# Path delay of afm_n19_xp5_b_nor2xp33_l

Written by `afmatch time tests/cases/pin_b/l19_nor2.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 200.91 | 209.90 | -4.28% | pass | `build/pin_b_l19/timing/tt_0p60/own/run.tcl` | `build/runs/09f0adb8e73efe5896f2` |
| tt_0p60 | our kit-cell libraries | fall | 196.51 | 205.68 | -4.46% | pass | `build/pin_b_l19/timing/tt_0p60/own/run.tcl` | `build/runs/09f0adb8e73efe5896f2` |
| tt_0p60 | our macro library | rise | 209.60 | 209.90 | -0.14% | pass | `build/pin_b_l19/timing/tt_0p60/macro/run.tcl` | `build/runs/09f0adb8e73efe5896f2` |
| tt_0p60 | our macro library | fall | 205.41 | 205.68 | -0.13% | pass | `build/pin_b_l19/timing/tt_0p60/macro/run.tcl` | `build/runs/09f0adb8e73efe5896f2` |
| ff_0p77 | kit's shipped tables | rise | 140.56 | 124.56 | +12.85% | MISS | `build/pin_b_l19/timing/ff_0p77/shipped/run.tcl` | `build/runs/16e28935dae08e84f23d` |
| ff_0p77 | kit's shipped tables | fall | 141.86 | 126.02 | +12.57% | MISS | `build/pin_b_l19/timing/ff_0p77/shipped/run.tcl` | `build/runs/d33572eef9b72cfc65cd` |
| ff_0p77 | our kit-cell libraries | rise | 121.52 | 124.56 | -2.44% | pass | `build/pin_b_l19/timing/ff_0p77/own/run.tcl` | `build/runs/a017d1c34fe1faef0b3d` |
| ff_0p77 | our kit-cell libraries | fall | 122.95 | 126.02 | -2.44% | pass | `build/pin_b_l19/timing/ff_0p77/own/run.tcl` | `build/runs/a017d1c34fe1faef0b3d` |
| ff_0p77 | our macro library | rise | 124.45 | 124.56 | -0.09% | pass | `build/pin_b_l19/timing/ff_0p77/macro/run.tcl` | `build/runs/a017d1c34fe1faef0b3d` |
| ff_0p77 | our macro library | fall | 125.92 | 126.02 | -0.08% | pass | `build/pin_b_l19/timing/ff_0p77/macro/run.tcl` | `build/runs/a017d1c34fe1faef0b3d` |

Checks not run:

- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
