# Delay against VDD

Written by `afmatch vddfit tests/cases/srbdhf/unlike_ci_pin_b.toml` (afmatch/vddfit.py). The line is the 19-stage NAND2xp5 chain of `afm_n19_xp5_b_nand2xp5_l` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 15 and both input edges, each stage from the 50% crossing of its input to that of its output.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit to the stage delays at 0.50, 0.60, 0.70, 0.80 V, the fall delay carrying the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay is the NMOS term times the stages whose output falls plus the PMOS term times those whose output rises, and at or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. The floor is the lowest voltage down to which every prediction holds, walking down from the highest fit voltage; it is reported and not gated. The sweeps are in `build/bench_l19_b/vddfit/`.

| flavour | worst unseen error | at | floor | first voltage below that misses | result |
|---|---|---|---|---|---|
| L | -5.10% (-5.14 ps) | 1.00 V, req_in fall | 0.45 V | 0.40 V, +7.01% (+27.96 ps) (fall) | MISS |

![line delay against VDD](bench_l19_b_vddfit.png)

## L

Fit residual at the fit voltages: 0.19% at most, stage delays. Sweep: `build/bench_l19_b/vddfit/sweep_L.csv`.

| parameter | value | standard error |
|---|---|---|
| k1 | 0.7917 ps·V | 0.0488 ps·V |
| k2 | 0.8308 ps·V | 0.0512 ps·V |
| vthn | 0.2533 V | 0.0041 V |
| abs_vthp | 0.2541 V | 0.0041 V |
| esat_l | 0.3049 V | 0.0248 V |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 60.530 | 61.698 | 1140.65 | 1139.72 | 2479.13 / 2489.48 | +117.34% (+1338.48 ps) | +118.43% (+1349.76 ps) | outside the checked range |
| 0.35 | 32.022 | 33.108 | 611.38 | 612.34 | 764.14 / 766.65 | +24.99% (+152.76 ps) | +25.20% (+154.31 ps) | outside the checked range |
| 0.40 | 20.582 | 21.515 | 397.89 | 398.93 | 425.61 / 426.89 | +6.96% (+27.71 ps) | +7.01% (+27.96 ps) | outside the checked range |
| 0.45 | 14.956 | 15.716 | 291.88 | 292.92 | 295.45 / 296.30 | +1.22% (+3.57 ps) | +1.15% (+3.38 ps) | checked |
| 0.50 | 11.767 | 12.402 | 231.20 | 232.19 | 229.34 / 229.98 | -0.81% (-1.87 ps) | -0.95% (-2.21 ps) | fit |
| 0.55 | 9.779 | 10.316 | 192.95 | 193.97 | 190.13 / 190.65 | -1.46% (-2.82 ps) | -1.71% (-3.32 ps) | checked |
| 0.60 | 8.451 | 8.907 | 167.10 | 168.06 | 164.48 / 164.92 | -1.57% (-2.63 ps) | -1.87% (-3.14 ps) | fit |
| 0.65 | 7.515 | 7.916 | 148.72 | 149.72 | 146.51 / 146.90 | -1.49% (-2.21 ps) | -1.89% (-2.82 ps) | checked |
| 0.70 | 6.834 | 7.188 | 135.20 | 136.13 | 133.28 / 133.63 | -1.42% (-1.92 ps) | -1.83% (-2.50 ps) | fit |
| 0.75 | 6.319 | 6.642 | 124.97 | 125.88 | 123.16 / 123.49 | -1.45% (-1.81 ps) | -1.90% (-2.40 ps) | checked |
| 0.80 | 5.925 | 6.226 | 117.12 | 118.03 | 115.19 / 115.50 | -1.64% (-1.92 ps) | -2.15% (-2.54 ps) | fit |
| 0.85 | 5.614 | 5.912 | 110.99 | 111.95 | 108.76 / 109.05 | -2.01% (-2.23 ps) | -2.60% (-2.91 ps) | checked |
| 0.90 | 5.375 | 5.664 | 106.26 | 107.19 | 103.47 / 103.74 | -2.62% (-2.79 ps) | -3.22% (-3.45 ps) | checked |
| 0.95 | 5.197 | 5.464 | 102.57 | 103.51 | 99.04 / 99.30 | -3.44% (-3.53 ps) | -4.06% (-4.21 ps) | checked |
| 1.00 | 5.033 | 5.339 | 99.74 | 100.67 | 95.29 / 95.53 | -4.47% (-4.46 ps) | -5.10% (-5.14 ps) | checked, MISS |
