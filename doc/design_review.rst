Design review findings
======================

The findings below come from the plan, its reviews and runs of afmatch. R1 to R13 came with the plan, each with the
fix that the plan took. C1 to C5 were found later by reading the plan and the specification, and R14 to R18 came from
the review of the plan that took them in. R19 to R23 came from the review of the work items for the full library, R24
to R26 from the review of the capacitance declaration, and R27 to R29 from a trial of afmatch with wrong requests and
faults in the middle of work (issue 32). R39 to R45 came from a second such trial (issue 39), numbered after R30 to
R38 of the plan's later reviews. R51 came from a run of the views with one request edge soon after another (issue 60),
numbered after R46 to R50 of the plan's review of the Click controllers and power. These tables say what afmatch does
about each and what covers it today. A part marked *not built* stands in ``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - OpenSTA's ``write_path_spice`` stops with error 1605 on the kit's ``.sp`` copy, because it reads tokens of the
       ``PM_`` instance lines as subcircuit names, and the deck it writes has no ``.temp``.
     - A second netlist copy with the ``PM_`` subcircuits flattened into each cell, and ``.temp`` added to the deck.
     - Built in ``kit.write_path_spice_copy`` and ``timing.playback_deck``, which also adds the output load that
       ``write_path_spice`` leaves out. ``tests/test_path_spice.py`` writes a 2-stage path with the flattened copy,
       runs it in ngspice, and sees error 1605 with the hierarchical copy.
   * - R2
     - high
     - AOI22xp5 A1 rise at 20 ps and 1.44 fF is 20.58 ps with B1 and B2 low and 24.77 ps with B1 low and B2 high, so
       a table from one side state is 4.2 ps fast.
     - Every sensitising side state is simulated. The arc without ``when`` takes the slowest state at each point and
       each state gets a ``when`` arc.
     - Built in ``afmatch/characterise.py``. ``tests/test_characterise.py`` checks the states of AOI22xp5 and the pick
       of the slowest in both orders. The signoff run on AOI22xp5 waits for the join gates
       (``afmatch:build:kitcells/join_gates``).
   * - R3
     - high
     - At tt 0.50 V the shipped-table check would read the 0.70 V library, and ``write_path_spice`` would take 0.70 V
       from it. The SRBDHF hold margin from 0.70 V tables is 48 ps against 100 ps from transistors.
     - The shipped-table check runs only at the kit's corners. Kit cells are characterised at every corner and voltage
       of a request, and every OpenSTA path is held to 10% of its transistor run.
     - Built in ``afmatch/timing.py``. ``afmatch time requests/ci.toml`` runs the shipped-table check at tt 0.70 V and
       ss 0.63 V, reports it as not run at tt 0.50 V with the reason, and runs the own-library check at all three
       points (``reports/ci_timing.md``). ``signoff run signoff/chain.toml`` signs off NAND2xp5 at the three points.
       ``afmatch srbdhf tests/cases/srbdhf/request.toml`` holds the benchmark's short and long paths and its line,
       through the kit cells and through the macro view, to 10% of their transistor runs at tt 0.50, 0.60, 0.70 and
       0.80 V and ss 0.63 V (``reports/bench_srbdhf.md``).
   * - R4
     - high
     - A per-stage bound of 2 ps on the VDD fit lets both sign-flip faults pass, and end-to-end rise and fall cannot
       separate the NMOS and PMOS terms.
     - Judge the 20-stage line delay within 5% or 2 ps at every unseen voltage from 0.45 to 1.00 V, with stage rise
       and fall from alternate mid-chain crossings. The lowest valid voltage is reported, not gated.
     - Built in ``afmatch/vddfit.py``. ``afmatch vddfit requests/ci.toml``, which ``afmatch run`` calls in CI, holds
       the R line delay at the voltages that the fit did not use from 0.45 to 1.00 V, both ``req_in`` edges, and
       exits 1 on a miss. ``tests/faults/threshold_sign.patch`` flips the fitted \|Vthp\| in the predictions.
       Applied to a copy of the project and run with ``afmatch vddfit requests/ci.toml`` on 2026-12-23, it took the
       worst R error from −3.40% to −42.73% and every unseen voltage missed, and ``signoff run signoff/macro.toml``
       plants it. Its unit twin and the bound's cases are in ``tests/test_vddfit.py``.
   * - R5
     - high
     - At correlation +0.8, dropping the covariance term moves sigma by at most 25.5%, which a 100-sample estimate
       misses for 17% to 61% of seeds.
     - The fault case uses correlation -0.8, 20 mV on each threshold and no L spread. The +0.8 case stays clean and its
       fault run is a listed miss.
     - Built in ``afmatch/sigma.py``. ``afmatch sigma requests/ci.toml`` runs the three cases in CI and exits 1 on a
       miss. ``tests/faults/covariance_dropped.patch`` leaves the covariance term out, and ``signoff run
       signoff/macro.toml`` plants it with the -0.8 case as its catch. From the sensitivities and Monte Carlo
       sigmas of that run with seed 1, the fault puts the -0.8 case 95% to 152% above the Monte Carlo sigma, and the
       +0.8 case 21.0% (rise and mean) and 17.3% (fall) below it, so this seed catches the +0.8 case too, by one
       point. No miss is listed for it.
   * - R6
     - high
     - A failed run, a failed ``.meas`` or a missing OSDI load left a cell out as a pending row, an interrupted run's
       folder was reused, and the deck hash missed the included netlists.
     - A failed run stops the stage naming the deck. A run writes into a locked folder of its own and renames it
       to the result folder only after a clean finish; the result folder's name hashes the deck, its
       ``.spiceinit`` and every included file (issue 9 added the own folder, after two runs of one deck collided).
     - Built in ``afmatch/spice.py``. ``tests/test_spice.py`` runs a failing deck, a failed ``.meas``, a run without
       the OSDI load, a run killed part way, two processes running one deck at once, and a missing ``ngspice``.
   * - R7
     - high
     - The R flavour's SIMPLE FF file is a 2025 re-characterisation with only ``delay_template_7x7``, and a link makes
       the glob reach it twice.
     - Read the template that each cell names in the file that holds it, resolve links and read each file once.
     - Built in ``afmatch/kit.py``. ``tests/test_kit.py`` reads the SIMPLE, AO and OA headers of three flavours at
       three corners and loads the linked file once.
   * - R8
     - high
     - CI came to 76 to 85 minutes on two cores.
     - Studies at tt 0.70 V only, grids swept in ``.control`` loops, transient windows sized to the circuit and run
       folders reused by hash.
     - Partly built. Each run stops once the output has settled, and ``afmatch run requests/first_cells.toml`` took
       40 CPU-s for 392 grid points from an empty ``build/``. ``.ci/run`` prints its wall time.
   * - R9
     - high
     - With delay from the later input, a mirrored skew axis moves NAND2xp5 by at most 1.99 ps, under the 2 ps floor.
     - The side model stores the output time from the request input, and playback uses asymmetric skews at least
       10 ps from zero.
     - Built in ``afmatch/mis/side.py`` and ``afmatch/mis/playback.py``. ``tests/faults/skew_sign_mirror.patch``
       mirrors the side model's skew axis, and its ``[[fault]]`` entry in ``signoff/macro.toml`` expects
       ``afmatch mis requests/ci.toml`` to report playback misses. C1 below changes where these times may be used.
   * - R10
     - high
     - A straight ramp puts the NAND2xp5 rise arc at 320 ps and 11.52 fF 7.9% away from the PreDriver edge.
     - Drive inputs with the header's driver waveform as PWL and name it on every input pin.
     - Built in ``afmatch/characterise.py`` and ``afmatch/liberty.py``. ``tests/test_characterise.py`` compares the
       edge with the header's numbers, and ``signoff run signoff/kitcells.toml`` drives the same waveform.
   * - R11
     - medium
     - At length 19 with a NOR2xp33 join the back segment sees the wrong edge, and at length 3 one stage is counted
       twice.
     - An odd length takes the front segment's waveform of the other edge, and chains under eight stages use whole
       transients. R17 inverted the edge rule (see below).
     - Built in ``afmatch/segments.py`` with R17's rule. ``tests/test_segments.py`` compares the segment tables with
       whole transients at lengths 8, 19 and 20 with a NOR2xp33 join, at three grid points and one point in the last
       interval, both edges, and checks that lengths 3, 5 and 7 go by whole transients.
   * - R12
     - medium
     - One stage of 20 moves the macro delay by 4.7%, under both timing bounds.
     - The fault rewrites only the Verilog and netlist, so ``signoff`` logic sees the wrong parity. The timing checks
       list this fault as a miss.
     - ``tests/faults/chain_one_short.patch`` with two ``[[fault]]`` entries in ``signoff/macro.toml``. ``signoff``
       logic catches it. ``afmatch time`` catches it too, because it compares the edge that OpenSTA finds at
       ``req_out`` with the one that the request's length gives, so the delay bounds need not. One stage fewer moves
       the direct ngspice path delay by -3.95% (rise) and -4.73% (fall) at tt 0.70 V with a 25 ps input and 3 fF
       (``timing.direct_run`` on lengths 19 and 20, 2026-12-20), inside the 10% path bound.
   * - R13
     - medium
     - The full library was stated as several thousand transients, where it is about 77,000.
     - State the count, share join arcs across drives, use segments, and hand large jobs to Dask.
     - Counted in ``reports/macro_run_counts.md`` (``python3 -m afmatch.run_counts``). Dask is not built
       (``afmatch:build:scale/dask``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R14
     - high
     - A request arc's late value taken over all join slews books a slow join edge on the request arc.
     - The request key ``join_slew_limit_ps`` bounds the join slews that the late and early views cover.
     - Built in ``mis.views.request_shift``, which takes the request arc's greatest and least over the swept join-pin
       slews up to the limit, and ``liberty._max_transition``, which writes the limit as the join pins'
       ``max_transition`` in the plain, late and early views. ``tests/test_mis.py``
       (``test_request_pick_over_join_slews_up_to_the_limit``: a 320 ps join edge past an 80 ps limit does not
       count), ``tests/test_request.py`` (a limit off the slew index or missing is refused) and
       ``tests/test_macro_liberty.py`` (``test_views_write_the_join_slew_limit_as_max_transition``). The own check of
       ``afmatch mis`` holds the request arc to a direct sweep with the join edge at the limit.
   * - R15
     - medium
     - A skew grid of fixed count misses the NAND2xp5 both-falling knee.
     - Fine skew steps near the deciding-input change, and points added where interpolation misses.
     - Built in ``mis.sweep.skew_axis`` and ``mis.sweep.refine_skews``: 2.5 ps steps within 20 ps of zero skew, 10
       ps beyond, and the middles of the 10 ps intervals inside the window kept, up to six a sweep, where linear
       interpolation misses by more than half the bound. ``tests/test_mis.py`` checks a miss just past and just
       inside half the bound and the count limit.
   * - R16
     - medium
     - Four join gates on a 3 x 3 grid cannot be played back off the grid.
     - In CI those gates are played back on their swept slews and loads only.
     - Built: ``requests/ci.toml`` lists them under ``mis_reduced``, and ``mis.sweep.places_for`` plays them back at
       their middle and last swept slew and load, at unseen skews. ``requests/mis_full.toml`` sweeps all five gates on
       the full grid and plays them back off it. ``afmatch mis requests/mis_full.toml`` on 2026-12-22, outside CI,
       held 61 of 61 playback points within the bound, the furthest +4.46 ps against 8.32 ps (OAI21xp5 A1 and B
       both falling with A2 low, 240 ps, 34.56 fF, +16.25 ps), and the smallest +s against −s gap 9.65 ps
       (``reports/mis_full_mis.md``).
   * - R17
     - medium
     - The back-segment edge rule of R11 was inverted. At length 20 the back segment needs the front segment's
       waveform of the other ``req_in`` edge.
     - The rule follows the parity of length - 1 - 4, so even lengths take the other edge.
     - Built in ``segments.back_source_edge``. ``tests/test_segments.py`` checks the rule at lengths 8, 9, 19 and 20,
       compares the tables with whole transients at 19 and 20, and shows that the inverted rule stops the run,
       because its edge runs the other way. ``afmatch mis`` compares the late and early views in OpenSTA with a
       whole-macro run for both ``req_in`` edges, at length 20 in CI. ``afmatch mis tests/cases/mis/l19.toml``
       (R, length 19, NAND2xp5 join, tt 0.70 V, run on 2026-12-22, outside CI) puts ngspice between OpenSTA's early
       and late arrivals at ``req_out``: 197.27 / 207.03 / 246.23 ps with ``req_in`` rising and the join pin
       falling, 209.61 / 226.38 / 234.66 ps with both reversed (``reports/mis_l19_mis.md``).
   * - R18
     - medium
     - A mirrored skew axis moves a prediction by the gap between +s and -s, which can be under the bound.
     - Playback skews are chosen where that gap is more than twice the bound.
     - Built in ``mis.playback.choose_skews``. ``reports/ci_mis.md`` gives the gap of every playback point, the
       smallest 8.85 ps against a 2.08 ps bound (OAI21xp5 A1 and A2 both rising, +11.25 ps).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - case
     - rule
     - status
   * - C1
     - Late and early arcs built from output times measured from the request input hold the input skew, and STA adds
       the join pin's arrival a second time.
     - Each pin's late and early arc is the delay from the input that decides the edge. Request-referenced times serve
       playback only.
     - Built in ``mis.views.decides``, ``mis.views.request_shift``, ``mis.views.join_extreme`` and
       ``mis.views.view_model``. ``tests/test_mis.py`` holds the case: NAND2xp5 both rising at +40 ps, where the
       request arc keeps to the skews at which the request is the later input and does not carry the 40 ps
       (``test_request_arc_does_not_carry_the_skew_where_the_join_decides``), and the join arc carries the delay
       from the join input (``test_join_arc_is_the_delay_from_the_join_where_it_decides``). ``afmatch mis`` checks
       every direct output time against the STA arrivals built from the views. A probe run is given below.
   * - C2
     - The skew sweep has no load or slew axis, while the late and early tables have both, and the MIS effect grows
       with load.
     - Sweep skew at every load and join-pin slew of the written tables, and play back at unseen loads and slews.
     - Built in ``afmatch/mis/sweep.py`` and ``afmatch/mis/playback.py``. ``afmatch mis requests/ci.toml`` sweeps
       NAND2xp5 on the full 7 x 7 grid of the macro and plays it back off the grid in slew and load, inside the grid
       and in its last interval (``reports/ci_mis.md``). A probe run is given below.
   * - C3
     - The shipped-table path check uses the 25% plain-netlist bound, though the ``.sp`` netlist carries extracted
       resistance and capacitance.
     - The shipped-table path check uses the 10% extracted bound wherever the ``.sp`` netlist or its flattened copy is
       simulated. ``signoff/kitcells.toml`` bounds the kit median by the same 10% as a goal, because ``signoff``
       judges ASAP7 against the plain bound.
     - Kit median held to 10% by a goal in ``signoff/kitcells.toml`` and ``signoff/chain.toml``. The shipped-table
       path check holds 10% in ``afmatch/timing.py`` (``BOUND_PCT``), tested just inside and just past the bound in
       ``tests/test_timing.py``.
   * - C4
     - Two requests that differ only in ``chain_pin`` give macros of the same name, so one table times both lines.
     - The macro name, and with it the Verilog module, subcircuit and Liberty cell, carries the chain pin. A test
       writes two such requests and expects two names.
     - Built in ``afmatch/macro.py``. ``tests/test_macro.py`` builds two macros that differ only in ``chain_pin`` and
       checks the module and subcircuit names. The Liberty cell name waits for ``afmatch:build:macro/liberty``.
   * - C5
     - The sign of the Vthn and Vthp correlation is undefined, and a signed-Vthp correlation of -0.8 entered as it is
       gives sigma three times too small.
     - The request's correlation is between Vthn and the magnitude of Vthp, and the key says so. Correlations taken
       from signed Vthp change sign, including the one with L.
     - Built in ``afmatch/request.py`` as ``spread.corr_vthn_abs_vthp``, with ``corr_vthn_l`` and
       ``corr_abs_vthp_l``, described in ``doc/request.rst``. ``tests/test_sigma.py`` holds Equation (10) against a
       hand calculation with correlations of both signs and refuses a correlation outside -1 to 1.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R19
     - high
     - R ff 0.77 V, ``req_in`` falling, 25 ps, 3 fF: our kit-cell library timed the macro +10.35% against ngspice
       while every kit-cell arc passed ``signoff``, so the library would have shipped. ff is the hold corner, and a
       short SRBDHF path timed 10% long signs off hold margin that the transistors lack.
     - A kit-cell library that misses the path bound at a corner is left out of the written library there and listed
       by name with its error.
     - Built in ``timing.leave_out``: ``afmatch time`` moves a kit-cell or macro library whose path check misses from
       ``build/NAME/lib/`` to ``build/NAME/left_out/`` and names it in its report and on stderr.
       ``tests/test_timing.py`` holds a miss just past and just inside the bound on both libraries, a shipped-table
       miss that leaves nothing out, and the path decks at the ff header's 0 C and 0.77 V. The +10.35% came while
       CI's tt 0.70 V point gave +9.91%, before the pin capacitance became the charge to the input threshold. The
       library run on 2026-12-22 (``sh requests/library/run``, ``reports/library_r_timing.md``) gives
       -0.81% (rising) and -0.01% (falling) at R ff 0.77 V, and the L and SL rows of ``reports/library.md`` pass
       there too, so nothing is left out. A macro library whose pin capacitance misses is left out the same way
       (R24).
   * - R20
     - high
     - L misses the VDD check at 1.00 V with fit voltages 0.50 to 0.80 V. Moving 1.00 V into the fit set, or carrying
       the line's ends as measured at each voltage, would clear the row with Equation (4) unchanged, because the
       failing voltage leaves the check or its own run feeds its prediction.
     - The check keeps 0.50, 0.60, 0.70 and 0.80 V. Other fit sets are reported only. The end stages are modelled
       from data at the fit voltages only.
     - Built in ``afmatch/vddfit.py`` (issue 25). Stage 1 and the last stage each have their own fit of Equation (4)
       on their delays at the fit voltages, and the check range stays 0.45 to 1.00 V. In
       ``tests/test_vddfit.py`` every delay of the 0.65 V run is made 30% longer, the prediction there stays the same
       to the last digit and the check misses. No other fit set is reported. ``afmatch vddfit
       requests/vddfit_flavours.toml`` on 2026-12-23 gives −3.40%, −3.96% and −4.13% at worst in R, L and SL
       (``doc/method/vddfit.rst``).
   * - R21
     - medium
     - The drives item accepted L and SL "where the library run reaches them" and removed its pending row, so points
       that were not run would vanish from the list.
     - One pending row per flavour and part, removed only when each of its points is signed off or listed. A point
       that was not run stays listed as not built.
     - ``signoff/pending`` held ``afmatch:build:kitcells/drives`` until the library run of 2026-12-21
       (``sh requests/library/run``, ``reports/library.md``) built and signed off all 54 points of six drives, three
       flavours and three kit corners. Every path check and kit-cell arc passed, and each configuration ended OPEN
       only on the ``tool:`` row of the macro's ``req_in`` capacitance, so the row left the list. Since the library run
       of 2026-12-22 every configuration ends PASS (R24). The DVS voltages
       below 0.70 V stood as one row per flavour (``afmatch:build:kitcells/dvs_R``, ``dvs_L`` and ``dvs_SL``) until
       the library run of 2026-12-22 built tt 0.45, 0.50, 0.55, 0.60 and 0.65 V in each flavour
       (``requests/library/library_*_dvs.toml``). Every path and pin-capacitance check passed there, and all six
       configurations, ``signoff/library_*_dvs.toml`` and ``_dvs_cells.toml``, end SIGNOFF PASS, so the rows left
       the list.
   * - R22
     - high
     - Running the MIS sweep and views at every point of ``requests/ci.toml`` adds two points of about 1,500 CPU-s
       each at 0.70 V, and more at 0.50 V, which takes CI past 3,600 s once SRBDHF is in.
     - The MIS points are a request key. CI keeps its studies at tt 0.70 V, and the other points run in the library
       run.
     - Built in ``afmatch/request.py`` as ``mis_points`` (``doc/request.rst``), by default the request's first
       point, which ``requests/ci.toml`` keeps. The xp5 and DVS requests of the library run list all their points,
       eight per flavour. ``.ci/run`` on two cores took 2,103 s at ab6d2aa before the change and
       1,977 s at 3ae7550 after it, with pytest 832 passed (2026-12-22).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R24
     - high
     - ``[models] differs`` in a configuration stops signoff's capacitance comparison for every cell in it, kit cells
       too. A join-gate pin written twice too large would then pass everything, because no timed path starts on a
       join pin and our own check covered four pins at one point. At ff a heavy join pin makes the early arrival
       late, so hold margin reads larger than it is.
     - ``differs`` stands only in configurations whose libraries hold macro cells alone (``signoff/macro.toml``,
       ``bench.toml``, ``pin_b.toml``, ``srbdhf_dvs.toml`` and each ``library_*.toml`` but ``*_cells``). Every kit-cell
       library is judged where signoff compares capacitance (``chain.toml``, ``bench_chain.toml``,
       ``pin_b_chain.toml``, ``srbdhf_dvs_chain.toml``, ``library_*_cells.toml``). ``afmatch time`` holds every macro
       input pin, both edges and every side state, at every point, to the delay-matched load of a NAND2xp5 chain
       stage within 4%, and leaves a macro library that misses out.
     - Built in ``afmatch/pin_load.py``. ``tests/test_pin_load.py`` holds the bound just inside and just past 4% both
       ways on both edges, a missing or garbled run, and the CI macro's four pin figures against the second
       simulation. ``tests/faults/join_capacitance_doubled.patch`` writes ``join_b`` twice too large, and the
       ``join_capacitance_doubled`` fault of ``signoff/macro.toml`` requires ``afmatch time requests/ci.toml`` to
       miss it.
   * - R25
     - medium
     - NAND2xp5 pin B lay 5.17% and 6.54% under its delay-matched load, past 4%, and the plan left out only the pin-B
       macros. Pin B is also ``join_b`` of every macro with a NAND2xp5 join and an input of NAND2xp5 in every
       kit-cell library.
     - The charge is taken with the pin driven at the slew that a NAND2xp5 chain stage gives into it instead of the
       kit's fastest, which moved pin B (``doc/method/kit_cells.rst``).
     - ``tests/test_pin_capacitance.py`` holds both pins and both edges of NAND2xp5 to a chain within 4% as plain
       tests, -1.41% and -1.64% on pin B at R tt 0.70 V (run of 2026-12-22). The macro's pins are held by the check
       of R24 at every point that a request builds.
   * - R26
     - medium
     - A run folder's key hashed the deck, ``.spiceinit`` and the OSDI file but not the simulator, so after an
       ngspice update a resumed library run would reuse every old result.
     - ngspice's version line joins the key. A Dask worker whose version differs from the client's refuses work.
     - ``tests/test_spice.py`` runs one deck under two version lines and gets two result folders. The Dask backend
       is not built (``afmatch:build:scale/dask``).
   * - R27
     - high
     - In the trial of issue 32 a finished result in ``build/runs`` with one digit changed was reused without a word.
       In a path-check result it moved the ngspice delay from 115.78 to 113.78 ps and both path errors with it, and in
       a grid result it changed the refinement and a written library. A truncated result ended in a traceback that named no folder.
     - ``result.json`` carries the SHA-256 digest of its deck name and lines, written before the rename. A result
       whose JSON, digest or line count does not match is moved to ``build/runs/damaged/`` with one line, and the
       deck runs again (``doc/method/runs.rst``).
     - ``tests/test_damaged_results.py``: one digit changed, truncated, no lines and no digest, each rerun with its
       line, and the library written afterwards equal to the one from undamaged runs.
   * - R28
     - medium
     - After a failed run, or a request of the same name at other points, ``build/NAME/lib`` still held libraries
       that the last run did not write, and STA read them with the new ones.
     - ``afmatch characterise`` moves every library that the request does not write, and on a failure those it did
       not write again, to ``build/NAME/previous/`` with one line. Nothing is deleted.
     - ``tests/test_cli.py``: a narrower request, a failed run, the late and early views, and an older copy kept
       under a number.
   * - R29
     - medium
     - A request named ``ci`` in another file rewrote ``reports/ci_timing.md`` of the checkout.
     - Each report names the request file that wrote it, and a run from another file of the same name is refused,
       naming both, before anything runs.
     - ``tests/test_cli.py``: another file refused with the report unchanged, the same file rewriting its report, and
       a report that names no request file.

Second trial
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R39
     - high
     - The ``result.json`` of pin A falling, copied over that of pin A rising (same row count, whole digest), was
       reused without a word, and the kit-cell library came out with fall data in the rise table, exit 0.
     - ``result.json`` holds its run key, and the digest covers it. A result whose key is not its folder's name, or
       whose deck is not the one being run, is moved to ``build/runs/damaged/`` with one line naming both decks and
       both keys, and the deck runs again (``doc/method/runs.rst``).
     - ``tests/test_damaged_results.py``: another deck's result and a result under another key, each on one deck
       and in the NAND2xp5 library, which comes out equal to the clean one with only the planted deck rerun; a
       result without a key and one with its key changed.
   * - R40
     - medium
     - SIGKILL of afmatch left its ngspice running under pid 1. A rerun removed their unlocked folders and ran the
       same decks beside the orphans.
     - Every ngspice and sta is started with ``PR_SET_PDEATHSIG`` set to SIGKILL, and ends at once when its parent
       was gone before the call.
     - ``tests/test_spice.py``: a half-minute deck whose starter is killed ends within a second, and afmatch killed
       mid-run leaves no ngspice and resumes to the library of a clean run. Both fail on the code before the fix.
   * - R41
     - medium
     - ``length = 9223372036854775807`` grew ``afmatch macro`` by about 230 MB/s, ``length = 10000`` started a
       10,000-stage line, and ``skew_window_ps = [-1e12, 40]`` ended in a ``ValueError`` after 8 s of ngspice.
     - A line or benchmark path has at most 64 stages, each end of the skew window lies within 14,285.7 ps, the VDD
       step is at least 0.01 V, and every numeric key must hold a finite number (``doc/request.rst``, with the
       measured reason for 64).
     - ``tests/test_request.py``: each limit just inside and just past, and ``nan``, ``inf``, ``-inf`` and text in
       each of the 18 numeric keys.
   * - R42
     - medium
     - ``[vddfit] step = nan``, a 300-letter ``name`` and a build folder that cannot be written ended in tracebacks.
     - Finite numbers only, names of at most 64 characters, and a check that every build folder and ``reports/``
       take a file before anything runs, refused in one line naming the folder. Any other ``OSError`` is one line.
     - ``tests/cases/bad_requests/``; ``tests/test_cli.py``: ``build/NAME`` that is a file, for ``characterise``,
       ``macro`` and ``time``, and a folder that refuses the file.
   * - R43
     - medium
     - ``name = "runs"`` and ``name = "kit"`` wrote into ``build/runs/`` and ``build/kit/``.
     - ``runs``, ``kit`` and ``signoff`` are refused as names, in any case.
     - ``tests/test_request.py`` and ``tests/cases/bad_requests/name_*.toml``.
   * - R44
     - medium
     - With the tt model file cut in half, or no ngspice on the PATH, the libraries of ``build/NAME/lib/`` went to
       ``previous/`` before the cause was found, and its line came after the moves.
     - Before anything moves or runs, ngspice and sta must start, the kit Liberty must read, and a kit-check deck
       per flavour and corner must load the models and switch NAND2xp5.
     - ``tests/test_cli.py``: both faults give one line naming the cause, with every library where it was and no
       ``previous/``.
   * - R45
     - low
     - ``mis_points`` without ``mis_gates`` said ``skew_window_ps: None``, an empty file ``corners: missing``, a
       byte-order mark "Invalid statement", a scalar voltage "must list at least one voltage", and an interrupted
       ``afmatch macro`` spoke of finished runs.
     - Each message names the key and what is expected, and an interrupt before any ngspice run says so.
     - ``tests/cases/bad_requests/`` with ``expected.toml``, run by ``tests/test_request.py``, and the interrupt
       test of ``tests/test_cli.py``.

Views in use
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R51
     - low
     - A falling request soon after a rising one, with the join edge just behind it at the join gate, gives ``req_out``
       before the early arrival.
     - The bound is stated for request edges from rest.
     - Not covered. Every run of the views' check starts from rest.

Probe runs for C1 and C2
------------------------

``python3 tests/cases/review/run_probes.py`` runs one deck on NAND2xp5_ASAP7_75t_R at tt, 0.70 V and 25 C, with both
inputs driven by the PreDriver20.5 edge at 20 ps. Skew is the 50% crossing of B minus that of A. The figures below are
from its run on 2026-12-20.

C1 holds. At 1.44 fF with both inputs rising, the output crossing is 59.11 ps after A at skew +40 ps, and 19.11 ps
after B, which decides the edge. With both inputs falling at skew -40 ps the output crosses 20.08 ps before A. A late
arc from the A-referenced table would carry 59 ps for a gate that takes 19 ps.

C2 holds for the rising output. Both inputs falling together against A alone (B held high), at zero skew:

.. list-table::
   :header-rows: 1

   * - load (fF)
     - both falling (ps)
     - A alone (ps)
     - change
   * - 0.72
     - 11.06
     - 16.10
     - -31%
   * - 2.88
     - 18.98
     - 29.49
     - -36%
   * - 11.52
     - 45.46
     - 82.09
     - -45%
   * - 46.08
     - 150.76
     - 292.06
     - -48%

For the falling output, both inputs rising add 3.2 to 3.8 ps at every load from 0.72 to 46.08 fF. A table taken at one
load therefore misses the rising output by tens of picoseconds at heavy load.

Probe run for the own-library path check
----------------------------------------

With the pin capacitance taken as the charge over the whole swing, the own-library path check of R3 passed at all
three CI points with +6.8% to +9.9% against a 10% bound, while the kit's tables give +1.4% to +4.0%.
``python3 tests/cases/review/stage_probe.py`` runs stage 5 of a NAND2xp5 chain at tt, 0.70 V and 25 C in four setups,
with the input rising at the chain's own 13.17 ps slew. The figures below are from its run on 2026-12-20, with the
library of that day, and from its run on 2026-12-21 with today's sample, whose pin capacitance is the charge to the
input threshold.

.. list-table::
   :header-rows: 1

   * - input
     - load
     - delay (ps), whole-swing capacitance 0.471 fF
     - delay (ps), threshold capacitance 0.383 fF
   * - stage 4 of the chain
     - stage 6
     - 9.29
     - 9.29
   * - stage 4 of the chain
     - our pin capacitance
     - 9.85
     - 9.26
   * - driver waveform
     - stage 6
     - 9.70
     - 9.70
   * - driver waveform
     - our pin capacitance
     - 10.27
     - 9.67

Our ``cell_fall`` table gives 10.17 ps at that slew and load with the whole-swing capacitance and 9.59 ps with the
threshold capacitance. The whole-swing capacitance added about 0.56 ps a stage, and the SRBDHF logic paths, chains
that carry that load at every stage, missed the 10% bound with it (+11.53% on the five-stage path at tt 0.70 V, falling
input, from ``python3 tests/cases/review/path_probe.py`` on the tt 0.70 V sample of 47edec9, run on 2026-12-21; today's
sample gives −2.19% to −0.05% in the same probe). The charge to the input threshold is the load that the next stage puts on its
driver while the driver's delay is made: ``tests/test_pin_capacitance.py`` finds it within 3.2% of the lumped
capacitance that gives a NAND2xp5 stage the same delay as the real next stage, for both edges. The own-library check
now gives −5.2% to −1.4% at the CI points (``reports/ci_timing.md``). The driver waveform's shape is what is left at
stage 5: with stage 6 as the load it gives 0.41 ps more than the chain's own edge, and our table lies 0.30 ps (3.2%)
over the chain there. On whole paths our kit-cell libraries come out 1.4% to 6.6% short of ngspice instead, so this
probe does not account for the sign of the path error, and no run has isolated it.

On 2026-12-21 the probe ran at R ff 0.77 V and 0 C on the NAND2xp5 tables of that point
(``python3 tests/cases/review/stage_probe.py --corner ff --vdd 0.77 --library build/library_r/lib/kitcells_R_ff_0p77.lib``,
the library run's tables) and at R ss 0.63 V and 100 C on CI's library of that point
(``--corner ss --vdd 0.63 --library build/ci/lib/kitcells_R_ss_0p63.lib``). At ff the pin
capacitance of 0.436 fF stands for stage 6 within 0.01 ps and the table lies 0.21 ps (3.2%) over the chain, as at tt.

.. list-table::
   :header-rows: 1

   * - input
     - load
     - ff 0.77 V (ps)
     - ss 0.63 V (ps)
   * - stage 4 of the chain
     - stage 6
     - 6.57
     - 14.38
   * - stage 4 of the chain
     - our pin capacitance
     - 6.56
     - 14.32
   * - driver waveform
     - stage 6
     - 6.81
     - 15.03
   * - driver waveform
     - our pin capacitance
     - 6.80
     - 14.97
   * - our ``cell_fall`` table
     - our pin capacitance
     - 6.78
     - 14.96
