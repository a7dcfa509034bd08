# Path delay of afm_n19_x2_b_nor2xp33_l

Written by `afmatch time tests/cases/drives/l19_x2_b.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 199.43 | 177.61 | +12.28% | MISS | `build/drives_l19_x2_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/0d29f7d88e61fd19e425` |
| tt_0p70 | kit's shipped tables | fall | 200.28 | 178.50 | +12.20% | MISS | `build/drives_l19_x2_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/cf7f2c3840a324d175ea` |
| tt_0p70 | our kit-cell libraries | rise | 170.20 | 177.62 | -4.18% | pass | `build/drives_l19_x2_b/timing/tt_0p70/own/run.tcl` | `build/runs/342228cb2c74946f34eb` |
| tt_0p70 | our kit-cell libraries | fall | 170.62 | 178.51 | -4.42% | pass | `build/drives_l19_x2_b/timing/tt_0p70/own/run.tcl` | `build/runs/342228cb2c74946f34eb` |
| tt_0p70 | our macro library | rise | 177.28 | 177.62 | -0.19% | pass | `build/drives_l19_x2_b/timing/tt_0p70/macro/run.tcl` | `build/runs/342228cb2c74946f34eb` |
| tt_0p70 | our macro library | fall | 178.15 | 178.51 | -0.20% | pass | `build/drives_l19_x2_b/timing/tt_0p70/macro/run.tcl` | `build/runs/342228cb2c74946f34eb` |
| ff_0p77 | kit's shipped tables | rise | 150.70 | 131.08 | +14.96% | MISS | `build/drives_l19_x2_b/timing/ff_0p77/shipped/run.tcl` | `build/runs/d8f6b9ba0d6839e37fa0` |
| ff_0p77 | kit's shipped tables | fall | 153.44 | 133.93 | +14.57% | MISS | `build/drives_l19_x2_b/timing/ff_0p77/shipped/run.tcl` | `build/runs/9002e8a1d87297774d12` |
| ff_0p77 | our kit-cell libraries | rise | 126.39 | 131.08 | -3.58% | pass | `build/drives_l19_x2_b/timing/ff_0p77/own/run.tcl` | `build/runs/368997515ad09605fc0d` |
| ff_0p77 | our kit-cell libraries | fall | 128.88 | 133.93 | -3.77% | pass | `build/drives_l19_x2_b/timing/ff_0p77/own/run.tcl` | `build/runs/368997515ad09605fc0d` |
| ff_0p77 | our macro library | rise | 130.89 | 131.08 | -0.15% | pass | `build/drives_l19_x2_b/timing/ff_0p77/macro/run.tcl` | `build/runs/368997515ad09605fc0d` |
| ff_0p77 | our macro library | fall | 133.71 | 133.93 | -0.16% | pass | `build/drives_l19_x2_b/timing/ff_0p77/macro/run.tcl` | `build/runs/368997515ad09605fc0d` |
