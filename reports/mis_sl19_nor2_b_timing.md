# Path delay and pin capacitance of afm_n19_xp5_b_nor2xp33_sl

Written by `afmatch time tests/cases/mis/sl19_nor2_b.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p55 | our kit-cell libraries | rise | 179.32 | 181.25 | -1.06% | pass | `build/mis_sl19_nor2_b/timing/tt_0p55/own/run.tcl` | `build/runs/077797ea418ecd1505cd` |
| tt_0p55 | our kit-cell libraries | fall | 176.50 | 178.66 | -1.20% | pass | `build/mis_sl19_nor2_b/timing/tt_0p55/own/run.tcl` | `build/runs/077797ea418ecd1505cd` |
| tt_0p55 | our macro library | rise | 181.06 | 181.25 | -0.10% | pass | `build/mis_sl19_nor2_b/timing/tt_0p55/macro/run.tcl` | `build/runs/077797ea418ecd1505cd` |
| tt_0p55 | our macro library | fall | 178.46 | 178.66 | -0.11% | pass | `build/mis_sl19_nor2_b/timing/tt_0p55/macro/run.tcl` | `build/runs/077797ea418ecd1505cd` |
| ff_0p77 | kit's shipped tables | rise | 122.72 | 107.89 | +13.75% | MISS | `build/mis_sl19_nor2_b/timing/ff_0p77/shipped/run.tcl` | `build/runs/b68421ad2fd9a71d3541` |
| ff_0p77 | kit's shipped tables | fall | 125.31 | 110.48 | +13.42% | MISS | `build/mis_sl19_nor2_b/timing/ff_0p77/shipped/run.tcl` | `build/runs/3f27256b8aeae2b2032b` |
| ff_0p77 | our kit-cell libraries | rise | 108.90 | 107.89 | +0.93% | pass | `build/mis_sl19_nor2_b/timing/ff_0p77/own/run.tcl` | `build/runs/d9d934c8b6415505708d` |
| ff_0p77 | our kit-cell libraries | fall | 111.43 | 110.49 | +0.85% | pass | `build/mis_sl19_nor2_b/timing/ff_0p77/own/run.tcl` | `build/runs/d9d934c8b6415505708d` |
| ff_0p77 | our macro library | rise | 107.81 | 107.89 | -0.08% | pass | `build/mis_sl19_nor2_b/timing/ff_0p77/macro/run.tcl` | `build/runs/d9d934c8b6415505708d` |
| ff_0p77 | our macro library | fall | 110.41 | 110.49 | -0.07% | pass | `build/mis_sl19_nor2_b/timing/ff_0p77/macro/run.tcl` | `build/runs/d9d934c8b6415505708d` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p55 | req_in | rise | join_b=0 | 0.3506 | 0.3487 | +0.55% | pass | `build/runs/c71b1aa340c6f0a733bd` |
| tt_0p55 | req_in | fall | join_b=0 | 0.3759 | 0.3722 | +0.99% | pass | `build/runs/ecedaf225601251192ba` |
| tt_0p55 | join_b | rise | req_in=1 | 0.2652 | 0.2669 | -0.62% | pass | `build/runs/7e668479f29938017738` |
| tt_0p55 | join_b | fall | req_in=1 | 0.2375 | 0.2376 | -0.03% | pass | `build/runs/85fc20ea26e58e64d78b` |
| ff_0p77 | req_in | rise | join_b=0 | 0.4151 | 0.4175 | -0.56% | pass | `build/runs/63f5303ff6734c541b49` |
| ff_0p77 | req_in | fall | join_b=0 | 0.4576 | 0.4510 | +1.46% | pass | `build/runs/d979738c4626c9183143` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3102 | 0.3159 | -1.80% | pass | `build/runs/b2b84f6e42ed2085925c` |
| ff_0p77 | join_b | fall | req_in=1 | 0.2687 | 0.2687 | +0.02% | pass | `build/runs/f5bb15fbde463524f78b` |

Checks not run:

- tt_0p55: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.55 V.
