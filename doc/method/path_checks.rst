Path checks
===========

OpenSTA runs ``sta/time_macro.tcl`` with a 25 ps input transition and a 3 fF load. ``report_checks`` gives the path
delay for each ``req_in`` edge and ``report_dcalc`` each stage's table lookup. Three checks compare the macro's path
from ``req_in`` to ``req_out`` with ngspice.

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

Libraries left out
------------------

A kit-cell or macro library whose check misses is moved from ``build/NAME/lib/`` to ``build/NAME/left_out/``. The
report and the exit message name it with its errors, so it is never among the written libraries (finding R19 of
``doc/design_review.rst``).
A later stage or a later ``afmatch time`` that needs the library stops with a message saying that it was left out and
where it is kept. Once the library passes again, the copy in ``left_out/`` is removed.
