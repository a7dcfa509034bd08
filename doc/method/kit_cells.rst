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
the swing to that threshold, the larger over side states. The pin is driven at the slew that a NAND2xp5 chain stage
gives into it, and the output carries the grid's lightest load. It is written as ``rise_capacitance`` and
``fall_capacitance``, and ``capacitance`` is the larger.

- The chain's own slew comes from one deck per flavour, corner and voltage (``decks/chain_edge.sp``). Seven NAND2xp5
  stages on pin A are driven by the driver waveform at 10 ps. Stage 4's transition is the rising slew and stage 5's
  the falling one, by the library's slew thresholds and derate. At R tt 0.70 V they are 13.18 ps and 10.16 ps.
- One more short run per pin, edge and side state (``decks/driven_pin.sp``) drives the real pin from a NAND2xp5 stage
  whose input is the driver waveform at the chain's slew, and measures the pin's own edge. A NAND2xp5 pin sees about
  the chain's slew. A heavier pin sees a slower edge (NAND2x1p5 pin A in L at tt 0.70 V, about 23 ps rising).
- The charge is read from the arc's own table at the lightest load, linear in slew between the two grid slews around
  the driven slew. Both runs must have lasted past the input's threshold crossing.
- The macro's ``req_in`` is read the same way from the front segment's runs at every swept slew, with the driven run
  on the macro's own subcircuit, and its join pins from the join gate's arcs on the macro's grid.

The Miller charge of the pin's own output comes after its driver has crossed 50%, so it does not slow the driver. A
charge taken over the whole swing times every chain stage about 0.6 ps long. Until issue 31 the charge was taken at
the kit's fastest slew, 5 ps. There the output has hardly moved when the input crosses, so too little of the
coupling shows, most on pin B and on the larger drives. ``python3 tests/cases/review/capacitance_sweep.py`` (R tt
0.70 V, run on 2026-12-22) moves the charge over the swing of NAND2xp5 pin B falling from 0.3397 fF at 5 ps to
0.3627 fF at 13 ps, both at 0.36 fF, while the load from 0.10 to 0.72 fF moves it by 0.007 fF at 13 ps. The slew is
therefore what moved pin B, and the load is kept at the grid's lightest. Taken at the NAND2xp5 chain's own slew for
every pin, the written ``req_in`` capacitance of the L NAND2x1p5 macro at ff 0.77 V still lay 10.6% under its
delay-matched load (``afmatch time requests/library/library_l_x1p5.toml``, 2026-12-22), because a NAND2xp5 stage
drives that pin with a slower edge than its own chain's. With the driven slew it lies within 1.6% at all three
corners (the same command after the change).

``tests/test_pin_capacitance.py`` compares both pins and both edges of NAND2xp5 with a second simulation, the lumped
load that gives a chain stage the delay of the real next stage. Its runs of 2026-12-22 at R tt 0.70 V, on the
measurement at 5 ps before the change and on the driven slew after it:

.. list-table::
   :header-rows: 1

   * - pin and edge
     - ours at 5 ps (fF)
     - ours at the driven slew (fF)
     - delay-matched (fF)
     - error now
   * - A rise
     - 0.3337
     - 0.3416
     - 0.3446
     - -0.86%
   * - A fall
     - 0.3833
     - 0.3894
     - 0.3910
     - -0.41%
   * - B rise
     - 0.3180
     - 0.3306
     - 0.3353
     - -1.41%
   * - B fall
     - 0.3397
     - 0.3575
     - 0.3635
     - -1.64%

The bound is 4%. ``signoff`` compares a kit cell's pin capacitance with the charge over the whole swing within a
factor of 1.35, and the kit-cell configurations keep that comparison. The macro's pins are held to the same
delay-matched load by ``afmatch time`` at every point (``path_checks.rst``), and the macro configurations declare our
definition to ``signoff`` with ``[models] differs``.

Results
-------

The figures below are from ``tests/run`` in a fresh clone of 2d0e793 under ``.ci/run`` on 2026-12-22, except the CPU
time, whose runs its row names. The median error of the five join gates is given in the results table of
``README.md``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - furthest cell of the five join gates from the kit's tables, R tt 0.70 V
     - NOR2xp33_ASAP7_75t_R, 3.68%
     - ``signoff run signoff/kitcells.toml``, ``reference``
   * - delay and slew of the five join gates against ngspice, on and between grid points
     - 294 of 294 items within 5% or 2 ps
     - the same run, ``arcs``
   * - CPU time of the kit-cell job, five join gates
     - 884 CPU-s for 7,182 points (2,646 on the grid, 4,536 interval middles for refinement, none added), and
       5.1 CPU-s of ngspice for the 54 driven-pin runs and the chain-edge run that pin capacitance added since
     - ``AFMATCH_WORKERS=1 afmatch characterise requests/first_cells.toml`` from an empty ``build/`` on 2026-12-21,
       and ``characterise.driven_slews`` alone on the same jobs, one worker, on 2026-12-22
   * - NAND2xp5 median error against the kit's tables, tt 0.70 V and ss 0.63 V, 392 entries each
     - 3.35% and 4.50% (bound 25%, goal 10%)
     - ``signoff run signoff/chain.toml``, ``reference``
   * - NAND2xp5 delay and slew against ngspice at tt 0.70 V, tt 0.50 V and ss 0.63 V
     - 54 of 54 items within 5% or 2 ps
     - the same run, ``arcs``

The join gates' median misses our 3% goal by 0.43 points. The goal is the project's own, and the specification's
bound is 25%. Our value lies above the kit's in 6,643 of the 6,860 entries that the same run compared
(``build/signoff/kitcells/models/reference.tt.csv``). For example NAND2xp5 A to Y fall at 20 ps and 1.44 fF is
18.06 ps against the kit's 16.89 ps in that file. ngspice reports that the OSDI model ignores the parameters
``version``, ``coremod``, ``capmod`` and ``nseg`` of the kit's model cards. Whether that explains the gap was not
tested.

``signoff/kitcells.toml`` also holds the median to 10% as a goal, because the ``.sp`` netlists carry extracted
resistance and capacitance while ``signoff`` judges ASAP7 against the plain bound of 25%.

A cell whose model misses a ``signoff`` bound is taken out of the request, so that it is not written. It stands in
``signoff/pending`` as ``kitcells:liberty:CELL/CORNER/present`` with its measured error. No cell misses today.
