# Path delay of afm_n20_xp33_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_xp33.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 265.91 | 258.80 | +2.75% | pass | `build/library_r_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/7bbfa79da12bd9e1e7dd` |
| tt_0p70 | kit's shipped tables | fall | 270.08 | 261.75 | +3.18% | pass | `build/library_r_xp33/timing/tt_0p70/shipped/run.tcl` | `build/runs/01ca581ba5da550279f0` |
| tt_0p70 | our kit-cell libraries | rise | 251.62 | 258.80 | -2.77% | pass | `build/library_r_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/654591036e495b4c0a96` |
| tt_0p70 | our kit-cell libraries | fall | 255.26 | 259.18 | -1.51% | pass | `build/library_r_xp33/timing/tt_0p70/own/run.tcl` | `build/runs/654591036e495b4c0a96` |
| tt_0p70 | our macro library | rise | 258.76 | 258.80 | -0.02% | pass | `build/library_r_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/654591036e495b4c0a96` |
| tt_0p70 | our macro library | fall | 261.62 | 259.18 | +0.94% | pass | `build/library_r_xp33/timing/tt_0p70/macro/run.tcl` | `build/runs/654591036e495b4c0a96` |
| ss_0p63 | kit's shipped tables | rise | 398.53 | 397.14 | +0.35% | pass | `build/library_r_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/bb57c0bc3520ba43b742` |
| ss_0p63 | kit's shipped tables | fall | 403.38 | 399.88 | +0.87% | pass | `build/library_r_xp33/timing/ss_0p63/shipped/run.tcl` | `build/runs/d26a5b046bad3d05bc36` |
| ss_0p63 | our kit-cell libraries | rise | 384.47 | 397.12 | -3.18% | pass | `build/library_r_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/29cdd0d7690be2057858` |
| ss_0p63 | our kit-cell libraries | fall | 388.30 | 397.71 | -2.37% | pass | `build/library_r_xp33/timing/ss_0p63/own/run.tcl` | `build/runs/29cdd0d7690be2057858` |
| ss_0p63 | our macro library | rise | 397.16 | 397.12 | +0.01% | pass | `build/library_r_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/29cdd0d7690be2057858` |
| ss_0p63 | our macro library | fall | 399.88 | 397.71 | +0.55% | pass | `build/library_r_xp33/timing/ss_0p63/macro/run.tcl` | `build/runs/29cdd0d7690be2057858` |
| ff_0p77 | kit's shipped tables | rise | 192.11 | 182.95 | +5.01% | pass | `build/library_r_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/329450bab4694ce13a0b` |
| ff_0p77 | kit's shipped tables | fall | 195.79 | 185.97 | +5.28% | pass | `build/library_r_xp33/timing/ff_0p77/shipped/run.tcl` | `build/runs/f1ed9f19ee582ac746b0` |
| ff_0p77 | our kit-cell libraries | rise | 180.18 | 182.94 | -1.51% | pass | `build/library_r_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/7d344b404de8fa7d93b2` |
| ff_0p77 | our kit-cell libraries | fall | 183.40 | 184.25 | -0.46% | pass | `build/library_r_xp33/timing/ff_0p77/own/run.tcl` | `build/runs/7d344b404de8fa7d93b2` |
| ff_0p77 | our macro library | rise | 182.90 | 182.94 | -0.02% | pass | `build/library_r_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/7d344b404de8fa7d93b2` |
| ff_0p77 | our macro library | fall | 185.80 | 184.25 | +0.84% | pass | `build/library_r_xp33/timing/ff_0p77/macro/run.tcl` | `build/runs/7d344b404de8fa7d93b2` |
