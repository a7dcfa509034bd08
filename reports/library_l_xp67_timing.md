# Path delay and pin capacitance of afm_n20_xp67_a_nand2xp5_l

Written by `afmatch time requests/library/library_l_xp67.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 230.55 | 218.26 | +5.63% | pass | `build/library_l_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/5e1c4ae64b177df84c5a` |
| tt_0p70 | kit's shipped tables | fall | 236.15 | 223.01 | +5.89% | pass | `build/library_l_xp67/timing/tt_0p70/shipped/run.tcl` | `build/runs/c419149e3025fdedcd1e` |
| tt_0p70 | our kit-cell libraries | rise | 212.21 | 218.27 | -2.78% | pass | `build/library_l_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/346f83a0c25b67c5944c` |
| tt_0p70 | our kit-cell libraries | fall | 216.90 | 220.53 | -1.65% | pass | `build/library_l_xp67/timing/tt_0p70/own/run.tcl` | `build/runs/346f83a0c25b67c5944c` |
| tt_0p70 | our macro library | rise | 218.12 | 218.27 | -0.07% | pass | `build/library_l_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/346f83a0c25b67c5944c` |
| tt_0p70 | our macro library | fall | 222.81 | 220.53 | +1.03% | pass | `build/library_l_xp67/timing/tt_0p70/macro/run.tcl` | `build/runs/346f83a0c25b67c5944c` |
| ss_0p63 | kit's shipped tables | rise | 329.80 | 318.19 | +3.65% | pass | `build/library_l_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/8bfd50c652509f17ae26` |
| ss_0p63 | kit's shipped tables | fall | 337.17 | 324.23 | +3.99% | pass | `build/library_l_xp67/timing/ss_0p63/shipped/run.tcl` | `build/runs/2f2d0486c524877785d8` |
| ss_0p63 | our kit-cell libraries | rise | 307.57 | 318.20 | -3.34% | pass | `build/library_l_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/b375e9162507696677f2` |
| ss_0p63 | our kit-cell libraries | fall | 313.68 | 322.89 | -2.85% | pass | `build/library_l_xp67/timing/ss_0p63/own/run.tcl` | `build/runs/b375e9162507696677f2` |
| ss_0p63 | our macro library | rise | 318.00 | 318.20 | -0.06% | pass | `build/library_l_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/b375e9162507696677f2` |
| ss_0p63 | our macro library | fall | 324.05 | 322.89 | +0.36% | pass | `build/library_l_xp67/timing/ss_0p63/macro/run.tcl` | `build/runs/b375e9162507696677f2` |
| ff_0p77 | kit's shipped tables | rise | 172.59 | 161.34 | +6.97% | pass | `build/library_l_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/7517a3d7d5903c6b4b84` |
| ff_0p77 | kit's shipped tables | fall | 176.98 | 165.47 | +6.96% | pass | `build/library_l_xp67/timing/ff_0p77/shipped/run.tcl` | `build/runs/f782992b7a0ab0c72cb6` |
| ff_0p77 | our kit-cell libraries | rise | 158.69 | 161.34 | -1.64% | pass | `build/library_l_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/a6cb232ea625415b6a48` |
| ff_0p77 | our kit-cell libraries | fall | 162.40 | 163.53 | -0.69% | pass | `build/library_l_xp67/timing/ff_0p77/own/run.tcl` | `build/runs/a6cb232ea625415b6a48` |
| ff_0p77 | our macro library | rise | 161.26 | 161.34 | -0.05% | pass | `build/library_l_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/a6cb232ea625415b6a48` |
| ff_0p77 | our macro library | fall | 165.34 | 163.53 | +1.11% | pass | `build/library_l_xp67/timing/ff_0p77/macro/run.tcl` | `build/runs/a6cb232ea625415b6a48` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 0.5099 | 0.5048 | +1.02% | pass | `build/runs/f3f4d6a0bc0e92379fd5` |
| tt_0p70 | req_in | fall | join_b=1 | 0.5738 | 0.5731 | +0.12% | pass | `build/runs/99a0dd20bd3e7b091e4f` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3491 | 0.3504 | -0.38% | pass | `build/runs/a0325e6c8bd886b2c6b4` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3797 | 0.3784 | +0.33% | pass | `build/runs/e71e7d7ce5d27b080951` |
| ss_0p63 | req_in | rise | join_b=1 | 0.4806 | 0.4729 | +1.61% | pass | `build/runs/33e77dff151deac56f31` |
| ss_0p63 | req_in | fall | join_b=1 | 0.5278 | 0.5272 | +0.10% | pass | `build/runs/6df5db61f7a0ce273678` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3242 | 0.3248 | -0.19% | pass | `build/runs/3aaf0373d9392312d82d` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3483 | 0.3482 | +0.01% | pass | `build/runs/209b7dab0ad3bb55fbdf` |
| ff_0p77 | req_in | rise | join_b=1 | 0.5694 | 0.5669 | +0.44% | pass | `build/runs/e02bf50bc937ff5f740d` |
| ff_0p77 | req_in | fall | join_b=1 | 0.6468 | 0.6447 | +0.33% | pass | `build/runs/d6d349300c9523f54091` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3879 | 0.3911 | -0.80% | pass | `build/runs/b0785c54c0421581ad59` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4294 | 0.4271 | +0.53% | pass | `build/runs/818db228b7aa1706bcc9` |
