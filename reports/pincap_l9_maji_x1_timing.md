# Path delay and pin capacitance of afm_n9_x1_a_majixp5_l

Written by `afmatch time tests/cases/pin_capacitance/l9_maji_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 110.35 | 106.04 | +4.06% | pass | `build/pincap_l9_maji_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/224b0794c480746823fe` |
| tt_0p70 | kit's shipped tables | fall | 111.69 | 107.14 | +4.24% | pass | `build/pincap_l9_maji_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/cb7b2a35880aeae8b468` |
| tt_0p70 | our kit-cell libraries | rise | 104.58 | 106.66 | -1.95% | pass | `build/pincap_l9_maji_x1/timing/tt_0p70/own/run.tcl` | `build/runs/ef55d057fcd93085d13e` |
| tt_0p70 | our kit-cell libraries | fall | 105.30 | 106.02 | -0.67% | pass | `build/pincap_l9_maji_x1/timing/tt_0p70/own/run.tcl` | `build/runs/4377edb75bf9ff496f6f` |
| tt_0p70 | our macro library | rise | 106.51 | 106.66 | -0.14% | pass | `build/pincap_l9_maji_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/ef55d057fcd93085d13e` |
| tt_0p70 | our macro library | fall | 106.94 | 106.02 | +0.87% | pass | `build/pincap_l9_maji_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/4377edb75bf9ff496f6f` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | none (front segment) | 0.6864 | 0.6758 | +1.57% | pass | `build/runs/c3f522d5c1d9073f9c73` |
| tt_0p70 | req_in | fall | none (front segment) | 0.7752 | 0.7717 | +0.46% | pass | `build/runs/36e483e1656d9037132f` |
| tt_0p70 | join_b | rise | req_in=1 join_c=1 | 0.8428 | 0.8435 | -0.08% | pass | `build/runs/4eb599fef70639abb49e` |
| tt_0p70 | join_b | rise | req_in=0 join_c=0 | 0.8428 | 0.8339 | +1.07% | pass | `build/runs/a5a32d37b863793d5949` |
| tt_0p70 | join_b | fall | req_in=1 join_c=1 | 0.8509 | 0.8266 | +2.93% | pass | `build/runs/c39c5d5b831c24c60215` |
| tt_0p70 | join_b | fall | req_in=0 join_c=0 | 0.8509 | 0.8503 | +0.06% | pass | `build/runs/3738659ca0d083a76efc` |
| tt_0p70 | join_c | rise | req_in=1 join_b=1 | 0.8632 | 0.8706 | -0.84% | pass | `build/runs/7b6ac22debe6d63774e5` |
| tt_0p70 | join_c | rise | req_in=0 join_b=0 | 0.8632 | 0.8574 | +0.68% | pass | `build/runs/b18ee3aa06dc42d3d075` |
| tt_0p70 | join_c | fall | req_in=1 join_b=1 | 0.8596 | 0.8425 | +2.03% | pass | `build/runs/7ec69eba8791316fe4b4` |
| tt_0p70 | join_c | fall | req_in=0 join_b=0 | 0.8596 | 0.8598 | -0.02% | pass | `build/runs/e9ed98fded317ad6f00f` |
