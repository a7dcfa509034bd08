# Path delay of afm_n19_xp5_b_nand2xp5_l

Written by `afmatch time tests/cases/srbdhf/unlike_ci_pin_b.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 176.17 | 157.09 | +12.14% | MISS | `build/bench_l19_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/566c7a62db7c1fdbfdd0` |
| tt_0p70 | kit's shipped tables | fall | 175.46 | 156.32 | +12.24% | MISS | `build/bench_l19_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/537c3d84ad3a1af3cdc7` |
| tt_0p70 | our kit-cell libraries | rise | 151.58 | 157.09 | -3.51% | pass | `build/bench_l19_b/timing/tt_0p70/own/run.tcl` | `build/runs/08b002aa725756e1edb7` |
| tt_0p70 | our kit-cell libraries | fall | 150.64 | 156.23 | -3.57% | pass | `build/bench_l19_b/timing/tt_0p70/own/run.tcl` | `build/runs/08b002aa725756e1edb7` |
| tt_0p70 | our macro library | rise | 157.00 | 157.09 | -0.06% | pass | `build/bench_l19_b/timing/tt_0p70/macro/run.tcl` | `build/runs/08b002aa725756e1edb7` |
| tt_0p70 | our macro library | fall | 156.22 | 156.23 | -0.00% | pass | `build/bench_l19_b/timing/tt_0p70/macro/run.tcl` | `build/runs/08b002aa725756e1edb7` |
