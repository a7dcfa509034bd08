# Path delay and pin capacitance of afm_n19_xp5_b_nand2xp5_l

Written by `afmatch time tests/cases/srbdhf/unlike_ci_pin_b.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 176.17 | 157.09 | +12.14% | MISS | `build/bench_l19_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/8d7f0d113f96318021a2` |
| tt_0p70 | kit's shipped tables | fall | 175.46 | 156.32 | +12.24% | MISS | `build/bench_l19_b/timing/tt_0p70/shipped/run.tcl` | `build/runs/5df6c4298164047ee070` |
| tt_0p70 | our kit-cell libraries | rise | 154.86 | 157.09 | -1.42% | pass | `build/bench_l19_b/timing/tt_0p70/own/run.tcl` | `build/runs/433828ce996aa24e4c9e` |
| tt_0p70 | our kit-cell libraries | fall | 154.00 | 156.23 | -1.43% | pass | `build/bench_l19_b/timing/tt_0p70/own/run.tcl` | `build/runs/433828ce996aa24e4c9e` |
| tt_0p70 | our macro library | rise | 157.00 | 157.09 | -0.06% | pass | `build/bench_l19_b/timing/tt_0p70/macro/run.tcl` | `build/runs/433828ce996aa24e4c9e` |
| tt_0p70 | our macro library | fall | 156.22 | 156.23 | -0.00% | pass | `build/bench_l19_b/timing/tt_0p70/macro/run.tcl` | `build/runs/433828ce996aa24e4c9e` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.3495 | 0.3492 | +0.08% | pass | `build/runs/49807eab6fa37fb24f2d` |
| tt_0p70 | req_in | fall | join_b=1 | 0.3780 | 0.3735 | +1.20% | pass | `build/runs/edc945386cacdeddfc32` |
| tt_0p70 | join_b | rise | req_in=0 | 0.3491 | 0.3504 | -0.36% | pass | `build/runs/6ac9c48dc06d4dc89426` |
| tt_0p70 | join_b | fall | req_in=0 | 0.3797 | 0.3784 | +0.33% | pass | `build/runs/3fcd56ff5533a32f24e3` |
