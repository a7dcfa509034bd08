# Delay against VDD

Written by `afmatch vddfit requests/srbdhf_dvs.toml` (afmatch/vddfit.py). The line is the 20-stage NAND2xp5 chain of `afm_n20_xp5_a_nand2xp5_r` in each flavour, loaded by its NAND2xp5 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 16 and both input edges, each stage from the 50% crossing of its input to that of its output.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit to the stage delays at 0.50, 0.60, 0.70, 0.80 V, the fall delay carrying the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay is the NMOS term times the stages whose output falls plus the PMOS term times those whose output rises, and at or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. The floor is the lowest voltage down to which every prediction holds, walking down from the highest fit voltage; it is reported and not gated. The sweeps are in `build/srbdhf_dvs/vddfit/`.

| flavour | worst unseen error | at | floor | first voltage below that misses | result |
|---|---|---|---|---|---|
| R | -4.30% (-5.51 ps) | 1.00 V, req_in fall | 0.45 V | 0.40 V, +13.03% (+120.60 ps) (fall) | pass |

![line delay against VDD](srbdhf_dvs_vddfit.png)

## R

Fit residual at the fit voltages: 0.62% at most, stage delays. Sweep: `build/srbdhf_dvs/vddfit/sweep_R.csv`.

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
