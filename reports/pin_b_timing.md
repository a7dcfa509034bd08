# Path delay and pin capacitance of afm_n20_xp5_b_nand2xp5_r

Written by `afmatch time requests/pin_b.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 228.92 | 209.44 | +9.30% | pass | `build/pin_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/91683a7dcdfbcc2ddd36` |
| tt_0p70 | kit's shipped tables | fall | 231.97 | 211.54 | +9.66% | pass | `build/pin_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/f24ad51dc141c46658b0` |
| tt_0p70 | our kit-cell libraries | rise | 201.50 | 209.44 | -3.79% | pass | `build/pin_b/timing/tt_0p70/own/run.tcl` | `build/runs/9aabd65c4c3dc2b50c27` |
| tt_0p70 | our kit-cell libraries | fall | 203.79 | 211.54 | -3.66% | pass | `build/pin_b/timing/tt_0p70/own/run.tcl` | `build/runs/9aabd65c4c3dc2b50c27` |
| tt_0p70 | our macro library | rise | 209.26 | 209.44 | -0.09% | pass | `build/pin_b/timing/tt_0p70/macro/run.tcl` | `build/runs/9aabd65c4c3dc2b50c27` |
| tt_0p70 | our macro library | fall | 211.35 | 211.54 | -0.09% | pass | `build/pin_b/timing/tt_0p70/macro/run.tcl` | `build/runs/9aabd65c4c3dc2b50c27` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.3317 | 0.3320 | -0.09% | pass | `build/runs/f76d0f5fe8b0cc80728c` |
| tt_0p70 | req_in | fall | join_b=1 | 0.3583 | 0.3559 | +0.66% | pass | `build/runs/fe14ec7ef5bbf7551a6f` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3366 | -0.32% | pass | `build/runs/be82d6982b23ec42f61f` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3624 | +0.19% | pass | `build/runs/2632eaa8f4ff39b8bee1` |
