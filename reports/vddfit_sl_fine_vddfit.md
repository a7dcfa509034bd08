# Delay against VDD

Written by `afmatch vddfit requests/vddfit_sl_fine.toml` (afmatch/vddfit.py). The line is the 20-stage NAND2xp5 chain of `afm_n20_xp5_a_nand2xp5_sl` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.025 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 16 and both input edges, each stage from the 50% crossing of its input to that of its output. Stage 1, whose input is the kit's waveform, and stage 20, which drives the join gate, are also taken alone.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit at 0.50, 0.60, 0.70, 0.80 V three times: to the middle stage delays, to stage 1 and to stage 20. In each fit the fall delay carries the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay adds stage 1 and stage 20 from their own fits to the stages between from the middle fit, each with the term of its output edge. At or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. Walking down from the highest fit voltage, the floor is the lowest voltage down to which every prediction holds, and walking up from the lowest fit voltage the ceiling is the highest. Both are reported and not gated, as is the worst unseen error from 0.45 to 0.90 V, where our goal is 2%. The sweeps are in `build/vddfit_sl_fine/vddfit/`.

| flavour | worst unseen error | at | worst, 0.45 to 0.90 V | floor | first voltage below that misses | ceiling | first voltage above that misses | result |
|---|---|---|---|---|---|---|---|---|
| SL | -4.13% (-4.26 ps) | 1.00 V, req_in rise | -1.78% (-1.89 ps) at 0.90 V (rise) | 0.40 V | 0.375 V, +8.27% (+24.44 ps) (rise) | 1.00 V | none | pass |

![line delay against VDD](vddfit_sl_fine_vddfit.png)

## SL

Largest residual at the fit voltages: 0.51% (middle stages), 0.61% (stage 1) and 0.54% (stage 20). Sweep: `build/vddfit_sl_fine/vddfit/sweep_SL.csv`.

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
| 0.325 | 19.649 | 20.880 | 403.70 | 405.23 | 510.04 / 512.40 | +26.34% (+106.35 ps) | +26.45% (+107.17 ps) | outside the checked range |
| 0.35 | 16.393 | 17.763 | 341.21 | 342.82 | 391.21 / 392.53 | +14.65% (+50.00 ps) | +14.50% (+49.71 ps) | outside the checked range |
| 0.375 | 14.054 | 15.483 | 295.63 | 297.18 | 320.07 / 321.40 | +8.27% (+24.44 ps) | +8.15% (+24.22 ps) | outside the checked range |
| 0.40 | 12.292 | 13.763 | 261.28 | 262.96 | 273.16 / 274.67 | +4.55% (+11.88 ps) | +4.45% (+11.71 ps) | outside the checked range |
| 0.425 | 10.948 | 12.418 | 234.67 | 236.37 | 240.11 / 241.81 | +2.32% (+5.44 ps) | +2.30% (+5.44 ps) | outside the checked range |
| 0.45 | 9.883 | 11.358 | 213.51 | 215.31 | 215.67 / 217.53 | +1.01% (+2.16 ps) | +1.03% (+2.22 ps) | checked |
| 0.475 | 9.030 | 10.502 | 196.51 | 198.29 | 196.93 / 198.90 | +0.21% (+0.42 ps) | +0.31% (+0.61 ps) | checked |
| 0.50 | 8.329 | 9.795 | 182.48 | 184.28 | 182.14 / 184.19 | -0.19% (-0.34 ps) | -0.05% (-0.09 ps) | fit |
| 0.525 | 7.750 | 9.221 | 170.78 | 172.61 | 170.18 / 172.29 | -0.35% (-0.60 ps) | -0.19% (-0.32 ps) | checked |
| 0.55 | 7.261 | 8.725 | 160.95 | 162.79 | 160.33 / 162.48 | -0.39% (-0.62 ps) | -0.19% (-0.31 ps) | checked |
| 0.575 | 6.847 | 8.312 | 152.61 | 154.45 | 152.09 / 154.25 | -0.34% (-0.52 ps) | -0.13% (-0.20 ps) | checked |
| 0.60 | 6.493 | 7.956 | 145.46 | 147.30 | 145.09 / 147.27 | -0.25% (-0.37 ps) | -0.02% (-0.03 ps) | fit |
| 0.625 | 6.186 | 7.654 | 139.29 | 141.16 | 139.09 / 141.26 | -0.15% (-0.21 ps) | +0.07% (+0.10 ps) | checked |
| 0.65 | 5.925 | 7.389 | 133.94 | 135.81 | 133.87 / 136.05 | -0.05% (-0.07 ps) | +0.17% (+0.23 ps) | checked |
| 0.675 | 5.692 | 7.162 | 129.29 | 131.16 | 129.31 / 131.48 | +0.01% (+0.02 ps) | +0.24% (+0.31 ps) | checked |
| 0.70 | 5.490 | 6.965 | 125.24 | 127.08 | 125.29 / 127.44 | +0.04% (+0.05 ps) | +0.28% (+0.36 ps) | fit |
| 0.725 | 5.314 | 6.792 | 121.68 | 123.53 | 121.71 / 123.85 | +0.02% (+0.03 ps) | +0.26% (+0.32 ps) | checked |
| 0.75 | 5.155 | 6.642 | 118.58 | 120.42 | 118.51 / 120.64 | -0.06% (-0.07 ps) | +0.18% (+0.22 ps) | checked |
| 0.775 | 5.017 | 6.512 | 115.85 | 117.69 | 115.63 / 117.75 | -0.18% (-0.21 ps) | +0.04% (+0.05 ps) | checked |
| 0.80 | 4.894 | 6.400 | 113.46 | 115.31 | 113.03 / 115.13 | -0.37% (-0.42 ps) | -0.16% (-0.18 ps) | fit |
| 0.825 | 4.786 | 6.302 | 111.38 | 113.22 | 110.67 / 112.75 | -0.64% (-0.71 ps) | -0.41% (-0.46 ps) | checked |
| 0.85 | 4.691 | 6.218 | 109.57 | 111.37 | 108.52 / 110.58 | -0.96% (-1.06 ps) | -0.71% (-0.79 ps) | checked |
| 0.875 | 4.604 | 6.149 | 107.99 | 109.80 | 106.54 / 108.59 | -1.34% (-1.44 ps) | -1.10% (-1.20 ps) | checked |
| 0.90 | 4.528 | 6.092 | 106.63 | 108.43 | 104.73 / 106.76 | -1.78% (-1.89 ps) | -1.53% (-1.66 ps) | checked |
| 0.925 | 4.462 | 6.043 | 105.46 | 107.26 | 103.06 / 105.08 | -2.28% (-2.40 ps) | -2.04% (-2.18 ps) | checked |
| 0.95 | 4.403 | 6.005 | 104.48 | 106.27 | 101.51 / 103.51 | -2.84% (-2.97 ps) | -2.59% (-2.75 ps) | checked |
| 0.975 | 4.351 | 5.976 | 103.67 | 105.45 | 100.08 / 102.06 | -3.46% (-3.59 ps) | -3.21% (-3.38 ps) | checked |
| 1.00 | 4.304 | 5.958 | 103.00 | 104.78 | 98.75 / 100.72 | -4.13% (-4.26 ps) | -3.88% (-4.07 ps) | checked |

The line's ends, from the same runs: the line less 20 stages at the middle means, and how much of that stage 1 and stage 20 each add over the middle mean of their edge.

| VDD (V) | line less middle, rise in (ps) | stage 1 | stage 20 | line less middle, fall in (ps) | stage 1 | stage 20 |
|---|---|---|---|---|---|---|
| 0.30 | -3.29 | -2.78 | +0.08 | -1.66 | -1.12 | +0.06 |
| 0.325 | -1.59 | -1.09 | -0.02 | -0.06 | +0.45 | -0.01 |
| 0.35 | -0.36 | -0.03 | +0.09 | +1.26 | +1.48 | +0.06 |
| 0.375 | +0.26 | +0.51 | -0.00 | +1.81 | +2.15 | -0.03 |
| 0.40 | +0.72 | +0.80 | -0.01 | +2.40 | +2.62 | +0.04 |
| 0.425 | +1.00 | +0.93 | +0.03 | +2.71 | +2.86 | -0.02 |
| 0.45 | +1.10 | +0.98 | -0.03 | +2.90 | +2.98 | +0.04 |
| 0.475 | +1.19 | +0.96 | +0.02 | +2.97 | +3.03 | -0.01 |
| 0.50 | +1.23 | +0.92 | +0.02 | +3.04 | +3.03 | -0.01 |
| 0.525 | +1.07 | +0.87 | -0.03 | +2.91 | +3.00 | -0.01 |
| 0.55 | +1.10 | +0.81 | -0.03 | +2.93 | +2.96 | -0.01 |
| 0.575 | +1.02 | +0.74 | -0.02 | +2.86 | +2.89 | -0.01 |
| 0.60 | +0.96 | +0.66 | -0.02 | +2.80 | +2.82 | -0.01 |
| 0.625 | +0.89 | +0.61 | -0.02 | +2.76 | +2.76 | +0.01 |
| 0.65 | +0.80 | +0.54 | -0.01 | +2.67 | +2.70 | +0.01 |
| 0.675 | +0.76 | +0.50 | -0.01 | +2.63 | +2.64 | +0.01 |
| 0.70 | +0.69 | +0.45 | -0.00 | +2.54 | +2.58 | -0.00 |
| 0.725 | +0.62 | +0.41 | +0.01 | +2.47 | +2.54 | -0.01 |
| 0.75 | +0.61 | +0.37 | -0.00 | +2.45 | +2.49 | +0.00 |
| 0.775 | +0.56 | +0.34 | -0.01 | +2.40 | +2.46 | -0.01 |
| 0.80 | +0.52 | +0.31 | -0.00 | +2.37 | +2.42 | -0.00 |
| 0.825 | +0.51 | +0.28 | -0.01 | +2.34 | +2.39 | +0.00 |
| 0.85 | +0.48 | +0.25 | -0.01 | +2.28 | +2.37 | -0.01 |
| 0.875 | +0.46 | +0.23 | -0.01 | +2.27 | +2.35 | -0.00 |
| 0.90 | +0.43 | +0.20 | -0.02 | +2.23 | +2.33 | -0.00 |
| 0.925 | +0.42 | +0.19 | -0.01 | +2.21 | +2.32 | -0.00 |
| 0.95 | +0.41 | +0.17 | -0.00 | +2.20 | +2.30 | -0.00 |
| 0.975 | +0.39 | +0.16 | +0.00 | +2.17 | +2.29 | -0.01 |
| 1.00 | +0.38 | +0.15 | -0.00 | +2.15 | +2.28 | -0.01 |
