# Path delay and pin capacitance of afm_n19_x1_b_nor2xp33_l

Written by `afmatch time tests/cases/pin_b/l19_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 211.73 | 215.73 | -1.86% | pass | `build/pin_b_l19_x1/timing/tt_0p60/own/run.tcl` | `build/runs/772eeff9ce10f428b20e` |
| tt_0p60 | our kit-cell libraries | fall | 208.88 | 213.37 | -2.10% | pass | `build/pin_b_l19_x1/timing/tt_0p60/own/run.tcl` | `build/runs/772eeff9ce10f428b20e` |
| tt_0p60 | our macro library | rise | 215.24 | 215.73 | -0.23% | pass | `build/pin_b_l19_x1/timing/tt_0p60/macro/run.tcl` | `build/runs/772eeff9ce10f428b20e` |
| tt_0p60 | our macro library | fall | 212.96 | 213.37 | -0.19% | pass | `build/pin_b_l19_x1/timing/tt_0p60/macro/run.tcl` | `build/runs/772eeff9ce10f428b20e` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p60 | req_in | rise | join_b=0 | 0.6262 | 0.6124 | +2.26% | pass | `build/runs/f6164fd44b406f1400ea` |
| tt_0p60 | req_in | fall | join_b=0 | 0.7115 | 0.6960 | +2.23% | pass | `build/runs/d87b30571ef35cdb83b9` |
| tt_0p60 | join_b | rise | req_in=1 | 0.2595 | 0.2605 | -0.39% | pass | `build/runs/d03f0f9bc0747614b9e6` |
| tt_0p60 | join_b | fall | req_in=1 | 0.2318 | 0.2323 | -0.19% | pass | `build/runs/64a8740af7c884d21fc9` |

Checks not run:

- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
