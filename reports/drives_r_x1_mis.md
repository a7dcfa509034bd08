# Multiple-input switching at the join

Written by `afmatch mis tests/cases/drives/r_x1_studies.toml` (afmatch/mis.py) at tt 0.70 V 25 C. The request input of each gate is driven by a NAND2x1 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/drives_r_x1/mis/`.

## Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 61.20 | 60.59 | -0.60 | 3.03 | 19.35 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 78.11 | 78.15 | +0.03 | 3.34 | 16.27 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 282.94 | 282.84 | -0.10 | 14.14 | 33.66 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 323.93 | 323.95 | +0.02 | 14.88 | 46.80 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 29.07 | 29.08 | +0.01 | 2.14 | 14.03 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 41.89 | 42.12 | +0.23 | 2.11 | 11.55 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 135.33 | 138.36 | +3.03 | 8.60 | 28.62 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 160.94 | 164.94 | +4.01 | 8.25 | 22.28 | pass |

## Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 11.27 | 12.12 | +7.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 15.74 | 16.72 | +6.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 24.47 | 25.57 | +4.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 41.81 | 43.00 | +2.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 76.43 | 77.66 | +1.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 145.64 | 146.89 | +0.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 284.01 | 285.28 | +0.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 11.46 | 6.88 | -40.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 15.99 | 9.24 | -42.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 24.82 | 13.73 | -44.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 42.35 | 22.54 | -46.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 77.36 | 40.11 | -48.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 147.35 | 75.20 | -49.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 287.30 | 145.38 | -49.4% |

## Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.066 | 40 | 38.53 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.027 | 40 | 38.13 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.120 | 40 | 31.35 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.366 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.526 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.612 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.655 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.049 | 40 | 40.34 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.017 | 40 | 39.97 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.132 | 40 | 32.80 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.378 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.533 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.615 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.657 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.032 | 40 | 43.92 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.005 | 40 | 43.68 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.159 | 40 | 35.44 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.401 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.545 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.621 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.660 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.017 | 40 | 49.21 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.016 | 40 | 50.22 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.228 | 40 | 37.65 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.447 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.569 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.633 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.666 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.004 | 40 | 55.91 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.153 | 40 | 50.27 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.393 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.537 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.616 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.657 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.678 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.261 | 40 | 36.56 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.437 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.553 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.621 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.658 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.678 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.688 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.462 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.557 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.617 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.652 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.673 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.685 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.692 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.028 | -40 | 41.88 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.007 | -40 | 41.58 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.111 | -40 | 35.33 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.347 | -40 | 2.90 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.516 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.606 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.652 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.028 | -40 | 40.21 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.003 | -40 | 39.75 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.127 | -40 | 32.66 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.363 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.524 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.611 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.655 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.027 | -40 | 37.02 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.007 | -40 | 35.93 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.165 | -40 | 27.01 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.395 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.542 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.620 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.659 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.021 | -40 | 32.46 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.050 | -40 | 28.52 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.261 | -40 | 14.32 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.462 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.577 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.638 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.668 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.014 | -40 | 25.44 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.205 | -40 | 15.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.423 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.555 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.625 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.662 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.681 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.170 | -40 | 14.60 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.380 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.522 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.606 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.651 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.675 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.687 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.329 | -40 | 3.40 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.472 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.569 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.628 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.662 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.680 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.690 | -40 | 0.00 |

## Sweeps

- NAND2xp5: 6082 sweep points, of which refinement added 6, side model `build/drives_r_x1/mis/side_model_NAND2xp5_tt_0p70.csv`.

## Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +113.23 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -141.93 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

## Late and early views

`afmatch mis` wrote `build/drives_r_x1/lib/afmatch_R_tt_0p70_late.lib`, `build/drives_r_x1/lib/afmatch_R_tt_0p70_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 247.36 | 248.28 | 242.78 |
| req_in | rise | 5.76 | 278.28 | 278.89 | 258.46 |
| req_in | rise | 46.08 | 523.23 | 523.23 | 381.31 |
| req_in | fall | 0.72 | 241.76 | 257.36 | 241.37 |
| req_in | fall | 5.76 | 272.34 | 298.41 | 272.28 |
| req_in | fall | 46.08 | 514.55 | 541.14 | 514.55 |
| join_b | rise | 0.72 | 20.52 | 21.00 | 9.12 |
| join_b | rise | 5.76 | 54.30 | 54.30 | 29.11 |
| join_b | rise | 46.08 | 299.51 | 299.51 | 152.24 |
| join_b | fall | 0.72 | 18.79 | 20.33 | 18.79 |
| join_b | fall | 5.76 | 52.32 | 53.67 | 52.32 |
| join_b | fall | 46.08 | 294.58 | 296.23 | 294.58 |

## Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 67.64 | 67.40 | +0.24 | 3.37 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 112.04 | 111.59 | +0.44 | 5.58 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 66.11 | 66.12 | -0.01 | 3.31 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 111.84 | 111.51 | +0.33 | 5.58 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 298.95 | 298.91 | +0.04 | 14.95 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 452.08 | 448.71 | +3.37 | 22.44 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 296.71 | 296.79 | -0.08 | 14.84 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 450.84 | 447.69 | +3.15 | 22.38 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 67.96 | 67.98 | -0.02 | 3.40 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 119.05 | 118.64 | +0.41 | 5.93 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 36.11 | 36.75 | -0.64 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 60.51 | 60.30 | +0.21 | 3.01 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 308.36 | 308.46 | -0.10 | 15.42 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 480.88 | 477.29 | +3.59 | 23.86 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 150.03 | 154.32 | -4.29 | 7.72 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 253.80 | 253.53 | +0.27 | 12.68 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 60.17 | 59.86 | +0.31 | 2.99 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 31.33 | 32.07 | -0.74 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 120.39 | 120.39 | +0.00 | 6.02 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 59.90 | 59.91 | -0.01 | 3.00 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 217.33 | 217.33 | +0.00 | 10.87 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 110.29 | 111.03 | -0.74 | 5.55 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 465.15 | 465.15 | +0.00 | 23.26 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 233.45 | 233.45 | +0.00 | 11.67 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 85.32 | 84.25 | +1.07 | 4.21 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 59.10 | 59.13 | -0.03 | 2.96 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 117.63 | 117.14 | +0.49 | 5.86 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 111.53 | 111.54 | -0.02 | 5.58 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 241.37 | 240.29 | +1.07 | 12.01 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 214.83 | 214.83 | +0.00 | 10.74 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 434.09 | 433.90 | +0.19 | 21.70 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 433.89 | 433.89 | +0.00 | 21.69 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 8.64 fF, skew 1.31 ps, 86.45 ps between 59.10 and 86.56 ps.

## The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`, 0 warnings) and timed `afm_n20_x1_a_nand2xp5_r` with req_in rise at time zero (20 ps) and the join pin rise at 217.31 ps (80 ps), into 2.88 fF. The whole macro in ngspice with the same edges put the join -9.85 ps after the request at the join gate.

| early (ps) | ngspice (ps) | late (ps) | early from | late from | result |
|---|---|---|---|---|---|
| 250.85 | 267.77 | 274.82 | req_in | req_in | pass |

![Output time from the request input against skew](drives_r_x1_mis.png)
