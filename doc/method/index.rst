Method
======

afmatch runs its stages in the order of ``afmatch run``, and each note below describes one of them. The last note
covers the ngspice runs that every stage shares.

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
