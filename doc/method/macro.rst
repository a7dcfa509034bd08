Macro
=====

The macro is a list of instances built from the request alone. It holds ``length`` NAND2 stages, each driving only
the next through its ``chain_pin`` with the other pin tied high, and the join gate driven on its first input. Verilog
and subcircuit are written from that list, the subcircuit in each kit cell's own port order. The function and the
sense of ``req_in`` come from the length's parity and the join gate's function. The name is
``afm_n{length}_{drive}_{chain_pin}_{join}_{flavour}`` in lower case.

Grid and segments
-----------------

The macro's grid is the template that the chain cell's tables name, with the template's own indices
(delay_template_7x7_x1 for NAND2xp5 at R tt, 5 to 320 ps and 0.72 to 46.08 fF). In the kit's Liberty every NAND2
drive names delay_template_7x7_x1 at eight of the nine kit points and delay_template_7x7 (1.44 to 92.16 fF) at R ff,
so at one flavour and point every drive's macro has the same grid.

A ``req_in`` table entry is the sum of three parts (``afmatch/segments.py``):

- The front segment is stages 1 to 4 driven by the driver waveform at each slew and loaded by stages 5 and 6.
- The middle, from stage 4 to stage length − 1, comes from one whole transient.
- The back segment is the last chain stage and the join gate at each load, driven by the stage-4 edge that the front
  segment gave, sampled at 50 levels.

Stage length − 1 has the direction of stage 4 when length − 1 − 4 is even, so an even length takes the front segment
of the other ``req_in`` edge. The transition is the back segment's. Chains under eight stages are characterised by
whole transients.

Front and back segments are swept over the grid and the middle of every interval. The table gains a point where
interpolation misses by more than half the arc bound, as for kit cells (``kit_cells.rst``).

Join arcs
---------

The join pins' arcs are the join gate's, with the chain's last stage held at the level that lets the pin switch, on
the same grid and refinement. The deck holds the join gate alone, its first input held by a source, so it does not
depend on the chain's drive. At one flavour and point the six drives' macros share those runs through the run
folders, and in the library run of 2026-12-21 their ``join_b`` tables came out identical to the xp5 macro's at all
nine points. ``signoff`` simulates the same arcs through each macro's netlist, where the real last stage holds the
input.

Macro library
-------------

The macro library has the kit header of the chain cell's file, with the point's voltage, and one cell. The cell has
the function and senses from the request, the area of its kit cells and the driver waveform named on its inputs. Its
pins are these:

.. list-table::
   :header-rows: 1

   * - pin
     - what it is
   * - ``req_in``
     - the request input
   * - ``join_b``
     - the join gate's side pins
   * - ``req_out``
     - the request output

Each input pin's capacitance is taken as for a kit-cell pin (``kit_cells.rst``), ``req_in`` from the front segment's
runs at every swept slew and the join pins from the join gate's arcs. ``afmatch time`` holds each of them to the
delay-matched load of a NAND2xp5 chain stage (``path_checks.rst``).

``signoff/macro.toml`` simulates it through the macro's own subcircuit (``build/NAME/netlist/MACRO.sp``, which holds
the kit cells it uses).

Results
-------

CI's macro arcs against ngspice are given in the results table of ``README.md``, from
``signoff run signoff/macro.toml`` in ``tests/run``. The other figures of CI's macro are these.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - front run stopped once stage 5 alone has settled (``tests/faults/front_stop_stage5.patch``)
     - caught by the pin-B front-deck test of ``tests/test_segments.py``, ``measure l49 ... out of interval``
     - ``signoff run signoff/macro.toml``, ``faults``, in ``tests/run`` on 2026-12-22
   * - segment sum against whole transients, 49 grid points and both edges at tt 0.70 V
     - 0.013 ps in delay, 0.006 ps in transition
     - ``AFMATCH_WORKERS=1 python3 -m afmatch.run_counts`` on 2026-12-20 (``reports/macro_run_counts.md``)
   * - CPU of the ``req_in`` table, segments against whole transients
     - 28.7 s against 584.7 s (1/20, goal 1/10)
     - the same run

Chain pin B
~~~~~~~~~~~

Macros on chain pin B run since issue 21. Through pin B, stage 5 of the front segment settles while stage 4 is still
short of 99% of VDD, so a front run stopped on stage 5 left the last sampled level unmeasured. The run now lasts
until stage 4 has crossed that level and stages 5 and 6 have settled (``decks/front_point.sp``).

``afmatch run requests/pin_b.toml``, ``signoff run signoff/pin_b.toml`` and ``signoff run signoff/pin_b_chain.toml``,
outside CI on 2026-12-22, give these figures for ``afm_n20_xp5_b_nand2xp5_r`` at R tt 0.70 V
(``reports/pin_b_timing.md``, ``lib/samples/pin_b/``). Both configurations end SIGNOFF PASS. The first did so after
its sample was renewed, because its first run failed only ``rebuilt``, on the capacitance lines of the old sample.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - macro delay and slew against ngspice through its own subcircuit, on and between grid points
     - 16 of 16 items within 5% or 2 ps, the furthest ``join_b`` rise between points, 139.0 ps against 142.8 ps
       (−2.7%)
     - ``signoff run signoff/pin_b.toml``, ``arcs``
   * - macro input pin capacitance against the delay-matched load, ``req_in`` (NAND2xp5 pin B) and ``join_b``, both
       edges
     - 4 of 4 within 4%, the furthest +0.66% (``req_in`` falling)
     - ``afmatch time requests/pin_b.toml``
   * - faults: chain one short (``logic``, ``afmatch time``), front run stopped on stage 5
     - 3 of 3 caught
     - ``signoff run signoff/pin_b.toml``, ``faults``
   * - segment sum against whole transients, both ``req_in`` edges
     - 0.02 ps in delay and 0.03 ps in transition at the first grid point, and −0.14% in delay and 0.00% in
       transition at 250 ps and 30 fF
     - ``tests/test_segments.py``
   * - path delay, 25 ps and 3 fF: kit's tables / our kit-cell libraries / our macro library, rise
     - +9.30% / −3.79% / −0.09%
     - ``afmatch time requests/pin_b.toml``
   * - the same, fall
     - +9.66% / −3.66% / −0.09%
     - the same run

Until issue 31 our NAND2xp5 pin B capacitance was taken at the kit's fastest slew. It then lay 5.17% (rising) and
6.54% (falling) under the lumped load that gives a chain stage the delay of the real pin B at tt 0.70 V, and our
kit-cell library timed the pin-B line −5.43% and −5.25%. Taken at the slew that a NAND2xp5 stage gives into the pin,
it lies within the bound of that load (``kit_cells.rst``). The same line is then timed as the table above gives,
against −1.79% and −0.74% on pin A.

The kit's Liberty gives pin B 0.524 fF at R tt and 0.602 fF at L ff, the charge over the whole swing, and the kit's
tables time pin-B lines long. The table above gives their figure here, against +3.62% on pin A. The kit's file is not
ours to edit, so this stands in ``signoff/pending`` as ``afmatch:miss:kit_liberty/pin_b_capacitance``.

- On ``tests/cases/pin_b/l19_nor2.toml`` (L, 19 stages, NOR2xp33, tt 0.60 V and ff 0.77 V) the kit's tables give
  +12.85% and +12.57% at ff 0.77 V, past the shipped-table check's 10%, so ``afmatch time`` fails that request. Our
  kit-cell libraries give −2.77% to −0.55% and our macro library −0.14% to −0.08%. The macro's pins, ``join_b`` a
  NOR2xp33 pin, lie within 1.66% of their delay-matched loads (``afmatch run tests/cases/pin_b/l19_nor2.toml`` on
  2026-12-22, ``reports/pin_b_l19_timing.md``).
- The same line on pin A gave +5.59% and +5.38% there (``afmatch run tests/cases/pin_b/l19_nor2_a.toml`` on
  2026-12-21, ``reports/l19_nor2_a_timing.md``).
- ``tests/cases/pin_b/l19_x1.toml``, the same line with the x1 drive at tt 0.60 V, passes every check in its run on
  2026-12-22. Our kit-cell libraries give −2.10% to −1.86%, the macro library −0.23% to −0.19%, and the pin
  capacitances lie within 2.26% (``reports/pin_b_l19_x1_timing.md``).
