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

- A NAND2xp5 stage on pin A drives the real pin of the macro's subcircuit. Its input is the driver waveform at the
  chain's own slew, the macro's other inputs are held at a side state that lets the pin switch ``req_out``, and
  ``req_out`` carries the grid's lightest load.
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
