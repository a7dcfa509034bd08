# SRBDHF benchmark

Written by `afmatch srbdhf tests/cases/srbdhf/unlike_ci_pin_b.toml` (afmatch/srbdhf.py). The benchmark is the single-stage SRBDHF pipeline of Section 5 of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage Scaling*, rebuilt from ASAP7 L cells: a short logic path of 5 and a long one of 7 NAND2xp5 stages, and the delay line `afm_n19_xp5_b_nand2xp5_l` (19 stages and its NAND2xp5 join gate). Every stage drives the next on pin B with the other pin high, and each path ends in one more NAND2xp5, the capture gate, so that every net has fan-out one. Each path's input is the kit's driver waveform at 25 ps, rising and then falling, and its delay is input to output at 50%.

Each path is timed three ways at every corner and voltage of the request:

- ngspice, one deck per path and point, which also runs the shifts of the sensitivities;
- OpenSTA with our libraries of that corner and voltage: the logic paths on the kit-cell library, the line both on the kit-cell library and through the macro view (`afm_n19_xp5_b_nand2xp5_l` as one cell);
- the VDD model of `afmatch vddfit`, Equation (4) fitted at 0.50, 0.60, 0.70, 0.80 V at tt and 25 C, as the path's stages times the stage delays of its edges. The line counts its join gate as one more stage. The model is fitted at tt only, so it gives no margin at other corners.

Every OpenSTA path must lie within 10% of its ngspice run; the model's delays are reported and not gated. The setup margin MS is the line's faster edge less the long path's slower one, because the line must outlast the data for either data edge, and the hold margin MH is the short path's faster edge. The OpenSTA margins take the line through the macro view. Setup and hold times of the capture are taken as zero, as the paper does.

ASAP7 ships no statistics. The spread is the request's own choice: Vthn 15 mV, \|Vthp\| 15 mV and L 0.5 nm, with correlations Vthn and \|Vthp\| +0.30, Vthn and L +0.20, \|Vthp\| and L +0.20. Each margin's sigma is Equation (10) on the margin's own sensitivities, central differences over 10 mV, 10 mV and 0.5 nm of one global shift, which moves the line and the long path together. The paper forms it from independent path sigmas instead, the root sum of squares of the line's and the long path's, which the tables give beside it. Equations (26) and (27) give the yields and Equation (28) their product; the loss, 1 − Y, is computed from erfc, because Y rounds to 1 in double precision past a loss of about 1e-16.

## Paths

| point | path | input edge | ngspice (ps) | OpenSTA (ps) | error | model (ps) | model error | result |
|---|---|---|---|---|---|---|---|---|
| tt_0p70 | short path | rise | 37.54 | 37.49 | -0.13% | 34.94 | -6.93% | pass |
| tt_0p70 | short path | fall | 38.80 | 38.74 | -0.16% | 35.30 | -9.02% | pass |
| tt_0p70 | long path | rise | 51.59 | 51.18 | -0.78% | 48.99 | -5.04% | pass |
| tt_0p70 | long path | fall | 52.85 | 52.43 | -0.80% | 49.35 | -6.63% | pass |
| tt_0p70 | line, kit cells | rise | 143.94 | 141.34 | -1.81% | 140.48 | -2.41% | pass |
| tt_0p70 | line, kit cells | fall | 143.90 | 141.16 | -1.90% | 140.48 | -2.38% | pass |
| tt_0p70 | line, macro view | rise | 143.94 | 143.23 | -0.50% | 140.48 | -2.41% | pass |
| tt_0p70 | line, macro view | fall | 143.90 | 143.30 | -0.42% | 140.48 | -2.38% | pass |

## Margins at tt

| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.70 | 91.06 | 90.80 (-0.25) | 91.13 (+0.08) | 37.54 | 37.49 (-0.05) | 34.94 (-2.60) | 3.833 / 6.499 | 1.748 | 23.8 / 14.0 | 21.5 | 1 − 4.7e-125 / 1 − 6.8e-45 | 1 − 1.2e-102 | 1 − 1.2e-102 / 1 − 6.8e-45 |

In brackets, each margin's difference from the ngspice margin. A yield that rounds to 1 is written as 1 less its loss.

## Monte Carlo at tt_0p70

100 global shifts drawn from seed 3 with numpy's generator and correlated by the Cholesky factor of the covariance, each run on the line and the long path in decks of 50. The setup margin of each draw takes the line's faster edge and the long path's slower one of that draw. The Monte Carlo is reported and not gated.

| quantity | value |
|---|---|
| nominal setup margin | 91.06 ps |
| Monte Carlo mean | 91.25 ps |
| Monte Carlo sigma | 3.972 ± 0.282 ps |
| first-order sigma, own sensitivities | 3.833 ps (-3.5%) |
| first-order sigma, independent paths | 6.499 ps (+63.6%) |
| own sensitivities applied to the same draws | 3.828 ps |

The last row is the sample sigma that the Monte Carlo would give if the margin were linear in the shifts; where it lies near the Monte Carlo sigma, the gap to Equation (10) is the draws' own sampling error.

## Run counts

| part | decks | transients |
|---|---|---|
| paths and sensitivities | 3 | 21 |
| Monte Carlo | 4 | 200 |

![Margin errors and Monte Carlo](bench_l19_b_srbdhf.png)

Left, the OpenSTA and model margin errors against ngspice over every point and both margins. Right, the Monte Carlo setup margins at tt_0p70 with the normal curve of the nominal margin and the first-order sigma from the margin's own sensitivities.

Tables of every value are in `build/bench_l19_b/srbdhf/` (paths.csv, margins.csv, monte_carlo.csv).
