# Multiple-input switching at the join

Written by `afmatch mis requests/library/library_sl.toml` (afmatch/mis/) at tt 0.70 V 25 C, ss 0.63 V 100 C, ff 0.77 V 0 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/library_sl/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 8 of 8 | 32 of 32 | -2.71 (5.20), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 140.68 / 150.75 / 156.11 | 136.68 / 142.41 / 171.83 | pass |
| ss 0.63 V 100 C | 8 of 8 | 32 of 32 | -3.38 (7.42), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 194.32 / 206.26 / 212.59 | 187.56 / 194.74 / 228.40 | pass |
| ff 0.77 V 0 C | 8 of 8 | 32 of 32 | -2.02 (3.75), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 110.32 / 118.62 / 123.33 | 107.80 / 112.20 / 138.05 | pass |

## tt 0.70 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 41.49 | 41.09 | -0.40 | 2.05 | 17.99 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 57.04 | 57.04 | +0.00 | 2.28 | 15.01 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -13.75 | 198.18 | 199.94 | +1.76 | 10.00 | 20.12 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 16.25 | 220.35 | 222.42 | +2.07 | 10.31 | 23.77 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 18.95 | 18.98 | +0.03 | 2.00 | 13.40 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 31.21 | 31.62 | +0.41 | 2.00 | 11.01 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 93.98 | 95.90 | +1.92 | 5.73 | 14.59 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 16.25 | 107.61 | 109.59 | +1.98 | 5.48 | 12.64 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 6.83 | 7.95 | +16.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 9.95 | 11.16 | +12.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 15.96 | 17.31 | +8.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 27.89 | 29.32 | +5.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 51.70 | 53.18 | +2.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 99.28 | 100.80 | +1.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 194.44 | 195.97 | +0.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 8.36 | 4.93 | -41.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 11.69 | 6.67 | -42.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 18.11 | 10.01 | -44.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 30.82 | 16.40 | -46.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 56.17 | 29.16 | -48.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 106.85 | 54.62 | -48.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 208.18 | 105.51 | -49.3% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.052 | 40 | 40.23 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.032 | 40 | 40.32 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.026 | 40 | 39.20 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.211 | 40 | 25.76 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.428 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.560 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.629 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.038 | 40 | 41.48 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.023 | 40 | 41.60 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.033 | 40 | 40.48 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.220 | 40 | 26.74 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.435 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.563 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.631 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.025 | 40 | 43.37 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.014 | 40 | 44.10 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.045 | 40 | 43.16 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.237 | 40 | 28.58 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.449 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.570 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.634 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.015 | 40 | 46.27 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | -0.000 | 40 | 47.78 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.068 | 40 | 47.73 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.278 | 40 | 28.88 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.475 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.584 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.640 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.003 | 40 | 50.75 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.030 | 40 | 53.16 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.137 | 40 | 50.78 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.377 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.528 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.609 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.652 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.048 | 40 | 54.84 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.115 | 40 | 54.66 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.327 | 40 | 22.65 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.489 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.580 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.632 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.662 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.114 | 40 | 59.64 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.262 | 40 | 45.62 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.424 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.530 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.594 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.635 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.661 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.016 | -40 | 41.80 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.008 | -40 | 42.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.041 | -40 | 40.80 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.213 | -40 | 27.34 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.425 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.557 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.627 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.016 | -40 | 40.79 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.007 | -40 | 40.89 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.046 | -40 | 39.50 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.223 | -40 | 25.37 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.433 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.562 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.630 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.016 | -40 | 39.60 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | -0.005 | -40 | 38.94 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.058 | -40 | 36.74 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.246 | -40 | 21.20 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.449 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.570 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.634 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.014 | -40 | 38.21 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.001 | -40 | 36.55 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.089 | -40 | 31.81 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.297 | -40 | 12.17 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.481 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.587 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.642 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | -0.008 | -40 | 36.59 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.018 | -40 | 33.44 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.154 | -40 | 24.55 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.377 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.528 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.610 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.654 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.009 | -40 | 35.31 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.059 | -40 | 29.93 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.247 | -40 | 15.61 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.437 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.554 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.622 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.659 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.038 | -40 | 35.69 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.125 | -40 | 27.23 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.312 | -40 | 8.17 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.461 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.558 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.619 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.655 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6078 sweep points, of which refinement added 2, side model `build/library_sl/mis/side_model_NAND2xp5_tt_0p70.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +84.04 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -102.67 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_sl/lib/afmatch_SL_tt_0p70_late.lib`, `build/library_sl/lib/afmatch_SL_tt_0p70_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 138.46 | 139.41 | 135.02 |
| req_in | rise | 5.76 | 160.92 | 161.78 | 146.51 |
| req_in | rise | 46.08 | 338.30 | 338.50 | 235.63 |
| req_in | fall | 0.72 | 132.28 | 140.98 | 132.17 |
| req_in | fall | 5.76 | 153.38 | 172.88 | 153.38 |
| req_in | fall | 46.08 | 319.93 | 340.66 | 319.93 |
| join_b | rise | 0.72 | 13.11 | 13.72 | 5.55 |
| join_b | rise | 5.76 | 38.85 | 39.59 | 20.03 |
| join_b | rise | 46.08 | 216.02 | 216.02 | 110.05 |
| join_b | fall | 0.72 | 10.16 | 12.69 | 10.13 |
| join_b | fall | 5.76 | 35.66 | 38.24 | 35.64 |
| join_b | fall | 46.08 | 202.03 | 204.37 | 202.00 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 47.28 | 46.61 | +0.67 | 2.33 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 86.20 | 85.75 | +0.45 | 4.29 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 45.17 | 45.18 | -0.01 | 2.26 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 85.01 | 85.35 | -0.33 | 4.27 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 210.98 | 209.27 | +1.71 | 10.46 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 360.44 | 358.28 | +2.15 | 17.91 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 199.50 | 201.82 | -2.32 | 10.09 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 351.26 | 352.15 | -0.89 | 17.61 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 49.07 | 48.74 | +0.32 | 2.44 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 91.19 | 90.78 | +0.41 | 4.54 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 25.77 | 26.60 | -0.84 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 46.56 | 46.70 | -0.15 | 2.34 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 222.23 | 220.57 | +1.66 | 11.03 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 379.84 | 376.81 | +3.02 | 18.84 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 101.33 | 104.05 | -2.71 | 5.20 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 192.26 | 193.82 | -1.56 | 9.69 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 43.88 | 43.50 | +0.38 | 2.18 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 22.79 | 23.48 | -0.70 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 91.97 | 91.56 | +0.41 | 4.58 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 45.43 | 45.48 | -0.05 | 2.27 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 157.54 | 157.52 | +0.02 | 7.88 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 80.06 | 80.75 | -0.69 | 4.04 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 351.88 | 351.88 | +0.00 | 17.59 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 176.89 | 176.90 | -0.01 | 8.85 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 60.11 | 58.87 | +1.24 | 2.94 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 39.80 | 39.80 | +0.00 | 2.00 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 93.93 | 93.22 | +0.71 | 4.66 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 84.17 | 84.26 | -0.09 | 4.21 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 167.71 | 166.48 | +1.23 | 8.32 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 146.86 | 146.86 | +0.00 | 7.34 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 329.08 | 328.43 | +0.65 | 16.42 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 327.24 | 327.25 | -0.01 | 16.36 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/fall-fall at 5 ps, 34.56 fF, skew -1.14 ps, 79.39 ps between 78.83 and 157.54 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_sl` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.67 | 115.74 | 140.68 | 150.75 | 156.11 | +5.36 | req_in | req_in | 0 | pass |
| fall | fall | +10.22 | 137.70 | 136.68 | 142.41 | 171.83 | +29.42 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_sl_mis_tt_0p70.png)

## ss 0.63 V 100 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 58.40 | 57.97 | -0.43 | 2.90 | 17.54 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 73.53 | 73.52 | -0.01 | 3.10 | 14.61 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 260.19 | 260.41 | +0.23 | 13.02 | 27.86 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 294.54 | 294.87 | +0.33 | 13.43 | 38.93 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 29.70 | 29.69 | -0.01 | 2.17 | 14.00 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 42.46 | 42.65 | +0.18 | 2.13 | 11.48 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 136.90 | 139.37 | +2.47 | 7.91 | 16.06 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 156.13 | 159.08 | +2.94 | 7.95 | 22.49 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 9.70 | 11.00 | +13.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 14.12 | 15.51 | +9.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 22.67 | 24.19 | +6.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 39.58 | 41.23 | +4.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 73.37 | 75.10 | +2.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 140.93 | 142.71 | +1.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 276.03 | 277.87 | +0.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 11.95 | 6.79 | -43.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 16.89 | 9.39 | -44.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 26.51 | 14.33 | -45.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 45.60 | 23.97 | -47.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 83.70 | 43.09 | -48.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 159.85 | 81.29 | -49.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 312.15 | 157.67 | -49.5% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.047 | 40 | 40.06 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.014 | 40 | 40.03 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.102 | 40 | 34.45 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.308 | 40 | 4.32 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.460 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.543 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.586 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.033 | 40 | 41.31 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.004 | 40 | 41.30 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.111 | 40 | 35.64 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.317 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.465 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.545 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.587 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.021 | 40 | 43.76 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.008 | 40 | 44.01 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.127 | 40 | 37.98 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.333 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.474 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.550 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.589 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.007 | 40 | 47.18 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.030 | 40 | 48.46 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.164 | 40 | 41.22 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.368 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.492 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.558 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.593 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.022 | 40 | 52.22 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.082 | 40 | 53.12 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.273 | 40 | 28.76 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.435 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.525 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.574 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.600 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.096 | 40 | 53.83 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.251 | 40 | 36.59 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.404 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.497 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.552 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.585 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.605 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.223 | 40 | 46.98 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.353 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.450 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.514 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.557 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.585 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.604 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.010 | -40 | 43.17 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.010 | -40 | 43.26 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.110 | -40 | 37.76 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.304 | -40 | 6.82 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.456 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.540 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.584 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.010 | -40 | 42.02 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.012 | -40 | 42.02 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.119 | -40 | 36.02 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.313 | -40 | 2.45 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.461 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.543 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.586 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.009 | -40 | 40.18 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.019 | -40 | 39.36 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.138 | -40 | 32.26 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.333 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.472 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.549 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.588 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.004 | -40 | 37.98 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.039 | -40 | 35.39 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.187 | -40 | 24.10 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.373 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.494 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.560 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.594 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.010 | -40 | 35.02 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.087 | -40 | 29.39 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.271 | -40 | 11.28 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.431 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.524 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.574 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.601 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.045 | -40 | 31.84 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.169 | -40 | 21.88 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.342 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.464 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.538 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.580 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.604 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.098 | -40 | 29.79 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.237 | -40 | 15.54 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.373 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.471 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.536 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.577 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.601 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6077 sweep points, of which refinement added 1, side model `build/library_sl/mis/side_model_NAND2xp5_ss_0p63.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +87.30 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -154.47 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_sl/lib/afmatch_SL_ss_0p63_late.lib`, `build/library_sl/lib/afmatch_SL_ss_0p63_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 189.06 | 190.50 | 183.90 |
| req_in | rise | 5.76 | 222.74 | 223.07 | 201.11 |
| req_in | rise | 46.08 | 489.30 | 489.56 | 334.82 |
| req_in | fall | 0.72 | 182.57 | 193.52 | 182.44 |
| req_in | fall | 5.76 | 212.48 | 234.03 | 212.48 |
| req_in | fall | 46.08 | 448.95 | 470.08 | 448.95 |
| join_b | rise | 0.72 | 16.91 | 17.60 | 7.88 |
| join_b | rise | 5.76 | 52.77 | 53.33 | 28.32 |
| join_b | rise | 46.08 | 318.94 | 318.94 | 162.25 |
| join_b | fall | 0.72 | 13.80 | 16.69 | 13.80 |
| join_b | fall | 5.76 | 46.92 | 49.88 | 46.89 |
| join_b | fall | 46.08 | 283.13 | 285.98 | 283.09 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 63.77 | 63.18 | +0.59 | 3.16 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 119.17 | 118.61 | +0.56 | 5.93 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 61.29 | 61.30 | -0.01 | 3.07 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 118.03 | 118.39 | -0.36 | 5.92 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 275.78 | 273.19 | +2.59 | 13.66 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 485.94 | 482.60 | +3.34 | 24.13 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 264.45 | 265.09 | -0.64 | 13.25 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 476.63 | 477.63 | -1.00 | 23.88 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 69.20 | 69.02 | +0.18 | 3.45 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 136.28 | 135.77 | +0.51 | 6.79 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 36.71 | 37.37 | -0.66 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 69.19 | 69.39 | -0.20 | 3.47 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 300.84 | 298.44 | +2.40 | 14.92 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 552.35 | 548.95 | +3.40 | 27.45 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 144.96 | 148.34 | -3.38 | 7.42 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 281.68 | 283.01 | -1.33 | 14.15 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 64.69 | 64.65 | +0.04 | 3.23 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 33.53 | 34.21 | -0.68 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 138.23 | 138.23 | +0.00 | 6.91 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 68.46 | 68.53 | -0.07 | 3.43 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 236.01 | 236.00 | +0.01 | 11.80 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 119.48 | 120.16 | -0.68 | 6.01 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 532.28 | 532.28 | +0.00 | 26.61 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 266.83 | 266.85 | -0.02 | 13.34 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 78.05 | 76.36 | +1.69 | 3.82 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 56.48 | 56.48 | +0.00 | 2.82 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 125.77 | 125.10 | +0.67 | 6.25 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 118.01 | 118.11 | -0.10 | 5.91 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 229.46 | 228.49 | +0.98 | 11.42 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 208.48 | 208.48 | +0.00 | 10.42 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 460.00 | 459.38 | +0.63 | 22.97 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 459.32 | 459.33 | -0.01 | 22.97 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.43 ps, 230.29 ps between 208.48 and 230.74 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_sl` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.73 | 162.35 | 194.32 | 206.26 | 212.59 | +6.33 | req_in | req_in | 0 | pass |
| fall | fall | +10.14 | 183.93 | 187.56 | 194.74 | 228.40 | +33.67 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_sl_mis_ss_0p63.png)

## ff 0.77 V 0 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 31.40 | 31.05 | -0.36 | 2.00 | 17.91 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 46.87 | 46.94 | +0.07 | 2.00 | 14.93 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -13.75 | 156.60 | 159.20 | +2.59 | 7.96 | 19.32 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 16.25 | 177.92 | 180.69 | +2.78 | 8.22 | 22.83 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 12.50 | 12.62 | +0.12 | 2.00 | 12.67 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 24.13 | 24.49 | +0.35 | 2.00 | 10.40 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -13.75 | 68.19 | 69.39 | +1.19 | 4.16 | 9.68 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 11.25 | 77.00 | 78.22 | +1.22 | 3.91 | 7.92 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 5.09 | 6.23 | +22.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 7.47 | 8.65 | +15.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 11.99 | 13.28 | +10.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 20.93 | 22.31 | +6.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 38.78 | 40.21 | +3.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 74.45 | 75.92 | +2.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 145.78 | 147.27 | +1.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 6.32 | 3.76 | -40.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 8.74 | 5.07 | -42.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 13.36 | 7.46 | -44.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 22.45 | 12.10 | -46.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 40.62 | 21.26 | -47.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 76.94 | 39.54 | -48.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 149.56 | 76.08 | -49.1% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.058 | 40 | 40.33 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.039 | 40 | 40.33 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | -0.005 | 40 | 40.02 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.128 | 40 | 34.37 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.374 | 40 | 4.72 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.561 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.663 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.041 | 40 | 41.34 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.029 | 40 | 41.48 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.002 | 40 | 41.21 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.135 | 40 | 35.54 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.382 | 40 | 3.27 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.566 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.666 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.027 | 40 | 42.85 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.020 | 40 | 43.44 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.012 | 40 | 43.64 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.149 | 40 | 37.87 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.399 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.576 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.671 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.017 | 40 | 45.21 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | -0.009 | 40 | 46.40 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.032 | 40 | 47.42 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.181 | 40 | 41.35 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.434 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.595 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.680 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | -0.002 | 40 | 48.80 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.016 | 40 | 50.91 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.075 | 40 | 52.55 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.286 | 40 | 36.96 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.510 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.633 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.697 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.042 | 40 | 52.66 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.079 | 40 | 54.34 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.224 | 40 | 47.59 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.453 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.592 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.669 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.712 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.101 | 40 | 57.66 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.181 | 40 | 56.07 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.376 | 40 | 15.94 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.526 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.619 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.675 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.712 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.019 | -40 | 41.11 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.012 | -40 | 41.18 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.012 | -40 | 40.88 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.137 | -40 | 35.04 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.372 | -40 | 5.05 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.559 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.662 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.019 | -40 | 40.38 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.012 | -40 | 40.18 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.015 | -40 | 39.77 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.145 | -40 | 33.58 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.382 | -40 | 2.27 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.565 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.665 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.019 | -40 | 39.55 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | -0.012 | -40 | 38.85 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.021 | -40 | 37.59 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.165 | -40 | 30.45 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.402 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.576 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.671 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.017 | -40 | 38.59 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | -0.009 | -40 | 37.19 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.037 | -40 | 34.57 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.210 | -40 | 24.07 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.444 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.599 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.682 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | -0.012 | -40 | 37.57 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | -0.001 | -40 | 35.18 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.071 | -40 | 30.38 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.291 | -40 | 14.34 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.507 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.632 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.699 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.008 | -40 | 37.02 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.027 | -40 | 33.19 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.144 | -40 | 24.99 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.378 | -40 | 2.79 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.548 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.649 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.705 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.041 | -40 | 38.20 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.074 | -40 | 32.35 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.231 | -40 | 19.98 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.426 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.560 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.647 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.701 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6080 sweep points, of which refinement added 4, side model `build/library_sl/mis/side_model_NAND2xp5_ff_0p77.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +77.91 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -73.47 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_sl/lib/afmatch_SL_ff_0p77_late.lib`, `build/library_sl/lib/afmatch_SL_ff_0p77_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 109.75 | 110.57 | 107.19 |
| req_in | rise | 5.76 | 125.89 | 126.52 | 115.53 |
| req_in | rise | 46.08 | 253.00 | 253.16 | 179.53 |
| req_in | fall | 0.72 | 103.81 | 111.04 | 103.74 |
| req_in | fall | 5.76 | 119.65 | 136.56 | 119.64 |
| req_in | fall | 46.08 | 244.51 | 264.62 | 244.51 |
| join_b | rise | 0.72 | 10.31 | 10.72 | 3.97 |
| join_b | rise | 5.76 | 30.08 | 30.83 | 14.64 |
| join_b | rise | 46.08 | 156.94 | 156.94 | 80.13 |
| join_b | fall | 0.72 | 7.74 | 10.11 | 7.72 |
| join_b | fall | 5.76 | 28.24 | 31.02 | 28.24 |
| join_b | fall | 46.08 | 153.19 | 155.47 | 153.14 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 37.31 | 36.55 | +0.76 | 2.00 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 68.23 | 67.83 | +0.40 | 3.39 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 35.17 | 35.25 | -0.09 | 2.00 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 66.88 | 67.25 | -0.36 | 3.36 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 169.10 | 167.99 | +1.11 | 8.40 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 291.62 | 290.35 | +1.27 | 14.52 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 156.71 | 159.61 | -2.90 | 7.98 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 281.23 | 282.31 | -1.08 | 14.12 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 37.07 | 36.73 | +0.33 | 2.00 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 67.88 | 67.53 | +0.36 | 3.38 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 19.06 | 19.99 | -0.93 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 34.92 | 35.02 | -0.10 | 2.00 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 171.31 | 170.78 | +0.53 | 8.54 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 291.62 | 289.20 | +2.42 | 14.46 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 73.06 | 75.08 | -2.02 | 3.75 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 144.73 | 145.65 | -0.92 | 7.28 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 32.03 | 32.03 | -0.00 | 2.00 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 16.69 | 17.38 | -0.69 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 67.38 | 67.18 | +0.20 | 3.36 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 33.39 | 33.45 | -0.06 | 2.00 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 113.29 | 113.25 | +0.04 | 5.66 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 57.81 | 58.50 | -0.68 | 2.92 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 257.25 | 257.25 | +0.00 | 12.86 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 129.75 | 129.77 | -0.01 | 6.49 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 48.25 | 47.04 | +1.21 | 2.35 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 29.86 | 29.86 | -0.00 | 2.00 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 76.17 | 75.34 | +0.83 | 3.77 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 65.31 | 65.39 | -0.08 | 3.27 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 130.42 | 128.99 | +1.42 | 6.45 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 110.11 | 110.11 | +0.00 | 5.51 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 256.77 | 256.22 | +0.56 | 12.81 | pass |
| early | req_in | fall | transition | 5 | 34.56 | 253.38 | 253.39 | -0.01 | 12.67 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/fall-fall at 5 ps, 34.56 fF, skew -1.17 ps, 57.13 ps between 56.57 and 113.29 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_sl` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.57 | 89.49 | 110.32 | 118.62 | 123.33 | +4.71 | req_in | req_in | 0 | pass |
| fall | fall | +10.36 | 111.60 | 107.80 | 112.20 | 138.05 | +25.85 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_sl_mis_ff_0p77.png)
