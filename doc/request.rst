Requests
========

A request is a short UTF-8 TOML file in ``requests/``. ``afmatch/request.py`` checks every key before anything is
written, and refuses a request with one line that names the file and the key, and exit status 1. A request whose
kit files are missing under ``PDK_ROOT`` is refused the same way, naming the first missing file.

.. code-block:: toml

   name = "first_cells"
   kit = "asap7"
   flavour = "R"
   cells = ["NAND2xp5", "NOR2xp33"]
   corners = ["tt"]

   [vdd]
   tt = [0.70]

Keys read today
---------------

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - refused when
   * - ``name``
     - build folder and report name
     - it holds anything but letters, digits and underscores, has more than 64 characters, is ``runs``, ``kit`` or
       ``signoff`` in any case (the folders that afmatch and signoff write in ``build/``), or a report of that name
       was written by another request file
   * - ``kit``
     - the process kit
     - it is not ``asap7``
   * - ``flavour``
     - threshold flavour
     - it is not one of the strings ``R``, ``L`` or ``SL``
   * - ``cells``
     - kit cells by name without the suffix
     - a cell is not in the kit's netlist of that flavour, or is given with its suffix
   * - ``corners``
     - kit process corners
     - a corner is not one of the strings ``tt``, ``ss`` or ``ff``, or is listed twice
   * - ``vdd``
     - supply voltages in volts, a list for each corner, kept to four decimals; a point's label, which names its
       libraries and reports, gives the voltage with two decimals or as many as it has (``tt_0p70``,
       ``tt_0p475``)
     - a corner has no list, a list names a corner that ``corners`` lacks, a voltage is not a number or lies outside
       0.3 to 1.0 V, or a voltage is listed twice (after rounding to four decimals)
   * - ``length``
     - NAND2 stages in the line
     - it is not a whole number from 1 to 64
   * - ``drive``
     - NAND2 size, such as ``xp5``
     - the kit's netlist of that flavour has no NAND2 of that size
   * - ``chain_pin``
     - NAND2 pin in the chain, the other is tied high
     - it is not ``A`` or ``B``
   * - ``join``
     - join gate, by kit name without the suffix
     - it is not one of NAND2xp5, NOR2xp33, AOI22xp5, OAI21xp5 and MAJIxp5, or the flavour lacks it
   * - ``skew_window_ps``
     - stated skew window at the join, join minus request arrival
     - it is not two numbers with the first below zero and the second above, an end lies further than 14,285.7 ps
       from zero, it is given without ``mis_gates``, or the request has no macro
   * - ``mis_gates``
     - join gates whose skew is swept
     - it is empty or names a gate that is not a join gate, or it is missing where ``skew_window_ps``,
       ``mis_reduced``, ``join_slew_limit_ps`` or ``mis_points`` is given
   * - ``mis_reduced``
     - of those, the gates swept at the first, middle and last slew and load only
     - it names a gate that ``mis_gates`` lacks, or the macro's join gate when the views are asked for
   * - ``join_slew_limit_ps``
     - the slowest join-pin edge that the late and early views cover, written as the join pins' ``max_transition``
       in every view
     - it is missing where the views are asked for, is not a value of the chain cell's slew index at every corner
       of the request, or is given where no view is asked for
   * - ``mis_points``
     - the points where the sweep runs and the late and early views are written, by label such as ``tt_0p50``
       (default: the request's first point)
     - an entry is not a string or not one of the request's points, one is listed twice, the list is empty, or it is
       given without ``mis_gates``

   * - ``vddfit``
     - the delay-against-VDD study, a table with ``sweep`` (first and last voltage), ``step``, ``fit`` (the fit
       voltages) and ``flavours`` (default: the request's flavour)
     - a key is missing or unknown, the request has no macro or a line under 10 stages, a voltage lies outside 0.3 to
       1.0 V, the sweep does not reach from 0.45 to 1.00 V, the step is under 0.01 V or does not divide it, a fit
       voltage is not a
       swept one, fewer than three different fit voltages are given, or a flavour lacks the chain cell or join gate

   * - ``seed``
     - the seed of the Monte Carlo draws of the sigma study and the benchmark
     - it is missing where ``spread`` is given, or is not a whole number from 0 to 2\ :sup:`63` − 1
   * - ``spread``
     - the spread of the sigma study and the benchmark, a table with ``sigma_vthn`` and ``sigma_abs_vthp`` in volts,
       ``sigma_l`` in metres, and the correlations ``corr_vthn_abs_vthp``, ``corr_vthn_l`` and ``corr_abs_vthp_l``
     - a key is missing or unknown, a value is not a number, a sigma is negative, a correlation lies outside -1 to 1,
       the correlations of the parameters with spread do not form a positive semidefinite matrix, or the request has
       no macro
   * - ``sigma``
     - where the sigma study runs, a table with ``slew_ps`` (the ``req_in`` edge) and ``load_ff`` (on ``req_out``)
     - a key is missing or unknown, a value lies outside the macro's grid, or it is left out where ``spread`` is
       given and the request has no ``srbdhf`` table
   * - ``srbdhf``
     - the SRBDHF benchmark, a table with ``short`` and ``long`` (NAND2 stages of the two logic paths) and
       ``monte_carlo`` (the point of its Monte Carlo, by label, such as ``tt_0p70``)
     - a key is missing or unknown, a length is not a whole number from 1 to 64, the short path is longer than the
       long one, the label is not a point of the request, or the request has no macro, no ``vddfit`` table or no
       ``spread`` and ``seed``

The temperature of each corner is the kit's: 25 C at tt, 100 C at ss and 0 C at ff. An unknown or missing key, a
file that is not valid TOML or begins with a byte-order mark, and an empty file are refused too. Every numeric key
must hold a finite number, so ``nan``, ``inf`` and an integer outside TOML's 64-bit range are refused with the key
that holds them.

``cells`` may be left out when the request names a macro. The four macro keys come together or not at all, and the
chain cell and the join gate join the request's kit cells, so they are characterised at every corner and voltage.
``requests/ci.toml`` is the macro of CI:

.. code-block:: toml

   name = "ci"
   kit = "asap7"
   flavour = "R"
   length = 20
   drive = "xp5"
   chain_pin = "A"
   join = "NAND2xp5"
   corners = ["tt", "ss"]
   skew_window_ps = [-40, 40]
   mis_gates = ["NAND2xp5", "NOR2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5"]
   mis_reduced = ["NOR2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5"]
   join_slew_limit_ps = 80
   seed = 1

   [vdd]
   tt = [0.70, 0.50]
   ss = [0.63]

   [vddfit]
   sweep = [0.30, 1.00]
   step = 0.05
   fit = [0.50, 0.60, 0.70, 0.80]

The VDD sweep always runs at tt and 25 C, whatever corners the request lists, because Equation (4) is fitted at the
typical corner. The line delay is checked from 0.45 to 1.00 V, so the sweep must cover that range, and five parameters
over two edges need at least three fit voltages.

The sigma study runs at the request's first corner and voltage. ``spread``, ``seed`` and ``sigma`` come together or
not at all. ASAP7 ships no statistics, so every spread is the user's. The correlations are between Vthn and the
magnitude of Vthp, and between each of them and L. A correlation taken from data with signed Vthp, which is negative,
must change sign before it is entered, and so must a correlation between signed Vthp and L. ``requests/ci.toml``
ends with:

.. code-block:: toml

   [spread]
   sigma_vthn = 0.015
   sigma_abs_vthp = 0.015
   sigma_l = 0.5e-9
   corr_vthn_abs_vthp = 0.3
   corr_vthn_l = 0.2
   corr_abs_vthp_l = 0.2

   [sigma]
   slew_ps = 40
   load_ff = 5.76

with ``seed = 1`` among its top keys.

The late and early views are asked for when the macro's join gate is in ``mis_gates``; they are written at each
point of ``mis_points``, where the sweep runs, as ``afmatch_{flavour}_{point}_late.lib`` and ``_early.lib``. The DVS
requests of the library run, ``requests/library/library_*_dvs.toml``, list all five of their voltages. The macro
name carries the chain pin, so that two lines that differ only in ``chain_pin`` never share a Verilog module,
subcircuit or Liberty cell name.

The benchmark takes the macro as its delay line and times it with two logic paths built from the chain cell, each
ending in one more chain cell so that every net has fan-out one. It reads the request's libraries and VDD sweep, so
``afmatch run`` characterises and sweeps first. ``spread`` and ``seed`` serve it without a ``sigma`` table, and the
sigma study then does not run. ``tests/cases/srbdhf/request.toml`` is the benchmark of CI:

.. code-block:: toml

   [srbdhf]
   short = 5
   long = 7
   monte_carlo = "tt_0p70"

with the macro, ``[vddfit]``, ``[spread]`` and ``seed`` of ``requests/ci.toml`` and the points tt 0.50, 0.60,
0.70 and 0.80 V and ss 0.63 V. The VDD model counts the line's join gate as one more stage, so where the join gate
is not the chain cell it gives no line delay and the benchmark has no model margins.

Limits
------

A line or a benchmark path has at most 64 stages. Every macro is characterised and checked with whole transients of
the line, and ngspice keeps every node of a transient in memory. One whole transient of an R NAND2xp5 line at tt
0.30 V, the lowest voltage a request may give, took 177 CPU-s and 1.3 GB at 64 stages and 506 CPU-s and 3.1 GB at 100
stages (``python3 tests/cases/review/length_probe.py 64 0.3`` and ``100 0.3`` on 2026-12-22). At 100 stages one
worker per core on the eight-core machine of those runs would need about 25 GB of its 23 GB, and the 100-stage
line's delay of 28.9 ns is already past half of the 50 ns that any run may last.

The skew sweep runs 2.5 times past each end of ``skew_window_ps``, and its runs may last at most 50 ns, so each end
lies within 50 ns / 3.5, 14,285.7 ps, of zero. The VDD sweep runs the whole line at each of its voltages, and its step
is at least 0.01 V, 71 voltages over the full range.

``tests/cases/bad_requests/`` holds requests that afmatch must refuse, and ``expected.toml`` there gives the one line
that each prints.

Outputs of a name
-----------------

Every request of one ``name`` writes to ``build/NAME/`` and ``reports/NAME_*.md``. Each report names the request
file that wrote it, and a run from another request file refuses to overwrite it and names both files. Two request
files of one name therefore cannot replace each other's reports, and one of them must be renamed.

``build/NAME/lib/`` holds only the libraries of the request's last run. At its start ``afmatch characterise`` moves
every library of that folder that the request does not write (another point, or the late and early views, which
``afmatch mis`` writes again from the new tables) to ``build/NAME/previous/``. When the run fails, the libraries that
it has not written again follow them. Each move is one line on stderr. Nothing is deleted: a library of the same name
already in ``previous/`` with other content is kept as ``FILE.1.lib``, ``FILE.2.lib`` and so on.
