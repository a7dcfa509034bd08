# Multiple-input switching at the join

Written by `afmatch mis tests/cases/mis/sl19_nor2_b.toml` (afmatch/mis/) at tt 0.55 V 25 C, ff 0.77 V 0 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/mis_sl19_nor2_b/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.55 V 25 C | 7 of 7 | 32 of 32 | -3.12 (9.63), early join_b fall delay at 240 ps, 34.56 fF | 320 of 320 | 179.21 / 195.56 / 203.11 | 161.59 / 171.45 / 210.21 | pass |
| ff 0.77 V 0 C | 8 of 8 | 32 of 32 | -2.69 (6.17), early join_b fall delay at 240 ps, 34.56 fF | 320 of 320 | 106.78 / 118.82 / 124.74 | 99.54 / 105.20 / 134.45 | pass |

## tt 0.55 V 25 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NOR2xp33/AB/none/rise-rise | 30 | 8.64 | -13.75 | 39.29 | 39.28 | -0.01 | 2.65 | 14.20 | pass |
| NOR2xp33/AB/none/rise-rise | 30 | 8.64 | 11.25 | 52.24 | 52.29 | +0.06 | 2.61 | 11.67 | pass |
| NOR2xp33/AB/none/rise-rise | 240 | 34.56 | -33.75 | 173.57 | 175.35 | +1.77 | 10.45 | 31.49 | pass |
| NOR2xp33/AB/none/rise-rise | 240 | 34.56 | 26.25 | 201.63 | 204.65 | +3.02 | 10.23 | 24.51 | pass |
| NOR2xp33/AB/none/fall-fall | 30 | 8.64 | -13.75 | 99.37 | 98.91 | -0.47 | 4.95 | 18.25 | pass |
| NOR2xp33/AB/none/fall-fall | 30 | 8.64 | 11.25 | 115.21 | 115.21 | +0.00 | 5.19 | 15.22 | pass |
| NOR2xp33/AB/none/fall-fall | 240 | 34.56 | -33.75 | 417.19 | 416.76 | -0.43 | 20.84 | 53.46 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NOR2xp33/AB/none/rise-rise | 5 | 0.72 | 13.22 | 7.72 | -41.6% |
| NOR2xp33/AB/none/rise-rise | 5 | 1.44 | 19.62 | 11.01 | -43.9% |
| NOR2xp33/AB/none/rise-rise | 5 | 2.88 | 32.24 | 17.35 | -46.2% |
| NOR2xp33/AB/none/rise-rise | 5 | 5.76 | 57.42 | 29.97 | -47.8% |
| NOR2xp33/AB/none/rise-rise | 5 | 11.52 | 107.72 | 55.16 | -48.8% |
| NOR2xp33/AB/none/rise-rise | 5 | 23.04 | 208.29 | 105.50 | -49.3% |
| NOR2xp33/AB/none/rise-rise | 5 | 46.08 | 409.43 | 206.18 | -49.6% |
| NOR2xp33/AB/none/fall-fall | 5 | 0.72 | 14.03 | 15.37 | +9.6% |
| NOR2xp33/AB/none/fall-fall | 5 | 1.44 | 21.66 | 23.19 | +7.0% |
| NOR2xp33/AB/none/fall-fall | 5 | 2.88 | 36.76 | 38.43 | +4.5% |
| NOR2xp33/AB/none/fall-fall | 5 | 5.76 | 66.90 | 68.66 | +2.6% |
| NOR2xp33/AB/none/fall-fall | 5 | 11.52 | 127.16 | 128.96 | +1.4% |
| NOR2xp33/AB/none/fall-fall | 5 | 23.04 | 247.65 | 249.48 | +0.7% |
| NOR2xp33/AB/none/fall-fall | 5 | 46.08 | 488.61 | 490.47 | +0.4% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NOR2xp33/AB/none/rise-fall | 5 | 0.72 | 0.549 | -40 | 39.71 |
| NOR2xp33/AB/none/rise-fall | 5 | 1.44 | 0.470 | -40 | 34.17 |
| NOR2xp33/AB/none/rise-fall | 5 | 2.88 | 0.307 | -40 | 11.42 |
| NOR2xp33/AB/none/rise-fall | 5 | 5.76 | 0.168 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 11.52 | 0.087 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 23.04 | 0.044 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 46.08 | 0.023 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 0.72 | 0.547 | -40 | 38.33 |
| NOR2xp33/AB/none/rise-fall | 10 | 1.44 | 0.462 | -40 | 32.36 |
| NOR2xp33/AB/none/rise-fall | 10 | 2.88 | 0.297 | -40 | 8.94 |
| NOR2xp33/AB/none/rise-fall | 10 | 5.76 | 0.162 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 11.52 | 0.084 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 23.04 | 0.043 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 46.08 | 0.022 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 0.72 | 0.541 | -40 | 35.33 |
| NOR2xp33/AB/none/rise-fall | 20 | 1.44 | 0.442 | -40 | 28.49 |
| NOR2xp33/AB/none/rise-fall | 20 | 2.88 | 0.277 | -40 | 2.04 |
| NOR2xp33/AB/none/rise-fall | 20 | 5.76 | 0.149 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 11.52 | 0.077 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 23.04 | 0.039 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 46.08 | 0.020 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 0.72 | 0.519 | -40 | 30.59 |
| NOR2xp33/AB/none/rise-fall | 40 | 1.44 | 0.392 | -40 | 20.04 |
| NOR2xp33/AB/none/rise-fall | 40 | 2.88 | 0.232 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 5.76 | 0.124 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 11.52 | 0.064 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 23.04 | 0.033 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 46.08 | 0.017 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 0.72 | 0.459 | -40 | 23.13 |
| NOR2xp33/AB/none/rise-fall | 80 | 1.44 | 0.300 | -40 | 7.02 |
| NOR2xp33/AB/none/rise-fall | 80 | 2.88 | 0.168 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 5.76 | 0.089 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 11.52 | 0.047 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 23.04 | 0.024 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 46.08 | 0.012 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 0.72 | 0.357 | -40 | 12.43 |
| NOR2xp33/AB/none/rise-fall | 160 | 1.44 | 0.221 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 2.88 | 0.128 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 5.76 | 0.071 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 11.52 | 0.038 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 23.04 | 0.020 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 46.08 | 0.010 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 0.72 | 0.266 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 1.44 | 0.173 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 2.88 | 0.108 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 5.76 | 0.065 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 11.52 | 0.037 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 23.04 | 0.020 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 46.08 | 0.011 | -40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 0.72 | 0.575 | 40 | 37.17 |
| NOR2xp33/AB/none/fall-rise | 5 | 1.44 | 0.479 | 40 | 31.64 |
| NOR2xp33/AB/none/fall-rise | 5 | 2.88 | 0.304 | 40 | 8.83 |
| NOR2xp33/AB/none/fall-rise | 5 | 5.76 | 0.164 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 11.52 | 0.085 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 23.04 | 0.043 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 46.08 | 0.022 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 0.72 | 0.566 | 40 | 38.60 |
| NOR2xp33/AB/none/fall-rise | 10 | 1.44 | 0.471 | 40 | 33.01 |
| NOR2xp33/AB/none/fall-rise | 10 | 2.88 | 0.295 | 40 | 9.57 |
| NOR2xp33/AB/none/fall-rise | 10 | 5.76 | 0.159 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 11.52 | 0.082 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 23.04 | 0.042 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 46.08 | 0.021 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 0.72 | 0.554 | 40 | 41.51 |
| NOR2xp33/AB/none/fall-rise | 20 | 1.44 | 0.456 | 40 | 35.70 |
| NOR2xp33/AB/none/fall-rise | 20 | 2.88 | 0.279 | 40 | 5.43 |
| NOR2xp33/AB/none/fall-rise | 20 | 5.76 | 0.149 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 11.52 | 0.077 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 23.04 | 0.039 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 46.08 | 0.020 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 0.72 | 0.535 | 40 | 45.47 |
| NOR2xp33/AB/none/fall-rise | 40 | 1.44 | 0.420 | 40 | 38.68 |
| NOR2xp33/AB/none/fall-rise | 40 | 2.88 | 0.244 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 5.76 | 0.130 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 11.52 | 0.067 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 23.04 | 0.035 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 46.08 | 0.018 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 0.72 | 0.479 | 40 | 48.31 |
| NOR2xp33/AB/none/fall-rise | 80 | 1.44 | 0.311 | 40 | 25.51 |
| NOR2xp33/AB/none/fall-rise | 80 | 2.88 | 0.172 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 5.76 | 0.091 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 11.52 | 0.048 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 23.04 | 0.025 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 46.08 | 0.013 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 0.72 | 0.289 | 40 | 16.20 |
| NOR2xp33/AB/none/fall-rise | 160 | 1.44 | 0.171 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 2.88 | 0.098 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 5.76 | 0.056 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 11.52 | 0.032 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 23.04 | 0.018 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 46.08 | 0.010 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 0.72 | 0.175 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 1.44 | 0.111 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 2.88 | 0.071 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 5.76 | 0.045 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 11.52 | 0.028 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 23.04 | 0.017 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 46.08 | 0.010 | 40 | 0.00 |

### Sweeps

- NOR2xp33: 6079 sweep points, of which refinement added 3, side model `build/mis_sl19_nor2_b/mis/side_model_NOR2xp33_tt_0p55.csv`.
- NOR2xp33/AB/none/fall-fall at 240 ps and 34.56 fF: no skew on one side separates +s from -s by twice the bound.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NOR2xp33 | +97.72 | NOR2xp33/AB/none/fall-fall, 320 ps, 46.08 fF, skew 0 ps | -203.25 | NOR2xp33/AB/none/rise-rise, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/mis_sl19_nor2_b/lib/afmatch_SL_tt_0p55_late.lib`, `build/mis_sl19_nor2_b/lib/afmatch_SL_tt_0p55_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 158.68 | 174.46 | 158.48 |
| req_in | rise | 5.76 | 211.58 | 236.11 | 211.58 |
| req_in | rise | 46.08 | 633.29 | 657.33 | 633.29 |
| req_in | fall | 0.72 | 161.17 | 162.34 | 155.67 |
| req_in | fall | 5.76 | 205.40 | 205.77 | 177.96 |
| req_in | fall | 46.08 | 557.43 | 557.74 | 354.18 |
| join_b | rise | 0.72 | 21.21 | 23.79 | 21.20 |
| join_b | rise | 5.76 | 75.89 | 78.12 | 75.86 |
| join_b | rise | 46.08 | 497.62 | 500.13 | 497.62 |
| join_b | fall | 0.72 | 20.19 | 20.99 | 9.54 |
| join_b | fall | 5.76 | 66.61 | 66.80 | 35.30 |
| join_b | fall | 46.08 | 418.67 | 418.68 | 211.58 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 88.72 | 88.66 | +0.06 | 4.43 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 163.36 | 163.05 | +0.32 | 8.15 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 46.35 | 46.97 | -0.61 | 2.35 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 82.09 | 82.27 | -0.18 | 4.11 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 383.15 | 381.17 | +1.97 | 19.06 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 655.39 | 651.40 | +3.99 | 32.57 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 189.45 | 192.57 | -3.12 | 9.63 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 335.70 | 336.83 | -1.13 | 16.84 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 105.35 | 104.95 | +0.40 | 5.25 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 210.35 | 210.11 | +0.24 | 10.51 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 103.16 | 103.18 | -0.02 | 5.16 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 209.55 | 210.01 | -0.46 | 10.50 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 442.55 | 440.80 | +1.76 | 22.04 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 835.58 | 831.34 | +4.25 | 41.57 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 434.79 | 434.79 | -0.00 | 21.74 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 828.80 | 829.76 | -0.96 | 41.49 | pass |
| late | req_in | rise | delay | 80 | 8.64 | 121.03 | 119.46 | +1.57 | 5.97 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 97.03 | 97.03 | +0.00 | 4.85 | pass |
| late | req_in | rise | transition | 80 | 8.64 | 213.84 | 213.27 | +0.57 | 10.66 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 210.09 | 210.11 | -0.02 | 10.51 | pass |
| late | req_in | rise | delay | 80 | 34.56 | 391.89 | 390.88 | +1.01 | 19.54 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 368.13 | 368.13 | +0.00 | 18.41 | pass |
| late | req_in | rise | transition | 80 | 34.56 | 823.76 | 823.75 | +0.00 | 41.19 | pass |
| early | req_in | rise | transition | 80 | 34.56 | 823.75 | 823.75 | -0.01 | 41.19 | pass |
| late | req_in | fall | delay | 5 | 8.64 | 82.61 | 82.57 | +0.05 | 4.13 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 42.57 | 43.25 | -0.68 | 2.16 | pass |
| late | req_in | fall | transition | 5 | 8.64 | 165.27 | 165.27 | +0.00 | 8.26 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 82.01 | 82.03 | -0.02 | 4.10 | pass |
| late | req_in | fall | delay | 5 | 34.56 | 308.88 | 308.86 | +0.02 | 15.44 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 155.85 | 156.53 | -0.68 | 7.83 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 643.68 | 643.68 | +0.01 | 32.18 | pass |
| early | req_in | fall | transition | 5 | 34.56 | 322.12 | 322.14 | -0.02 | 16.11 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NOR2xp33/AB/none/fall-fall at 80 ps, 34.56 fF, skew 1.32 ps, 392.81 ps between 368.13 and 393.11 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n19_xp5_b_nor2xp33_sl` (19 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | fall | -9.72 | 133.31 | 179.21 | 195.56 | 203.11 | +7.55 | req_in | req_in | 0 | pass |
| fall | rise | +10.17 | 154.94 | 161.59 | 171.45 | 210.21 | +38.76 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](mis_sl19_nor2_b_mis_tt_0p55.png)

## ff 0.77 V 0 C

### Playback

| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) | +s against -s (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| NOR2xp33/AB/none/rise-rise | 30 | 8.64 | -13.75 | 23.42 | 23.43 | +0.02 | 2.00 | 13.70 | pass |
| NOR2xp33/AB/none/rise-rise | 30 | 8.64 | 11.25 | 35.92 | 36.22 | +0.30 | 2.00 | 11.25 | pass |
| NOR2xp33/AB/none/rise-rise | 240 | 34.56 | -18.75 | 112.70 | 114.56 | +1.86 | 6.67 | 15.92 | pass |
| NOR2xp33/AB/none/rise-rise | 240 | 34.56 | 16.25 | 127.56 | 129.63 | +2.07 | 6.48 | 13.79 | pass |
| NOR2xp33/AB/none/fall-fall | 30 | 8.64 | -13.75 | 54.01 | 53.64 | -0.36 | 2.68 | 18.12 | pass |
| NOR2xp33/AB/none/fall-fall | 30 | 8.64 | 11.25 | 69.68 | 69.66 | -0.02 | 2.92 | 15.10 | pass |
| NOR2xp33/AB/none/fall-fall | 240 | 34.56 | -18.75 | 247.74 | 248.18 | +0.44 | 12.41 | 28.18 | pass |
| NOR2xp33/AB/none/fall-fall | 240 | 34.56 | 26.25 | 282.50 | 283.03 | +0.52 | 12.84 | 39.34 | pass |

### Single-input switching against both inputs at zero skew

| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |
|---|---|---|---|---|---|
| NOR2xp33/AB/none/rise-rise | 5 | 0.72 | 8.41 | 5.00 | -40.6% |
| NOR2xp33/AB/none/rise-rise | 5 | 1.44 | 12.60 | 7.14 | -43.3% |
| NOR2xp33/AB/none/rise-rise | 5 | 2.88 | 20.89 | 11.33 | -45.8% |
| NOR2xp33/AB/none/rise-rise | 5 | 5.76 | 37.40 | 19.62 | -47.5% |
| NOR2xp33/AB/none/rise-rise | 5 | 11.52 | 70.40 | 36.15 | -48.6% |
| NOR2xp33/AB/none/rise-rise | 5 | 23.04 | 136.38 | 69.21 | -49.3% |
| NOR2xp33/AB/none/rise-rise | 5 | 46.08 | 268.34 | 135.31 | -49.6% |
| NOR2xp33/AB/none/fall-fall | 5 | 0.72 | 7.60 | 8.72 | +14.8% |
| NOR2xp33/AB/none/fall-fall | 5 | 1.44 | 11.72 | 12.98 | +10.8% |
| NOR2xp33/AB/none/fall-fall | 5 | 2.88 | 19.86 | 21.25 | +7.0% |
| NOR2xp33/AB/none/fall-fall | 5 | 5.76 | 36.05 | 37.52 | +4.1% |
| NOR2xp33/AB/none/fall-fall | 5 | 11.52 | 68.40 | 69.93 | +2.2% |
| NOR2xp33/AB/none/fall-fall | 5 | 23.04 | 133.08 | 134.64 | +1.2% |
| NOR2xp33/AB/none/fall-fall | 5 | 46.08 | 262.44 | 264.02 | +0.6% |

### Glitches

| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | widest at 50% (ps) |
|---|---|---|---|---|---|
| NOR2xp33/AB/none/rise-fall | 5 | 0.72 | 0.785 | -40 | 40.83 |
| NOR2xp33/AB/none/rise-fall | 5 | 1.44 | 0.762 | -40 | 40.53 |
| NOR2xp33/AB/none/rise-fall | 5 | 2.88 | 0.650 | -40 | 35.52 |
| NOR2xp33/AB/none/rise-fall | 5 | 5.76 | 0.425 | -40 | 10.24 |
| NOR2xp33/AB/none/rise-fall | 5 | 11.52 | 0.232 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 23.04 | 0.120 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 46.08 | 0.061 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 0.72 | 0.785 | -40 | 39.72 |
| NOR2xp33/AB/none/rise-fall | 10 | 1.44 | 0.760 | -40 | 39.35 |
| NOR2xp33/AB/none/rise-fall | 10 | 2.88 | 0.641 | -40 | 33.98 |
| NOR2xp33/AB/none/rise-fall | 10 | 5.76 | 0.415 | -40 | 8.11 |
| NOR2xp33/AB/none/rise-fall | 10 | 11.52 | 0.226 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 23.04 | 0.117 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 46.08 | 0.059 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 0.72 | 0.784 | -40 | 38.08 |
| NOR2xp33/AB/none/rise-fall | 20 | 1.44 | 0.753 | -40 | 36.91 |
| NOR2xp33/AB/none/rise-fall | 20 | 2.88 | 0.621 | -40 | 30.66 |
| NOR2xp33/AB/none/rise-fall | 20 | 5.76 | 0.393 | -40 | 3.37 |
| NOR2xp33/AB/none/rise-fall | 20 | 11.52 | 0.212 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 23.04 | 0.110 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 46.08 | 0.056 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 0.72 | 0.780 | -40 | 35.63 |
| NOR2xp33/AB/none/rise-fall | 40 | 1.44 | 0.733 | -40 | 33.21 |
| NOR2xp33/AB/none/rise-fall | 40 | 2.88 | 0.570 | -40 | 23.70 |
| NOR2xp33/AB/none/rise-fall | 40 | 5.76 | 0.344 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 11.52 | 0.184 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 23.04 | 0.095 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 46.08 | 0.049 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 0.72 | 0.766 | -40 | 31.81 |
| NOR2xp33/AB/none/rise-fall | 80 | 1.44 | 0.681 | -40 | 27.03 |
| NOR2xp33/AB/none/rise-fall | 80 | 2.88 | 0.470 | -40 | 12.15 |
| NOR2xp33/AB/none/rise-fall | 80 | 5.76 | 0.267 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 11.52 | 0.143 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 23.04 | 0.075 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 46.08 | 0.039 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 0.72 | 0.708 | -40 | 25.89 |
| NOR2xp33/AB/none/rise-fall | 160 | 1.44 | 0.554 | -40 | 16.94 |
| NOR2xp33/AB/none/rise-fall | 160 | 2.88 | 0.351 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 5.76 | 0.206 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 11.52 | 0.117 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 23.04 | 0.064 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 46.08 | 0.034 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 0.72 | 0.572 | -40 | 17.19 |
| NOR2xp33/AB/none/rise-fall | 320 | 1.44 | 0.408 | -40 | 4.05 |
| NOR2xp33/AB/none/rise-fall | 320 | 2.88 | 0.272 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 5.76 | 0.176 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 11.52 | 0.110 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 23.04 | 0.065 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 46.08 | 0.036 | -40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 0.72 | 0.818 | 40 | 40.23 |
| NOR2xp33/AB/none/fall-rise | 5 | 1.44 | 0.783 | 40 | 39.97 |
| NOR2xp33/AB/none/fall-rise | 5 | 2.88 | 0.660 | 40 | 35.06 |
| NOR2xp33/AB/none/fall-rise | 5 | 5.76 | 0.424 | 40 | 9.80 |
| NOR2xp33/AB/none/fall-rise | 5 | 11.52 | 0.229 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 23.04 | 0.118 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 46.08 | 0.060 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 0.72 | 0.806 | 40 | 41.22 |
| NOR2xp33/AB/none/fall-rise | 10 | 1.44 | 0.775 | 40 | 40.97 |
| NOR2xp33/AB/none/fall-rise | 10 | 2.88 | 0.651 | 40 | 36.05 |
| NOR2xp33/AB/none/fall-rise | 10 | 5.76 | 0.414 | 40 | 10.07 |
| NOR2xp33/AB/none/fall-rise | 10 | 11.52 | 0.223 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 23.04 | 0.115 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 46.08 | 0.059 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 0.72 | 0.795 | 40 | 42.75 |
| NOR2xp33/AB/none/fall-rise | 20 | 1.44 | 0.763 | 40 | 43.03 |
| NOR2xp33/AB/none/fall-rise | 20 | 2.88 | 0.634 | 40 | 38.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 5.76 | 0.395 | 40 | 7.67 |
| NOR2xp33/AB/none/fall-rise | 20 | 11.52 | 0.211 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 23.04 | 0.109 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 46.08 | 0.056 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 0.72 | 0.782 | 40 | 44.86 |
| NOR2xp33/AB/none/fall-rise | 40 | 1.44 | 0.740 | 40 | 45.88 |
| NOR2xp33/AB/none/fall-rise | 40 | 2.88 | 0.595 | 40 | 40.39 |
| NOR2xp33/AB/none/fall-rise | 40 | 5.76 | 0.354 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 11.52 | 0.187 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 23.04 | 0.097 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 46.08 | 0.050 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 0.72 | 0.751 | 40 | 47.57 |
| NOR2xp33/AB/none/fall-rise | 80 | 1.44 | 0.682 | 40 | 48.91 |
| NOR2xp33/AB/none/fall-rise | 80 | 2.88 | 0.479 | 40 | 34.13 |
| NOR2xp33/AB/none/fall-rise | 80 | 5.76 | 0.265 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 11.52 | 0.140 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 23.04 | 0.075 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 46.08 | 0.040 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 0.72 | 0.647 | 40 | 46.29 |
| NOR2xp33/AB/none/fall-rise | 160 | 1.44 | 0.472 | 40 | 33.37 |
| NOR2xp33/AB/none/fall-rise | 160 | 2.88 | 0.278 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 5.76 | 0.159 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 11.52 | 0.093 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 23.04 | 0.055 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 46.08 | 0.031 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 0.72 | 0.430 | 40 | 25.24 |
| NOR2xp33/AB/none/fall-rise | 320 | 1.44 | 0.287 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 2.88 | 0.185 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 5.76 | 0.121 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 11.52 | 0.080 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 23.04 | 0.052 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 46.08 | 0.032 | 40 | 0.00 |

### Sweeps

- NOR2xp33: 6080 sweep points, of which refinement added 4, side model `build/mis_sl19_nor2_b/mis/side_model_NOR2xp33_ff_0p77.csv`.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NOR2xp33 | +85.17 | NOR2xp33/AB/none/fall-fall, 320 ps, 46.08 fF, skew 0 ps | -133.03 | NOR2xp33/AB/none/rise-rise, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/mis_sl19_nor2_b/lib/afmatch_SL_ff_0p77_late.lib`, `build/mis_sl19_nor2_b/lib/afmatch_SL_ff_0p77_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

| arc | output | load (fF) | plain | late | early |
|---|---|---|---|---|---|
| req_in | rise | 0.72 | 95.75 | 106.91 | 95.66 |
| req_in | rise | 5.76 | 124.22 | 145.40 | 124.22 |
| req_in | rise | 46.08 | 350.63 | 371.63 | 350.63 |
| req_in | fall | 0.72 | 99.08 | 99.89 | 95.48 |
| req_in | fall | 5.76 | 128.08 | 129.02 | 110.30 |
| req_in | fall | 46.08 | 359.02 | 359.20 | 226.00 |
| join_b | rise | 0.72 | 12.71 | 14.66 | 12.70 |
| join_b | rise | 5.76 | 44.27 | 46.74 | 44.24 |
| join_b | rise | 46.08 | 270.39 | 272.71 | 270.34 |
| join_b | fall | 0.72 | 12.47 | 12.93 | 5.14 |
| join_b | fall | 5.76 | 44.45 | 45.07 | 22.68 |
| join_b | fall | 46.08 | 275.19 | 275.19 | 138.93 |

### Views against a direct transistor sweep

The back segment run at skews across the window that the sweep did not use (1.25 ps off its steps), and each input alone: the request through the sweep's single-input deck, the join pin as the plain view's join arc is characterised. Join arc at 30 ps and 8.64 fF, 240 ps and 34.56 fF; request arc at 34.56 fF, 8.64 fF with the join edge at 5 ps and 80 ps, the ends of the slews up to the limit, the join slew column giving the one where the direct extreme lay. The bound is 5% or 2 ps of the direct value.

| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| late | join_b | fall | delay | 30 | 8.64 | 58.92 | 58.70 | +0.22 | 2.94 | pass |
| late | join_b | fall | transition | 30 | 8.64 | 111.38 | 110.95 | +0.43 | 5.55 | pass |
| early | join_b | fall | delay | 30 | 8.64 | 30.30 | 31.04 | -0.74 | 2.00 | pass |
| early | join_b | fall | transition | 30 | 8.64 | 56.18 | 56.30 | -0.12 | 2.81 | pass |
| late | join_b | fall | delay | 240 | 34.56 | 255.67 | 253.80 | +1.87 | 12.69 | pass |
| late | join_b | fall | transition | 240 | 34.56 | 457.63 | 454.70 | +2.93 | 22.73 | pass |
| early | join_b | fall | delay | 240 | 34.56 | 120.66 | 123.36 | -2.69 | 6.17 | pass |
| early | join_b | fall | transition | 240 | 34.56 | 230.40 | 231.79 | -1.39 | 11.59 | pass |
| late | join_b | rise | delay | 30 | 8.64 | 59.95 | 59.38 | +0.57 | 2.97 | pass |
| late | join_b | rise | transition | 30 | 8.64 | 120.81 | 120.33 | +0.47 | 6.02 | pass |
| early | join_b | rise | delay | 30 | 8.64 | 57.96 | 57.97 | -0.01 | 2.90 | pass |
| early | join_b | rise | transition | 30 | 8.64 | 119.74 | 120.07 | -0.32 | 6.00 | pass |
| late | join_b | rise | delay | 240 | 34.56 | 263.35 | 261.13 | +2.22 | 13.06 | pass |
| late | join_b | rise | transition | 240 | 34.56 | 493.29 | 490.50 | +2.78 | 24.53 | pass |
| early | join_b | rise | delay | 240 | 34.56 | 253.34 | 254.09 | -0.75 | 12.70 | pass |
| early | join_b | rise | transition | 240 | 34.56 | 485.23 | 486.17 | -0.94 | 24.31 | pass |
| late | req_in | rise | delay | 80 | 8.64 | 73.60 | 72.03 | +1.57 | 3.60 | pass |
| early | req_in | rise | delay | 5 | 8.64 | 52.22 | 52.22 | +0.00 | 2.61 | pass |
| late | req_in | rise | transition | 80 | 8.64 | 127.42 | 126.74 | +0.68 | 6.34 | pass |
| early | req_in | rise | transition | 5 | 8.64 | 119.47 | 119.49 | -0.02 | 5.97 | pass |
| late | req_in | rise | delay | 80 | 34.56 | 218.74 | 217.70 | +1.04 | 10.88 | pass |
| early | req_in | rise | delay | 5 | 34.56 | 197.76 | 197.76 | +0.00 | 9.89 | pass |
| late | req_in | rise | transition | 80 | 34.56 | 468.43 | 467.76 | +0.68 | 23.39 | pass |
| early | req_in | rise | transition | 80 | 34.56 | 467.53 | 467.53 | -0.00 | 23.38 | pass |
| late | req_in | fall | delay | 5 | 8.64 | 54.37 | 53.90 | +0.47 | 2.70 | pass |
| early | req_in | fall | delay | 5 | 8.64 | 27.89 | 28.60 | -0.71 | 2.00 | pass |
| late | req_in | fall | transition | 5 | 8.64 | 111.96 | 111.96 | +0.00 | 5.60 | pass |
| early | req_in | fall | transition | 5 | 8.64 | 55.49 | 55.54 | -0.04 | 2.78 | pass |
| late | req_in | fall | delay | 5 | 34.56 | 202.38 | 202.36 | +0.02 | 10.12 | pass |
| early | req_in | fall | delay | 5 | 34.56 | 102.26 | 102.97 | -0.71 | 5.15 | pass |
| late | req_in | fall | transition | 5 | 34.56 | 435.23 | 435.23 | +0.00 | 21.76 | pass |
| early | req_in | fall | transition | 5 | 34.56 | 218.14 | 218.15 | -0.01 | 10.91 | pass |

Of 320 direct output times, 320 lie between the STA early and late arrivals built from the views. The closest to an arrival: NOR2xp33/AB/none/fall-fall at 80 ps, 34.56 fF, skew 1.30 ps, 219.51 ps between 197.76 and 220.01 ps.

### The views in OpenSTA against the whole macro

OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` (`sta/time_views.tcl`) and timed `afm_n19_xp5_b_nor2xp33_sl` (19 stages) with req_in at time zero (20 ps) and the join pin (80 ps) at the arrival that the whole macro in ngspice gave it, switching as the join gate's request input does, into 2.88 fF. The join pin reaches the join gate 10 ps from the request on the side where the request decides.

| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rise | fall | -9.42 | 78.19 | 106.78 | 118.82 | 124.74 | +5.92 | req_in | req_in | 0 | pass |
| fall | rise | +10.43 | 99.47 | 99.54 | 105.20 | 134.45 | +29.25 | req_in | join_b | 0 | pass |

![Output time from the request input against skew](mis_sl19_nor2_b_mis_ff_0p77.png)
