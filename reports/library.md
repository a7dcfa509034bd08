# The library run

Written by `python3 -m afmatch.library_report` (afmatch/library_report.py) from signoff's `build/signoff/library_*/report.json` and afmatch's `build/library_*/timing/paths.csv`. Each request holds the macro `afm_n20_{drive}_a_nand2xp5_{flavour}` and its kit cells at the kit's corners, and the xp5 request of each flavour also the five join gates. The kit median is signoff's `reference` figure over the request's kit cells. The arcs columns count signoff's `arcs` items at that point and name each one that did not pass. The path columns are `afmatch time`'s errors, (OpenSTA − ngspice) / ngspice, for `req_in` rising / falling, 25 ps and 3 fF, bound 10%. The verdict is signoff's last line for the whole request, where OPEN means that every item which failed stands in `signoff/pending`.

Runs:

- library_r_xp33: `afmatch run requests/library/library_r_xp33.toml` and `signoff run signoff/library_r_xp33.toml` on 2026-12-21
- library_r: `afmatch run requests/library/library_r.toml` and `signoff run signoff/library_r.toml` on 2026-12-21
- library_r_xp67: `afmatch run requests/library/library_r_xp67.toml` and `signoff run signoff/library_r_xp67.toml` on 2026-12-21
- library_r_x1: `afmatch run requests/library/library_r_x1.toml` and `signoff run signoff/library_r_x1.toml` on 2026-12-21
- library_r_x1p5: `afmatch run requests/library/library_r_x1p5.toml` and `signoff run signoff/library_r_x1p5.toml` on 2026-12-21
- library_r_x2: `afmatch run requests/library/library_r_x2.toml` and `signoff run signoff/library_r_x2.toml` on 2026-12-21
- library_l_xp33: `afmatch run requests/library/library_l_xp33.toml` and `signoff run signoff/library_l_xp33.toml` on 2026-12-21
- library_l: `afmatch run requests/library/library_l.toml` and `signoff run signoff/library_l.toml` on 2026-12-21
- library_l_xp67: `afmatch run requests/library/library_l_xp67.toml` and `signoff run signoff/library_l_xp67.toml` on 2026-12-21
- library_l_x1: `afmatch run requests/library/library_l_x1.toml` and `signoff run signoff/library_l_x1.toml` on 2026-12-21
- library_l_x1p5: `afmatch run requests/library/library_l_x1p5.toml` and `signoff run signoff/library_l_x1p5.toml` on 2026-12-21
- library_l_x2: `afmatch run requests/library/library_l_x2.toml` and `signoff run signoff/library_l_x2.toml` on 2026-12-21
- library_sl_xp33: `afmatch run requests/library/library_sl_xp33.toml` and `signoff run signoff/library_sl_xp33.toml` on 2026-12-21
- library_sl: `afmatch run requests/library/library_sl.toml` and `signoff run signoff/library_sl.toml` on 2026-12-21
- library_sl_xp67: `afmatch run requests/library/library_sl_xp67.toml` and `signoff run signoff/library_sl_xp67.toml` on 2026-12-21
- library_sl_x1: `afmatch run requests/library/library_sl_x1.toml` and `signoff run signoff/library_sl_x1.toml` on 2026-12-21
- library_sl_x1p5: `afmatch run requests/library/library_sl_x1p5.toml` and `signoff run signoff/library_sl_x1p5.toml` on 2026-12-21
- library_sl_x2: `afmatch run requests/library/library_sl_x2.toml` and `signoff run signoff/library_sl_x2.toml` on 2026-12-21

## By request

Each figure's range over the request's three corners and, for the path checks, both `req_in` edges.

| flavour | drive | kit median | arcs, kit cells | arcs, macro | kit's shipped tables | our kit-cell libraries | our macro library | signoff | run |
|---|---|---|---|---|---|---|---|---|---|
| R | xp33 | 2.11% to 4.57% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +0.35% to +5.28% | -3.18% to -0.46% | -0.02% to +0.94% | OPEN | `library_r_xp33` |
| R | xp5 | 2.31% to 4.60% | 882 of 882 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +1.36% to +6.03% | -3.47% to -0.64% | -0.06% to +0.92% | OPEN | `library_r` |
| R | xp67 | 2.11% to 4.50% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +2.60% to +7.13% | -5.71% to -1.73% | -0.08% to +1.81% | OPEN | `library_r_xp67` |
| R | x1 | 2.07% to 4.49% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +2.06% to +6.35% | -5.55% to -1.95% | -0.09% to +1.82% | OPEN | `library_r_x1` |
| R | x1p5 | 1.99% to 4.46% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +2.08% to +6.31% | -6.16% to -2.48% | -0.10% to +1.46% | OPEN | `library_r_x1p5` |
| R | x2 | 2.04% to 4.46% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +2.24% to +6.37% | -5.66% to -2.28% | -0.11% to +1.68% | OPEN | `library_r_x2` |
| L | xp33 | 1.82% to 3.63% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +1.80% to +5.13% | -2.63% to -0.51% | -0.02% to +0.53% | OPEN | `library_l_xp33` |
| L | xp5 | 1.96% to 3.77% | 882 of 882 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +2.81% to +6.13% | -2.84% to -0.81% | -0.05% to +0.53% | OPEN | `library_l` |
| L | xp67 | 1.78% to 3.60% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +3.65% to +6.97% | -5.06% to -2.05% | -0.07% to +1.11% | OPEN | `library_l_xp67` |
| L | x1 | 1.82% to 3.59% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +3.31% to +6.31% | -5.14% to -2.14% | -0.08% to +1.12% | OPEN | `library_l_x1` |
| L | x1p5 | 1.97% to 3.45% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +3.57% to +6.46% | -5.43% to -2.62% | -0.09% to +0.88% | OPEN | `library_l_x1p5` |
| L | x2 | 1.81% to 3.54% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +3.62% to +6.61% | -5.19% to -2.46% | -0.09% to +1.01% | OPEN | `library_l_x2` |
| SL | xp33 | 1.60% to 3.01% | 108 of 108 | 52 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail)) | +3.76% to +5.96% | -1.53% to -0.02% | -0.03% to +0.12% | OPEN | `library_sl_xp33` |
| SL | xp5 | 1.76% to 3.17% | 882 of 882 | 52 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail)) | +4.25% to +6.76% | -1.83% to -0.35% | -0.05% to +0.12% | OPEN | `library_sl` |
| SL | xp67 | 1.56% to 2.96% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +5.65% to +8.28% | -4.06% to -2.00% | -0.06% to +0.39% | OPEN | `library_sl_xp67` |
| SL | x1 | 1.66% to 2.97% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +4.84% to +7.38% | -4.26% to -2.12% | -0.06% to +0.38% | OPEN | `library_sl_x1` |
| SL | x1p5 | 1.90% to 2.96% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +4.90% to +7.38% | -4.54% to -2.19% | -0.09% to +0.26% | OPEN | `library_sl_x1p5` |
| SL | x2 | 1.62% to 2.92% | 108 of 108 | 51 of 54 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), ff capacitance/req_in (fail)) | +5.12% to +7.68% | -4.38% to -2.32% | -0.09% to +0.32% | OPEN | `library_sl_x2` |

## By point

| flavour | drive | point | kit median | arcs, kit cells | arcs, macro | kit's shipped tables | our kit-cell libraries | our macro library | signoff, whole request |
|---|---|---|---|---|---|---|---|---|---|
| R | xp33 | tt 0.70 V 25 C | 3.38% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +2.75% / +3.18% | -2.77% / -1.51% | -0.02% / +0.94% | OPEN |
| R | xp33 | ss 0.63 V 100 C | 4.57% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +0.35% / +0.87% | -3.18% / -2.37% | +0.01% / +0.55% | OPEN |
| R | xp33 | ff 0.77 V 0 C | 2.11% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +5.01% / +5.28% | -1.51% / -0.46% | -0.02% / +0.84% | OPEN |
| R | xp5 | tt 0.70 V 25 C | 3.43% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +3.62% / +4.04% | -2.45% / -1.40% | -0.06% / +0.92% | OPEN |
| R | xp5 | ss 0.63 V 100 C | 4.60% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +1.36% / +1.92% | -3.47% / -2.78% | -0.03% / +0.54% | OPEN |
| R | xp5 | ff 0.77 V 0 C | 2.31% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +5.87% / +6.03% | -1.44% / -0.64% | -0.05% / +0.85% | OPEN |
| R | xp67 | tt 0.70 V 25 C | 3.35% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +4.84% / +5.41% | -5.07% / -3.11% | -0.07% / +1.81% | OPEN |
| R | xp67 | ss 0.63 V 100 C | 4.50% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +2.60% / +3.20% | -5.71% / -4.39% | -0.05% / +1.23% | OPEN |
| R | xp67 | ff 0.77 V 0 C | 2.11% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.79% / +7.13% | -3.45% / -1.73% | -0.08% / +1.62% | OPEN |
| R | x1 | tt 0.70 V 25 C | 3.34% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +4.28% / +4.87% | -4.75% / -2.84% | -0.09% / +1.82% | OPEN |
| R | x1 | ss 0.63 V 100 C | 4.49% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +2.06% / +2.69% | -5.55% / -4.25% | -0.06% / +1.25% | OPEN |
| R | x1 | ff 0.77 V 0 C | 2.07% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.04% / +6.35% | -3.50% / -1.95% | -0.08% / +1.63% | OPEN |
| R | x1p5 | tt 0.70 V 25 C | 3.28% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +4.12% / +4.54% | -4.97% / -3.57% | -0.10% / +1.46% | OPEN |
| R | x1p5 | ss 0.63 V 100 C | 4.46% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +2.08% / +2.64% | -6.16% / -5.23% | -0.08% / +0.96% | OPEN |
| R | x1p5 | ff 0.77 V 0 C | 1.99% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.14% / +6.31% | -3.57% / -2.48% | -0.10% / +1.32% | OPEN |
| R | x2 | tt 0.70 V 25 C | 3.33% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +4.28% / +4.86% | -4.79% / -3.08% | -0.11% / +1.68% | OPEN |
| R | x2 | ss 0.63 V 100 C | 4.46% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +2.24% / +2.89% | -5.66% / -4.53% | -0.08% / +1.12% | OPEN |
| R | x2 | ff 0.77 V 0 C | 2.04% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.11% / +6.37% | -3.61% / -2.28% | -0.10% / +1.51% | OPEN |
| L | xp33 | tt 0.70 V 25 C | 2.63% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +3.52% / +3.79% | -2.05% / -1.41% | -0.02% / +0.45% | OPEN |
| L | xp33 | ss 0.63 V 100 C | 3.63% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +1.80% / +2.16% | -2.63% / -2.28% | -0.01% / +0.07% | OPEN |
| L | xp33 | ff 0.77 V 0 C | 1.82% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +5.02% / +5.13% | -1.00% / -0.51% | -0.02% / +0.53% | OPEN |
| L | xp5 | tt 0.70 V 25 C | 2.69% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +4.79% / +4.90% | -1.72% / -1.34% | -0.04% / +0.46% | OPEN |
| L | xp5 | ss 0.63 V 100 C | 3.77% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +2.81% / +3.15% | -2.84% / -2.68% | -0.05% / +0.04% | OPEN |
| L | xp5 | ff 0.77 V 0 C | 1.96% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +6.13% / +6.07% | -1.15% / -0.81% | -0.05% / +0.53% | OPEN |
| L | xp67 | tt 0.70 V 25 C | 2.56% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +5.63% / +5.89% | -4.10% / -2.96% | -0.07% / +1.04% | OPEN |
| L | xp67 | ss 0.63 V 100 C | 3.60% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +3.65% / +3.99% | -5.06% / -4.54% | -0.06% / +0.37% | OPEN |
| L | xp67 | ff 0.77 V 0 C | 1.78% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.97% / +6.96% | -3.01% / -2.05% | -0.05% / +1.11% | OPEN |
| L | x1 | tt 0.70 V 25 C | 2.55% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +5.00% / +5.18% | -4.16% / -3.17% | -0.08% / +1.05% | OPEN |
| L | x1 | ss 0.63 V 100 C | 3.59% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +3.31% / +3.66% | -5.14% / -4.67% | -0.07% / +0.35% | OPEN |
| L | x1 | ff 0.77 V 0 C | 1.82% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.31% / +6.28% | -2.98% / -2.14% | -0.06% / +1.12% | OPEN |
| L | x1p5 | tt 0.70 V 25 C | 2.56% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +5.17% / +5.18% | -4.10% / -3.52% | -0.08% / +0.80% | OPEN |
| L | x1p5 | ss 0.63 V 100 C | 3.45% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +3.57% / +3.83% | -5.43% / -5.25% | -0.09% / +0.20% | OPEN |
| L | x1p5 | ff 0.77 V 0 C | 1.97% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.46% / +6.34% | -3.13% / -2.62% | -0.08% / +0.88% | OPEN |
| L | x2 | tt 0.70 V 25 C | 2.49% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +5.13% / +5.26% | -4.18% / -3.38% | -0.09% / +0.94% | OPEN |
| L | x2 | ss 0.63 V 100 C | 3.54% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +3.62% / +3.96% | -5.19% / -4.84% | -0.09% / +0.27% | OPEN |
| L | x2 | ff 0.77 V 0 C | 1.81% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.61% / +6.51% | -3.12% / -2.46% | -0.08% / +1.01% | OPEN |
| SL | xp33 | tt 0.70 V 25 C | 2.11% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +4.68% / +4.78% | -1.06% / -1.03% | -0.01% / +0.06% | OPEN |
| SL | xp33 | ss 0.63 V 100 C | 3.01% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +3.76% / +4.02% | -1.53% / -1.40% | -0.01% / -0.03% | OPEN |
| SL | xp33 | ff 0.77 V 0 C | 1.60% | 36 of 36 | 18 of 18 | +5.96% / +5.88% | -0.02% / -0.10% | -0.02% / +0.12% | OPEN |
| SL | xp5 | tt 0.70 V 25 C | 2.22% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +5.93% / +5.89% | -1.00% / -1.13% | -0.04% / +0.05% | OPEN |
| SL | xp5 | ss 0.63 V 100 C | 3.17% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +4.25% / +4.42% | -1.72% / -1.83% | -0.03% / -0.05% | OPEN |
| SL | xp5 | ff 0.77 V 0 C | 1.76% | 294 of 294 | 18 of 18 | +6.76% / +6.57% | -0.35% / -0.51% | -0.04% / +0.12% | OPEN |
| SL | xp67 | tt 0.70 V 25 C | 2.05% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.83% / +6.75% | -3.25% / -3.07% | -0.04% / +0.28% | OPEN |
| SL | xp67 | ss 0.63 V 100 C | 2.96% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +5.65% / +5.74% | -4.06% / -4.03% | -0.06% / -0.05% | OPEN |
| SL | xp67 | ff 0.77 V 0 C | 1.56% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +8.28% / +7.97% | -2.06% / -2.00% | -0.05% / +0.39% | OPEN |
| SL | x1 | tt 0.70 V 25 C | 2.09% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.18% / +6.05% | -3.15% / -3.10% | -0.05% / +0.28% | OPEN |
| SL | x1 | ss 0.63 V 100 C | 2.97% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +4.84% / +4.91% | -4.21% / -4.26% | -0.06% / -0.06% | OPEN |
| SL | x1 | ff 0.77 V 0 C | 1.66% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +7.38% / +7.10% | -2.15% / -2.12% | -0.06% / +0.38% | OPEN |
| SL | x1p5 | tt 0.70 V 25 C | 2.16% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.46% / +6.26% | -3.11% / -3.25% | -0.07% / +0.16% | OPEN |
| SL | x1p5 | ss 0.63 V 100 C | 2.96% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +4.95% / +4.90% | -4.27% / -4.54% | -0.07% / -0.09% | OPEN |
| SL | x1p5 | ff 0.77 V 0 C | 1.90% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +7.38% / +7.02% | -2.19% / -2.38% | -0.06% / +0.26% | OPEN |
| SL | x2 | tt 0.70 V 25 C | 2.06% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +6.47% / +6.29% | -3.18% / -3.26% | -0.07% / +0.21% | OPEN |
| SL | x2 | ss 0.63 V 100 C | 2.92% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +5.12% / +5.17% | -4.25% / -4.38% | -0.08% / -0.09% | OPEN |
| SL | x2 | ff 0.77 V 0 C | 1.62% | 36 of 36 | 17 of 18, capacitance/req_in (fail) | +7.68% / +7.36% | -2.32% / -2.40% | -0.07% / +0.32% | OPEN |
