# Multiple-input switching at the join

Written by `afmatch mis requests/library/library_l.toml` (afmatch/mis/) at tt 0.70 V 25 C, ss 0.63 V 100 C, ff 0.77 V 0 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/library_l/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 8 of 8 | 32 of 32 | -3.53 (6.26), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 169.64 / 182.41 / 188.79 | 164.11 / 171.63 / 205.40 | pass |
| ss 0.63 V 100 C | 8 of 8 | 32 of 32 | -3.56 (9.02), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 243.50 / 258.00 / 265.54 | 233.97 / 243.73 / 281.55 | pass |
| ff 0.77 V 0 C | 8 of 8 | 32 of 32 | -2.59 (4.46), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 127.78 / 138.17 / 143.48 | 124.38 / 130.10 / 158.94 | pass |

## tt 0.70 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 48.70 | 48.21 | -0.49 | 2.41 | 18.61 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 64.88 | 64.90 | +0.02 | 2.68 | 15.60 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 227.87 | 228.68 | +0.81 | 11.43 | 30.31 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 16.25 | 255.93 | 257.05 | +1.12 | 12.04 | 26.29 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 23.14 | 23.15 | +0.01 | 2.00 | 13.75 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 35.72 | 36.11 | +0.39 | 2.00 | 11.31 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 113.90 | 116.59 | +2.69 | 6.77 | 15.20 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 16.25 | 128.11 | 130.98 | +2.87 | 6.55 | 13.18 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 8.67 | 9.49 | +9.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 12.25 | 13.22 | +7.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 19.26 | 20.33 | +5.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 33.12 | 34.28 | +3.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 60.77 | 61.99 | +2.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 116.06 | 117.31 | +1.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 226.62 | 227.88 | +0.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 9.91 | 5.85 | -41.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 13.70 | 7.85 | -42.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 21.04 | 11.60 | -44.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 35.56 | 18.93 | -46.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 64.51 | 33.48 | -48.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 122.37 | 62.52 | -48.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 238.08 | 120.58 | -49.4% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.059 | 40 | 39.45 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.034 | 40 | 39.51 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.052 | 40 | 36.89 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.275 | 40 | 16.62 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.474 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.584 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.641 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.043 | 40 | 40.95 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.024 | 40 | 41.04 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.059 | 40 | 38.41 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.286 | 40 | 17.43 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.481 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.588 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.643 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.028 | 40 | 43.58 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.013 | 40 | 44.19 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.072 | 40 | 41.41 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.307 | 40 | 18.09 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.494 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.594 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.646 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.016 | 40 | 47.18 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.002 | 40 | 48.99 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.104 | 40 | 46.34 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.354 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.520 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.608 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.653 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.000 | 40 | 52.31 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.035 | 40 | 54.77 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.240 | 40 | 40.28 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.452 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.570 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.633 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.665 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.049 | 40 | 55.05 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.228 | 40 | 43.21 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.429 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.551 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.619 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.656 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.676 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.208 | 40 | 49.63 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.386 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.513 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.590 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.635 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.662 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.678 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.020 | -40 | 42.21 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.008 | -40 | 42.32 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.061 | -40 | 39.75 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.267 | -40 | 19.76 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.467 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.580 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.639 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.020 | -40 | 40.89 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.007 | -40 | 40.93 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.069 | -40 | 37.95 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.281 | -40 | 16.98 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.475 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.585 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.642 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.019 | -40 | 38.92 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | -0.003 | -40 | 38.12 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.090 | -40 | 34.13 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.310 | -40 | 11.22 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.493 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.594 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.646 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.017 | -40 | 36.52 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.011 | -40 | 34.14 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.147 | -40 | 26.12 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.373 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.529 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.612 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.656 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | -0.010 | -40 | 33.38 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.051 | -40 | 28.45 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.265 | -40 | 13.22 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.464 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.577 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.637 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.668 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.006 | -40 | 29.95 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.148 | -40 | 20.76 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.373 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.520 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.604 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.650 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.674 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.062 | -40 | 26.65 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.257 | -40 | 12.51 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.431 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.544 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.613 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.653 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.675 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6078 sweep points, of which refinement added 2, side model `build/library_l/mis/side_model_NAND2xp5_tt_0p70.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +96.28 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -117.49 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_l/lib/afmatch_L_tt_0p70_late.lib`, `build/library_l/lib/afmatch_L_tt_0p70_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 166.41 | 167.57 | 162.35 |
| req_in | rise | 5.76 | 192.10 | 193.40 | 175.47 |
| req_in | rise | 46.08 | 394.63 | 394.98 | 277.14 |
| req_in | fall | 0.72 | 160.89 | 171.78 | 160.57 |
| req_in | fall | 5.76 | 185.39 | 208.47 | 185.33 |
| req_in | fall | 46.08 | 378.91 | 402.24 | 378.91 |
| join_b | rise | 0.72 | 15.87 | 16.59 | 7.24 |
| join_b | rise | 5.76 | 45.10 | 45.98 | 24.01 |
| join_b | rise | 46.08 | 247.80 | 247.81 | 126.32 |
| join_b | fall | 0.72 | 13.34 | 15.72 | 13.33 |
| join_b | fall | 5.76 | 42.04 | 44.41 | 42.03 |
| join_b | fall | 46.08 | 235.58 | 237.51 | 235.57 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 54.88 | 54.32 | +0.56 | 2.72 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 95.11 | 94.63 | +0.48 | 4.73 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 52.99 | 53.00 | -0.01 | 2.65 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 94.04 | 94.37 | -0.32 | 4.72 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 245.41 | 242.84 | +2.57 | 12.14 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 392.25 | 389.29 | +2.96 | 19.46 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 237.15 | 238.42 | -1.27 | 11.92 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 385.48 | 386.19 | -0.71 | 19.31 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 56.72 | 56.36 | +0.36 | 2.82 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 101.61 | 101.13 | +0.48 | 5.06 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 30.09 | 30.84 | -0.75 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 51.66 | 51.83 | -0.17 | 2.59 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 258.91 | 256.35 | +2.56 | 12.82 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 417.94 | 414.59 | +3.35 | 20.73 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 121.59 | 125.12 | -3.53 | 6.26 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 215.46 | 217.09 | -1.63 | 10.85 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 50.63 | 50.04 | +0.59 | 2.50 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 26.21 | 26.91 | -0.70 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 102.53 | 102.53 | +0.00 | 5.13 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 50.90 | 50.96 | -0.07 | 2.55 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 180.24 | 180.23 | +0.02 | 9.01 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 91.55 | 92.25 | -0.70 | 4.61 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 394.78 | 394.78 | +0.00 | 19.74 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 198.29 | 198.29 | +0.00 | 9.91 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 70.33 | 68.64 | +1.69 | 3.43 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 46.92 | 46.95 | -0.03 | 2.35 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 102.55 | 101.84 | +0.71 | 5.09 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 93.79 | 93.87 | -0.08 | 4.69 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 194.55 | 193.38 | +1.17 | 9.67 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 171.35 | 171.35 | +0.00 | 8.57 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 365.84 | 365.12 | +0.73 | 18.26 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 364.82 | 364.82 | -0.00 | 18.24 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.33 ps, 195.37 ps between 171.35 and 195.87 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_l` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.68 | 141.56 | 169.64 | 182.41 | 188.79 | +6.38 | req_in | req_in | 0 | pass |
| fall | fall | +10.19 | 163.38 | 164.11 | 171.63 | 205.40 | +33.77 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_l_mis_tt_0p70.png)

## ss 0.63 V 100 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 71.49 | 70.99 | -0.50 | 3.55 | 17.71 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 86.80 | 86.81 | +0.01 | 3.77 | 14.78 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -33.75 | 303.11 | 302.63 | -0.47 | 15.13 | 54.81 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 350.85 | 350.72 | -0.14 | 16.22 | 42.82 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 36.91 | 36.91 | -0.00 | 2.53 | 14.28 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 49.94 | 50.01 | +0.08 | 2.50 | 11.74 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 161.28 | 163.50 | +2.22 | 9.86 | 30.59 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 188.57 | 191.98 | +3.42 | 9.60 | 23.80 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 12.82 | 13.75 | +7.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 18.16 | 19.25 | +6.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 28.51 | 29.75 | +4.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 49.04 | 50.37 | +2.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 90.01 | 91.40 | +1.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 171.90 | 173.33 | +0.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 335.65 | 337.10 | +0.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 14.61 | 8.32 | -43.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 20.51 | 11.42 | -44.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 31.96 | 17.24 | -46.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 54.67 | 28.67 | -47.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 99.97 | 51.39 | -48.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 190.51 | 96.78 | -49.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 371.57 | 187.53 | -49.5% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.052 | 40 | 38.76 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | 0.003 | 40 | 37.85 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.173 | 40 | 26.15 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.375 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.498 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.562 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.596 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.037 | 40 | 40.23 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | 0.013 | 40 | 39.36 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.185 | 40 | 27.15 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.384 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.502 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.565 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.597 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.023 | 40 | 43.33 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.028 | 40 | 42.40 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.208 | 40 | 28.92 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.400 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.511 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.569 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.599 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.006 | 40 | 47.76 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.056 | 40 | 47.62 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.261 | 40 | 27.07 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.433 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.527 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.577 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.603 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.030 | 40 | 52.90 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.181 | 40 | 44.05 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.376 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.494 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.558 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.592 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.610 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.220 | 40 | 38.97 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.379 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.485 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.547 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.583 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.604 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.616 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.369 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.461 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.524 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.564 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.590 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.606 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.617 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.013 | -40 | 43.91 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.021 | -40 | 43.19 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.165 | -40 | 32.16 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.363 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.491 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.559 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.594 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.012 | -40 | 42.48 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.027 | -40 | 41.49 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.179 | -40 | 29.56 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.373 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.496 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.562 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.595 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.010 | -40 | 39.64 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.041 | -40 | 37.89 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.208 | -40 | 24.07 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.395 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.508 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.567 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.598 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.000 | -40 | 35.78 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.085 | -40 | 30.75 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.276 | -40 | 11.91 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.438 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.530 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.579 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.604 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.034 | -40 | 29.97 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.191 | -40 | 18.92 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.377 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.495 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.559 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.594 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.611 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.125 | -40 | 21.87 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.306 | -40 | 4.21 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.442 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.526 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.575 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.601 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.615 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.235 | -40 | 12.64 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.371 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.470 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.536 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.577 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.601 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.615 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6077 sweep points, of which refinement added 1, side model `build/library_l/mis/side_model_NAND2xp5_ss_0p63.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +99.41 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -184.04 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_l/lib/afmatch_L_ss_0p63_late.lib`, `build/library_l/lib/afmatch_L_ss_0p63_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 236.16 | 238.00 | 229.87 |
| req_in | rise | 5.76 | 276.26 | 276.81 | 250.26 |
| req_in | rise | 46.08 | 593.18 | 593.66 | 409.14 |
| req_in | fall | 0.72 | 230.47 | 244.18 | 230.12 |
| req_in | fall | 5.76 | 266.74 | 290.75 | 266.74 |
| req_in | fall | 46.08 | 553.37 | 576.88 | 553.37 |
| join_b | rise | 0.72 | 20.72 | 21.56 | 10.45 |
| join_b | rise | 5.76 | 62.91 | 63.23 | 34.27 |
| join_b | rise | 46.08 | 379.90 | 379.92 | 193.23 |
| join_b | fall | 0.72 | 18.24 | 20.98 | 18.24 |
| join_b | fall | 5.76 | 57.02 | 59.57 | 57.00 |
| join_b | fall | 46.08 | 343.61 | 346.19 | 343.60 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 76.93 | 76.43 | +0.50 | 3.82 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 137.26 | 136.80 | +0.47 | 6.84 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 74.49 | 74.50 | -0.01 | 3.73 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 136.30 | 136.65 | -0.35 | 6.83 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 329.83 | 327.35 | +2.48 | 16.37 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 550.85 | 547.03 | +3.82 | 27.35 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 322.31 | 322.33 | -0.02 | 16.12 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 543.65 | 544.86 | -1.21 | 27.24 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 82.43 | 82.33 | +0.10 | 4.12 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 158.15 | 157.75 | +0.40 | 7.89 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 44.02 | 44.62 | -0.61 | 2.23 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 79.97 | 80.18 | -0.21 | 4.01 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 357.88 | 355.74 | +2.14 | 17.79 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 633.18 | 629.30 | +3.88 | 31.47 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 176.78 | 180.35 | -3.56 | 9.02 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 325.62 | 326.85 | -1.22 | 16.34 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 77.37 | 77.32 | +0.04 | 3.87 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 40.04 | 40.72 | -0.68 | 2.04 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 160.67 | 160.67 | +0.00 | 8.03 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 79.63 | 79.67 | -0.04 | 3.98 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 281.05 | 281.04 | +0.01 | 14.05 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 142.16 | 142.85 | -0.68 | 7.14 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 619.68 | 619.67 | +0.01 | 30.98 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 310.41 | 310.45 | -0.04 | 15.52 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 93.18 | 91.40 | +1.78 | 4.57 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 69.53 | 69.53 | +0.00 | 3.48 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 142.41 | 141.85 | +0.56 | 7.09 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 136.70 | 136.82 | -0.12 | 6.84 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 276.97 | 275.95 | +1.02 | 13.80 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 253.78 | 253.78 | +0.00 | 12.69 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 532.51 | 532.41 | +0.10 | 26.62 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 532.39 | 532.40 | -0.01 | 26.62 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.42 ps, 277.93 ps between 253.78 and 278.21 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_l` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.72 | 205.74 | 243.50 | 258.00 | 265.54 | +7.54 | req_in | req_in | 0 | pass |
| fall | fall | +10.13 | 227.31 | 233.97 | 243.73 | 281.55 | +37.82 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_l_mis_ss_0p63.png)

## ff 0.77 V 0 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 35.65 | 35.21 | -0.44 | 2.00 | 18.72 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 51.92 | 51.95 | +0.03 | 2.03 | 15.68 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -13.75 | 178.71 | 181.24 | +2.53 | 9.06 | 21.31 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 16.25 | 202.18 | 205.01 | +2.83 | 9.44 | 25.17 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 15.12 | 15.21 | +0.10 | 2.00 | 12.98 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 27.05 | 27.49 | +0.45 | 2.00 | 10.69 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -13.75 | 81.49 | 83.28 | +1.79 | 4.85 | 9.95 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 16.25 | 92.32 | 94.14 | +1.81 | 4.71 | 11.76 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 6.22 | 7.13 | +14.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 8.87 | 9.85 | +11.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 13.94 | 15.05 | +8.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 23.98 | 25.18 | +5.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 44.01 | 45.27 | +2.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 84.06 | 85.35 | +1.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 164.15 | 165.45 | +0.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 7.23 | 4.40 | -39.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 9.89 | 5.79 | -41.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 15.00 | 8.43 | -43.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 25.05 | 13.54 | -45.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 45.06 | 23.61 | -47.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 85.07 | 43.73 | -48.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 165.07 | 83.96 | -49.1% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.064 | 40 | 39.87 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.044 | 40 | 39.84 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.000 | 40 | 39.21 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.166 | 40 | 30.82 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.421 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.589 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.678 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.046 | 40 | 41.20 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.033 | 40 | 41.25 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.007 | 40 | 40.65 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.174 | 40 | 32.07 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.429 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.594 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.681 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.030 | 40 | 43.09 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.022 | 40 | 43.81 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.018 | 40 | 43.59 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.192 | 40 | 34.43 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.447 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.604 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.685 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.018 | 40 | 45.88 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | -0.010 | 40 | 47.42 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.036 | 40 | 48.38 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.237 | 40 | 36.99 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.483 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.623 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.695 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | -0.005 | 40 | 50.12 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.011 | 40 | 52.63 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.090 | 40 | 53.06 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.365 | 40 | 17.64 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.557 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.660 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.713 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.026 | 40 | 53.96 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.078 | 40 | 54.91 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.317 | 40 | 33.28 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.520 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.635 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.696 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.730 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.084 | 40 | 58.83 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.255 | 40 | 47.77 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.457 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.588 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.663 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.706 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.733 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.023 | -40 | 41.29 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.015 | -40 | 41.35 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.017 | -40 | 40.66 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.169 | -40 | 32.19 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.415 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.586 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.676 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.023 | -40 | 40.21 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.015 | -40 | 40.09 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.021 | -40 | 39.27 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.181 | -40 | 30.20 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.427 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.592 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.680 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.023 | -40 | 38.93 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | -0.014 | -40 | 38.05 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.031 | -40 | 36.40 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.209 | -40 | 25.98 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.450 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.605 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.686 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.021 | -40 | 37.43 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | -0.009 | -40 | 35.59 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.060 | -40 | 31.71 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.274 | -40 | 16.86 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.498 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.630 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.699 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | -0.017 | -40 | 35.58 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.001 | -40 | 32.45 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.126 | -40 | 24.93 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.385 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.567 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.666 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.717 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | -0.011 | -40 | 33.99 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.030 | -40 | 28.92 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.240 | -40 | 16.11 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.471 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.609 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.685 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.726 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.011 | -40 | 33.52 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.103 | -40 | 25.49 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.336 | -40 | 7.48 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.513 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.623 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.689 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.726 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6079 sweep points, of which refinement added 3, side model `build/library_l/mis/side_model_NAND2xp5_ff_0p77.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +90.26 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -81.11 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_l/lib/afmatch_L_ff_0p77_late.lib`, `build/library_l/lib/afmatch_L_ff_0p77_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 126.45 | 127.28 | 123.62 |
| req_in | rise | 5.76 | 144.28 | 145.23 | 132.78 |
| req_in | rise | 46.08 | 284.32 | 284.54 | 203.21 |
| req_in | fall | 0.72 | 121.14 | 129.70 | 120.93 |
| req_in | fall | 5.76 | 138.94 | 159.09 | 138.84 |
| req_in | fall | 46.08 | 279.12 | 301.53 | 279.12 |
| join_b | rise | 0.72 | 12.10 | 12.76 | 5.09 |
| join_b | rise | 5.76 | 34.32 | 35.01 | 17.32 |
| join_b | rise | 46.08 | 174.47 | 174.49 | 89.20 |
| join_b | fall | 0.72 | 9.82 | 12.05 | 9.80 |
| join_b | fall | 5.76 | 32.81 | 35.13 | 32.81 |
| join_b | fall | 46.08 | 173.05 | 174.86 | 173.04 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 42.06 | 41.35 | +0.71 | 2.07 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 72.83 | 72.37 | +0.47 | 3.62 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 40.22 | 40.24 | -0.02 | 2.01 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 71.64 | 71.97 | -0.33 | 3.60 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 192.60 | 191.22 | +1.38 | 9.56 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 308.38 | 306.37 | +2.01 | 15.32 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 183.06 | 186.08 | -3.02 | 9.30 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 300.77 | 301.81 | -1.04 | 15.09 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 41.75 | 41.35 | +0.40 | 2.07 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 73.00 | 72.59 | +0.40 | 3.63 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 21.86 | 22.79 | -0.93 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 37.45 | 37.53 | -0.08 | 2.00 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 196.66 | 195.48 | +1.18 | 9.77 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 309.56 | 306.96 | +2.60 | 15.35 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 86.53 | 89.13 | -2.59 | 4.46 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 157.02 | 158.92 | -1.89 | 7.95 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 35.51 | 35.66 | -0.15 | 2.00 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 18.58 | 19.28 | -0.70 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 72.69 | 72.69 | +0.00 | 3.63 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 36.18 | 36.21 | -0.03 | 2.00 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 125.10 | 125.07 | +0.03 | 6.25 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 63.85 | 64.54 | -0.69 | 3.23 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 278.94 | 278.94 | +0.00 | 13.95 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 140.57 | 140.61 | -0.03 | 7.03 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 55.37 | 54.07 | +1.30 | 2.70 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 33.95 | 34.00 | -0.05 | 2.00 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 81.22 | 80.47 | +0.75 | 4.02 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 70.54 | 70.60 | -0.06 | 3.53 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 146.71 | 145.28 | +1.43 | 7.26 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 124.10 | 124.10 | +0.00 | 6.21 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 276.25 | 275.62 | +0.63 | 13.78 | pass |
| early | req_in | fall | transition | 5 | 34.56 | 273.79 | 273.80 | -0.01 | 13.69 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/fall-fall at 5 ps, 34.56 fF, skew -1.15 ps, 63.17 ps between 62.62 and 125.10 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_l` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.56 | 105.16 | 127.78 | 138.17 | 143.48 | +5.31 | req_in | req_in | 0 | pass |
| fall | fall | +10.26 | 127.14 | 124.38 | 130.10 | 158.94 | +28.85 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_l_mis_ff_0p77.png)
