# Path delay of afm_n19_x1_b_nor2xp33_l

Written by `afmatch time tests/cases/pin_b/l19_x1.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p60 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p60 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p60 | our kit-cell libraries | rise | 204.82 | 215.73 | -5.06% | pass | `build/pin_b_l19_x1/timing/tt_0p60/own/run.tcl` | `build/runs/0ec2cc670c9054c2b7c9` |
| tt_0p60 | our kit-cell libraries | fall | 201.99 | 213.37 | -5.33% | pass | `build/pin_b_l19_x1/timing/tt_0p60/own/run.tcl` | `build/runs/0ec2cc670c9054c2b7c9` |
| tt_0p60 | our macro library | rise | 215.24 | 215.73 | -0.23% | pass | `build/pin_b_l19_x1/timing/tt_0p60/macro/run.tcl` | `build/runs/0ec2cc670c9054c2b7c9` |
| tt_0p60 | our macro library | fall | 212.96 | 213.37 | -0.19% | pass | `build/pin_b_l19_x1/timing/tt_0p60/macro/run.tcl` | `build/runs/0ec2cc670c9054c2b7c9` |

Checks not run:

- tt_0p60: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.60 V.
