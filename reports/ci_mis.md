# Multiple-input switching at the join

Written by `afmatch mis requests/ci.toml` (afmatch/mis/) at tt 0.70 V 25 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/ci/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 55 of 55 | 32 of 32 | -4.28 (7.74), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 217.26 / 234.08 / 242.25 | 208.71 / 218.52 / 257.73 | pass |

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
| NOR2xp33/AB/none/rise-rise | 40 | 5.76 | -13.75 | 34.65 | 34.65 | -0.00 | 2.42 | 14.37 | pass |
| NOR2xp33/AB/none/rise-rise | 40 | 5.76 | 11.25 | 47.73 | 47.73 | -0.00 | 2.39 | 11.80 | pass |
| NOR2xp33/AB/none/rise-rise | 320 | 46.08 | -33.75 | 284.68 | 284.68 | +0.00 | 15.92 | 33.82 | pass |
| NOR2xp33/AB/none/fall-fall | 40 | 5.76 | -13.75 | 80.58 | 80.55 | -0.02 | 4.03 | 21.43 | pass |
| NOR2xp33/AB/none/fall-fall | 40 | 5.76 | 11.25 | 99.59 | 99.59 | +0.00 | 4.41 | 17.86 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 40 | 5.76 | -13.75 | 47.26 | 47.24 | -0.02 | 2.36 | 21.57 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 40 | 5.76 | 11.25 | 66.39 | 66.39 | -0.00 | 2.75 | 18.02 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 320 | 46.08 | -33.75 | 370.72 | 370.69 | -0.03 | 18.53 | 60.84 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 320 | 46.08 | 26.25 | 424.25 | 424.24 | -0.02 | 19.90 | 47.49 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 40 | 5.76 | -13.75 | 26.79 | 26.79 | +0.00 | 2.03 | 12.06 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 40 | 5.76 | 11.25 | 38.00 | 38.00 | +0.00 | 2.00 | 9.91 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 320 | 46.08 | -33.75 | 211.15 | 211.17 | +0.01 | 12.25 | 24.60 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 40 | 5.76 | -13.75 | 20.48 | 20.49 | +0.00 | 2.00 | 13.69 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 40 | 5.76 | 11.25 | 32.99 | 32.99 | +0.00 | 2.00 | 11.25 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 320 | 46.08 | -33.75 | 167.94 | 167.94 | +0.00 | 10.08 | 31.60 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 320 | 46.08 | 26.25 | 196.09 | 196.09 | +0.00 | 9.80 | 24.59 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 40 | 5.76 | -13.75 | 60.22 | 60.19 | -0.03 | 3.01 | 21.36 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 40 | 5.76 | 11.25 | 79.14 | 79.14 | -0.00 | 3.39 | 17.79 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 320 | 46.08 | -33.75 | 461.87 | 461.83 | -0.04 | 23.09 | 59.86 | pass |
| OAI21xp5/A1B/A2=0/rise-rise | 40 | 5.76 | -13.75 | 45.58 | 45.57 | -0.02 | 2.28 | 20.17 | pass |
| OAI21xp5/A1B/A2=0/rise-rise | 40 | 5.76 | 11.25 | 63.35 | 63.36 | +0.00 | 2.60 | 17.17 | pass |
| OAI21xp5/A1B/A2=0/rise-rise | 320 | 46.08 | -33.75 | 343.20 | 343.13 | -0.06 | 17.16 | 60.38 | pass |
| OAI21xp5/A1B/A2=0/rise-rise | 320 | 46.08 | 26.25 | 396.14 | 396.12 | -0.03 | 18.49 | 47.25 | pass |
| OAI21xp5/A1B/A2=0/fall-fall | 40 | 5.76 | -13.75 | 20.65 | 20.64 | -0.01 | 2.00 | 17.25 | pass |
| OAI21xp5/A1B/A2=0/fall-fall | 40 | 5.76 | 11.25 | 36.42 | 36.43 | +0.01 | 2.00 | 14.10 | pass |
| OAI21xp5/A1B/A2=0/fall-fall | 320 | 46.08 | -18.75 | 195.74 | 195.74 | +0.00 | 10.72 | 22.83 | pass |
| OAI21xp5/A1B/A2=0/fall-fall | 320 | 46.08 | 26.25 | 223.07 | 223.07 | +0.00 | 11.15 | 31.96 | pass |
| OAI21xp5/A1A2/B=1/rise-rise | 40 | 5.76 | -13.75 | 31.30 | 31.32 | +0.01 | 2.25 | 10.90 | pass |
| OAI21xp5/A1A2/B=1/rise-rise | 40 | 5.76 | 11.25 | 41.65 | 41.65 | +0.00 | 2.08 | 8.85 | pass |
| OAI21xp5/A1A2/B=1/fall-fall | 40 | 5.76 | -13.75 | 59.31 | 59.29 | -0.02 | 2.96 | 21.23 | pass |
| OAI21xp5/A1A2/B=1/fall-fall | 40 | 5.76 | 11.25 | 78.19 | 78.19 | -0.00 | 3.34 | 17.71 | pass |
| OAI21xp5/A1A2/B=1/fall-fall | 320 | 46.08 | -33.75 | 461.16 | 461.12 | -0.04 | 23.06 | 59.85 | pass |
| MAJIxp5/AB/C=0/rise-rise | 40 | 5.76 | -13.75 | 46.80 | 46.79 | -0.01 | 2.34 | 20.49 | pass |
| MAJIxp5/AB/C=0/rise-rise | 40 | 5.76 | 11.25 | 64.90 | 64.91 | +0.00 | 2.67 | 17.48 | pass |
| MAJIxp5/AB/C=0/rise-rise | 320 | 46.08 | -33.75 | 347.19 | 347.13 | -0.06 | 17.36 | 60.63 | pass |
| MAJIxp5/AB/C=0/rise-rise | 320 | 46.08 | 26.25 | 400.37 | 400.36 | -0.01 | 18.70 | 47.50 | pass |
| MAJIxp5/AB/C=0/fall-fall | 40 | 5.76 | -13.75 | 26.97 | 26.96 | -0.00 | 2.04 | 14.11 | pass |
| MAJIxp5/AB/C=0/fall-fall | 40 | 5.76 | 11.25 | 39.73 | 39.73 | +0.00 | 2.00 | 11.60 | pass |
| MAJIxp5/AB/C=0/fall-fall | 320 | 46.08 | -33.75 | 206.01 | 206.00 | -0.00 | 11.99 | 34.96 | pass |
| MAJIxp5/AB/C=0/fall-fall | 320 | 46.08 | 26.25 | 237.00 | 237.00 | -0.00 | 11.85 | 27.22 | pass |
| MAJIxp5/AB/C=1/rise-rise | 40 | 5.76 | -13.75 | 21.74 | 21.75 | +0.01 | 2.00 | 13.10 | pass |
| MAJIxp5/AB/C=1/rise-rise | 40 | 5.76 | 11.25 | 33.64 | 33.64 | +0.00 | 2.00 | 10.75 | pass |
| MAJIxp5/AB/C=1/rise-rise | 320 | 46.08 | -33.75 | 165.73 | 165.73 | -0.00 | 9.97 | 32.35 | pass |
| MAJIxp5/AB/C=1/rise-rise | 320 | 46.08 | 26.25 | 194.43 | 194.43 | -0.00 | 9.72 | 25.21 | pass |
| MAJIxp5/AB/C=1/fall-fall | 40 | 5.76 | -13.75 | 59.80 | 59.78 | -0.02 | 2.99 | 21.33 | pass |
| MAJIxp5/AB/C=1/fall-fall | 40 | 5.76 | 11.25 | 78.76 | 78.76 | -0.00 | 3.37 | 18.10 | pass |
| MAJIxp5/AB/C=1/fall-fall | 320 | 46.08 | -33.75 | 444.91 | 444.85 | -0.06 | 22.24 | 60.02 | pass |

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
| NOR2xp33/AB/none/rise-rise | 5 | 0.72 | 15.76 | 9.21 | -41.6% |
| NOR2xp33/AB/none/rise-rise | 5 | 5.76 | 67.53 | 35.17 | -47.9% |
| NOR2xp33/AB/none/rise-rise | 5 | 46.08 | 479.40 | 241.26 | -49.7% |
| NOR2xp33/AB/none/fall-fall | 5 | 0.72 | 16.39 | 17.80 | +8.6% |
| NOR2xp33/AB/none/fall-fall | 5 | 5.76 | 76.62 | 78.38 | +2.3% |
| NOR2xp33/AB/none/fall-fall | 5 | 46.08 | 557.71 | 559.53 | +0.3% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 0.72 | 13.51 | 14.32 | +6.0% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 5.76 | 44.07 | 45.00 | +2.1% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 46.08 | 286.37 | 287.34 | +0.3% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 0.72 | 13.61 | 9.11 | -33.1% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 5.76 | 45.03 | 29.40 | -34.7% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 46.08 | 294.57 | 190.02 | -35.5% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 0.72 | 12.91 | 7.56 | -41.5% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 5.76 | 43.72 | 22.95 | -47.5% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 46.08 | 286.06 | 144.22 | -49.6% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 0.72 | 17.03 | 17.61 | +3.4% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 5.76 | 57.34 | 58.18 | +1.5% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 46.08 | 378.23 | 379.14 | +0.2% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 0.72 | 12.87 | 14.46 | +12.3% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 5.76 | 43.56 | 45.47 | +4.4% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 46.08 | 285.91 | 287.92 | +0.7% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 0.72 | 14.62 | 6.75 | -53.8% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 5.76 | 55.18 | 20.59 | -62.7% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 46.08 | 376.12 | 129.07 | -65.7% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 0.72 | 12.87 | 10.14 | -21.2% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 5.76 | 43.56 | 33.81 | -22.4% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 46.08 | 285.91 | 220.61 | -22.8% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 0.72 | 14.62 | 16.45 | +12.5% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 5.76 | 55.18 | 57.78 | +4.7% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 46.08 | 376.12 | 378.87 | +0.7% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 0.72 | 12.65 | 15.17 | +19.9% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 5.76 | 44.28 | 47.24 | +6.7% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 46.08 | 290.31 | 293.28 | +1.0% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 0.72 | 16.41 | 9.69 | -40.9% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 5.76 | 57.62 | 27.47 | -52.3% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 46.08 | 382.30 | 165.61 | -56.7% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 0.72 | 13.82 | 8.51 | -38.4% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 5.76 | 45.12 | 22.24 | -50.7% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 46.08 | 290.98 | 128.64 | -55.8% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 0.72 | 14.96 | 18.02 | +20.5% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 5.76 | 56.73 | 60.48 | +6.6% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 46.08 | 381.54 | 385.44 | +1.0% |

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
| NOR2xp33/AB/none/rise-fall | 5 | 0.72 | 0.695 | -40 | 39.94 |
| NOR2xp33/AB/none/rise-fall | 5 | 5.76 | 0.180 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 46.08 | 0.024 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 0.72 | 0.618 | -40 | 26.50 |
| NOR2xp33/AB/none/rise-fall | 40 | 5.76 | 0.119 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 46.08 | 0.016 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 0.72 | 0.241 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 5.76 | 0.044 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 46.08 | 0.006 | -40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 0.72 | 0.730 | 40 | 36.49 |
| NOR2xp33/AB/none/fall-rise | 5 | 5.76 | 0.178 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 46.08 | 0.024 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 0.72 | 0.675 | 40 | 47.56 |
| NOR2xp33/AB/none/fall-rise | 40 | 5.76 | 0.135 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 46.08 | 0.018 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 0.72 | 0.155 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 5.76 | 0.031 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 46.08 | 0.005 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 0.72 | -0.052 | 40 | 37.63 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 5.76 | 0.387 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 46.08 | 0.655 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 0.72 | -0.010 | 40 | 46.51 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 5.76 | 0.463 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 46.08 | 0.666 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 0.72 | 0.545 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 5.76 | 0.656 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 46.08 | 0.692 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 0.72 | -0.012 | -40 | 41.28 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 5.76 | 0.376 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 46.08 | 0.654 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 0.72 | 0.006 | -40 | 30.11 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 5.76 | 0.485 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 46.08 | 0.670 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 0.72 | 0.463 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 5.76 | 0.637 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 46.08 | 0.690 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 0.72 | 0.699 | -40 | 37.25 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 5.76 | 0.245 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 46.08 | 0.035 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 0.72 | 0.630 | -40 | 24.44 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 5.76 | 0.162 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 46.08 | 0.023 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 0.72 | 0.195 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 5.76 | 0.055 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 46.08 | 0.009 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 0.72 | 0.739 | 40 | 32.98 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 5.76 | 0.238 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 46.08 | 0.034 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 0.72 | 0.686 | 40 | 39.72 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 5.76 | 0.179 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 46.08 | 0.026 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 0.72 | 0.116 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 5.76 | 0.035 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 46.08 | 0.007 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 0.72 | -0.029 | 40 | 35.16 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 5.76 | 0.377 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 46.08 | 0.655 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 0.72 | -0.002 | 40 | 45.46 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 5.76 | 0.437 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 46.08 | 0.664 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 0.72 | 0.451 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 5.76 | 0.643 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 46.08 | 0.690 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 0.72 | -0.038 | -40 | 42.26 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 5.76 | 0.385 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 46.08 | 0.656 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 0.72 | -0.028 | -40 | 34.43 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 5.76 | 0.467 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 46.08 | 0.668 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 0.72 | 0.393 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 5.76 | 0.631 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 46.08 | 0.690 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 0.72 | 0.715 | -40 | 39.57 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 5.76 | 0.253 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 46.08 | 0.035 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 0.72 | 0.670 | -40 | 28.39 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 5.76 | 0.167 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 46.08 | 0.023 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 0.72 | 0.265 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 5.76 | 0.059 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 46.08 | 0.009 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 0.72 | 0.759 | 40 | 35.56 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 5.76 | 0.250 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 46.08 | 0.035 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 0.72 | 0.703 | 40 | 44.76 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 5.76 | 0.188 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 46.08 | 0.026 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 0.72 | 0.148 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 5.76 | 0.034 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 46.08 | 0.007 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 0.72 | -0.086 | 40 | 44.25 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 5.76 | 0.367 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 46.08 | 0.653 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 0.72 | -0.017 | 40 | 54.60 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 5.76 | 0.427 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 46.08 | 0.663 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 0.72 | 0.372 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 5.76 | 0.637 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 46.08 | 0.689 | 40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 0.72 | -0.042 | -40 | 42.50 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 5.76 | 0.401 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 46.08 | 0.659 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 0.72 | -0.017 | -40 | 34.10 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 5.76 | 0.486 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 46.08 | 0.671 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 0.72 | 0.375 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 5.76 | 0.638 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 46.08 | 0.691 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 0.72 | 0.711 | -40 | 35.73 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 5.76 | 0.218 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 46.08 | 0.030 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 0.72 | 0.631 | -40 | 24.96 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 5.76 | 0.145 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 46.08 | 0.020 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 0.72 | 0.247 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 5.76 | 0.049 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 46.08 | 0.007 | -40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 0.72 | 0.769 | 40 | 37.93 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 5.76 | 0.260 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 46.08 | 0.037 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 0.72 | 0.696 | 40 | 47.69 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 5.76 | 0.212 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 46.08 | 0.029 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 0.72 | 0.250 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 5.76 | 0.048 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 46.08 | 0.009 | 40 | 0.00 |

### Sweeps

- NAND2xp5: 6081 sweep points, of which refinement added 5, side model `build/ci/mis/side_model_NAND2xp5_tt_0p70.csv`.
- NOR2xp33: 1116 sweep points, of which refinement added 0, side model `build/ci/mis/side_model_NOR2xp33_tt_0p70.csv`.
- NOR2xp33/AB/none/rise-rise at 320 ps and 46.08 fF: no skew on one side separates +s from -s by twice the bound.
- NOR2xp33/AB/none/fall-fall at 320 ps and 46.08 fF: no skew on one side separates +s from -s by twice the bound.
- AOI22xp5: 2232 sweep points, of which refinement added 0, side model `build/ci/mis/side_model_AOI22xp5_tt_0p70.csv`.
- AOI22xp5/A1A2/B1=0,B2=0/fall-fall at 320 ps and 46.08 fF: no skew on one side separates +s from -s by twice the bound.
- AOI22xp5/A1B1/A2=1,B2=1/fall-fall at 320 ps and 46.08 fF: no skew on one side separates +s from -s by twice the bound.
- OAI21xp5: 2232 sweep points, of which refinement added 0, side model `build/ci/mis/side_model_OAI21xp5_tt_0p70.csv`.
- OAI21xp5/A1A2/B=1/rise-rise at 320 ps and 46.08 fF: no skew on one side separates +s from -s by twice the bound.
- OAI21xp5/A1A2/B=1/fall-fall at 320 ps and 46.08 fF: no skew on one side separates +s from -s by twice the bound.
- MAJIxp5: 2233 sweep points, of which refinement added 1, side model `build/ci/mis/side_model_MAJIxp5_tt_0p70.csv`.
- MAJIxp5/AB/C=1/fall-fall at 320 ps and 46.08 fF: no skew on one side separates +s from -s by twice the bound.

### Largest MIS shift per gate

Over the skews of the stated window at which the request input decides, at every swept join-pin slew and load: the output time from the request against the request alone (the single-input runs).

| gate | most added (ps) | where | most taken off (ps) | where |
|---|---|---|---|---|
| NAND2xp5 | +113.03 | NAND2xp5/AB/none/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -142.49 | NAND2xp5/AB/none/fall-fall, 5 ps, 46.08 fF, skew 0 ps |
| NOR2xp33 | +112.98 | NOR2xp33/AB/none/fall-fall, 320 ps, 46.08 fF, skew 0 ps | -238.13 | NOR2xp33/AB/none/rise-rise, 5 ps, 46.08 fF, skew 0 ps |
| AOI22xp5 | +113.10 | AOI22xp5/A1A2/B1=0,B2=0/rise-rise, 320 ps, 46.08 fF, skew 0 ps | -141.84 | AOI22xp5/A1B1/A2=1,B2=1/rise-rise, 5 ps, 46.08 fF, skew 0 ps |
| OAI21xp5 | +113.33 | OAI21xp5/A1A2/B=1/fall-fall, 320 ps, 46.08 fF, skew 0 ps | -247.05 | OAI21xp5/A1B/A2=0/fall-fall, 5 ps, 46.08 fF, skew 0 ps |
| MAJIxp5 | +91.08 | MAJIxp5/AB/C=1/fall-fall, 320 ps, 46.08 fF, skew 0 ps | -216.69 | MAJIxp5/AB/C=0/fall-fall, 5 ps, 46.08 fF, skew 0 ps |

### Late and early views

`afmatch mis` wrote `build/ci/lib/afmatch_R_tt_0p70_late.lib`, `build/ci/lib/afmatch_R_tt_0p70_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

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

![Output time from the request input against skew](ci_mis_tt_0p70.png)
