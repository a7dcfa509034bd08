# Delay against VDD

Written by `afmatch vddfit tests/cases/drives/l19_x2_b.toml` (afmatch/vddfit.py). The line is the 19-stage NAND2x2 chain of `afm_n19_x2_b_nor2xp33_l` in each flavour, loaded by its NOR2xp33 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 15 and both input edges, each stage from the 50% crossing of its input to that of its output. Stage 1, whose input is the kit's waveform, and stage 19, which drives the join gate, are also taken alone.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit at 0.50, 0.60, 0.70, 0.80 V three times: to the middle stage delays, to stage 1 and to stage 19. In each fit the fall delay carries the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay adds stage 1 and stage 19 from their own fits to the stages between from the middle fit, each with the term of its output edge. At or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. Walking down from the highest fit voltage, the floor is the lowest voltage down to which every prediction holds, and walking up from the lowest fit voltage the ceiling is the highest. Both are reported and not gated, as is the worst unseen error from 0.45 to 0.90 V, where our goal is 2%. The sweeps are in `build/drives_l19_x2_b/vddfit/`.

| flavour | worst unseen error | at | worst, 0.45 to 0.90 V | floor | first voltage below that misses | ceiling | first voltage above that misses | result |
|---|---|---|---|---|---|---|---|---|
| L | -3.84% (-4.17 ps) | 1.00 V, req_in fall | +2.07% (+6.47 ps) at 0.45 V (rise) | 0.45 V | 0.40 V, +7.50% (+32.01 ps) (rise) | 1.00 V | none | pass |

![line delay against VDD](drives_l19_x2_b_vddfit.png)

## L

Largest residual at the fit voltages: 0.44% (middle stages), 0.52% (stage 1) and 0.61% (stage 19). Sweep: `build/drives_l19_x2_b/vddfit/sweep_L.csv`.

| parameter | unit | middle stages | stage 1 | stage 19 |
|---|---|---|---|---|
| k1 | ps·V | 0.7838 ± 0.1110 | 2.5962 ± 0.3366 | 0.6340 ± 0.0989 |
| k2 | ps·V | 0.9783 ± 0.1402 | 3.8649 ± 0.5265 | 0.8834 ± 0.1423 |
| vthn | V | 0.2613 ± 0.0093 | 0.1592 ± 0.0138 | 0.2715 ± 0.0107 |
| abs_vthp | V | 0.2479 ± 0.0098 | 0.1234 ± 0.0157 | 0.2438 ± 0.0120 |
| esat_l | V | 0.3040 ± 0.0572 | 1.6698 ± 0.5731 | 0.4469 ± 0.1070 |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model, rise in / fall in (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 63.766 | 69.136 | 1219.51 | 1228.62 | 2846.42 / 2741.16 | +133.41% (+1626.91 ps) | +123.11% (+1512.54 ps) | outside the checked range |
| 0.35 | 33.795 | 37.320 | 655.77 | 661.74 | 825.24 / 820.15 | +25.84% (+169.47 ps) | +23.94% (+158.41 ps) | outside the checked range |
| 0.40 | 21.670 | 24.319 | 426.49 | 430.78 | 458.50 / 459.69 | +7.50% (+32.01 ps) | +6.71% (+28.91 ps) | outside the checked range |
| 0.45 | 15.673 | 17.813 | 312.20 | 315.56 | 318.67 / 321.19 | +2.07% (+6.47 ps) | +1.78% (+5.63 ps) | checked |
| 0.50 | 12.258 | 14.099 | 246.85 | 249.77 | 247.58 / 250.43 | +0.29% (+0.73 ps) | +0.26% (+0.66 ps) | fit |
| 0.55 | 10.145 | 11.755 | 205.65 | 208.33 | 205.30 / 208.20 | -0.17% (-0.34 ps) | -0.06% (-0.13 ps) | checked |
| 0.60 | 8.701 | 10.202 | 177.78 | 180.36 | 177.56 / 180.39 | -0.12% (-0.22 ps) | +0.02% (+0.03 ps) | fit |
| 0.65 | 7.709 | 9.095 | 158.04 | 160.64 | 158.07 / 160.80 | +0.02% (+0.03 ps) | +0.10% (+0.16 ps) | checked |
| 0.70 | 6.968 | 8.298 | 143.57 | 146.08 | 143.69 / 146.31 | +0.08% (+0.12 ps) | +0.16% (+0.23 ps) | fit |
| 0.75 | 6.407 | 7.708 | 132.68 | 135.11 | 132.66 / 135.18 | -0.01% (-0.01 ps) | +0.05% (+0.07 ps) | checked |
| 0.80 | 5.976 | 7.263 | 124.32 | 126.76 | 123.97 / 126.38 | -0.29% (-0.36 ps) | -0.30% (-0.38 ps) | fit |
| 0.85 | 5.646 | 6.924 | 117.84 | 120.25 | 116.93 / 119.26 | -0.77% (-0.91 ps) | -0.83% (-0.99 ps) | checked |
| 0.90 | 5.373 | 6.668 | 112.84 | 115.23 | 111.14 / 113.37 | -1.50% (-1.70 ps) | -1.61% (-1.85 ps) | checked |
| 0.95 | 5.160 | 6.483 | 108.97 | 111.36 | 106.29 / 108.44 | -2.47% (-2.69 ps) | -2.62% (-2.92 ps) | checked |
| 1.00 | 4.984 | 6.354 | 106.04 | 108.41 | 102.16 / 104.25 | -3.66% (-3.88 ps) | -3.84% (-4.17 ps) | checked |

The line's ends, from the same runs: the line less 19 stages at the middle means, and how much of that stage 1 and stage 19 each add over the middle mean of their edge.

| VDD (V) | line less middle, rise in (ps) | stage 1 | stage 19 | line less middle, fall in (ps) | stage 1 | stage 19 |
|---|---|---|---|---|---|---|
| 0.30 | -40.38 | -22.83 | -11.94 | -36.64 | -18.59 | -14.04 |
| 0.35 | -18.06 | -8.37 | -6.86 | -15.62 | -5.46 | -8.08 |
| 0.40 | -9.08 | -2.45 | -4.76 | -7.44 | -0.55 | -5.51 |
| 0.45 | -4.85 | +0.18 | -3.83 | -3.63 | +1.58 | -4.28 |
| 0.50 | -2.62 | +1.17 | -3.11 | -1.54 | +2.63 | -3.48 |
| 0.55 | -1.60 | +1.45 | -2.79 | -0.52 | +2.94 | -2.99 |
| 0.60 | -1.06 | +1.49 | -2.55 | +0.03 | +2.90 | -2.73 |
| 0.65 | -0.90 | +1.39 | -2.37 | +0.32 | +2.77 | -2.43 |
| 0.70 | -0.80 | +1.25 | -2.23 | +0.39 | +2.60 | -2.32 |
| 0.75 | -0.77 | +1.13 | -2.12 | +0.36 | +2.42 | -2.22 |
| 0.80 | -0.80 | +1.01 | -2.03 | +0.34 | +2.27 | -2.10 |
| 0.85 | -0.93 | +0.90 | -1.98 | +0.20 | +2.15 | -2.05 |
| 0.90 | -0.90 | +0.83 | -1.90 | +0.19 | +2.06 | -1.99 |
| 0.95 | -0.97 | +0.76 | -1.87 | +0.09 | +1.98 | -1.98 |
| 1.00 | -0.99 | +0.71 | -1.84 | +0.02 | +1.92 | -1.97 |
