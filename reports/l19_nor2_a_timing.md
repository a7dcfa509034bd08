# Path delay of afm_n19_xp5_a_nor2xp33_l

Written by `afmatch time tests/cases/pin_b/l19_nor2_a.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| ff_0p77 | kit's shipped tables | rise | 138.55 | 131.22 | +5.59% | pass | `build/l19_nor2_a/timing/ff_0p77/shipped/run.tcl` | `build/runs/de02b0639b5e36f3c15e` |
| ff_0p77 | kit's shipped tables | fall | 142.45 | 135.17 | +5.38% | pass | `build/l19_nor2_a/timing/ff_0p77/shipped/run.tcl` | `build/runs/9e6d12765571b8af5efc` |
| ff_0p77 | our kit-cell libraries | rise | 129.78 | 131.21 | -1.09% | pass | `build/l19_nor2_a/timing/ff_0p77/own/run.tcl` | `build/runs/1875f4b7f078152217b2` |
| ff_0p77 | our kit-cell libraries | fall | 133.73 | 134.47 | -0.55% | pass | `build/l19_nor2_a/timing/ff_0p77/own/run.tcl` | `build/runs/1875f4b7f078152217b2` |
| ff_0p77 | our macro library | rise | 131.12 | 131.21 | -0.06% | pass | `build/l19_nor2_a/timing/ff_0p77/macro/run.tcl` | `build/runs/1875f4b7f078152217b2` |
| ff_0p77 | our macro library | fall | 135.07 | 134.47 | +0.45% | pass | `build/l19_nor2_a/timing/ff_0p77/macro/run.tcl` | `build/runs/1875f4b7f078152217b2` |
