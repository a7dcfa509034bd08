# Multiple-input switching at the join

Written by `afmatch mis requests/library/library_r_dvs.toml` (afmatch/mis/) at tt 0.45 V 25 C, tt 0.50 V 25 C, tt 0.55 V 25 C, tt 0.60 V 25 C, tt 0.65 V 25 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/library_r_dvs/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.45 V 25 C | 4 of 4 | 32 of 32 | +1.27 (10.50), late req_in fall delay at 80 ps, 8.64 fF | 320 of 320 | 650.18 / 668.85 / 678.88 | 614.09 / 637.62 / 688.45 | pass |
| tt 0.50 V 25 C | 6 of 6 | 32 of 32 | -0.56 (3.26), early req_in rise delay at 5 ps, 8.64 fF | 320 of 320 | 457.46 / 477.83 / 487.86 | 434.37 / 453.45 / 500.86 | pass |
| tt 0.55 V 25 C | 8 of 8 | 32 of 32 | -0.63 (2.54), early req_in rise delay at 5 ps, 8.64 fF | 320 of 320 | 352.56 / 373.03 / 382.73 | 336.02 / 351.49 / 396.91 | pass |
| tt 0.60 V 25 C | 8 of 8 | 32 of 32 | -3.92 (9.85), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 288.74 / 308.45 / 317.70 | 276.03 / 289.00 / 333.01 | pass |
| tt 0.65 V 25 C | 8 of 8 | 32 of 32 | -4.38 (8.64), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 246.66 / 265.00 / 273.76 | 236.44 / 247.61 / 289.25 | pass |

## tt 0.45 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -18.75 | 184.91 | 184.86 | -0.05 | 9.24 | 18.94 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 26.25 | 211.09 | 211.13 | +0.04 | 9.24 | 26.57 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 90.15 | 90.13 | -0.02 | 5.16 | 14.44 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 103.31 | 103.35 | +0.04 | 5.17 | 11.90 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 37.28 | 39.11 | +4.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 50.66 | 52.67 | +4.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 77.05 | 79.27 | +2.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 129.65 | 132.01 | +1.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 234.72 | 237.17 | +1.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 444.79 | 447.28 | +0.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 864.85 | 867.36 | +0.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 36.02 | 19.91 | -44.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 49.18 | 26.66 | -45.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 75.01 | 39.62 | -47.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 126.29 | 65.29 | -48.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 228.61 | 116.49 | -49.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 433.09 | 218.82 | -49.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 841.96 | 423.42 | -49.7% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | 0.160 | 40 | 11.95 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | 0.280 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.357 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.400 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.424 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.437 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.443 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | 0.183 | 40 | 13.76 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | 0.294 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.365 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.405 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.426 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.438 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.444 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | 0.224 | 40 | 2.86 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.318 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.378 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.412 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.430 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.440 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.445 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | 0.300 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.363 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.403 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.425 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.437 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.443 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.446 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.401 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.422 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.434 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.441 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.445 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.447 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.448 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.436 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.440 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.444 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.446 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.447 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.448 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.449 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.446 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.447 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.448 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.448 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.448 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.449 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.449 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | 0.100 | -40 | 39.01 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.233 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.329 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.386 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.417 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.433 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.441 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | 0.123 | -40 | 34.76 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.249 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.339 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.391 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.419 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.434 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.442 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | 0.175 | -40 | 24.42 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.285 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.359 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.402 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.425 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.437 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.443 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | 0.296 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.361 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.401 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.424 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.436 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.443 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.446 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.398 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.422 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.435 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.442 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.446 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.448 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.449 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.425 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.436 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.443 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.446 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.448 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.449 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.450 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.428 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.437 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.443 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.447 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.448 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.449 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.450 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6078 sweep points, of which refinement added 2, side model `build/library_r_dvs/mis/side_model_NAND2xp5_tt_0p45.csv`.
- NAND2xp5/AB/none/rise-rise at 240 ps and 34.56 fF: no skew on one side separates +s from -s by twice the bound.
- NAND2xp5/AB/none/fall-fall at 240 ps and 34.56 fF: no skew on one side separates +s from -s by twice the bound.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +148.78 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -418.54 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_r_dvs/lib/afmatch_R_tt_0p45_late.lib`, `build/library_r_dvs/lib/afmatch_R_tt_0p45_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 620.79 | 624.16 | 604.67 |
| req_in | rise | 5.76 | 711.18 | 711.42 | 650.16 |
| req_in | rise | 46.08 | 1426.88 | 1427.09 | 1008.33 |
| req_in | fall | 0.72 | 619.85 | 647.46 | 618.36 |
| req_in | fall | 5.76 | 712.28 | 741.39 | 712.28 |
| req_in | fall | 46.08 | 1447.50 | 1477.18 | 1447.50 |
| join_b | rise | 0.72 | 43.27 | 44.56 | 28.10 |
| join_b | rise | 5.76 | 133.55 | 133.63 | 73.87 |
| join_b | rise | 46.08 | 849.15 | 849.17 | 432.04 |
| join_b | fall | 0.72 | 42.77 | 45.80 | 42.76 |
| join_b | fall | 5.76 | 135.24 | 139.23 | 135.24 |
| join_b | fall | 46.08 | 870.36 | 874.62 | 870.36 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 188.35 | 187.27 | +1.07 | 9.36 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 298.12 | 298.11 | +0.01 | 14.91 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 182.77 | 182.78 | -0.01 | 9.14 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 297.20 | 297.28 | -0.08 | 14.86 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 763.33 | 763.25 | +0.08 | 38.16 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 1161.47 | 1161.29 | +0.18 | 58.06 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 760.73 | 760.74 | -0.01 | 38.04 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 1158.30 | 1160.50 | -2.20 | 58.03 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 179.43 | 179.40 | +0.03 | 8.97 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 313.61 | 313.61 | -0.00 | 15.68 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 96.91 | 97.45 | -0.54 | 4.87 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 157.85 | 158.14 | -0.28 | 7.91 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 751.76 | 751.70 | +0.05 | 37.59 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 1226.03 | 1225.88 | +0.15 | 61.29 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 383.40 | 384.07 | -0.67 | 19.20 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 621.42 | 621.50 | -0.08 | 31.08 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 177.51 | 177.47 | +0.05 | 8.87 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 90.90 | 91.34 | -0.43 | 4.57 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 318.47 | 318.46 | +0.01 | 15.92 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 157.84 | 157.85 | -0.01 | 7.89 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 637.56 | 637.53 | +0.03 | 31.88 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 321.13 | 321.58 | -0.45 | 16.08 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 1231.12 | 1231.10 | +0.03 | 61.55 | pass |
| early | req_in | rise | transition | 80 | 34.56 | 615.08 | 615.05 | +0.03 | 30.75 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 211.32 | 210.05 | +1.27 | 10.50 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 182.19 | 182.19 | +0.00 | 9.11 | pass |
| late | req_in | fall | transition | 5 | 8.64 | 298.13 | 298.13 | +0.00 | 14.91 | pass |
| early | req_in | fall | transition | 80 | 8.64 | 298.03 | 298.08 | -0.04 | 14.90 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 684.32 | 683.09 | +1.23 | 34.15 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 654.83 | 654.83 | +0.00 | 32.74 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 1161.34 | 1161.34 | -0.00 | 58.07 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 1161.32 | 1161.32 | -0.00 | 58.07 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 8.64 fF, skew 1.96 ps, 212.41 ps between 182.19 and 212.53 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_r` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.36 | 563.37 | 650.18 | 668.85 | 678.88 | +10.04 | req_in | req_in | 0 | pass |
| fall | fall | +10.34 | 584.68 | 614.09 | 637.62 | 688.45 | +50.83 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_r_dvs_mis_tt_0p45.png)

## tt 0.50 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 128.14 | 127.44 | -0.70 | 6.37 | 17.05 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 142.82 | 142.84 | +0.01 | 6.57 | 14.14 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -33.75 | 524.34 | 523.82 | -0.51 | 26.19 | 64.93 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 63.58 | 63.57 | -0.01 | 3.85 | 14.41 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 76.71 | 76.75 | +0.04 | 3.84 | 11.87 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 269.17 | 269.35 | +0.17 | 15.15 | 33.19 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 25.60 | 26.89 | +5.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 34.86 | 36.29 | +4.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 53.07 | 54.64 | +3.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 89.32 | 91.00 | +1.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 161.74 | 163.48 | +1.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 306.54 | 308.31 | +0.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 596.08 | 597.86 | +0.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 25.60 | 14.42 | -43.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 34.92 | 19.21 | -45.0% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 53.16 | 28.40 | -46.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 89.37 | 46.53 | -47.9% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 161.59 | 82.69 | -48.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 305.93 | 154.95 | -49.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 594.54 | 299.42 | -49.6% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | 0.001 | 40 | 30.24 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | 0.178 | 40 | 15.29 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.322 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.406 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.451 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.475 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.487 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | 0.020 | 40 | 32.17 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | 0.198 | 40 | 16.39 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.333 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.412 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.455 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.477 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.488 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | 0.059 | 40 | 35.64 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.233 | 40 | 16.14 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.353 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.423 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.460 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.480 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.489 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | 0.163 | 40 | 38.48 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.302 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.391 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.443 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.471 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.485 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.492 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.358 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.418 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.455 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.476 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.488 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.493 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.497 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.465 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.479 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.487 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.492 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.496 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.497 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.499 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.490 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.494 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.496 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.497 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.498 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.499 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.499 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | 0.009 | -40 | 44.21 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.143 | -40 | 31.94 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.296 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.392 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.444 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.471 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.485 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | 0.021 | -40 | 41.27 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.165 | -40 | 27.67 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.310 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.399 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.448 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.473 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.486 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | 0.057 | -40 | 34.88 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.209 | -40 | 18.60 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.337 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.414 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.455 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.477 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.488 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | 0.184 | -40 | 18.15 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.311 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.397 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.445 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.472 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.485 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.493 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.364 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.423 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.459 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.479 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.489 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.494 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.497 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.436 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.464 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.481 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.490 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.495 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.497 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.499 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.456 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.474 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.486 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.493 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.496 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.498 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.499 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6080 sweep points, of which refinement added 4, side model `build/library_r_dvs/mis/side_model_NAND2xp5_tt_0p50.csv`.
- NAND2xp5/AB/none/rise-rise at 240 ps and 34.56 fF: no skew on one side separates +s from -s by twice the bound.
- NAND2xp5/AB/none/fall-fall at 240 ps and 34.56 fF: no skew on one side separates +s from -s by twice the bound.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +141.88 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -295.11 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_r_dvs/lib/afmatch_R_tt_0p50_late.lib`, `build/library_r_dvs/lib/afmatch_R_tt_0p50_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 441.32 | 444.02 | 430.12 |
| req_in | rise | 5.76 | 505.17 | 505.50 | 462.32 |
| req_in | rise | 46.08 | 1010.37 | 1010.70 | 715.24 |
| req_in | fall | 0.72 | 438.64 | 465.48 | 437.55 |
| req_in | fall | 5.76 | 502.41 | 532.30 | 502.41 |
| req_in | fall | 46.08 | 1009.18 | 1039.61 | 1009.18 |
| join_b | rise | 0.72 | 35.52 | 36.26 | 20.80 |
| join_b | rise | 5.76 | 99.48 | 99.53 | 54.83 |
| join_b | rise | 46.08 | 604.70 | 604.72 | 307.75 |
| join_b | fall | 0.72 | 34.29 | 36.21 | 34.27 |
| join_b | fall | 5.76 | 98.17 | 100.64 | 98.16 |
| join_b | fall | 46.08 | 604.93 | 607.65 | 604.92 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 132.97 | 132.38 | +0.59 | 6.62 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 211.79 | 211.79 | +0.01 | 10.59 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 129.73 | 129.74 | -0.01 | 6.49 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 211.04 | 211.28 | -0.23 | 10.56 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 555.93 | 555.56 | +0.37 | 27.78 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 826.94 | 824.76 | +2.19 | 41.24 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 553.76 | 553.77 | -0.01 | 27.69 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 822.72 | 824.28 | -1.56 | 41.21 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 130.63 | 130.60 | +0.03 | 6.53 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 228.41 | 228.41 | +0.00 | 11.42 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 70.44 | 70.99 | -0.55 | 3.55 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 114.95 | 115.24 | -0.28 | 5.76 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 561.79 | 561.52 | +0.27 | 28.08 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 894.83 | 892.73 | +2.10 | 44.64 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 285.72 | 286.83 | -1.11 | 14.34 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 460.17 | 461.46 | -1.28 | 23.07 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 125.51 | 125.49 | +0.01 | 6.27 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 64.62 | 65.18 | -0.56 | 3.26 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 232.07 | 232.06 | +0.00 | 11.60 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 115.06 | 115.03 | +0.03 | 5.75 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 450.26 | 450.24 | +0.02 | 22.51 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 227.19 | 227.76 | -0.57 | 11.39 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 896.62 | 896.60 | +0.02 | 44.83 | pass |
| early | req_in | rise | transition | 80 | 34.56 | 448.34 | 448.38 | -0.03 | 22.42 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 155.34 | 154.06 | +1.28 | 7.70 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 125.54 | 125.54 | +0.00 | 6.28 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 212.30 | 211.81 | +0.49 | 10.59 | pass |
| early | req_in | fall | transition | 80 | 8.64 | 211.73 | 211.76 | -0.03 | 10.59 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 481.48 | 480.24 | +1.24 | 24.01 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 451.31 | 451.31 | +0.00 | 22.57 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 824.79 | 824.79 | +0.00 | 41.24 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 824.77 | 824.77 | -0.00 | 41.24 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.63 ps, 482.60 ps between 451.31 and 482.71 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_r` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.69 | 395.14 | 457.46 | 477.83 | 487.86 | +10.03 | req_in | req_in | 0 | pass |
| fall | fall | +10.21 | 416.28 | 434.37 | 453.45 | 500.86 | +47.42 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_r_dvs_mis_tt_0p50.png)

## tt 0.55 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 98.20 | 97.44 | -0.76 | 4.87 | 18.44 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 114.24 | 114.27 | +0.03 | 5.15 | 15.44 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -33.75 | 413.58 | 413.06 | -0.53 | 20.65 | 63.93 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 470.03 | 470.00 | -0.03 | 22.18 | 50.08 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 48.76 | 48.76 | -0.01 | 3.11 | 14.37 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 61.85 | 61.89 | +0.04 | 3.09 | 11.82 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 213.05 | 214.23 | +1.18 | 12.39 | 31.97 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 241.52 | 244.33 | +2.81 | 12.22 | 24.87 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 19.35 | 20.35 | +5.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 26.46 | 27.59 | +4.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 40.39 | 41.65 | +3.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 68.13 | 69.48 | +2.0% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 123.54 | 124.93 | +1.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 234.30 | 235.73 | +0.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 455.81 | 457.24 | +0.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 19.83 | 11.34 | -42.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 27.04 | 15.05 | -44.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 41.11 | 22.17 | -46.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 69.01 | 36.15 | -47.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 124.66 | 64.02 | -48.6% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 235.87 | 119.73 | -49.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 458.26 | 231.10 | -49.6% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.048 | 40 | 35.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | 0.073 | 40 | 29.24 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.272 | 40 | 2.93 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.403 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.474 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.511 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.530 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.036 | 40 | 37.17 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | 0.091 | 40 | 30.82 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.286 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.411 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.478 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.513 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.531 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.018 | 40 | 41.55 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.127 | 40 | 33.62 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.313 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.425 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.485 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.517 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.533 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | 0.021 | 40 | 49.41 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.213 | 40 | 34.30 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.364 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.452 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.500 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.524 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.537 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.262 | 40 | 21.12 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.382 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.458 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.502 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.525 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.537 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.543 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.461 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.498 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.520 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.534 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.541 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.545 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.547 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.519 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.531 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.538 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.543 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.546 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.547 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.548 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.016 | -40 | 44.41 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.062 | -40 | 39.76 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.246 | -40 | 15.18 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.388 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.466 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.507 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.528 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.013 | -40 | 42.08 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.080 | -40 | 36.46 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.264 | -40 | 9.22 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.398 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.471 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.510 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.530 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.000 | -40 | 37.26 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.124 | -40 | 29.34 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.302 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.418 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.482 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.515 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.532 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | 0.073 | -40 | 26.31 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.239 | -40 | 12.53 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.378 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.459 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.503 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.526 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.538 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.288 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.400 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.469 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.508 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.528 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.539 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.544 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.417 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.474 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.510 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.529 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.539 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.544 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.547 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.464 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.499 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.522 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.535 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.543 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.546 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.548 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6077 sweep points, of which refinement added 1, side model `build/library_r_dvs/mis/side_model_NAND2xp5_tt_0p55.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +134.07 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -227.16 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_r_dvs/lib/afmatch_R_tt_0p55_late.lib`, `build/library_r_dvs/lib/afmatch_R_tt_0p55_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 342.71 | 344.97 | 334.22 |
| req_in | rise | 5.76 | 391.96 | 392.90 | 359.10 |
| req_in | rise | 46.08 | 781.23 | 781.74 | 554.06 |
| req_in | fall | 0.72 | 339.02 | 363.22 | 338.20 |
| req_in | fall | 5.76 | 387.84 | 417.86 | 387.84 |
| req_in | fall | 46.08 | 775.53 | 805.60 | 775.53 |
| join_b | rise | 0.72 | 30.49 | 31.92 | 16.22 |
| join_b | rise | 5.76 | 80.20 | 80.25 | 44.10 |
| join_b | rise | 46.08 | 469.58 | 469.60 | 239.10 |
| join_b | fall | 0.72 | 28.84 | 30.71 | 28.84 |
| join_b | fall | 5.76 | 78.27 | 80.11 | 78.26 |
| join_b | fall | 46.08 | 465.99 | 468.09 | 465.99 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 103.97 | 103.57 | +0.40 | 5.18 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 166.74 | 166.73 | +0.02 | 8.34 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 101.65 | 101.66 | -0.01 | 5.08 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 165.97 | 166.39 | -0.42 | 8.32 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 445.04 | 444.01 | +1.02 | 22.20 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 654.88 | 651.09 | +3.79 | 32.55 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 442.46 | 442.47 | -0.01 | 22.12 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 649.96 | 650.98 | -1.02 | 32.55 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 103.39 | 103.34 | +0.05 | 5.17 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 180.59 | 180.58 | +0.01 | 9.03 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 55.70 | 56.26 | -0.57 | 2.81 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 90.98 | 91.26 | -0.27 | 4.56 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 454.71 | 453.82 | +0.89 | 22.69 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 711.16 | 707.25 | +3.91 | 35.36 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 229.08 | 231.69 | -2.61 | 11.58 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 370.41 | 371.93 | -1.52 | 18.60 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 97.07 | 96.84 | +0.23 | 4.84 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 50.09 | 50.72 | -0.63 | 2.54 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 183.57 | 183.57 | +0.00 | 9.18 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 91.04 | 91.04 | -0.00 | 4.55 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 347.08 | 347.07 | +0.01 | 17.35 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 175.41 | 176.05 | -0.64 | 8.80 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 708.87 | 708.86 | +0.01 | 35.44 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 354.79 | 354.86 | -0.07 | 17.74 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 125.37 | 123.87 | +1.50 | 6.19 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 95.84 | 95.84 | +0.00 | 4.79 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 168.45 | 167.95 | +0.50 | 8.40 | pass |
| early | req_in | fall | transition | 80 | 8.64 | 166.66 | 166.73 | -0.07 | 8.34 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 374.71 | 373.49 | +1.22 | 18.67 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 345.06 | 345.06 | +0.00 | 17.25 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 649.14 | 649.14 | +0.00 | 32.46 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 649.12 | 649.13 | -0.00 | 32.46 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.49 ps, 375.83 ps between 345.06 and 375.95 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_r` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.77 | 303.06 | 352.56 | 373.03 | 382.73 | +9.70 | req_in | req_in | 0 | pass |
| fall | fall | +10.17 | 324.26 | 336.02 | 351.49 | 396.91 | +45.41 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_r_dvs_mis_tt_0p55.png)

## tt 0.60 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 80.51 | 79.78 | -0.73 | 3.99 | 19.02 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 97.11 | 97.14 | +0.03 | 4.29 | 15.97 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -33.75 | 346.60 | 346.07 | -0.53 | 17.30 | 62.66 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 401.81 | 401.78 | -0.03 | 18.77 | 49.11 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 39.66 | 39.65 | -0.00 | 2.66 | 14.31 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 52.70 | 52.75 | +0.05 | 2.64 | 11.78 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 177.44 | 179.65 | +2.21 | 10.67 | 30.89 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 205.04 | 209.19 | +4.16 | 10.46 | 24.07 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 15.63 | 16.46 | +5.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 21.47 | 22.43 | +4.5% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 32.89 | 33.97 | +3.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 55.62 | 56.77 | +2.1% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 101.01 | 102.21 | +1.2% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 191.75 | 192.97 | +0.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 373.21 | 374.44 | +0.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 16.30 | 9.43 | -42.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 22.23 | 12.50 | -43.8% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 33.78 | 18.35 | -45.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 56.68 | 29.84 | -47.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 102.35 | 52.73 | -48.5% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 193.62 | 98.46 | -49.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 376.11 | 189.89 | -49.5% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.060 | 40 | 36.69 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | 0.014 | 40 | 34.59 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.216 | 40 | 17.84 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.394 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.494 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.546 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.572 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.046 | 40 | 38.76 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | 0.025 | 40 | 36.52 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.232 | 40 | 18.84 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.403 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.499 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.548 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.574 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.030 | 40 | 42.99 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.047 | 40 | 40.25 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.263 | 40 | 19.97 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.421 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.508 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.553 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.576 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.010 | 40 | 50.50 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.114 | 40 | 45.58 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.326 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.455 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.525 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.562 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.581 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.131 | 40 | 51.15 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.321 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.447 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.519 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.558 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.579 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.589 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.423 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.496 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.542 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.568 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.583 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.591 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.595 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.524 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.554 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.573 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.584 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.591 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.595 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.597 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.022 | -40 | 43.86 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.022 | -40 | 41.99 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.194 | -40 | 26.47 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.378 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.485 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.542 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.570 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.020 | -40 | 41.82 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.032 | -40 | 39.47 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.214 | -40 | 22.62 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.391 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.492 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.545 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.572 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.016 | -40 | 37.62 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.061 | -40 | 34.03 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.257 | -40 | 14.61 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.416 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.505 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.552 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.575 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | 0.013 | -40 | 29.90 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.162 | -40 | 21.22 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.347 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.467 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.531 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.565 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.582 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.182 | -40 | 14.71 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.353 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.466 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.530 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.564 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.582 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.591 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.364 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.463 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.526 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.561 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.580 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.590 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.595 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.447 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.508 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.549 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.573 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.586 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.593 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.596 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6078 sweep points, of which refinement added 2, side model `build/library_r_dvs/mis/side_model_NAND2xp5_tt_0p60.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +126.42 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -186.22 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_r_dvs/lib/afmatch_R_tt_0p60_late.lib`, `build/library_r_dvs/lib/afmatch_R_tt_0p60_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 281.97 | 283.81 | 275.10 |
| req_in | rise | 5.76 | 322.41 | 323.39 | 295.57 |
| req_in | rise | 46.08 | 641.86 | 642.51 | 455.64 |
| req_in | fall | 0.72 | 277.73 | 298.87 | 277.06 |
| req_in | fall | 5.76 | 317.76 | 347.23 | 317.74 |
| req_in | fall | 46.08 | 635.36 | 664.47 | 635.36 |
| join_b | rise | 0.72 | 26.45 | 27.34 | 13.23 |
| join_b | rise | 5.76 | 68.15 | 68.24 | 37.41 |
| join_b | rise | 46.08 | 387.76 | 387.78 | 197.54 |
| join_b | fall | 0.72 | 24.66 | 26.71 | 24.66 |
| join_b | fall | 5.76 | 66.13 | 67.74 | 66.12 |
| join_b | fall | 46.08 | 383.79 | 385.61 | 383.79 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 86.72 | 86.38 | +0.34 | 4.32 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 140.31 | 140.17 | +0.14 | 7.01 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 84.80 | 84.81 | -0.01 | 4.24 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 139.54 | 139.92 | -0.38 | 7.00 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 377.71 | 376.04 | +1.68 | 18.80 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 555.72 | 551.74 | +3.99 | 27.59 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 374.46 | 374.47 | -0.01 | 18.72 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 550.27 | 551.46 | -1.19 | 27.57 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 86.65 | 86.60 | +0.05 | 4.33 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 151.26 | 151.14 | +0.12 | 7.56 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 46.64 | 47.22 | -0.58 | 2.36 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 76.32 | 76.57 | -0.25 | 3.83 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 387.91 | 386.38 | +1.53 | 19.32 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 600.45 | 596.20 | +4.25 | 29.81 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 193.12 | 197.05 | -3.92 | 9.85 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 314.84 | 316.40 | -1.56 | 15.82 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 79.70 | 79.52 | +0.18 | 3.98 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 41.29 | 41.96 | -0.67 | 2.10 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 153.71 | 153.71 | +0.00 | 7.69 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 76.23 | 76.28 | -0.05 | 3.81 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 284.88 | 284.87 | +0.01 | 14.24 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 144.18 | 144.86 | -0.68 | 7.24 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 593.29 | 593.29 | +0.01 | 29.66 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 297.21 | 297.26 | -0.05 | 14.86 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 107.11 | 105.40 | +1.71 | 5.27 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 78.31 | 78.32 | -0.01 | 3.92 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 143.50 | 142.99 | +0.51 | 7.15 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 140.13 | 140.19 | -0.05 | 7.01 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 311.13 | 309.94 | +1.19 | 15.50 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 282.48 | 282.48 | +0.00 | 14.12 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 545.56 | 545.56 | +0.00 | 27.28 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 545.55 | 545.55 | -0.01 | 27.28 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.40 ps, 312.23 ps between 282.48 and 312.36 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_r` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.79 | 246.80 | 288.74 | 308.45 | 317.70 | +9.25 | req_in | req_in | 0 | pass |
| fall | fall | +10.13 | 268.21 | 276.03 | 289.00 | 333.01 | +44.00 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_r_dvs_mis_tt_0p60.png)

## tt 0.65 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | -13.75 | 69.11 | 68.44 | -0.67 | 3.42 | 19.22 | pass |
| NAND2xp5/AB/none/rise-rise | 30 | 8.64 | 11.25 | 85.91 | 85.95 | +0.03 | 3.73 | 16.16 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | -18.75 | 314.37 | 314.22 | -0.15 | 15.71 | 34.54 | pass |
| NAND2xp5/AB/none/rise-rise | 240 | 34.56 | 26.25 | 356.30 | 356.27 | -0.03 | 16.50 | 48.01 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | -13.75 | 33.66 | 33.66 | -0.00 | 2.37 | 14.18 | pass |
| NAND2xp5/AB/none/fall-fall | 30 | 8.64 | 11.25 | 46.59 | 46.71 | +0.12 | 2.34 | 11.67 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | -33.75 | 153.25 | 156.15 | +2.91 | 9.49 | 29.57 | pass |
| NAND2xp5/AB/none/fall-fall | 240 | 34.56 | 26.25 | 179.69 | 184.00 | +4.31 | 9.20 | 23.02 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-rise | 5 | 0.72 | 13.19 | 13.96 | +5.8% |
| NAND2xp5/AB/none/rise-rise | 5 | 1.44 | 18.23 | 19.12 | +4.9% |
| NAND2xp5/AB/none/rise-rise | 5 | 2.88 | 28.05 | 29.05 | +3.6% |
| NAND2xp5/AB/none/rise-rise | 5 | 5.76 | 47.56 | 48.64 | +2.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 11.52 | 86.54 | 87.66 | +1.3% |
| NAND2xp5/AB/none/rise-rise | 5 | 23.04 | 164.45 | 165.60 | +0.7% |
| NAND2xp5/AB/none/rise-rise | 5 | 46.08 | 320.26 | 321.42 | +0.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 0.72 | 13.96 | 8.14 | -41.7% |
| NAND2xp5/AB/none/fall-fall | 5 | 1.44 | 19.08 | 10.83 | -43.2% |
| NAND2xp5/AB/none/fall-fall | 5 | 2.88 | 29.02 | 15.87 | -45.3% |
| NAND2xp5/AB/none/fall-fall | 5 | 5.76 | 48.72 | 25.75 | -47.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 11.52 | 88.00 | 45.44 | -48.4% |
| NAND2xp5/AB/none/fall-fall | 5 | 23.04 | 166.50 | 84.80 | -49.1% |
| NAND2xp5/AB/none/fall-fall | 5 | 46.08 | 323.46 | 163.47 | -49.5% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NAND2xp5/AB/none/rise-fall | 5 | 0.72 | -0.064 | 40 | 37.67 |
| NAND2xp5/AB/none/rise-fall | 5 | 1.44 | -0.013 | 40 | 36.76 |
| NAND2xp5/AB/none/rise-fall | 5 | 2.88 | 0.163 | 40 | 26.16 |
| NAND2xp5/AB/none/rise-fall | 5 | 5.76 | 0.382 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 11.52 | 0.511 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 23.04 | 0.579 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 5 | 46.08 | 0.614 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 0.72 | -0.048 | 40 | 39.59 |
| NAND2xp5/AB/none/rise-fall | 10 | 1.44 | -0.004 | 40 | 38.69 |
| NAND2xp5/AB/none/rise-fall | 10 | 2.88 | 0.178 | 40 | 27.41 |
| NAND2xp5/AB/none/rise-fall | 10 | 5.76 | 0.393 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 11.52 | 0.517 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 23.04 | 0.582 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 10 | 46.08 | 0.616 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 0.72 | -0.031 | 40 | 43.57 |
| NAND2xp5/AB/none/rise-fall | 20 | 1.44 | 0.011 | 40 | 42.55 |
| NAND2xp5/AB/none/rise-fall | 20 | 2.88 | 0.210 | 40 | 29.60 |
| NAND2xp5/AB/none/rise-fall | 20 | 5.76 | 0.413 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 11.52 | 0.528 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 23.04 | 0.588 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 20 | 46.08 | 0.619 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 0.72 | -0.015 | 40 | 49.90 |
| NAND2xp5/AB/none/rise-fall | 40 | 1.44 | 0.044 | 40 | 49.34 |
| NAND2xp5/AB/none/rise-fall | 40 | 2.88 | 0.280 | 40 | 27.17 |
| NAND2xp5/AB/none/rise-fall | 40 | 5.76 | 0.453 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 11.52 | 0.549 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 23.04 | 0.598 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 40 | 46.08 | 0.624 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 0.72 | 0.024 | 40 | 56.74 |
| NAND2xp5/AB/none/rise-fall | 80 | 1.44 | 0.245 | 40 | 38.67 |
| NAND2xp5/AB/none/rise-fall | 80 | 2.88 | 0.426 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 5.76 | 0.531 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 11.52 | 0.589 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 23.04 | 0.619 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 80 | 46.08 | 0.634 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 0.72 | 0.355 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 1.44 | 0.475 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 2.88 | 0.553 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 5.76 | 0.597 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 11.52 | 0.622 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 23.04 | 0.635 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 160 | 46.08 | 0.642 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 0.72 | 0.505 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 1.44 | 0.563 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 2.88 | 0.599 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 5.76 | 0.621 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 11.52 | 0.633 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 23.04 | 0.641 | 40 | 0.00 |
| NAND2xp5/AB/none/rise-fall | 320 | 46.08 | 0.645 | 40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 0.72 | -0.023 | -40 | 43.26 |
| NAND2xp5/AB/none/fall-rise | 5 | 1.44 | 0.005 | -40 | 42.43 |
| NAND2xp5/AB/none/fall-rise | 5 | 2.88 | 0.149 | -40 | 32.52 |
| NAND2xp5/AB/none/fall-rise | 5 | 5.76 | 0.366 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 11.52 | 0.503 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 23.04 | 0.575 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 5 | 46.08 | 0.612 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 0.72 | -0.023 | -40 | 41.44 |
| NAND2xp5/AB/none/fall-rise | 10 | 1.44 | 0.011 | -40 | 40.33 |
| NAND2xp5/AB/none/fall-rise | 10 | 2.88 | 0.169 | -40 | 29.29 |
| NAND2xp5/AB/none/fall-rise | 10 | 5.76 | 0.380 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 11.52 | 0.510 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 23.04 | 0.579 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 10 | 46.08 | 0.614 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 0.72 | -0.021 | -40 | 37.70 |
| NAND2xp5/AB/none/fall-rise | 20 | 1.44 | 0.028 | -40 | 35.87 |
| NAND2xp5/AB/none/fall-rise | 20 | 2.88 | 0.212 | -40 | 22.48 |
| NAND2xp5/AB/none/fall-rise | 20 | 5.76 | 0.410 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 11.52 | 0.526 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 23.04 | 0.587 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 20 | 46.08 | 0.618 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 0.72 | -0.009 | -40 | 31.84 |
| NAND2xp5/AB/none/fall-rise | 40 | 1.44 | 0.098 | -40 | 26.13 |
| NAND2xp5/AB/none/fall-rise | 40 | 2.88 | 0.310 | -40 | 6.61 |
| NAND2xp5/AB/none/fall-rise | 40 | 5.76 | 0.469 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 11.52 | 0.557 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 23.04 | 0.603 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 40 | 46.08 | 0.626 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 0.72 | 0.080 | -40 | 21.66 |
| NAND2xp5/AB/none/fall-rise | 80 | 1.44 | 0.288 | -40 | 7.90 |
| NAND2xp5/AB/none/fall-rise | 80 | 2.88 | 0.452 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 5.76 | 0.547 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 11.52 | 0.597 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 23.04 | 0.623 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 80 | 46.08 | 0.636 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 0.72 | 0.283 | -40 | 6.89 |
| NAND2xp5/AB/none/fall-rise | 160 | 1.44 | 0.432 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 2.88 | 0.531 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 5.76 | 0.587 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 11.52 | 0.618 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 23.04 | 0.634 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 160 | 46.08 | 0.642 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 0.72 | 0.402 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 1.44 | 0.499 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 2.88 | 0.565 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 5.76 | 0.604 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 11.52 | 0.626 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 23.04 | 0.637 | -40 | 0.00 |
| NAND2xp5/AB/none/fall-rise | 320 | 46.08 | 0.644 | -40 | 0.00 |

### Sweeps

- NAND2xp5: 6076 sweep points, of which refinement added 0, side model `build/library_r_dvs/mis/side_model_NAND2xp5_tt_0p65.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +119.38 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -159.99 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/library_r_dvs/lib/afmatch_R_tt_0p65_late.lib`, `build/library_r_dvs/lib/afmatch_R_tt_0p65_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 241.39 | 243.09 | 235.58 |
| req_in | rise | 5.76 | 276.20 | 277.04 | 253.24 |
| req_in | rise | 46.08 | 550.96 | 551.60 | 390.97 |
| req_in | fall | 0.72 | 236.89 | 255.23 | 236.35 |
| req_in | fall | 5.76 | 271.30 | 299.73 | 271.22 |
| req_in | fall | 46.08 | 544.01 | 571.97 | 544.01 |
| join_b | rise | 0.72 | 23.18 | 23.80 | 11.18 |
| join_b | rise | 5.76 | 60.05 | 60.36 | 32.89 |
| join_b | rise | 46.08 | 335.01 | 335.03 | 170.72 |
| join_b | fall | 0.72 | 21.39 | 23.51 | 21.38 |
| join_b | fall | 5.76 | 58.05 | 59.72 | 58.04 |
| join_b | fall | 46.08 | 330.84 | 332.53 | 330.84 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 75.53 | 75.17 | +0.36 | 3.76 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 123.44 | 123.12 | +0.32 | 6.16 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 73.78 | 73.79 | -0.01 | 3.69 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 122.59 | 122.94 | -0.35 | 6.15 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 333.07 | 330.85 | +2.22 | 16.54 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 493.64 | 489.84 | +3.80 | 24.49 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 329.06 | 329.07 | -0.02 | 16.45 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 487.89 | 489.22 | -1.33 | 24.46 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 75.68 | 75.58 | +0.10 | 3.78 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 132.11 | 131.83 | +0.28 | 6.59 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 40.68 | 41.27 | -0.59 | 2.06 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 66.80 | 66.99 | -0.19 | 3.35 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 342.96 | 340.90 | +2.07 | 17.04 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 529.08 | 525.13 | +3.95 | 26.26 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 168.39 | 172.76 | -4.38 | 8.64 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 277.91 | 279.38 | -1.47 | 13.97 | pass |
| late | req_in | rise | delay | 5 | 8.64 | 68.47 | 68.36 | +0.11 | 3.42 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 35.61 | 36.30 | -0.69 | 2.00 | pass |
| late | req_in | rise | transition | 5 | 8.64 | 134.13 | 134.13 | +0.00 | 6.71 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 66.57 | 66.60 | -0.03 | 3.33 | pass |
| late | req_in | rise | delay | 5 | 34.56 | 244.99 | 244.98 | +0.01 | 12.25 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 124.14 | 124.83 | -0.70 | 6.24 | pass |
| late | req_in | rise | transition | 5 | 34.56 | 517.47 | 517.46 | +0.00 | 25.87 | pass |
| early | req_in | rise | transition | 5 | 34.56 | 259.43 | 259.46 | -0.03 | 12.97 | pass |
| late | req_in | fall | delay | 80 | 8.64 | 94.92 | 93.06 | +1.86 | 4.65 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 67.01 | 67.05 | -0.04 | 3.35 | pass |
| late | req_in | fall | transition | 80 | 8.64 | 127.97 | 127.47 | +0.50 | 6.37 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 123.09 | 123.15 | -0.07 | 6.16 | pass |
| late | req_in | fall | delay | 80 | 34.56 | 269.87 | 268.72 | +1.15 | 13.44 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 242.36 | 242.36 | +0.00 | 12.12 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 479.14 | 479.13 | +0.01 | 23.96 | pass |
| early | req_in | fall | transition | 80 | 34.56 | 479.12 | 479.12 | -0.01 | 23.96 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NAND2xp5/AB/none/rise-rise at 80 ps, 34.56 fF, skew 1.36 ps, 270.96 ps between 242.36 and 271.12 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n20_xp5_a_nand2xp5_r` (20 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | rise | -9.81 | 209.65 | 246.66 | 265.00 | 273.76 | +8.76 | req_in | req_in | 0 | pass |
| fall | fall | +10.16 | 231.24 | 236.44 | 247.61 | 289.25 | +41.64 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](library_r_dvs_mis_tt_0p65.png)
