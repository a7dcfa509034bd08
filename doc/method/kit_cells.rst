Kit cells
=========

We characterise each kit cell from its own ``.sp`` netlist in ngspice, with the header and grid that the kit's
Liberty gives for that cell.

Header and grid
---------------

The kit's Liberty header of the cell's own file gives the units, thresholds, slew derate, driver waveform and
operating conditions. The grid is the cell's own ``cell_rise`` index.

Netlist copy
------------

The runtime netlist copy in ``build/kit/FLAVOUR/CELL.sp`` holds the cell and its parasitic subcircuits, with ``N``
device names for the OSDI model, no ``W`` and no ``$`` annotations.

An extracted resistor below 1 milliohm is written as a 0 V source. The kit's output nets of NAND2xp67, NAND2x1,
NAND2x1p5 and NAND2x2 hold 10 micro-ohm resistors. Their 1e5 S beside the devices' picosiemens leaves ngspice's
matrix without usable precision. In probes on 2026-12-21 (R tt 0.70 V, 20 stages on pin A, 2 fF, the driver waveform
at 15 ps, 1 ns), a chain of four NAND2x1 failed its operating point in ngspice's default solver with "Timestep too
small", and the 20-stage NAND2x1 chain did not finish in a minute. With KLU the NAND2x1 chain ran, but NAND2xp67
failed its operating point and NAND2x2 did not finish in two minutes, so no solver option serves every drive. With
only the short, the default solver ran each 20-stage chain in 4,660 to 4,920 Newton iterations against 4,550 for
NAND2xp5, with at most one rejected time step (NAND2x1 8.3 s, NAND2x2 19.1 s). The NAND2xp5, NAND2xp33 and join-gate
copies hold no resistor below 0.03 ohm and are unchanged. ``tests/test_kit.py`` runs four stages of every drive, and
``tests/faults/milliohm_resistors_kept.patch`` shows that chain failing without the short. The same rule holds in
the flattened copy for ``write_path_spice`` (``path_checks.rst``).

Input edge
----------

Each input edge is the header's ``normalized_driver_waveform`` (PreDriver20.5) at the grid slew, as a PWL source.
Every input pin of the written library names it, so ``signoff`` drives the same edge.

Decks
-----

One deck holds every grid point of one arc, side state and input edge, swept in its ``.control`` block with
``alterparam`` and ``reset``. A run stops once the output is within 2% of its final rail.

Refinement
----------

A second deck per arc runs the middle of every grid interval, each middle slew at every load and each middle load at
every slew. Where bilinear interpolation misses that run by more than half the arc bound (5% or 2 ps), the row or
column is added to the table for every side state and edge of the pin. The points where an added row meets an added
column are run as well (``afmatch/tables.py``). No point was added in any request so far.

Side states
-----------

Every side state that lets the pin switch the output is simulated. The arc without ``when`` carries the slowest state
at each point, and each state has its own ``when`` arc where there is more than one.

Pin capacitance
---------------

Pin capacitance is the charge drawn by the pin from the start of its edge until it crosses the input threshold, over
the swing to that threshold. It is taken at the fastest slew and lightest load, the larger over side states. It is
written as ``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is the larger.

The Miller charge of the pin's own output comes after its driver has crossed 50%, so it does not slow the driver. A
charge taken over the whole swing times every chain stage about 0.6 ps long. At tt 0.70 V the macro's ``req_in``,
which is chain1's pin A, takes 0.334 fF rising to the threshold, where ``signoff run signoff/macro.toml`` in CI
measures 0.480 to 0.489 fF over the whole swing.

``tests/test_pin_capacitance.py`` compares both edges with a second simulation, the lumped capacitance that gives a
NAND2xp5 stage the same delay as the real next stage.
