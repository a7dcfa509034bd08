# Multiple-input switching at the join

Written by `afmatch mis requests/library/library_r.toml` (afmatch/mis/) at tt 0.70 V 25 C, ss 0.63 V 100 C, ff 0.77 V 0 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/library_r/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 8 of 8 | 32 of 32 | -4.28 (7.74), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 217.26 / 234.08 / 242.25 | 208.71 / 218.52 / 257.73 | pass |
| ss 0.63 V 100 C | 8 of 8 | 32 of 32 | +1.56 (5.92), late req_in fall delay at 80 ps, 8.64 fF | 320 of 320 | 330.07 / 347.50 / 356.20 | 314.67 / 327.93 / 370.26 | pass |
| ff 0.77 V 0 C | 8 of 8 | 32 of 32 | -3.38 (9.28), early join_b rise delay at 240 ps, 69.12 fF | 320 of 320 | 155.52 / 169.60 / 176.36 | 150.41 / 157.44 / 191.35 | pass |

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

- NAND2xp5: 6081 sweep points, of which refinement added 5, side model `build/library_r/mis/side_model_NAND2xp5_tt_0p70.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +113.03 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -142.49 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_r/lib/afmatch_R_tt_0p70_late.lib`, `build/library_r/lib/afmatch_R_tt_0p70_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 212.70 | 214.28 | 207.61 |
| req_in | rise | 5.76 | 243.75 | 244.80 | 223.39 |
| req_in | rise | 46.08 | 488.75 | 489.32 | 346.25 |
| req_in | fall | 0.72 | 208.10 | 224.04 | 207.65 |
| req_in | fall | 5.76 | 238.68 | 265.90 | 238.58 |
| req_in | fall | 46.08 | 480.86 | 507.66 | 480.86 |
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
| late | req_in | rise | delay | 5 | 8.64 | 61.10 | 60.86 | +0.24 | 3.04 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 31.77 | 32.46 | -0.70 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 120.69 | 120.69 | +0.00 | 6.03 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 59.92 | 59.95 | -0.03 | 3.00 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 218.35 | 218.34 | +0.01 | 10.92 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 110.74 | 111.44 | -0.70 | 5.57 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 465.45 | 465.45 | +0.00 | 23.27 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 233.52 | 233.51 | +0.01 | 11.68 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 86.23 | 84.28 | +1.95 | 4.21 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 59.30 | 59.35 | -0.05 | 2.97 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 117.79 | 117.14 | +0.65 | 5.86 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 111.51 | 111.56 | -0.04 | 5.58 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 241.43 | 240.31 | +1.12 | 12.02 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 215.03 | 215.03 | +0.00 | 10.75 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 434.10 | 433.90 | +0.20 | 21.70 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 433.89 | 433.90 | -0.00 | 21.69 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.34 ps, 242.50 ps between 215.03 and 242.68 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_r` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.78 | 183.61 | 217.26 | 234.08 | 242.25 | +8.17 | req_in | req_in | 0 | pass |
| fall | fall | +10.19 | 205.28 | 208.71 | 218.52 | 257.73 | +39.21 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_r_mis_tt_0p70.png)

## ss 0.63 V 100 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 96.13 | 95.53 | -0.61 | 4.78 | 17.45 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 111.20 | 111.22 | +0.02 | 4.99 | 14.53 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -33.75 | 398.43 | 397.88 | -0.54 | 19.89 | 59.77 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 450.86 | 450.78 | -0.07 | 21.22 | 46.80 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 48.56 | 48.55 | -0.00 | 3.11 | 14.42 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 61.70 | 61.74 | +0.04 | 3.09 | 11.86 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 208.16 | 209.36 | +1.20 | 12.15 | 32.18 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 236.81 | 239.34 | +2.53 | 11.97 | 25.04 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 18.22 | 19.12 | +4.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 25.30 | 26.40 | +4.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 39.11 | 40.36 | +3.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 66.54 | 67.89 | +2.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 121.31 | 122.72 | +1.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 230.80 | 232.24 | +0.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 449.73 | 451.19 | +0.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 19.08 | 10.77 | -43.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 26.56 | 14.67 | -44.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 41.11 | 22.05 | -46.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 69.97 | 36.53 | -47.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 127.56 | 65.38 | -48.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 242.66 | 123.04 | -49.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 472.81 | 238.33 | -49.6% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.047 | 40 | 35.97 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | 0.079 | 40 | 30.87 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.299 | 40 | 6.44 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.454 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.539 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.583 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.606 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.031 | 40 | 37.72 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | 0.094 | 40 | 32.29 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.313 | 40 | 3.20 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.462 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.543 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.586 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.607 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.013 | 40 | 41.31 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.124 | 40 | 34.84 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.340 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.477 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.551 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.590 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.609 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | 0.017 | 40 | 47.39 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.202 | 40 | 36.26 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.392 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.505 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.565 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.597 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.613 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.198 | 40 | 40.26 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.375 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.490 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.556 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.591 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.610 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.620 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.441 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.517 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.565 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.593 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.610 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.619 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.624 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.531 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.566 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.590 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.605 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.615 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.622 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.625 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.010 | -40 | 44.36 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.073 | -40 | 40.18 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.273 | -40 | 16.63 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.438 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.530 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.579 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.604 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.006 | -40 | 42.46 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.088 | -40 | 37.53 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.290 | -40 | 12.33 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.448 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.536 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.582 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.606 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | 0.004 | -40 | 38.43 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.124 | -40 | 31.81 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.325 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.468 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.546 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.587 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.608 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | 0.050 | -40 | 30.58 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.222 | -40 | 18.71 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.399 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.508 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.567 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.598 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.613 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.204 | -40 | 16.08 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.377 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.492 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.558 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.592 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.611 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.620 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.359 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.469 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.541 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.582 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.605 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.617 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.623 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.440 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.511 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.560 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.591 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.609 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.619 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.624 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6079 sweep points, of which refinement added 3, side model `build/library_r/mis/side_model_NAND2xp5_ss_0p63.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +115.95 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -234.48 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_r/lib/afmatch_R_ss_0p63_late.lib`, `build/library_r/lib/afmatch_R_ss_0p63_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 318.55 | 320.98 | 310.24 |
| req_in | rise | 5.76 | 369.49 | 370.50 | 336.05 |
| req_in | rise | 46.08 | 772.34 | 772.99 | 537.86 |
| req_in | fall | 0.72 | 314.39 | 333.36 | 313.72 |
| req_in | fall | 5.76 | 362.75 | 389.39 | 362.75 |
| req_in | fall | 46.08 | 745.96 | 772.36 | 745.96 |
| join_b | rise | 0.72 | 26.75 | 27.82 | 14.39 |
| join_b | rise | 5.76 | 78.77 | 78.84 | 43.10 |
| join_b | rise | 46.08 | 481.77 | 481.80 | 244.99 |
| join_b | fall | 0.72 | 25.40 | 27.95 | 25.40 |
| join_b | fall | 5.76 | 74.87 | 77.21 | 74.86 |
| join_b | fall | 46.08 | 458.11 | 460.75 | 458.11 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 101.33 | 100.86 | +0.47 | 5.04 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 173.35 | 173.26 | +0.09 | 8.66 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 98.58 | 98.60 | -0.01 | 4.93 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 172.56 | 172.95 | -0.40 | 8.65 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 427.35 | 425.83 | +1.52 | 21.29 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 683.71 | 679.44 | +4.26 | 33.97 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 422.94 | 422.95 | -0.00 | 21.15 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 677.98 | 679.02 | -1.05 | 33.95 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 103.80 | 103.76 | +0.04 | 5.19 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 195.05 | 194.97 | +0.09 | 9.75 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 55.61 | 56.19 | -0.58 | 2.81 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 98.33 | 98.58 | -0.25 | 4.93 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 446.33 | 444.95 | +1.38 | 22.25 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 771.27 | 766.74 | +4.53 | 38.34 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 224.29 | 226.79 | -2.50 | 11.34 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 397.01 | 398.27 | -1.26 | 19.91 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 98.96 | 98.77 | +0.19 | 4.94 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 50.96 | 51.61 | -0.65 | 2.58 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 198.19 | 198.19 | +0.00 | 9.91 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 98.27 | 98.28 | -0.00 | 4.91 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 357.75 | 357.73 | +0.01 | 17.89 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 180.68 | 181.35 | -0.66 | 9.07 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 765.59 | 765.58 | +0.01 | 38.28 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 383.17 | 383.24 | -0.07 | 19.16 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 119.92 | 118.36 | +1.56 | 5.92 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 93.93 | 93.93 | +0.00 | 4.70 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 175.93 | 175.40 | +0.53 | 8.77 | pass |
| early | req_in | fall | transition | 80 | 8.64 | 173.20 | 173.27 | -0.07 | 8.66 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 366.22 | 365.09 | +1.13 | 18.25 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 340.27 | 340.27 | +0.00 | 17.01 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 674.80 | 674.80 | +0.00 | 33.74 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 674.78 | 674.79 | -0.01 | 33.74 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.47 ps, 367.24 ps between 340.27 and 367.46 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_r` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.75 | 281.67 | 330.07 | 347.50 | 356.20 | +8.70 | req_in | req_in | 0 | pass |
| fall | fall | +10.15 | 303.07 | 314.67 | 327.93 | 370.26 | +42.34 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_r_mis_ss_0p63.png)

## ff 0.77 V 0 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 17.28 | -13.75 | 78.54 | 77.99 | -0.55 | 3.90 | 19.53 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 17.28 | 11.25 | 95.61 | 95.64 | +0.02 | 4.22 | 16.43 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 69.12 | -33.75 | 343.38 | 342.93 | -0.45 | 17.15 | 57.89 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 69.12 | 26.25 | 393.96 | 393.89 | -0.07 | 18.38 | 45.32 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 17.28 | -13.75 | 36.31 | 36.31 | +0.00 | 2.50 | 14.03 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 17.28 | 11.25 | 49.10 | 49.18 | +0.08 | 2.46 | 11.53 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 69.12 | -33.75 | 166.57 | 168.56 | +1.99 | 10.11 | 30.94 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 69.12 | 26.25 | 194.18 | 197.50 | +3.32 | 9.88 | 24.09 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 10.99 | 11.88 | +8.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 17.01 | 18.01 | +5.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 28.93 | 30.00 | +3.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 52.72 | 53.84 | +2.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 100.27 | 101.41 | +1.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 195.36 | 196.52 | +0.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 92.16 | 385.53 | 386.69 | +0.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 11.66 | 6.85 | -41.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 17.53 | 9.84 | -43.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 29.09 | 15.69 | -46.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 52.13 | 27.27 | -47.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 98.18 | 50.40 | -48.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 190.26 | 96.66 | -49.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 92.16 | 374.42 | 189.16 | -49.5% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.046 | 40 | 39.06 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.019 | 40 | 37.49 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.239 | 40 | 23.42 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.483 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.623 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.696 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 92.16 | 0.732 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.035 | 40 | 40.78 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.026 | 40 | 39.21 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.252 | 40 | 24.52 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.492 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.628 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.698 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 92.16 | 0.734 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.023 | 40 | 44.14 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.038 | 40 | 42.63 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.279 | 40 | 26.39 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.510 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.637 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.703 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 92.16 | 0.736 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | -0.009 | 40 | 49.17 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.065 | 40 | 48.48 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.340 | 40 | 23.27 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.546 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.655 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.712 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 92.16 | 0.741 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.015 | 40 | 55.54 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.222 | 40 | 45.36 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.474 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.616 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.691 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.730 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 92.16 | 0.750 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.254 | 40 | 41.53 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.476 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.612 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.686 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.726 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.747 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 92.16 | 0.758 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.456 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.590 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.669 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.713 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.738 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.752 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 92.16 | 0.760 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.017 | -40 | 41.48 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.032 | -40 | 39.87 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.232 | -40 | 25.95 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.474 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.619 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.693 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 92.16 | 0.731 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.016 | -40 | 39.89 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.040 | -40 | 38.01 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.250 | -40 | 23.10 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.487 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.625 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.697 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 92.16 | 0.733 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | -0.014 | -40 | 36.85 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.060 | -40 | 34.11 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.290 | -40 | 17.16 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.513 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.638 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.703 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 92.16 | 0.736 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | -0.003 | -40 | 32.47 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.123 | -40 | 26.04 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.377 | -40 | 3.58 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.564 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.665 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.717 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 92.16 | 0.743 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.041 | -40 | 26.03 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.281 | -40 | 12.22 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.508 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.635 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.701 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.735 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 92.16 | 0.752 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.181 | -40 | 16.69 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.432 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.588 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.675 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.721 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.745 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 92.16 | 0.757 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.332 | -40 | 6.34 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.513 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.626 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.692 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.729 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.749 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 92.16 | 0.759 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6078 sweep points, of which refinement added 2, side model `build/library_r/mis/side_model_NAND2xp5_ff_0p77.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +106.06 | NAND2xp5/AB/none/rise-rise, 320 ps, 92.16 fF, skew 0 ps | -185.26 | NAND2xp5/AB/none/fall-fall, 5 ps, 92.16 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_r/lib/afmatch_R_ff_0p77_late.lib`, `build/library_r/lib/afmatch_R_ff_0p77_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 1.44 | 156.56 | 157.61 | 151.75 |
| req_in | rise | 11.52 | 197.06 | 197.58 | 172.21 |
| req_in | rise | 92.16 | 519.36 | 519.77 | 334.10 |
| req_in | fall | 1.44 | 152.11 | 167.85 | 151.83 |
| req_in | fall | 11.52 | 193.86 | 220.33 | 193.86 |
| req_in | fall | 92.16 | 526.68 | 552.41 | 526.68 |
| join_b | rise | 1.44 | 20.25 | 21.21 | 9.11 |
| join_b | rise | 11.52 | 63.25 | 63.60 | 33.54 |
| join_b | rise | 92.16 | 385.70 | 385.72 | 195.53 |
| join_b | fall | 1.44 | 18.81 | 20.82 | 18.80 |
| join_b | fall | 11.52 | 63.24 | 64.77 | 63.24 |
| join_b | fall | 92.16 | 396.11 | 397.55 | 396.11 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 17.28 fF, 240 ps and 69.12 fF; request arc at 17.28 fF, 69.12 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 17.28 | 85.15 | 84.83 | +0.32 | 4.24 | pass |
| late | join_b | fall | transition | 30 | 17.28 | 156.74 | 156.41 | +0.33 | 7.82 | pass |
| early | join_b | fall | delay | 30 | 17.28 | 83.76 | 83.77 | -0.01 | 4.19 | pass |
| early | join_b | fall | transition | 30 | 17.28 | 155.94 | 156.33 | -0.39 | 7.82 | pass |
| late | join_b | fall | delay | 240 | 69.12 | 371.48 | 369.37 | +2.11 | 18.47 | pass |
| late | join_b | fall | transition | 240 | 69.12 | 629.82 | 625.91 | +3.91 | 31.30 | pass |
| early | join_b | fall | delay | 240 | 69.12 | 366.74 | 366.76 | -0.02 | 18.34 | pass |
| early | join_b | fall | transition | 240 | 69.12 | 623.92 | 625.04 | -1.11 | 31.25 | pass |
| late | join_b | rise | delay | 30 | 17.28 | 82.79 | 82.69 | +0.09 | 4.13 | pass |
| late | join_b | rise | transition | 30 | 17.28 | 157.60 | 157.28 | +0.31 | 7.86 | pass |
| early | join_b | rise | delay | 30 | 17.28 | 43.33 | 43.94 | -0.62 | 2.20 | pass |
| early | join_b | rise | transition | 30 | 17.28 | 79.77 | 79.92 | -0.15 | 4.00 | pass |
| late | join_b | rise | delay | 240 | 69.12 | 368.85 | 366.98 | +1.87 | 18.35 | pass |
| late | join_b | rise | transition | 240 | 69.12 | 634.38 | 630.71 | +3.68 | 31.54 | pass |
| early | join_b | rise | delay | 240 | 69.12 | 182.28 | 185.66 | -3.38 | 9.28 | pass |
| early | join_b | rise | transition | 240 | 69.12 | 329.29 | 330.44 | -1.15 | 16.52 | pass |
| late | req_in | rise | delay | 5 | 17.28 | 75.23 | 75.16 | +0.07 | 3.76 | pass |
| early | req_in | rise | delay | 5 | 17.28 | 38.84 | 39.55 | -0.71 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 17.28 | 158.90 | 158.90 | +0.00 | 7.94 | pass |
| early | req_in | rise | transition | 5 | 17.28 | 79.65 | 79.67 | -0.02 | 3.98 | pass |
| late | req_in | rise | delay | 5 | 69.12 | 282.36 | 282.34 | +0.02 | 14.12 | pass |
| early | req_in | rise | delay | 5 | 69.12 | 142.91 | 143.62 | -0.71 | 7.18 | pass |
| late | req_in | rise | transition | 5 | 69.12 | 623.15 | 623.15 | +0.00 | 31.16 | pass |
| early | req_in | rise | transition | 5 | 69.12 | 314.33 | 314.34 | -0.01 | 15.72 | pass |
| late | req_in | fall | delay | 80 | 17.28 | 102.45 | 100.62 | +1.83 | 5.03 | pass |
| early | req_in | fall | delay | 5 | 17.28 | 76.50 | 76.50 | +0.00 | 3.82 | pass |
| late | req_in | fall | transition | 80 | 17.28 | 161.22 | 160.64 | +0.58 | 8.03 | pass |
| early | req_in | fall | transition | 5 | 17.28 | 156.40 | 156.41 | -0.01 | 7.82 | pass |
| late | req_in | fall | delay | 80 | 69.12 | 315.89 | 314.80 | +1.09 | 15.74 | pass |
| early | req_in | fall | delay | 5 | 69.12 | 290.45 | 290.45 | +0.00 | 14.52 | pass |
| late | req_in | fall | transition | 5 | 69.12 | 616.33 | 616.33 | +0.00 | 30.82 | pass |
| early | req_in | fall | transition | 80 | 69.12 | 616.32 | 616.32 | -0.00 | 30.82 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 69.12 fF, skew 1.30 ps, 316.93 ps between 290.45 and 317.13 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_r` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.70 | 129.86 | 155.52 | 169.60 | 176.36 | +6.76 | req_in | req_in | 0 | pass |
| fall | fall | +10.29 | 151.58 | 150.41 | 157.44 | 191.35 | +33.91 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_r_mis_ff_0p77.png)
