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
