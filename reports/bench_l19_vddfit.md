# Delay against VDD

Written by `afmatch vddfit tests/cases/srbdhf/unlike_ci.toml` (afmatch/vddfit.py). The line is the 19-stage NAND2xp5 chain of `afm_n19_xp5_a_nand2xp5_l` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 15 and both input edges, each stage from the 50% crossing of its input to that of its output.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit to the stage delays at 0.50, 0.60, 0.70, 0.80 V, the fall delay carrying the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay is the NMOS term times the stages whose output falls plus the PMOS term times those whose output rises, and at or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. The floor is the lowest voltage down to which every prediction holds, walking down from the highest fit voltage; it is reported and not gated. The sweeps are in `build/bench_l19/vddfit/`.

| flavour | worst unseen error | at | floor | first voltage below that misses | result |
|---|---|---|---|---|---|
| L | -5.40% (-5.85 ps) | 1.00 V, req_in fall | 0.40 V | 0.35 V, +18.31% (+115.78 ps) (rise) | MISS |

![line delay against VDD](bench_l19_vddfit.png)

## L

Fit residual at the fit voltages: 0.74% at most, stage delays. Sweep: `build/bench_l19/vddfit/sweep_L.csv`.

| parameter | value | standard error |
|---|---|---|
| k1 | 0.8597 ps·V | 0.2122 ps·V |
| k2 | 1.1055 ps·V | 0.2806 ps·V |
| vthn | 0.2571 V | 0.0169 V |
| abs_vthp | 0.2264 V | 0.0189 V |
| esat_l | 0.3531 V | 0.1209 V |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 64.962 | 60.587 | 1174.38 | 1171.18 | 2237.87 / 2154.76 | +90.56% (+1063.50 ps) | +83.98% (+983.58 ps) | outside the checked range |
| 0.35 | 33.939 | 33.180 | 632.46 | 631.32 | 748.24 / 738.41 | +18.31% (+115.78 ps) | +16.96% (+107.09 ps) | outside the checked range |
| 0.40 | 21.641 | 22.004 | 413.82 | 413.75 | 433.60 / 431.84 | +4.78% (+19.78 ps) | +4.37% (+18.09 ps) | outside the checked range |
| 0.45 | 15.650 | 16.376 | 305.08 | 306.01 | 307.07 / 307.24 | +0.65% (+1.99 ps) | +0.40% (+1.23 ps) | checked |
| 0.50 | 12.256 | 13.159 | 242.87 | 244.21 | 240.95 / 241.76 | -0.79% (-1.92 ps) | -1.00% (-2.45 ps) | fit |
| 0.55 | 10.138 | 11.110 | 203.42 | 205.07 | 201.01 / 202.05 | -1.19% (-2.42 ps) | -1.47% (-3.02 ps) | checked |
| 0.60 | 8.709 | 9.723 | 176.59 | 178.51 | 174.51 / 175.65 | -1.17% (-2.07 ps) | -1.60% (-2.86 ps) | fit |
| 0.65 | 7.689 | 8.742 | 157.40 | 159.52 | 155.77 / 156.94 | -1.03% (-1.63 ps) | -1.62% (-2.59 ps) | checked |
| 0.70 | 6.925 | 8.038 | 143.19 | 145.46 | 141.87 / 143.04 | -0.92% (-1.32 ps) | -1.67% (-2.42 ps) | fit |
| 0.75 | 6.330 | 7.526 | 132.37 | 134.77 | 131.18 / 132.33 | -0.90% (-1.19 ps) | -1.81% (-2.44 ps) | checked |
| 0.80 | 5.893 | 7.108 | 124.04 | 126.50 | 122.72 / 123.85 | -1.07% (-1.32 ps) | -2.09% (-2.65 ps) | fit |
| 0.85 | 5.527 | 6.812 | 117.55 | 120.09 | 115.86 / 116.97 | -1.44% (-1.69 ps) | -2.59% (-3.12 ps) | checked |
| 0.90 | 5.241 | 6.583 | 112.50 | 115.10 | 110.20 / 111.29 | -2.05% (-2.31 ps) | -3.31% (-3.81 ps) | checked |
| 0.95 | 5.012 | 6.414 | 108.58 | 111.26 | 105.45 / 106.53 | -2.88% (-3.13 ps) | -4.25% (-4.73 ps) | checked |
| 1.00 | 4.823 | 6.298 | 105.58 | 108.32 | 101.41 / 102.47 | -3.95% (-4.17 ps) | -5.40% (-5.85 ps) | checked, MISS |
