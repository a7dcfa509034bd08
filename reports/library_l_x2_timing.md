# Path delay and pin capacitance of afm_n20_x2_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_x2.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 203.00 | 193.10 | +5.13% | pass | `build/library_l_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/96e23d8a8276b4ff1cc1` |
| tt_0p70 | kit's shipped tables | fall | 208.53 | 198.11 | +5.26% | pass | `build/library_l_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/ad2cd70e4e72556b36c1` |
| tt_0p70 | our kit-cell libraries | rise | 191.65 | 193.10 | -0.75% | pass | `build/library_l_x2/timing/tt_0p70/own/run.tcl` | `build/runs/2765a010023dcecfd5de` |
| tt_0p70 | our kit-cell libraries | fall | 196.34 | 196.07 | +0.14% | pass | `build/library_l_x2/timing/tt_0p70/own/run.tcl` | `build/runs/2765a010023dcecfd5de` |
| tt_0p70 | our macro library | rise | 192.93 | 193.10 | -0.09% | pass | `build/library_l_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/2765a010023dcecfd5de` |
| tt_0p70 | our macro library | fall | 197.88 | 196.07 | +0.92% | pass | `build/library_l_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/2765a010023dcecfd5de` |
| ss_0p63 | kit's shipped tables | rise | 288.01 | 277.95 | +3.62% | pass | `build/library_l_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/56142e523a5027230b29` |
| ss_0p63 | kit's shipped tables | fall | 295.87 | 284.60 | +3.96% | pass | `build/library_l_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/5d0db4e4bedb8a191c11` |
| ss_0p63 | our kit-cell libraries | rise | 274.66 | 277.95 | -1.19% | pass | `build/library_l_x2/timing/ss_0p63/own/run.tcl` | `build/runs/2c4fb0c7c5e8f6b69d80` |
| ss_0p63 | our kit-cell libraries | fall | 281.31 | 283.59 | -0.81% | pass | `build/library_l_x2/timing/ss_0p63/own/run.tcl` | `build/runs/2c4fb0c7c5e8f6b69d80` |
| ss_0p63 | our macro library | rise | 277.70 | 277.95 | -0.09% | pass | `build/library_l_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/2c4fb0c7c5e8f6b69d80` |
| ss_0p63 | our macro library | fall | 284.33 | 283.59 | +0.26% | pass | `build/library_l_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/2c4fb0c7c5e8f6b69d80` |
| ff_0p77 | kit's shipped tables | rise | 154.49 | 144.91 | +6.61% | pass | `build/library_l_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/63b451a506d6b3770113` |
| ff_0p77 | kit's shipped tables | fall | 158.79 | 149.09 | +6.51% | pass | `build/library_l_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/b0c1812395f946a113c7` |
| ff_0p77 | our kit-cell libraries | rise | 146.04 | 144.91 | +0.77% | pass | `build/library_l_x2/timing/ff_0p77/own/run.tcl` | `build/runs/4284c1a87906be39653e` |
| ff_0p77 | our kit-cell libraries | fall | 149.72 | 147.47 | +1.53% | pass | `build/library_l_x2/timing/ff_0p77/own/run.tcl` | `build/runs/4284c1a87906be39653e` |
| ff_0p77 | our macro library | rise | 144.80 | 144.91 | -0.08% | pass | `build/library_l_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/4284c1a87906be39653e` |
| ff_0p77 | our macro library | fall | 148.95 | 147.47 | +1.00% | pass | `build/library_l_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/4284c1a87906be39653e` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 1.4149 | 1.4070 | +0.56% | pass | `build/runs/ca9c04f16e26dcdf5dcc` |
| tt_0p70 | req_in | fall | join_b=1 | 1.5364 | 1.5197 | +1.10% | pass | `build/runs/1ec8f84724e84be6858d` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3491 | 0.3506 | -0.44% | pass | `build/runs/b2d8bb78f0e89c58a15a` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3797 | 0.3786 | +0.27% | pass | `build/runs/cbc9a8f9ecadb64da685` |
| ss_0p63 | req_in | rise | join_b=1 | 1.3182 | 1.2993 | +1.45% | pass | `build/runs/c5cfe9517039d4fe76d6` |
| ss_0p63 | req_in | fall | join_b=1 | 1.3963 | 1.3797 | +1.20% | pass | `build/runs/765dec9f41819d7002ef` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3242 | 0.3250 | -0.25% | pass | `build/runs/abc49980cf1cbb73bad6` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3483 | 0.3484 | -0.05% | pass | `build/runs/32b923655a3e4dc0b72a` |
| ff_0p77 | req_in | rise | join_b=1 | 1.6278 | 1.6600 | -1.94% | pass | `build/runs/9f8ce18a74b04ce3e3a1` |
| ff_0p77 | req_in | fall | join_b=1 | 1.7602 | 1.7406 | +1.13% | pass | `build/runs/93ad27881c3eca4ac29d` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3879 | 0.3914 | -0.87% | pass | `build/runs/13ac6ab6b908c9e3a2c5` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4294 | 0.4273 | +0.48% | pass | `build/runs/1ef5d171f3e82425ef59` |
