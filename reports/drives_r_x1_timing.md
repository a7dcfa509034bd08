# Path delay of afm_n20_x1_a_nand2xp5_r

Written by `afmatch time tests/cases/drives/r_x1_studies.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 263.87 | 253.04 | +4.28% | pass | `build/drives_r_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/a5b4d9d24a83f3664a6e` |
| tt_0p70 | kit's shipped tables | fall | 269.18 | 256.68 | +4.87% | pass | `build/drives_r_x1/timing/tt_0p70/shipped/run.tcl` | `build/runs/8b084a6a77cd9136200a` |
| tt_0p70 | our kit-cell libraries | rise | 241.04 | 253.05 | -4.75% | pass | `build/drives_r_x1/timing/tt_0p70/own/run.tcl` | `build/runs/b7ebe5d43dd52ce617de` |
| tt_0p70 | our kit-cell libraries | fall | 244.73 | 251.88 | -2.84% | pass | `build/drives_r_x1/timing/tt_0p70/own/run.tcl` | `build/runs/b7ebe5d43dd52ce617de` |
| tt_0p70 | our macro library | rise | 252.83 | 253.05 | -0.09% | pass | `build/drives_r_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/b7ebe5d43dd52ce617de` |
| tt_0p70 | our macro library | fall | 256.46 | 251.88 | +1.82% | pass | `build/drives_r_x1/timing/tt_0p70/macro/run.tcl` | `build/runs/b7ebe5d43dd52ce617de` |
