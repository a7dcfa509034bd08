# Path delay of afm_n19_xp5_a_nand2xp5_l

Written by `afmatch time tests/cases/srbdhf/unlike_ci.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 172.57 | 164.77 | +4.73% | pass | `build/bench_l19/timing/tt_0p70/shipped/run.tcl` | `build/runs/ea131ba11dd9cc4d1250` |
| tt_0p70 | kit's shipped tables | fall | 174.58 | 166.52 | +4.83% | pass | `build/bench_l19/timing/tt_0p70/shipped/run.tcl` | `build/runs/9103100d45e83e4f3e86` |
| tt_0p70 | our kit-cell libraries | rise | 161.91 | 164.76 | -1.73% | pass | `build/bench_l19/timing/tt_0p70/own/run.tcl` | `build/runs/00532d08ba5ce92c50b0` |
| tt_0p70 | our kit-cell libraries | fall | 163.47 | 165.56 | -1.26% | pass | `build/bench_l19/timing/tt_0p70/own/run.tcl` | `build/runs/00532d08ba5ce92c50b0` |
| tt_0p70 | our macro library | rise | 164.68 | 164.76 | -0.05% | pass | `build/bench_l19/timing/tt_0p70/macro/run.tcl` | `build/runs/00532d08ba5ce92c50b0` |
| tt_0p70 | our macro library | fall | 166.39 | 165.56 | +0.50% | pass | `build/bench_l19/timing/tt_0p70/macro/run.tcl` | `build/runs/00532d08ba5ce92c50b0` |
| ff_0p77 | kit's shipped tables | rise | 131.13 | 123.61 | +6.08% | pass | `build/bench_l19/timing/ff_0p77/shipped/run.tcl` | `build/runs/3bbdfe253931f004129c` |
| ff_0p77 | kit's shipped tables | fall | 133.59 | 126.02 | +6.00% | pass | `build/bench_l19/timing/ff_0p77/shipped/run.tcl` | `build/runs/9ed9e41d65219a487ab3` |
| ff_0p77 | our kit-cell libraries | rise | 122.15 | 123.61 | -1.17% | pass | `build/bench_l19/timing/ff_0p77/own/run.tcl` | `build/runs/387e4a27c3eac886af4d` |
| ff_0p77 | our kit-cell libraries | fall | 124.31 | 125.22 | -0.73% | pass | `build/bench_l19/timing/ff_0p77/own/run.tcl` | `build/runs/387e4a27c3eac886af4d` |
| ff_0p77 | our macro library | rise | 123.54 | 123.61 | -0.05% | pass | `build/bench_l19/timing/ff_0p77/macro/run.tcl` | `build/runs/387e4a27c3eac886af4d` |
| ff_0p77 | our macro library | fall | 125.94 | 125.22 | +0.57% | pass | `build/bench_l19/timing/ff_0p77/macro/run.tcl` | `build/runs/387e4a27c3eac886af4d` |
