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
| tt_0p45 | short path | rise | 143.52 | 135.93 | -5.28% | 147.89 | +3.05% | pass |
| tt_0p45 | short path | fall | 140.49 | 136.31 | -2.97% | 145.43 | +3.52% | pass |
| tt_0p45 | long path | rise | 201.25 | 189.57 | -5.80% | 206.56 | +2.64% | pass |
| tt_0p45 | long path | fall | 197.09 | 189.95 | -3.62% | 204.09 | +3.55% | pass |
| tt_0p45 | line, kit cells | rise | 605.34 | 565.04 | -6.66% | 617.20 | +1.96% | pass |
| tt_0p45 | line, kit cells | fall | 595.00 | 565.42 | -4.97% | 614.74 | +3.32% | pass |
| tt_0p45 | line, macro view | rise | 605.34 | 605.40 | +0.01% | 617.20 | +1.96% | pass |
| tt_0p45 | line, macro view | fall | 595.00 | 605.25 | +1.72% | 614.74 | +3.32% | pass |
| tt_0p55 | short path | rise | 80.87 | 78.32 | -3.15% | 77.39 | -4.30% | pass |
| tt_0p55 | short path | fall | 81.27 | 80.56 | -0.87% | 77.62 | -4.49% | pass |
| tt_0p55 | long path | rise | 112.06 | 107.90 | -3.72% | 108.39 | -3.28% | pass |
| tt_0p55 | long path | fall | 111.90 | 110.14 | -1.57% | 108.62 | -2.93% | pass |
| tt_0p55 | line, kit cells | rise | 330.38 | 314.96 | -4.67% | 325.40 | -1.51% | pass |
| tt_0p55 | line, kit cells | fall | 327.08 | 317.20 | -3.02% | 325.63 | -0.44% | pass |
| tt_0p55 | line, macro view | rise | 330.38 | 330.08 | -0.09% | 325.40 | -1.51% | pass |
| tt_0p55 | line, macro view | fall | 327.08 | 331.83 | +1.45% | 325.63 | -0.44% | pass |
| tt_0p63 | short path | rise | 60.83 | 59.36 | -2.41% | 57.21 | -5.94% | pass |
| tt_0p63 | short path | fall | 62.36 | 62.20 | -0.26% | 57.79 | -7.33% | pass |
| tt_0p63 | long path | rise | 83.93 | 81.47 | -2.94% | 80.21 | -4.43% | pass |
| tt_0p63 | long path | fall | 85.09 | 84.31 | -0.92% | 80.79 | -5.05% | pass |
| tt_0p63 | line, kit cells | rise | 245.58 | 236.19 | -3.82% | 241.22 | -1.77% | pass |
| tt_0p63 | line, kit cells | fall | 244.54 | 239.03 | -2.25% | 241.80 | -1.12% | pass |
| tt_0p63 | line, macro view | rise | 245.58 | 244.98 | -0.25% | 241.22 | -1.77% | pass |
| tt_0p63 | line, macro view | fall | 244.54 | 247.36 | +1.15% | 241.80 | -1.12% | pass |
| tt_0p70 | short path | rise | 50.63 | 49.73 | -1.77% | 47.42 | -6.32% | pass |
| tt_0p70 | short path | fall | 52.63 | 52.60 | -0.05% | 48.09 | -8.63% | pass |
| tt_0p70 | long path | rise | 69.80 | 68.28 | -2.19% | 66.53 | -4.69% | pass |
| tt_0p70 | long path | fall | 71.55 | 71.14 | -0.56% | 67.19 | -6.09% | pass |
| tt_0p70 | line, kit cells | rise | 203.98 | 198.10 | -2.88% | 200.24 | -1.83% | pass |
| tt_0p70 | line, kit cells | fall | 204.03 | 200.97 | -1.50% | 200.91 | -1.53% | pass |
| tt_0p70 | line, macro view | rise | 203.98 | 203.20 | -0.38% | 200.24 | -1.83% | pass |
| tt_0p70 | line, macro view | fall | 204.03 | 205.86 | +0.90% | 200.91 | -1.53% | pass |
| tt_0p77 | short path | rise | 43.77 | 43.15 | -1.41% | 41.08 | -6.15% | pass |
| tt_0p77 | short path | fall | 46.13 | 45.98 | -0.32% | 41.76 | -9.47% | pass |
| tt_0p77 | long path | rise | 60.44 | 59.37 | -1.76% | 57.65 | -4.61% | pass |
| tt_0p77 | long path | fall | 62.54 | 62.20 | -0.54% | 58.33 | -6.73% | pass |
| tt_0p77 | line, kit cells | rise | 177.12 | 172.91 | -2.38% | 173.63 | -1.97% | pass |
| tt_0p77 | line, kit cells | fall | 177.88 | 175.74 | -1.21% | 174.31 | -2.01% | pass |
| tt_0p77 | line, macro view | rise | 177.12 | 176.23 | -0.50% | 173.63 | -1.97% | pass |
| tt_0p77 | line, macro view | fall | 177.88 | 179.03 | +0.64% | 174.31 | -2.01% | pass |
| tt_0p85 | short path | rise | 38.34 | 37.93 | -1.07% | 36.14 | -5.72% | pass |
| tt_0p85 | short path | fall | 40.90 | 40.71 | -0.45% | 36.82 | -9.97% | pass |
| tt_0p85 | long path | rise | 53.12 | 52.37 | -1.42% | 50.73 | -4.49% | pass |
| tt_0p85 | long path | fall | 55.53 | 55.15 | -0.69% | 51.41 | -7.42% | pass |
| tt_0p85 | line, kit cells | rise | 156.60 | 153.44 | -2.02% | 152.88 | -2.37% | pass |
| tt_0p85 | line, kit cells | fall | 157.92 | 156.23 | -1.07% | 153.56 | -2.76% | pass |
| tt_0p85 | line, macro view | rise | 156.60 | 155.66 | -0.60% | 152.88 | -2.37% | pass |
| tt_0p85 | line, macro view | fall | 157.92 | 158.53 | +0.39% | 153.56 | -2.76% | pass |
| tt_0p92 | short path | rise | 35.04 | 34.65 | -1.11% | 33.03 | -5.72% | pass |
| tt_0p92 | short path | fall | 37.75 | 37.44 | -0.84% | 33.70 | -10.74% | pass |
| tt_0p92 | long path | rise | 48.68 | 48.00 | -1.38% | 46.38 | -4.72% | pass |
| tt_0p92 | long path | fall | 51.24 | 50.79 | -0.88% | 47.05 | -8.19% | pass |
| tt_0p92 | line, kit cells | rise | 144.33 | 141.49 | -1.97% | 139.81 | -3.13% | pass |
| tt_0p92 | line, kit cells | fall | 145.95 | 144.27 | -1.15% | 140.47 | -3.75% | pass |
| tt_0p92 | line, macro view | rise | 144.33 | 143.25 | -0.74% | 139.81 | -3.13% | pass |
| tt_0p92 | line, macro view | fall | 145.95 | 146.19 | +0.16% | 140.47 | -3.75% | pass |
| tt_1p00 | short path | rise | 32.34 | 31.97 | -1.14% | 30.36 | -6.14% | pass |
| tt_1p00 | short path | fall | 35.21 | 34.82 | -1.09% | 31.01 | -11.93% | pass |
| tt_1p00 | long path | rise | 45.11 | 44.47 | -1.43% | 42.63 | -5.50% | pass |
| tt_1p00 | long path | fall | 47.86 | 47.31 | -1.14% | 43.28 | -9.56% | pass |
| tt_1p00 | line, kit cells | rise | 134.50 | 131.91 | -1.92% | 128.54 | -4.43% | pass |
| tt_1p00 | line, kit cells | fall | 136.44 | 134.76 | -1.23% | 129.19 | -5.31% | pass |
| tt_1p00 | line, macro view | rise | 134.50 | 133.34 | -0.86% | 128.54 | -4.43% | pass |
| tt_1p00 | line, macro view | fall | 136.44 | 136.34 | -0.07% | 129.19 | -5.31% | pass |
| ss_0p45 | short path | rise | 159.17 | 151.32 | -4.93% |  |  | pass |
| ss_0p45 | short path | fall | 154.79 | 149.79 | -3.23% |  |  | pass |
| ss_0p45 | long path | rise | 223.78 | 211.79 | -5.36% |  |  | pass |
| ss_0p45 | long path | fall | 218.65 | 210.25 | -3.84% |  |  | pass |
| ss_0p45 | line, kit cells | rise | 676.08 | 635.02 | -6.07% |  |  | pass |
| ss_0p45 | line, kit cells | fall | 667.90 | 633.49 | -5.15% |  |  | pass |
| ss_0p45 | line, macro view | rise | 676.08 | 676.20 | +0.02% |  |  | pass |
| ss_0p45 | line, macro view | fall | 667.90 | 674.29 | +0.96% |  |  | pass |
| ss_0p55 | short path | rise | 96.68 | 93.41 | -3.38% |  |  | pass |
| ss_0p55 | short path | fall | 96.57 | 95.06 | -1.57% |  |  | pass |
| ss_0p55 | long path | rise | 134.99 | 129.81 | -3.84% |  |  | pass |
| ss_0p55 | long path | fall | 134.44 | 131.46 | -2.21% |  |  | pass |
| ss_0p55 | line, kit cells | rise | 403.15 | 384.61 | -4.60% |  |  | pass |
| ss_0p55 | line, kit cells | fall | 400.57 | 386.26 | -3.57% |  |  | pass |
| ss_0p55 | line, macro view | rise | 403.15 | 403.00 | -0.04% |  |  | pass |
| ss_0p55 | line, macro view | fall | 400.57 | 404.19 | +0.90% |  |  | pass |
| ss_0p63 | short path | rise | 74.32 | 72.36 | -2.64% |  |  | pass |
| ss_0p63 | short path | fall | 75.68 | 74.96 | -0.95% |  |  | pass |
| ss_0p63 | long path | rise | 103.45 | 100.28 | -3.07% |  |  | pass |
| ss_0p63 | long path | fall | 104.46 | 102.88 | -1.51% |  |  | pass |
| ss_0p63 | line, kit cells | rise | 307.35 | 295.72 | -3.78% |  |  | pass |
| ss_0p63 | line, kit cells | fall | 306.81 | 298.33 | -2.76% |  |  | pass |
| ss_0p63 | line, macro view | rise | 307.35 | 306.97 | -0.12% |  |  | pass |
| ss_0p63 | line, macro view | fall | 306.81 | 309.12 | +0.75% |  |  | pass |
| ss_0p70 | short path | rise | 62.45 | 60.93 | -2.44% |  |  | pass |
| ss_0p70 | short path | fall | 64.52 | 63.90 | -0.95% |  |  | pass |
| ss_0p70 | long path | rise | 86.85 | 84.41 | -2.82% |  |  | pass |
| ss_0p70 | long path | fall | 88.66 | 87.38 | -1.44% |  |  | pass |
| ss_0p70 | line, kit cells | rise | 257.68 | 248.76 | -3.46% |  |  | pass |
| ss_0p70 | line, kit cells | fall | 258.23 | 251.73 | -2.52% |  |  | pass |
| ss_0p70 | line, macro view | rise | 257.68 | 257.14 | -0.21% |  |  | pass |
| ss_0p70 | line, macro view | fall | 258.23 | 259.77 | +0.60% |  |  | pass |
| ss_0p77 | short path | rise | 54.41 | 53.20 | -2.22% |  |  | pass |
| ss_0p77 | short path | fall | 56.92 | 56.31 | -1.08% |  |  | pass |
| ss_0p77 | long path | rise | 75.71 | 73.78 | -2.55% |  |  | pass |
| ss_0p77 | long path | fall | 78.02 | 76.88 | -1.46% |  |  | pass |
| ss_0p77 | line, kit cells | rise | 224.65 | 217.81 | -3.05% |  |  | pass |
| ss_0p77 | line, kit cells | fall | 225.94 | 220.91 | -2.23% |  |  | pass |
| ss_0p77 | line, macro view | rise | 224.65 | 224.02 | -0.28% |  |  | pass |
| ss_0p77 | line, macro view | fall | 225.94 | 226.95 | +0.44% |  |  | pass |
| ss_0p85 | short path | rise | 48.02 | 47.10 | -1.93% |  |  | pass |
| ss_0p85 | short path | fall | 50.87 | 50.28 | -1.16% |  |  | pass |
| ss_0p85 | long path | rise | 66.87 | 65.45 | -2.13% |  |  | pass |
| ss_0p85 | long path | fall | 69.61 | 68.64 | -1.39% |  |  | pass |
| ss_0p85 | line, kit cells | rise | 199.00 | 193.92 | -2.55% |  |  | pass |
| ss_0p85 | line, kit cells | fall | 200.81 | 197.11 | -1.84% |  |  | pass |
| ss_0p85 | line, macro view | rise | 199.00 | 198.24 | -0.38% |  |  | pass |
| ss_0p85 | line, macro view | fall | 200.81 | 201.39 | +0.29% |  |  | pass |
| ss_0p92 | short path | rise | 44.01 | 43.25 | -1.72% |  |  | pass |
| ss_0p92 | short path | fall | 47.13 | 46.54 | -1.27% |  |  | pass |
| ss_0p92 | long path | rise | 61.43 | 60.25 | -1.93% |  |  | pass |
| ss_0p92 | long path | fall | 64.41 | 63.53 | -1.36% |  |  | pass |
| ss_0p92 | line, kit cells | rise | 183.30 | 179.19 | -2.24% |  |  | pass |
| ss_0p92 | line, kit cells | fall | 185.52 | 182.47 | -1.64% |  |  | pass |
| ss_0p92 | line, macro view | rise | 183.30 | 182.46 | -0.46% |  |  | pass |
| ss_0p92 | line, macro view | fall | 185.52 | 185.76 | +0.13% |  |  | pass |
| ss_1p00 | short path | rise | 40.64 | 40.09 | -1.35% |  |  | pass |
| ss_1p00 | short path | fall | 44.06 | 43.50 | -1.28% |  |  | pass |
| ss_1p00 | long path | rise | 56.89 | 55.98 | -1.59% |  |  | pass |
| ss_1p00 | long path | fall | 60.17 | 59.39 | -1.29% |  |  | pass |
| ss_1p00 | line, kit cells | rise | 170.49 | 167.23 | -1.91% |  |  | pass |
| ss_1p00 | line, kit cells | fall | 173.09 | 170.64 | -1.41% |  |  | pass |
| ss_1p00 | line, macro view | rise | 170.49 | 169.64 | -0.49% |  |  | pass |
| ss_1p00 | line, macro view | fall | 173.09 | 173.11 | +0.01% |  |  | pass |
| ff_0p45 | short path | rise | 121.58 | 115.45 | -5.04% |  |  | pass |
| ff_0p45 | short path | fall | 120.14 | 116.89 | -2.71% |  |  | pass |
| ff_0p45 | long path | rise | 169.78 | 160.26 | -5.61% |  |  | pass |
| ff_0p45 | long path | fall | 167.34 | 161.70 | -3.37% |  |  | pass |
| ff_0p45 | line, kit cells | rise | 507.18 | 473.90 | -6.56% |  |  | pass |
| ff_0p45 | line, kit cells | fall | 498.96 | 475.34 | -4.73% |  |  | pass |
| ff_0p45 | line, macro view | rise | 507.18 | 507.40 | +0.04% |  |  | pass |
| ff_0p45 | line, macro view | fall | 498.96 | 508.53 | +1.92% |  |  | pass |
| ff_0p55 | short path | rise | 67.85 | 65.88 | -2.91% |  |  | pass |
| ff_0p55 | short path | fall | 68.92 | 68.59 | -0.47% |  |  | pass |
| ff_0p55 | long path | rise | 93.35 | 90.06 | -3.52% |  |  | pass |
| ff_0p55 | long path | fall | 93.94 | 92.77 | -1.24% |  |  | pass |
| ff_0p55 | line, kit cells | rise | 271.83 | 259.33 | -4.60% |  |  | pass |
| ff_0p55 | line, kit cells | fall | 269.71 | 262.04 | -2.84% |  |  | pass |
| ff_0p55 | line, macro view | rise | 271.83 | 271.51 | -0.12% |  |  | pass |
| ff_0p55 | line, macro view | fall | 269.71 | 273.76 | +1.50% |  |  | pass |
| ff_0p63 | short path | rise | 51.10 | 50.17 | -1.81% |  |  | pass |
| ff_0p63 | short path | fall | 53.00 | 53.13 | +0.24% |  |  | pass |
| ff_0p63 | long path | rise | 69.97 | 68.38 | -2.27% |  |  | pass |
| ff_0p63 | long path | fall | 71.60 | 71.34 | -0.37% |  |  | pass |
| ff_0p63 | line, kit cells | rise | 202.26 | 195.82 | -3.18% |  |  | pass |
| ff_0p63 | line, kit cells | fall | 202.06 | 198.78 | -1.62% |  |  | pass |
| ff_0p63 | line, macro view | rise | 202.26 | 201.63 | -0.31% |  |  | pass |
| ff_0p63 | line, macro view | fall | 202.06 | 204.31 | +1.11% |  |  | pass |
| ff_0p70 | short path | rise | 42.50 | 42.00 | -1.19% |  |  | pass |
| ff_0p70 | short path | fall | 44.75 | 44.87 | +0.27% |  |  | pass |
| ff_0p70 | long path | rise | 58.29 | 57.30 | -1.71% |  |  | pass |
| ff_0p70 | long path | fall | 60.32 | 60.17 | -0.25% |  |  | pass |
| ff_0p70 | line, kit cells | rise | 168.64 | 164.41 | -2.51% |  |  | pass |
| ff_0p70 | line, kit cells | fall | 169.30 | 167.28 | -1.19% |  |  | pass |
| ff_0p70 | line, macro view | rise | 168.64 | 167.84 | -0.47% |  |  | pass |
| ff_0p70 | line, macro view | fall | 169.30 | 170.65 | +0.80% |  |  | pass |
| ff_0p77 | short path | rise | 36.65 | 36.42 | -0.64% |  |  | pass |
| ff_0p77 | short path | fall | 39.20 | 39.15 | -0.13% |  |  | pass |
| ff_0p77 | long path | rise | 50.42 | 49.85 | -1.14% |  |  | pass |
| ff_0p77 | long path | fall | 52.79 | 52.58 | -0.40% |  |  | pass |
| ff_0p77 | line, kit cells | rise | 146.99 | 143.86 | -2.13% |  |  | pass |
| ff_0p77 | line, kit cells | fall | 148.18 | 146.59 | -1.07% |  |  | pass |
| ff_0p77 | line, macro view | rise | 146.99 | 146.13 | -0.58% |  |  | pass |
| ff_0p77 | line, macro view | fall | 148.18 | 148.96 | +0.52% |  |  | pass |
| ff_0p85 | short path | rise | 32.20 | 31.93 | -0.84% |  |  | pass |
| ff_0p85 | short path | fall | 34.76 | 34.57 | -0.53% |  |  | pass |
| ff_0p85 | long path | rise | 44.45 | 43.93 | -1.17% |  |  | pass |
| ff_0p85 | long path | fall | 46.88 | 46.58 | -0.66% |  |  | pass |
| ff_0p85 | line, kit cells | rise | 130.49 | 127.94 | -1.95% |  |  | pass |
| ff_0p85 | line, kit cells | fall | 132.13 | 130.58 | -1.18% |  |  | pass |
| ff_0p85 | line, macro view | rise | 130.49 | 129.54 | -0.73% |  |  | pass |
| ff_0p85 | line, macro view | fall | 132.13 | 132.35 | +0.17% |  |  | pass |
| ff_0p92 | short path | rise | 29.48 | 29.16 | -1.10% |  |  | pass |
| ff_0p92 | short path | fall | 32.08 | 31.78 | -0.95% |  |  | pass |
| ff_0p92 | long path | rise | 40.87 | 40.30 | -1.39% |  |  | pass |
| ff_0p92 | long path | fall | 43.37 | 42.91 | -1.06% |  |  | pass |
| ff_0p92 | line, kit cells | rise | 120.68 | 118.26 | -2.00% |  |  | pass |
| ff_0p92 | line, kit cells | fall | 122.41 | 120.88 | -1.25% |  |  | pass |
| ff_0p92 | line, macro view | rise | 120.68 | 119.51 | -0.96% |  |  | pass |
| ff_0p92 | line, macro view | fall | 122.41 | 122.32 | -0.08% |  |  | pass |
| ff_1p00 | short path | rise | 27.16 | 26.91 | -0.92% |  |  | pass |
| ff_1p00 | short path | fall | 29.79 | 29.55 | -0.82% |  |  | pass |
| ff_1p00 | long path | rise | 37.87 | 37.36 | -1.35% |  |  | pass |
| ff_1p00 | long path | fall | 40.35 | 40.00 | -0.88% |  |  | pass |
| ff_1p00 | line, kit cells | rise | 112.68 | 110.49 | -1.94% |  |  | pass |
| ff_1p00 | line, kit cells | fall | 114.56 | 113.13 | -1.25% |  |  | pass |
| ff_1p00 | line, macro view | rise | 112.68 | 111.46 | -1.08% |  |  | pass |
| ff_1p00 | line, macro view | fall | 114.56 | 114.27 | -0.25% |  |  | pass |

## Margins at tt

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 393.75 | 415.30 (+21.55) | 408.19 (+14.43) | 140.49 | 135.93 (-4.56) | 145.43 (+4.94) | 49.605 / 78.572 | 16.478 | 7.9 / 5.0 | 8.5 | 1 − 1e-15 / 1 − 2.7e-07 | 1 − 7.6e-18 | 1 − 1e-15 / 1 − 2.7e-07 |
| 0.55 | 215.02 | 219.94 (+4.92) | 216.78 (+1.76) | 80.87 | 78.32 (-2.55) | 77.39 (-3.48) | 16.516 / 26.488 | 6.182 | 13.0 / 8.1 | 13.1 | 1 − 4.8e-39 / 1 − 2.4e-16 | 1 − 2.1e-39 | 1 − 6.9e-39 / 1 − 2.4e-16 |
| 0.63 | 159.46 | 160.67 (+1.22) | 160.43 (+0.97) | 60.83 | 59.36 (-1.46) | 57.21 (-3.61) | 9.388 / 14.893 | 3.654 | 17.0 / 10.7 | 16.6 | 1 − 5.3e-65 / 1 − 4.7e-27 | 1 − 1.6e-62 | 1 − 1.6e-62 / 1 − 4.7e-27 |
| 0.70 | 132.43 | 132.05 (-0.38) | 133.05 (+0.62) | 50.63 | 49.73 (-0.90) | 47.42 (-3.20) | 6.785 / 10.628 | 2.596 | 19.5 / 12.5 | 19.5 | 1 − 3.8e-85 / 1 − 6.1e-36 | 1 − 5.2e-85 | 1 − 9e-85 / 1 − 6.1e-36 |
| 0.77 | 114.58 | 114.03 (-0.55) | 115.30 (+0.72) | 43.77 | 43.15 (-0.62) | 41.08 (-2.69) | 5.122 / 8.022 | 2.075 | 22.4 / 14.3 | 21.1 | 1 − 3.7e-111 / 1 − 1.4e-46 | 1 − 4.1e-99 | 1 − 4.1e-99 / 1 − 1.4e-46 |
| 0.85 | 101.06 | 100.51 (-0.55) | 101.47 (+0.41) | 38.34 | 37.93 (-0.41) | 36.14 (-2.19) | 3.792 / 6.079 | 1.522 | 26.7 / 16.6 | 25.2 | 1 − 8.5e-157 / 1 − 2.3e-62 | 1 − 2.7e-140 | 1 − 2.7e-140 / 1 − 2.3e-62 |
| 0.92 | 93.08 | 92.46 (-0.62) | 92.76 (-0.32) | 35.04 | 34.65 (-0.39) | 33.03 (-2.00) | 3.164 / 4.980 | 1.317 | 29.4 / 18.7 | 26.6 | 1 − 1.7e-190 / 1 − 2.8e-78 | 1 − 3.4e-156 | 1 − 3.4e-156 / 1 − 2.8e-78 |
| 1.00 | 86.64 | 86.03 (-0.61) | 85.26 (-1.38) | 32.34 | 31.97 (-0.37) | 30.36 (-1.99) | 2.655 / 4.125 | 1.036 | 32.6 / 21.0 | 31.2 | 1 − 5.9e-234 / 1 − 3.1e-98 | 1 − 2e-214 | 1 − 2e-214 / 1 − 3.1e-98 |

## Margins at ss

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 444.12 | 462.51 (+18.39) | none | 154.79 | 149.79 (-5.00) | none | 47.943 / 76.475 | 15.758 | 9.3 / 5.8 | 9.8 | 1 − 9.9e-21 / 1 − 3.2e-09 | 1 − 4.5e-23 | 1 − 9.9e-21 / 1 − 3.2e-09 |
| 0.55 | 265.58 | 271.54 (+5.96) | none | 96.57 | 93.41 (-3.16) | none | 19.081 / 30.598 | 6.540 | 13.9 / 8.7 | 14.8 | 1 − 2.4e-44 / 1 − 2e-18 | 1 − 1.2e-49 | 1 − 2.4e-44 / 1 − 2e-18 |
| 0.63 | 202.35 | 204.09 (+1.74) | none | 74.32 | 72.36 (-1.96) | none | 11.673 / 18.264 | 4.388 | 17.3 / 11.1 | 16.9 | 1 − 1.3e-67 / 1 − 7.9e-29 | 1 − 1.2e-64 | 1 − 1.2e-64 / 1 − 7.9e-29 |
| 0.70 | 169.03 | 169.76 (+0.73) | none | 62.45 | 60.93 (-1.52) | none | 8.795 / 13.461 | 3.188 | 19.2 / 12.6 | 19.6 | 1 − 1.3e-82 / 1 − 1.8e-36 | 1 − 9.4e-86 | 1 − 1.3e-82 / 1 − 1.8e-36 |
| 0.77 | 146.63 | 147.14 (+0.51) | none | 54.41 | 53.20 (-1.21) | none | 6.615 / 10.197 | 2.443 | 22.2 / 14.4 | 22.3 | 1 − 3.5e-109 / 1 − 3.4e-47 | 1 − 3.3e-110 | 1 − 3.9e-109 / 1 − 3.4e-47 |
| 0.85 | 129.39 | 129.60 (+0.21) | none | 48.02 | 47.10 (-0.93) | none | 5.098 / 7.864 | 1.888 | 25.4 / 16.5 | 25.4 | 1 − 2.2e-142 / 1 − 3.9e-61 | 1 − 5.1e-143 | 1 − 2.7e-142 / 1 − 3.9e-61 |
| 0.92 | 118.90 | 118.93 (+0.03) | none | 44.01 | 43.25 (-0.76) | none | 4.218 / 6.442 | 1.546 | 28.2 / 18.5 | 28.5 | 1 − 4.4e-175 / 1 − 2.3e-76 | 1 − 1.6e-178 | 1 − 4.4e-175 / 1 − 2.3e-76 |
| 1.00 | 110.31 | 110.25 (-0.06) | none | 40.64 | 40.09 (-0.55) | none | 3.532 / 5.335 | 1.338 | 31.2 / 20.7 | 30.4 | 1 − 2.1e-214 / 1 − 2.7e-95 | 1 − 5.9e-203 | 1 − 5.9e-203 / 1 − 2.7e-95 |

## Margins at ff

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 329.18 | 345.70 (+16.52) | none | 120.14 | 115.45 (-4.69) | none | 43.328 / 68.242 | 14.518 | 7.6 / 4.8 | 8.3 | 1 − 1.5e-14 / 1 − 7e-07 | 1 − 6.4e-17 | 1 − 1.5e-14 / 1 − 7e-07 |
| 0.55 | 175.77 | 178.74 (+2.97) | none | 67.85 | 65.88 (-1.97) | none | 13.697 / 21.545 | 5.091 | 12.8 / 8.2 | 13.3 | 1 − 5.4e-38 / 1 − 1.7e-16 | 1 − 7.9e-41 | 1 − 5.4e-38 / 1 − 1.7e-16 |
| 0.63 | 130.46 | 130.29 (-0.17) | none | 51.10 | 50.17 (-0.93) | none | 7.491 / 12.103 | 3.032 | 17.4 / 10.8 | 16.9 | 1 − 3.1e-68 / 1 − 2.2e-27 | 1 − 5.1e-64 | 1 − 5.1e-64 / 1 − 2.2e-27 |
| 0.70 | 108.31 | 107.67 (-0.64) | none | 42.50 | 42.00 (-0.51) | none | 5.292 / 8.460 | 2.203 | 20.5 / 12.8 | 19.3 | 1 − 2.1e-93 / 1 − 7.9e-38 | 1 − 3.1e-83 | 1 − 3.1e-83 / 1 − 7.9e-38 |
| 0.77 | 94.20 | 93.55 (-0.65) | none | 36.65 | 36.42 (-0.23) | none | 4.128 / 6.516 | 1.745 | 22.8 / 14.5 | 21.0 | 1 − 1.5e-115 / 1 − 1.1e-47 | 1 − 3.4e-98 | 1 − 3.4e-98 / 1 − 1.1e-47 |
| 0.85 | 83.60 | 82.96 (-0.64) | none | 32.20 | 31.93 (-0.27) | none | 3.247 / 5.140 | 1.263 | 25.7 / 16.3 | 25.5 | 1 − 1.8e-146 / 1 − 8.8e-60 | 1 − 1e-143 | 1 − 1e-143 / 1 − 8.8e-60 |
| 0.92 | 77.30 | 76.60 (-0.70) | none | 29.48 | 29.16 (-0.32) | none | 2.472 / 4.041 | 1.057 | 31.3 / 19.1 | 27.9 | 1 − 6.1e-215 / 1 − 7.1e-82 | 1 − 2.2e-171 | 1 − 2.2e-171 / 1 − 7.1e-82 |
| 1.00 | 72.32 | 71.47 (-0.86) | none | 27.16 | 26.91 (-0.25) | none | 2.202 / 3.364 | 0.960 | 32.8 / 21.5 | 28.3 | 1 − 7.8e-237 / 1 − 8.4e-103 | 1 − 2.2e-176 | 1 − 2.2e-176 / 1 − 8.4e-103 |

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
