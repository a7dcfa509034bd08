# Path delay and pin capacitance of afm_n20_x2_a_nand2xp5_sl

Written by `afmatch time requests/library/library_sl_x2.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | kit's shipped tables | rise | 169.86 | 159.53 | +6.47% | pass | `build/library_sl_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/168600b4dbad8bee8a90` |
| tt_0p70 | kit's shipped tables | fall | 175.49 | 165.11 | +6.29% | pass | `build/library_sl_x2/timing/tt_0p70/shipped/run.tcl` | `build/runs/242904ed1d33884290d7` |
| tt_0p70 | our kit-cell libraries | rise | 161.78 | 159.53 | +1.41% | pass | `build/library_sl_x2/timing/tt_0p70/own/run.tcl` | `build/runs/097d32fc25187544cef7` |
| tt_0p70 | our kit-cell libraries | fall | 166.93 | 164.64 | +1.39% | pass | `build/library_sl_x2/timing/tt_0p70/own/run.tcl` | `build/runs/097d32fc25187544cef7` |
| tt_0p70 | our macro library | rise | 159.43 | 159.53 | -0.07% | pass | `build/library_sl_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/097d32fc25187544cef7` |
| tt_0p70 | our macro library | fall | 164.97 | 164.64 | +0.20% | pass | `build/library_sl_x2/timing/tt_0p70/macro/run.tcl` | `build/runs/097d32fc25187544cef7` |
| ss_0p63 | kit's shipped tables | rise | 232.37 | 221.06 | +5.12% | pass | `build/library_sl_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/1e6c1bee0cde36debe2e` |
| ss_0p63 | kit's shipped tables | fall | 240.03 | 228.23 | +5.17% | pass | `build/library_sl_x2/timing/ss_0p63/shipped/run.tcl` | `build/runs/5befcaa9339993c5d4cc` |
| ss_0p63 | our kit-cell libraries | rise | 223.65 | 221.06 | +1.17% | pass | `build/library_sl_x2/timing/ss_0p63/own/run.tcl` | `build/runs/655a45d1c009fbb04959` |
| ss_0p63 | our kit-cell libraries | fall | 230.71 | 228.21 | +1.09% | pass | `build/library_sl_x2/timing/ss_0p63/own/run.tcl` | `build/runs/655a45d1c009fbb04959` |
| ss_0p63 | our macro library | rise | 220.89 | 221.06 | -0.08% | pass | `build/library_sl_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/655a45d1c009fbb04959` |
| ss_0p63 | our macro library | fall | 228.01 | 228.21 | -0.09% | pass | `build/library_sl_x2/timing/ss_0p63/macro/run.tcl` | `build/runs/655a45d1c009fbb04959` |
| ff_0p77 | kit's shipped tables | rise | 134.15 | 124.58 | +7.68% | pass | `build/library_sl_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/40e8e3bb6eb65e4c215b` |
| ff_0p77 | kit's shipped tables | fall | 138.91 | 129.39 | +7.36% | pass | `build/library_sl_x2/timing/ff_0p77/shipped/run.tcl` | `build/runs/6e7ae5c2b41e84255d57` |
| ff_0p77 | our kit-cell libraries | rise | 127.51 | 124.58 | +2.35% | pass | `build/library_sl_x2/timing/ff_0p77/own/run.tcl` | `build/runs/8f5f760d40d0a0017340` |
| ff_0p77 | our kit-cell libraries | fall | 131.88 | 128.91 | +2.31% | pass | `build/library_sl_x2/timing/ff_0p77/own/run.tcl` | `build/runs/8f5f760d40d0a0017340` |
| ff_0p77 | our macro library | rise | 124.49 | 124.58 | -0.07% | pass | `build/library_sl_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/8f5f760d40d0a0017340` |
| ff_0p77 | our macro library | fall | 129.30 | 128.91 | +0.31% | pass | `build/library_sl_x2/timing/ff_0p77/macro/run.tcl` | `build/runs/8f5f760d40d0a0017340` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | req_in | rise | join_b=1 | 1.6309 | 1.6658 | -2.10% | pass | `build/runs/f4900821736044867658` |
| tt_0p70 | req_in | fall | join_b=1 | 1.6121 | 1.5934 | +1.17% | pass | `build/runs/6712bc65146382f03aa8` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3655 | 0.3680 | -0.68% | pass | `build/runs/c130cf9004bd28844e6b` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3991 | 0.3976 | +0.37% | pass | `build/runs/20850f4d6ca41f32333f` |
| ss_0p63 | req_in | rise | join_b=1 | 1.5188 | 1.5401 | -1.38% | pass | `build/runs/d41d18bf9d2a3aa2154b` |
| ss_0p63 | req_in | fall | join_b=1 | 1.4662 | 1.4478 | +1.27% | pass | `build/runs/bce4a94c916fc1c875da` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3384 | 0.3400 | -0.45% | pass | `build/runs/7e14e2019def1e3f8055` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3658 | 0.3661 | -0.08% | pass | `build/runs/6c51de8fadd836e69119` |
| ff_0p77 | req_in | rise | join_b=1 | 1.8355 | 1.8766 | -2.19% | pass | `build/runs/ec700b5b9ba6ae9b0193` |
| ff_0p77 | req_in | fall | join_b=1 | 1.8501 | 1.8303 | +1.08% | pass | `build/runs/9e664c56b6fa93a1a79a` |
| ff_0p77 | join_b | rise | req_in=1 | 0.4085 | 0.4126 | -1.01% | pass | `build/runs/ea8df082b600b871daf7` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4539 | 0.4518 | +0.48% | pass | `build/runs/61a1beaa7d0b592d148f` |
