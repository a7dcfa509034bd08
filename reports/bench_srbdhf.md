# SRBDHF benchmark

Written by `afmatch srbdhf tests/cases/srbdhf/request.toml` (afmatch/srbdhf.py). The benchmark is the single-stage SRBDHF pipeline of Section 5 of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling*, rebuilt from ASAP7 R cells: a short logic path of 5 and a long one of 7 NAND2xp5 stages, and the delay line `afm_n20_xp5_a_nand2xp5_r` (20 stages and its NAND2xp5 join gate). Every stage drives the next on pin A with the other pin high, and each path ends in one more NAND2xp5, the capture gate, so that every net has fan-out one. Each path's input is the kit's driver waveform at 25 ps, rising and then falling, and its delay is input to output at 50%.

Each path is timed three ways at every corner and voltage of the request:

- ngspice, one deck per path and point, which also runs the shifts of the sensitivities;
- OpenSTA with our libraries of that corner and voltage: the logic paths on the kit-cell library, the line both on the kit-cell library and through the macro view (`afm_n20_xp5_a_nand2xp5_r` as one cell);
- the VDD model of `afmatch vddfit`, Equation (4) fitted at 0.50, 0.60, 0.70, 0.80 V at tt and 25 C, as the path's stages times the stage delays of its edges. The line counts its join gate as one more stage. The model is fitted at tt only, so it gives no margin at other corners.

Every OpenSTA path must lie within 10% of its ngspice run; the model's delays are reported and not gated. The setup margin MS is the line's faster edge less the long path's slower one, because the line must outlast the data for either data edge, and the hold margin MH is the short path's faster edge. The OpenSTA margins take the line through the macro view. Setup and hold times of the capture are taken as zero, as the paper does.

ASAP7 ships no statistics. The spread is the request's own choice: Vthn 15 mV, \|Vthp\| 15 mV and L 0.5 nm, with correlations Vthn and \|Vthp\| +0.30, Vthn and L +0.20, \|Vthp\| and L +0.20. Each margin's sigma is Equation (10) on the margin's own sensitivities, central differences over 10 mV, 10 mV and 0.5 nm of one global shift, which moves the line and the long path together. The paper forms it from independent path sigmas instead, the root sum of squares of the line's and the long path's, which the tables give beside it. Equations (26) and (27) give the yields and Equation (28) their product; the loss, 1 − Y, is computed from erfc, because Y rounds to 1 in double precision past a loss of about 1e-16.

## Paths

| point | path | input edge | ngspice (ps) | OpenSTA (ps) | error | model (ps) | model error | result |
|---|---|---|---|---|---|---|---|---|
| tt_0p50 | short path | rise | 103.25 | 99.52 | -3.61% | 101.25 | -1.94% | pass |
| tt_0p50 | short path | fall | 102.40 | 101.06 | -1.31% | 100.81 | -1.55% | pass |
| tt_0p50 | long path | rise | 143.79 | 137.86 | -4.12% | 141.66 | -1.48% | pass |
| tt_0p50 | long path | fall | 142.19 | 139.41 | -1.96% | 141.22 | -0.69% | pass |
| tt_0p50 | line, kit cells | rise | 427.65 | 406.28 | -5.00% | 424.54 | -0.73% | pass |
| tt_0p50 | line, kit cells | fall | 421.80 | 407.82 | -3.31% | 424.10 | +0.54% | pass |
| tt_0p50 | line, macro view | rise | 427.65 | 427.62 | -0.01% | 424.54 | -0.73% | pass |
| tt_0p50 | line, macro view | fall | 421.80 | 428.64 | +1.62% | 424.10 | +0.54% | pass |
| tt_0p60 | short path | rise | 66.91 | 65.48 | -2.13% | 63.20 | -5.54% | pass |
| tt_0p60 | short path | fall | 68.13 | 68.19 | +0.10% | 63.70 | -6.50% | pass |
| tt_0p60 | long path | rise | 92.41 | 89.97 | -2.64% | 88.58 | -4.14% | pass |
| tt_0p60 | long path | fall | 93.22 | 92.68 | -0.58% | 89.08 | -4.44% | pass |
| tt_0p60 | line, kit cells | rise | 270.93 | 261.36 | -3.53% | 266.25 | -1.73% | pass |
| tt_0p60 | line, kit cells | fall | 269.28 | 264.07 | -1.93% | 266.75 | -0.94% | pass |
| tt_0p60 | line, macro view | rise | 270.93 | 270.48 | -0.16% | 266.25 | -1.73% | pass |
| tt_0p60 | line, macro view | fall | 269.28 | 272.68 | +1.26% | 266.75 | -0.94% | pass |
| tt_0p70 | short path | rise | 50.63 | 50.06 | -1.13% | 47.42 | -6.32% | pass |
| tt_0p70 | short path | fall | 52.63 | 52.94 | +0.60% | 48.09 | -8.63% | pass |
| tt_0p70 | long path | rise | 69.80 | 68.75 | -1.51% | 66.53 | -4.69% | pass |
| tt_0p70 | long path | fall | 71.55 | 71.63 | +0.12% | 67.19 | -6.09% | pass |
| tt_0p70 | line, kit cells | rise | 203.98 | 199.58 | -2.16% | 200.24 | -1.83% | pass |
| tt_0p70 | line, kit cells | fall | 204.03 | 202.47 | -0.77% | 200.91 | -1.53% | pass |
| tt_0p70 | line, macro view | rise | 203.98 | 203.23 | -0.37% | 200.24 | -1.83% | pass |
| tt_0p70 | line, macro view | fall | 204.03 | 205.91 | +0.92% | 200.91 | -1.53% | pass |
| tt_0p80 | short path | rise | 41.49 | 41.32 | -0.41% | 39.01 | -5.99% | pass |
| tt_0p80 | short path | fall | 43.96 | 44.18 | +0.51% | 39.69 | -9.71% | pass |
| tt_0p80 | long path | rise | 57.36 | 56.95 | -0.71% | 54.75 | -4.55% | pass |
| tt_0p80 | long path | fall | 59.62 | 59.81 | +0.33% | 55.43 | -7.02% | pass |
| tt_0p80 | line, kit cells | rise | 168.41 | 166.35 | -1.22% | 164.92 | -2.07% | pass |
| tt_0p80 | line, kit cells | fall | 169.42 | 169.22 | -0.12% | 165.60 | -2.25% | pass |
| tt_0p80 | line, macro view | rise | 168.41 | 167.55 | -0.51% | 164.92 | -2.07% | pass |
| tt_0p80 | line, macro view | fall | 169.42 | 170.42 | +0.59% | 165.60 | -2.25% | pass |
| ss_0p63 | short path | rise | 74.32 | 73.02 | -1.75% |  |  | pass |
| ss_0p63 | short path | fall | 75.68 | 75.65 | -0.03% |  |  | pass |
| ss_0p63 | long path | rise | 103.45 | 101.24 | -2.14% |  |  | pass |
| ss_0p63 | long path | fall | 104.47 | 103.87 | -0.57% |  |  | pass |
| ss_0p63 | line, kit cells | rise | 307.35 | 298.78 | -2.79% |  |  | pass |
| ss_0p63 | line, kit cells | fall | 306.81 | 301.42 | -1.76% |  |  | pass |
| ss_0p63 | line, macro view | rise | 307.35 | 307.05 | -0.10% |  |  | pass |
| ss_0p63 | line, macro view | fall | 306.81 | 309.22 | +0.79% |  |  | pass |

## Margins at tt

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.50 | 278.01 | 288.21 (+10.20) | 282.44 (+4.43) | 102.40 | 99.52 (-2.88) | 100.81 (-1.59) | 26.841 / 42.722 | 9.145 | 10.4 / 6.5 | 11.2 | 1 − 1.9e-25 / 1 − 3.8e-11 | 1 − 2.1e-29 | 1 − 1.9e-25 / 1 − 3.8e-11 |
| 0.60 | 176.06 | 177.80 (+1.75) | 177.17 (+1.11) | 66.91 | 65.48 (-1.43) | 63.20 (-3.71) | 11.422 / 18.009 | 4.335 | 15.4 / 9.8 | 15.4 | 1 − 6.6e-54 / 1 − 7.1e-23 | 1 − 4.9e-54 | 1 − 1.1e-53 / 1 − 7.1e-23 |
| 0.70 | 132.43 | 131.60 (-0.83) | 133.05 (+0.62) | 50.63 | 50.06 (-0.57) | 47.42 (-3.20) | 6.785 / 10.628 | 2.596 | 19.5 / 12.5 | 19.5 | 1 − 3.8e-85 / 1 − 6.1e-36 | 1 − 5.2e-85 | 1 − 9e-85 / 1 − 6.1e-36 |
| 0.80 | 108.79 | 107.74 (-1.06) | 109.49 (+0.70) | 41.49 | 41.32 (-0.17) | 39.01 (-2.49) | 4.475 / 7.142 | 1.851 | 24.3 / 15.2 | 22.4 | 1 − 7.9e-131 / 1 − 1.1e-52 | 1 − 1.4e-111 | 1 − 1.4e-111 / 1 − 1.1e-52 |

## Margins at ss

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.63 | 202.34 | 203.17 (+0.83) | none | 74.32 | 73.02 (-1.30) | none | 11.673 / 18.263 | 4.388 | 17.3 / 11.1 | 16.9 | 1 − 1.3e-67 / 1 − 7.9e-29 | 1 − 1.2e-64 | 1 − 1.2e-64 / 1 − 7.9e-29 |

In brackets, each margin's difference from the ngspice margin. A yield that rounds to 1 is written as 1 less its loss.

## Monte Carlo at tt_0p70

100 global shifts drawn from seed 1 with numpy's generator and correlated by the Cholesky factor of the covariance, each run on the line and the long path in decks of 50. The setup margin of each draw takes the line's faster edge and the long path's slower one of that draw. The Monte Carlo is reported and not gated.

| quantity | value |
|---|---|
| nominal setup margin | 132.43 ps |
| Monte Carlo mean | 131.75 ps |
| Monte Carlo sigma | 5.584 ± 0.397 ps |
| first-order sigma, own sensitivities | 6.785 ps (+21.5%) |
| first-order sigma, independent paths | 10.628 ps (+90.3%) |
| own sensitivities applied to the same draws | 5.851 ps |

The last row is the sample sigma that the Monte Carlo would give if the margin were linear in the shifts; where it lies near the Monte Carlo sigma, the gap to Equation (10) is the draws' own sampling error.

## Run counts

| part | decks | transients |
|---|---|---|
| paths and sensitivities | 15 | 105 |
| Monte Carlo | 4 | 200 |

![Margin errors and Monte Carlo](bench_srbdhf.png)

Left, the OpenSTA and model margin errors against ngspice over every point and both margins. Right, the Monte Carlo setup margins at tt_0p70 with the normal curve of the nominal margin and the first-order sigma from the margin's own sensitivities.

Tables of every value are in `build/bench/srbdhf/` (paths.csv, margins.csv, monte_carlo.csv).
