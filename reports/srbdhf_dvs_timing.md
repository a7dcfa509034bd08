# Path delay of afm_n20_xp5_a_nand2xp5_r

Written by `afmatch time requests/srbdhf_dvs.toml` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a 25 ps input transition and a 3 fF load three ways: on the kit's shipped tables, on our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit driven by the kit's driver waveform. Every bound is 10%. The error is (STA − ngspice) / ngspice. Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under `build/runs/`.

| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p45 | our kit-cell libraries | rise | 614.11 | 654.77 | -6.21% | pass | `build/srbdhf_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/a21f9db49227e88faede` |
| tt_0p45 | our kit-cell libraries | fall | 613.93 | 645.85 | -4.94% | pass | `build/srbdhf_dvs/timing/tt_0p45/own/run.tcl` | `build/runs/a21f9db49227e88faede` |
| tt_0p45 | our macro library | rise | 654.82 | 654.77 | +0.01% | pass | `build/srbdhf_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/a21f9db49227e88faede` |
| tt_0p45 | our macro library | fall | 654.22 | 645.85 | +1.30% | pass | `build/srbdhf_dvs/timing/tt_0p45/macro/run.tcl` | `build/runs/a21f9db49227e88faede` |
| tt_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p55 | our kit-cell libraries | rise | 340.61 | 355.99 | -4.32% | pass | `build/srbdhf_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/e475e92bc06650249174` |
| tt_0p55 | our kit-cell libraries | fall | 343.47 | 354.27 | -3.05% | pass | `build/srbdhf_dvs/timing/tt_0p55/own/run.tcl` | `build/runs/e475e92bc06650249174` |
| tt_0p55 | our macro library | rise | 355.96 | 355.99 | -0.01% | pass | `build/srbdhf_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/e475e92bc06650249174` |
| tt_0p55 | our macro library | fall | 358.40 | 354.27 | +1.17% | pass | `build/srbdhf_dvs/timing/tt_0p55/macro/run.tcl` | `build/runs/e475e92bc06650249174` |
| tt_0p63 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p63 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p63 | our kit-cell libraries | rise | 255.22 | 264.27 | -3.43% | pass | `build/srbdhf_dvs/timing/tt_0p63/own/run.tcl` | `build/runs/ca6a456000bd81a56b24` |
| tt_0p63 | our kit-cell libraries | fall | 258.59 | 264.47 | -2.22% | pass | `build/srbdhf_dvs/timing/tt_0p63/own/run.tcl` | `build/runs/ca6a456000bd81a56b24` |
| tt_0p63 | our macro library | rise | 264.16 | 264.27 | -0.04% | pass | `build/srbdhf_dvs/timing/tt_0p63/macro/run.tcl` | `build/runs/ca6a456000bd81a56b24` |
| tt_0p63 | our macro library | fall | 267.16 | 264.47 | +1.02% | pass | `build/srbdhf_dvs/timing/tt_0p63/macro/run.tcl` | `build/runs/ca6a456000bd81a56b24` |
| tt_0p70 | kit's shipped tables | rise | 227.33 | 219.38 | +3.62% | pass | `build/srbdhf_dvs/timing/tt_0p70/shipped/run.tcl` | `build/runs/ac3d718608f14d9c2d43` |
| tt_0p70 | kit's shipped tables | fall | 231.74 | 222.74 | +4.04% | pass | `build/srbdhf_dvs/timing/tt_0p70/shipped/run.tcl` | `build/runs/cedb4f7470969d653dcb` |
| tt_0p70 | our kit-cell libraries | rise | 214.00 | 219.38 | -2.45% | pass | `build/srbdhf_dvs/timing/tt_0p70/own/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our kit-cell libraries | fall | 217.42 | 220.50 | -1.40% | pass | `build/srbdhf_dvs/timing/tt_0p70/own/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our macro library | rise | 219.26 | 219.38 | -0.06% | pass | `build/srbdhf_dvs/timing/tt_0p70/macro/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p70 | our macro library | fall | 222.53 | 220.50 | +0.92% | pass | `build/srbdhf_dvs/timing/tt_0p70/macro/run.tcl` | `build/runs/30023fb332289e3807cc` |
| tt_0p77 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p77 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p77 | our kit-cell libraries | rise | 186.94 | 190.47 | -1.85% | pass | `build/srbdhf_dvs/timing/tt_0p77/own/run.tcl` | `build/runs/1a3f3f66c3ec374ae210` |
| tt_0p77 | our kit-cell libraries | fall | 190.37 | 192.21 | -0.96% | pass | `build/srbdhf_dvs/timing/tt_0p77/own/run.tcl` | `build/runs/1a3f3f66c3ec374ae210` |
| tt_0p77 | our macro library | rise | 190.37 | 190.47 | -0.05% | pass | `build/srbdhf_dvs/timing/tt_0p77/macro/run.tcl` | `build/runs/1a3f3f66c3ec374ae210` |
| tt_0p77 | our macro library | fall | 193.86 | 192.21 | +0.86% | pass | `build/srbdhf_dvs/timing/tt_0p77/macro/run.tcl` | `build/runs/1a3f3f66c3ec374ae210` |
| tt_0p85 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p85 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p85 | our kit-cell libraries | rise | 166.14 | 168.46 | -1.38% | pass | `build/srbdhf_dvs/timing/tt_0p85/own/run.tcl` | `build/runs/52f45471cd37005c1b5c` |
| tt_0p85 | our kit-cell libraries | fall | 169.66 | 170.78 | -0.65% | pass | `build/srbdhf_dvs/timing/tt_0p85/own/run.tcl` | `build/runs/52f45471cd37005c1b5c` |
| tt_0p85 | our macro library | rise | 168.40 | 168.46 | -0.04% | pass | `build/srbdhf_dvs/timing/tt_0p85/macro/run.tcl` | `build/runs/52f45471cd37005c1b5c` |
| tt_0p85 | our macro library | fall | 172.13 | 170.78 | +0.79% | pass | `build/srbdhf_dvs/timing/tt_0p85/macro/run.tcl` | `build/runs/52f45471cd37005c1b5c` |
| tt_0p92 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_0p92 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_0p92 | our kit-cell libraries | rise | 153.42 | 155.24 | -1.17% | pass | `build/srbdhf_dvs/timing/tt_0p92/own/run.tcl` | `build/runs/75032f9ade81a05144a4` |
| tt_0p92 | our kit-cell libraries | fall | 157.15 | 158.02 | -0.55% | pass | `build/srbdhf_dvs/timing/tt_0p92/own/run.tcl` | `build/runs/75032f9ade81a05144a4` |
| tt_0p92 | our macro library | rise | 155.18 | 155.24 | -0.04% | pass | `build/srbdhf_dvs/timing/tt_0p92/macro/run.tcl` | `build/runs/75032f9ade81a05144a4` |
| tt_0p92 | our macro library | fall | 159.19 | 158.02 | +0.74% | pass | `build/srbdhf_dvs/timing/tt_0p92/macro/run.tcl` | `build/runs/75032f9ade81a05144a4` |
| tt_1p00 | kit's shipped tables | rise |  |  |  | not run |  |  |
| tt_1p00 | kit's shipped tables | fall |  |  |  | not run |  |  |
| tt_1p00 | our kit-cell libraries | rise | 143.28 | 144.71 | -0.99% | pass | `build/srbdhf_dvs/timing/tt_1p00/own/run.tcl` | `build/runs/d70b8694cccb7c44a171` |
| tt_1p00 | our kit-cell libraries | fall | 147.35 | 148.01 | -0.44% | pass | `build/srbdhf_dvs/timing/tt_1p00/own/run.tcl` | `build/runs/d70b8694cccb7c44a171` |
| tt_1p00 | our macro library | rise | 144.67 | 144.71 | -0.03% | pass | `build/srbdhf_dvs/timing/tt_1p00/macro/run.tcl` | `build/runs/d70b8694cccb7c44a171` |
| tt_1p00 | our macro library | fall | 149.01 | 148.01 | +0.68% | pass | `build/srbdhf_dvs/timing/tt_1p00/macro/run.tcl` | `build/runs/d70b8694cccb7c44a171` |
| ss_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p45 | our kit-cell libraries | rise | 695.44 | 737.05 | -5.65% | pass | `build/srbdhf_dvs/timing/ss_0p45/own/run.tcl` | `build/runs/6904ffcb4b64d5637e34` |
| ss_0p45 | our kit-cell libraries | fall | 689.05 | 726.56 | -5.16% | pass | `build/srbdhf_dvs/timing/ss_0p45/own/run.tcl` | `build/runs/6904ffcb4b64d5637e34` |
| ss_0p45 | our macro library | rise | 737.07 | 737.05 | +0.00% | pass | `build/srbdhf_dvs/timing/ss_0p45/macro/run.tcl` | `build/runs/6904ffcb4b64d5637e34` |
| ss_0p45 | our macro library | fall | 730.44 | 726.56 | +0.53% | pass | `build/srbdhf_dvs/timing/ss_0p45/macro/run.tcl` | `build/runs/6904ffcb4b64d5637e34` |
| ss_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p55 | our kit-cell libraries | rise | 418.42 | 437.17 | -4.29% | pass | `build/srbdhf_dvs/timing/ss_0p55/own/run.tcl` | `build/runs/72d8c2d388a4d043cc2f` |
| ss_0p55 | our kit-cell libraries | fall | 421.06 | 436.87 | -3.62% | pass | `build/srbdhf_dvs/timing/ss_0p55/own/run.tcl` | `build/runs/72d8c2d388a4d043cc2f` |
| ss_0p55 | our macro library | rise | 437.14 | 437.17 | -0.01% | pass | `build/srbdhf_dvs/timing/ss_0p55/macro/run.tcl` | `build/runs/72d8c2d388a4d043cc2f` |
| ss_0p55 | our macro library | fall | 439.36 | 436.87 | +0.57% | pass | `build/srbdhf_dvs/timing/ss_0p55/macro/run.tcl` | `build/runs/72d8c2d388a4d043cc2f` |
| ss_0p63 | kit's shipped tables | rise | 337.36 | 332.82 | +1.36% | pass | `build/srbdhf_dvs/timing/ss_0p63/shipped/run.tcl` | `build/runs/5af4105cadd740c61b99` |
| ss_0p63 | kit's shipped tables | fall | 343.26 | 336.81 | +1.92% | pass | `build/srbdhf_dvs/timing/ss_0p63/shipped/run.tcl` | `build/runs/d59b1faea20fff2891d6` |
| ss_0p63 | our kit-cell libraries | rise | 321.25 | 332.81 | -3.47% | pass | `build/srbdhf_dvs/timing/ss_0p63/own/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our kit-cell libraries | fall | 325.57 | 334.87 | -2.78% | pass | `build/srbdhf_dvs/timing/ss_0p63/own/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our macro library | rise | 332.71 | 332.81 | -0.03% | pass | `build/srbdhf_dvs/timing/ss_0p63/macro/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p63 | our macro library | fall | 336.66 | 334.87 | +0.54% | pass | `build/srbdhf_dvs/timing/ss_0p63/macro/run.tcl` | `build/runs/fbad362391b1662e5404` |
| ss_0p70 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p70 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p70 | our kit-cell libraries | rise | 270.29 | 278.92 | -3.09% | pass | `build/srbdhf_dvs/timing/ss_0p70/own/run.tcl` | `build/runs/6128f50df874c1fb2199` |
| ss_0p70 | our kit-cell libraries | fall | 275.16 | 282.04 | -2.44% | pass | `build/srbdhf_dvs/timing/ss_0p70/own/run.tcl` | `build/runs/6128f50df874c1fb2199` |
| ss_0p70 | our macro library | rise | 278.80 | 278.92 | -0.04% | pass | `build/srbdhf_dvs/timing/ss_0p70/macro/run.tcl` | `build/runs/6128f50df874c1fb2199` |
| ss_0p70 | our macro library | fall | 283.44 | 282.04 | +0.49% | pass | `build/srbdhf_dvs/timing/ss_0p70/macro/run.tcl` | `build/runs/6128f50df874c1fb2199` |
| ss_0p77 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p77 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p77 | our kit-cell libraries | rise | 236.79 | 243.19 | -2.63% | pass | `build/srbdhf_dvs/timing/ss_0p77/own/run.tcl` | `build/runs/e85c74974fc406cf91aa` |
| ss_0p77 | our kit-cell libraries | fall | 241.94 | 247.02 | -2.06% | pass | `build/srbdhf_dvs/timing/ss_0p77/own/run.tcl` | `build/runs/e85c74974fc406cf91aa` |
| ss_0p77 | our macro library | rise | 243.07 | 243.19 | -0.05% | pass | `build/srbdhf_dvs/timing/ss_0p77/macro/run.tcl` | `build/runs/e85c74974fc406cf91aa` |
| ss_0p77 | our macro library | fall | 248.16 | 247.02 | +0.46% | pass | `build/srbdhf_dvs/timing/ss_0p77/macro/run.tcl` | `build/runs/e85c74974fc406cf91aa` |
| ss_0p85 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p85 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p85 | our kit-cell libraries | rise | 210.99 | 215.43 | -2.06% | pass | `build/srbdhf_dvs/timing/ss_0p85/own/run.tcl` | `build/runs/715c562550b02ffc5592` |
| ss_0p85 | our kit-cell libraries | fall | 216.43 | 219.92 | -1.59% | pass | `build/srbdhf_dvs/timing/ss_0p85/own/run.tcl` | `build/runs/715c562550b02ffc5592` |
| ss_0p85 | our macro library | rise | 215.35 | 215.43 | -0.04% | pass | `build/srbdhf_dvs/timing/ss_0p85/macro/run.tcl` | `build/runs/715c562550b02ffc5592` |
| ss_0p85 | our macro library | fall | 220.88 | 219.92 | +0.44% | pass | `build/srbdhf_dvs/timing/ss_0p85/macro/run.tcl` | `build/runs/715c562550b02ffc5592` |
| ss_0p92 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_0p92 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_0p92 | our kit-cell libraries | rise | 195.15 | 198.48 | -1.68% | pass | `build/srbdhf_dvs/timing/ss_0p92/own/run.tcl` | `build/runs/0f54f0d06a9e92ab4402` |
| ss_0p92 | our kit-cell libraries | fall | 200.91 | 203.51 | -1.28% | pass | `build/srbdhf_dvs/timing/ss_0p92/own/run.tcl` | `build/runs/0f54f0d06a9e92ab4402` |
| ss_0p92 | our macro library | rise | 198.41 | 198.48 | -0.03% | pass | `build/srbdhf_dvs/timing/ss_0p92/macro/run.tcl` | `build/runs/0f54f0d06a9e92ab4402` |
| ss_0p92 | our macro library | fall | 204.36 | 203.51 | +0.42% | pass | `build/srbdhf_dvs/timing/ss_0p92/macro/run.tcl` | `build/runs/0f54f0d06a9e92ab4402` |
| ss_1p00 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ss_1p00 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ss_1p00 | our kit-cell libraries | rise | 182.33 | 184.73 | -1.30% | pass | `build/srbdhf_dvs/timing/ss_1p00/own/run.tcl` | `build/runs/e2d0497ace7435d5975e` |
| ss_1p00 | our kit-cell libraries | fall | 188.56 | 190.41 | -0.97% | pass | `build/srbdhf_dvs/timing/ss_1p00/own/run.tcl` | `build/runs/e2d0497ace7435d5975e` |
| ss_1p00 | our macro library | rise | 184.68 | 184.73 | -0.02% | pass | `build/srbdhf_dvs/timing/ss_1p00/macro/run.tcl` | `build/runs/e2d0497ace7435d5975e` |
| ss_1p00 | our macro library | fall | 191.17 | 190.41 | +0.40% | pass | `build/srbdhf_dvs/timing/ss_1p00/macro/run.tcl` | `build/runs/e2d0497ace7435d5975e` |
| ff_0p45 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p45 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p45 | our kit-cell libraries | rise | 511.75 | 545.27 | -6.15% | pass | `build/srbdhf_dvs/timing/ff_0p45/own/run.tcl` | `build/runs/ba73ee6000e9ef82fbe4` |
| ff_0p45 | our kit-cell libraries | fall | 514.70 | 540.06 | -4.70% | pass | `build/srbdhf_dvs/timing/ff_0p45/own/run.tcl` | `build/runs/ba73ee6000e9ef82fbe4` |
| ff_0p45 | our macro library | rise | 545.31 | 545.27 | +0.01% | pass | `build/srbdhf_dvs/timing/ff_0p45/macro/run.tcl` | `build/runs/ba73ee6000e9ef82fbe4` |
| ff_0p45 | our macro library | fall | 547.91 | 540.06 | +1.45% | pass | `build/srbdhf_dvs/timing/ff_0p45/macro/run.tcl` | `build/runs/ba73ee6000e9ef82fbe4` |
| ff_0p55 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p55 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p55 | our kit-cell libraries | rise | 278.93 | 291.18 | -4.21% | pass | `build/srbdhf_dvs/timing/ff_0p55/own/run.tcl` | `build/runs/398a6fcbe89232ed5893` |
| ff_0p55 | our kit-cell libraries | fall | 281.95 | 290.11 | -2.81% | pass | `build/srbdhf_dvs/timing/ff_0p55/own/run.tcl` | `build/runs/398a6fcbe89232ed5893` |
| ff_0p55 | our macro library | rise | 291.12 | 291.18 | -0.02% | pass | `build/srbdhf_dvs/timing/ff_0p55/macro/run.tcl` | `build/runs/398a6fcbe89232ed5893` |
| ff_0p55 | our macro library | fall | 293.69 | 290.11 | +1.23% | pass | `build/srbdhf_dvs/timing/ff_0p55/macro/run.tcl` | `build/runs/398a6fcbe89232ed5893` |
| ff_0p63 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p63 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p63 | our kit-cell libraries | rise | 210.34 | 216.27 | -2.74% | pass | `build/srbdhf_dvs/timing/ff_0p63/own/run.tcl` | `build/runs/c8ea36859b4ccfa347e7` |
| ff_0p63 | our kit-cell libraries | fall | 213.28 | 216.59 | -1.53% | pass | `build/srbdhf_dvs/timing/ff_0p63/own/run.tcl` | `build/runs/c8ea36859b4ccfa347e7` |
| ff_0p63 | our macro library | rise | 216.15 | 216.27 | -0.06% | pass | `build/srbdhf_dvs/timing/ff_0p63/macro/run.tcl` | `build/runs/c8ea36859b4ccfa347e7` |
| ff_0p63 | our macro library | fall | 218.82 | 216.59 | +1.03% | pass | `build/srbdhf_dvs/timing/ff_0p63/macro/run.tcl` | `build/runs/c8ea36859b4ccfa347e7` |
| ff_0p70 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p70 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p70 | our kit-cell libraries | rise | 176.61 | 180.12 | -1.94% | pass | `build/srbdhf_dvs/timing/ff_0p70/own/run.tcl` | `build/runs/146702733aeca2813e72` |
| ff_0p70 | our kit-cell libraries | fall | 179.37 | 181.09 | -0.95% | pass | `build/srbdhf_dvs/timing/ff_0p70/own/run.tcl` | `build/runs/146702733aeca2813e72` |
| ff_0p70 | our macro library | rise | 180.01 | 180.12 | -0.06% | pass | `build/srbdhf_dvs/timing/ff_0p70/macro/run.tcl` | `build/runs/146702733aeca2813e72` |
| ff_0p70 | our macro library | fall | 182.76 | 181.09 | +0.92% | pass | `build/srbdhf_dvs/timing/ff_0p70/macro/run.tcl` | `build/runs/146702733aeca2813e72` |
| ff_0p77 | kit's shipped tables | rise | 166.14 | 156.94 | +5.87% | pass | `build/srbdhf_dvs/timing/ff_0p77/shipped/run.tcl` | `build/runs/54c6ab431713c7d452bd` |
| ff_0p77 | kit's shipped tables | fall | 169.46 | 159.82 | +6.03% | pass | `build/srbdhf_dvs/timing/ff_0p77/shipped/run.tcl` | `build/runs/ff0e1972077faa1dfbc0` |
| ff_0p77 | our kit-cell libraries | rise | 154.67 | 156.93 | -1.44% | pass | `build/srbdhf_dvs/timing/ff_0p77/own/run.tcl` | `build/runs/76a2fe41c29f3334c948` |
| ff_0p77 | our kit-cell libraries | fall | 157.30 | 158.32 | -0.64% | pass | `build/srbdhf_dvs/timing/ff_0p77/own/run.tcl` | `build/runs/76a2fe41c29f3334c948` |
| ff_0p77 | our macro library | rise | 156.85 | 156.93 | -0.05% | pass | `build/srbdhf_dvs/timing/ff_0p77/macro/run.tcl` | `build/runs/76a2fe41c29f3334c948` |
| ff_0p77 | our macro library | fall | 159.67 | 158.32 | +0.85% | pass | `build/srbdhf_dvs/timing/ff_0p77/macro/run.tcl` | `build/runs/76a2fe41c29f3334c948` |
| ff_0p85 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p85 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p85 | our kit-cell libraries | rise | 137.73 | 139.29 | -1.12% | pass | `build/srbdhf_dvs/timing/ff_0p85/own/run.tcl` | `build/runs/3cfd48b5e89f536933b1` |
| ff_0p85 | our kit-cell libraries | fall | 140.40 | 141.05 | -0.47% | pass | `build/srbdhf_dvs/timing/ff_0p85/own/run.tcl` | `build/runs/3cfd48b5e89f536933b1` |
| ff_0p85 | our macro library | rise | 139.23 | 139.29 | -0.05% | pass | `build/srbdhf_dvs/timing/ff_0p85/macro/run.tcl` | `build/runs/3cfd48b5e89f536933b1` |
| ff_0p85 | our macro library | fall | 142.14 | 141.05 | +0.77% | pass | `build/srbdhf_dvs/timing/ff_0p85/macro/run.tcl` | `build/runs/3cfd48b5e89f536933b1` |
| ff_0p92 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_0p92 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_0p92 | our kit-cell libraries | rise | 127.49 | 128.66 | -0.91% | pass | `build/srbdhf_dvs/timing/ff_0p92/own/run.tcl` | `build/runs/82fef182691b5c5cbd7a` |
| ff_0p92 | our kit-cell libraries | fall | 130.26 | 130.72 | -0.35% | pass | `build/srbdhf_dvs/timing/ff_0p92/own/run.tcl` | `build/runs/82fef182691b5c5cbd7a` |
| ff_0p92 | our macro library | rise | 128.61 | 128.66 | -0.04% | pass | `build/srbdhf_dvs/timing/ff_0p92/macro/run.tcl` | `build/runs/82fef182691b5c5cbd7a` |
| ff_0p92 | our macro library | fall | 131.65 | 130.72 | +0.71% | pass | `build/srbdhf_dvs/timing/ff_0p92/macro/run.tcl` | `build/runs/82fef182691b5c5cbd7a` |
| ff_1p00 | kit's shipped tables | rise |  |  |  | not run |  |  |
| ff_1p00 | kit's shipped tables | fall |  |  |  | not run |  |  |
| ff_1p00 | our kit-cell libraries | rise | 119.30 | 120.17 | -0.72% | pass | `build/srbdhf_dvs/timing/ff_1p00/own/run.tcl` | `build/runs/1891f0be0e304d45a2d1` |
| ff_1p00 | our kit-cell libraries | fall | 122.26 | 122.55 | -0.24% | pass | `build/srbdhf_dvs/timing/ff_1p00/own/run.tcl` | `build/runs/1891f0be0e304d45a2d1` |
| ff_1p00 | our macro library | rise | 120.12 | 120.17 | -0.04% | pass | `build/srbdhf_dvs/timing/ff_1p00/macro/run.tcl` | `build/runs/1891f0be0e304d45a2d1` |
| ff_1p00 | our macro library | fall | 123.34 | 122.55 | +0.64% | pass | `build/srbdhf_dvs/timing/ff_1p00/macro/run.tcl` | `build/runs/1891f0be0e304d45a2d1` |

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
