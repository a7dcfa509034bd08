# Delay against VDD

Written by `afmatch vddfit tests/cases/srbdhf/unlike_ci_pin_b.toml` (afmatch/vddfit.py). The line is the 19-stage NAND2xp5 chain of `afm_n19_xp5_b_nand2xp5_l` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 15 and both input edges, each stage from the 50% crossing of its input to that of its output. Stage 1, whose input is the kit's waveform, and stage 19, which drives the join gate, are also taken alone.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit at 0.50, 0.60, 0.70, 0.80 V three times: to the middle stage delays, to stage 1 and to stage 19. In each fit the fall delay carries the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay adds stage 1 and stage 19 from their own fits to the stages between from the middle fit, each with the term of its output edge. At or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. Walking down from the highest fit voltage, the floor is the lowest voltage down to which every prediction holds, and walking up from the lowest fit voltage the ceiling is the highest. Both are reported and not gated, as is the worst unseen error from 0.45 to 0.90 V, where our goal is 2%. The sweeps are in `build/bench_l19_b/vddfit/`.

| flavour | worst unseen error | at | worst, 0.45 to 0.90 V | floor | first voltage below that misses | ceiling | first voltage above that misses | result |
|---|---|---|---|---|---|---|---|---|
| L | -3.44% (-3.47 ps) | 1.00 V, req_in fall | +1.84% (+5.40 ps) at 0.45 V (fall) | 0.45 V | 0.40 V, +6.87% (+27.33 ps) (rise) | 1.00 V | none | pass |

![line delay against VDD](bench_l19_b_vddfit.png)

## L

Largest residual at the fit voltages: 0.19% (middle stages), 0.33% (stage 1) and 0.22% (stage 19). Sweep: `build/bench_l19_b/vddfit/sweep_L.csv`.

| parameter | unit | middle stages | stage 1 | stage 19 |
|---|---|---|---|---|
| k1 | ps·V | 0.7917 ± 0.0488 | 2.7387 ± 0.2314 | 0.7206 ± 0.0570 |
| k2 | ps·V | 0.8308 ± 0.0512 | 3.1487 ± 0.2697 | 0.7653 ± 0.0607 |
| vthn | V | 0.2533 ± 0.0041 | 0.1525 ± 0.0091 | 0.2595 ± 0.0050 |
| abs_vthp | V | 0.2541 ± 0.0041 | 0.1428 ± 0.0094 | 0.2567 ± 0.0051 |
| esat_l | V | 0.3049 ± 0.0248 | 1.5921 ± 0.3419 | 0.2583 ± 0.0259 |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model, rise in / fall in (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 60.530 | 61.698 | 1140.65 | 1139.72 | 2421.57 / 2402.39 | +112.30% (+1280.93 ps) | +110.79% (+1262.67 ps) | outside the checked range |
| 0.35 | 32.022 | 33.108 | 611.38 | 612.34 | 755.28 / 754.43 | +23.54% (+143.90 ps) | +23.20% (+142.09 ps) | outside the checked range |
| 0.40 | 20.582 | 21.515 | 397.89 | 398.93 | 425.23 / 426.02 | +6.87% (+27.33 ps) | +6.79% (+27.09 ps) | outside the checked range |
| 0.45 | 14.956 | 15.716 | 291.88 | 292.92 | 297.21 / 298.32 | +1.83% (+5.33 ps) | +1.84% (+5.40 ps) | checked |
| 0.50 | 11.767 | 12.402 | 231.20 | 232.19 | 231.65 / 232.82 | +0.19% (+0.45 ps) | +0.27% (+0.63 ps) | fit |
| 0.55 | 9.779 | 10.316 | 192.95 | 193.97 | 192.51 / 193.65 | -0.23% (-0.45 ps) | -0.16% (-0.32 ps) | checked |
| 0.60 | 8.451 | 8.907 | 167.10 | 168.06 | 166.74 / 167.85 | -0.21% (-0.36 ps) | -0.13% (-0.21 ps) | fit |
| 0.65 | 7.515 | 7.916 | 148.72 | 149.72 | 148.61 / 149.67 | -0.07% (-0.10 ps) | -0.04% (-0.06 ps) | checked |
| 0.70 | 6.834 | 7.188 | 135.20 | 136.13 | 135.21 / 136.22 | +0.01% (+0.02 ps) | +0.06% (+0.09 ps) | fit |
| 0.75 | 6.319 | 6.642 | 124.97 | 125.88 | 124.93 / 125.89 | -0.03% (-0.04 ps) | +0.00% (+0.01 ps) | checked |
| 0.80 | 5.925 | 6.226 | 117.12 | 118.03 | 116.81 / 117.73 | -0.26% (-0.31 ps) | -0.26% (-0.31 ps) | fit |
| 0.85 | 5.614 | 5.912 | 110.99 | 111.95 | 110.24 / 111.12 | -0.68% (-0.76 ps) | -0.75% (-0.84 ps) | checked |
| 0.90 | 5.375 | 5.664 | 106.26 | 107.19 | 104.82 / 105.67 | -1.35% (-1.44 ps) | -1.43% (-1.53 ps) | checked |
| 0.95 | 5.197 | 5.464 | 102.57 | 103.51 | 100.28 / 101.09 | -2.23% (-2.29 ps) | -2.33% (-2.42 ps) | checked |
| 1.00 | 5.033 | 5.339 | 99.74 | 100.67 | 96.42 / 97.21 | -3.34% (-3.33 ps) | -3.44% (-3.47 ps) | checked |

The line's ends, from the same runs: the line less 19 stages at the middle means, and how much of that stage 1 and stage 19 each add over the middle mean of their edge.

| VDD (V) | line less middle, rise in (ps) | stage 1 | stage 19 | line less middle, fall in (ps) | stage 1 | stage 19 |
|---|---|---|---|---|---|---|
| 0.30 | -19.94 | -17.54 | +1.11 | -22.03 | -18.67 | +0.39 |
| 0.35 | -6.81 | -5.47 | +0.54 | -6.94 | -5.13 | +0.14 |
| 0.40 | -1.55 | -0.77 | +0.40 | -1.45 | -0.36 | +0.11 |
| 0.45 | +0.88 | +1.35 | +0.38 | +1.16 | +1.80 | +0.18 |
| 0.50 | +1.92 | +2.05 | +0.25 | +2.27 | +2.69 | +0.15 |
| 0.55 | +2.32 | +2.18 | +0.24 | +2.80 | +2.84 | +0.20 |
| 0.60 | +2.42 | +2.08 | +0.21 | +2.92 | +2.76 | +0.17 |
| 0.65 | +2.32 | +1.91 | +0.21 | +2.93 | +2.57 | +0.22 |
| 0.70 | +2.16 | +1.74 | +0.18 | +2.74 | +2.36 | +0.20 |
| 0.75 | +2.01 | +1.57 | +0.19 | +2.59 | +2.18 | +0.19 |
| 0.80 | +1.82 | +1.44 | +0.18 | +2.44 | +2.02 | +0.22 |
| 0.85 | +1.65 | +1.33 | +0.15 | +2.31 | +1.88 | +0.27 |
| 0.90 | +1.54 | +1.25 | +0.16 | +2.18 | +1.77 | +0.26 |
| 0.95 | +1.42 | +1.17 | +0.14 | +2.10 | +1.69 | +0.29 |
| 1.00 | +1.37 | +1.15 | +0.14 | +1.99 | +1.60 | +0.30 |
