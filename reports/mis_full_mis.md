# Multiple-input switching at the join

Written by `afmatch mis requests/mis_full.toml` (afmatch/mis/) at tt 0.70 V 25 C. The request input of each gate is driven by a NAND2xp5 chain stage whose input is the front segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% crossing minus the request input's, swept over -40 to 40 ps and 2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not use, and compares the output time from the request input with the side model's prediction. The bound is 5% of the delay from the deciding input or 2 ps, whichever is larger. The side models are in `build/mis_full/mis/`.

| point | playback | view entries | furthest view entry (ps, bound) | direct times between the views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | result |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 61 of 61 | 32 of 32 | -4.28 (7.74), early join_b rise delay at 240 ps, 34.56 fF | 320 of 320 | 217.26 / 234.08 / 242.25 | 208.71 / 218.52 / 257.73 | pass |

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
| NOR2xp33/AB/none/rise-rise | 30 | 8.64 | -13.75 | 47.48 | 47.47 | -0.00 | 3.06 | 14.34 | pass |
| NOR2xp33/AB/none/rise-rise | 30 | 8.64 | 11.25 | 60.54 | 60.57 | +0.03 | 3.03 | 11.80 | pass |
| NOR2xp33/AB/none/rise-rise | 240 | 34.56 | -33.75 | 209.40 | 210.44 | +1.04 | 12.21 | 32.50 | pass |
| NOR2xp33/AB/none/rise-rise | 240 | 34.56 | 26.25 | 238.33 | 240.56 | +2.24 | 12.03 | 25.28 | pass |
| NOR2xp33/AB/none/fall-fall | 30 | 8.64 | -13.75 | 113.63 | 113.05 | -0.58 | 5.65 | 19.29 | pass |
| NOR2xp33/AB/none/fall-fall | 30 | 8.64 | 11.25 | 130.49 | 130.51 | +0.02 | 5.96 | 16.18 | pass |
| NOR2xp33/AB/none/fall-fall | 240 | 34.56 | -33.75 | 477.50 | 477.04 | -0.46 | 23.85 | 58.82 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 30 | 8.64 | -13.75 | 63.29 | 62.67 | -0.62 | 3.13 | 19.33 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 30 | 8.64 | 11.25 | 80.17 | 80.19 | +0.02 | 3.44 | 16.25 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 240 | 34.56 | -18.75 | 285.12 | 285.01 | -0.11 | 14.25 | 33.70 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 240 | 34.56 | 26.25 | 326.15 | 326.15 | +0.00 | 14.99 | 46.86 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 30 | 8.64 | -13.75 | 36.60 | 36.76 | +0.15 | 2.53 | 12.92 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 30 | 8.64 | 11.25 | 48.61 | 48.70 | +0.09 | 2.44 | 10.59 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 240 | 34.56 | -33.75 | 154.90 | 156.46 | +1.56 | 9.51 | 24.19 | pass |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 240 | 34.56 | 26.25 | 176.67 | 178.85 | +2.18 | 8.94 | 18.74 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 30 | 8.64 | -13.75 | 27.85 | 27.85 | +0.00 | 2.08 | 14.11 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 30 | 8.64 | 11.25 | 40.71 | 40.85 | +0.14 | 2.04 | 11.60 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 240 | 34.56 | -18.75 | 128.74 | 130.33 | +1.60 | 7.45 | 17.23 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 240 | 34.56 | 16.25 | 144.84 | 146.81 | +1.97 | 7.34 | 14.94 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 30 | 8.64 | -13.75 | 81.85 | 81.26 | -0.59 | 4.06 | 19.26 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 30 | 8.64 | 11.25 | 98.66 | 98.68 | +0.02 | 4.37 | 16.15 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 240 | 34.56 | -33.75 | 342.62 | 342.16 | -0.46 | 17.11 | 58.97 | pass |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 240 | 34.56 | 26.25 | 394.28 | 394.21 | -0.06 | 18.40 | 46.16 | pass |
| OAI21xp5/A1B/A2=0/rise-rise | 30 | 8.64 | -13.75 | 62.42 | 62.16 | -0.26 | 3.11 | 18.16 | pass |
| OAI21xp5/A1B/A2=0/rise-rise | 30 | 8.64 | 11.25 | 78.16 | 78.21 | +0.05 | 3.34 | 15.39 | pass |
| OAI21xp5/A1B/A2=0/rise-rise | 240 | 34.56 | -18.75 | 264.00 | 264.03 | +0.03 | 13.20 | 33.67 | pass |
| OAI21xp5/A1B/A2=0/rise-rise | 240 | 34.56 | 16.25 | 295.22 | 295.39 | +0.17 | 13.96 | 29.29 | pass |
| OAI21xp5/A1B/A2=0/fall-fall | 30 | 8.64 | -13.75 | 25.81 | 25.83 | +0.02 | 2.00 | 17.90 | pass |
| OAI21xp5/A1B/A2=0/fall-fall | 30 | 8.64 | 11.25 | 42.11 | 42.29 | +0.19 | 2.11 | 14.61 | pass |
| OAI21xp5/A1B/A2=0/fall-fall | 240 | 34.56 | -13.75 | 144.12 | 148.07 | +3.95 | 8.09 | 16.29 | pass |
| OAI21xp5/A1B/A2=0/fall-fall | 240 | 34.56 | 16.25 | 161.88 | 166.34 | +4.46 | 8.32 | 19.26 | pass |
| OAI21xp5/A1A2/B=1/rise-rise | 30 | 8.64 | -13.75 | 42.60 | 42.85 | +0.25 | 2.83 | 11.94 | pass |
| OAI21xp5/A1A2/B=1/rise-rise | 30 | 8.64 | 11.25 | 53.94 | 53.99 | +0.05 | 2.70 | 9.65 | pass |
| OAI21xp5/A1A2/B=1/fall-fall | 30 | 8.64 | -13.75 | 81.14 | 80.58 | -0.56 | 4.03 | 19.09 | pass |
| OAI21xp5/A1A2/B=1/fall-fall | 30 | 8.64 | 11.25 | 97.86 | 97.93 | +0.06 | 4.33 | 16.03 | pass |
| OAI21xp5/A1A2/B=1/fall-fall | 240 | 34.56 | -33.75 | 341.86 | 341.42 | -0.44 | 17.07 | 58.94 | pass |
| OAI21xp5/A1A2/B=1/fall-fall | 240 | 34.56 | 26.25 | 393.51 | 393.48 | -0.03 | 18.36 | 46.14 | pass |
| MAJIxp5/AB/C=0/rise-rise | 30 | 8.64 | -13.75 | 64.10 | 63.88 | -0.22 | 3.19 | 18.38 | pass |
| MAJIxp5/AB/C=0/rise-rise | 30 | 8.64 | 11.25 | 80.07 | 80.13 | +0.06 | 3.44 | 15.58 | pass |
| MAJIxp5/AB/C=0/rise-rise | 240 | 34.56 | -18.75 | 267.20 | 267.24 | +0.05 | 13.36 | 33.91 | pass |
| MAJIxp5/AB/C=0/rise-rise | 240 | 34.56 | 16.25 | 298.64 | 298.90 | +0.26 | 14.13 | 29.52 | pass |
| MAJIxp5/AB/C=0/fall-fall | 30 | 8.64 | -13.75 | 35.36 | 35.32 | -0.04 | 2.45 | 13.99 | pass |
| MAJIxp5/AB/C=0/fall-fall | 30 | 8.64 | 11.25 | 47.92 | 48.01 | +0.09 | 2.40 | 11.44 | pass |
| MAJIxp5/AB/C=0/fall-fall | 240 | 34.56 | -18.75 | 156.78 | 159.47 | +2.68 | 8.91 | 18.79 | pass |
| MAJIxp5/AB/C=0/fall-fall | 240 | 34.56 | 26.25 | 179.43 | 182.90 | +3.47 | 9.14 | 26.25 | pass |
| MAJIxp5/AB/C=1/rise-rise | 30 | 8.64 | -13.75 | 27.82 | 27.80 | -0.02 | 2.08 | 13.54 | pass |
| MAJIxp5/AB/C=1/rise-rise | 30 | 8.64 | 11.25 | 40.00 | 40.23 | +0.23 | 2.01 | 11.05 | pass |
| MAJIxp5/AB/C=1/rise-rise | 240 | 34.56 | -18.75 | 126.11 | 128.92 | +2.81 | 7.38 | 17.64 | pass |
| MAJIxp5/AB/C=1/rise-rise | 240 | 34.56 | 16.25 | 142.56 | 145.73 | +3.18 | 7.29 | 15.30 | pass |
| MAJIxp5/AB/C=1/fall-fall | 30 | 8.64 | -13.75 | 82.51 | 82.22 | -0.28 | 4.11 | 19.41 | pass |
| MAJIxp5/AB/C=1/fall-fall | 30 | 8.64 | 11.25 | 99.53 | 99.62 | +0.09 | 4.41 | 16.46 | pass |
| MAJIxp5/AB/C=1/fall-fall | 240 | 34.56 | -33.75 | 330.67 | 330.10 | -0.57 | 16.50 | 58.85 | pass |
| MAJIxp5/AB/C=1/fall-fall | 240 | 34.56 | 26.25 | 382.10 | 382.20 | +0.10 | 17.79 | 46.40 | pass |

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
| NOR2xp33/AB/none/rise-rise | 5 | 1.44 | 23.25 | 12.98 | -44.2% |
| NOR2xp33/AB/none/rise-rise | 5 | 2.88 | 38.06 | 20.41 | -46.4% |
| NOR2xp33/AB/none/rise-rise | 5 | 5.76 | 67.53 | 35.17 | -47.9% |
| NOR2xp33/AB/none/rise-rise | 5 | 11.52 | 126.40 | 64.63 | -48.9% |
| NOR2xp33/AB/none/rise-rise | 5 | 23.04 | 244.08 | 123.51 | -49.4% |
| NOR2xp33/AB/none/rise-rise | 5 | 46.08 | 479.40 | 241.26 | -49.7% |
| NOR2xp33/AB/none/fall-fall | 5 | 0.72 | 16.39 | 17.80 | +8.6% |
| NOR2xp33/AB/none/fall-fall | 5 | 1.44 | 25.04 | 26.63 | +6.4% |
| NOR2xp33/AB/none/fall-fall | 5 | 2.88 | 42.24 | 43.94 | +4.0% |
| NOR2xp33/AB/none/fall-fall | 5 | 5.76 | 76.62 | 78.38 | +2.3% |
| NOR2xp33/AB/none/fall-fall | 5 | 11.52 | 145.35 | 147.14 | +1.2% |
| NOR2xp33/AB/none/fall-fall | 5 | 23.04 | 282.81 | 284.61 | +0.6% |
| NOR2xp33/AB/none/fall-fall | 5 | 46.08 | 557.71 | 559.53 | +0.3% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 0.72 | 13.51 | 14.32 | +6.0% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 1.44 | 17.97 | 18.82 | +4.8% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 2.88 | 26.71 | 27.61 | +3.4% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 5.76 | 44.07 | 45.00 | +2.1% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 11.52 | 78.71 | 79.66 | +1.2% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 23.04 | 147.94 | 148.90 | +0.7% |
| AOI22xp5/A1A2/B1=0,B2=0/rise-rise | 5 | 46.08 | 286.37 | 287.34 | +0.3% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 0.72 | 13.61 | 9.11 | -33.1% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 1.44 | 18.19 | 12.06 | -33.7% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 2.88 | 27.18 | 17.89 | -34.2% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 5.76 | 45.03 | 29.40 | -34.7% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 11.52 | 80.70 | 52.35 | -35.1% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 23.04 | 151.99 | 98.25 | -35.4% |
| AOI22xp5/A1A2/B1=0,B2=0/fall-fall | 5 | 46.08 | 294.57 | 190.02 | -35.5% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 0.72 | 12.91 | 7.56 | -41.5% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 1.44 | 17.43 | 9.85 | -43.5% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 2.88 | 26.23 | 14.25 | -45.7% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 5.76 | 43.72 | 22.95 | -47.5% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 11.52 | 78.40 | 40.28 | -48.6% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 23.04 | 147.63 | 74.93 | -49.2% |
| AOI22xp5/A1B1/A2=1,B2=1/rise-rise | 5 | 46.08 | 286.06 | 144.22 | -49.6% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 0.72 | 17.03 | 17.61 | +3.4% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 1.44 | 22.86 | 23.54 | +3.0% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 2.88 | 34.38 | 35.15 | +2.3% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 5.76 | 57.34 | 58.18 | +1.5% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 11.52 | 103.20 | 104.07 | +0.8% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 23.04 | 194.88 | 195.78 | +0.5% |
| AOI22xp5/A1B1/A2=1,B2=1/fall-fall | 5 | 46.08 | 378.23 | 379.14 | +0.2% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 0.72 | 12.87 | 14.46 | +12.3% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 1.44 | 17.39 | 19.09 | +9.7% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 2.88 | 26.17 | 27.98 | +6.9% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 5.76 | 43.56 | 45.47 | +4.4% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 11.52 | 78.22 | 80.18 | +2.5% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 23.04 | 147.47 | 149.46 | +1.4% |
| OAI21xp5/A1B/A2=0/rise-rise | 5 | 46.08 | 285.91 | 287.92 | +0.7% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 0.72 | 14.62 | 6.75 | -53.8% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 1.44 | 20.58 | 8.84 | -57.0% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 2.88 | 32.18 | 12.80 | -60.2% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 5.76 | 55.18 | 20.59 | -62.7% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 11.52 | 101.06 | 36.10 | -64.3% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 23.04 | 192.75 | 67.09 | -65.2% |
| OAI21xp5/A1B/A2=0/fall-fall | 5 | 46.08 | 376.12 | 129.07 | -65.7% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 0.72 | 12.87 | 10.14 | -21.2% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 1.44 | 17.39 | 13.64 | -21.6% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 2.88 | 26.17 | 20.41 | -22.0% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 5.76 | 43.56 | 33.81 | -22.4% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 11.52 | 78.22 | 60.52 | -22.6% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 23.04 | 147.47 | 113.90 | -22.8% |
| OAI21xp5/A1A2/B=1/rise-rise | 5 | 46.08 | 285.91 | 220.61 | -22.8% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 0.72 | 14.62 | 16.45 | +12.5% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 1.44 | 20.58 | 22.74 | +10.5% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 2.88 | 32.18 | 34.61 | +7.6% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 5.76 | 55.18 | 57.78 | +4.7% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 11.52 | 101.06 | 103.74 | +2.7% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 23.04 | 192.75 | 195.48 | +1.4% |
| OAI21xp5/A1A2/B=1/fall-fall | 5 | 46.08 | 376.12 | 378.87 | +0.7% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 0.72 | 12.65 | 15.17 | +19.9% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 1.44 | 17.42 | 20.14 | +15.6% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 2.88 | 26.45 | 29.37 | +11.0% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 5.76 | 44.28 | 47.24 | +6.7% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 11.52 | 79.63 | 82.52 | +3.6% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 23.04 | 149.89 | 152.82 | +2.0% |
| MAJIxp5/AB/C=0/rise-rise | 5 | 46.08 | 290.31 | 293.28 | +1.0% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 0.72 | 16.41 | 9.69 | -40.9% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 1.44 | 22.49 | 12.40 | -44.9% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 2.88 | 34.30 | 17.53 | -48.9% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 5.76 | 57.62 | 27.47 | -52.3% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 11.52 | 104.06 | 47.24 | -54.6% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 23.04 | 196.83 | 86.70 | -55.9% |
| MAJIxp5/AB/C=0/fall-fall | 5 | 46.08 | 382.30 | 165.61 | -56.7% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 0.72 | 13.82 | 8.51 | -38.4% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 1.44 | 18.46 | 10.63 | -42.4% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 2.88 | 27.44 | 14.56 | -46.9% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 5.76 | 45.12 | 22.24 | -50.7% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 11.52 | 80.30 | 37.47 | -53.3% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 23.04 | 150.55 | 67.87 | -54.9% |
| MAJIxp5/AB/C=1/rise-rise | 5 | 46.08 | 290.98 | 128.64 | -55.8% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 0.72 | 14.96 | 18.02 | +20.5% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 1.44 | 21.17 | 24.58 | +16.1% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 2.88 | 33.14 | 36.84 | +11.2% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 5.76 | 56.73 | 60.48 | +6.6% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 11.52 | 103.30 | 107.08 | +3.7% |
| MAJIxp5/AB/C=1/fall-fall | 5 | 23.04 | 196.07 | 199.93 | +2.0% |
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
| NOR2xp33/AB/none/rise-fall | 5 | 1.44 | 0.561 | -40 | 31.70 |
| NOR2xp33/AB/none/rise-fall | 5 | 2.88 | 0.339 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 5.76 | 0.180 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 11.52 | 0.093 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 23.04 | 0.047 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 5 | 46.08 | 0.024 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 0.72 | 0.690 | -40 | 38.13 |
| NOR2xp33/AB/none/rise-fall | 10 | 1.44 | 0.544 | -40 | 29.14 |
| NOR2xp33/AB/none/rise-fall | 10 | 2.88 | 0.324 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 5.76 | 0.171 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 11.52 | 0.088 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 23.04 | 0.045 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 10 | 46.08 | 0.023 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 0.72 | 0.675 | -40 | 34.27 |
| NOR2xp33/AB/none/rise-fall | 20 | 1.44 | 0.506 | -40 | 23.71 |
| NOR2xp33/AB/none/rise-fall | 20 | 2.88 | 0.293 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 5.76 | 0.154 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 11.52 | 0.079 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 23.04 | 0.040 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 20 | 46.08 | 0.020 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 0.72 | 0.618 | -40 | 26.50 |
| NOR2xp33/AB/none/rise-fall | 40 | 1.44 | 0.413 | -40 | 12.04 |
| NOR2xp33/AB/none/rise-fall | 40 | 2.88 | 0.229 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 5.76 | 0.119 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 11.52 | 0.061 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 23.04 | 0.031 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 40 | 46.08 | 0.016 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 0.72 | 0.465 | -40 | 13.61 |
| NOR2xp33/AB/none/rise-fall | 80 | 1.44 | 0.270 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 2.88 | 0.144 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 5.76 | 0.075 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 11.52 | 0.038 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 23.04 | 0.020 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 80 | 46.08 | 0.010 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 0.72 | 0.319 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 1.44 | 0.184 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 2.88 | 0.100 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 5.76 | 0.052 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 11.52 | 0.027 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 23.04 | 0.014 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 160 | 46.08 | 0.007 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 0.72 | 0.241 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 1.44 | 0.144 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 2.88 | 0.081 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 5.76 | 0.044 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 11.52 | 0.023 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 23.04 | 0.012 | -40 | 0.00 |
| NOR2xp33/AB/none/rise-fall | 320 | 46.08 | 0.006 | -40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 0.72 | 0.730 | 40 | 36.49 |
| NOR2xp33/AB/none/fall-rise | 5 | 1.44 | 0.569 | 40 | 28.41 |
| NOR2xp33/AB/none/fall-rise | 5 | 2.88 | 0.335 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 5.76 | 0.178 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 11.52 | 0.091 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 23.04 | 0.047 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 5 | 46.08 | 0.024 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 0.72 | 0.719 | 40 | 38.23 |
| NOR2xp33/AB/none/fall-rise | 10 | 1.44 | 0.556 | 40 | 29.85 |
| NOR2xp33/AB/none/fall-rise | 10 | 2.88 | 0.324 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 5.76 | 0.171 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 11.52 | 0.088 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 23.04 | 0.045 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 10 | 46.08 | 0.023 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 0.72 | 0.703 | 40 | 41.78 |
| NOR2xp33/AB/none/fall-rise | 20 | 1.44 | 0.529 | 40 | 32.56 |
| NOR2xp33/AB/none/fall-rise | 20 | 2.88 | 0.302 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 5.76 | 0.159 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 11.52 | 0.082 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 23.04 | 0.041 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 20 | 46.08 | 0.021 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 0.72 | 0.675 | 40 | 47.56 |
| NOR2xp33/AB/none/fall-rise | 40 | 1.44 | 0.465 | 40 | 34.58 |
| NOR2xp33/AB/none/fall-rise | 40 | 2.88 | 0.257 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 5.76 | 0.135 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 11.52 | 0.069 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 23.04 | 0.035 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 40 | 46.08 | 0.018 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 0.72 | 0.530 | 40 | 46.31 |
| NOR2xp33/AB/none/fall-rise | 80 | 1.44 | 0.310 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 2.88 | 0.168 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 5.76 | 0.088 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 11.52 | 0.045 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 23.04 | 0.023 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 80 | 46.08 | 0.012 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 0.72 | 0.265 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 1.44 | 0.153 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 2.88 | 0.084 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 5.76 | 0.046 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 11.52 | 0.024 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 23.04 | 0.013 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 160 | 46.08 | 0.007 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 0.72 | 0.155 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 1.44 | 0.091 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 2.88 | 0.053 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 5.76 | 0.031 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 11.52 | 0.018 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 23.04 | 0.010 | 40 | 0.00 |
| NOR2xp33/AB/none/fall-rise | 320 | 46.08 | 0.005 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 0.72 | -0.052 | 40 | 37.63 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 1.44 | -0.005 | 40 | 36.80 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 2.88 | 0.161 | 40 | 27.80 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 5.76 | 0.387 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 11.52 | 0.532 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 23.04 | 0.613 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 5 | 46.08 | 0.655 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 10 | 0.72 | -0.038 | 40 | 39.14 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 10 | 1.44 | 0.003 | 40 | 38.33 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 10 | 2.88 | 0.174 | 40 | 28.78 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 10 | 5.76 | 0.398 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 10 | 11.52 | 0.538 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 10 | 23.04 | 0.616 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 10 | 46.08 | 0.657 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 20 | 0.72 | -0.024 | 40 | 42.11 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 20 | 1.44 | 0.015 | 40 | 41.33 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 20 | 2.88 | 0.204 | 40 | 30.38 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 20 | 5.76 | 0.420 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 20 | 11.52 | 0.550 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 20 | 23.04 | 0.622 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 20 | 46.08 | 0.660 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 0.72 | -0.010 | 40 | 46.51 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 1.44 | 0.043 | 40 | 46.07 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 2.88 | 0.277 | 40 | 28.72 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 5.76 | 0.463 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 11.52 | 0.573 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 23.04 | 0.634 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 40 | 46.08 | 0.666 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 80 | 0.72 | 0.030 | 40 | 50.40 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 80 | 1.44 | 0.245 | 40 | 36.28 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 80 | 2.88 | 0.430 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 80 | 5.76 | 0.548 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 80 | 11.52 | 0.619 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 80 | 23.04 | 0.658 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 80 | 46.08 | 0.678 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 160 | 0.72 | 0.393 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 160 | 1.44 | 0.493 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 160 | 2.88 | 0.573 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 160 | 5.76 | 0.627 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 160 | 11.52 | 0.659 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 160 | 23.04 | 0.678 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 160 | 46.08 | 0.688 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 0.72 | 0.545 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 1.44 | 0.592 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 2.88 | 0.630 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 5.76 | 0.656 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 11.52 | 0.674 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 23.04 | 0.685 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/rise-fall | 320 | 46.08 | 0.692 | 40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 0.72 | -0.012 | -40 | 41.28 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 1.44 | 0.015 | -40 | 40.56 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 2.88 | 0.155 | -40 | 31.99 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 5.76 | 0.376 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 11.52 | 0.526 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 23.04 | 0.610 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 5 | 46.08 | 0.654 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 10 | 0.72 | -0.011 | -40 | 39.56 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 10 | 1.44 | 0.021 | -40 | 38.60 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 10 | 2.88 | 0.174 | -40 | 29.04 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 10 | 5.76 | 0.391 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 10 | 11.52 | 0.534 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 10 | 23.04 | 0.614 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 10 | 46.08 | 0.656 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 20 | 0.72 | -0.009 | -40 | 36.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 20 | 1.44 | 0.039 | -40 | 34.45 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 20 | 2.88 | 0.218 | -40 | 22.82 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 20 | 5.76 | 0.422 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 20 | 11.52 | 0.551 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 20 | 23.04 | 0.623 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 20 | 46.08 | 0.661 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 0.72 | 0.006 | -40 | 30.11 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 1.44 | 0.110 | -40 | 25.31 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 2.88 | 0.318 | -40 | 8.89 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 5.76 | 0.485 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 11.52 | 0.585 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 23.04 | 0.641 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 40 | 46.08 | 0.670 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 80 | 0.72 | 0.112 | -40 | 19.82 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 80 | 1.44 | 0.307 | -40 | 8.12 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 80 | 2.88 | 0.465 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 80 | 5.76 | 0.569 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 80 | 11.52 | 0.630 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 80 | 23.04 | 0.664 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 80 | 46.08 | 0.681 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 160 | 0.72 | 0.339 | -40 | 3.40 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 160 | 1.44 | 0.457 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 160 | 2.88 | 0.551 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 160 | 5.76 | 0.616 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 160 | 11.52 | 0.655 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 160 | 23.04 | 0.676 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 160 | 46.08 | 0.688 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 0.72 | 0.463 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 1.44 | 0.533 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 2.88 | 0.594 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 5.76 | 0.637 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 11.52 | 0.665 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 23.04 | 0.681 | -40 | 0.00 |
| AOI22xp5/A1A2/B1=0,B2=0/fall-rise | 320 | 46.08 | 0.690 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 0.72 | 0.699 | -40 | 37.25 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 1.44 | 0.619 | -40 | 33.02 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 2.88 | 0.425 | -40 | 16.47 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 5.76 | 0.245 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 11.52 | 0.131 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 23.04 | 0.068 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 5 | 46.08 | 0.035 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 10 | 0.72 | 0.695 | -40 | 35.52 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 10 | 1.44 | 0.604 | -40 | 30.83 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 10 | 2.88 | 0.407 | -40 | 13.61 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 10 | 5.76 | 0.233 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 10 | 11.52 | 0.125 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 10 | 23.04 | 0.065 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 10 | 46.08 | 0.033 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 20 | 0.72 | 0.683 | -40 | 31.83 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 20 | 1.44 | 0.568 | -40 | 26.11 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 20 | 2.88 | 0.369 | -40 | 7.01 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 20 | 5.76 | 0.210 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 20 | 11.52 | 0.112 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 20 | 23.04 | 0.058 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 20 | 46.08 | 0.030 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 0.72 | 0.630 | -40 | 24.44 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 1.44 | 0.467 | -40 | 15.60 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 2.88 | 0.289 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 5.76 | 0.162 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 11.52 | 0.087 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 23.04 | 0.045 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 40 | 46.08 | 0.023 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 80 | 0.72 | 0.457 | -40 | 11.77 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 80 | 1.44 | 0.301 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 80 | 2.88 | 0.182 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 80 | 5.76 | 0.102 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 80 | 11.52 | 0.054 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 80 | 23.04 | 0.028 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 80 | 46.08 | 0.015 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 160 | 0.72 | 0.287 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 160 | 1.44 | 0.196 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 160 | 2.88 | 0.121 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 160 | 5.76 | 0.069 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 160 | 11.52 | 0.037 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 160 | 23.04 | 0.020 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 160 | 46.08 | 0.010 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 0.72 | 0.195 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 1.44 | 0.139 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 2.88 | 0.090 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 5.76 | 0.055 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 11.52 | 0.031 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 23.04 | 0.017 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/rise-fall | 320 | 46.08 | 0.009 | -40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 0.72 | 0.739 | 40 | 32.98 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 1.44 | 0.630 | 40 | 28.70 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 2.88 | 0.416 | 40 | 12.17 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 5.76 | 0.238 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 11.52 | 0.128 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 23.04 | 0.066 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 5 | 46.08 | 0.034 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 10 | 0.72 | 0.727 | 40 | 34.23 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 10 | 1.44 | 0.619 | 40 | 29.77 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 10 | 2.88 | 0.403 | 40 | 12.61 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 10 | 5.76 | 0.229 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 10 | 11.52 | 0.123 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 10 | 23.04 | 0.064 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 10 | 46.08 | 0.033 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 20 | 0.72 | 0.712 | 40 | 36.43 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 20 | 1.44 | 0.595 | 40 | 31.66 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 20 | 2.88 | 0.375 | 40 | 11.62 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 20 | 5.76 | 0.212 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 20 | 11.52 | 0.114 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 20 | 23.04 | 0.059 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 20 | 46.08 | 0.030 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 0.72 | 0.686 | 40 | 39.72 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 1.44 | 0.527 | 40 | 32.95 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 2.88 | 0.318 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 5.76 | 0.179 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 11.52 | 0.096 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 23.04 | 0.050 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 40 | 46.08 | 0.026 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 80 | 0.72 | 0.517 | 40 | 35.55 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 80 | 1.44 | 0.334 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 80 | 2.88 | 0.202 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 80 | 5.76 | 0.114 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 80 | 11.52 | 0.061 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 80 | 23.04 | 0.032 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 80 | 46.08 | 0.017 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 160 | 0.72 | 0.228 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 160 | 1.44 | 0.155 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 160 | 2.88 | 0.096 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 160 | 5.76 | 0.056 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 160 | 11.52 | 0.032 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 160 | 23.04 | 0.017 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 160 | 46.08 | 0.009 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 0.72 | 0.116 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 1.44 | 0.082 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 2.88 | 0.055 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 5.76 | 0.035 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 11.52 | 0.022 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 23.04 | 0.013 | 40 | 0.00 |
| AOI22xp5/A1B1/A2=1,B2=1/fall-rise | 320 | 46.08 | 0.007 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 0.72 | -0.029 | 40 | 35.16 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 1.44 | 0.006 | 40 | 33.09 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 2.88 | 0.152 | 40 | 24.66 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 5.76 | 0.377 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 11.52 | 0.528 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 23.04 | 0.611 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 5 | 46.08 | 0.655 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 10 | 0.72 | -0.021 | 40 | 37.05 |
| OAI21xp5/A1B/A2=0/rise-fall | 10 | 1.44 | 0.012 | 40 | 34.98 |
| OAI21xp5/A1B/A2=0/rise-fall | 10 | 2.88 | 0.163 | 40 | 26.26 |
| OAI21xp5/A1B/A2=0/rise-fall | 10 | 5.76 | 0.385 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 10 | 11.52 | 0.533 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 10 | 23.04 | 0.614 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 10 | 46.08 | 0.656 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 20 | 0.72 | -0.013 | 40 | 40.54 |
| OAI21xp5/A1B/A2=0/rise-fall | 20 | 1.44 | 0.023 | 40 | 38.74 |
| OAI21xp5/A1B/A2=0/rise-fall | 20 | 2.88 | 0.184 | 40 | 29.33 |
| OAI21xp5/A1B/A2=0/rise-fall | 20 | 5.76 | 0.402 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 20 | 11.52 | 0.542 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 20 | 23.04 | 0.619 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 20 | 46.08 | 0.659 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 0.72 | -0.002 | 40 | 45.46 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 1.44 | 0.044 | 40 | 44.34 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 2.88 | 0.234 | 40 | 32.14 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 5.76 | 0.437 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 11.52 | 0.561 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 23.04 | 0.628 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 40 | 46.08 | 0.664 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 80 | 0.72 | 0.021 | 40 | 51.79 |
| OAI21xp5/A1B/A2=0/rise-fall | 80 | 1.44 | 0.131 | 40 | 47.88 |
| OAI21xp5/A1B/A2=0/rise-fall | 80 | 2.88 | 0.349 | 40 | 2.64 |
| OAI21xp5/A1B/A2=0/rise-fall | 80 | 5.76 | 0.507 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 80 | 11.52 | 0.598 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 80 | 23.04 | 0.647 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 80 | 46.08 | 0.673 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 160 | 0.72 | 0.215 | 40 | 42.98 |
| OAI21xp5/A1B/A2=0/rise-fall | 160 | 1.44 | 0.379 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 160 | 2.88 | 0.511 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 160 | 5.76 | 0.596 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 160 | 11.52 | 0.644 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 160 | 23.04 | 0.670 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 160 | 46.08 | 0.685 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 0.72 | 0.451 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 1.44 | 0.539 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 2.88 | 0.603 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 5.76 | 0.643 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 11.52 | 0.667 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 23.04 | 0.682 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/rise-fall | 320 | 46.08 | 0.690 | 40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 0.72 | -0.038 | -40 | 42.26 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 1.44 | -0.002 | -40 | 42.47 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 2.88 | 0.157 | -40 | 33.53 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 5.76 | 0.385 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 11.52 | 0.532 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 23.04 | 0.613 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 5 | 46.08 | 0.656 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 10 | 0.72 | -0.038 | -40 | 41.02 |
| OAI21xp5/A1B/A2=0/fall-rise | 10 | 1.44 | 0.003 | -40 | 40.98 |
| OAI21xp5/A1B/A2=0/fall-rise | 10 | 2.88 | 0.173 | -40 | 31.11 |
| OAI21xp5/A1B/A2=0/fall-rise | 10 | 5.76 | 0.396 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 10 | 11.52 | 0.538 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 10 | 23.04 | 0.617 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 10 | 46.08 | 0.657 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 20 | 0.72 | -0.036 | -40 | 38.59 |
| OAI21xp5/A1B/A2=0/fall-rise | 20 | 1.44 | 0.015 | -40 | 37.93 |
| OAI21xp5/A1B/A2=0/fall-rise | 20 | 2.88 | 0.206 | -40 | 26.15 |
| OAI21xp5/A1B/A2=0/fall-rise | 20 | 5.76 | 0.419 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 20 | 11.52 | 0.551 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 20 | 23.04 | 0.623 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 20 | 46.08 | 0.661 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 0.72 | -0.028 | -40 | 34.43 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 1.44 | 0.060 | -40 | 31.46 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 2.88 | 0.281 | -40 | 15.26 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 5.76 | 0.467 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 11.52 | 0.577 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 23.04 | 0.637 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 40 | 46.08 | 0.668 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 80 | 0.72 | 0.016 | -40 | 26.99 |
| OAI21xp5/A1B/A2=0/fall-rise | 80 | 1.44 | 0.206 | -40 | 18.08 |
| OAI21xp5/A1B/A2=0/fall-rise | 80 | 2.88 | 0.410 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 80 | 5.76 | 0.542 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 80 | 11.52 | 0.617 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 80 | 23.04 | 0.657 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 80 | 46.08 | 0.678 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 160 | 0.72 | 0.216 | -40 | 13.58 |
| OAI21xp5/A1B/A2=0/fall-rise | 160 | 1.44 | 0.393 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 160 | 2.88 | 0.521 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 160 | 5.76 | 0.602 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 160 | 11.52 | 0.649 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 160 | 23.04 | 0.673 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 160 | 46.08 | 0.686 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 0.72 | 0.393 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 1.44 | 0.498 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 2.88 | 0.578 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 5.76 | 0.631 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 11.52 | 0.663 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 23.04 | 0.680 | -40 | 0.00 |
| OAI21xp5/A1B/A2=0/fall-rise | 320 | 46.08 | 0.690 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 0.72 | 0.715 | -40 | 39.57 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 1.44 | 0.645 | -40 | 35.76 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 2.88 | 0.449 | -40 | 19.94 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 5.76 | 0.253 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 11.52 | 0.132 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 23.04 | 0.068 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 5 | 46.08 | 0.035 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 10 | 0.72 | 0.712 | -40 | 37.99 |
| OAI21xp5/A1A2/B=1/rise-fall | 10 | 1.44 | 0.634 | -40 | 33.75 |
| OAI21xp5/A1A2/B=1/rise-fall | 10 | 2.88 | 0.432 | -40 | 17.21 |
| OAI21xp5/A1A2/B=1/rise-fall | 10 | 5.76 | 0.240 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 10 | 11.52 | 0.126 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 10 | 23.04 | 0.064 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 10 | 46.08 | 0.033 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 20 | 0.72 | 0.705 | -40 | 34.50 |
| OAI21xp5/A1A2/B=1/rise-fall | 20 | 1.44 | 0.604 | -40 | 29.42 |
| OAI21xp5/A1A2/B=1/rise-fall | 20 | 2.88 | 0.394 | -40 | 11.45 |
| OAI21xp5/A1A2/B=1/rise-fall | 20 | 5.76 | 0.216 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 20 | 11.52 | 0.113 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 20 | 23.04 | 0.058 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 20 | 46.08 | 0.029 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 0.72 | 0.670 | -40 | 28.39 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 1.44 | 0.516 | -40 | 19.74 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 2.88 | 0.311 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 5.76 | 0.167 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 11.52 | 0.086 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 23.04 | 0.044 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 40 | 46.08 | 0.023 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 80 | 0.72 | 0.549 | -40 | 18.17 |
| OAI21xp5/A1A2/B=1/rise-fall | 80 | 1.44 | 0.354 | -40 | 2.30 |
| OAI21xp5/A1A2/B=1/rise-fall | 80 | 2.88 | 0.199 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 80 | 5.76 | 0.105 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 80 | 11.52 | 0.054 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 80 | 23.04 | 0.028 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 80 | 46.08 | 0.014 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 160 | 0.72 | 0.379 | -40 | 5.47 |
| OAI21xp5/A1A2/B=1/rise-fall | 160 | 1.44 | 0.237 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 160 | 2.88 | 0.135 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 160 | 5.76 | 0.073 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 160 | 11.52 | 0.038 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 160 | 23.04 | 0.020 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 160 | 46.08 | 0.010 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 0.72 | 0.265 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 1.44 | 0.171 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 2.88 | 0.103 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 5.76 | 0.059 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 11.52 | 0.033 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 23.04 | 0.018 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/rise-fall | 320 | 46.08 | 0.009 | -40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 0.72 | 0.759 | 40 | 35.56 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 1.44 | 0.666 | 40 | 31.87 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 2.88 | 0.451 | 40 | 16.32 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 5.76 | 0.250 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 11.52 | 0.131 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 23.04 | 0.068 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 5 | 46.08 | 0.035 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 10 | 0.72 | 0.744 | 40 | 37.18 |
| OAI21xp5/A1A2/B=1/fall-rise | 10 | 1.44 | 0.655 | 40 | 33.45 |
| OAI21xp5/A1A2/B=1/fall-rise | 10 | 2.88 | 0.436 | 40 | 17.42 |
| OAI21xp5/A1A2/B=1/fall-rise | 10 | 5.76 | 0.241 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 10 | 11.52 | 0.126 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 10 | 23.04 | 0.065 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 10 | 46.08 | 0.033 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 20 | 0.72 | 0.726 | 40 | 40.36 |
| OAI21xp5/A1A2/B=1/fall-rise | 20 | 1.44 | 0.634 | 40 | 36.53 |
| OAI21xp5/A1A2/B=1/fall-rise | 20 | 2.88 | 0.408 | 40 | 18.42 |
| OAI21xp5/A1A2/B=1/fall-rise | 20 | 5.76 | 0.223 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 20 | 11.52 | 0.117 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 20 | 23.04 | 0.060 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 20 | 46.08 | 0.030 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 0.72 | 0.703 | 40 | 44.76 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 1.44 | 0.580 | 40 | 40.09 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 2.88 | 0.348 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 5.76 | 0.188 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 11.52 | 0.098 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 23.04 | 0.050 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 40 | 46.08 | 0.026 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 80 | 0.72 | 0.613 | 40 | 46.61 |
| OAI21xp5/A1A2/B=1/fall-rise | 80 | 1.44 | 0.393 | 40 | 23.64 |
| OAI21xp5/A1A2/B=1/fall-rise | 80 | 2.88 | 0.223 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 80 | 5.76 | 0.120 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 80 | 11.52 | 0.062 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 80 | 23.04 | 0.032 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 80 | 46.08 | 0.017 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 160 | 0.72 | 0.295 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 160 | 1.44 | 0.180 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 160 | 2.88 | 0.102 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 160 | 5.76 | 0.057 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 160 | 11.52 | 0.031 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 160 | 23.04 | 0.017 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 160 | 46.08 | 0.009 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 0.72 | 0.148 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 1.44 | 0.091 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 2.88 | 0.055 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 5.76 | 0.034 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 11.52 | 0.020 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 23.04 | 0.012 | 40 | 0.00 |
| OAI21xp5/A1A2/B=1/fall-rise | 320 | 46.08 | 0.007 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 0.72 | -0.086 | 40 | 44.25 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 1.44 | -0.024 | 40 | 43.86 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 2.88 | 0.143 | 40 | 34.14 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 5.76 | 0.367 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 11.52 | 0.524 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 23.04 | 0.609 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 5 | 46.08 | 0.653 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 10 | 0.72 | -0.063 | 40 | 45.65 |
| MAJIxp5/AB/C=0/rise-fall | 10 | 1.44 | -0.011 | 40 | 45.30 |
| MAJIxp5/AB/C=0/rise-fall | 10 | 2.88 | 0.155 | 40 | 35.19 |
| MAJIxp5/AB/C=0/rise-fall | 10 | 5.76 | 0.376 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 10 | 11.52 | 0.530 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 10 | 23.04 | 0.612 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 10 | 46.08 | 0.655 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 20 | 0.72 | -0.040 | 40 | 48.71 |
| MAJIxp5/AB/C=0/rise-fall | 20 | 1.44 | 0.008 | 40 | 48.27 |
| MAJIxp5/AB/C=0/rise-fall | 20 | 2.88 | 0.177 | 40 | 37.19 |
| MAJIxp5/AB/C=0/rise-fall | 20 | 5.76 | 0.393 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 20 | 11.52 | 0.539 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 20 | 23.04 | 0.618 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 20 | 46.08 | 0.658 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 0.72 | -0.017 | 40 | 54.60 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 1.44 | 0.037 | 40 | 54.16 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 2.88 | 0.217 | 40 | 40.89 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 5.76 | 0.427 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 11.52 | 0.558 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 23.04 | 0.627 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 40 | 46.08 | 0.663 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 80 | 0.72 | 0.018 | 40 | 62.44 |
| MAJIxp5/AB/C=0/rise-fall | 80 | 1.44 | 0.110 | 40 | 59.39 |
| MAJIxp5/AB/C=0/rise-fall | 80 | 2.88 | 0.325 | 40 | 23.60 |
| MAJIxp5/AB/C=0/rise-fall | 80 | 5.76 | 0.497 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 80 | 11.52 | 0.595 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 80 | 23.04 | 0.646 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 80 | 46.08 | 0.672 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 160 | 0.72 | 0.156 | 40 | 58.97 |
| MAJIxp5/AB/C=0/rise-fall | 160 | 1.44 | 0.332 | 40 | 21.37 |
| MAJIxp5/AB/C=0/rise-fall | 160 | 2.88 | 0.490 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 160 | 5.76 | 0.587 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 160 | 11.52 | 0.640 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 160 | 23.04 | 0.668 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 160 | 46.08 | 0.683 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 0.72 | 0.372 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 1.44 | 0.501 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 2.88 | 0.588 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 5.76 | 0.637 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 11.52 | 0.664 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 23.04 | 0.680 | 40 | 0.00 |
| MAJIxp5/AB/C=0/rise-fall | 320 | 46.08 | 0.689 | 40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 0.72 | -0.042 | -40 | 42.50 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 1.44 | 0.011 | -40 | 41.68 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 2.88 | 0.185 | -40 | 30.30 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 5.76 | 0.401 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 11.52 | 0.542 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 23.04 | 0.619 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 5 | 46.08 | 0.659 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 10 | 0.72 | -0.040 | -40 | 41.06 |
| MAJIxp5/AB/C=0/fall-rise | 10 | 1.44 | 0.020 | -40 | 39.78 |
| MAJIxp5/AB/C=0/fall-rise | 10 | 2.88 | 0.203 | -40 | 27.33 |
| MAJIxp5/AB/C=0/fall-rise | 10 | 5.76 | 0.415 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 10 | 11.52 | 0.550 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 10 | 23.04 | 0.623 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 10 | 46.08 | 0.660 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 20 | 0.72 | -0.035 | -40 | 38.43 |
| MAJIxp5/AB/C=0/fall-rise | 20 | 1.44 | 0.039 | -40 | 36.30 |
| MAJIxp5/AB/C=0/fall-rise | 20 | 2.88 | 0.238 | -40 | 21.98 |
| MAJIxp5/AB/C=0/fall-rise | 20 | 5.76 | 0.439 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 20 | 11.52 | 0.563 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 20 | 23.04 | 0.629 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 20 | 46.08 | 0.664 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 0.72 | -0.017 | -40 | 34.10 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 1.44 | 0.096 | -40 | 29.25 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 2.88 | 0.312 | -40 | 10.83 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 5.76 | 0.486 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 11.52 | 0.589 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 23.04 | 0.643 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 40 | 46.08 | 0.671 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 80 | 0.72 | 0.050 | -40 | 25.53 |
| MAJIxp5/AB/C=0/fall-rise | 80 | 1.44 | 0.233 | -40 | 15.40 |
| MAJIxp5/AB/C=0/fall-rise | 80 | 2.88 | 0.433 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 80 | 5.76 | 0.559 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 80 | 11.52 | 0.627 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 80 | 23.04 | 0.663 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 80 | 46.08 | 0.681 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 160 | 0.72 | 0.220 | -40 | 12.59 |
| MAJIxp5/AB/C=0/fall-rise | 160 | 1.44 | 0.409 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 160 | 2.88 | 0.539 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 160 | 5.76 | 0.616 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 160 | 11.52 | 0.656 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 160 | 23.04 | 0.677 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 160 | 46.08 | 0.689 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 0.72 | 0.375 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 1.44 | 0.501 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 2.88 | 0.587 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 5.76 | 0.638 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 11.52 | 0.667 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 23.04 | 0.683 | -40 | 0.00 |
| MAJIxp5/AB/C=0/fall-rise | 320 | 46.08 | 0.691 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 0.72 | 0.711 | -40 | 35.73 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 1.44 | 0.595 | -40 | 29.75 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 2.88 | 0.388 | -40 | 11.35 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 5.76 | 0.218 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 11.52 | 0.114 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 23.04 | 0.059 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 5 | 46.08 | 0.030 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 10 | 0.72 | 0.704 | -40 | 34.02 |
| MAJIxp5/AB/C=1/rise-fall | 10 | 1.44 | 0.576 | -40 | 27.51 |
| MAJIxp5/AB/C=1/rise-fall | 10 | 2.88 | 0.370 | -40 | 7.87 |
| MAJIxp5/AB/C=1/rise-fall | 10 | 5.76 | 0.206 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 10 | 11.52 | 0.108 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 10 | 23.04 | 0.055 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 10 | 46.08 | 0.028 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 20 | 0.72 | 0.688 | -40 | 30.82 |
| MAJIxp5/AB/C=1/rise-fall | 20 | 1.44 | 0.540 | -40 | 23.37 |
| MAJIxp5/AB/C=1/rise-fall | 20 | 2.88 | 0.337 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 20 | 5.76 | 0.185 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 20 | 11.52 | 0.097 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 20 | 23.04 | 0.050 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 20 | 46.08 | 0.026 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 0.72 | 0.631 | -40 | 24.96 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 1.44 | 0.454 | -40 | 15.18 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 2.88 | 0.272 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 5.76 | 0.145 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 11.52 | 0.075 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 23.04 | 0.039 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 40 | 46.08 | 0.020 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 80 | 0.72 | 0.505 | -40 | 15.06 |
| MAJIxp5/AB/C=1/rise-fall | 80 | 1.44 | 0.325 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 80 | 2.88 | 0.180 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 80 | 5.76 | 0.094 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 80 | 11.52 | 0.048 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 80 | 23.04 | 0.025 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 80 | 46.08 | 0.013 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 160 | 0.72 | 0.344 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 160 | 1.44 | 0.208 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 160 | 2.88 | 0.115 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 160 | 5.76 | 0.060 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 160 | 11.52 | 0.031 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 160 | 23.04 | 0.016 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 160 | 46.08 | 0.008 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 0.72 | 0.247 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 1.44 | 0.153 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 2.88 | 0.088 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 5.76 | 0.049 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 11.52 | 0.026 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 23.04 | 0.014 | -40 | 0.00 |
| MAJIxp5/AB/C=1/rise-fall | 320 | 46.08 | 0.007 | -40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 0.72 | 0.769 | 40 | 37.93 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 1.44 | 0.659 | 40 | 33.07 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 2.88 | 0.451 | 40 | 16.56 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 5.76 | 0.260 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 11.52 | 0.138 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 23.04 | 0.072 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 5 | 46.08 | 0.037 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 10 | 0.72 | 0.750 | 40 | 39.47 |
| MAJIxp5/AB/C=1/fall-rise | 10 | 1.44 | 0.646 | 40 | 34.58 |
| MAJIxp5/AB/C=1/fall-rise | 10 | 2.88 | 0.442 | 40 | 17.82 |
| MAJIxp5/AB/C=1/fall-rise | 10 | 5.76 | 0.253 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 10 | 11.52 | 0.133 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 10 | 23.04 | 0.069 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 10 | 46.08 | 0.036 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 20 | 0.72 | 0.727 | 40 | 42.70 |
| MAJIxp5/AB/C=1/fall-rise | 20 | 1.44 | 0.625 | 40 | 37.57 |
| MAJIxp5/AB/C=1/fall-rise | 20 | 2.88 | 0.426 | 40 | 20.45 |
| MAJIxp5/AB/C=1/fall-rise | 20 | 5.76 | 0.240 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 20 | 11.52 | 0.125 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 20 | 23.04 | 0.065 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 20 | 46.08 | 0.033 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 0.72 | 0.696 | 40 | 47.69 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 1.44 | 0.581 | 40 | 41.92 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 2.88 | 0.386 | 40 | 19.13 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 5.76 | 0.212 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 11.52 | 0.110 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 23.04 | 0.057 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 40 | 46.08 | 0.029 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 80 | 0.72 | 0.625 | 40 | 52.63 |
| MAJIxp5/AB/C=1/fall-rise | 80 | 1.44 | 0.484 | 40 | 41.45 |
| MAJIxp5/AB/C=1/fall-rise | 80 | 2.88 | 0.291 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 80 | 5.76 | 0.156 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 80 | 11.52 | 0.081 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 80 | 23.04 | 0.042 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 80 | 46.08 | 0.022 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 160 | 0.72 | 0.437 | 40 | 37.36 |
| MAJIxp5/AB/C=1/fall-rise | 160 | 1.44 | 0.281 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 160 | 2.88 | 0.157 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 160 | 5.76 | 0.085 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 160 | 11.52 | 0.045 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 160 | 23.04 | 0.024 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 160 | 46.08 | 0.013 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 0.72 | 0.250 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 1.44 | 0.147 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 2.88 | 0.083 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 5.76 | 0.048 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 11.52 | 0.028 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 23.04 | 0.016 | 40 | 0.00 |
| MAJIxp5/AB/C=1/fall-rise | 320 | 46.08 | 0.009 | 40 | 0.00 |

### Sweeps

- NAND2xp5: 6081 sweep points, of which refinement added 5, side model `build/mis_full/mis/side_model_NAND2xp5_tt_0p70.csv`.
- NOR2xp33: 6077 sweep points, of which refinement added 1, side model `build/mis_full/mis/side_model_NOR2xp33_tt_0p70.csv`.
- NOR2xp33/AB/none/fall-fall at 240 ps and 34.56 fF: no skew on one side separates +s from -s by twice the bound.
- AOI22xp5: 12157 sweep points, of which refinement added 5, side model `build/mis_full/mis/side_model_AOI22xp5_tt_0p70.csv`.
- OAI21xp5: 12157 sweep points, of which refinement added 5, side model `build/mis_full/mis/side_model_OAI21xp5_tt_0p70.csv`.
- OAI21xp5/A1A2/B=1/rise-rise at 240 ps and 34.56 fF: no skew on one side separates +s from -s by twice the bound.
- MAJIxp5: 12161 sweep points, of which refinement added 9, side model `build/mis_full/mis/side_model_MAJIxp5_tt_0p70.csv`.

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

`afmatch mis` wrote `build/mis_full/lib/afmatch_R_tt_0p70_late.lib`, `build/mis_full/lib/afmatch_R_tt_0p70_early.lib` beside the plain view. The request arc takes its greatest and least over join-pin slews up to the limit of 80 ps, which every view writes as the join pins' `max_transition`. Delays in ps at an input slew of 40 ps:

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

![Output time from the request input against skew](mis_full_mis_tt_0p70.png)
