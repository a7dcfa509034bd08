# Multiple-input switching at the join

Written by `afmatch mis requests/library/library_sl_dvs.toml` (afmatch/mis/) at tt 0.45 V 25 C, tt 0.50 V 25 C, tt 0.55 V 25 C, tt 0.60 V 25 C, tt 0.65 V 25 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/library_sl_dvs/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.45 V 25 C | 8 of 8 | 32 of 32 | -4.20 (8.65), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 239.11 / 254.34 / 262.13 | 230.69 / 240.97 / 280.81 | pass |
| tt 0.50 V 25 C | 8 of 8 | 32 of 32 | -4.10 (7.49), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 204.34 / 218.16 / 225.25 | 197.56 / 206.33 / 243.54 | pass |
| tt 0.55 V 25 C | 8 of 8 | 32 of 32 | -3.75 (6.65), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 180.37 / 193.00 / 199.45 | 174.66 / 182.35 / 216.85 | pass |
| tt 0.60 V 25 C | 8 of 8 | 32 of 32 | -3.36 (6.03), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 163.12 / 174.72 / 180.71 | 158.15 / 165.04 / 197.87 | pass |
| tt 0.65 V 25 C | 8 of 8 | 32 of 32 | -3.00 (5.56), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 150.33 / 161.07 / 166.72 | 145.90 / 152.14 / 183.05 | pass |

## tt 0.45 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 66.10 | 65.54 | -0.55 | 3.28 | 18.10 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 81.79 | 81.80 | +0.02 | 3.52 | 15.12 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 295.54 | 295.43 | -0.11 | 14.77 | 31.63 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 334.22 | 334.16 | -0.06 | 15.39 | 44.08 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 34.36 | 34.37 | +0.00 | 2.40 | 14.22 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 47.34 | 47.46 | +0.12 | 2.37 | 11.70 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 153.56 | 156.36 | +2.80 | 9.50 | 29.69 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 180.08 | 184.13 | +4.05 | 9.21 | 23.10 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 12.35 | 13.21 | +7.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 17.23 | 18.23 | +5.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 26.69 | 27.80 | +4.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 45.43 | 46.63 | +2.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 82.83 | 84.08 | +1.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 157.59 | 158.86 | +0.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 307.07 | 308.37 | +0.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 14.17 | 8.16 | -42.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 19.51 | 10.96 | -43.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 29.86 | 16.25 | -45.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 50.34 | 26.56 | -47.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 91.19 | 47.06 | -48.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 172.81 | 87.99 | -49.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 336.03 | 169.81 | -49.5% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.041 | 40 | 38.64 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.008 | 40 | 38.15 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.102 | 40 | 29.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.253 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.347 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.398 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.423 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.030 | 40 | 40.36 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.001 | 40 | 39.91 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.111 | 40 | 30.31 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.260 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.351 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.400 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.424 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.019 | 40 | 43.97 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.008 | 40 | 43.47 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.128 | 40 | 32.71 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.273 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.358 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.403 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.426 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.008 | 40 | 49.38 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.026 | 40 | 49.93 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.168 | 40 | 33.68 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.299 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.371 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.410 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.429 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.013 | 40 | 56.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.114 | 40 | 48.89 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.260 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.349 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.397 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.422 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.436 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.145 | 40 | 44.04 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.264 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.344 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.391 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.418 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.432 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.441 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.252 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.326 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.375 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.405 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.423 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.435 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.441 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.012 | -40 | 44.09 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.006 | -40 | 43.76 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.096 | -40 | 35.24 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.242 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.341 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.394 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.422 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.012 | -40 | 42.55 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.009 | -40 | 41.98 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.106 | -40 | 32.56 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.251 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.346 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.397 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.423 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.011 | -40 | 39.57 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.017 | -40 | 38.27 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.129 | -40 | 26.94 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.269 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.356 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.402 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.425 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.006 | -40 | 35.56 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.047 | -40 | 31.06 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.183 | -40 | 14.54 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.305 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.375 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.411 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.430 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.017 | -40 | 29.71 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.129 | -40 | 19.01 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.266 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.352 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.399 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.424 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.437 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.080 | -40 | 22.02 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.216 | -40 | 4.84 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.316 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.378 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.412 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.430 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.440 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.155 | -40 | 14.03 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.261 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.337 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.385 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.414 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.431 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.440 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6076 sweep points, of which refinement added 0, side model `build/library_sl_dvs/mis/side_model_NAND2xp5_tt_0p45.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +105.33 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -166.22 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_sl_dvs/lib/afmatch_SL_tt_0p45_late.lib`, `build/library_sl_dvs/lib/afmatch_SL_tt_0p45_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 234.46 | 236.31 | 228.46 |
| req_in | rise | 5.76 | 270.69 | 271.51 | 246.91 |
| req_in | rise | 46.08 | 556.39 | 556.97 | 390.17 |
| req_in | fall | 0.72 | 227.98 | 242.22 | 227.61 |
| req_in | fall | 5.76 | 261.11 | 286.44 | 261.11 |
| req_in | fall | 46.08 | 522.77 | 547.64 | 522.77 |
| join_b | rise | 0.72 | 21.82 | 22.58 | 10.76 |
| join_b | rise | 5.76 | 60.26 | 60.61 | 33.07 |
| join_b | rise | 46.08 | 346.10 | 346.12 | 176.43 |
| join_b | fall | 0.72 | 18.15 | 20.87 | 18.15 |
| join_b | fall | 5.76 | 54.10 | 56.53 | 54.09 |
| join_b | fall | 46.08 | 315.75 | 318.11 | 315.75 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 71.86 | 71.37 | +0.49 | 3.57 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 124.02 | 123.54 | +0.48 | 6.18 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 69.58 | 69.59 | -0.01 | 3.48 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 123.02 | 123.38 | -0.36 | 6.17 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 312.96 | 310.31 | +2.65 | 15.52 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 500.01 | 496.07 | +3.94 | 24.80 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 306.02 | 306.09 | -0.07 | 15.30 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 492.77 | 494.04 | -1.27 | 24.70 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 77.04 | 76.94 | +0.10 | 3.85 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 141.74 | 141.37 | +0.37 | 7.07 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 41.45 | 42.06 | -0.61 | 2.10 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 71.73 | 71.94 | -0.21 | 3.60 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 343.74 | 341.50 | +2.24 | 17.07 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 569.04 | 564.93 | +4.11 | 28.25 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 168.71 | 172.90 | -4.20 | 8.65 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 296.00 | 297.40 | -1.41 | 14.87 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 70.90 | 70.77 | +0.13 | 3.54 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 36.82 | 37.50 | -0.69 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 144.21 | 144.20 | +0.00 | 7.21 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 71.41 | 71.48 | -0.07 | 3.57 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 254.43 | 254.42 | +0.01 | 12.72 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 128.90 | 129.59 | -0.69 | 6.48 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 555.32 | 555.31 | +0.01 | 27.77 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 278.25 | 278.29 | -0.04 | 13.91 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 89.08 | 87.20 | +1.89 | 4.36 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 64.13 | 64.13 | +0.00 | 3.21 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 129.60 | 128.99 | +0.61 | 6.45 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 123.40 | 123.52 | -0.12 | 6.18 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 256.80 | 255.73 | +1.06 | 12.79 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 232.33 | 232.33 | +0.00 | 11.62 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 480.38 | 480.21 | +0.16 | 24.01 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 480.20 | 480.20 | -0.00 | 24.01 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.39 ps, 257.78 ps between 232.33 and 258.04 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_sl` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.76 | 203.16 | 239.11 | 254.34 | 262.13 | +7.79 | req_in | req_in | 0 | pass |
| fall | fall | +10.12 | 224.99 | 230.69 | 240.97 | 280.81 | +39.84 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_sl_dvs_mis_tt_0p45.png)

## tt 0.50 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 57.25 | 56.74 | -0.51 | 2.84 | 18.25 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 73.09 | 73.10 | +0.01 | 3.09 | 15.27 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 260.88 | 261.07 | +0.20 | 13.05 | 30.63 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 298.44 | 298.77 | +0.33 | 13.62 | 42.71 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 28.90 | 28.91 | +0.01 | 2.13 | 14.01 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 41.69 | 41.93 | +0.24 | 2.10 | 11.51 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 137.67 | 140.82 | +3.15 | 7.98 | 15.76 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 156.49 | 160.18 | +3.69 | 8.01 | 22.06 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 10.43 | 11.30 | +8.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 14.66 | 15.67 | +6.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 22.89 | 24.00 | +4.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 39.15 | 40.35 | +3.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 71.62 | 72.87 | +1.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 136.52 | 137.80 | +0.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 266.29 | 267.59 | +0.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 12.11 | 7.05 | -41.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 16.70 | 9.47 | -43.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 25.57 | 14.00 | -45.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 43.12 | 22.85 | -47.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 78.10 | 40.41 | -48.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 148.02 | 75.48 | -49.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 287.81 | 145.60 | -49.4% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.044 | 40 | 39.17 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.018 | 40 | 39.08 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.073 | 40 | 33.78 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.243 | 40 | 5.19 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.365 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.431 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.465 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.031 | 40 | 40.81 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.011 | 40 | 40.74 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.080 | 40 | 35.28 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.250 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.369 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.433 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.466 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.021 | 40 | 44.01 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.002 | 40 | 44.16 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.094 | 40 | 38.15 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.266 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.378 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.437 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.468 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.010 | 40 | 48.50 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.013 | 40 | 50.05 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.130 | 40 | 42.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.296 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.394 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.446 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.472 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.007 | 40 | 54.60 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.060 | 40 | 54.91 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.235 | 40 | 20.33 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.358 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.426 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.461 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.480 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.078 | 40 | 54.53 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.230 | 40 | 23.88 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.346 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.414 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.453 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.474 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.486 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.209 | 40 | 36.76 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.316 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.389 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.433 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.460 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.477 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.487 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.013 | -40 | 43.28 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.001 | -40 | 43.31 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.073 | -40 | 38.28 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.234 | -40 | 9.67 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.359 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.428 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.463 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.013 | -40 | 41.87 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.001 | -40 | 41.79 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.082 | -40 | 36.10 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.243 | -40 | 5.74 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.365 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.431 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.465 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.013 | -40 | 39.45 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.007 | -40 | 38.58 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.103 | -40 | 31.51 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.263 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.376 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.437 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.468 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.010 | -40 | 36.46 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.026 | -40 | 33.34 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.154 | -40 | 21.38 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.305 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.399 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.448 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.474 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.001 | -40 | 32.43 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.081 | -40 | 25.24 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.244 | -40 | 3.92 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.363 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.429 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.463 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.481 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.032 | -40 | 27.84 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.170 | -40 | 14.97 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.308 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.395 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.444 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.471 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.485 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.094 | -40 | 23.28 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.232 | -40 | 6.13 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.337 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.405 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.447 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.471 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.485 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6080 sweep points, of which refinement added 4, side model `build/library_sl_dvs/mis/side_model_NAND2xp5_tt_0p50.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +99.82 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -142.21 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_sl_dvs/lib/afmatch_SL_tt_0p50_late.lib`, `build/library_sl_dvs/lib/afmatch_SL_tt_0p50_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 200.60 | 202.15 | 195.54 |
| req_in | rise | 5.76 | 231.65 | 232.50 | 211.38 |
| req_in | rise | 46.08 | 476.36 | 476.82 | 334.15 |
| req_in | fall | 0.72 | 194.22 | 206.55 | 193.89 |
| req_in | fall | 5.76 | 223.00 | 247.15 | 223.00 |
| req_in | fall | 46.08 | 450.14 | 474.01 | 450.14 |
| join_b | rise | 0.72 | 18.96 | 19.93 | 9.00 |
| join_b | rise | 5.76 | 52.88 | 53.45 | 28.76 |
| join_b | rise | 46.08 | 297.71 | 297.73 | 151.82 |
| join_b | fall | 0.72 | 15.49 | 18.16 | 15.48 |
| join_b | fall | 5.76 | 47.79 | 50.35 | 47.78 |
| join_b | fall | 46.08 | 274.92 | 277.17 | 274.91 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 63.17 | 62.64 | +0.53 | 3.13 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 110.19 | 109.67 | +0.52 | 5.48 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 61.02 | 61.03 | -0.01 | 3.05 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 109.15 | 109.49 | -0.34 | 5.47 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 278.21 | 275.41 | +2.80 | 13.77 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 449.32 | 445.70 | +3.61 | 22.29 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 270.08 | 270.60 | -0.53 | 13.53 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 441.76 | 442.80 | -1.04 | 22.14 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 67.02 | 66.85 | +0.16 | 3.34 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 123.29 | 122.79 | +0.50 | 6.14 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 35.94 | 36.60 | -0.66 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 62.54 | 62.75 | -0.21 | 3.14 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 302.68 | 300.09 | +2.58 | 15.00 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 500.45 | 496.74 | +3.71 | 24.84 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 145.63 | 149.74 | -4.10 | 7.49 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 259.67 | 261.09 | -1.42 | 13.05 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 60.82 | 60.62 | +0.20 | 3.03 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 31.63 | 32.33 | -0.69 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 125.15 | 125.15 | +0.00 | 6.26 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 62.03 | 62.08 | -0.06 | 3.10 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 217.93 | 217.92 | +0.01 | 10.90 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 110.54 | 111.24 | -0.69 | 5.56 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 481.67 | 481.67 | +0.00 | 24.08 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 241.58 | 241.58 | -0.00 | 12.08 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 79.48 | 77.60 | +1.88 | 3.88 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 55.39 | 55.39 | +0.00 | 2.77 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 116.88 | 116.16 | +0.72 | 5.81 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 109.26 | 109.35 | -0.08 | 5.47 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 224.99 | 223.92 | +1.07 | 11.20 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 201.40 | 201.40 | +0.00 | 10.07 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 425.51 | 424.98 | +0.52 | 21.25 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 424.97 | 424.97 | -0.01 | 21.25 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.36 ps, 225.91 ps between 201.40 and 226.25 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_sl` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.75 | 172.31 | 204.34 | 218.16 | 225.25 | +7.08 | req_in | req_in | 0 | pass |
| fall | fall | +10.14 | 194.20 | 197.56 | 206.33 | 243.54 | +37.22 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_sl_dvs_mis_tt_0p50.png)

## tt 0.55 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 51.26 | 50.77 | -0.48 | 2.54 | 18.27 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 67.10 | 67.11 | +0.01 | 2.79 | 15.28 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 236.59 | 237.24 | +0.64 | 11.86 | 29.68 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 16.25 | 264.07 | 265.01 | +0.94 | 12.43 | 25.74 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 25.15 | 25.15 | +0.00 | 2.00 | 13.82 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 37.77 | 38.11 | +0.34 | 2.00 | 11.36 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 121.54 | 124.42 | +2.88 | 7.16 | 15.28 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 139.78 | 142.94 | +3.17 | 7.15 | 21.38 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 9.08 | 10.00 | +10.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 12.88 | 13.93 | +8.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 20.27 | 21.43 | +5.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 34.87 | 36.13 | +3.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 64.01 | 65.32 | +2.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 122.26 | 123.61 | +1.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 238.75 | 240.11 | +0.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 10.71 | 6.27 | -41.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 14.78 | 8.41 | -43.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 22.68 | 12.47 | -45.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 38.27 | 20.34 | -46.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 69.38 | 35.96 | -48.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 131.53 | 67.16 | -48.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 255.80 | 129.52 | -49.4% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.046 | 40 | 39.54 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.024 | 40 | 39.57 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.053 | 40 | 36.27 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.232 | 40 | 13.47 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.381 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.464 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.506 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.033 | 40 | 41.07 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.016 | 40 | 41.14 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.060 | 40 | 37.80 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.240 | 40 | 14.27 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.386 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.466 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.507 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.022 | 40 | 43.89 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.007 | 40 | 44.38 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.072 | 40 | 40.81 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.257 | 40 | 13.72 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.396 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.471 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.510 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.012 | 40 | 47.75 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.007 | 40 | 49.51 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.100 | 40 | 45.66 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.292 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.415 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.481 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.515 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.004 | 40 | 53.31 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.039 | 40 | 55.46 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.206 | 40 | 37.90 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.364 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.452 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.499 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.523 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.050 | 40 | 56.31 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.191 | 40 | 42.79 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.342 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.434 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.486 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.514 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.531 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.164 | 40 | 52.36 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.300 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.399 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.459 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.495 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.517 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.531 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.014 | -40 | 42.72 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.004 | -40 | 42.85 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.059 | -40 | 39.64 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.226 | -40 | 17.13 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.376 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.461 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.505 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.014 | -40 | 41.42 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.003 | -40 | 41.45 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.067 | -40 | 37.80 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.236 | -40 | 14.34 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.382 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.464 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.506 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.014 | -40 | 39.44 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.001 | -40 | 38.65 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.084 | -40 | 33.92 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.258 | -40 | 8.38 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.395 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.470 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.510 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.012 | -40 | 37.10 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.014 | -40 | 34.63 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.130 | -40 | 25.68 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.303 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.421 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.484 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.516 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | -0.005 | -40 | 34.09 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.050 | -40 | 28.86 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.218 | -40 | 12.67 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.369 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.455 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.501 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.525 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.012 | -40 | 31.06 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.124 | -40 | 21.48 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.294 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.408 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.474 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.510 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.529 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.053 | -40 | 28.85 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.197 | -40 | 14.54 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.332 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.421 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.477 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.510 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.529 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6076 sweep points, of which refinement added 0, side model `build/library_sl_dvs/mis/side_model_NAND2xp5_tt_0p55.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +95.09 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -126.28 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_sl_dvs/lib/afmatch_SL_tt_0p55_late.lib`, `build/library_sl_dvs/lib/afmatch_SL_tt_0p55_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 177.17 | 178.35 | 172.74 |
| req_in | rise | 5.76 | 204.78 | 206.22 | 186.85 |
| req_in | rise | 46.08 | 422.33 | 422.68 | 296.04 |
| req_in | fall | 0.72 | 170.89 | 181.84 | 170.63 |
| req_in | fall | 5.76 | 196.74 | 219.67 | 196.74 |
| req_in | fall | 46.08 | 400.63 | 423.61 | 400.63 |
| join_b | rise | 0.72 | 16.85 | 17.79 | 7.75 |
| join_b | rise | 5.76 | 47.70 | 48.45 | 25.60 |
| join_b | rise | 46.08 | 265.33 | 265.34 | 135.33 |
| join_b | fall | 0.72 | 13.53 | 16.15 | 13.52 |
| join_b | fall | 5.76 | 43.36 | 45.96 | 43.35 |
| join_b | fall | 46.08 | 247.21 | 249.44 | 247.20 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 57.22 | 56.64 | +0.58 | 2.83 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 100.95 | 100.43 | +0.51 | 5.02 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 55.12 | 55.13 | -0.01 | 2.76 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 99.82 | 100.18 | -0.36 | 5.01 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 253.72 | 251.06 | +2.66 | 12.55 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 415.28 | 412.11 | +3.17 | 20.61 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 244.50 | 245.61 | -1.11 | 12.28 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 407.63 | 408.37 | -0.74 | 20.42 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 60.20 | 59.94 | +0.26 | 3.00 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 110.85 | 110.33 | +0.52 | 5.52 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 32.12 | 32.84 | -0.72 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 56.36 | 56.54 | -0.18 | 2.83 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 273.60 | 270.94 | +2.66 | 13.55 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 454.17 | 450.68 | +3.48 | 22.53 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 129.26 | 133.01 | -3.75 | 6.65 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 234.29 | 235.85 | -1.56 | 11.79 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 54.50 | 53.83 | +0.67 | 2.69 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 28.15 | 28.85 | -0.70 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 112.18 | 112.18 | +0.00 | 5.61 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 55.63 | 55.67 | -0.03 | 2.78 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 193.68 | 193.67 | +0.02 | 9.68 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 98.34 | 99.03 | -0.69 | 4.95 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 431.55 | 431.54 | +0.00 | 21.58 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 216.62 | 216.62 | -0.00 | 10.83 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 72.58 | 70.85 | +1.73 | 3.54 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 49.44 | 49.44 | +0.00 | 2.47 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 108.25 | 107.51 | +0.75 | 5.38 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 99.67 | 99.75 | -0.08 | 4.99 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 203.33 | 202.22 | +1.11 | 10.11 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 180.51 | 180.51 | +0.00 | 9.03 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 388.55 | 387.83 | +0.72 | 19.39 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 387.63 | 387.64 | -0.01 | 19.38 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.36 ps, 204.16 ps between 180.51 and 204.64 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_sl` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.74 | 151.06 | 180.37 | 193.00 | 199.45 | +6.44 | req_in | req_in | 0 | pass |
| fall | fall | +10.19 | 172.98 | 174.66 | 182.35 | 216.85 | +34.51 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_sl_dvs_mis_tt_0p55.png)

## tt 0.60 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 46.99 | 46.54 | -0.45 | 2.33 | 18.21 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 62.77 | 62.78 | +0.00 | 2.57 | 15.22 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 218.82 | 219.88 | +1.06 | 10.99 | 28.84 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 16.25 | 245.49 | 246.91 | +1.42 | 11.53 | 25.00 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 22.45 | 22.47 | +0.02 | 2.00 | 13.66 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 34.94 | 35.34 | +0.41 | 2.00 | 11.23 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 109.70 | 112.24 | +2.54 | 6.55 | 14.97 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 16.25 | 123.69 | 126.34 | +2.65 | 6.32 | 12.97 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 8.12 | 9.12 | +12.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 11.61 | 12.72 | +9.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 18.40 | 19.63 | +6.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 31.83 | 33.13 | +4.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 58.62 | 59.99 | +2.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 112.18 | 113.58 | +1.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 219.29 | 220.70 | +0.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 9.68 | 5.69 | -41.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 13.42 | 7.66 | -42.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 20.64 | 11.37 | -44.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 34.91 | 18.59 | -46.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 63.36 | 32.88 | -48.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 120.21 | 61.42 | -48.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 233.90 | 118.50 | -49.3% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.048 | 40 | 39.81 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.028 | 40 | 39.90 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.040 | 40 | 37.68 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.223 | 40 | 19.12 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.397 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.496 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.547 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.034 | 40 | 41.24 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.019 | 40 | 41.35 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.047 | 40 | 39.16 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.231 | 40 | 20.02 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.403 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.499 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.549 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.023 | 40 | 43.69 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.010 | 40 | 44.36 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.058 | 40 | 42.11 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.249 | 40 | 21.32 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.414 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.504 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.551 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.013 | 40 | 47.12 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.003 | 40 | 48.86 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.082 | 40 | 47.15 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.287 | 40 | 14.43 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.435 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.515 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.557 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.003 | 40 | 52.26 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.032 | 40 | 54.75 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.177 | 40 | 45.26 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.368 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.478 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.536 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.566 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.044 | 40 | 56.07 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.154 | 40 | 50.39 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.337 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.453 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.518 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.554 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.575 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.130 | 40 | 58.14 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.284 | 40 | 22.98 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.407 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.483 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.529 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.557 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.575 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.015 | -40 | 42.28 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.006 | -40 | 42.48 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.050 | -40 | 40.28 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.219 | -40 | 21.87 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.392 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.493 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.546 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.015 | -40 | 41.08 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.005 | -40 | 41.20 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.056 | -40 | 38.67 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.230 | -40 | 19.41 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.399 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.497 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.547 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.015 | -40 | 39.48 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | -0.002 | -40 | 38.73 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.071 | -40 | 35.29 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.252 | -40 | 14.28 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.413 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.504 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.551 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.013 | -40 | 37.57 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.008 | -40 | 35.46 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.111 | -40 | 28.50 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.301 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.441 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.519 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.559 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | -0.007 | -40 | 35.21 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.033 | -40 | 31.03 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.193 | -40 | 18.03 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.373 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.481 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.538 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.568 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.007 | -40 | 33.05 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.090 | -40 | 25.63 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.278 | -40 | 6.36 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.419 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.502 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.548 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.573 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.037 | -40 | 32.20 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.164 | -40 | 20.62 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.325 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.435 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.505 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.547 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.572 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6080 sweep points, of which refinement added 4, side model `build/library_sl_dvs/mis/side_model_NAND2xp5_tt_0p60.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +90.96 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -115.40 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_sl_dvs/lib/afmatch_SL_tt_0p60_late.lib`, `build/library_sl_dvs/lib/afmatch_SL_tt_0p60_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 160.31 | 161.45 | 156.32 |
| req_in | rise | 5.76 | 185.57 | 186.93 | 169.25 |
| req_in | rise | 46.08 | 384.57 | 384.85 | 269.17 |
| req_in | fall | 0.72 | 154.10 | 164.03 | 153.88 |
| req_in | fall | 5.76 | 177.87 | 199.53 | 177.87 |
| req_in | fall | 46.08 | 365.34 | 387.49 | 365.34 |
| join_b | rise | 0.72 | 15.25 | 15.86 | 6.82 |
| join_b | rise | 5.76 | 43.91 | 44.76 | 23.24 |
| join_b | rise | 46.08 | 242.93 | 242.94 | 123.89 |
| join_b | fall | 0.72 | 12.09 | 14.66 | 12.08 |
| join_b | fall | 5.76 | 40.10 | 42.69 | 40.08 |
| join_b | fall | 46.08 | 227.49 | 229.73 | 227.47 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 52.92 | 52.31 | +0.61 | 2.62 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 94.45 | 93.96 | +0.50 | 4.70 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 50.84 | 50.85 | -0.01 | 2.54 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 93.29 | 93.64 | -0.35 | 4.68 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 235.60 | 233.25 | +2.35 | 11.66 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 391.20 | 388.47 | +2.73 | 19.42 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 225.49 | 227.12 | -1.63 | 11.36 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 383.15 | 383.92 | -0.78 | 19.20 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 55.34 | 55.02 | +0.32 | 2.75 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 102.11 | 101.61 | +0.50 | 5.08 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 29.36 | 30.14 | -0.78 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 52.01 | 52.17 | -0.16 | 2.61 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 251.92 | 249.50 | +2.43 | 12.47 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 421.40 | 418.15 | +3.25 | 20.91 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 117.26 | 120.61 | -3.36 | 6.03 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 215.95 | 217.62 | -1.67 | 10.88 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 49.81 | 49.13 | +0.67 | 2.46 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 25.74 | 26.43 | -0.69 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 103.02 | 103.02 | +0.00 | 5.15 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 51.09 | 51.15 | -0.06 | 2.56 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 177.08 | 177.06 | +0.02 | 8.85 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 89.96 | 90.66 | -0.69 | 4.53 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 396.17 | 396.17 | +0.00 | 19.81 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 198.99 | 199.00 | -0.02 | 9.95 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 67.35 | 65.86 | +1.49 | 3.29 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 45.23 | 45.23 | +0.00 | 2.26 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 102.03 | 101.33 | +0.70 | 5.07 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 92.89 | 92.96 | -0.07 | 4.65 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 187.86 | 186.69 | +1.17 | 9.33 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 165.74 | 165.74 | +0.00 | 8.29 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 362.42 | 361.70 | +0.72 | 18.09 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 361.18 | 361.18 | -0.01 | 18.06 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/fall-fall at 5 ps, 34.56 fF, skew -1.12 ps, 89.28 ps between 88.74 and 177.08 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_sl` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.71 | 135.73 | 163.12 | 174.72 | 180.71 | +5.99 | req_in | req_in | 0 | pass |
| fall | fall | +10.19 | 157.65 | 158.15 | 165.04 | 197.87 | +32.84 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_sl_dvs_mis_tt_0p60.png)

## tt 0.65 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 43.85 | 43.43 | -0.42 | 2.17 | 18.12 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 59.53 | 59.54 | +0.01 | 2.41 | 15.13 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 205.39 | 206.79 | +1.40 | 10.34 | 28.08 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 16.25 | 231.35 | 233.15 | +1.80 | 10.84 | 24.35 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 20.45 | 20.48 | +0.03 | 2.00 | 13.51 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 32.82 | 33.24 | +0.42 | 2.00 | 11.11 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 100.80 | 103.01 | +2.21 | 6.09 | 14.74 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 16.25 | 114.58 | 116.86 | +2.27 | 5.84 | 12.78 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 7.37 | 8.44 | +14.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 10.66 | 11.82 | +10.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 17.02 | 18.29 | +7.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 29.58 | 30.95 | +4.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 54.65 | 56.09 | +2.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 104.79 | 106.26 | +1.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 205.05 | 206.54 | +0.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 8.94 | 5.26 | -41.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 12.42 | 7.10 | -42.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 19.18 | 10.57 | -44.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 32.52 | 17.33 | -46.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 59.14 | 30.70 | -48.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 112.33 | 57.42 | -48.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 218.70 | 110.83 | -49.3% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.050 | 40 | 40.07 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.030 | 40 | 40.14 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.032 | 40 | 38.58 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.216 | 40 | 23.01 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.412 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.528 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.588 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.036 | 40 | 41.40 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.021 | 40 | 41.49 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.039 | 40 | 39.96 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.224 | 40 | 23.98 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.419 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.531 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.590 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.024 | 40 | 43.54 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.012 | 40 | 44.25 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.050 | 40 | 42.80 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.242 | 40 | 25.66 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.431 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.537 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.593 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.014 | 40 | 46.66 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.001 | 40 | 48.28 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.072 | 40 | 47.66 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.282 | 40 | 24.02 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.455 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.550 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.598 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.003 | 40 | 51.44 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.030 | 40 | 53.93 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.153 | 40 | 49.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.372 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.503 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.573 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.609 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.045 | 40 | 55.50 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.127 | 40 | 53.62 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.331 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.471 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.549 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.593 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.618 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.115 | 40 | 59.71 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.271 | 40 | 38.74 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.415 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.506 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.562 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.596 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.618 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.015 | -40 | 42.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.007 | -40 | 42.21 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.044 | -40 | 40.61 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.215 | -40 | 25.09 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.408 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.525 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.586 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.015 | -40 | 40.90 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.006 | -40 | 41.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.050 | -40 | 39.17 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.226 | -40 | 22.89 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.416 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.529 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.588 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.015 | -40 | 39.55 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | -0.004 | -40 | 38.83 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.063 | -40 | 36.14 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.248 | -40 | 18.30 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.431 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.537 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.593 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.014 | -40 | 37.94 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.004 | -40 | 36.08 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.098 | -40 | 30.41 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.298 | -40 | 8.31 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.462 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.553 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.601 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | -0.008 | -40 | 36.01 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.023 | -40 | 32.45 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.171 | -40 | 21.84 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.375 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.505 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.575 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.611 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.006 | -40 | 34.39 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.070 | -40 | 28.24 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.261 | -40 | 11.68 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.428 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.528 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.585 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.616 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.034 | -40 | 34.31 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.139 | -40 | 24.60 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.317 | -40 | 3.33 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.448 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.532 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.583 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.614 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6080 sweep points, of which refinement added 4, side model `build/library_sl_dvs/mis/side_model_NAND2xp5_tt_0p65.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +87.32 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -107.87 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_sl_dvs/lib/afmatch_SL_tt_0p65_late.lib`, `build/library_sl_dvs/lib/afmatch_SL_tt_0p65_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 147.85 | 148.92 | 144.16 |
| req_in | rise | 5.76 | 171.46 | 172.39 | 156.27 |
| req_in | rise | 46.08 | 357.65 | 357.88 | 249.78 |
| req_in | fall | 0.72 | 141.67 | 150.90 | 141.53 |
| req_in | fall | 5.76 | 163.91 | 184.44 | 163.91 |
| req_in | fall | 46.08 | 339.40 | 360.82 | 339.40 |
| join_b | rise | 0.72 | 14.04 | 14.74 | 6.12 |
| join_b | rise | 5.76 | 41.05 | 41.75 | 21.44 |
| join_b | rise | 46.08 | 227.16 | 227.16 | 115.80 |
| join_b | fall | 0.72 | 10.99 | 13.54 | 10.97 |
| join_b | fall | 5.76 | 37.61 | 40.18 | 37.59 |
| join_b | fall | 46.08 | 212.97 | 215.25 | 212.94 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 49.72 | 49.08 | +0.65 | 2.45 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 89.72 | 89.26 | +0.46 | 4.46 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 47.63 | 47.64 | -0.01 | 2.38 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 88.55 | 88.88 | -0.33 | 4.44 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 221.77 | 219.76 | +2.01 | 10.99 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 373.63 | 371.21 | +2.42 | 18.56 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 210.92 | 212.96 | -2.03 | 10.65 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 365.03 | 365.86 | -0.83 | 18.29 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 51.67 | 51.42 | +0.25 | 2.57 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 95.81 | 95.36 | +0.45 | 4.77 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 27.31 | 28.13 | -0.81 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 48.86 | 49.02 | -0.15 | 2.45 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 235.26 | 233.21 | +2.05 | 11.66 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 397.51 | 394.42 | +3.10 | 19.72 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 108.24 | 111.24 | -3.00 | 5.56 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 202.42 | 204.07 | -1.65 | 10.20 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 46.22 | 45.83 | +0.39 | 2.29 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 24.02 | 24.70 | -0.68 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 96.64 | 96.41 | +0.23 | 4.82 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 47.86 | 47.88 | -0.03 | 2.39 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 165.54 | 165.52 | +0.02 | 8.28 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 84.13 | 84.82 | -0.69 | 4.24 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 370.60 | 370.60 | +0.00 | 18.53 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 186.23 | 186.26 | -0.02 | 9.31 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 63.31 | 61.97 | +1.34 | 3.10 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 42.11 | 42.11 | +0.00 | 2.11 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 97.45 | 96.74 | +0.71 | 4.84 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 87.91 | 87.99 | -0.08 | 4.40 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 176.40 | 175.20 | +1.20 | 8.76 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 154.92 | 154.92 | +0.00 | 7.75 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 343.34 | 342.66 | +0.68 | 17.13 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 341.79 | 341.80 | -0.01 | 17.09 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/fall-fall at 5 ps, 34.56 fF, skew -1.13 ps, 83.45 ps between 82.90 and 165.54 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_sl` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.68 | 124.33 | 150.33 | 161.07 | 166.72 | +5.65 | req_in | req_in | 0 | pass |
| fall | fall | +10.21 | 146.28 | 145.90 | 152.14 | 183.05 | +30.90 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_sl_dvs_mis_tt_0p65.png)
