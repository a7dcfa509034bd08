# Multiple-input switching at the join

Written by `afmatch mis requests/library/library_l_dvs.toml` (afmatch/mis/) at tt 0.45 V 25 C, tt 0.50 V 25 C, tt 0.55 V 25 C, tt 0.60 V 25 C, tt 0.65 V 25 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/library_l_dvs/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.45 V 25 C | 7 of 7 | 32 of 32 | +1.51 (6.11), late req_in fall delay at 80 ps, 8.64 fF | 320 of 320 | 360.59 / 379.46 / 388.83 | 345.38 / 361.04 / 406.17 | pass |
| tt 0.50 V 25 C | 8 of 8 | 32 of 32 | -3.75 (10.02), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 286.82 / 304.97 / 313.84 | 275.51 / 288.28 / 331.83 | pass |
| tt 0.55 V 25 C | 8 of 8 | 32 of 32 | -4.34 (8.60), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 240.29 / 256.97 / 265.28 | 231.36 / 242.14 / 283.02 | pass |
| tt 0.60 V 25 C | 8 of 8 | 32 of 32 | -4.23 (7.58), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 208.77 / 223.96 / 231.55 | 201.40 / 210.71 / 248.94 | pass |
| tt 0.65 V 25 C | 8 of 8 | 32 of 32 | -3.90 (6.82), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 186.26 / 200.17 / 207.09 | 179.98 / 188.25 / 223.90 | pass |

## tt 0.45 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 98.30 | 97.62 | -0.68 | 4.88 | 17.62 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 113.54 | 113.57 | +0.02 | 5.11 | 14.69 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -33.75 | 409.45 | 408.90 | -0.55 | 20.44 | 62.04 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 464.07 | 464.03 | -0.04 | 21.88 | 48.58 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 51.97 | 51.96 | -0.01 | 3.27 | 14.43 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 65.12 | 65.16 | +0.04 | 3.26 | 11.88 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 224.32 | 225.24 | +0.92 | 12.95 | 32.28 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 19.47 | 20.44 | +5.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 26.61 | 27.72 | +4.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 40.57 | 41.80 | +3.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 68.32 | 69.63 | +1.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 123.72 | 125.09 | +1.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 234.48 | 235.88 | +0.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 455.97 | 457.38 | +0.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 20.88 | 11.86 | -43.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 28.62 | 15.87 | -44.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 43.73 | 23.51 | -46.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 73.69 | 38.54 | -47.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 133.45 | 68.48 | -48.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 252.88 | 128.30 | -49.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 491.70 | 247.90 | -49.6% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.037 | 40 | 35.62 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | 0.063 | 40 | 29.75 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.224 | 40 | 2.53 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.330 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.388 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.418 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.434 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.026 | 40 | 37.69 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | 0.077 | 40 | 31.29 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.235 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.336 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.391 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.420 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.435 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.011 | 40 | 41.90 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.104 | 40 | 34.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.255 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.347 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.397 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.423 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.436 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | 0.018 | 40 | 49.60 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.169 | 40 | 34.92 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.295 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.368 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.408 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.428 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.439 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.192 | 40 | 32.37 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.299 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.367 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.406 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.427 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.438 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.444 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.349 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.390 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.416 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.431 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.440 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.444 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.447 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.400 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.419 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.431 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.439 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.443 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.446 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.448 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.011 | -40 | 45.53 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.053 | -40 | 41.04 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.200 | -40 | 16.02 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.316 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.381 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.415 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.432 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.008 | -40 | 43.34 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.066 | -40 | 37.91 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.214 | -40 | 10.48 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.324 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.385 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.417 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.433 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | 0.001 | -40 | 38.79 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.098 | -40 | 31.18 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.242 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.340 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.393 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.421 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.435 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | 0.050 | -40 | 28.90 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.182 | -40 | 15.51 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.300 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.371 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.409 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.429 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.439 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.200 | -40 | 9.17 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.304 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.371 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.409 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.429 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.439 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.444 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.303 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.364 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.404 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.426 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.437 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.444 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.447 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.344 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.386 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.414 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.431 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.440 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.445 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.447 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6076 sweep points, of which refinement added 0, side model `build/library_l_dvs/mis/side_model_NAND2xp5_tt_0p45.csv`.
- NAND2xp5/AB/none/fall-fall at 240 ps and 34.56 fF: no skew on one side separates +s from -s by twice the bound.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +126.56 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -243.81 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_l_dvs/lib/afmatch_L_tt_0p45_late.lib`, `build/library_l_dvs/lib/afmatch_L_tt_0p45_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 351.48 | 353.72 | 342.47 |
| req_in | rise | 5.76 | 404.36 | 404.87 | 369.21 |
| req_in | rise | 46.08 | 822.39 | 822.91 | 578.59 |
| req_in | fall | 0.72 | 346.20 | 368.00 | 345.47 |
| req_in | fall | 5.76 | 395.09 | 423.47 | 395.09 |
| req_in | fall | 46.08 | 782.75 | 811.05 | 782.75 |
| join_b | rise | 0.72 | 30.78 | 32.24 | 16.74 |
| join_b | rise | 5.76 | 84.13 | 84.19 | 46.27 |
| join_b | rise | 46.08 | 502.31 | 502.33 | 255.69 |
| join_b | fall | 0.72 | 27.62 | 29.93 | 27.62 |
| join_b | fall | 5.76 | 77.23 | 79.45 | 77.23 |
| join_b | fall | 46.08 | 464.90 | 467.38 | 464.90 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 103.57 | 103.10 | +0.47 | 5.16 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 169.84 | 169.81 | +0.03 | 8.49 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 100.86 | 100.88 | -0.01 | 5.04 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 168.99 | 169.42 | -0.43 | 8.47 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 439.74 | 438.50 | +1.24 | 21.92 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 667.99 | 663.84 | +4.15 | 33.19 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 436.27 | 436.27 | -0.01 | 21.81 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 662.61 | 663.66 | -1.06 | 33.18 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 109.52 | 109.49 | +0.03 | 5.47 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 195.35 | 195.35 | +0.00 | 9.77 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 58.97 | 59.53 | -0.57 | 2.98 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 98.41 | 98.71 | -0.29 | 4.94 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 476.32 | 475.46 | +0.86 | 23.77 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 768.77 | 764.72 | +4.05 | 38.24 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 240.50 | 242.73 | -2.23 | 12.14 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 398.34 | 399.78 | -1.44 | 19.99 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 103.59 | 103.58 | +0.01 | 5.18 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 53.51 | 54.16 | -0.64 | 2.71 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 198.78 | 198.78 | +0.00 | 9.94 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 98.48 | 98.48 | -0.00 | 4.92 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 372.31 | 372.30 | +0.01 | 18.61 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 188.10 | 188.75 | -0.65 | 9.44 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 767.09 | 767.07 | +0.02 | 38.35 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 383.76 | 383.82 | -0.07 | 19.19 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 123.81 | 122.30 | +1.51 | 6.11 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 96.03 | 96.03 | +0.00 | 4.80 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 171.86 | 171.34 | +0.52 | 8.57 | pass |
| early | req_in | fall | transition | 80 | 8.64 | 169.74 | 169.82 | -0.07 | 8.49 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 373.06 | 371.88 | +1.18 | 18.59 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 345.23 | 345.23 | +0.00 | 17.26 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 660.94 | 660.94 | +0.00 | 33.05 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 660.92 | 660.92 | -0.00 | 33.05 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.50 ps, 374.12 ps between 345.23 and 374.28 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_l` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.76 | 310.71 | 360.59 | 379.46 | 388.83 | +9.37 | req_in | req_in | 0 | pass |
| fall | fall | +10.16 | 332.23 | 345.38 | 361.04 | 406.17 | +45.12 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_l_dvs_mis_tt_0p45.png)

## tt 0.50 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 78.59 | 77.93 | -0.67 | 3.90 | 18.41 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 94.60 | 94.62 | +0.02 | 4.16 | 15.41 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -33.75 | 335.82 | 335.30 | -0.52 | 16.76 | 60.59 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 389.04 | 388.99 | -0.06 | 18.13 | 47.45 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 40.77 | 40.77 | +0.00 | 2.72 | 14.36 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 53.86 | 53.90 | +0.04 | 2.69 | 11.82 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 180.84 | 182.93 | +2.09 | 10.83 | 31.11 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 208.61 | 212.59 | +3.98 | 10.63 | 24.24 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 15.26 | 16.06 | +5.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 21.00 | 21.93 | +4.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 32.17 | 33.22 | +3.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 54.35 | 55.48 | +2.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 98.66 | 99.83 | +1.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 187.22 | 188.41 | +0.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 364.31 | 365.52 | +0.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 16.62 | 9.57 | -42.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 22.78 | 12.76 | -44.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 34.74 | 18.85 | -45.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 58.45 | 30.75 | -47.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 105.73 | 54.45 | -48.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 200.23 | 101.80 | -49.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 389.19 | 196.47 | -49.5% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.048 | 40 | 37.34 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | 0.010 | 40 | 35.59 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.172 | 40 | 19.67 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.323 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.409 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.453 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.476 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.036 | 40 | 39.31 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | 0.019 | 40 | 37.47 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.184 | 40 | 20.68 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.331 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.413 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.455 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.477 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.023 | 40 | 43.39 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.035 | 40 | 41.18 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.209 | 40 | 22.22 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.345 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.420 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.459 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.479 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.007 | 40 | 50.59 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.080 | 40 | 47.03 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.259 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.372 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.434 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.466 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.483 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.070 | 40 | 54.53 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.240 | 40 | 18.02 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.356 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.424 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.461 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.480 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.490 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.304 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.384 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.435 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.464 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.481 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.490 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.495 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.393 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.435 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.461 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.477 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.487 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.493 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.496 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.016 | -40 | 44.58 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.018 | -40 | 43.14 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.154 | -40 | 28.55 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.309 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.401 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.449 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.474 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.015 | -40 | 42.68 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.025 | -40 | 40.82 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.169 | -40 | 24.95 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.319 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.406 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.452 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.476 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.013 | -40 | 38.79 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.045 | -40 | 35.83 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.202 | -40 | 17.46 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.339 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.417 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.458 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.478 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | 0.005 | -40 | 32.18 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.114 | -40 | 24.38 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.272 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.379 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.438 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.468 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.484 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.103 | -40 | 20.10 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.257 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.367 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.430 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.464 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.482 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.491 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.242 | -40 | 3.76 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.347 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.416 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.456 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.477 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.488 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.494 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.315 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.387 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.435 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.465 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.481 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.490 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.495 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6079 sweep points, of which refinement added 3, side model `build/library_l_dvs/mis/side_model_NAND2xp5_tt_0p50.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +119.08 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -192.71 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_l_dvs/lib/afmatch_L_tt_0p50_late.lib`, `build/library_l_dvs/lib/afmatch_L_tt_0p50_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 280.92 | 282.99 | 273.86 |
| req_in | rise | 5.76 | 322.80 | 323.98 | 295.10 |
| req_in | rise | 46.08 | 653.56 | 654.22 | 460.84 |
| req_in | fall | 0.72 | 275.29 | 294.04 | 274.71 |
| req_in | fall | 5.76 | 314.43 | 342.36 | 314.43 |
| req_in | fall | 46.08 | 624.39 | 651.86 | 624.39 |
| join_b | rise | 0.72 | 26.13 | 26.99 | 13.25 |
| join_b | rise | 5.76 | 69.35 | 69.44 | 38.09 |
| join_b | rise | 46.08 | 400.29 | 400.31 | 203.91 |
| join_b | fall | 0.72 | 23.01 | 25.42 | 23.01 |
| join_b | fall | 5.76 | 63.88 | 65.81 | 63.87 |
| join_b | fall | 46.08 | 373.88 | 375.99 | 373.88 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 84.44 | 84.04 | +0.40 | 4.20 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 139.73 | 139.52 | +0.21 | 6.98 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 82.26 | 82.27 | -0.01 | 4.11 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 138.88 | 139.25 | -0.37 | 6.96 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 365.78 | 363.82 | +1.96 | 18.19 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 555.24 | 551.17 | +4.07 | 27.56 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 361.45 | 361.46 | -0.01 | 18.07 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 549.24 | 550.54 | -1.30 | 27.53 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 88.81 | 88.75 | +0.06 | 4.44 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 158.31 | 158.18 | +0.13 | 7.91 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 47.80 | 48.39 | -0.58 | 2.42 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 79.89 | 80.13 | -0.24 | 4.01 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 394.42 | 392.83 | +1.59 | 19.64 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 628.54 | 624.08 | +4.46 | 31.20 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 196.59 | 200.34 | -3.75 | 10.02 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 328.21 | 329.74 | -1.52 | 16.49 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 82.37 | 82.10 | +0.27 | 4.10 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 42.60 | 43.27 | -0.67 | 2.16 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 161.05 | 161.05 | +0.00 | 8.05 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 79.82 | 79.86 | -0.04 | 3.99 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 294.72 | 294.71 | +0.01 | 14.74 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 149.14 | 149.82 | -0.69 | 7.49 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 621.12 | 621.11 | +0.01 | 31.06 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 311.05 | 311.10 | -0.05 | 15.55 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 103.74 | 101.99 | +1.75 | 5.10 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 76.51 | 76.51 | +0.00 | 3.83 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 143.46 | 142.95 | +0.51 | 7.15 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 139.47 | 139.55 | -0.08 | 6.98 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 302.74 | 301.60 | +1.14 | 15.08 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 275.76 | 275.76 | +0.00 | 13.79 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 542.90 | 542.90 | +0.00 | 27.14 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 542.88 | 542.89 | -0.01 | 27.14 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.41 ps, 303.80 ps between 275.76 and 303.98 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_l` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.77 | 245.49 | 286.82 | 304.97 | 313.84 | +8.87 | req_in | req_in | 0 | pass |
| fall | fall | +10.14 | 267.15 | 275.51 | 288.28 | 331.83 | +43.55 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_l_dvs_mis_tt_0p50.png)

## tt 0.55 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 66.47 | 65.87 | -0.60 | 3.29 | 18.70 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 82.76 | 82.78 | +0.02 | 3.57 | 15.68 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 300.71 | 300.58 | -0.13 | 15.03 | 33.20 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 341.16 | 341.11 | -0.05 | 15.74 | 46.20 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 33.70 | 33.70 | +0.00 | 2.37 | 14.19 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 46.65 | 46.78 | +0.12 | 2.34 | 11.68 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 152.56 | 155.47 | +2.91 | 9.46 | 29.55 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 178.98 | 183.21 | +4.23 | 9.16 | 23.00 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 12.62 | 13.38 | +6.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 17.49 | 18.39 | +5.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 26.96 | 27.96 | +3.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 45.74 | 46.83 | +2.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 83.25 | 84.37 | +1.4% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 158.22 | 159.37 | +0.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 308.14 | 309.31 | +0.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 13.93 | 8.09 | -41.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 19.11 | 10.81 | -43.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 29.14 | 15.91 | -45.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 49.01 | 25.90 | -47.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 88.62 | 45.76 | -48.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 167.78 | 85.45 | -49.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 326.07 | 164.80 | -49.5% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.052 | 40 | 38.23 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.013 | 40 | 37.65 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.125 | 40 | 28.33 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.312 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.427 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.487 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.518 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.038 | 40 | 40.07 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.005 | 40 | 39.52 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.137 | 40 | 29.64 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.321 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.431 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.490 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.519 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.025 | 40 | 43.92 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.007 | 40 | 43.29 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.160 | 40 | 32.02 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.338 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.440 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.494 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.522 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.012 | 40 | 49.84 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.029 | 40 | 50.13 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.215 | 40 | 32.19 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.371 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.458 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.503 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.526 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.013 | 40 | 56.90 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.164 | 40 | 45.94 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.335 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.436 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.491 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.520 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.534 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.230 | 40 | 31.48 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.359 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.443 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.491 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.518 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.533 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.541 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.363 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.436 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.483 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.511 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.527 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.537 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.543 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.018 | -40 | 43.70 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.003 | -40 | 43.24 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.116 | -40 | 34.57 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.298 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.419 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.483 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.516 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.017 | -40 | 42.01 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.007 | -40 | 41.32 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.130 | -40 | 31.64 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.310 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.425 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.486 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.518 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.016 | -40 | 38.67 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.019 | -40 | 37.28 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.162 | -40 | 25.46 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.334 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.438 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.493 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.521 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.009 | -40 | 33.84 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.064 | -40 | 28.97 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.237 | -40 | 11.77 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.382 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.463 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.506 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.528 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.032 | -40 | 26.29 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.193 | -40 | 14.21 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.351 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.445 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.496 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.522 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.536 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.155 | -40 | 15.20 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.311 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.417 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.479 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.513 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.531 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.540 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.259 | -40 | 4.51 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.369 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.445 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.492 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.519 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.534 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.542 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6076 sweep points, of which refinement added 0, side model `build/library_l_dvs/mis/side_model_NAND2xp5_tt_0p55.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +112.28 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -161.27 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_l_dvs/lib/afmatch_L_tt_0p55_late.lib`, `build/library_l_dvs/lib/afmatch_L_tt_0p55_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 235.81 | 237.57 | 229.97 |
| req_in | rise | 5.76 | 270.93 | 271.79 | 247.82 |
| req_in | rise | 46.08 | 548.02 | 548.64 | 386.75 |
| req_in | fall | 0.72 | 230.11 | 246.14 | 229.65 |
| req_in | fall | 5.76 | 263.27 | 290.16 | 263.26 |
| req_in | fall | 46.08 | 525.68 | 552.08 | 525.68 |
| join_b | rise | 0.72 | 22.54 | 23.20 | 10.96 |
| join_b | rise | 5.76 | 59.86 | 60.20 | 32.81 |
| join_b | rise | 46.08 | 337.15 | 337.17 | 171.84 |
| join_b | fall | 0.72 | 19.56 | 21.96 | 19.56 |
| join_b | fall | 5.76 | 55.37 | 57.38 | 55.36 |
| join_b | fall | 46.08 | 317.83 | 319.77 | 317.82 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 72.59 | 72.16 | +0.42 | 3.61 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 121.34 | 120.92 | +0.43 | 6.05 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 70.62 | 70.63 | -0.01 | 3.53 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 120.42 | 120.77 | -0.34 | 6.04 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 318.88 | 316.37 | +2.51 | 15.82 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 487.83 | 483.92 | +3.91 | 24.20 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 313.63 | 313.66 | -0.03 | 15.68 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 481.45 | 482.74 | -1.29 | 24.14 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 75.80 | 75.70 | +0.10 | 3.78 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 135.10 | 134.78 | +0.32 | 6.74 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 40.76 | 41.35 | -0.60 | 2.07 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 68.34 | 68.54 | -0.19 | 3.43 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 341.83 | 339.66 | +2.17 | 16.98 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 541.88 | 537.83 | +4.05 | 26.89 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 167.68 | 172.02 | -4.34 | 8.60 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 283.61 | 285.06 | -1.45 | 14.25 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 68.94 | 68.82 | +0.12 | 3.44 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 35.84 | 36.52 | -0.69 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 137.29 | 137.29 | +0.00 | 6.86 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 68.08 | 68.12 | -0.03 | 3.41 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 246.94 | 246.93 | +0.01 | 12.35 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 125.13 | 125.83 | -0.70 | 6.29 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 529.24 | 529.23 | +0.01 | 26.46 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 265.28 | 265.31 | -0.03 | 13.27 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 90.91 | 89.01 | +1.90 | 4.45 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 64.49 | 64.50 | -0.01 | 3.22 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 126.58 | 126.00 | +0.58 | 6.30 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 120.85 | 120.94 | -0.09 | 6.05 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 259.15 | 258.04 | +1.11 | 12.90 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 233.18 | 233.18 | +0.00 | 11.66 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 470.47 | 470.38 | +0.09 | 23.52 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 470.37 | 470.37 | -0.00 | 23.52 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.37 ps, 260.18 ps between 233.18 and 260.39 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_l` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.79 | 204.23 | 240.29 | 256.97 | 265.28 | +8.31 | req_in | req_in | 0 | pass |
| fall | fall | +10.11 | 226.04 | 231.36 | 242.14 | 283.02 | +40.88 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_l_dvs_mis_tt_0p55.png)

## tt 0.60 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 58.44 | 57.88 | -0.56 | 2.89 | 18.76 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 74.77 | 74.79 | +0.02 | 3.17 | 15.73 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 268.62 | 268.67 | +0.05 | 13.43 | 32.20 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 307.98 | 308.15 | +0.17 | 14.09 | 44.83 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 28.95 | 28.95 | +0.01 | 2.13 | 14.02 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 41.75 | 41.98 | +0.23 | 2.10 | 11.53 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 139.34 | 142.60 | +3.25 | 8.07 | 15.81 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 158.20 | 162.07 | +3.87 | 8.10 | 22.13 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 10.86 | 11.63 | +7.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 15.14 | 16.05 | +6.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 23.49 | 24.50 | +4.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 40.04 | 41.12 | +2.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 73.06 | 74.19 | +1.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 139.07 | 140.23 | +0.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 271.07 | 272.24 | +0.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 12.12 | 7.09 | -41.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 16.66 | 9.47 | -43.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 25.43 | 13.95 | -45.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 42.79 | 22.70 | -47.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 77.41 | 40.07 | -48.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 146.61 | 74.78 | -49.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 284.96 | 144.16 | -49.4% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.055 | 40 | 38.77 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.024 | 40 | 38.58 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.091 | 40 | 32.85 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.299 | 40 | 1.63 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.443 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.520 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.559 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.040 | 40 | 40.51 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.015 | 40 | 40.35 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.100 | 40 | 34.37 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.309 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.448 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.523 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.561 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.026 | 40 | 43.93 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.004 | 40 | 43.96 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.119 | 40 | 37.20 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.328 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.459 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.528 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.564 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.013 | 40 | 48.84 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.013 | 40 | 50.25 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.170 | 40 | 40.51 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.367 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.479 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.538 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.569 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.004 | 40 | 55.24 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.089 | 40 | 53.68 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.306 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.443 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.519 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.558 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.578 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.142 | 40 | 49.12 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.320 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.442 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.514 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.554 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.575 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.587 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.316 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.425 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.497 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.540 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.565 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.580 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.589 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.019 | -40 | 43.02 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.003 | -40 | 42.93 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.089 | -40 | 37.50 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.287 | -40 | 7.72 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.435 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.516 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.557 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.018 | -40 | 41.50 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.001 | -40 | 41.26 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.101 | -40 | 35.09 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.300 | -40 | 1.44 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.443 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.520 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.559 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.018 | -40 | 38.68 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.007 | -40 | 37.74 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.130 | -40 | 29.95 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.326 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.457 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.527 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.563 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.014 | -40 | 34.97 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.035 | -40 | 31.48 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.203 | -40 | 18.48 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.381 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.486 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.542 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.571 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.004 | -40 | 29.70 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.129 | -40 | 21.06 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.326 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.455 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.525 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.562 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.581 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.071 | -40 | 22.69 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.260 | -40 | 7.93 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.408 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.497 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.546 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.572 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.586 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.186 | -40 | 14.30 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.339 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.446 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.513 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.553 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.575 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.587 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6081 sweep points, of which refinement added 5, side model `build/library_l_dvs/mis/side_model_NAND2xp5_tt_0p60.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +106.25 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -140.80 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_l_dvs/lib/afmatch_L_tt_0p60_late.lib`, `build/library_l_dvs/lib/afmatch_L_tt_0p60_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 204.94 | 206.50 | 199.91 |
| req_in | rise | 5.76 | 235.65 | 236.72 | 215.56 |
| req_in | rise | 46.08 | 477.84 | 478.37 | 337.04 |
| req_in | fall | 0.72 | 199.28 | 213.13 | 198.89 |
| req_in | fall | 5.76 | 228.50 | 254.12 | 228.46 |
| req_in | fall | 46.08 | 459.55 | 484.85 | 459.55 |
| join_b | rise | 0.72 | 19.74 | 20.87 | 9.33 |
| join_b | rise | 5.76 | 53.34 | 53.87 | 29.01 |
| join_b | rise | 46.08 | 295.74 | 295.76 | 150.78 |
| join_b | fall | 0.72 | 16.94 | 19.35 | 16.93 |
| join_b | fall | 5.76 | 49.51 | 51.70 | 49.50 |
| join_b | fall | 46.08 | 280.61 | 282.50 | 280.61 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 64.65 | 64.18 | +0.47 | 3.21 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 109.32 | 108.83 | +0.49 | 5.44 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 62.76 | 62.77 | -0.01 | 3.14 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 108.36 | 108.72 | -0.35 | 5.44 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 286.60 | 283.88 | +2.72 | 14.19 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 444.16 | 440.43 | +3.73 | 22.02 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 280.37 | 280.67 | -0.30 | 14.03 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 437.53 | 438.64 | -1.11 | 21.93 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 67.09 | 66.95 | +0.15 | 3.35 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 119.72 | 119.27 | +0.46 | 5.96 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 35.97 | 36.63 | -0.65 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 60.68 | 60.87 | -0.20 | 3.04 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 305.55 | 302.99 | +2.57 | 15.15 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 485.10 | 481.37 | +3.73 | 24.07 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 147.34 | 151.57 | -4.23 | 7.58 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 253.24 | 254.66 | -1.42 | 12.73 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 60.38 | 60.11 | +0.27 | 3.01 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 31.39 | 32.09 | -0.69 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 121.44 | 121.44 | +0.00 | 6.07 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 60.24 | 60.28 | -0.04 | 3.01 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 215.80 | 215.79 | +0.01 | 10.79 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 109.47 | 110.17 | -0.70 | 5.51 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 467.90 | 467.89 | +0.00 | 23.39 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 234.73 | 234.73 | +0.00 | 11.74 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 82.00 | 80.06 | +1.94 | 4.00 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 56.53 | 56.55 | -0.02 | 2.83 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 115.70 | 114.99 | +0.71 | 5.75 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 108.56 | 108.64 | -0.08 | 5.43 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 230.02 | 228.93 | +1.09 | 11.45 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 205.07 | 205.07 | +0.00 | 10.25 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 422.80 | 422.42 | +0.38 | 21.12 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 422.41 | 422.41 | +0.00 | 21.12 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.34 ps, 231.01 ps between 205.07 and 231.27 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_l` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.75 | 176.23 | 208.77 | 223.96 | 231.55 | +7.59 | req_in | req_in | 0 | pass |
| fall | fall | +10.15 | 198.10 | 201.40 | 210.71 | 248.94 | +38.23 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_l_dvs_mis_tt_0p60.png)

## tt 0.65 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 52.80 | 52.28 | -0.52 | 2.61 | 18.72 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 69.09 | 69.11 | +0.02 | 2.89 | 15.69 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 245.36 | 245.78 | +0.42 | 12.29 | 31.22 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 16.25 | 274.28 | 274.95 | +0.67 | 12.93 | 27.08 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 25.59 | 25.59 | -0.00 | 2.00 | 13.87 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 38.27 | 38.59 | +0.32 | 2.00 | 11.40 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -18.75 | 124.77 | 127.78 | +3.01 | 7.33 | 15.43 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 143.17 | 146.55 | +3.38 | 7.33 | 21.59 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 9.61 | 10.40 | +8.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 13.51 | 14.41 | +6.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 21.07 | 22.09 | +4.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 36.05 | 37.15 | +3.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 65.96 | 67.11 | +1.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 125.74 | 126.92 | +0.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 245.29 | 246.48 | +0.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 10.84 | 6.38 | -41.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 14.93 | 8.54 | -42.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 22.86 | 12.59 | -44.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 38.54 | 20.49 | -46.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 69.80 | 36.19 | -48.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 132.28 | 67.54 | -48.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 257.20 | 130.21 | -49.4% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.057 | 40 | 39.15 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.030 | 40 | 39.09 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.068 | 40 | 35.34 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.286 | 40 | 11.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.459 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.552 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.600 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.041 | 40 | 40.75 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.021 | 40 | 40.74 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.075 | 40 | 36.90 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.297 | 40 | 11.73 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.465 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.555 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.602 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.027 | 40 | 43.77 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | -0.010 | 40 | 44.13 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.091 | 40 | 39.93 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.318 | 40 | 8.06 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.477 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.561 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.605 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.015 | 40 | 47.94 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.006 | 40 | 49.66 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.131 | 40 | 44.45 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.361 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.500 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.573 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.611 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.002 | 40 | 53.61 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.048 | 40 | 55.33 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.274 | 40 | 30.65 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.448 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.545 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.596 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.622 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.071 | 40 | 54.57 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.275 | 40 | 31.02 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.437 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.534 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.587 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.616 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.632 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.261 | 40 | 37.49 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.407 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.507 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.566 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.601 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.622 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.634 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.019 | -40 | 42.58 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | -0.006 | -40 | 42.60 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.072 | -40 | 38.95 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.276 | -40 | 15.03 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.451 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.548 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.598 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.019 | -40 | 41.13 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | -0.005 | -40 | 41.06 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.082 | -40 | 36.91 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.289 | -40 | 11.93 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.459 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.552 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.601 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.019 | -40 | 38.77 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.000 | -40 | 37.93 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.106 | -40 | 32.55 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.318 | -40 | 4.61 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.475 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.561 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.605 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.016 | -40 | 35.84 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.019 | -40 | 33.05 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.172 | -40 | 22.98 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.377 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.508 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.578 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.613 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | -0.007 | -40 | 31.87 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.081 | -40 | 25.57 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.296 | -40 | 7.23 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.461 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.552 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.600 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.624 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.024 | -40 | 27.20 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.202 | -40 | 15.35 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.392 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.510 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.576 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.612 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.630 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.111 | -40 | 21.84 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.299 | -40 | 5.63 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.440 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.530 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.584 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.615 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.632 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6076 sweep points, of which refinement added 0, side model `build/library_l_dvs/mis/side_model_NAND2xp5_tt_0p65.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +100.94 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -126.99 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_l_dvs/lib/afmatch_L_tt_0p65_late.lib`, `build/library_l_dvs/lib/afmatch_L_tt_0p65_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 182.81 | 184.02 | 178.34 |
| req_in | rise | 5.76 | 210.55 | 212.02 | 192.50 |
| req_in | rise | 46.08 | 429.22 | 429.65 | 302.23 |
| req_in | fall | 0.72 | 177.21 | 189.37 | 176.86 |
| req_in | fall | 5.76 | 203.70 | 228.07 | 203.64 |
| req_in | fall | 46.08 | 412.95 | 437.20 | 412.95 |
| join_b | rise | 0.72 | 17.57 | 18.57 | 8.14 |
| join_b | rise | 5.76 | 48.63 | 49.35 | 26.17 |
| join_b | rise | 46.08 | 267.50 | 267.52 | 136.39 |
| join_b | fall | 0.72 | 14.91 | 17.31 | 14.90 |
| join_b | fall | 5.76 | 45.25 | 47.57 | 45.25 |
| join_b | fall | 46.08 | 254.54 | 256.44 | 254.54 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 59.03 | 58.51 | +0.52 | 2.93 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 101.05 | 100.54 | +0.51 | 5.03 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 57.15 | 57.16 | -0.01 | 2.86 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 100.02 | 100.36 | -0.34 | 5.02 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 263.20 | 260.44 | +2.76 | 13.02 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 414.02 | 410.64 | +3.38 | 20.53 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 255.86 | 256.64 | -0.78 | 12.83 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 407.37 | 408.20 | -0.82 | 20.41 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 61.03 | 60.80 | +0.23 | 3.04 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 109.13 | 108.64 | +0.49 | 5.43 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 32.57 | 33.28 | -0.70 | 2.00 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 55.41 | 55.58 | -0.17 | 2.78 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 279.03 | 276.38 | +2.65 | 13.82 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 446.03 | 442.44 | +3.59 | 22.12 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 132.58 | 136.48 | -3.90 | 6.82 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 231.52 | 233.01 | -1.49 | 11.65 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 54.82 | 54.18 | +0.65 | 2.71 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 28.35 | 29.04 | -0.69 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 110.42 | 110.42 | +0.00 | 5.52 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 54.80 | 54.84 | -0.04 | 2.74 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 194.75 | 194.74 | +0.01 | 9.74 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 98.87 | 99.58 | -0.70 | 4.98 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 425.25 | 425.25 | +0.00 | 21.26 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 213.49 | 213.49 | +0.00 | 10.67 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 75.43 | 73.57 | +1.87 | 3.68 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 50.98 | 51.01 | -0.03 | 2.55 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 108.16 | 107.39 | +0.77 | 5.37 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 100.03 | 100.07 | -0.04 | 5.00 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 209.53 | 208.41 | +1.12 | 10.42 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 185.52 | 185.52 | +0.00 | 9.28 | pass |
| late | req_in | fall | transition | 80 | 34.56 | 389.71 | 389.06 | +0.64 | 19.45 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 388.99 | 389.00 | -0.01 | 19.45 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.33 ps, 210.44 ps between 185.52 and 210.82 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_l` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.77 | 156.28 | 186.26 | 200.17 | 207.09 | +6.92 | req_in | req_in | 0 | pass |
| fall | fall | +10.19 | 178.16 | 179.98 | 188.25 | 223.90 | +35.65 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_l_dvs_mis_tt_0p65.png)
