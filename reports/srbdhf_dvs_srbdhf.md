# SRBDHF benchmark

Written by `afmatch srbdhf requests/srbdhf_dvs.toml` (afmatch/srbdhf.py). The benchmark is the single-stage SRBDHF pipeline of Section 5 of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling*, rebuilt from ASAP7 R cells: a short logic path of 5 and a long one of 7 NAND2xp5 stages, and the delay line `afm_n20_xp5_a_nand2xp5_r` (20 stages and its NAND2xp5 join gate). Every stage drives the next on pin A with the other pin high, and each path ends in one more NAND2xp5, the capture gate, so that every net has fan-out one. Each path's input is the kit's driver waveform at 25 ps, rising and then falling, and its delay is input to output at 50%.

Each path is timed three ways at every corner and voltage of the request:

- ngspice, one deck per path and point, which also runs the shifts of the sensitivities;
- OpenSTA with our libraries of that corner and voltage: the logic paths on the kit-cell library, the line both on the kit-cell library and through the macro view (`afm_n20_xp5_a_nand2xp5_r` as one cell);
- the VDD model of `afmatch vddfit`, Equation (4) fitted at 0.50, 0.60, 0.70, 0.80 V at tt and 25 C, as the path's stages times the stage delays of its edges. The line counts its join gate as one more stage. The model is fitted at tt only, so it gives no margin at other corners.

Every OpenSTA path must lie within 10% of its ngspice run; the model's delays are reported and not gated. The setup margin MS is the line's faster edge less the long path's slower one, because the line must outlast the data for either data edge, and the hold margin MH is the short path's faster edge. The OpenSTA margins take the line through the macro view. Setup and hold times of the capture are taken as zero, as the paper does.

ASAP7 ships no statistics. The spread is the request's own choice: Vthn 15 mV, \|Vthp\| 15 mV and L 0.5 nm, with correlations Vthn and \|Vthp\| +0.30, Vthn and L +0.20, \|Vthp\| and L +0.20. Each margin's sigma is Equation (10) on the margin's own sensitivities, central differences over 10 mV, 10 mV and 0.5 nm of one global shift, which moves the line and the long path together. The paper forms it from independent path sigmas instead, the root sum of squares of the line's and the long path's, which the tables give beside it. Equations (26) and (27) give the yields and Equation (28) their product; the loss, 1 − Y, is computed from erfc, because Y rounds to 1 in double precision past a loss of about 1e-16.

## Paths

| point | path | input edge | ngspice (ps) | OpenSTA (ps) | error | model (ps) | model error | result |
|---|---|---|---|---|---|---|---|---|
| tt_0p45 | short path | rise | 143.52 | 136.68 | -4.76% | 147.89 | +3.05% | pass |
| tt_0p45 | short path | fall | 140.49 | 137.01 | -2.48% | 145.43 | +3.51% | pass |
| tt_0p45 | long path | rise | 201.25 | 190.64 | -5.27% | 206.56 | +2.64% | pass |
| tt_0p45 | long path | fall | 197.10 | 190.98 | -3.11% | 204.09 | +3.55% | pass |
| tt_0p45 | line, kit cells | rise | 605.34 | 568.39 | -6.10% | 617.20 | +1.96% | pass |
| tt_0p45 | line, kit cells | fall | 595.00 | 568.73 | -4.42% | 614.74 | +3.32% | pass |
| tt_0p45 | line, macro view | rise | 605.34 | 605.50 | +0.03% | 617.20 | +1.96% | pass |
| tt_0p45 | line, macro view | fall | 595.00 | 605.31 | +1.73% | 614.74 | +3.32% | pass |
| tt_0p55 | short path | rise | 80.87 | 78.72 | -2.66% | 77.39 | -4.30% | pass |
| tt_0p55 | short path | fall | 81.27 | 80.95 | -0.39% | 77.62 | -4.49% | pass |
| tt_0p55 | long path | rise | 112.06 | 108.48 | -3.20% | 108.39 | -3.28% | pass |
| tt_0p55 | long path | fall | 111.90 | 110.71 | -1.06% | 108.62 | -2.93% | pass |
| tt_0p55 | line, kit cells | rise | 330.38 | 316.78 | -4.12% | 325.40 | -1.51% | pass |
| tt_0p55 | line, kit cells | fall | 327.08 | 319.01 | -2.47% | 325.63 | -0.44% | pass |
| tt_0p55 | line, macro view | rise | 330.38 | 330.13 | -0.08% | 325.40 | -1.51% | pass |
| tt_0p55 | line, macro view | fall | 327.08 | 331.87 | +1.46% | 325.63 | -0.44% | pass |
| tt_0p63 | short path | rise | 60.83 | 59.70 | -1.85% | 57.21 | -5.94% | pass |
| tt_0p63 | short path | fall | 62.36 | 62.54 | +0.29% | 57.79 | -7.33% | pass |
| tt_0p63 | long path | rise | 83.93 | 81.96 | -2.35% | 80.21 | -4.43% | pass |
| tt_0p63 | long path | fall | 85.09 | 84.80 | -0.34% | 80.79 | -5.05% | pass |
| tt_0p63 | line, kit cells | rise | 245.58 | 237.73 | -3.20% | 241.22 | -1.77% | pass |
| tt_0p63 | line, kit cells | fall | 244.54 | 240.57 | -1.62% | 241.80 | -1.12% | pass |
| tt_0p63 | line, macro view | rise | 245.58 | 245.02 | -0.23% | 241.22 | -1.77% | pass |
| tt_0p63 | line, macro view | fall | 244.54 | 247.41 | +1.17% | 241.80 | -1.12% | pass |
| tt_0p70 | short path | rise | 50.63 | 50.06 | -1.13% | 47.42 | -6.32% | pass |
| tt_0p70 | short path | fall | 52.63 | 52.94 | +0.60% | 48.09 | -8.63% | pass |
| tt_0p70 | long path | rise | 69.80 | 68.75 | -1.51% | 66.53 | -4.69% | pass |
| tt_0p70 | long path | fall | 71.55 | 71.63 | +0.12% | 67.19 | -6.09% | pass |
| tt_0p70 | line, kit cells | rise | 203.98 | 199.58 | -2.16% | 200.24 | -1.83% | pass |
| tt_0p70 | line, kit cells | fall | 204.03 | 202.47 | -0.77% | 200.91 | -1.53% | pass |
| tt_0p70 | line, macro view | rise | 203.98 | 203.23 | -0.37% | 200.24 | -1.83% | pass |
| tt_0p70 | line, macro view | fall | 204.03 | 205.91 | +0.92% | 200.91 | -1.53% | pass |
| tt_0p77 | short path | rise | 43.77 | 43.49 | -0.64% | 41.08 | -6.15% | pass |
| tt_0p77 | short path | fall | 46.13 | 46.37 | +0.52% | 41.76 | -9.47% | pass |
| tt_0p77 | long path | rise | 60.44 | 59.87 | -0.94% | 57.65 | -4.61% | pass |
| tt_0p77 | long path | fall | 62.54 | 62.74 | +0.32% | 58.33 | -6.73% | pass |
| tt_0p77 | line, kit cells | rise | 177.12 | 174.49 | -1.49% | 173.63 | -1.97% | pass |
| tt_0p77 | line, kit cells | fall | 177.88 | 177.36 | -0.29% | 174.31 | -2.01% | pass |
| tt_0p77 | line, macro view | rise | 177.12 | 176.27 | -0.48% | 173.63 | -1.97% | pass |
| tt_0p77 | line, macro view | fall | 177.88 | 179.09 | +0.68% | 174.31 | -2.01% | pass |
| tt_0p85 | short path | rise | 38.34 | 38.30 | -0.10% | 36.14 | -5.72% | pass |
| tt_0p85 | short path | fall | 40.90 | 41.16 | +0.63% | 36.82 | -9.97% | pass |
| tt_0p85 | long path | rise | 53.12 | 52.91 | -0.39% | 50.73 | -4.49% | pass |
| tt_0p85 | long path | fall | 55.54 | 55.77 | +0.42% | 51.41 | -7.42% | pass |
| tt_0p85 | line, kit cells | rise | 156.60 | 155.18 | -0.90% | 152.88 | -2.37% | pass |
| tt_0p85 | line, kit cells | fall | 157.92 | 158.04 | +0.08% | 153.56 | -2.76% | pass |
| tt_0p85 | line, macro view | rise | 156.60 | 155.70 | -0.58% | 152.88 | -2.37% | pass |
| tt_0p85 | line, macro view | fall | 157.92 | 158.61 | +0.44% | 153.56 | -2.76% | pass |
| tt_0p92 | short path | rise | 35.04 | 35.06 | +0.07% | 33.03 | -5.72% | pass |
| tt_0p92 | short path | fall | 37.76 | 37.95 | +0.51% | 33.70 | -10.74% | pass |
| tt_0p92 | long path | rise | 48.68 | 48.61 | -0.14% | 46.38 | -4.72% | pass |
| tt_0p92 | long path | fall | 51.24 | 51.49 | +0.49% | 47.05 | -8.19% | pass |
| tt_0p92 | line, kit cells | rise | 144.33 | 143.42 | -0.62% | 139.81 | -3.13% | pass |
| tt_0p92 | line, kit cells | fall | 145.95 | 146.31 | +0.24% | 140.47 | -3.75% | pass |
| tt_0p92 | line, macro view | rise | 144.33 | 143.28 | -0.72% | 139.81 | -3.13% | pass |
| tt_0p92 | line, macro view | fall | 145.95 | 146.30 | +0.24% | 140.47 | -3.75% | pass |
| tt_1p00 | short path | rise | 32.34 | 32.44 | +0.30% | 30.36 | -6.14% | pass |
| tt_1p00 | short path | fall | 35.21 | 35.41 | +0.58% | 31.01 | -11.93% | pass |
| tt_1p00 | long path | rise | 45.11 | 45.15 | +0.07% | 42.63 | -5.50% | pass |
| tt_1p00 | long path | fall | 47.86 | 48.12 | +0.54% | 43.28 | -9.56% | pass |
| tt_1p00 | line, kit cells | rise | 134.50 | 134.09 | -0.30% | 128.54 | -4.43% | pass |
| tt_1p00 | line, kit cells | fall | 136.44 | 137.06 | +0.46% | 129.19 | -5.31% | pass |
| tt_1p00 | line, macro view | rise | 134.50 | 133.38 | -0.83% | 128.54 | -4.43% | pass |
| tt_1p00 | line, macro view | fall | 136.44 | 136.47 | +0.02% | 129.19 | -5.31% | pass |
| ss_0p45 | short path | rise | 159.17 | 152.51 | -4.18% |  |  | pass |
| ss_0p45 | short path | fall | 154.80 | 150.91 | -2.51% |  |  | pass |
| ss_0p45 | long path | rise | 223.78 | 213.49 | -4.60% |  |  | pass |
| ss_0p45 | long path | fall | 218.65 | 211.89 | -3.09% |  |  | pass |
| ss_0p45 | line, kit cells | rise | 676.08 | 640.35 | -5.29% |  |  | pass |
| ss_0p45 | line, kit cells | fall | 667.90 | 638.75 | -4.36% |  |  | pass |
| ss_0p45 | line, macro view | rise | 676.08 | 676.36 | +0.04% |  |  | pass |
| ss_0p45 | line, macro view | fall | 667.90 | 674.40 | +0.97% |  |  | pass |
| ss_0p55 | short path | rise | 96.68 | 94.17 | -2.59% |  |  | pass |
| ss_0p55 | short path | fall | 96.58 | 95.81 | -0.79% |  |  | pass |
| ss_0p55 | long path | rise | 134.99 | 130.91 | -3.03% |  |  | pass |
| ss_0p55 | long path | fall | 134.44 | 132.55 | -1.41% |  |  | pass |
| ss_0p55 | line, kit cells | rise | 403.15 | 388.07 | -3.74% |  |  | pass |
| ss_0p55 | line, kit cells | fall | 400.57 | 389.71 | -2.71% |  |  | pass |
| ss_0p55 | line, macro view | rise | 403.15 | 403.09 | -0.01% |  |  | pass |
| ss_0p55 | line, macro view | fall | 400.57 | 404.28 | +0.93% |  |  | pass |
| ss_0p63 | short path | rise | 74.32 | 73.02 | -1.75% |  |  | pass |
| ss_0p63 | short path | fall | 75.68 | 75.65 | -0.03% |  |  | pass |
| ss_0p63 | long path | rise | 103.45 | 101.24 | -2.14% |  |  | pass |
| ss_0p63 | long path | fall | 104.47 | 103.87 | -0.57% |  |  | pass |
| ss_0p63 | line, kit cells | rise | 307.35 | 298.78 | -2.79% |  |  | pass |
| ss_0p63 | line, kit cells | fall | 306.81 | 301.42 | -1.76% |  |  | pass |
| ss_0p63 | line, macro view | rise | 307.35 | 307.05 | -0.10% |  |  | pass |
| ss_0p63 | line, macro view | fall | 306.81 | 309.22 | +0.79% |  |  | pass |
| ss_0p70 | short path | rise | 62.45 | 61.57 | -1.42% |  |  | pass |
| ss_0p70 | short path | fall | 64.52 | 64.60 | +0.12% |  |  | pass |
| ss_0p70 | long path | rise | 86.85 | 85.33 | -1.75% |  |  | pass |
| ss_0p70 | long path | fall | 88.66 | 88.37 | -0.33% |  |  | pass |
| ss_0p70 | line, kit cells | rise | 257.68 | 251.71 | -2.32% |  |  | pass |
| ss_0p70 | line, kit cells | fall | 258.23 | 254.75 | -1.35% |  |  | pass |
| ss_0p70 | line, macro view | rise | 257.68 | 257.21 | -0.18% |  |  | pass |
| ss_0p70 | line, macro view | fall | 258.23 | 259.89 | +0.64% |  |  | pass |
| ss_0p77 | short path | rise | 54.41 | 53.84 | -1.04% |  |  | pass |
| ss_0p77 | short path | fall | 56.92 | 57.05 | +0.22% |  |  | pass |
| ss_0p77 | long path | rise | 75.71 | 74.71 | -1.31% |  |  | pass |
| ss_0p77 | long path | fall | 78.02 | 77.92 | -0.14% |  |  | pass |
| ss_0p77 | line, kit cells | rise | 224.65 | 220.80 | -1.71% |  |  | pass |
| ss_0p77 | line, kit cells | fall | 225.94 | 224.01 | -0.86% |  |  | pass |
| ss_0p77 | line, macro view | rise | 224.65 | 224.08 | -0.26% |  |  | pass |
| ss_0p77 | line, macro view | fall | 225.94 | 227.08 | +0.50% |  |  | pass |
| ss_0p85 | short path | rise | 48.02 | 47.77 | -0.52% |  |  | pass |
| ss_0p85 | short path | fall | 50.88 | 51.11 | +0.45% |  |  | pass |
| ss_0p85 | long path | rise | 66.87 | 66.44 | -0.65% |  |  | pass |
| ss_0p85 | long path | fall | 69.61 | 69.77 | +0.23% |  |  | pass |
| ss_0p85 | line, kit cells | rise | 199.00 | 197.09 | -0.96% |  |  | pass |
| ss_0p85 | line, kit cells | fall | 200.81 | 200.42 | -0.19% |  |  | pass |
| ss_0p85 | line, macro view | rise | 199.00 | 198.30 | -0.35% |  |  | pass |
| ss_0p85 | line, macro view | fall | 200.81 | 201.56 | +0.37% |  |  | pass |
| ss_0p92 | short path | rise | 44.01 | 43.98 | -0.08% |  |  | pass |
| ss_0p92 | short path | fall | 47.13 | 47.44 | +0.65% |  |  | pass |
| ss_0p92 | long path | rise | 61.43 | 61.30 | -0.21% |  |  | pass |
| ss_0p92 | long path | fall | 64.41 | 64.77 | +0.56% |  |  | pass |
| ss_0p92 | line, kit cells | rise | 183.30 | 182.59 | -0.39% |  |  | pass |
| ss_0p92 | line, kit cells | fall | 185.52 | 186.05 | +0.29% |  |  | pass |
| ss_0p92 | line, macro view | rise | 183.30 | 182.52 | -0.43% |  |  | pass |
| ss_0p92 | line, macro view | fall | 185.52 | 185.96 | +0.24% |  |  | pass |
| ss_1p00 | short path | rise | 40.64 | 40.86 | +0.54% |  |  | pass |
| ss_1p00 | short path | fall | 44.06 | 44.48 | +0.95% |  |  | pass |
| ss_1p00 | long path | rise | 56.89 | 57.11 | +0.40% |  |  | pass |
| ss_1p00 | long path | fall | 60.17 | 60.74 | +0.94% |  |  | pass |
| ss_1p00 | line, kit cells | rise | 170.49 | 170.89 | +0.24% |  |  | pass |
| ss_1p00 | line, kit cells | fall | 173.09 | 174.52 | +0.82% |  |  | pass |
| ss_1p00 | line, macro view | rise | 170.49 | 169.70 | -0.46% |  |  | pass |
| ss_1p00 | line, macro view | fall | 173.09 | 173.34 | +0.14% |  |  | pass |
| ff_0p45 | short path | rise | 121.58 | 115.96 | -4.63% |  |  | pass |
| ff_0p45 | short path | fall | 120.14 | 117.38 | -2.30% |  |  | pass |
| ff_0p45 | long path | rise | 169.78 | 160.98 | -5.18% |  |  | pass |
| ff_0p45 | long path | fall | 167.35 | 162.40 | -2.95% |  |  | pass |
| ff_0p45 | line, kit cells | rise | 507.18 | 476.16 | -6.12% |  |  | pass |
| ff_0p45 | line, kit cells | fall | 498.96 | 477.58 | -4.29% |  |  | pass |
| ff_0p45 | line, macro view | rise | 507.18 | 507.46 | +0.06% |  |  | pass |
| ff_0p45 | line, macro view | fall | 498.96 | 508.57 | +1.93% |  |  | pass |
| ff_0p55 | short path | rise | 67.85 | 66.15 | -2.52% |  |  | pass |
| ff_0p55 | short path | fall | 68.92 | 68.85 | -0.10% |  |  | pass |
| ff_0p55 | long path | rise | 93.35 | 90.44 | -3.11% |  |  | pass |
| ff_0p55 | long path | fall | 93.95 | 93.15 | -0.85% |  |  | pass |
| ff_0p55 | line, kit cells | rise | 271.83 | 260.53 | -4.16% |  |  | pass |
| ff_0p55 | line, kit cells | fall | 269.71 | 263.24 | -2.40% |  |  | pass |
| ff_0p55 | line, macro view | rise | 271.83 | 271.55 | -0.11% |  |  | pass |
| ff_0p55 | line, macro view | fall | 269.71 | 273.78 | +1.51% |  |  | pass |
| ff_0p63 | short path | rise | 51.10 | 50.40 | -1.38% |  |  | pass |
| ff_0p63 | short path | fall | 53.00 | 53.36 | +0.67% |  |  | pass |
| ff_0p63 | long path | rise | 69.97 | 68.70 | -1.81% |  |  | pass |
| ff_0p63 | long path | fall | 71.60 | 71.66 | +0.08% |  |  | pass |
| ff_0p63 | line, kit cells | rise | 202.26 | 196.82 | -2.69% |  |  | pass |
| ff_0p63 | line, kit cells | fall | 202.06 | 199.78 | -1.13% |  |  | pass |
| ff_0p63 | line, macro view | rise | 202.26 | 201.66 | -0.30% |  |  | pass |
| ff_0p63 | line, macro view | fall | 202.06 | 204.33 | +1.13% |  |  | pass |
| ff_0p70 | short path | rise | 42.50 | 42.21 | -0.69% |  |  | pass |
| ff_0p70 | short path | fall | 44.75 | 45.10 | +0.78% |  |  | pass |
| ff_0p70 | long path | rise | 58.29 | 57.61 | -1.18% |  |  | pass |
| ff_0p70 | long path | fall | 60.32 | 60.50 | +0.29% |  |  | pass |
| ff_0p70 | line, kit cells | rise | 168.64 | 165.38 | -1.93% |  |  | pass |
| ff_0p70 | line, kit cells | fall | 169.30 | 168.27 | -0.61% |  |  | pass |
| ff_0p70 | line, macro view | rise | 168.64 | 167.87 | -0.46% |  |  | pass |
| ff_0p70 | line, macro view | fall | 169.30 | 170.68 | +0.82% |  |  | pass |
| ff_0p77 | short path | rise | 36.65 | 36.64 | -0.03% |  |  | pass |
| ff_0p77 | short path | fall | 39.20 | 39.40 | +0.52% |  |  | pass |
| ff_0p77 | long path | rise | 50.42 | 50.17 | -0.50% |  |  | pass |
| ff_0p77 | long path | fall | 52.79 | 52.93 | +0.27% |  |  | pass |
| ff_0p77 | line, kit cells | rise | 146.99 | 144.88 | -1.43% |  |  | pass |
| ff_0p77 | line, kit cells | fall | 148.18 | 147.64 | -0.37% |  |  | pass |
| ff_0p77 | line, macro view | rise | 146.99 | 146.15 | -0.57% |  |  | pass |
| ff_0p77 | line, macro view | fall | 148.18 | 149.00 | +0.55% |  |  | pass |
| ff_0p85 | short path | rise | 32.20 | 32.18 | -0.07% |  |  | pass |
| ff_0p85 | short path | fall | 34.76 | 34.87 | +0.33% |  |  | pass |
| ff_0p85 | long path | rise | 44.45 | 44.29 | -0.36% |  |  | pass |
| ff_0p85 | long path | fall | 46.88 | 46.98 | +0.22% |  |  | pass |
| ff_0p85 | line, kit cells | rise | 130.49 | 129.07 | -1.08% |  |  | pass |
| ff_0p85 | line, kit cells | fall | 132.13 | 131.76 | -0.28% |  |  | pass |
| ff_0p85 | line, macro view | rise | 130.49 | 129.56 | -0.71% |  |  | pass |
| ff_0p85 | line, macro view | fall | 132.13 | 132.41 | +0.21% |  |  | pass |
| ff_0p92 | short path | rise | 29.48 | 29.44 | -0.15% |  |  | pass |
| ff_0p92 | short path | fall | 32.08 | 32.12 | +0.13% |  |  | pass |
| ff_0p92 | long path | rise | 40.87 | 40.70 | -0.40% |  |  | pass |
| ff_0p92 | long path | fall | 43.37 | 43.39 | +0.03% |  |  | pass |
| ff_0p92 | line, kit cells | rise | 120.68 | 119.54 | -0.94% |  |  | pass |
| ff_0p92 | line, kit cells | fall | 122.41 | 122.23 | -0.15% |  |  | pass |
| ff_0p92 | line, macro view | rise | 120.68 | 119.54 | -0.95% |  |  | pass |
| ff_0p92 | line, macro view | fall | 122.41 | 122.38 | -0.02% |  |  | pass |
| ff_1p00 | short path | rise | 27.16 | 27.23 | +0.26% |  |  | pass |
| ff_1p00 | short path | fall | 29.79 | 29.96 | +0.55% |  |  | pass |
| ff_1p00 | long path | rise | 37.87 | 37.83 | -0.12% |  |  | pass |
| ff_1p00 | long path | fall | 40.35 | 40.55 | +0.49% |  |  | pass |
| ff_1p00 | line, kit cells | rise | 112.68 | 111.97 | -0.62% |  |  | pass |
| ff_1p00 | line, kit cells | fall | 114.56 | 114.70 | +0.13% |  |  | pass |
| ff_1p00 | line, macro view | rise | 112.68 | 111.49 | -1.05% |  |  | pass |
| ff_1p00 | line, macro view | fall | 114.56 | 114.36 | -0.17% |  |  | pass |

## Margins at tt

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 393.75 | 414.34 (+20.58) | 408.19 (+14.43) | 140.49 | 136.68 (-3.81) | 145.43 (+4.94) | 49.603 / 78.570 | 16.479 | 7.9 / 5.0 | 8.5 | 1 − 1e-15 / 1 − 2.7e-07 | 1 − 7.6e-18 | 1 − 1e-15 / 1 − 2.7e-07 |
| 0.55 | 215.02 | 219.42 (+4.40) | 216.78 (+1.76) | 80.87 | 78.72 (-2.15) | 77.39 (-3.48) | 16.516 / 26.488 | 6.182 | 13.0 / 8.1 | 13.1 | 1 − 4.8e-39 / 1 − 2.4e-16 | 1 − 2.1e-39 | 1 − 6.9e-39 / 1 − 2.4e-16 |
| 0.63 | 159.46 | 160.22 (+0.77) | 160.43 (+0.97) | 60.83 | 59.70 (-1.12) | 57.21 (-3.61) | 9.387 / 14.893 | 3.654 | 17.0 / 10.7 | 16.6 | 1 − 5.2e-65 / 1 − 4.7e-27 | 1 − 1.6e-62 | 1 − 1.6e-62 / 1 − 4.7e-27 |
| 0.70 | 132.43 | 131.60 (-0.83) | 133.05 (+0.62) | 50.63 | 50.06 (-0.57) | 47.42 (-3.20) | 6.785 / 10.628 | 2.596 | 19.5 / 12.5 | 19.5 | 1 − 3.8e-85 / 1 − 6.1e-36 | 1 − 5.2e-85 | 1 − 9e-85 / 1 − 6.1e-36 |
| 0.77 | 114.58 | 113.53 (-1.06) | 115.30 (+0.72) | 43.77 | 43.49 (-0.28) | 41.08 (-2.69) | 5.121 / 8.022 | 2.075 | 22.4 / 14.3 | 21.1 | 1 − 3.6e-111 / 1 − 1.4e-46 | 1 − 4.1e-99 | 1 − 4.1e-99 / 1 − 1.4e-46 |
| 0.85 | 101.06 | 99.93 (-1.13) | 101.47 (+0.41) | 38.34 | 38.30 (-0.04) | 36.14 (-2.19) | 3.792 / 6.079 | 1.522 | 26.6 / 16.6 | 25.2 | 1 − 9.4e-157 / 1 − 2.3e-62 | 1 − 2.7e-140 | 1 − 2.7e-140 / 1 − 2.3e-62 |
| 0.92 | 93.08 | 91.79 (-1.29) | 92.76 (-0.32) | 35.04 | 35.06 (+0.02) | 33.03 (-2.00) | 3.164 / 4.980 | 1.317 | 29.4 / 18.7 | 26.6 | 1 − 1.5e-190 / 1 − 2.8e-78 | 1 − 3.4e-156 | 1 − 3.4e-156 / 1 − 2.8e-78 |
| 1.00 | 86.64 | 85.26 (-1.38) | 85.26 (-1.38) | 32.34 | 32.44 (+0.10) | 30.36 (-1.99) | 2.655 / 4.125 | 1.036 | 32.6 / 21.0 | 31.2 | 1 − 6e-234 / 1 − 3.2e-98 | 1 − 2e-214 | 1 − 2e-214 / 1 − 3.2e-98 |

## Margins at ss

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 444.12 | 460.91 (+16.80) | none | 154.80 | 150.91 (-3.88) | none | 47.943 / 76.475 | 15.758 | 9.3 / 5.8 | 9.8 | 1 − 9.9e-21 / 1 − 3.2e-09 | 1 − 4.5e-23 | 1 − 9.9e-21 / 1 − 3.2e-09 |
| 0.55 | 265.58 | 270.54 (+4.96) | none | 96.58 | 94.17 (-2.40) | none | 19.075 / 30.593 | 6.541 | 13.9 / 8.7 | 14.8 | 1 − 2.3e-44 / 1 − 2e-18 | 1 − 1.2e-49 | 1 − 2.3e-44 / 1 − 2e-18 |
| 0.63 | 202.34 | 203.17 (+0.83) | none | 74.32 | 73.02 (-1.30) | none | 11.673 / 18.263 | 4.388 | 17.3 / 11.1 | 16.9 | 1 − 1.3e-67 / 1 − 7.9e-29 | 1 − 1.2e-64 | 1 − 1.2e-64 / 1 − 7.9e-29 |
| 0.70 | 169.02 | 168.84 (-0.19) | none | 62.45 | 61.57 (-0.88) | none | 8.796 / 13.461 | 3.188 | 19.2 / 12.6 | 19.6 | 1 − 1.4e-82 / 1 − 1.8e-36 | 1 − 9.4e-86 | 1 − 1.4e-82 / 1 − 1.8e-36 |
| 0.77 | 146.63 | 146.16 (-0.47) | none | 54.41 | 53.84 (-0.56) | none | 6.616 / 10.196 | 2.443 | 22.2 / 14.4 | 22.3 | 1 − 3.9e-109 / 1 − 3.4e-47 | 1 − 3.3e-110 | 1 − 4.2e-109 / 1 − 3.4e-47 |
| 0.85 | 129.39 | 128.52 (-0.86) | none | 48.02 | 47.77 (-0.25) | none | 5.098 / 7.864 | 1.888 | 25.4 / 16.5 | 25.4 | 1 − 2.2e-142 / 1 − 4e-61 | 1 − 5.1e-143 | 1 − 2.7e-142 / 1 − 4e-61 |
| 0.92 | 118.89 | 117.75 (-1.15) | none | 44.01 | 43.98 (-0.03) | none | 4.218 / 6.442 | 1.546 | 28.2 / 18.5 | 28.5 | 1 − 4e-175 / 1 − 2.3e-76 | 1 − 1.6e-178 | 1 − 4e-175 / 1 − 2.3e-76 |
| 1.00 | 110.31 | 108.96 (-1.35) | none | 40.64 | 40.86 (+0.22) | none | 3.532 / 5.335 | 1.338 | 31.2 / 20.7 | 30.4 | 1 − 2.1e-214 / 1 − 2.8e-95 | 1 − 5.9e-203 | 1 − 5.9e-203 / 1 − 2.8e-95 |

## Margins at ff

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 329.18 | 345.06 (+15.88) | none | 120.14 | 115.96 (-4.19) | none | 43.328 / 68.242 | 14.518 | 7.6 / 4.8 | 8.3 | 1 − 1.5e-14 / 1 − 7e-07 | 1 − 6.4e-17 | 1 − 1.5e-14 / 1 − 7e-07 |
| 0.55 | 175.76 | 178.39 (+2.63) | none | 67.85 | 66.15 (-1.71) | none | 13.698 / 21.546 | 5.091 | 12.8 / 8.2 | 13.3 | 1 − 5.5e-38 / 1 − 1.7e-16 | 1 − 7.9e-41 | 1 − 5.5e-38 / 1 − 1.7e-16 |
| 0.63 | 130.46 | 130.00 (-0.46) | none | 51.10 | 50.40 (-0.70) | none | 7.490 / 12.103 | 3.032 | 17.4 / 10.8 | 16.9 | 1 − 3.1e-68 / 1 − 2.2e-27 | 1 − 5.1e-64 | 1 − 5.1e-64 / 1 − 2.2e-27 |
| 0.70 | 108.31 | 107.37 (-0.95) | none | 42.50 | 42.21 (-0.29) | none | 5.292 / 8.460 | 2.203 | 20.5 / 12.8 | 19.3 | 1 − 2.1e-93 / 1 − 7.9e-38 | 1 − 3.1e-83 | 1 − 3.1e-83 / 1 − 7.9e-38 |
| 0.77 | 94.19 | 93.22 (-0.98) | none | 36.65 | 36.64 (-0.01) | none | 4.127 / 6.516 | 1.745 | 22.8 / 14.5 | 21.0 | 1 − 1.3e-115 / 1 − 1.2e-47 | 1 − 3.4e-98 | 1 − 3.4e-98 / 1 − 1.2e-47 |
| 0.85 | 83.60 | 82.57 (-1.03) | none | 32.20 | 32.18 (-0.02) | none | 3.247 / 5.140 | 1.263 | 25.7 / 16.3 | 25.5 | 1 − 1.8e-146 / 1 − 8.8e-60 | 1 − 1e-143 | 1 − 1e-143 / 1 − 8.8e-60 |
| 0.92 | 77.30 | 76.15 (-1.15) | none | 29.48 | 29.44 (-0.04) | none | 2.473 / 4.041 | 1.057 | 31.3 / 19.1 | 27.9 | 1 − 7.2e-215 / 1 − 7e-82 | 1 − 2.2e-171 | 1 − 2.2e-171 / 1 − 7e-82 |
| 1.00 | 72.32 | 70.94 (-1.39) | none | 27.16 | 27.23 (+0.07) | none | 2.202 / 3.364 | 0.960 | 32.8 / 21.5 | 28.3 | 1 − 7.9e-237 / 1 − 8.4e-103 | 1 − 2.2e-176 | 1 − 2.2e-176 / 1 − 8.4e-103 |

In brackets, each margin's difference from the ngspice margin. A yield that rounds to 1 is written as 1 less its loss.

## Monte Carlo at tt_0p70

100 global shifts drawn from seed 1 with numpy's generator and correlated by the Cholesky factor of the covariance, each run on the line and the long path in decks of 50. The setup margin of each draw takes the line's faster edge and the long path's slower one of that draw. The Monte Carlo is reported and not gated.

| quantity | value |
|---|---|
| nominal setup margin | 132.43 ps |
| Monte Carlo mean | 131.75 ps |
| Monte Carlo sigma | 5.584 ± 0.397 ps |
| first-order sigma, own sensitivities | 6.785 ps (+21.5%) |
| first-order sigma, independent paths | 10.628 ps (+90.3%) |
| own sensitivities applied to the same draws | 5.851 ps |

The last row is the sample sigma that the Monte Carlo would give if the margin were linear in the shifts; where it lies near the Monte Carlo sigma, the gap to Equation (10) is the draws' own sampling error.

## Run counts

| part | decks | transients |
|---|---|---|
| paths and sensitivities | 72 | 504 |
| Monte Carlo | 4 | 200 |

![Margin errors and Monte Carlo](srbdhf_dvs_srbdhf.png)

Left, the OpenSTA and model margin errors against ngspice over every point and both margins. Right, the Monte Carlo setup margins at tt_0p70 with the normal curve of the nominal margin and the first-order sigma from the margin's own sensitivities.

Tables of every value are in `build/srbdhf_dvs/srbdhf/` (paths.csv, margins.csv, monte_carlo.csv).
