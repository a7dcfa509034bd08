# Multiple-input switching at the join

Written by `afmatch mis tests/cases/mis/l19.toml` (afmatch/mis/) at tt 0.70 V 25 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/mis_l19/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 8 of 8 | 32 of 32 | -4.28 (7.74), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 197.27 / 207.03 / 246.23 | 209.61 / 226.38 / 234.66 | pass |

## tt 0.70 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 61.34 | 60.73 | -0.61 | 3.04 | 19.22 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 78.13 | 78.16 | +0.03 | 3.34 | 16.16 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 282.94 | 282.84 | -0.10 | 14.14 | 33.66 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 323.93 | 323.96 | +0.03 | 14.88 | 46.80 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 29.50 | 29.50 | +0.00 | 2.16 | 14.04 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 42.32 | 42.53 | +0.21 | 2.13 | 11.55 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 135.82 | 138.84 | +3.02 | 8.63 | 28.68 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 161.48 | 165.47 | +3.99 | 8.27 | 22.32 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 11.50 | 12.24 | +6.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 15.99 | 16.86 | +5.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 24.71 | 25.71 | +4.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 42.04 | 43.12 | +2.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 76.65 | 77.78 | +1.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 145.85 | 146.99 | +0.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 284.21 | 285.37 | +0.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 12.33 | 7.24 | -41.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 16.91 | 9.66 | -42.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 25.78 | 14.15 | -45.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 43.34 | 22.98 | -47.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 78.36 | 40.54 | -48.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 148.36 | 75.65 | -49.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 288.32 | 145.83 | -49.4% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.067 | 40 | 38.30 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.026 | 40 | 37.86 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.123 | 40 | 30.98 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.368 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.528 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.612 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.655 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.049 | 40 | 40.10 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.017 | 40 | 39.70 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.135 | 40 | 32.41 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.380 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.534 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.615 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.657 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.032 | 40 | 43.69 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.004 | 40 | 43.40 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.162 | 40 | 35.03 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.403 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.546 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.622 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.660 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.017 | 40 | 48.98 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.018 | 40 | 49.93 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.232 | 40 | 37.04 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.449 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.570 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.634 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.667 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.005 | 40 | 55.62 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.160 | 40 | 49.41 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.397 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.540 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.617 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.658 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.678 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.266 | 40 | 35.53 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.440 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.555 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.622 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.658 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.678 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.688 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.463 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.558 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.618 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.652 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.673 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.685 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.692 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.024 | -40 | 42.75 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.003 | -40 | 42.41 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.117 | -40 | 35.83 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.352 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.519 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.608 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.653 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.024 | -40 | 41.06 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.000 | -40 | 40.55 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.134 | -40 | 33.12 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.369 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.528 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.612 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.655 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.023 | -40 | 37.85 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.012 | -40 | 36.68 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.173 | -40 | 27.32 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.401 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.545 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.621 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.660 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.016 | -40 | 33.22 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.057 | -40 | 29.09 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.271 | -40 | 14.40 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.468 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.580 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.639 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.669 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.022 | -40 | 26.09 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.215 | -40 | 15.37 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.429 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.558 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.627 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.663 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.681 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.178 | -40 | 15.08 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.385 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.525 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.608 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.652 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.676 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.688 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.335 | -40 | 3.38 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.475 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.570 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.629 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.662 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.680 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.690 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6081 sweep points, of which refinement added 5, side model `build/mis_l19/mis/side_model_NAND2xp5_tt_0p70.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +113.03 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -142.49 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/mis_l19/lib/afmatch_R_tt_0p70_late.lib`, `build/mis_l19/lib/afmatch_R_tt_0p70_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 199.16 | 200.53 | 194.06 |
| req_in | rise | 5.76 | 230.21 | 231.04 | 209.85 |
| req_in | rise | 46.08 | 475.20 | 475.57 | 332.71 |
| req_in | fall | 0.72 | 202.55 | 218.70 | 202.09 |
| req_in | fall | 5.76 | 233.13 | 260.56 | 233.03 |
| req_in | fall | 46.08 | 475.31 | 502.31 | 475.31 |
| join_b | rise | 0.72 | 20.52 | 21.67 | 9.69 |
| join_b | rise | 5.76 | 54.30 | 54.77 | 29.55 |
| join_b | rise | 46.08 | 299.51 | 299.54 | 152.65 |
| join_b | fall | 0.72 | 18.79 | 20.94 | 18.78 |
| join_b | fall | 5.76 | 52.32 | 54.16 | 52.31 |
| join_b | fall | 46.08 | 294.58 | 296.24 | 294.58 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 67.80 | 67.40 | +0.40 | 3.37 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 112.05 | 111.61 | +0.44 | 5.58 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 66.10 | 66.12 | -0.01 | 3.31 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 111.16 | 111.51 | -0.35 | 5.58 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 301.49 | 298.91 | +2.59 | 14.95 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 452.48 | 448.71 | +3.77 | 22.44 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 296.70 | 296.79 | -0.09 | 14.84 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 446.48 | 447.70 | -1.22 | 22.39 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 68.12 | 67.98 | +0.13 | 3.40 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 119.05 | 118.64 | +0.41 | 5.93 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 36.51 | 37.14 | -0.63 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 60.26 | 60.48 | -0.21 | 3.02 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 310.92 | 308.46 | +2.45 | 15.42 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 480.92 | 477.29 | +3.63 | 23.86 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 150.53 | 154.81 | -4.28 | 7.74 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 252.02 | 253.41 | -1.40 | 12.67 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 61.10 | 60.86 | +0.25 | 3.04 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 31.77 | 32.46 | -0.70 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 120.69 | 120.69 | +0.00 | 6.03 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 59.92 | 59.95 | -0.03 | 3.00 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 218.36 | 218.34 | +0.02 | 10.92 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 110.74 | 111.44 | -0.70 | 5.57 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 465.45 | 465.45 | +0.00 | 23.27 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 233.52 | 233.51 | +0.01 | 11.68 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 86.22 | 84.28 | +1.94 | 4.21 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 59.30 | 59.35 | -0.05 | 2.97 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 117.79 | 117.14 | +0.65 | 5.86 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 111.51 | 111.56 | -0.04 | 5.58 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 241.43 | 240.31 | +1.11 | 12.02 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 215.03 | 215.03 | +0.00 | 10.75 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 434.10 | 433.90 | +0.20 | 21.70 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 433.89 | 433.90 | -0.00 | 21.69 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.34 ps, 242.50 ps between 215.03 and 242.68 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n19_xp5_a_nand2xp5_r` (19 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | fall | +10.17 | 193.77 | 197.27 | 207.03 | 246.23 | +39.20 | req_in | join_b | 0 | pass |
| fall | rise | -9.78 | 175.92 | 209.61 | 226.38 | 234.66 | +8.28 | req_in | req_in | 0 | pass |

![Output time from the request input against skew](mis_l19_mis_tt_0p70.png)
