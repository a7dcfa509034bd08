# Delay against VDD

Written by `afmatch vddfit tests/cases/srbdhf/unlike_ci.toml` (afmatch/vddfit.py). The line is the 19-stage NAND2xp5 chain of `afm_n19_xp5_a_nand2xp5_l` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 15 and both input edges, each stage from the 50% crossing of its input to that of its output. Stage 1, whose input is the kit's waveform, and stage 19, which drives the join gate, are also taken alone.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit at 0.50, 0.60, 0.70, 0.80 V three times: to the middle stage delays, to stage 1 and to stage 19. In each fit the fall delay carries the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay adds stage 1 and stage 19 from their own fits to the stages between from the middle fit, each with the term of its output edge. At or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. Walking down from the highest fit voltage, the floor is the lowest voltage down to which every prediction holds, and walking up from the lowest fit voltage the ceiling is the highest. Both are reported and not gated, as is the worst unseen error from 0.45 to 0.90 V, where our goal is 2%. The sweeps are in `build/bench_l19/vddfit/`.

| flavour | worst unseen error | at | worst, 0.45 to 0.90 V | floor | first voltage below that misses | ceiling | first voltage above that misses | result |
|---|---|---|---|---|---|---|---|---|
| L | -3.76% (-3.97 ps) | 1.00 V, req_in rise | -1.67% (-1.88 ps) at 0.90 V (rise) | 0.40 V | 0.35 V, +16.01% (+101.26 ps) (rise) | 1.00 V | none | pass |

![line delay against VDD](bench_l19_vddfit.png)

## L

Largest residual at the fit voltages: 0.74% (middle stages), 0.71% (stage 1) and 1.02% (stage 19). Sweep: `build/bench_l19/vddfit/sweep_L.csv`.

| parameter | unit | middle stages | stage 1 | stage 19 |
|---|---|---|---|---|
| k1 | ps·V | 0.8597 ± 0.2122 | 2.6543 ± 0.4744 | 0.9195 ± 0.2879 |
| k2 | ps·V | 1.1055 ± 0.2806 | 4.9432 ± 1.0131 | 1.1756 ± 0.3789 |
| vthn | V | 0.2571 ± 0.0169 | 0.1709 ± 0.0190 | 0.2528 ± 0.0220 |
| abs_vthp | V | 0.2264 ± 0.0189 | 0.0821 ± 0.0264 | 0.2220 ± 0.0246 |
| esat_l | V | 0.3531 ± 0.1209 | 2.7765 ± 1.9252 | 0.3830 ± 0.1703 |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model, rise in / fall in (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 64.962 | 60.587 | 1174.38 | 1171.18 | 2112.82 / 2110.14 | +79.91% (+938.44 ps) | +80.17% (+938.96 ps) | outside the checked range |
| 0.35 | 33.939 | 33.180 | 632.46 | 631.32 | 733.72 / 729.93 | +16.01% (+101.26 ps) | +15.62% (+98.61 ps) | outside the checked range |
| 0.40 | 21.641 | 22.004 | 413.82 | 413.75 | 431.69 / 431.59 | +4.32% (+17.87 ps) | +4.31% (+17.84 ps) | outside the checked range |
| 0.45 | 15.650 | 16.376 | 305.08 | 306.01 | 307.90 / 309.58 | +0.93% (+2.82 ps) | +1.17% (+3.57 ps) | checked |
| 0.50 | 12.256 | 13.159 | 242.87 | 244.21 | 242.44 / 244.96 | -0.18% (-0.43 ps) | +0.31% (+0.75 ps) | fit |
| 0.55 | 10.138 | 11.110 | 203.42 | 205.07 | 202.55 / 205.46 | -0.43% (-0.87 ps) | +0.19% (+0.39 ps) | checked |
| 0.60 | 8.709 | 9.723 | 176.59 | 178.51 | 175.93 / 179.01 | -0.37% (-0.66 ps) | +0.28% (+0.50 ps) | fit |
| 0.65 | 7.689 | 8.742 | 157.40 | 159.52 | 157.01 / 160.15 | -0.25% (-0.39 ps) | +0.39% (+0.62 ps) | checked |
| 0.70 | 6.925 | 8.038 | 143.19 | 145.46 | 142.92 / 146.05 | -0.19% (-0.28 ps) | +0.41% (+0.60 ps) | fit |
| 0.75 | 6.330 | 7.526 | 132.37 | 134.77 | 132.05 / 135.14 | -0.25% (-0.33 ps) | +0.28% (+0.37 ps) | checked |
| 0.80 | 5.893 | 7.108 | 124.04 | 126.50 | 123.42 / 126.46 | -0.50% (-0.62 ps) | -0.03% (-0.04 ps) | fit |
| 0.85 | 5.527 | 6.812 | 117.55 | 120.09 | 116.42 / 119.39 | -0.96% (-1.13 ps) | -0.58% (-0.70 ps) | checked |
| 0.90 | 5.241 | 6.583 | 112.50 | 115.10 | 110.62 / 113.53 | -1.67% (-1.88 ps) | -1.37% (-1.57 ps) | checked |
| 0.95 | 5.012 | 6.414 | 108.58 | 111.26 | 105.76 / 108.59 | -2.60% (-2.82 ps) | -2.40% (-2.67 ps) | checked |
| 1.00 | 4.823 | 6.298 | 105.58 | 108.32 | 101.61 / 104.37 | -3.76% (-3.97 ps) | -3.64% (-3.95 ps) | checked |

The line's ends, from the same runs: the line less 19 stages at the middle means, and how much of that stage 1 and stage 19 each add over the middle mean of their edge.

| VDD (V) | line less middle, rise in (ps) | stage 1 | stage 19 | line less middle, fall in (ps) | stage 1 | stage 19 |
|---|---|---|---|---|---|---|
| 0.30 | -20.53 | -20.21 | +0.15 | -19.35 | -15.83 | +0.05 |
| 0.35 | -5.55 | -5.98 | +0.23 | -5.93 | -3.66 | +0.02 |
| 0.40 | -0.63 | -1.13 | +0.07 | -1.06 | +0.64 | -0.04 |
| 0.45 | +1.20 | +0.81 | +0.06 | +1.40 | +2.37 | +0.05 |
| 0.50 | +1.88 | +1.40 | +0.07 | +2.32 | +3.19 | +0.04 |
| 0.55 | +2.06 | +1.47 | +0.10 | +2.73 | +3.39 | -0.04 |
| 0.60 | +1.99 | +1.34 | +0.10 | +2.90 | +3.33 | -0.01 |
| 0.65 | +1.84 | +1.17 | +0.02 | +2.91 | +3.17 | +0.03 |
| 0.70 | +1.60 | +0.99 | +0.06 | +2.75 | +2.98 | +0.03 |
| 0.75 | +1.34 | +0.82 | +0.07 | +2.54 | +2.76 | +0.01 |
| 0.80 | +1.13 | +0.66 | +0.04 | +2.38 | +2.62 | +0.01 |
| 0.85 | +0.96 | +0.55 | +0.02 | +2.22 | +2.46 | -0.01 |
| 0.90 | +0.85 | +0.46 | +0.02 | +2.10 | +2.33 | -0.02 |
| 0.95 | +0.73 | +0.38 | +0.01 | +2.01 | +2.22 | -0.02 |
| 1.00 | +0.67 | +0.33 | +0.02 | +1.93 | +2.14 | -0.02 |
