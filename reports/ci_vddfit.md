# Delay against VDD

Written by `afmatch vddfit requests/ci.toml` (afmatch/vddfit.py). The line is the 20-stage NAND2xp5 chain of `afm_n20_xp5_a_nand2xp5_r` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 16 and both input edges, each stage from the 50% crossing of its input to that of its output. Stage 1, whose input is the kit's waveform, and stage 20, which drives the join gate, are also taken alone.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit at 0.50, 0.60, 0.70, 0.80 V three times: to the middle stage delays, to stage 1 and to stage 20. In each fit the fall delay carries the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay adds stage 1 and stage 20 from their own fits to the stages between from the middle fit, each with the term of its output edge. At or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. Walking down from the highest fit voltage, the floor is the lowest voltage down to which every prediction holds, and walking up from the lowest fit voltage the ceiling is the highest. Both are reported and not gated, as is the worst unseen error from 0.45 to 0.90 V, where our goal is 2%. The sweeps are in `build/ci/vddfit/`.

| flavour | worst unseen error | at | worst, 0.45 to 0.90 V | floor | first voltage below that misses | ceiling | first voltage above that misses | result |
|---|---|---|---|---|---|---|---|---|
| R | -3.40% (-4.35 ps) | 1.00 V, req_in rise | +2.57% (+14.60 ps) at 0.45 V (fall) | 0.45 V | 0.40 V, +11.16% (+103.25 ps) (fall) | 1.00 V | none | pass |

![line delay against VDD](ci_vddfit.png)

## R

Largest residual at the fit voltages: 0.62% (middle stages), 0.64% (stage 1) and 0.58% (stage 20). Sweep: `build/ci/vddfit/sweep_R.csv`.

| parameter | unit | middle stages | stage 1 | stage 20 |
|---|---|---|---|---|
| k1 | ps·V | 1.0658 ± 0.1263 | 4.2664 ± 0.5070 | 1.0226 ± 0.1111 |
| k2 | ps·V | 1.2337 ± 0.1504 | 6.8981 ± 0.9673 | 1.1899 ± 0.1327 |
| vthn | V | 0.3049 ± 0.0073 | 0.1774 ± 0.0130 | 0.3060 ± 0.0066 |
| abs_vthp | V | 0.2843 ± 0.0080 | 0.0964 ± 0.0185 | 0.2867 ± 0.0072 |
| esat_l | V | 0.4253 ± 0.0793 | 59.9731 ± 471.6077 | 0.4016 ± 0.0672 |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model, rise in / fall in (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 307.950 | 262.800 | 5611.23 | 5535.40 | none | no prediction | no prediction | outside the checked range |
| 0.35 | 103.569 | 90.874 | 1918.57 | 1896.39 | 3038.22 / 3110.91 | +58.36% (+1119.65 ps) | +64.04% (+1214.52 ps) | outside the checked range |
| 0.40 | 49.241 | 45.018 | 935.82 | 925.54 | 1023.61 / 1028.79 | +9.38% (+87.80 ps) | +11.16% (+103.25 ps) | outside the checked range |
| 0.45 | 29.467 | 28.037 | 574.62 | 568.51 | 582.17 / 583.11 | +1.31% (+7.54 ps) | +2.57% (+14.60 ps) | checked |
| 0.50 | 20.376 | 20.036 | 406.21 | 402.37 | 404.33 / 405.17 | -0.46% (-1.88 ps) | +0.70% (+2.80 ps) | fit |
| 0.55 | 15.465 | 15.610 | 313.70 | 311.22 | 311.64 / 312.78 | -0.65% (-2.05 ps) | +0.50% (+1.56 ps) | checked |
| 0.60 | 12.509 | 12.888 | 257.25 | 255.66 | 255.81 / 257.18 | -0.56% (-1.44 ps) | +0.60% (+1.52 ps) | fit |
| 0.65 | 10.581 | 11.085 | 219.83 | 218.97 | 218.89 / 220.41 | -0.43% (-0.94 ps) | +0.66% (+1.44 ps) | checked |
| 0.70 | 9.232 | 9.836 | 193.60 | 193.20 | 192.84 / 194.44 | -0.39% (-0.76 ps) | +0.64% (+1.24 ps) | fit |
| 0.75 | 8.251 | 8.929 | 174.39 | 174.33 | 173.57 / 175.20 | -0.47% (-0.82 ps) | +0.50% (+0.87 ps) | checked |
| 0.80 | 7.497 | 8.263 | 159.92 | 160.06 | 158.78 / 160.41 | -0.72% (-1.14 ps) | +0.22% (+0.35 ps) | fit |
| 0.85 | 6.907 | 7.765 | 148.72 | 149.03 | 147.10 / 148.70 | -1.09% (-1.63 ps) | -0.22% (-0.33 ps) | checked |
| 0.90 | 6.435 | 7.390 | 140.00 | 140.40 | 137.65 / 139.22 | -1.68% (-2.35 ps) | -0.84% (-1.17 ps) | checked |
| 0.95 | 6.062 | 7.099 | 133.06 | 133.60 | 129.86 / 131.39 | -2.40% (-3.20 ps) | -1.65% (-2.21 ps) | checked |
| 1.00 | 5.739 | 6.905 | 127.69 | 128.24 | 123.34 / 124.82 | -3.40% (-4.35 ps) | -2.66% (-3.42 ps) | checked |

The line's ends, from the same runs: the line less 20 stages at the middle means, and how much of that stage 1 and stage 20 each add over the middle mean of their edge.

| VDD (V) | line less middle, rise in (ps) | stage 1 | stage 20 | line less middle, fall in (ps) | stage 1 | stage 20 |
|---|---|---|---|---|---|---|
| 0.30 | -96.27 | -114.42 | +0.26 | -172.10 | -134.80 | -1.85 |
| 0.35 | -25.86 | -34.70 | +0.09 | -48.04 | -33.29 | -1.02 |
| 0.40 | -6.78 | -11.37 | +0.09 | -17.05 | -9.42 | -0.51 |
| 0.45 | -0.42 | -3.09 | +0.01 | -6.53 | -1.74 | -0.44 |
| 0.50 | +2.08 | +0.17 | +0.02 | -1.75 | +1.36 | -0.27 |
| 0.55 | +2.95 | +1.57 | -0.00 | +0.47 | +2.77 | -0.17 |
| 0.60 | +3.28 | +1.99 | +0.02 | +1.69 | +3.46 | -0.14 |
| 0.65 | +3.17 | +1.99 | +0.03 | +2.30 | +3.61 | -0.13 |
| 0.70 | +2.92 | +1.83 | +0.01 | +2.52 | +3.51 | -0.10 |
| 0.75 | +2.59 | +1.59 | +0.02 | +2.52 | +3.32 | -0.06 |
| 0.80 | +2.33 | +1.36 | +0.01 | +2.46 | +3.07 | -0.04 |
| 0.85 | +2.01 | +1.14 | +0.02 | +2.32 | +2.84 | -0.05 |
| 0.90 | +1.75 | +0.95 | +0.02 | +2.15 | +2.62 | -0.05 |
| 0.95 | +1.44 | +0.77 | +0.00 | +1.98 | +2.44 | -0.05 |
| 1.00 | +1.25 | +0.65 | -0.00 | +1.80 | +2.25 | -0.04 |
