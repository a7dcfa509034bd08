# The library run

Written by `python3 -m afmatch.library_report` (afmatch/library_report.py) from signoff's `build/signoff/library_*/report.json` and afmatch's `build/library_*/timing/paths.csv`. Each flavour holds the five join gates as kit cells and the macro `afm_n20_xp5_a_nand2xp5_{flavour}` at the kit's corners. The kit median is signoff's `reference` figure over the kit cells. The arcs columns count signoff's `arcs` items at that point and name each one that did not pass. The path columns are `afmatch time`'s errors, (OpenSTA − ngspice) / ngspice, for `req_in` rising / falling, 25 ps and 3 fF, bound 10%. The verdict is signoff's last line for the whole flavour, where OPEN means that every item which failed stands in `signoff/pending`.

Runs:

- R: `afmatch run requests/library/library_r.toml` and `signoff run signoff/library_r.toml` on 2026-12-21
- L: `afmatch run requests/library/library_l.toml` and `signoff run signoff/library_l.toml` on 2026-12-21
- SL: `afmatch run requests/library/library_sl.toml` and `signoff run signoff/library_sl.toml` on 2026-12-21

| flavour | point | kit median | arcs, kit cells | arcs, macro | kit's shipped tables | our kit-cell libraries | our macro library | signoff, whole flavour |
|---|---|---|---|---|---|---|---|---|
| R | tt 0.70 V 25 C | 3.43% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +3.62% / +4.04% | -2.45% / -1.40% | -0.06% / +0.92% | OPEN |
| R | ss 0.63 V 100 C | 4.60% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +1.36% / +1.92% | -3.47% / -2.78% | -0.03% / +0.54% | OPEN |
| R | ff 0.77 V 0 C | 2.31% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +5.87% / +6.03% | -1.44% / -0.64% | -0.05% / +0.85% | OPEN |
| L | tt 0.70 V 25 C | 2.69% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +4.79% / +4.90% | -1.72% / -1.34% | -0.04% / +0.46% | OPEN |
| L | ss 0.63 V 100 C | 3.77% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +2.81% / +3.15% | -2.84% / -2.68% | -0.05% / +0.04% | OPEN |
| L | ff 0.77 V 0 C | 1.96% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +6.13% / +6.07% | -1.15% / -0.81% | -0.05% / +0.53% | OPEN |
| SL | tt 0.70 V 25 C | 2.22% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +5.93% / +5.89% | -1.00% / -1.13% | -0.04% / +0.05% | OPEN |
| SL | ss 0.63 V 100 C | 3.17% | 294 of 294 | 17 of 18, capacitance/req_in (fail) | +4.25% / +4.42% | -1.72% / -1.83% | -0.03% / -0.05% | OPEN |
| SL | ff 0.77 V 0 C | 1.76% | 294 of 294 | 18 of 18 | +6.76% / +6.57% | -0.35% / -0.51% | -0.04% / +0.12% | OPEN |
