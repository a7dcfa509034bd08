# Path delay and pin capacitance of afm_n19_xp5_a_nand2xp5_r

Written by `afmatch time tests/cases/mis/l19.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 218.47 | 210.71 | +3.68% | pass | `build/mis_l19/timing/tt_0p70/shipped/run.tcl` | `build/runs/36f0caec6cf876d2f11d` |
| tt_0p70 | kit's shipped tables | fall | 220.54 | 212.32 | +3.87% | pass | `build/mis_l19/timing/tt_0p70/shipped/run.tcl` | `build/runs/de7ce9f169481def7176` |
| tt_0p70 | our kit-cell libraries | rise | 206.94 | 210.70 | -1.79% | pass | `build/mis_l19/timing/tt_0p70/own/run.tcl` | `build/runs/a8578f48ef3d2fdcafe8` |
| tt_0p70 | our kit-cell libraries | fall | 208.69 | 210.06 | -0.65% | pass | `build/mis_l19/timing/tt_0p70/own/run.tcl` | `build/runs/a8578f48ef3d2fdcafe8` |
| tt_0p70 | our macro library | rise | 210.57 | 210.70 | -0.07% | pass | `build/mis_l19/timing/tt_0p70/macro/run.tcl` | `build/runs/a8578f48ef3d2fdcafe8` |
| tt_0p70 | our macro library | fall | 212.13 | 210.06 | +0.99% | pass | `build/mis_l19/timing/tt_0p70/macro/run.tcl` | `build/runs/a8578f48ef3d2fdcafe8` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.3420 | 0.3429 | -0.28% | pass | `build/runs/ecf683489cb58744494f` |
| tt_0p70 | req_in | fall | join_b=1 | 0.3894 | 0.3901 | -0.19% | pass | `build/runs/de34029c9b6390cbf2a4` |
| tt_0p70 | join_b | rise | req_in=0 | 0.3355 | 0.3366 | -0.32% | pass | `build/runs/b299404de46e742ff333` |
| tt_0p70 | join_b | fall | req_in=0 | 0.3631 | 0.3624 | +0.19% | pass | `build/runs/0409617267e310d71bfd` |
