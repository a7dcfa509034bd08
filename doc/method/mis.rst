Skew at the join
================

The skew sweep at the join (``afmatch mis``, ``afmatch/mis/sweep.py``) runs at each point of the request's
``mis_points``, by default its first point. It takes each gate of ``mis_gates`` with the pairs and side inputs of
``mis.sweep.PAIRS``. The request pin is driven by a chain stage whose input is the front segment's
stage-4 edge (``macro.rst``). The join pin is driven by the driver waveform at each slew of the macro's grid, and the
output carries each load of it.

Skew sweep
----------

Skew is the join pin's 50% crossing minus the request pin's. It is swept over the request's ``skew_window_ps`` and
2.5 times past it on each side, in 2.5 ps steps within 20 ps of zero and 10 ps beyond. Gates in ``mis_reduced`` are
swept at the first, middle and last slew and load only.

For the four edge pairs, a switching output gives its time from each input and its slew, and a glitch its peak and
width, the glitch swept over the stated window only. Inside the window the middle of every 10 ps interval is run too,
and up to six of them per sweep are kept where linear interpolation misses by more than half the bound.

A switching run stops, as the kit-cell runs do, once both inputs have crossed 50%, the join edge has ended and the
output is within 2% of VDD of its new rail. A glitch run stops once its output is back within 2% of VDD of its start,
looked for from 1.5 request-alone settling times after that. A run whose output does not end within 2% of VDD of the
rail it should end at fails the sweep.

Side model and playback
-----------------------

The side model is that sweep as CSV (``build/NAME/mis/side_model_GATE_POINT.csv``), linear in skew along each sweep
and bilinear in slew and load.

Playback runs the same circuit at skews, slews and loads that the sweep did not use, at least 10 ps from zero and
where the predictions at +s and −s differ by more than twice the bound. It holds the output time from the request
input to 5% of the delay from the deciding input or 2 ps. The deciding input is the later one where both inputs must
switch and the earlier one where either alone switches the output.

Late and early views
--------------------

The late and early views (``mis.views.view_model``) keep the plain view's header, pins and grid. A pin decides at
the skews of the window where it is the deciding input, zero skew counting for both.

- The request arc is the plain arc moved, at each load, by the greatest (late) or least (early) change of the output
  time from the request against the request alone. That change is taken over the swept skews of the window where the
  request decides and the swept join-pin slews up to ``join_slew_limit_ps``, the request alone giving no change.
- The join arc at each slew and load is the greatest or least of its plain value and the delay from the join pin at
  the skews where the join decides.
- Transitions are taken the same way over the same points.
- Every table is then moved by its interpolation margin, up in the late view and down in the early
  (``mis.views.bound_interpolation``), because STA interpolates linearly between grid points and the delay is
  curved there. Along each axis, an interval of width h takes h²/8 times the greatest curvature of the wrong sign,
  concave for late and convex for early, among the second divided differences of the two grid triples that hold
  it. That is the most by which linear interpolation of a function of that curvature falls short, at the
  interval's middle. Each grid point takes the greater margin of its two intervals, and the margins of the two
  axes add. The margin comes from the table's own values; no further run is made for it.

Every view writes the limit as the join pins' ``max_transition``.

Check of the views
------------------

The views' check (``mis.check.check_views``) runs the back segment directly at 32 skews across the window, 1.25 ps
off the sweep's steps. It runs these points:

- for the join arc, join-pin slews and loads off the grid, inside it and in its last interval
- for the request arc, loads off the grid, inside and in the last interval, with the join edge at the fastest slew and
  at the limit, the ends of the range that the request arc is taken over

Each input alone is run too. The request goes through the sweep's single-input deck, and the join pin is run as the
plain view's join arc is characterised.

Each view entry, delay and transition, must lie within 5% or 2 ps of the direct greatest or least. Every direct
output time at a join-pin slew up to the limit must lie between the early and late arrivals built from the views as
STA builds them, each input's arrival plus its arc, the least and the greatest. Every run of the check starts from
rest. A request edge that follows the previous one closely runs faster than the tables. Such an edge fails: a falling
request soon after a rising one, with the join edge just behind it at the join gate, gives an output before the early
arrival. Past the limit STA flags the join pin's ``max_transition``, and a slow join edge booked on the request arc
lies outside the views by design (finding R14 of ``doc/design_review.rst``).

OpenSTA then reads the late view with ``read_liberty -max`` and the early with ``-min`` (``sta/time_views.tcl``,
``mis.check.time_views``). It times the macro for each ``req_in`` edge, with the join pin switching the way the last
stage does, the same as ``req_in`` at an even length and the opposite at an odd one. The join edge is at the limit
and reaches the join gate 10 ps from the request on the side where the request decides: before it where the later
input decides, after it where the earlier does. A first whole-macro run with the request alone, the join pin held
where it does not control the output, gives the request's arrival at the join gate. The whole macro in ngspice with
both edges must fall between the two arrivals, with no warning from OpenSTA.

At a point where playback or any part of this check misses, the late and early libraries are moved from
``build/NAME/lib/`` to ``build/NAME/left_out/`` and named on stderr and in the report, so that they are not among
the written libraries. A later run at which the point passes drops the left-out copy.

The package holds the sweep and its decks (``sweep.py``), the side model (``side.py``), playback (``playback.py``),
the views (``views.py``), their check and the OpenSTA comparison (``check.py``) and the report (``report.py``), one
section of it per point, with a summary table in ``build/NAME/mis/summary.csv``.

Results
-------

CI runs ``afmatch mis requests/ci.toml`` on ``afm_n20_xp5_a_nand2xp5_r`` at tt 0.70 V (``reports/ci_mis.md``). The
closest direct output time to an arrival is given in the results table of ``README.md``. The run of
``requests/mis_full.toml`` is made outside CI.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - MIS playback of the five join gates at unseen skews, NAND2xp5 also off the grid in slew and load
     - 55 of 55 points within 5% of the delay from the deciding input or 2 ps, the furthest +3.99 ps against 8.27 ps
       (NAND2xp5 both falling, 240 ps, 34.56 fF, +26.25 ps)
     - ``afmatch mis requests/ci.toml``
   * - MIS playback of the five join gates swept on the full 7 × 7 grid, each played back off the grid in slew and
       load, inside it and in its last interval
     - 61 of 61 points within 5% of the delay from the deciding input or 2 ps, the furthest +4.46 ps against 8.32 ps
       (OAI21xp5 A1 and B both falling with A2 low, 240 ps, 34.56 fF, +16.25 ps), and the smallest gap between +s
       and −s 9.65 ps
     - ``afmatch mis requests/mis_full.toml`` on 2026-12-22 (``reports/mis_full_mis.md``)
   * - late and early views against a direct transistor sweep of the window, join arc off the grid in slew and load,
       request arc off the grid in load
     - 32 of 32 entries, delay and transition, within 5% or 2 ps, the furthest −4.28 ps against 7.74 ps (early
       ``join_b`` rise delay at 240 ps and 34.56 fF)
     - ``afmatch mis requests/ci.toml``
   * - direct output times of that sweep before the views' interpolation margin
     - the closest 0.11 ps inside the late arrival, at 8.64 fF and +1.33 ps
     - ``afmatch mis requests/ci.toml`` on 2026-12-22
   * - OpenSTA with the late view as ``-max`` and the early as ``-min`` against the whole macro in ngspice, both
       inputs rising with the join 9.78 ps ahead of the request at the join gate, and both falling with the join
       10.19 ps behind it
     - 217.26 ps ≤ 234.08 ps ≤ 242.25 ps rising and 208.71 ps ≤ 218.52 ps ≤ 257.73 ps falling, no warning
     - ``afmatch mis requests/ci.toml`` as committed in ``reports/ci_mis.md``

Falling, the earlier input decides and STA takes the later arrival, ``join_b``'s, so the late arrival lies 39.21 ps
over ngspice. Before the views' interpolation margin, the run of 2026-12-21 gave late arrivals of 241.06 ps and
255.37 ps (36.85 ps over ngspice). ``signoff run signoff/macro.toml`` (``faults``) in ``tests/run`` catches two planted faults:

- a mirrored skew axis of the side model, caught by the MIS playback
- the views' interpolation margin applied on the wrong side (``tests/faults/margin_wrong_side.patch``), caught by the
  view check. ``afmatch mis requests/ci.toml`` on a patched copy on 2026-12-22 gave 86.47 ps against a late arrival
  of 85.06 ps at 80 ps, 8.64 fF, +1.33 ps.

On requests unlike CI's, ``afmatch mis`` on 2026-12-22 ran the views at an odd length and at two points. Every
playback point, view entry and direct output time passes on both.

- ``tests/cases/mis/l19.toml`` (R, 19 stages, NAND2xp5 join, tt 0.70 V), where the last stage and the join pin switch
  against ``req_in``, gives OpenSTA early / ngspice / late 197.27 / 207.03 / 246.23 ps with ``req_in`` rising and
  209.61 / 226.38 / 234.66 ps falling (``reports/mis_l19_mis.md``).
- ``tests/cases/mis/sl19_nor2_b.toml`` (SL, 19 stages on chain pin B, NOR2xp33 join, tt 0.55 V and ff 0.77 V) gives
  179.21 / 195.56 / 203.11 and 161.59 / 171.45 / 210.21 ps at tt 0.55 V, and 106.78 / 118.82 / 124.74 and 99.54 /
  105.20 / 134.45 ps at ff 0.77 V (``reports/mis_sl19_nor2_b_mis.md``).

The whole-macro run that places the join pin first used to hold the join pin at its final level. For a falling join
pin on a NAND2 that holds the output high, so at length 19 the run failed on its measurement. It now holds the pin
where it does not control the output, as the single-input runs do. ``afmatch liberty`` on the SL request passes our
libraries' checks, while the kit's shipped tables time its pin-B line +13.75% and +13.42% at ff 0.77 V, under
``afmatch:miss:kit_liberty/pin_b_capacitance``.

The studies also ran on the NAND2x1 line, ``tests/cases/drives/r_x1_studies.toml`` (R tt 0.70 V, the skew sweep at
the NAND2xp5 join with the late and early views, and the sigma study of ``sigma.rst``), with ``afmatch run`` on
2026-12-21 (``reports/drives_r_x1_mis.md``). Every deck converged. Every MIS playback point and view entry passes,
320 of 320 direct output times lie between the views' arrivals, and OpenSTA with the late and early views gives
250.85 ps ≤ 267.77 ps ≤ 274.82 ps against the whole macro.
