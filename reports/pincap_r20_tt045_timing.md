# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_r

Written by `afmatch time tests/cases/pin_capacitance/r20_tt045.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p45 | our kit-cell libraries | rise | 617.36 | 654.77 | -5.71% | pass | `build/pincap_r20_tt045/timing/tt_0p45/own/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our kit-cell libraries | fall | 617.18 | 645.85 | -4.44% | pass | `build/pincap_r20_tt045/timing/tt_0p45/own/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our macro library | rise | 654.82 | 654.77 | +0.01% | pass | `build/pincap_r20_tt045/timing/tt_0p45/macro/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our macro library | fall | 654.22 | 645.85 | +1.30% | pass | `build/pincap_r20_tt045/timing/tt_0p45/macro/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | req_in | rise | none (front segment) | 0.3017 | 0.3014 | +0.10% | pass | `build/runs/eb50756003121b88ecec` |
| tt_0p45 | req_in | fall | none (front segment) | 0.3272 | 0.3288 | -0.47% | pass | `build/runs/8a0f49ef74bb689a298f` |
| tt_0p45 | join_b | rise | req_in=1 | 0.3022 | 0.3021 | +0.04% | pass | `build/runs/631d0688c845e5f8001f` |
| tt_0p45 | join_b | fall | req_in=1 | 0.3089 | 0.3092 | -0.12% | pass | `build/runs/4694b93e4ea1ea263fe9` |

Checks not run:

- tt_0p45: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.45 V.
