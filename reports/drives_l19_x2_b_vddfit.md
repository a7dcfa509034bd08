# Delay against VDD

Written by `afmatch vddfit tests/cases/drives/l19_x2_b.toml` (afmatch/vddfit.py). The line is the 19-stage NAND2x2 chain of `afm_n19_x2_b_nor2xp33_l` in each flavour, loaded by its NOR2xp33 join gate, at tt 25 C. One ngspice transient per voltage, from 0.30 to 1.00 V in steps of 0.05 V, drives `req_in` with the kit's driver waveform at 20 ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage fall and rise delays are the means over stages 5 to 15 and both input edges, each stage from the 50% crossing of its input to that of its output.

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit to the stage delays at 0.50, 0.60, 0.70, 0.80 V, the fall delay carrying the NMOS term (K1, Vthn) and the rise delay the PMOS term (K2, \|Vthp\|), with Esat·L shared. The predicted line delay is the NMOS term times the stages whose output falls plus the PMOS term times those whose output rises, and at or below a fitted threshold there is none. The standard errors are lmfit's, from the covariance scaled by the reduced chi-square. The prediction must lie within 5% or 2 ps of ngspice, whichever is larger, for both input edges at every swept voltage from 0.45 to 1.00 V that the fit did not use. The floor is the lowest voltage down to which every prediction holds, walking down from the highest fit voltage; it is reported and not gated. The sweeps are in `build/drives_l19_x2_b/vddfit/`.

| flavour | worst unseen error | at | floor | first voltage below that misses | result |
|---|---|---|---|---|---|
| L | -3.67% (-3.98 ps) | 1.00 V, req_in fall | 0.45 V | 0.40 V, +9.19% (+39.21 ps) (rise) | pass |

![line delay against VDD](drives_l19_x2_b_vddfit.png)

## L

Fit residual at the fit voltages: 0.44% at most, stage delays. Sweep: `build/drives_l19_x2_b/vddfit/sweep_L.csv`.

| parameter | value | standard error |
|---|---|---|
| k1 | 0.7838 ps·V | 0.1110 ps·V |
| k2 | 0.9783 ps·V | 0.1402 ps·V |
| vthn | 0.2613 V | 0.0093 V |
| abs_vthp | 0.2479 V | 0.0098 V |
| esat_l | 0.3040 V | 0.0572 V |

| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | model (ps) | error, rise in | error, fall in | use |
|---|---|---|---|---|---|---|---|---|
| 0.30 | 63.766 | 69.136 | 1219.51 | 1228.62 | 2909.15 / 2858.60 | +138.55% (+1689.64 ps) | +132.67% (+1629.98 ps) | outside the checked range |
| 0.35 | 33.795 | 37.320 | 655.77 | 661.74 | 845.21 / 844.01 | +28.89% (+189.44 ps) | +27.54% (+182.27 ps) | outside the checked range |
| 0.40 | 21.670 | 24.319 | 426.49 | 430.78 | 465.70 / 467.34 | +9.19% (+39.21 ps) | +8.49% (+36.56 ps) | outside the checked range |
| 0.45 | 15.673 | 17.813 | 312.20 | 315.56 | 322.03 / 323.91 | +3.15% (+9.83 ps) | +2.65% (+8.35 ps) | checked |
| 0.50 | 12.258 | 14.099 | 246.85 | 249.77 | 249.50 / 251.30 | +1.07% (+2.65 ps) | +0.61% (+1.53 ps) | fit |
| 0.55 | 10.145 | 11.755 | 205.65 | 208.33 | 206.64 / 208.31 | +0.48% (+0.99 ps) | -0.01% (-0.02 ps) | checked |
| 0.60 | 8.701 | 10.202 | 177.78 | 180.36 | 178.64 / 180.19 | +0.49% (+0.87 ps) | -0.09% (-0.17 ps) | fit |
| 0.65 | 7.709 | 9.095 | 158.04 | 160.64 | 159.06 / 160.51 | +0.65% (+1.02 ps) | -0.08% (-0.13 ps) | checked |
| 0.70 | 6.968 | 8.298 | 143.57 | 146.08 | 144.66 / 146.02 | +0.76% (+1.09 ps) | -0.04% (-0.05 ps) | fit |
| 0.75 | 6.407 | 7.708 | 132.68 | 135.11 | 133.65 / 134.95 | +0.73% (+0.97 ps) | -0.12% (-0.16 ps) | checked |
| 0.80 | 5.976 | 7.263 | 124.32 | 126.76 | 124.98 / 126.22 | +0.53% (+0.66 ps) | -0.42% (-0.53 ps) | fit |
| 0.85 | 5.646 | 6.924 | 117.84 | 120.25 | 117.99 / 119.18 | +0.13% (+0.15 ps) | -0.89% (-1.07 ps) | checked |
| 0.90 | 5.373 | 6.668 | 112.84 | 115.23 | 112.24 / 113.39 | -0.53% (-0.59 ps) | -1.59% (-1.84 ps) | checked |
| 0.95 | 5.160 | 6.483 | 108.97 | 111.36 | 107.43 / 108.55 | -1.41% (-1.54 ps) | -2.52% (-2.81 ps) | checked |
| 1.00 | 4.984 | 6.354 | 106.04 | 108.41 | 103.35 / 104.43 | -2.53% (-2.69 ps) | -3.67% (-3.98 ps) | checked |
