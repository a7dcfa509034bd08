Method
======

afmatch runs its stages in the order of ``afmatch run``, and each note below describes one of them. The last two
notes cover the ngspice runs that every stage shares and the library run, which builds every flavour and drive
outside CI. Each note ends with its results.

.. list-table::
   :header-rows: 1

   * - note
     - stage
   * - ``kit_cells.rst``
     - kit cells from their netlists: header, netlist copy, input edge, decks, refinement, side states and pin
       capacitance
   * - ``macro.rst``
     - the macro's instances, grid, segments, join arcs and library
   * - ``path_checks.rst``
     - the OpenSTA path checks against ngspice, the macro's pin-capacitance check, and the libraries left out on a
       miss
   * - ``mis.rst``
     - the skew sweep at the join, its side model and playback, and the late and early views with their check
   * - ``vddfit.rst``
     - the line's delay against VDD and the fit of Equation (4)
   * - ``sigma.rst``
     - the first-order sigma of the macro delay and its Monte Carlo check
   * - ``srbdhf.rst``
     - the SRBDHF benchmark, its margins, sigmas and yields
   * - ``runs.rst``
     - result folders under ``build/runs/``, their key, their reuse and the handling of failed runs
   * - ``library_run.rst``
     - the library run of every flavour and NAND2 drive, its requests and its results

Commands
--------

Each command takes a request file (``doc/request.rst``). A command that checks something writes its report to
``reports/`` and exits with status 1 on a miss.

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``afmatch characterise REQUEST``
     - kit-cell and macro libraries at every corner and voltage
   * - ``afmatch macro REQUEST``
     - the macro's Verilog and netlist only
   * - ``afmatch time REQUEST``
     - the macro's Verilog and netlist, and the path checks
   * - ``afmatch mis REQUEST``
     - at each point of ``mis_points``, the skew sweep at the join gates, its side model and playback, and the late
       and early views with their check, which are left out of ``build/NAME/lib/`` at a point that misses
   * - ``afmatch vddfit REQUEST``
     - the VDD sweep of the line, the fit of Equation (4) and its check at the voltages that the fit did not use
   * - ``afmatch sigma REQUEST``
     - the sensitivities of the macro delay, Equation (10) and the 100-sample Monte Carlo check on three cases
   * - ``afmatch srbdhf REQUEST``
     - the benchmark's paths in ngspice, OpenSTA and the model, the margins with their sigmas and yields, and the
       setup margin's Monte Carlo (only an OpenSTA path counts as a miss)
   * - ``afmatch liberty REQUEST``
     - ``characterise``, then ``time``, and the table of the path checks
   * - ``afmatch run REQUEST``
     - ``liberty``, then ``mis`` where the request names ``mis_gates``, then ``vddfit`` where it has a ``[vddfit]``
       table, then ``sigma`` where it has a ``[sigma]`` table, then ``srbdhf`` where it has an ``[srbdhf]`` table,
       and the table of the path checks at the end
