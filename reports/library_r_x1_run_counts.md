# Run counts of the macro

Written by `AFMATCH_WORKERS=2 python3 -m afmatch.run_counts --request requests/library/library_r_x1.toml --report reports/library_r_x1_run_counts.md` (afmatch/run_counts.py) on 2026-12-21. Every figure below comes from that run.

## Segments against whole transients at tt 0.70 V

We characterise the `req_in` table of `afm_n20_x1_a_nand2xp5_r` (`requests/library/library_r_x1.toml`) at tt_0p70 twice in one run, one method after the other, each from an empty runs folder under a temporary directory. The segments are swept as `characterise_macro` sweeps them: the front and back segments over the 7 x 7 grid and its candidates (13 slews, 13 loads), and one whole transient per edge for the middle. The whole transients run `run_whole` at the 49 grid points for both `req_in` edges. The run used 2 workers. CPU is the user and system time of the ngspice processes, from `getrusage(RUSAGE_CHILDREN)` read before and after each method.

| method | ngspice processes | transients | ngspice CPU (s) | CPU per transient (s) |
|---|---|---|---|---|
| segments | 6 | 54 | 17.9 | 0.332 |
| whole transients | 2 | 98 | 358.4 | 3.658 |

The agreement is the largest |segment table − whole transient| over the 49 grid points and both `req_in` edges, with the segment table read at the grid points and no interpolation. The share is of the whole transient at the same point.

| quantity | largest difference (ps) | largest difference (%) |
|---|---|---|
| delay | 0.082 | 0.033 |
| transition | 0.026 | 0.167 |

Segments took 0.050 of the whole-transient CPU time (1/20), and every entry lies within the arc bound of 5% or 2 ps. The goal of at most a tenth of the CPU time at equal agreement is met.

## Runs of the full library

`requests/srbdhf_full.toml` lists flavours R, L and SL and drives xp33, xp5, xp67, x1, x1p5 and x2 of a 20-stage chain on pin A with the NAND2xp5 join. `AFMATCH_WORKERS=2 python3 -m afmatch.run_counts --request requests/library/library_r_x1.toml --report reports/library_r_x1_run_counts.md` expands it into 18 requests, checks each as `request.load` does, and counts 432 macros, one per flavour, drive, corner and voltage. The voltages are 0.45, 0.55, 0.63, 0.70, 0.77, 0.85, 0.92, 1.00 V at every corner. We took the architecture's example voltages (0.45, 0.55, 0.63, 0.70, 0.77) and added 0.85, 0.92 and 1.00 to reach the top of the range, the same eight at every corner, so each corner holds its own kit voltage.

The runs are counted from the structure of the code, not simulated. A run is one ngspice process (deck) and holds one or more transients. Decks that the run folders share are counted once. The join gate's arcs and its kit-cell runs do not depend on the chain drive at one flavour, corner and voltage, because every drive's chain cell names one template there (`delay_template_7x7_x1` at L ff, L ss, L tt, R ss, R tt, SL ff, SL ss, SL tt and `delay_template_7x7` at R ff). Crossing decks are counted as zero, since refinement has added no crossing in any run so far. For comparison, the whole-transient method runs 98 transients per macro and point and the join arcs of every macro on the grid alone, without refinement.

| part | segments: decks | segments: transients | whole transients: decks | whole transients: transients |
|---|---|---|---|---|
| req_in front segments | 864 | 11,232 |  |  |
| req_in middle | 864 | 864 |  |  |
| req_in back segments | 864 | 11,232 |  |  |
| req_in whole transients |  |  | 864 | 42,336 |
| join arcs | 288 | 19,152 | 864 | 42,336 |
| kit cells | 3,456 | 229,824 | 3,456 | 229,824 |
| total | 6,336 | 272,304 | 5,184 | 314,496 |

The architecture's Scale section gives about 77,000 runs by whole transients and 22,000 by segments. Counted here, the `req_in` and join-arc transients come to 84,672 and 42,480, and the kit cells add 229,824 to either.

As an estimate at the tt 0.70 V cost per run measured above (17.9 s and 358.4 s a macro), the `req_in` runs of the 432 macros would take 2.1 CPU-hours by segments and 43.0 by whole transients. The join-arc and kit-cell runs are left out of that estimate, as the measurement above does not hold them. Lower voltages run longer (one 20-stage transient takes 10 s at 0.70 V and 38 s at 0.40 V, as the architecture notes), so the real figure is higher.
