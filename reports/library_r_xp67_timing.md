# Path delay of afm_n20_xp67_a_nand2xp5_r

Written by `afmatch time requests/library/library_r_xp67.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 293.86 | 280.30 | +4.84% | pass | `build/library_r_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/66b0721322827a85dbfb` |
| tt_0p70 | kit's shipped tables | fall | 299.04 | 283.70 | +5.41% | pass | `build/library_r_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/8899b11ff48840e23bb8` |
| tt_0p70 | our kit-cell libraries | rise | 266.10 | 280.32 | -5.07% | pass | `build/library_r_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/9dab39fe69d6233bfe9b` |
| tt_0p70 | our kit-cell libraries | fall | 269.81 | 278.48 | -3.11% | pass | `build/library_r_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/9dab39fe69d6233bfe9b` |
| tt_0p70 | our macro library | rise | 280.12 | 280.32 | -0.07% | pass | `build/library_r_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/9dab39fe69d6233bfe9b` |
| tt_0p70 | our macro library | fall | 283.53 | 278.48 | +1.81% | pass | `build/library_r_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/9dab39fe69d6233bfe9b` |
| ss_0p63 | kit's shipped tables | rise | 443.29 | 432.05 | +2.60% | pass | `build/library_r_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/3cafbad2a4fc4280da39` |
| ss_0p63 | kit's shipped tables | fall | 450.17 | 436.22 | +3.20% | pass | `build/library_r_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/918773d184dd7ad6d404` |
| ss_0p63 | our kit-cell libraries | rise | 407.37 | 432.05 | -5.71% | pass | `build/library_r_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/fc3131d2fcb0648f927b` |
| ss_0p63 | our kit-cell libraries | fall | 411.86 | 430.79 | -4.39% | pass | `build/library_r_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/fc3131d2fcb0648f927b` |
| ss_0p63 | our macro library | rise | 431.85 | 432.05 | -0.05% | pass | `build/library_r_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/fc3131d2fcb0648f927b` |
| ss_0p63 | our macro library | fall | 436.11 | 430.79 | +1.23% | pass | `build/library_r_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/fc3131d2fcb0648f927b` |
| ff_0p77 | kit's shipped tables | rise | 210.68 | 197.28 | +6.79% | pass | `build/library_r_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/bcff09c6fe0f4325c0cd` |
| ff_0p77 | kit's shipped tables | fall | 214.70 | 200.42 | +7.13% | pass | `build/library_r_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/0ec811065e3283366be4` |
| ff_0p77 | our kit-cell libraries | rise | 190.47 | 197.28 | -3.45% | pass | `build/library_r_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/5df489b153e65071e80b` |
| ff_0p77 | our kit-cell libraries | fall | 193.61 | 197.02 | -1.73% | pass | `build/library_r_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/5df489b153e65071e80b` |
| ff_0p77 | our macro library | rise | 197.13 | 197.28 | -0.08% | pass | `build/library_r_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/5df489b153e65071e80b` |
| ff_0p77 | our macro library | fall | 200.21 | 197.02 | +1.62% | pass | `build/library_r_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/5df489b153e65071e80b` |
