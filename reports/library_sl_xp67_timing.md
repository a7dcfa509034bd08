# Path delay and pin capacitance of afm_n20_xp67_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_xp67.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 191.67 | 179.41 | +6.83% | pass | `build/library_sl_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/86a808fec20fd3517c46` |
| tt_0p70 | kit's shipped tables | fall | 197.32 | 184.84 | +6.75% | pass | `build/library_sl_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/3705cdafed7304aa7fe5` |
| tt_0p70 | our kit-cell libraries | rise | 177.48 | 179.42 | -1.08% | pass | `build/library_sl_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/bf206afa8eb678241e71` |
| tt_0p70 | our kit-cell libraries | fall | 182.51 | 184.21 | -0.92% | pass | `build/library_sl_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/bf206afa8eb678241e71` |
| tt_0p70 | our macro library | rise | 179.34 | 179.42 | -0.04% | pass | `build/library_sl_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/bf206afa8eb678241e71` |
| tt_0p70 | our macro library | fall | 184.72 | 184.21 | +0.27% | pass | `build/library_sl_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/bf206afa8eb678241e71` |
| ss_0p63 | kit's shipped tables | rise | 266.13 | 251.90 | +5.65% | pass | `build/library_sl_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/0e3733a2fba2dfc3bcee` |
| ss_0p63 | kit's shipped tables | fall | 273.48 | 258.64 | +5.74% | pass | `build/library_sl_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/1dd7ed1c3c7e744992e7` |
| ss_0p63 | our kit-cell libraries | rise | 248.80 | 251.90 | -1.23% | pass | `build/library_sl_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/f04ca576dfb92ce65bce` |
| ss_0p63 | our kit-cell libraries | fall | 255.38 | 258.60 | -1.25% | pass | `build/library_sl_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/f04ca576dfb92ce65bce` |
| ss_0p63 | our macro library | rise | 251.76 | 251.90 | -0.06% | pass | `build/library_sl_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/f04ca576dfb92ce65bce` |
| ss_0p63 | our macro library | fall | 258.47 | 258.60 | -0.05% | pass | `build/library_sl_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/f04ca576dfb92ce65bce` |
| ff_0p77 | kit's shipped tables | rise | 149.30 | 137.88 | +8.28% | pass | `build/library_sl_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/e315459216bf18b93e17` |
| ff_0p77 | kit's shipped tables | fall | 154.04 | 142.67 | +7.97% | pass | `build/library_sl_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/727f2dd7c17254b39c70` |
| ff_0p77 | our kit-cell libraries | rise | 137.86 | 137.89 | -0.02% | pass | `build/library_sl_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/32568ccbcfa168cba8ac` |
| ff_0p77 | our kit-cell libraries | fall | 142.11 | 142.05 | +0.04% | pass | `build/library_sl_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/32568ccbcfa168cba8ac` |
| ff_0p77 | our macro library | rise | 137.82 | 137.89 | -0.05% | pass | `build/library_sl_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/32568ccbcfa168cba8ac` |
| ff_0p77 | our macro library | fall | 142.61 | 142.05 | +0.39% | pass | `build/library_sl_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/32568ccbcfa168cba8ac` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.5732 | 0.5704 | +0.49% | pass | `build/runs/e79bf8e5c9bc514b0ac2` |
| tt_0p70 | req_in | fall | join_b=1 | 0.5977 | 0.5961 | +0.26% | pass | `build/runs/566124cfea80bc82f2de` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3655 | 0.3678 | -0.63% | pass | `build/runs/a89083f3619aa9bf3679` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3991 | 0.3975 | +0.40% | pass | `build/runs/265a3e3828070986d2e7` |
| ss_0p63 | req_in | rise | join_b=1 | 0.5384 | 0.5312 | +1.35% | pass | `build/runs/1353575ad4c6bf2ef7a6` |
| ss_0p63 | req_in | fall | join_b=1 | 0.5504 | 0.5491 | +0.24% | pass | `build/runs/9297daa96080bc69f515` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3384 | 0.3398 | -0.40% | pass | `build/runs/7d3a1c4ea8fb5046e06f` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3658 | 0.3660 | -0.04% | pass | `build/runs/a909ad27490631e89ae9` |
| ff_0p77 | req_in | rise | join_b=1 | 0.6418 | 0.6513 | -1.45% | pass | `build/runs/dceb7b6ab581b31f018d` |
| ff_0p77 | req_in | fall | join_b=1 | 0.6744 | 0.6722 | +0.33% | pass | `build/runs/cce10a541d3ba733f2f7` |
| ff_0p77 | join_b | rise | req_in=1 | 0.4085 | 0.4124 | -0.94% | pass | `build/runs/2db269d8f51cb3aa5f71` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4539 | 0.4517 | +0.51% | pass | `build/runs/ab014069967904f4ea8d` |
