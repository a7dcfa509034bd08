# Path delay of afm_n20_xp5_b_nand2xp5_r

Written by `afmatch time requests/pin_b.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 228.92 | 209.44 | +9.30% | pass | `build/pin_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/52198474360640ccab61` |
| tt_0p70 | kit's shipped tables | fall | 231.97 | 211.54 | +9.66% | pass | `build/pin_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/47e8eaf3ba97fe1103e1` |
| tt_0p70 | our kit-cell libraries | rise | 198.06 | 209.44 | -5.43% | pass | `build/pin_b/timing/tt_0p70/own/run.tcl` | `build/runs/428af96579a116d4c15b` |
| tt_0p70 | our kit-cell libraries | fall | 200.44 | 211.54 | -5.25% | pass | `build/pin_b/timing/tt_0p70/own/run.tcl` | `build/runs/428af96579a116d4c15b` |
| tt_0p70 | our macro library | rise | 209.26 | 209.44 | -0.09% | pass | `build/pin_b/timing/tt_0p70/macro/run.tcl` | `build/runs/428af96579a116d4c15b` |
| tt_0p70 | our macro library | fall | 211.35 | 211.54 | -0.09% | pass | `build/pin_b/timing/tt_0p70/macro/run.tcl` | `build/runs/428af96579a116d4c15b` |
