# Path delay and pin capacitance of afm_n20_xp5_a_nand2xp5_r

Written by `afmatch time requests/srbdhf_dvs.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p45 | our kit-cell libraries | rise | 617.36 | 654.77 | -5.71% | pass | `build/srbdhf_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our kit-cell libraries | fall | 617.18 | 645.85 | -4.44% | pass | `build/srbdhf_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our macro library | rise | 654.82 | 654.77 | +0.01% | pass | `build/srbdhf_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p45 | our macro library | fall | 654.22 | 645.85 | +1.30% | pass | `build/srbdhf_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/6f0dd9fedb95c12e5360` |
| tt_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p55 | our kit-cell libraries | rise | 342.38 | 355.99 | -3.82% | pass | `build/srbdhf_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/afcc6e6bda78df538a59` |
| tt_0p55 | our kit-cell libraries | fall | 345.24 | 354.27 | -2.55% | pass | `build/srbdhf_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/afcc6e6bda78df538a59` |
| tt_0p55 | our macro library | rise | 355.96 | 355.99 | -0.01% | pass | `build/srbdhf_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/afcc6e6bda78df538a59` |
| tt_0p55 | our macro library | fall | 358.40 | 354.27 | +1.17% | pass | `build/srbdhf_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/afcc6e6bda78df538a59` |
| tt_0p63 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p63 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p63 | our kit-cell libraries | rise | 256.72 | 264.27 | -2.86% | pass | `build/srbdhf_dvs/timing/tt_0p63/own/run.tcl` | `build/runs/f1314a4a8541a8cc2429` |
| tt_0p63 | our kit-cell libraries | fall | 260.09 | 264.47 | -1.66% | pass | `build/srbdhf_dvs/timing/tt_0p63/own/run.tcl` | `build/runs/f1314a4a8541a8cc2429` |
| tt_0p63 | our macro library | rise | 264.16 | 264.27 | -0.04% | pass | `build/srbdhf_dvs/timing/tt_0p63/macro/run.tcl` | `build/runs/f1314a4a8541a8cc2429` |
| tt_0p63 | our macro library | fall | 267.16 | 264.47 | +1.02% | pass | `build/srbdhf_dvs/timing/tt_0p63/macro/run.tcl` | `build/runs/f1314a4a8541a8cc2429` |
| tt_0p70 | kit's shipped tables | rise | 227.33 | 219.38 | +3.62% | pass | `build/srbdhf_dvs/timing/tt_0p70/shipped/run.tcl` | `build/runs/1b8bd3c2e6e6619753d5` |
| tt_0p70 | kit's shipped tables | fall | 231.74 | 222.74 | +4.04% | pass | `build/srbdhf_dvs/timing/tt_0p70/shipped/run.tcl` | `build/runs/32e2d64e219464b9a394` |
| tt_0p70 | our kit-cell libraries | rise | 215.45 | 219.38 | -1.79% | pass | `build/srbdhf_dvs/timing/tt_0p70/own/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our kit-cell libraries | fall | 218.87 | 220.51 | -0.74% | pass | `build/srbdhf_dvs/timing/tt_0p70/own/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our macro library | rise | 219.26 | 219.38 | -0.06% | pass | `build/srbdhf_dvs/timing/tt_0p70/macro/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p70 | our macro library | fall | 222.53 | 220.51 | +0.92% | pass | `build/srbdhf_dvs/timing/tt_0p70/macro/run.tcl` | `build/runs/c164e7a2c8833039a303` |
| tt_0p77 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p77 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p77 | our kit-cell libraries | rise | 188.49 | 190.47 | -1.04% | pass | `build/srbdhf_dvs/timing/tt_0p77/own/run.tcl` | `build/runs/2ca7d3a00defbc7f3846` |
| tt_0p77 | our kit-cell libraries | fall | 191.93 | 192.22 | -0.15% | pass | `build/srbdhf_dvs/timing/tt_0p77/own/run.tcl` | `build/runs/2ca7d3a00defbc7f3846` |
| tt_0p77 | our macro library | rise | 190.37 | 190.47 | -0.05% | pass | `build/srbdhf_dvs/timing/tt_0p77/macro/run.tcl` | `build/runs/2ca7d3a00defbc7f3846` |
| tt_0p77 | our macro library | fall | 193.86 | 192.22 | +0.85% | pass | `build/srbdhf_dvs/timing/tt_0p77/macro/run.tcl` | `build/runs/2ca7d3a00defbc7f3846` |
| tt_0p85 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p85 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p85 | our kit-cell libraries | rise | 167.85 | 168.46 | -0.36% | pass | `build/srbdhf_dvs/timing/tt_0p85/own/run.tcl` | `build/runs/13cbb505ff4200c74f94` |
| tt_0p85 | our kit-cell libraries | fall | 171.39 | 170.78 | +0.36% | pass | `build/srbdhf_dvs/timing/tt_0p85/own/run.tcl` | `build/runs/13cbb505ff4200c74f94` |
| tt_0p85 | our macro library | rise | 168.40 | 168.46 | -0.04% | pass | `build/srbdhf_dvs/timing/tt_0p85/macro/run.tcl` | `build/runs/13cbb505ff4200c74f94` |
| tt_0p85 | our macro library | fall | 172.13 | 170.78 | +0.79% | pass | `build/srbdhf_dvs/timing/tt_0p85/macro/run.tcl` | `build/runs/13cbb505ff4200c74f94` |
| tt_0p92 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p92 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p92 | our kit-cell libraries | rise | 155.33 | 155.24 | +0.06% | pass | `build/srbdhf_dvs/timing/tt_0p92/own/run.tcl` | `build/runs/632e3f3eb9f7dbab134d` |
| tt_0p92 | our kit-cell libraries | fall | 159.08 | 158.03 | +0.67% | pass | `build/srbdhf_dvs/timing/tt_0p92/own/run.tcl` | `build/runs/632e3f3eb9f7dbab134d` |
| tt_0p92 | our macro library | rise | 155.18 | 155.24 | -0.04% | pass | `build/srbdhf_dvs/timing/tt_0p92/macro/run.tcl` | `build/runs/632e3f3eb9f7dbab134d` |
| tt_0p92 | our macro library | fall | 159.19 | 158.03 | +0.73% | pass | `build/srbdhf_dvs/timing/tt_0p92/macro/run.tcl` | `build/runs/632e3f3eb9f7dbab134d` |
| tt_1p00 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_1p00 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_1p00 | our kit-cell libraries | rise | 145.43 | 144.71 | +0.50% | pass | `build/srbdhf_dvs/timing/tt_1p00/own/run.tcl` | `build/runs/867d1ec10bbd643cf136` |
| tt_1p00 | our kit-cell libraries | fall | 149.53 | 148.02 | +1.02% | pass | `build/srbdhf_dvs/timing/tt_1p00/own/run.tcl` | `build/runs/867d1ec10bbd643cf136` |
| tt_1p00 | our macro library | rise | 144.67 | 144.71 | -0.03% | pass | `build/srbdhf_dvs/timing/tt_1p00/macro/run.tcl` | `build/runs/867d1ec10bbd643cf136` |
| tt_1p00 | our macro library | fall | 149.01 | 148.02 | +0.67% | pass | `build/srbdhf_dvs/timing/tt_1p00/macro/run.tcl` | `build/runs/867d1ec10bbd643cf136` |
| ss_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p45 | our kit-cell libraries | rise | 700.61 | 737.05 | -4.94% | pass | `build/srbdhf_dvs/timing/ss_0p45/own/run.tcl` | `build/runs/5619ed7752ab75b915c9` |
| ss_0p45 | our kit-cell libraries | fall | 694.21 | 726.59 | -4.46% | pass | `build/srbdhf_dvs/timing/ss_0p45/own/run.tcl` | `build/runs/5619ed7752ab75b915c9` |
| ss_0p45 | our macro library | rise | 737.07 | 737.05 | +0.00% | pass | `build/srbdhf_dvs/timing/ss_0p45/macro/run.tcl` | `build/runs/5619ed7752ab75b915c9` |
| ss_0p45 | our macro library | fall | 730.44 | 726.59 | +0.53% | pass | `build/srbdhf_dvs/timing/ss_0p45/macro/run.tcl` | `build/runs/5619ed7752ab75b915c9` |
| ss_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p55 | our kit-cell libraries | rise | 421.79 | 437.17 | -3.52% | pass | `build/srbdhf_dvs/timing/ss_0p55/own/run.tcl` | `build/runs/555a70517c339ad0ecd2` |
| ss_0p55 | our kit-cell libraries | fall | 424.43 | 436.88 | -2.85% | pass | `build/srbdhf_dvs/timing/ss_0p55/own/run.tcl` | `build/runs/555a70517c339ad0ecd2` |
| ss_0p55 | our macro library | rise | 437.14 | 437.17 | -0.01% | pass | `build/srbdhf_dvs/timing/ss_0p55/macro/run.tcl` | `build/runs/555a70517c339ad0ecd2` |
| ss_0p55 | our macro library | fall | 439.36 | 436.88 | +0.57% | pass | `build/srbdhf_dvs/timing/ss_0p55/macro/run.tcl` | `build/runs/555a70517c339ad0ecd2` |
| ss_0p63 | kit's shipped tables | rise | 337.36 | 332.82 | +1.36% | pass | `build/srbdhf_dvs/timing/ss_0p63/shipped/run.tcl` | `build/runs/ae4ebeb7d0da8be73a51` |
| ss_0p63 | kit's shipped tables | fall | 343.26 | 336.81 | +1.92% | pass | `build/srbdhf_dvs/timing/ss_0p63/shipped/run.tcl` | `build/runs/151b5985ceb5d009a9e4` |
| ss_0p63 | our kit-cell libraries | rise | 324.25 | 332.81 | -2.57% | pass | `build/srbdhf_dvs/timing/ss_0p63/own/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our kit-cell libraries | fall | 328.56 | 334.87 | -1.88% | pass | `build/srbdhf_dvs/timing/ss_0p63/own/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our macro library | rise | 332.71 | 332.81 | -0.03% | pass | `build/srbdhf_dvs/timing/ss_0p63/macro/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p63 | our macro library | fall | 336.66 | 334.87 | +0.54% | pass | `build/srbdhf_dvs/timing/ss_0p63/macro/run.tcl` | `build/runs/56bf008c7c9fbb79ebcb` |
| ss_0p70 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p70 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p70 | our kit-cell libraries | rise | 273.20 | 278.92 | -2.05% | pass | `build/srbdhf_dvs/timing/ss_0p70/own/run.tcl` | `build/runs/13d9f05164a871d59a5b` |
| ss_0p70 | our kit-cell libraries | fall | 278.07 | 282.05 | -1.41% | pass | `build/srbdhf_dvs/timing/ss_0p70/own/run.tcl` | `build/runs/13d9f05164a871d59a5b` |
| ss_0p70 | our macro library | rise | 278.80 | 278.92 | -0.04% | pass | `build/srbdhf_dvs/timing/ss_0p70/macro/run.tcl` | `build/runs/13d9f05164a871d59a5b` |
| ss_0p70 | our macro library | fall | 283.44 | 282.05 | +0.49% | pass | `build/srbdhf_dvs/timing/ss_0p70/macro/run.tcl` | `build/runs/13d9f05164a871d59a5b` |
| ss_0p77 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p77 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p77 | our kit-cell libraries | rise | 239.74 | 243.19 | -1.42% | pass | `build/srbdhf_dvs/timing/ss_0p77/own/run.tcl` | `build/runs/6b9361c5f21c7f71b13d` |
| ss_0p77 | our kit-cell libraries | fall | 244.91 | 247.03 | -0.86% | pass | `build/srbdhf_dvs/timing/ss_0p77/own/run.tcl` | `build/runs/6b9361c5f21c7f71b13d` |
| ss_0p77 | our macro library | rise | 243.07 | 243.19 | -0.05% | pass | `build/srbdhf_dvs/timing/ss_0p77/macro/run.tcl` | `build/runs/6b9361c5f21c7f71b13d` |
| ss_0p77 | our macro library | fall | 248.16 | 247.03 | +0.46% | pass | `build/srbdhf_dvs/timing/ss_0p77/macro/run.tcl` | `build/runs/6b9361c5f21c7f71b13d` |
| ss_0p85 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p85 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p85 | our kit-cell libraries | rise | 214.13 | 215.43 | -0.61% | pass | `build/srbdhf_dvs/timing/ss_0p85/own/run.tcl` | `build/runs/bd0e60e58ec4412a8344` |
| ss_0p85 | our kit-cell libraries | fall | 219.59 | 219.93 | -0.16% | pass | `build/srbdhf_dvs/timing/ss_0p85/own/run.tcl` | `build/runs/bd0e60e58ec4412a8344` |
| ss_0p85 | our macro library | rise | 215.35 | 215.43 | -0.04% | pass | `build/srbdhf_dvs/timing/ss_0p85/macro/run.tcl` | `build/runs/bd0e60e58ec4412a8344` |
| ss_0p85 | our macro library | fall | 220.88 | 219.93 | +0.43% | pass | `build/srbdhf_dvs/timing/ss_0p85/macro/run.tcl` | `build/runs/bd0e60e58ec4412a8344` |
| ss_0p92 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p92 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p92 | our kit-cell libraries | rise | 198.52 | 198.48 | +0.02% | pass | `build/srbdhf_dvs/timing/ss_0p92/own/run.tcl` | `build/runs/30f1304d2833d5bf372c` |
| ss_0p92 | our kit-cell libraries | fall | 204.30 | 203.52 | +0.38% | pass | `build/srbdhf_dvs/timing/ss_0p92/own/run.tcl` | `build/runs/30f1304d2833d5bf372c` |
| ss_0p92 | our macro library | rise | 198.41 | 198.48 | -0.03% | pass | `build/srbdhf_dvs/timing/ss_0p92/macro/run.tcl` | `build/runs/30f1304d2833d5bf372c` |
| ss_0p92 | our macro library | fall | 204.36 | 203.52 | +0.41% | pass | `build/srbdhf_dvs/timing/ss_0p92/macro/run.tcl` | `build/runs/30f1304d2833d5bf372c` |
| ss_1p00 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_1p00 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_1p00 | our kit-cell libraries | rise | 185.96 | 184.73 | +0.67% | pass | `build/srbdhf_dvs/timing/ss_1p00/own/run.tcl` | `build/runs/e0c89d3b093e924b1910` |
| ss_1p00 | our kit-cell libraries | fall | 192.20 | 190.42 | +0.94% | pass | `build/srbdhf_dvs/timing/ss_1p00/own/run.tcl` | `build/runs/e0c89d3b093e924b1910` |
| ss_1p00 | our macro library | rise | 184.68 | 184.73 | -0.02% | pass | `build/srbdhf_dvs/timing/ss_1p00/macro/run.tcl` | `build/runs/e0c89d3b093e924b1910` |
| ss_1p00 | our macro library | fall | 191.17 | 190.42 | +0.40% | pass | `build/srbdhf_dvs/timing/ss_1p00/macro/run.tcl` | `build/runs/e0c89d3b093e924b1910` |
| ff_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p45 | our kit-cell libraries | rise | 513.95 | 545.27 | -5.74% | pass | `build/srbdhf_dvs/timing/ff_0p45/own/run.tcl` | `build/runs/31ed7940611fbc4a8ed8` |
| ff_0p45 | our kit-cell libraries | fall | 516.90 | 540.07 | -4.29% | pass | `build/srbdhf_dvs/timing/ff_0p45/own/run.tcl` | `build/runs/31ed7940611fbc4a8ed8` |
| ff_0p45 | our macro library | rise | 545.31 | 545.27 | +0.01% | pass | `build/srbdhf_dvs/timing/ff_0p45/macro/run.tcl` | `build/runs/31ed7940611fbc4a8ed8` |
| ff_0p45 | our macro library | fall | 547.91 | 540.07 | +1.45% | pass | `build/srbdhf_dvs/timing/ff_0p45/macro/run.tcl` | `build/runs/31ed7940611fbc4a8ed8` |
| ff_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p55 | our kit-cell libraries | rise | 280.10 | 291.18 | -3.80% | pass | `build/srbdhf_dvs/timing/ff_0p55/own/run.tcl` | `build/runs/aa814e359b26bc29579c` |
| ff_0p55 | our kit-cell libraries | fall | 283.12 | 290.11 | -2.41% | pass | `build/srbdhf_dvs/timing/ff_0p55/own/run.tcl` | `build/runs/aa814e359b26bc29579c` |
| ff_0p55 | our macro library | rise | 291.12 | 291.18 | -0.02% | pass | `build/srbdhf_dvs/timing/ff_0p55/macro/run.tcl` | `build/runs/aa814e359b26bc29579c` |
| ff_0p55 | our macro library | fall | 293.69 | 290.11 | +1.23% | pass | `build/srbdhf_dvs/timing/ff_0p55/macro/run.tcl` | `build/runs/aa814e359b26bc29579c` |
| ff_0p63 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p63 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p63 | our kit-cell libraries | rise | 211.31 | 216.27 | -2.29% | pass | `build/srbdhf_dvs/timing/ff_0p63/own/run.tcl` | `build/runs/09adcacd0bf33652c6e3` |
| ff_0p63 | our kit-cell libraries | fall | 214.25 | 216.60 | -1.08% | pass | `build/srbdhf_dvs/timing/ff_0p63/own/run.tcl` | `build/runs/09adcacd0bf33652c6e3` |
| ff_0p63 | our macro library | rise | 216.15 | 216.27 | -0.06% | pass | `build/srbdhf_dvs/timing/ff_0p63/macro/run.tcl` | `build/runs/09adcacd0bf33652c6e3` |
| ff_0p63 | our macro library | fall | 218.82 | 216.60 | +1.03% | pass | `build/srbdhf_dvs/timing/ff_0p63/macro/run.tcl` | `build/runs/09adcacd0bf33652c6e3` |
| ff_0p70 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p70 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p70 | our kit-cell libraries | rise | 177.56 | 180.12 | -1.42% | pass | `build/srbdhf_dvs/timing/ff_0p70/own/run.tcl` | `build/runs/2f7097f80168617125f7` |
| ff_0p70 | our kit-cell libraries | fall | 180.32 | 181.09 | -0.42% | pass | `build/srbdhf_dvs/timing/ff_0p70/own/run.tcl` | `build/runs/2f7097f80168617125f7` |
| ff_0p70 | our macro library | rise | 180.01 | 180.12 | -0.06% | pass | `build/srbdhf_dvs/timing/ff_0p70/macro/run.tcl` | `build/runs/2f7097f80168617125f7` |
| ff_0p70 | our macro library | fall | 182.76 | 181.09 | +0.92% | pass | `build/srbdhf_dvs/timing/ff_0p70/macro/run.tcl` | `build/runs/2f7097f80168617125f7` |
| ff_0p77 | kit's shipped tables | rise | 166.14 | 156.94 | +5.87% | pass | `build/srbdhf_dvs/timing/ff_0p77/shipped/run.tcl` | `build/runs/af54c6d842c397f255a9` |
| ff_0p77 | kit's shipped tables | fall | 169.46 | 159.82 | +6.03% | pass | `build/srbdhf_dvs/timing/ff_0p77/shipped/run.tcl` | `build/runs/8bb6478a4ce412316b0c` |
| ff_0p77 | our kit-cell libraries | rise | 155.66 | 156.93 | -0.81% | pass | `build/srbdhf_dvs/timing/ff_0p77/own/run.tcl` | `build/runs/8f527b15734e51bcf729` |
| ff_0p77 | our kit-cell libraries | fall | 158.31 | 158.32 | -0.01% | pass | `build/srbdhf_dvs/timing/ff_0p77/own/run.tcl` | `build/runs/8f527b15734e51bcf729` |
| ff_0p77 | our macro library | rise | 156.85 | 156.93 | -0.05% | pass | `build/srbdhf_dvs/timing/ff_0p77/macro/run.tcl` | `build/runs/8f527b15734e51bcf729` |
| ff_0p77 | our macro library | fall | 159.67 | 158.32 | +0.85% | pass | `build/srbdhf_dvs/timing/ff_0p77/macro/run.tcl` | `build/runs/8f527b15734e51bcf729` |
| ff_0p85 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p85 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p85 | our kit-cell libraries | rise | 138.85 | 139.29 | -0.31% | pass | `build/srbdhf_dvs/timing/ff_0p85/own/run.tcl` | `build/runs/7e9e3c76dddfcd9e4017` |
| ff_0p85 | our kit-cell libraries | fall | 141.53 | 141.05 | +0.34% | pass | `build/srbdhf_dvs/timing/ff_0p85/own/run.tcl` | `build/runs/7e9e3c76dddfcd9e4017` |
| ff_0p85 | our macro library | rise | 139.23 | 139.29 | -0.05% | pass | `build/srbdhf_dvs/timing/ff_0p85/macro/run.tcl` | `build/runs/7e9e3c76dddfcd9e4017` |
| ff_0p85 | our macro library | fall | 142.14 | 141.05 | +0.77% | pass | `build/srbdhf_dvs/timing/ff_0p85/macro/run.tcl` | `build/runs/7e9e3c76dddfcd9e4017` |
| ff_0p92 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p92 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p92 | our kit-cell libraries | rise | 128.75 | 128.66 | +0.07% | pass | `build/srbdhf_dvs/timing/ff_0p92/own/run.tcl` | `build/runs/92a43cf67b429c8b3930` |
| ff_0p92 | our kit-cell libraries | fall | 131.54 | 130.72 | +0.63% | pass | `build/srbdhf_dvs/timing/ff_0p92/own/run.tcl` | `build/runs/92a43cf67b429c8b3930` |
| ff_0p92 | our macro library | rise | 128.61 | 128.66 | -0.04% | pass | `build/srbdhf_dvs/timing/ff_0p92/macro/run.tcl` | `build/runs/92a43cf67b429c8b3930` |
| ff_0p92 | our macro library | fall | 131.65 | 130.72 | +0.71% | pass | `build/srbdhf_dvs/timing/ff_0p92/macro/run.tcl` | `build/runs/92a43cf67b429c8b3930` |
| ff_1p00 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_1p00 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_1p00 | our kit-cell libraries | rise | 120.77 | 120.17 | +0.50% | pass | `build/srbdhf_dvs/timing/ff_1p00/own/run.tcl` | `build/runs/1f54f173cf76f00e54e7` |
| ff_1p00 | our kit-cell libraries | fall | 123.74 | 122.55 | +0.97% | pass | `build/srbdhf_dvs/timing/ff_1p00/own/run.tcl` | `build/runs/1f54f173cf76f00e54e7` |
| ff_1p00 | our macro library | rise | 120.12 | 120.17 | -0.04% | pass | `build/srbdhf_dvs/timing/ff_1p00/macro/run.tcl` | `build/runs/1f54f173cf76f00e54e7` |
| ff_1p00 | our macro library | fall | 123.34 | 122.55 | +0.64% | pass | `build/srbdhf_dvs/timing/ff_1p00/macro/run.tcl` | `build/runs/1f54f173cf76f00e54e7` |

Each input pin of our macro library, both edges, against the lumped load that gives a NAND2xp5 stage driving the real pin of the macro's subcircuit the same delay, with the stage's input at the chain's own slew and `req_out` at the grid's lightest load. The bound is 4%, and the error is (written − matched) / matched.

| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | req_in | rise | join_b=1 | 0.3017 | 0.3014 | +0.10% | pass | `build/runs/bc63226635a2817ce739` |
| tt_0p45 | req_in | fall | join_b=1 | 0.3272 | 0.3287 | -0.47% | pass | `build/runs/8b08718740b79d9b50ba` |
| tt_0p45 | join_b | rise | req_in=1 | 0.3022 | 0.3021 | +0.04% | pass | `build/runs/e9c186c99fbc84339a08` |
| tt_0p45 | join_b | fall | req_in=1 | 0.3089 | 0.3093 | -0.15% | pass | `build/runs/e6f1ea1ddf8375d83d92` |
| tt_0p55 | req_in | rise | join_b=1 | 0.3191 | 0.3190 | +0.04% | pass | `build/runs/0be7ddb54b57ca9f8ac2` |
| tt_0p55 | req_in | fall | join_b=1 | 0.3567 | 0.3582 | -0.42% | pass | `build/runs/829aea4970b0e3f98f72` |
| tt_0p55 | join_b | rise | req_in=1 | 0.3181 | 0.3185 | -0.11% | pass | `build/runs/405022e1f9e88b32adba` |
| tt_0p55 | join_b | fall | req_in=1 | 0.3352 | 0.3358 | -0.18% | pass | `build/runs/c490bf1da69da883c2f0` |
| tt_0p63 | req_in | rise | join_b=1 | 0.3310 | 0.3314 | -0.11% | pass | `build/runs/3e7e69c46d634950a2ab` |
| tt_0p63 | req_in | fall | join_b=1 | 0.3758 | 0.3770 | -0.31% | pass | `build/runs/d280f942088c8a725532` |
| tt_0p63 | join_b | rise | req_in=1 | 0.3280 | 0.3287 | -0.24% | pass | `build/runs/96f825f2c7bd0e90c9f8` |
| tt_0p63 | join_b | fall | req_in=1 | 0.3516 | 0.3517 | -0.03% | pass | `build/runs/a49bf0ace8bb1afc3203` |
| tt_0p70 | req_in | rise | join_b=1 | 0.3420 | 0.3429 | -0.28% | pass | `build/runs/6b789aaaf219d694aa53` |
| tt_0p70 | req_in | fall | join_b=1 | 0.3894 | 0.3901 | -0.19% | pass | `build/runs/2eb756d77d74794307b2` |
| tt_0p70 | join_b | rise | req_in=1 | 0.3355 | 0.3366 | -0.32% | pass | `build/runs/f7c5b55af0f9b9967d24` |
| tt_0p70 | join_b | fall | req_in=1 | 0.3631 | 0.3624 | +0.19% | pass | `build/runs/1fc3e165a6b4d9f3f869` |
| tt_0p77 | req_in | rise | join_b=1 | 0.3542 | 0.3557 | -0.43% | pass | `build/runs/73de49c126639a678584` |
| tt_0p77 | req_in | fall | join_b=1 | 0.4004 | 0.4008 | -0.11% | pass | `build/runs/d45f9bbfd1e858bf0600` |
| tt_0p77 | join_b | rise | req_in=1 | 0.3425 | 0.3438 | -0.39% | pass | `build/runs/496f95e260a01564193c` |
| tt_0p77 | join_b | fall | req_in=1 | 0.3724 | 0.3714 | +0.29% | pass | `build/runs/f99feed02413dbe7515b` |
| tt_0p85 | req_in | rise | join_b=1 | 0.3698 | 0.3726 | -0.75% | pass | `build/runs/007deb0e267d4e341e9d` |
| tt_0p85 | req_in | fall | join_b=1 | 0.4109 | 0.4111 | -0.05% | pass | `build/runs/e116c5f254ba6fccf702` |
| tt_0p85 | join_b | rise | req_in=1 | 0.3499 | 0.3516 | -0.49% | pass | `build/runs/10dc93366003a68adb9a` |
| tt_0p85 | join_b | fall | req_in=1 | 0.3818 | 0.3803 | +0.39% | pass | `build/runs/f981c273132298ef44ae` |
| tt_0p92 | req_in | rise | join_b=1 | 0.3847 | 0.3901 | -1.39% | pass | `build/runs/9321d40967d972641fd8` |
| tt_0p92 | req_in | fall | join_b=1 | 0.4189 | 0.4189 | +0.00% | pass | `build/runs/56d8a6f8333dfe8e9304` |
| tt_0p92 | join_b | rise | req_in=1 | 0.3559 | 0.3586 | -0.75% | pass | `build/runs/4d2c8a7ae13ece56f756` |
| tt_0p92 | join_b | fall | req_in=1 | 0.3893 | 0.3875 | +0.47% | pass | `build/runs/680d58f261c56d45d11b` |
| tt_1p00 | req_in | rise | join_b=1 | 0.4023 | 0.4137 | -2.75% | pass | `build/runs/d2e903c12cd914161561` |
| tt_1p00 | req_in | fall | join_b=1 | 0.4270 | 0.4270 | +0.01% | pass | `build/runs/09a8c9b468d1b84e8003` |
| tt_1p00 | join_b | rise | req_in=1 | 0.3622 | 0.3657 | -0.93% | pass | `build/runs/d246973e3791d4ab3bbc` |
| tt_1p00 | join_b | fall | req_in=1 | 0.3974 | 0.3956 | +0.46% | pass | `build/runs/df091ac6caeb6c76bca1` |
| ss_0p45 | req_in | rise | join_b=1 | 0.2977 | 0.2973 | +0.12% | pass | `build/runs/1fdffc6960e013c287c6` |
| ss_0p45 | req_in | fall | join_b=1 | 0.3180 | 0.3193 | -0.41% | pass | `build/runs/f2a8e7dcdcf2bebfe11b` |
| ss_0p45 | join_b | rise | req_in=1 | 0.2967 | 0.2970 | -0.08% | pass | `build/runs/0e5f4269948d2a944267` |
| ss_0p45 | join_b | fall | req_in=1 | 0.2997 | 0.3003 | -0.21% | pass | `build/runs/d005121ef494328f14f4` |
| ss_0p55 | req_in | rise | join_b=1 | 0.3096 | 0.3092 | +0.12% | pass | `build/runs/8f9370062ca4374f4a3a` |
| ss_0p55 | req_in | fall | join_b=1 | 0.3408 | 0.3420 | -0.35% | pass | `build/runs/1145b8c7bc71118f970a` |
| ss_0p55 | join_b | rise | req_in=1 | 0.3070 | 0.3070 | -0.02% | pass | `build/runs/956ca6e625cbd57b935f` |
| ss_0p55 | join_b | fall | req_in=1 | 0.3203 | 0.3208 | -0.15% | pass | `build/runs/b7449822898458acf92c` |
| ss_0p63 | req_in | rise | join_b=1 | 0.3194 | 0.3191 | +0.08% | pass | `build/runs/938a9e83c73e7923b84c` |
| ss_0p63 | req_in | fall | join_b=1 | 0.3552 | 0.3561 | -0.24% | pass | `build/runs/b6548f443ec44284f7a7` |
| ss_0p63 | join_b | rise | req_in=1 | 0.3132 | 0.3138 | -0.16% | pass | `build/runs/9dd11c33ef358c49db92` |
| ss_0p63 | join_b | fall | req_in=1 | 0.3325 | 0.3329 | -0.11% | pass | `build/runs/1bc89b3e422e98863911` |
| ss_0p70 | req_in | rise | join_b=1 | 0.3290 | 0.3288 | +0.06% | pass | `build/runs/4846eb53410a0728bacb` |
| ss_0p70 | req_in | fall | join_b=1 | 0.3652 | 0.3659 | -0.17% | pass | `build/runs/69ca28ee5d7be03f63ea` |
| ss_0p70 | join_b | rise | req_in=1 | 0.3184 | 0.3192 | -0.26% | pass | `build/runs/67332741f21ee158d3bc` |
| ss_0p70 | join_b | fall | req_in=1 | 0.3411 | 0.3412 | -0.02% | pass | `build/runs/ca714997126841a4c669` |
| ss_0p77 | req_in | rise | join_b=1 | 0.3400 | 0.3404 | -0.12% | pass | `build/runs/5f3adafd111794c1d948` |
| ss_0p77 | req_in | fall | join_b=1 | 0.3736 | 0.3740 | -0.11% | pass | `build/runs/5b889a53ac3c1090c9d9` |
| ss_0p77 | join_b | rise | req_in=1 | 0.3234 | 0.3245 | -0.35% | pass | `build/runs/2cb271b4162573ab2910` |
| ss_0p77 | join_b | fall | req_in=1 | 0.3486 | 0.3483 | +0.08% | pass | `build/runs/5a36c477eb78b3a31fed` |
| ss_0p85 | req_in | rise | join_b=1 | 0.3540 | 0.3557 | -0.47% | pass | `build/runs/3b9d4df62efa4cdc98ea` |
| ss_0p85 | req_in | fall | join_b=1 | 0.3817 | 0.3819 | -0.04% | pass | `build/runs/0a68918460b067869f47` |
| ss_0p85 | join_b | rise | req_in=1 | 0.3288 | 0.3304 | -0.48% | pass | `build/runs/f15e1f0d7ec579d05ebd` |
| ss_0p85 | join_b | fall | req_in=1 | 0.3560 | 0.3553 | +0.19% | pass | `build/runs/56c56c1ee3c80925b31d` |
| ss_0p92 | req_in | rise | join_b=1 | 0.3671 | 0.3715 | -1.19% | pass | `build/runs/cc0982d26c4731737d33` |
| ss_0p92 | req_in | fall | join_b=1 | 0.3879 | 0.3879 | -0.01% | pass | `build/runs/af05932d9dcd61c3b1ec` |
| ss_0p92 | join_b | rise | req_in=1 | 0.3334 | 0.3356 | -0.65% | pass | `build/runs/e7b3e5ff2e7fbe704142` |
| ss_0p92 | join_b | fall | req_in=1 | 0.3619 | 0.3611 | +0.23% | pass | `build/runs/765c4517adfd9955269d` |
| ss_1p00 | req_in | rise | join_b=1 | 0.3822 | 0.3911 | -2.29% | pass | `build/runs/56d43d5b790f3edd3148` |
| ss_1p00 | req_in | fall | join_b=1 | 0.3942 | 0.3942 | +0.00% | pass | `build/runs/d56967e6c2ee9c4aaf8e` |
| ss_1p00 | join_b | rise | req_in=1 | 0.3384 | 0.3415 | -0.92% | pass | `build/runs/8e547e157fd6636cf8d4` |
| ss_1p00 | join_b | fall | req_in=1 | 0.3682 | 0.3674 | +0.24% | pass | `build/runs/64d19af333b9c0dbe5fa` |
| ff_0p45 | req_in | rise | join_b=1 | 0.3123 | 0.3119 | +0.12% | pass | `build/runs/cff32b33064846e8cd79` |
| ff_0p45 | req_in | fall | join_b=1 | 0.3448 | 0.3467 | -0.54% | pass | `build/runs/d38d028856516df4ccd5` |
| ff_0p45 | join_b | rise | req_in=1 | 0.3206 | 0.3200 | +0.19% | pass | `build/runs/4a7baa067dbc259a3c68` |
| ff_0p45 | join_b | fall | req_in=1 | 0.3330 | 0.3336 | -0.18% | pass | `build/runs/78e1b1afed0ae6a620e7` |
| ff_0p55 | req_in | rise | join_b=1 | 0.3369 | 0.3367 | +0.06% | pass | `build/runs/29a073f3b09efc425332` |
| ff_0p55 | req_in | fall | join_b=1 | 0.3838 | 0.3855 | -0.44% | pass | `build/runs/66a1e02fb27f98f29d2e` |
| ff_0p55 | join_b | rise | req_in=1 | 0.3439 | 0.3436 | +0.08% | pass | `build/runs/d11653f667b3086fa47f` |
| ff_0p55 | join_b | fall | req_in=1 | 0.3692 | 0.3695 | -0.09% | pass | `build/runs/ae19fd1b9ee9d22b5c72` |
| ff_0p63 | req_in | rise | join_b=1 | 0.3536 | 0.3541 | -0.13% | pass | `build/runs/e8017ea03431657b30fd` |
| ff_0p63 | req_in | fall | join_b=1 | 0.4091 | 0.4104 | -0.33% | pass | `build/runs/a0090969860bbd247439` |
| ff_0p63 | join_b | rise | req_in=1 | 0.3581 | 0.3583 | -0.07% | pass | `build/runs/c904749316c1d7f13a42` |
| ff_0p63 | join_b | fall | req_in=1 | 0.3910 | 0.3915 | -0.12% | pass | `build/runs/44f5cead2966e4b2c007` |
| ff_0p70 | req_in | rise | join_b=1 | 0.3680 | 0.3690 | -0.25% | pass | `build/runs/789b6f2a1e8a39596d73` |
| ff_0p70 | req_in | fall | join_b=1 | 0.4269 | 0.4280 | -0.24% | pass | `build/runs/e98d51f8625e39cd0b7d` |
| ff_0p70 | join_b | rise | req_in=1 | 0.3681 | 0.3690 | -0.27% | pass | `build/runs/7734cf1c7ea9d8f410cd` |
| ff_0p70 | join_b | fall | req_in=1 | 0.4057 | 0.4061 | -0.10% | pass | `build/runs/499fb2832546e139e7c0` |
| ff_0p77 | req_in | rise | join_b=1 | 0.3833 | 0.3845 | -0.32% | pass | `build/runs/6955bfc16952c42e34a6` |
| ff_0p77 | req_in | fall | join_b=1 | 0.4418 | 0.4422 | -0.09% | pass | `build/runs/5cea7eded8902b960d24` |
| ff_0p77 | join_b | rise | req_in=1 | 0.3767 | 0.3782 | -0.41% | pass | `build/runs/c9fb927719a3c672a86e` |
| ff_0p77 | join_b | fall | req_in=1 | 0.4179 | 0.4181 | -0.04% | pass | `build/runs/e08f751ced6aa1725c10` |
| ff_0p85 | req_in | rise | join_b=1 | 0.4023 | 0.4059 | -0.89% | pass | `build/runs/5cad22b82c6fc274f11f` |
| ff_0p85 | req_in | fall | join_b=1 | 0.4560 | 0.4560 | -0.00% | pass | `build/runs/8b8c34897f76aa123e11` |
| ff_0p85 | join_b | rise | req_in=1 | 0.3852 | 0.3876 | -0.63% | pass | `build/runs/bfac6dbcf73dbf3f41a5` |
| ff_0p85 | join_b | fall | req_in=1 | 0.4299 | 0.4298 | +0.03% | pass | `build/runs/fa923310d8b2143004b8` |
| ff_0p92 | req_in | rise | join_b=1 | 0.4200 | 0.4281 | -1.89% | pass | `build/runs/e94da5dda386080ee384` |
| ff_0p92 | req_in | fall | join_b=1 | 0.4666 | 0.4663 | +0.06% | pass | `build/runs/5f7b6e3b4f6c02ad84fa` |
| ff_0p92 | join_b | rise | req_in=1 | 0.3918 | 0.3950 | -0.82% | pass | `build/runs/91391d33cce0376ea407` |
| ff_0p92 | join_b | fall | req_in=1 | 0.4391 | 0.4389 | +0.05% | pass | `build/runs/d9341491b621e825811f` |
| ff_1p00 | req_in | rise | join_b=1 | 0.4409 | 0.4543 | -2.95% | pass | `build/runs/eb215f20b586bb1e7c60` |
| ff_1p00 | req_in | fall | join_b=1 | 0.4773 | 0.4770 | +0.07% | pass | `build/runs/f292efc90030164664d4` |
| ff_1p00 | join_b | rise | req_in=1 | 0.3985 | 0.4025 | -1.00% | pass | `build/runs/fe3abae7eb02d243e488` |
| ff_1p00 | join_b | fall | req_in=1 | 0.4487 | 0.4484 | +0.06% | pass | `build/runs/47a0799aaf15760530f6` |

Checks not run:

- ff_0p45: the shipped-table check was not run, because the kit ships ff tables only at 0.77 V and 0 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.77 V and not at 0.45 V.
- ff_0p55: the shipped-table check was not run, because the kit ships ff tables only at 0.77 V and 0 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.77 V and not at 0.55 V.
- ff_0p63: the shipped-table check was not run, because the kit ships ff tables only at 0.77 V and 0 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.77 V and not at 0.63 V.
- ff_0p70: the shipped-table check was not run, because the kit ships ff tables only at 0.77 V and 0 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.77 V and not at 0.70 V.
- ff_0p85: the shipped-table check was not run, because the kit ships ff tables only at 0.77 V and 0 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.77 V and not at 0.85 V.
- ff_0p92: the shipped-table check was not run, because the kit ships ff tables only at 0.77 V and 0 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.77 V and not at 0.92 V.
- ff_1p00: the shipped-table check was not run, because the kit ships ff tables only at 0.77 V and 0 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.77 V and not at 1.00 V.
- ss_0p45: the shipped-table check was not run, because the kit ships ss tables only at 0.63 V and 100 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.63 V and not at 0.45 V.
- ss_0p55: the shipped-table check was not run, because the kit ships ss tables only at 0.63 V and 100 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.63 V and not at 0.55 V.
- ss_0p70: the shipped-table check was not run, because the kit ships ss tables only at 0.63 V and 100 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.63 V and not at 0.70 V.
- ss_0p77: the shipped-table check was not run, because the kit ships ss tables only at 0.63 V and 100 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.63 V and not at 0.77 V.
- ss_0p85: the shipped-table check was not run, because the kit ships ss tables only at 0.63 V and 100 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.63 V and not at 0.85 V.
- ss_0p92: the shipped-table check was not run, because the kit ships ss tables only at 0.63 V and 100 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.63 V and not at 0.92 V.
- ss_1p00: the shipped-table check was not run, because the kit ships ss tables only at 0.63 V and 100 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.63 V and not at 1.00 V.
- tt_0p45: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.45 V.
- tt_0p55: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.55 V.
- tt_0p63: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.63 V.
- tt_0p77: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.77 V.
- tt_0p85: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.85 V.
- tt_0p92: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 0.92 V.
- tt_1p00: the shipped-table check was not run, because the kit ships tt tables only at 0.70 V and 25 C, and the deck that write_path_spice writes takes its supply from the library, so both sides would be at 0.70 V and not at 1.00 V.
