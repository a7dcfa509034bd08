# Delay against VDD

Written by `afmatch vddfit requests/vddfit_flavours.toml` (afmatch/vddfit.py). The line is the 20-stage NAND2xp5 chain of `afm_n20_xp5_a_nand2xp5_r` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 16 and both input edges, each stage from the 50% crossing of its input to that of its output.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit to the stage delays at 0.50, 0.60, 0.70, 0.80 V, the fall delay carrying the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay is the NMOS term times the stages whose output falls plus the PMOS term times those whose output rises, and at or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. The floor is the lowest voltage down to which every prediction holds, walking down from the highest fit voltage; it is reported and not gated. The sweeps are in `build/vddfit_flavours/vddfit/`.

| flavour | worst unseen error | at | floor | first voltage below that misses | result |
|---|---|---|---|---|---|
| R | -4.30% (-5.51 ps) | 1.00 V, req_in fall | 0.45 V | 0.40 V, +13.03% (+120.60 ps) (fall) | pass |
| L | -5.17% (-5.85 ps) | 1.00 V, req_in fall | 0.40 V | 0.35 V, +17.70% (+117.72 ps) (fall) | MISS |
| SL | -5.89% (-6.17 ps) | 1.00 V, req_in fall | 0.40 V | 0.35 V, +14.50% (+49.47 ps) (rise) | MISS |

![line delay against VDD](vddfit_flavours_vddfit.png)

## R

Fit residual at the fit voltages: 0.62% at most, stage delays. Sweep: `build/vddfit_flavours/vddfit/sweep_R.csv`.

| parameter | value | standard error |
|---|---|---|
| k1 | 1.0658 ps·V | 0.1263 ps·V |
| k2 | 1.2337 ps·V | 0.1504 ps·V |
| vthn | 0.3049 V | 0.0073 V |
| abs_vthp | 0.2843 V | 0.0080 V |
| esat_l | 0.4253 V | 0.0793 V |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 307.950 | 262.800 | 5611.23 | 5535.40 | none | no prediction | no prediction | outside the checked range |
| 0.35 | 103.569 | 90.874 | 1918.57 | 1896.39 | 3186.34 | +66.08% (+1267.78 ps) | +68.02% (+1289.95 ps) | outside the checked range |
| 0.40 | 49.241 | 45.018 | 935.82 | 925.54 | 1046.14 | +11.79% (+110.33 ps) | +13.03% (+120.60 ps) | outside the checked range |
| 0.45 | 29.467 | 28.037 | 574.62 | 568.51 | 586.64 | +2.09% (+12.02 ps) | +3.19% (+18.13 ps) | checked |
| 0.50 | 20.376 | 20.036 | 406.21 | 402.37 | 404.12 | -0.51% (-2.09 ps) | +0.43% (+1.75 ps) | fit |
| 0.55 | 15.465 | 15.610 | 313.70 | 311.22 | 310.01 | -1.17% (-3.68 ps) | -0.39% (-1.21 ps) | checked |
| 0.60 | 12.509 | 12.888 | 257.25 | 255.66 | 253.81 | -1.34% (-3.44 ps) | -0.72% (-1.85 ps) | fit |
| 0.65 | 10.581 | 11.085 | 219.83 | 218.97 | 216.91 | -1.33% (-2.92 ps) | -0.94% (-2.06 ps) | checked |
| 0.70 | 9.232 | 9.836 | 193.60 | 193.20 | 191.02 | -1.33% (-2.58 ps) | -1.13% (-2.18 ps) | fit |
| 0.75 | 8.251 | 8.929 | 174.39 | 174.33 | 171.96 | -1.39% (-2.43 ps) | -1.36% (-2.37 ps) | checked |
| 0.80 | 7.497 | 8.263 | 159.92 | 160.06 | 157.39 | -1.58% (-2.53 ps) | -1.67% (-2.67 ps) | fit |
| 0.85 | 6.907 | 7.765 | 148.72 | 149.03 | 145.92 | -1.88% (-2.80 ps) | -2.09% (-3.11 ps) | checked |
| 0.90 | 6.435 | 7.390 | 140.00 | 140.40 | 136.68 | -2.37% (-3.32 ps) | -2.65% (-3.72 ps) | checked |
| 0.95 | 6.062 | 7.099 | 133.06 | 133.60 | 129.08 | -2.99% (-3.98 ps) | -3.38% (-4.52 ps) | checked |
| 1.00 | 5.739 | 6.905 | 127.69 | 128.24 | 122.73 | -3.88% (-4.96 ps) | -4.30% (-5.51 ps) | checked |

## L

Fit residual at the fit voltages: 0.75% at most, stage delays. Sweep: `build/vddfit_flavours/vddfit/sweep_L.csv`.

| parameter | value | standard error |
|---|---|---|
| k1 | 0.8575 ps·V | 0.2139 ps·V |
| k2 | 1.1036 ps·V | 0.2831 ps·V |
| vthn | 0.2573 V | 0.0171 V |
| abs_vthp | 0.2265 V | 0.0190 V |
| esat_l | 0.3521 V | 0.1218 V |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 64.940 | 60.576 | 1234.78 | 1235.93 | 2319.68 | +87.86% (+1084.90 ps) | +87.69% (+1083.75 ps) | outside the checked range |
| 0.35 | 33.938 | 33.180 | 665.67 | 665.19 | 782.91 | +17.61% (+117.24 ps) | +17.70% (+117.72 ps) | outside the checked range |
| 0.40 | 21.634 | 22.009 | 435.88 | 435.35 | 455.49 | +4.50% (+19.61 ps) | +4.63% (+20.14 ps) | outside the checked range |
| 0.45 | 15.640 | 16.380 | 321.53 | 321.57 | 323.25 | +0.54% (+1.73 ps) | +0.52% (+1.68 ps) | checked |
| 0.50 | 12.250 | 13.158 | 256.07 | 256.38 | 253.99 | -0.81% (-2.08 ps) | -0.93% (-2.39 ps) | fit |
| 0.55 | 10.132 | 11.111 | 214.51 | 215.18 | 212.07 | -1.14% (-2.44 ps) | -1.44% (-3.11 ps) | checked |
| 0.60 | 8.703 | 9.724 | 186.29 | 187.20 | 184.24 | -1.10% (-2.05 ps) | -1.58% (-2.96 ps) | fit |
| 0.65 | 7.687 | 8.745 | 166.16 | 167.15 | 164.54 | -0.98% (-1.62 ps) | -1.56% (-2.61 ps) | checked |
| 0.70 | 6.922 | 8.037 | 151.21 | 152.33 | 149.91 | -0.85% (-1.29 ps) | -1.58% (-2.41 ps) | fit |
| 0.75 | 6.327 | 7.523 | 139.87 | 141.06 | 138.66 | -0.86% (-1.21 ps) | -1.70% (-2.40 ps) | checked |
| 0.80 | 5.889 | 7.110 | 131.14 | 132.36 | 129.75 | -1.06% (-1.39 ps) | -1.97% (-2.61 ps) | fit |
| 0.85 | 5.526 | 6.813 | 124.37 | 125.59 | 122.52 | -1.49% (-1.85 ps) | -2.44% (-3.07 ps) | checked |
| 0.90 | 5.239 | 6.583 | 119.09 | 120.32 | 116.56 | -2.13% (-2.53 ps) | -3.13% (-3.76 ps) | checked |
| 0.95 | 5.011 | 6.415 | 115.00 | 116.24 | 111.55 | -3.00% (-3.45 ps) | -4.04% (-4.69 ps) | checked |
| 1.00 | 4.823 | 6.298 | 111.88 | 113.14 | 107.30 | -4.10% (-4.59 ps) | -5.17% (-5.85 ps) | checked, MISS |

## SL

Fit residual at the fit voltages: 0.51% at most, stage delays. Sweep: `build/vddfit_flavours/vddfit/sweep_SL.csv`.

| parameter | value | standard error |
|---|---|---|
| k1 | 0.4910 ps·V | 0.1699 ps·V |
| k2 | 0.6897 ps·V | 0.2428 ps·V |
| vthn | 0.2335 V | 0.0212 V |
| abs_vthp | 0.1964 V | 0.0232 V |
| esat_l | 0.1883 V | 0.0758 V |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 24.330 | 25.304 | 493.05 | 494.68 | 749.52 | +52.02% (+256.47 ps) | +51.52% (+254.84 ps) | outside the checked range |
| 0.35 | 16.393 | 17.763 | 341.21 | 342.82 | 390.68 | +14.50% (+49.47 ps) | +13.96% (+47.86 ps) | outside the checked range |
| 0.40 | 12.292 | 13.763 | 261.28 | 262.96 | 271.96 | +4.09% (+10.67 ps) | +3.42% (+9.00 ps) | outside the checked range |
| 0.45 | 9.883 | 11.358 | 213.51 | 215.31 | 214.55 | +0.49% (+1.04 ps) | -0.35% (-0.76 ps) | checked |
| 0.50 | 8.329 | 9.795 | 182.48 | 184.28 | 181.19 | -0.70% (-1.29 ps) | -1.68% (-3.09 ps) | fit |
| 0.55 | 7.261 | 8.725 | 160.95 | 162.79 | 159.55 | -0.87% (-1.40 ps) | -1.99% (-3.24 ps) | checked |
| 0.60 | 6.493 | 7.956 | 145.46 | 147.30 | 144.45 | -0.70% (-1.01 ps) | -1.94% (-2.85 ps) | fit |
| 0.65 | 5.925 | 7.389 | 133.94 | 135.81 | 133.34 | -0.45% (-0.60 ps) | -1.82% (-2.48 ps) | checked |
| 0.70 | 5.490 | 6.965 | 125.24 | 127.08 | 124.84 | -0.31% (-0.39 ps) | -1.76% (-2.24 ps) | fit |
| 0.75 | 5.155 | 6.642 | 118.58 | 120.42 | 118.14 | -0.37% (-0.44 ps) | -1.89% (-2.28 ps) | checked |
| 0.80 | 4.894 | 6.400 | 113.46 | 115.31 | 112.73 | -0.64% (-0.73 ps) | -2.24% (-2.58 ps) | fit |
| 0.85 | 4.691 | 6.218 | 109.57 | 111.37 | 108.27 | -1.19% (-1.31 ps) | -2.79% (-3.11 ps) | checked |
| 0.90 | 4.528 | 6.092 | 106.63 | 108.43 | 104.53 | -1.97% (-2.10 ps) | -3.60% (-3.90 ps) | checked |
| 0.95 | 4.403 | 6.005 | 104.48 | 106.27 | 101.35 | -3.00% (-3.13 ps) | -4.63% (-4.92 ps) | checked |
| 1.00 | 4.304 | 5.958 | 103.00 | 104.78 | 98.61 | -4.26% (-4.39 ps) | -5.89% (-6.17 ps) | checked, MISS |
