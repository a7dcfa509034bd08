# The library run

Written by `python3 -m afmatch.library_report` (afmatch/library_report.py) from signoff's `build/signoff/library_*/report.json` and afmatch's `build/library_*/timing/paths.csv` and `pin_capacitance.csv`, and for the requests with the late and early views `build/library_*/mis/summary.csv`. Each request holds the macro `afm_n20_{drive}_a_nand2xp5_{flavour}` and its kit cells, at the kit's corners or, in the `_dvs` requests, at tt 25 C at the DVS voltages 0.45 to 0.65 V, and the xp5 and DVS requests of each flavour also the five join gates. The kit ships tables only at its corners' own voltages, so there is no kit median at the DVS voltages. signoff judges the macro in `signoff/NAME.toml`, where our pin capacitance is declared as a definition of its own, and the kit cells in `signoff/NAME_cells.toml`, where it compares their pin capacitance. The kit median is signoff's `reference` figure over the request's kit cells. The arcs columns count signoff's `arcs` items at that point and name each one that did not pass. The pin-capacitance column is `afmatch time`'s furthest error of a written macro input capacitance from the delay-matched load, (written − matched) / matched over every input pin and edge, bound 4%. The path columns are `afmatch time`'s errors, (OpenSTA − ngspice) / ngspice, for `req_in` rising / falling, 25 ps and 3 fF, bound 10%. The MIS columns are `afmatch mis`'s: the late and early view entries against the sweep's output times at skews that it did not run, bound 5% of the delay from the deciding input or 2 ps, and OpenSTA's early and late arrivals at `req_out` against the whole macro in ngspice, for each `req_in` edge with the join pin 10 ps on the side where the request decides. The verdicts are signoff's last lines, where OPEN means that every item which failed stands in `signoff/pending`.

Runs:

- library_r_xp33: `afmatch liberty` on `requests/library/library_r_xp33.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_r_xp33.toml` and `signoff run signoff/library_r_xp33_cells.toml` (signoff's reports of 2026-12-22)
- library_r: `afmatch liberty` and `afmatch mis` on `requests/library/library_r.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_r.toml` and `signoff run signoff/library_r_cells.toml` (signoff's reports of 2026-12-22)
- library_r_dvs: `afmatch liberty` and `afmatch mis` on `requests/library/library_r_dvs.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_r_dvs.toml` and `signoff run signoff/library_r_dvs_cells.toml` (signoff's reports of 2026-12-22)
- library_r_xp67: `afmatch liberty` on `requests/library/library_r_xp67.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_r_xp67.toml` and `signoff run signoff/library_r_xp67_cells.toml` (signoff's reports of 2026-12-22)
- library_r_x1: `afmatch liberty` on `requests/library/library_r_x1.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_r_x1.toml` and `signoff run signoff/library_r_x1_cells.toml` (signoff's reports of 2026-12-22)
- library_r_x1p5: `afmatch liberty` on `requests/library/library_r_x1p5.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_r_x1p5.toml` and `signoff run signoff/library_r_x1p5_cells.toml` (signoff's reports of 2026-12-22)
- library_r_x2: `afmatch liberty` on `requests/library/library_r_x2.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_r_x2.toml` and `signoff run signoff/library_r_x2_cells.toml` (signoff's reports of 2026-12-22)
- library_l_xp33: `afmatch liberty` on `requests/library/library_l_xp33.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_l_xp33.toml` and `signoff run signoff/library_l_xp33_cells.toml` (signoff's reports of 2026-12-22)
- library_l: `afmatch liberty` and `afmatch mis` on `requests/library/library_l.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_l.toml` and `signoff run signoff/library_l_cells.toml` (signoff's reports of 2026-12-22)
- library_l_dvs: `afmatch liberty` and `afmatch mis` on `requests/library/library_l_dvs.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_l_dvs.toml` and `signoff run signoff/library_l_dvs_cells.toml` (signoff's reports of 2026-12-22)
- library_l_xp67: `afmatch liberty` on `requests/library/library_l_xp67.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_l_xp67.toml` and `signoff run signoff/library_l_xp67_cells.toml` (signoff's reports of 2026-12-22)
- library_l_x1: `afmatch liberty` on `requests/library/library_l_x1.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_l_x1.toml` and `signoff run signoff/library_l_x1_cells.toml` (signoff's reports of 2026-12-22)
- library_l_x1p5: `afmatch liberty` on `requests/library/library_l_x1p5.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_l_x1p5.toml` and `signoff run signoff/library_l_x1p5_cells.toml` (signoff's reports of 2026-12-22)
- library_l_x2: `afmatch liberty` on `requests/library/library_l_x2.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_l_x2.toml` and `signoff run signoff/library_l_x2_cells.toml` (signoff's reports of 2026-12-22)
- library_sl_xp33: `afmatch liberty` on `requests/library/library_sl_xp33.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_sl_xp33.toml` and `signoff run signoff/library_sl_xp33_cells.toml` (signoff's reports of 2026-12-22)
- library_sl: `afmatch liberty` and `afmatch mis` on `requests/library/library_sl.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_sl.toml` and `signoff run signoff/library_sl_cells.toml` (signoff's reports of 2026-12-22)
- library_sl_dvs: `afmatch liberty` and `afmatch mis` on `requests/library/library_sl_dvs.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_sl_dvs.toml` and `signoff run signoff/library_sl_dvs_cells.toml` (signoff's reports of 2026-12-22)
- library_sl_xp67: `afmatch liberty` on `requests/library/library_sl_xp67.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_sl_xp67.toml` and `signoff run signoff/library_sl_xp67_cells.toml` (signoff's reports of 2026-12-22)
- library_sl_x1: `afmatch liberty` on `requests/library/library_sl_x1.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_sl_x1.toml` and `signoff run signoff/library_sl_x1_cells.toml` (signoff's reports of 2026-12-22)
- library_sl_x1p5: `afmatch liberty` on `requests/library/library_sl_x1p5.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_sl_x1p5.toml` and `signoff run signoff/library_sl_x1p5_cells.toml` (signoff's reports of 2026-12-22)
- library_sl_x2: `afmatch liberty` on `requests/library/library_sl_x2.toml`, the parts of `afmatch run` that it asks for, `signoff run signoff/library_sl_x2.toml` and `signoff run signoff/library_sl_x2_cells.toml` (signoff's reports of 2026-12-22)

## By request

Each figure's range over the request's points and, for the path checks, both `req_in` edges.

| flavour | drive | points | kit median | arcs, kit cells | arcs, macro | macro pin capacitance | kit's shipped tables | our kit-cell libraries | our macro library | MIS view entries within bound | MIS in OpenSTA | signoff, macro / kit cells | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | xp33 | tt 0.70, ss 0.63, ff 0.77 | 2.11% to 4.57% | 108 of 108 | 48 of 48 | -0.80% (req_in rise) | +0.35% to +5.28% | -2.58% to -0.15% | -0.02% to +0.94% | not asked | not asked | PASS / PASS | `library_r_xp33` |
| R | xp5 | tt 0.70, ss 0.63, ff 0.77 | 2.31% to 4.60% | 882 of 882 | 48 of 48 | -0.41% (join_b rise) | +1.36% to +6.03% | -2.57% to -0.01% | -0.06% to +0.92% | 96 of 96, furthest -4.28 ps (bound 7.74) at tt_0p70 | 6 of 6 req_in edges inside, ngspice 6.8 to 42.3 ps from a view | PASS / PASS | `library_r` |
| R | xp5 | tt 0.45, tt 0.50, tt 0.55, tt 0.60, tt 0.65 | none, no kit tables | 1470 of 1470 | 80 of 80 | -0.47% (req_in fall) | not run | -5.71% to -1.40% | -0.05% to +1.30% | 160 of 160, furthest -4.38 ps (bound 8.64) at tt_0p65 | 10 of 10 req_in edges inside, ngspice 8.8 to 50.8 ps from a view | PASS / PASS | `library_r_dvs` |
| R | xp67 | tt 0.70, ss 0.63, ff 0.77 | 2.11% to 4.50% | 108 of 108 | 48 of 48 | +0.66% (req_in rise) | +2.60% to +7.13% | -4.75% to -0.95% | -0.08% to +1.81% | not asked | not asked | PASS / PASS | `library_r_xp67` |
| R | x1 | tt 0.70, ss 0.63, ff 0.77 | 2.07% to 4.49% | 108 of 108 | 48 of 48 | +1.18% (req_in rise) | +2.06% to +6.35% | -4.15% to -0.66% | -0.09% to +1.81% | not asked | not asked | PASS / PASS | `library_r_x1` |
| R | x1p5 | tt 0.70, ss 0.63, ff 0.77 | 1.99% to 4.46% | 108 of 108 | 48 of 48 | +1.67% (req_in rise) | +2.08% to +6.31% | -3.52% to +0.04% | -0.10% to +1.45% | not asked | not asked | PASS / PASS | `library_r_x1p5` |
| R | x2 | tt 0.70, ss 0.63, ff 0.77 | 2.04% to 4.46% | 108 of 108 | 48 of 48 | +1.99% (req_in rise) | +2.24% to +6.37% | -3.37% to +0.12% | -0.11% to +1.67% | not asked | not asked | PASS / PASS | `library_r_x2` |
| L | xp33 | tt 0.70, ss 0.63, ff 0.77 | 1.82% to 3.63% | 108 of 108 | 48 of 48 | -2.10% (req_in rise) | +1.80% to +5.13% | -1.39% to +0.13% | -0.02% to +0.53% | not asked | not asked | PASS / PASS | `library_l_xp33` |
| L | xp5 | tt 0.70, ss 0.63, ff 0.77 | 1.96% to 3.77% | 882 of 882 | 48 of 48 | -1.81% (req_in rise) | +2.81% to +6.13% | -1.25% to +0.34% | -0.05% to +0.52% | 96 of 96, furthest -2.59 ps (bound 4.46) at ff_0p77 | 6 of 6 req_in edges inside, ngspice 5.3 to 37.8 ps from a view | PASS / PASS | `library_l` |
| L | xp5 | tt 0.45, tt 0.50, tt 0.55, tt 0.60, tt 0.65 | none, no kit tables | 1470 of 1470 | 80 of 80 | -0.43% (req_in fall) | not run | -3.95% to -0.59% | -0.06% to +0.59% | 160 of 160, furthest -3.90 ps (bound 6.82) at tt_0p65 | 10 of 10 req_in edges inside, ngspice 6.9 to 45.1 ps from a view | PASS / PASS | `library_l_dvs` |
| L | xp67 | tt 0.70, ss 0.63, ff 0.77 | 1.78% to 3.60% | 108 of 108 | 48 of 48 | +1.61% (req_in rise) | +3.65% to +6.97% | -3.34% to -0.69% | -0.07% to +1.11% | not asked | not asked | PASS / PASS | `library_l_xp67` |
| L | x1 | tt 0.70, ss 0.63, ff 0.77 | 1.82% to 3.59% | 108 of 108 | 48 of 48 | +2.24% (req_in rise) | +3.31% to +6.31% | -2.73% to +0.06% | -0.08% to +1.11% | not asked | not asked | PASS / PASS | `library_l_x1` |
| L | x1p5 | tt 0.70, ss 0.63, ff 0.77 | 1.97% to 3.45% | 108 of 108 | 48 of 48 | +1.58% (req_in rise) | +3.57% to +6.46% | -1.34% to +1.38% | -0.09% to +0.86% | not asked | not asked | PASS / PASS | `library_l_x1p5` |
| L | x2 | tt 0.70, ss 0.63, ff 0.77 | 1.81% to 3.54% | 108 of 108 | 48 of 48 | -1.94% (req_in rise) | +3.62% to +6.61% | -1.19% to +1.53% | -0.09% to +1.00% | not asked | not asked | PASS / PASS | `library_l_x2` |
| SL | xp33 | tt 0.70, ss 0.63, ff 0.77 | 1.60% to 3.01% | 108 of 108 | 48 of 48 | -3.21% (req_in rise) | +3.76% to +5.96% | +0.25% to +0.84% | -0.04% to +0.12% | not asked | not asked | PASS / PASS | `library_sl_xp33` |
| SL | xp5 | tt 0.70, ss 0.63, ff 0.77 | 1.76% to 3.17% | 882 of 882 | 48 of 48 | -2.65% (req_in rise) | +4.25% to +6.76% | +0.45% to +1.10% | -0.06% to +0.11% | 96 of 96, furthest -2.02 ps (bound 3.75) at ff_0p77 | 6 of 6 req_in edges inside, ngspice 4.4 to 33.7 ps from a view | PASS / PASS | `library_sl` |
| SL | xp5 | tt 0.45, tt 0.50, tt 0.55, tt 0.60, tt 0.65 | none, no kit tables | 1470 of 1470 | 80 of 80 | -2.09% (req_in rise) | not run | -2.19% to +0.53% | -0.05% to +0.05% | 160 of 160, furthest -3.75 ps (bound 6.65) at tt_0p55 | 10 of 10 req_in edges inside, ngspice 5.7 to 39.8 ps from a view | PASS / PASS | `library_sl_dvs` |
| SL | xp67 | tt 0.70, ss 0.63, ff 0.77 | 1.56% to 2.96% | 108 of 108 | 48 of 48 | -1.45% (req_in rise) | +5.65% to +8.28% | -1.25% to +0.04% | -0.06% to +0.39% | not asked | not asked | PASS / PASS | `library_sl_xp67` |
| SL | x1 | tt 0.70, ss 0.63, ff 0.77 | 1.66% to 2.97% | 108 of 108 | 48 of 48 | -1.40% (req_in rise) | +4.84% to +7.38% | -0.65% to +0.79% | -0.06% to +0.37% | not asked | not asked | PASS / PASS | `library_sl_x1` |
| SL | x1p5 | tt 0.70, ss 0.63, ff 0.77 | 1.90% to 2.96% | 108 of 108 | 48 of 48 | -1.85% (req_in rise) | +4.90% to +7.38% | +0.94% to +2.48% | -0.09% to +0.25% | not asked | not asked | PASS / PASS | `library_sl_x1p5` |
| SL | x2 | tt 0.70, ss 0.63, ff 0.77 | 1.62% to 2.92% | 108 of 108 | 48 of 48 | -2.19% (req_in rise) | +5.12% to +7.68% | +1.09% to +2.35% | -0.09% to +0.31% | not asked | not asked | PASS / PASS | `library_sl_x2` |

## By point

| flavour | drive | point | kit median | arcs, kit cells | arcs, macro | macro pin capacitance | kit's shipped tables | our kit-cell libraries | our macro library | MIS view entries within bound | MIS in OpenSTA, req_in early / ngspice / late (ps) | signoff, macro / kit cells |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | xp33 | tt 0.70 V 25 C | 3.38% | 36 of 36 | 16 of 16 | -0.43% (req_in rise) | +2.75% / +3.18% | -2.36% / -1.11% | -0.02% / +0.94% | not asked | not asked | PASS / PASS |
| R | xp33 | ss 0.63 V 100 C | 4.57% | 36 of 36 | 16 of 16 | -0.42% (req_in fall) | +0.35% / +0.87% | -2.58% / -1.78% | +0.01% / +0.54% | not asked | not asked | PASS / PASS |
| R | xp33 | ff 0.77 V 0 C | 2.11% | 36 of 36 | 16 of 16 | -0.80% (req_in rise) | +5.01% / +5.28% | -1.17% / -0.15% | -0.02% / +0.84% | not asked | not asked | PASS / PASS |
| R | xp5 | tt 0.70 V 25 C | 3.43% | 294 of 294 | 16 of 16 | -0.32% (join_b rise) | +3.62% / +4.04% | -1.79% / -0.74% | -0.06% / +0.92% | 32 of 32, furthest -4.28 ps (bound 7.74) | rise 217.3 / 234.1 / 242.2; fall 208.7 / 218.5 / 257.7 | PASS / PASS |
| R | xp5 | ss 0.63 V 100 C | 4.60% | 294 of 294 | 16 of 16 | -0.24% (req_in fall) | +1.36% / +1.92% | -2.57% / -1.88% | -0.03% / +0.54% | 32 of 32, furthest +1.56 ps (bound 5.92) | rise 330.1 / 347.5 / 356.2; fall 314.7 / 327.9 / 370.3 | PASS / PASS |
| R | xp5 | ff 0.77 V 0 C | 2.31% | 294 of 294 | 16 of 16 | -0.41% (join_b rise) | +5.87% / +6.03% | -0.81% / -0.01% | -0.05% / +0.85% | 32 of 32, furthest -3.38 ps (bound 9.28) | rise 155.5 / 169.6 / 176.4; fall 150.4 / 157.4 / 191.3 | PASS / PASS |
| R | xp5 | tt 0.45 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.47% (req_in fall) | not run | -5.71% / -4.44% | +0.01% / +1.30% | 32 of 32, furthest +1.27 ps (bound 10.50) | rise 650.2 / 668.8 / 678.9; fall 614.1 / 637.6 / 688.5 | PASS / PASS |
| R | xp5 | tt 0.50 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.47% (req_in fall) | not run | -4.68% / -3.39% | +0.01% / +1.24% | 32 of 32, furthest -0.56 ps (bound 3.26) | rise 457.5 / 477.8 / 487.9; fall 434.4 / 453.4 / 500.9 | PASS / PASS |
| R | xp5 | tt 0.55 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.42% (req_in fall) | not run | -3.82% / -2.55% | -0.01% / +1.17% | 32 of 32, furthest -0.63 ps (bound 2.54) | rise 352.6 / 373.0 / 382.7; fall 336.0 / 351.5 / 396.9 | PASS / PASS |
| R | xp5 | tt 0.60 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.38% (req_in fall) | not run | -3.22% / -1.97% | -0.03% / +1.08% | 32 of 32, furthest -3.92 ps (bound 9.85) | rise 288.7 / 308.4 / 317.7; fall 276.0 / 289.0 / 333.0 | PASS / PASS |
| R | xp5 | tt 0.65 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.28% (req_in fall) | not run | -2.56% / -1.40% | -0.05% / +0.99% | 32 of 32, furthest -4.38 ps (bound 8.64) | rise 246.7 / 265.0 / 273.8; fall 236.4 / 247.6 / 289.3 | PASS / PASS |
| R | xp67 | tt 0.70 V 25 C | 3.35% | 36 of 36 | 16 of 16 | +0.35% (req_in rise) | +4.84% / +5.41% | -4.31% / -2.35% | -0.07% / +1.81% | not asked | not asked | PASS / PASS |
| R | xp67 | ss 0.63 V 100 C | 4.50% | 36 of 36 | 16 of 16 | +0.66% (req_in rise) | +2.60% / +3.20% | -4.75% / -3.45% | -0.05% / +1.23% | not asked | not asked | PASS / PASS |
| R | xp67 | ff 0.77 V 0 C | 2.11% | 36 of 36 | 16 of 16 | -0.42% (join_b rise) | +6.79% / +7.13% | -2.67% / -0.95% | -0.08% / +1.62% | not asked | not asked | PASS / PASS |
| R | x1 | tt 0.70 V 25 C | 3.34% | 36 of 36 | 16 of 16 | +0.93% (req_in rise) | +4.28% / +4.87% | -3.61% / -1.70% | -0.09% / +1.81% | not asked | not asked | PASS / PASS |
| R | x1 | ss 0.63 V 100 C | 4.49% | 36 of 36 | 16 of 16 | +1.18% (req_in rise) | +2.06% / +2.69% | -4.15% / -2.86% | -0.06% / +1.24% | not asked | not asked | PASS / PASS |
| R | x1 | ff 0.77 V 0 C | 2.07% | 36 of 36 | 16 of 16 | +0.84% (req_in rise) | +6.04% / +6.35% | -2.22% / -0.66% | -0.08% / +1.63% | not asked | not asked | PASS / PASS |
| R | x1p5 | tt 0.70 V 25 C | 3.28% | 36 of 36 | 16 of 16 | +1.36% (req_in rise) | +4.12% / +4.54% | -2.79% / -1.39% | -0.10% / +1.45% | not asked | not asked | PASS / PASS |
| R | x1p5 | ss 0.63 V 100 C | 4.46% | 36 of 36 | 16 of 16 | +1.67% (req_in rise) | +2.08% / +2.64% | -3.52% / -2.61% | -0.08% / +0.94% | not asked | not asked | PASS / PASS |
| R | x1p5 | ff 0.77 V 0 C | 1.99% | 36 of 36 | 16 of 16 | +1.32% (req_in rise) | +6.14% / +6.31% | -1.06% / +0.04% | -0.10% / +1.31% | not asked | not asked | PASS / PASS |
| R | x2 | tt 0.70 V 25 C | 3.33% | 36 of 36 | 16 of 16 | +1.63% (req_in rise) | +4.28% / +4.86% | -2.82% / -1.11% | -0.11% / +1.67% | not asked | not asked | PASS / PASS |
| R | x2 | ss 0.63 V 100 C | 4.46% | 36 of 36 | 16 of 16 | +1.99% (req_in rise) | +2.24% / +2.89% | -3.37% / -2.23% | -0.08% / +1.11% | not asked | not asked | PASS / PASS |
| R | x2 | ff 0.77 V 0 C | 2.04% | 36 of 36 | 16 of 16 | +1.65% (req_in rise) | +6.11% / +6.37% | -1.24% / +0.12% | -0.10% / +1.50% | not asked | not asked | PASS / PASS |
| L | xp33 | tt 0.70 V 25 C | 2.63% | 36 of 36 | 16 of 16 | -1.24% (req_in rise) | +3.52% / +3.79% | -1.23% / -0.65% | -0.02% / +0.45% | not asked | not asked | PASS / PASS |
| L | xp33 | ss 0.63 V 100 C | 3.63% | 36 of 36 | 16 of 16 | -0.59% (req_in rise) | +1.80% / +2.16% | -1.39% / -1.14% | -0.01% / +0.06% | not asked | not asked | PASS / PASS |
| L | xp33 | ff 0.77 V 0 C | 1.82% | 36 of 36 | 16 of 16 | -2.10% (req_in rise) | +5.02% / +5.13% | -0.29% / +0.13% | -0.02% / +0.53% | not asked | not asked | PASS / PASS |
| L | xp5 | tt 0.70 V 25 C | 2.69% | 294 of 294 | 16 of 16 | -0.60% (req_in rise) | +4.79% / +4.90% | -0.51% / -0.13% | -0.04% / +0.45% | 32 of 32, furthest -3.53 ps (bound 6.26) | rise 169.6 / 182.4 / 188.8; fall 164.1 / 171.6 / 205.4 | PASS / PASS |
| L | xp5 | ss 0.63 V 100 C | 3.77% | 294 of 294 | 16 of 16 | -0.18% (join_b rise) | +2.81% / +3.15% | -1.25% / -1.12% | -0.05% / +0.04% | 32 of 32, furthest -3.56 ps (bound 9.02) | rise 243.5 / 258.0 / 265.5; fall 234.0 / 243.7 / 281.5 | PASS / PASS |
| L | xp5 | ff 0.77 V 0 C | 1.96% | 294 of 294 | 16 of 16 | -1.81% (req_in rise) | +6.13% / +6.07% | +0.02% / +0.34% | -0.05% / +0.52% | 32 of 32, furthest -2.59 ps (bound 4.46) | rise 127.8 / 138.2 / 143.5; fall 124.4 / 130.1 / 158.9 | PASS / PASS |
| L | xp5 | tt 0.45 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.43% (req_in fall) | not run | -3.95% / -3.19% | -0.01% / +0.59% | 32 of 32, furthest +1.51 ps (bound 6.11) | rise 360.6 / 379.5 / 388.8; fall 345.4 / 361.0 / 406.2 | PASS / PASS |
| L | xp5 | tt 0.50 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.38% (req_in fall) | not run | -3.34% / -2.58% | -0.04% / +0.55% | 32 of 32, furthest -3.75 ps (bound 10.02) | rise 286.8 / 305.0 / 313.8; fall 275.5 / 288.3 / 331.8 | PASS / PASS |
| L | xp5 | tt 0.55 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.27% (req_in fall) | not run | -2.62% / -1.92% | -0.05% / +0.51% | 32 of 32, furthest -4.34 ps (bound 8.60) | rise 240.3 / 257.0 / 265.3; fall 231.4 / 242.1 / 283.0 | PASS / PASS |
| L | xp5 | tt 0.60 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.27% (join_b rise) | not run | -1.76% / -1.16% | -0.06% / +0.49% | 32 of 32, furthest -4.23 ps (bound 7.58) | rise 208.8 / 224.0 / 231.6; fall 201.4 / 210.7 / 248.9 | PASS / PASS |
| L | xp5 | tt 0.65 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.29% (join_b rise) | not run | -1.07% / -0.59% | -0.05% / +0.47% | 32 of 32, furthest -3.90 ps (bound 6.82) | rise 186.3 / 200.2 / 207.1; fall 180.0 / 188.3 / 223.9 | PASS / PASS |
| L | xp67 | tt 0.70 V 25 C | 2.56% | 36 of 36 | 16 of 16 | +1.02% (req_in rise) | +5.63% / +5.89% | -2.78% / -1.65% | -0.07% / +1.03% | not asked | not asked | PASS / PASS |
| L | xp67 | ss 0.63 V 100 C | 3.60% | 36 of 36 | 16 of 16 | +1.61% (req_in rise) | +3.65% / +3.99% | -3.34% / -2.85% | -0.06% / +0.36% | not asked | not asked | PASS / PASS |
| L | xp67 | ff 0.77 V 0 C | 1.78% | 36 of 36 | 16 of 16 | -0.80% (join_b rise) | +6.97% / +6.96% | -1.64% / -0.69% | -0.05% / +1.11% | not asked | not asked | PASS / PASS |
| L | x1 | tt 0.70 V 25 C | 2.55% | 36 of 36 | 16 of 16 | +1.57% (req_in rise) | +5.00% / +5.18% | -2.20% / -1.19% | -0.08% / +1.04% | not asked | not asked | PASS / PASS |
| L | x1 | ss 0.63 V 100 C | 3.59% | 36 of 36 | 16 of 16 | +2.24% (req_in rise) | +3.31% / +3.66% | -2.73% / -2.27% | -0.07% / +0.35% | not asked | not asked | PASS / PASS |
| L | x1 | ff 0.77 V 0 C | 1.82% | 36 of 36 | 16 of 16 | +1.16% (req_in rise) | +6.31% / +6.28% | -0.81% / +0.06% | -0.06% / +1.11% | not asked | not asked | PASS / PASS |
| L | x1p5 | tt 0.70 V 25 C | 2.56% | 36 of 36 | 16 of 16 | +0.95% (req_in fall) | +5.17% / +5.18% | -0.62% / +0.01% | -0.08% / +0.79% | not asked | not asked | PASS / PASS |
| L | x1p5 | ss 0.63 V 100 C | 3.45% | 36 of 36 | 16 of 16 | +1.58% (req_in rise) | +3.57% / +3.83% | -1.34% / -1.13% | -0.09% / +0.19% | not asked | not asked | PASS / PASS |
| L | x1p5 | ff 0.77 V 0 C | 1.97% | 36 of 36 | 16 of 16 | +1.02% (req_in fall) | +6.46% / +6.34% | +0.80% / +1.38% | -0.08% / +0.86% | not asked | not asked | PASS / PASS |
| L | x2 | tt 0.70 V 25 C | 2.49% | 36 of 36 | 16 of 16 | +1.10% (req_in fall) | +5.13% / +5.26% | -0.75% / +0.14% | -0.09% / +0.92% | not asked | not asked | PASS / PASS |
| L | x2 | ss 0.63 V 100 C | 3.54% | 36 of 36 | 16 of 16 | +1.45% (req_in rise) | +3.62% / +3.96% | -1.19% / -0.81% | -0.09% / +0.26% | not asked | not asked | PASS / PASS |
| L | x2 | ff 0.77 V 0 C | 1.81% | 36 of 36 | 16 of 16 | -1.94% (req_in rise) | +6.61% / +6.51% | +0.77% / +1.53% | -0.08% / +1.00% | not asked | not asked | PASS / PASS |
| SL | xp33 | tt 0.70 V 25 C | 2.11% | 36 of 36 | 16 of 16 | -2.68% (req_in rise) | +4.68% / +4.78% | +0.33% / +0.25% | -0.01% / +0.05% | not asked | not asked | PASS / PASS |
| SL | xp33 | ss 0.63 V 100 C | 3.01% | 36 of 36 | 16 of 16 | -2.33% (req_in rise) | +3.76% / +4.02% | +0.46% / +0.42% | -0.01% / -0.04% | not asked | not asked | PASS / PASS |
| SL | xp33 | ff 0.77 V 0 C | 1.60% | 36 of 36 | 16 of 16 | -3.21% (req_in rise) | +5.96% / +5.88% | +0.84% / +0.67% | -0.02% / +0.12% | not asked | not asked | PASS / PASS |
| SL | xp5 | tt 0.70 V 25 C | 2.22% | 294 of 294 | 16 of 16 | -2.30% (req_in rise) | +5.93% / +5.89% | +0.86% / +0.69% | -0.04% / +0.05% | 32 of 32, furthest -2.71 ps (bound 5.20) | rise 140.7 / 150.8 / 156.1; fall 136.7 / 142.4 / 171.8 | PASS / PASS |
| SL | xp5 | ss 0.63 V 100 C | 3.17% | 294 of 294 | 16 of 16 | -1.68% (req_in rise) | +4.25% / +4.42% | +0.62% / +0.45% | -0.03% / -0.06% | 32 of 32, furthest -3.38 ps (bound 7.42) | rise 194.3 / 206.3 / 212.6; fall 187.6 / 194.7 / 228.4 | PASS / PASS |
| SL | xp5 | ff 0.77 V 0 C | 1.76% | 294 of 294 | 16 of 16 | -2.65% (req_in rise) | +6.76% / +6.57% | +1.10% / +0.91% | -0.04% / +0.11% | 32 of 32, furthest -2.02 ps (bound 3.75) | rise 110.3 / 118.6 / 123.3; fall 107.8 / 112.2 / 138.0 | PASS / PASS |
| SL | xp5 | tt 0.45 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | +0.29% (req_in rise) | not run | -2.19% / -2.02% | -0.05% / +0.01% | 32 of 32, furthest -4.20 ps (bound 8.65) | rise 239.1 / 254.3 / 262.1; fall 230.7 / 241.0 / 280.8 | PASS / PASS |
| SL | xp5 | tt 0.50 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.19% (join_b rise) | not run | -1.32% / -1.26% | -0.05% / +0.01% | 32 of 32, furthest -4.10 ps (bound 7.49) | rise 204.3 / 218.2 / 225.2; fall 197.6 / 206.3 / 243.5 | PASS / PASS |
| SL | xp5 | tt 0.55 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -0.37% (req_in rise) | not run | -0.54% / -0.56% | -0.04% / +0.03% | 32 of 32, furthest -3.75 ps (bound 6.65) | rise 180.4 / 193.0 / 199.4; fall 174.7 / 182.3 / 216.9 | PASS / PASS |
| SL | xp5 | tt 0.60 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -1.10% (req_in rise) | not run | +0.08% / -0.02% | -0.04% / +0.04% | 32 of 32, furthest -3.36 ps (bound 6.03) | rise 163.1 / 174.7 / 180.7; fall 158.2 / 165.0 / 197.9 | PASS / PASS |
| SL | xp5 | tt 0.65 V 25 C | none, no kit tables | 294 of 294 | 16 of 16 | -2.09% (req_in rise) | not run | +0.53% / +0.39% | -0.04% / +0.05% | 32 of 32, furthest -3.00 ps (bound 5.56) | rise 150.3 / 161.1 / 166.7; fall 145.9 / 152.1 / 183.0 | PASS / PASS |
| SL | xp67 | tt 0.70 V 25 C | 2.05% | 36 of 36 | 16 of 16 | -0.63% (join_b rise) | +6.83% / +6.75% | -1.08% / -0.92% | -0.04% / +0.27% | not asked | not asked | PASS / PASS |
| SL | xp67 | ss 0.63 V 100 C | 2.96% | 36 of 36 | 16 of 16 | +1.35% (req_in rise) | +5.65% / +5.74% | -1.23% / -1.25% | -0.06% / -0.05% | not asked | not asked | PASS / PASS |
| SL | xp67 | ff 0.77 V 0 C | 1.56% | 36 of 36 | 16 of 16 | -1.45% (req_in rise) | +8.28% / +7.97% | -0.02% / +0.04% | -0.05% / +0.39% | not asked | not asked | PASS / PASS |
| SL | x1 | tt 0.70 V 25 C | 2.09% | 36 of 36 | 16 of 16 | -0.66% (join_b rise) | +6.18% / +6.05% | -0.15% / -0.08% | -0.05% / +0.27% | not asked | not asked | PASS / PASS |
| SL | x1 | ss 0.63 V 100 C | 2.97% | 36 of 36 | 16 of 16 | +0.76% (req_in rise) | +4.84% / +4.91% | -0.59% / -0.65% | -0.06% / -0.06% | not asked | not asked | PASS / PASS |
| SL | x1 | ff 0.77 V 0 C | 1.66% | 36 of 36 | 16 of 16 | -1.40% (req_in rise) | +7.38% / +7.10% | +0.75% / +0.79% | -0.06% / +0.37% | not asked | not asked | PASS / PASS |
| SL | x1p5 | tt 0.70 V 25 C | 2.16% | 36 of 36 | 16 of 16 | -1.83% (req_in rise) | +6.46% / +6.26% | +1.71% / +1.61% | -0.07% / +0.15% | not asked | not asked | PASS / PASS |
| SL | x1p5 | ss 0.63 V 100 C | 2.96% | 36 of 36 | 16 of 16 | -1.15% (req_in rise) | +4.95% / +4.90% | +1.16% / +0.94% | -0.07% / -0.09% | not asked | not asked | PASS / PASS |
| SL | x1p5 | ff 0.77 V 0 C | 1.90% | 36 of 36 | 16 of 16 | -1.85% (req_in rise) | +7.38% / +7.02% | +2.48% / +2.32% | -0.06% / +0.25% | not asked | not asked | PASS / PASS |
| SL | x2 | tt 0.70 V 25 C | 2.06% | 36 of 36 | 16 of 16 | -2.10% (req_in rise) | +6.47% / +6.29% | +1.41% / +1.39% | -0.07% / +0.20% | not asked | not asked | PASS / PASS |
| SL | x2 | ss 0.63 V 100 C | 2.92% | 36 of 36 | 16 of 16 | -1.38% (req_in rise) | +5.12% / +5.17% | +1.17% / +1.09% | -0.08% / -0.09% | not asked | not asked | PASS / PASS |
| SL | x2 | ff 0.77 V 0 C | 1.62% | 36 of 36 | 16 of 16 | -2.19% (req_in rise) | +7.68% / +7.36% | +2.35% / +2.31% | -0.07% / +0.31% | not asked | not asked | PASS / PASS |
