Path checks
===========

OpenSTA runs ``sta/time_macro.tcl`` with a 25 ps input transition and a 3 fF load. ``report_checks`` gives the path
delay for each ``req_in`` edge and ``report_dcalc`` each stage's table lookup. Three checks compare the macro's path
from ``req_in`` to ``req_out`` with ngspice, and a fourth holds the macro library's pin capacitances to a second
simulation.

Shipped-table check
-------------------

The shipped-table check runs only at the kit's corners. ``write_path_spice`` writes the path deck from a copy of the
kit netlist with the ``PM_`` subcircuits flattened into each cell. We add ``.temp``, the output load, a transient of
three STA path delays and the measurements, and run it in ngspice. The bound is 10%, the extracted-netlist bound. At
any other corner or voltage the report says why the check was not run.

Own-library and macro-library checks
------------------------------------

The own-library check times the same Verilog with our kit-cell library of that corner and voltage. The macro-library
check times a top module that holds the macro as one cell with our macro library. Both compare with one direct
ngspice run of the macro's subcircuit.

- The input is the driver waveform, rising and then falling after three STA path delays.
- Each output edge must come between its own input edge and the next, and the bound is 10%.
- Before any ngspice run, the edge that OpenSTA finds at ``req_out`` must be the one that the request's length gives.

Pin capacitance of the macro
----------------------------

``signoff`` compares a pin capacitance with the charge over the whole swing within a factor of 1.35, and ours is the
charge to the input threshold (``kit_cells.rst``). The macro configurations therefore declare it with ``[models]
differs`` and this check stands in for signoff's. The kit-cell configurations keep signoff's comparison (finding R24).

At every point, ``afmatch time`` reads each input pin's ``rise_capacitance`` and ``fall_capacitance`` from the
written macro library with liberty-parser (``afmatch/pin_load.py``, ``decks/pin_load.sp``).

- A NAND2xp5 stage on pin A drives the real pin. Its input is the driver waveform at the chain's own slew.
- For ``req_in`` the pin is stage 1 of the front segment, stages 1 to 4 loaded by stages 5 and 6 as in
  characterisation (``macro.rst``). The delay into ``req_in`` depends only on these first stages.
- For a join pin the pin is on the back segment: the last chain stage, its input held at the level that the chain
  gives for the side state, and the join gate with its other inputs held at a side state that lets the pin switch
  ``req_out``. ``req_out`` carries the grid's lightest load.
- A line shorter than eight stages, which is characterised by whole transients, is checked on the whole macro
  subcircuit in the same way.
- A twin of the stage, driven by the same source, drives a capacitor at 0.25 to 4 times the written value (nine
  loads, 0.9 to 1.1 times in steps of 0.1 near the middle).
- The delay-matched load is where the twin's delay equals the real stage's, by linear interpolation between the two
  loads around it. A run whose twin delay does not grow with its load, or whose matched load lies outside the
  sweep, fails.
- Each pin, both edges and every side state of the join gate that lets the pin switch ``req_out`` is checked. The
  bound is 4%, the error (written − matched) / matched.

Libraries left out
------------------

A kit-cell or macro library whose path check misses, or a macro library with a pin past the capacitance bound, is
moved from ``build/NAME/lib/`` to ``build/NAME/left_out/``. The report and the exit message name it with its errors,
so it is never among the written libraries (findings R19 and R24 of ``doc/design_review.rst``).
A later stage or a later ``afmatch time`` that needs the library stops with a message saying that it was left out and
where it is kept. Once the library passes again, the copy in ``left_out/`` is removed.

What a run prints
-----------------

``afmatch time``, ``afmatch liberty`` and ``afmatch run`` end with the path checks as the report has them, one row
per point, table source and ``req_in`` edge with OpenSTA, ngspice and the error, and one line with the furthest pin
capacitance. A miss on the kit's shipped tables alone still gives exit status 1, because the check missed, and the
last line then says that our libraries were written, passed every path and pin-capacitance check, and where they
are.

Results
-------

CI's path checks, from ``afmatch run requests/ci.toml`` in ``tests/run`` on 2026-12-22, are in
``reports/ci_timing.md`` for ``afm_n20_xp5_a_nand2xp5_r`` with a 25 ps input transition and a 3 fF load, and each of
their runs is named there. Our goal for the shipped-table check is 5%.

- Our kit-cell libraries lie 0.7% to 4.7% under ngspice on the chain.
- The macro library, whose segments are the chain's own edges, lies within 1.3%.
- Before the pin capacitance became the charge to the input threshold, the same check gave +6.8% to +9.9%. With that
  charge taken at the kit's fastest slew of 5 ps (before issue 31) it gave −5.15% to −1.40%.

``signoff run signoff/macro.toml`` (``faults``) in the same CI run catches two planted faults with these checks:

- ``join_b`` written with twice its capacitance (``tests/faults/join_capacitance_doubled.patch``), caught by the
  pin-capacitance check of ``afmatch time``
- the chain one stage short, caught by ``signoff``'s ``logic`` and by ``afmatch time``

Segments against the whole macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the check moved to the segments, both forms ran at CI's three points and on the four requests under "Pin
capacitance on other join gates" below, one of them at R tt 0.45 V, at each request's written capacitance (``python3 tests/cases/review/pin_load_forms.py`` on
2026-12-22, ``reports/pin_load_forms.md``). The segment's matched load lies within 0.028% of the whole macro's at
every pin, edge and side state (the furthest ``join_b`` falling at R tt 0.45 V), against a limit of 0.5%.
``tests/test_pin_load.py`` repeats the comparison on the CI macro at tt 0.70 V. The check's CPU time in the main job
is in ``runs.rst``.

Stage probe
~~~~~~~~~~~

``python3 tests/cases/review/stage_probe.py`` takes stage 5 of a NAND2xp5 chain at tt 0.70 V, input rising with the
chain's own 13.17 ps slew.

- With the library of 2026-12-20, whose pin capacitance of 0.471 fF was the charge over the whole swing, it found
  9.29 ps in the chain and 9.85 ps with stage 6 replaced by that capacitance.
- With the current sample (0.389 fF), run on 2026-12-22, the lumped load gives 9.30 ps, so the load stands for the
  next stage. The driver waveform's shape is what is left at that stage. With stage 6 as the load, the driver
  waveform at the same slew gives 9.70 ps against the chain's 9.29 ps, and our table gives 9.63 ps.
- At R ff 0.77 V on the library run's tables of 2026-12-21
  (``--corner ff --vdd 0.77 --library build/library_r/lib/kitcells_R_ff_0p77.lib``) the chain gave 6.57 ps, the
  lumped load 6.56 ps and our table 6.78 ps.

Per stage our table lies about 3% over the chain. Yet on whole paths our kit-cell libraries come out short of
ngspice, most at low voltage (the R xp5 line at tt 0.45 V in the DVS library run of ``library_run.rst``). The probe
therefore does not account for the sign of the path error, and no run has isolated it.

A pure chain carries the lumped load at every stage. With the whole-swing capacitance the SRBDHF logic paths missed
the 10% bound, +11.53% on the five-stage path at tt 0.70 V with a falling input
(``python3 tests/cases/review/path_probe.py`` on the tt 0.70 V sample of 47edec9, run on 2026-12-21). The current
sample gives −1.51% to +0.60% (``python3 tests/cases/review/path_probe.py lib/samples/kitcells_R_tt_0p70.lib``,
2026-12-22).

Pin capacitance on other join gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro's pin-capacitance check also ran on join gates with several side states and at a DVS voltage, on requests
unlike CI's, with ``afmatch liberty`` on the segment decks on 2026-12-22 (``reports/pincap_*_timing.md``). Every path
check of the four passes.

.. list-table::
   :header-rows: 1

   * - request
     - line and points
     - entries
     - furthest
   * - ``tests/cases/pin_capacitance/sl21_aoi22.toml``
     - SL, a 21-stage line joined by AOI22xp5, ff 0.77 V and tt 0.55 V
     - 40, four pins, both edges and every side state
     - within 2.87% (``join_b2`` falling at ff)
   * - ``tests/cases/pin_capacitance/r20_oai21_b.toml``
     - R, chain pin B, OAI21xp5, ss 0.63 V
     - 10
     - within 0.37%
   * - ``tests/cases/pin_capacitance/l9_maji_x1.toml``
     - L, a 9-stage NAND2x1 line joined by MAJIxp5, tt 0.70 V
     - 10
     - within 2.93% (``join_b`` falling with ``req_in`` and ``join_c`` high)
   * - ``tests/cases/pin_capacitance/r20_tt045.toml``
     - R, the CI line at tt 0.45 V, the lowest DVS voltage of the library run
     - 4
     - within 0.47% (``req_in`` falling)
