# Delay against VDD

Written by `afmatch vddfit requests/vddfit_flavours.toml` (afmatch/vddfit.py). The line is the 20-stage NAND2xp5 chain of `afm_n20_xp5_a_nand2xp5_r` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 16 and both input edges, each stage from the 50% crossing of its input to that of its output. Stage 1, whose input is the kit's waveform, and stage 20, which drives the join gate, are also taken alone.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit at 0.50, 0.60, 0.70, 0.80 V three times: to the middle stage delays, to stage 1 and to stage 20. In each fit the fall delay carries the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay adds stage 1 and stage 20 from their own fits to the stages between from the middle fit, each with the term of its output edge. At or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. Walking down from the highest fit voltage, the floor is the lowest voltage down to which every prediction holds, and walking up from the lowest fit voltage the ceiling is the highest. Both are reported and not gated, as is the worst unseen error from 0.45 to 0.90 V, where our goal is 2%. The sweeps are in `build/vddfit_flavours/vddfit/`.

| flavour | worst unseen error | at | worst, 0.45 to 0.90 V | floor | first voltage below that misses | ceiling | first voltage above that misses | result |
|---|---|---|---|---|---|---|---|---|
| R | -3.40% (-4.35 ps) | 1.00 V, req_in rise | +2.57% (+14.60 ps) at 0.45 V (fall) | 0.45 V | 0.40 V, +11.16% (+103.25 ps) (fall) | 1.00 V | none | pass |
| L | -3.96% (-4.43 ps) | 1.00 V, req_in rise | -1.81% (-2.16 ps) at 0.90 V (rise) | 0.40 V | 0.35 V, +16.42% (+109.25 ps) (fall) | 1.00 V | none | pass |
| SL | -4.13% (-4.26 ps) | 1.00 V, req_in rise | -1.78% (-1.89 ps) at 0.90 V (rise) | 0.40 V | 0.35 V, +14.65% (+50.00 ps) (rise) | 1.00 V | none | pass |

![line delay against VDD](vddfit_flavours_vddfit.png)

## R

Largest residual at the fit voltages: 0.62% (middle stages), 0.64% (stage 1) and 0.58% (stage 20). Sweep: `build/vddfit_flavours/vddfit/sweep_R.csv`.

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

## L

Largest residual at the fit voltages: 0.75% (middle stages), 0.71% (stage 1) and 1.04% (stage 20). Sweep: `build/vddfit_flavours/vddfit/sweep_L.csv`.

| parameter | unit | middle stages | stage 1 | stage 20 |
|---|---|---|---|---|
| k1 | ps·V | 0.8575 ± 0.2139 | 2.6543 ± 0.4744 | 0.8685 ± 0.2719 |
| k2 | ps·V | 1.1036 ± 0.2831 | 4.9432 ± 1.0131 | 1.1150 ± 0.3585 |
| vthn | V | 0.2573 ± 0.0171 | 0.1709 ± 0.0190 | 0.2560 ± 0.0216 |
| abs_vthp | V | 0.2265 ± 0.0190 | 0.0821 ± 0.0264 | 0.2270 ± 0.0240 |
| esat_l | V | 0.3521 ± 0.1218 | 2.7765 ± 1.9252 | 0.3602 ± 0.1573 |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model, rise in / fall in (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 64.940 | 60.576 | 1234.78 | 1235.93 | 2213.18 / 2272.48 | +79.24% (+978.40 ps) | +83.87% (+1036.55 ps) | outside the checked range |
| 0.35 | 33.938 | 33.180 | 665.67 | 665.19 | 770.04 / 774.44 | +15.68% (+104.37 ps) | +16.42% (+109.25 ps) | outside the checked range |
| 0.40 | 21.634 | 22.009 | 435.88 | 435.35 | 453.89 / 455.20 | +4.13% (+18.01 ps) | +4.56% (+19.85 ps) | outside the checked range |
| 0.45 | 15.640 | 16.380 | 321.53 | 321.57 | 324.13 / 325.51 | +0.81% (+2.61 ps) | +1.23% (+3.94 ps) | checked |
| 0.50 | 12.250 | 13.158 | 256.07 | 256.38 | 255.44 / 257.11 | -0.24% (-0.62 ps) | +0.28% (+0.73 ps) | fit |
| 0.55 | 10.132 | 11.111 | 214.51 | 215.18 | 213.56 / 215.41 | -0.44% (-0.95 ps) | +0.11% (+0.23 ps) | checked |
| 0.60 | 8.703 | 9.724 | 186.29 | 187.20 | 185.59 / 187.55 | -0.38% (-0.70 ps) | +0.19% (+0.35 ps) | fit |
| 0.65 | 7.687 | 8.745 | 166.16 | 167.15 | 165.70 / 167.70 | -0.27% (-0.46 ps) | +0.33% (+0.55 ps) | checked |
| 0.70 | 6.922 | 8.037 | 151.21 | 152.33 | 150.89 / 152.89 | -0.21% (-0.31 ps) | +0.37% (+0.56 ps) | fit |
| 0.75 | 6.327 | 7.523 | 139.87 | 141.06 | 139.46 / 141.43 | -0.29% (-0.40 ps) | +0.26% (+0.37 ps) | checked |
| 0.80 | 5.889 | 7.110 | 131.14 | 132.36 | 130.39 / 132.32 | -0.57% (-0.75 ps) | -0.03% (-0.04 ps) | fit |
| 0.85 | 5.526 | 6.813 | 124.37 | 125.59 | 123.02 / 124.91 | -1.09% (-1.35 ps) | -0.54% (-0.68 ps) | checked |
| 0.90 | 5.239 | 6.583 | 119.09 | 120.32 | 116.93 / 118.77 | -1.81% (-2.16 ps) | -1.29% (-1.55 ps) | checked |
| 0.95 | 5.011 | 6.415 | 115.00 | 116.24 | 111.81 / 113.59 | -2.77% (-3.19 ps) | -2.28% (-2.65 ps) | checked |
| 1.00 | 4.823 | 6.298 | 111.88 | 113.14 | 107.45 / 109.18 | -3.96% (-4.43 ps) | -3.50% (-3.96 ps) | checked |

The line's ends, from the same runs: the line less 20 stages at the middle means, and how much of that stage 1 and stage 20 each add over the middle mean of their edge.

| VDD (V) | line less middle, rise in (ps) | stage 1 | stage 20 | line less middle, fall in (ps) | stage 1 | stage 20 |
|---|---|---|---|---|---|---|
| 0.30 | -20.38 | -20.19 | -0.07 | -19.23 | -15.82 | -0.13 |
| 0.35 | -5.51 | -5.98 | +0.09 | -5.99 | -3.66 | -0.05 |
| 0.40 | -0.55 | -1.12 | +0.08 | -1.08 | +0.63 | -0.01 |
| 0.45 | +1.32 | +0.82 | +0.09 | +1.37 | +2.37 | -0.07 |
| 0.50 | +1.99 | +1.40 | +0.05 | +2.30 | +3.19 | -0.07 |
| 0.55 | +2.08 | +1.48 | -0.01 | +2.76 | +3.39 | -0.02 |
| 0.60 | +2.03 | +1.35 | -0.01 | +2.93 | +3.33 | -0.00 |
| 0.65 | +1.84 | +1.17 | +0.02 | +2.84 | +3.16 | -0.05 |
| 0.70 | +1.61 | +0.99 | -0.02 | +2.73 | +2.98 | -0.04 |
| 0.75 | +1.36 | +0.82 | -0.03 | +2.56 | +2.76 | -0.03 |
| 0.80 | +1.15 | +0.66 | -0.01 | +2.37 | +2.62 | -0.02 |
| 0.85 | +0.99 | +0.55 | +0.02 | +2.21 | +2.46 | -0.02 |
| 0.90 | +0.87 | +0.46 | +0.00 | +2.10 | +2.33 | -0.02 |
| 0.95 | +0.75 | +0.38 | +0.00 | +1.99 | +2.22 | -0.02 |
| 1.00 | +0.67 | +0.33 | -0.00 | +1.93 | +2.14 | -0.01 |

## SL

Largest residual at the fit voltages: 0.51% (middle stages), 0.61% (stage 1) and 0.54% (stage 20). Sweep: `build/vddfit_flavours/vddfit/sweep_SL.csv`.

| parameter | unit | middle stages | stage 1 | stage 20 |
|---|---|---|---|---|
| k1 | ps·V | 0.4910 ± 0.1699 | 1.0436 ± 0.2735 | 0.4248 ± 0.1796 |
| k2 | ps·V | 0.6897 ± 0.2428 | 2.1114 ± 0.5899 | 0.5933 ± 0.2545 |
| vthn | V | 0.2335 ± 0.0212 | 0.1959 ± 0.0220 | 0.2417 ± 0.0240 |
| abs_vthp | V | 0.1964 ± 0.0232 | 0.1121 ± 0.0278 | 0.2067 ± 0.0261 |
| esat_l | V | 0.1883 ± 0.0758 | 0.4725 ± 0.1795 | 0.1595 ± 0.0765 |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model, rise in / fall in (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 24.330 | 25.304 | 493.05 | 494.68 | 742.23 / 750.87 | +50.54% (+249.18 ps) | +51.79% (+256.19 ps) | outside the checked range |
| 0.35 | 16.393 | 17.763 | 341.21 | 342.82 | 391.21 / 392.53 | +14.65% (+50.00 ps) | +14.50% (+49.71 ps) | outside the checked range |
| 0.40 | 12.292 | 13.763 | 261.28 | 262.96 | 273.16 / 274.67 | +4.55% (+11.88 ps) | +4.45% (+11.71 ps) | outside the checked range |
| 0.45 | 9.883 | 11.358 | 213.51 | 215.31 | 215.67 / 217.53 | +1.01% (+2.16 ps) | +1.03% (+2.22 ps) | checked |
| 0.50 | 8.329 | 9.795 | 182.48 | 184.28 | 182.14 / 184.19 | -0.19% (-0.34 ps) | -0.05% (-0.09 ps) | fit |
| 0.55 | 7.261 | 8.725 | 160.95 | 162.79 | 160.33 / 162.48 | -0.39% (-0.62 ps) | -0.19% (-0.31 ps) | checked |
| 0.60 | 6.493 | 7.956 | 145.46 | 147.30 | 145.09 / 147.27 | -0.25% (-0.37 ps) | -0.02% (-0.03 ps) | fit |
| 0.65 | 5.925 | 7.389 | 133.94 | 135.81 | 133.87 / 136.05 | -0.05% (-0.07 ps) | +0.17% (+0.23 ps) | checked |
| 0.70 | 5.490 | 6.965 | 125.24 | 127.08 | 125.29 / 127.44 | +0.04% (+0.05 ps) | +0.28% (+0.36 ps) | fit |
| 0.75 | 5.155 | 6.642 | 118.58 | 120.42 | 118.51 / 120.64 | -0.06% (-0.07 ps) | +0.18% (+0.22 ps) | checked |
| 0.80 | 4.894 | 6.400 | 113.46 | 115.31 | 113.03 / 115.13 | -0.37% (-0.42 ps) | -0.16% (-0.18 ps) | fit |
| 0.85 | 4.691 | 6.218 | 109.57 | 111.37 | 108.52 / 110.58 | -0.96% (-1.06 ps) | -0.71% (-0.79 ps) | checked |
| 0.90 | 4.528 | 6.092 | 106.63 | 108.43 | 104.73 / 106.76 | -1.78% (-1.89 ps) | -1.53% (-1.66 ps) | checked |
| 0.95 | 4.403 | 6.005 | 104.48 | 106.27 | 101.51 / 103.51 | -2.84% (-2.97 ps) | -2.59% (-2.75 ps) | checked |
| 1.00 | 4.304 | 5.958 | 103.00 | 104.78 | 98.75 / 100.72 | -4.13% (-4.26 ps) | -3.88% (-4.07 ps) | checked |

The line's ends, from the same runs: the line less 20 stages at the middle means, and how much of that stage 1 and stage 20 each add over the middle mean of their edge.

| VDD (V) | line less middle, rise in (ps) | stage 1 | stage 20 | line less middle, fall in (ps) | stage 1 | stage 20 |
|---|---|---|---|---|---|---|
| 0.30 | -3.29 | -2.78 | +0.08 | -1.66 | -1.12 | +0.06 |
| 0.35 | -0.36 | -0.03 | +0.09 | +1.26 | +1.48 | +0.06 |
| 0.40 | +0.72 | +0.80 | -0.01 | +2.40 | +2.62 | +0.04 |
| 0.45 | +1.10 | +0.98 | -0.03 | +2.90 | +2.98 | +0.04 |
| 0.50 | +1.23 | +0.92 | +0.02 | +3.04 | +3.03 | -0.01 |
| 0.55 | +1.10 | +0.81 | -0.03 | +2.93 | +2.96 | -0.01 |
| 0.60 | +0.96 | +0.66 | -0.02 | +2.80 | +2.82 | -0.01 |
| 0.65 | +0.80 | +0.54 | -0.01 | +2.67 | +2.70 | +0.01 |
| 0.70 | +0.69 | +0.45 | -0.00 | +2.54 | +2.58 | -0.00 |
| 0.75 | +0.61 | +0.37 | -0.00 | +2.45 | +2.49 | +0.00 |
| 0.80 | +0.52 | +0.31 | -0.00 | +2.37 | +2.42 | -0.00 |
| 0.85 | +0.48 | +0.25 | -0.01 | +2.28 | +2.37 | -0.01 |
| 0.90 | +0.43 | +0.20 | -0.02 | +2.23 | +2.33 | -0.00 |
| 0.95 | +0.41 | +0.17 | -0.00 | +2.20 | +2.30 | -0.00 |
| 1.00 | +0.38 | +0.15 | -0.00 | +2.15 | +2.28 | -0.01 |
