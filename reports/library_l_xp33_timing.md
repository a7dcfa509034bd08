# Path delay of afm_n20_xp33_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_xp33.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 207.96 | 200.89 | +3.52% | pass | `build/library_l_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/b904099a82953c68b4fc` |
| tt_0p70 | kit's shipped tables | fall | 213.06 | 205.28 | +3.79% | pass | `build/library_l_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/5094fa6fbd07b152d9bc` |
| tt_0p70 | our kit-cell libraries | rise | 196.77 | 200.88 | -2.05% | pass | `build/library_l_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/a7f3f3168e688628b4f0` |
| tt_0p70 | our kit-cell libraries | fall | 201.36 | 204.22 | -1.41% | pass | `build/library_l_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/a7f3f3168e688628b4f0` |
| tt_0p70 | our macro library | rise | 200.84 | 200.88 | -0.02% | pass | `build/library_l_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/a7f3f3168e688628b4f0` |
| tt_0p70 | our macro library | fall | 205.14 | 204.22 | +0.45% | pass | `build/library_l_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/a7f3f3168e688628b4f0` |
| ss_0p63 | kit's shipped tables | rise | 296.69 | 291.43 | +1.80% | pass | `build/library_l_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/ca8fbae5fd9b7781896d` |
| ss_0p63 | kit's shipped tables | fall | 302.96 | 296.55 | +2.16% | pass | `build/library_l_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/eaa5073c864e8383ba68` |
| ss_0p63 | our kit-cell libraries | rise | 283.76 | 291.43 | -2.63% | pass | `build/library_l_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/6756ba27211100aaa785` |
| ss_0p63 | our kit-cell libraries | fall | 289.49 | 296.25 | -2.28% | pass | `build/library_l_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/6756ba27211100aaa785` |
| ss_0p63 | our macro library | rise | 291.39 | 291.43 | -0.01% | pass | `build/library_l_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/6756ba27211100aaa785` |
| ss_0p63 | our macro library | fall | 296.45 | 296.25 | +0.07% | pass | `build/library_l_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/6756ba27211100aaa785` |
| ff_0p77 | kit's shipped tables | rise | 156.93 | 149.44 | +5.02% | pass | `build/library_l_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/b2a6b18feb7d72538f6c` |
| ff_0p77 | kit's shipped tables | fall | 161.29 | 153.42 | +5.13% | pass | `build/library_l_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/ed5b5010feb0626bd00c` |
| ff_0p77 | our kit-cell libraries | rise | 147.94 | 149.43 | -1.00% | pass | `build/library_l_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/a7686bf99f7deb36fecf` |
| ff_0p77 | our kit-cell libraries | fall | 151.76 | 152.54 | -0.51% | pass | `build/library_l_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/a7686bf99f7deb36fecf` |
| ff_0p77 | our macro library | rise | 149.40 | 149.43 | -0.02% | pass | `build/library_l_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/a7686bf99f7deb36fecf` |
| ff_0p77 | our macro library | fall | 153.34 | 152.54 | +0.53% | pass | `build/library_l_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/a7686bf99f7deb36fecf` |
