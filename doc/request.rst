Requests
========

A request is a short TOML file in ``requests/``. ``afmatch/request.py`` checks every key before anything is written,
and refuses a request with a message that names the file and the key.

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
     - it holds anything but letters, digits and underscores
   * - ``kit``
     - the process kit
     - it is not ``asap7``
   * - ``flavour``
     - threshold flavour
     - it is not ``R``, ``L`` or ``SL``
   * - ``cells``
     - kit cells by name without the suffix
     - a cell is not in the kit's netlist of that flavour, or is given with its suffix
   * - ``corners``
     - kit process corners
     - a corner is not ``tt``, ``ss`` or ``ff``
   * - ``vdd``
     - supply voltages in volts, a list for each corner
     - a corner has no list, a list names a corner that ``corners`` lacks, or a voltage lies outside 0.3 to 1.0 V

The temperature of each corner is the kit's: 25 C at tt, 100 C at ss and 0 C at ff. An unknown or missing key and a
file that is not valid TOML are refused too.

Keys still to come
------------------

The macro and the studies add ``length``, ``drive``, ``chain_pin``, ``join``, ``skew_window_ps``, ``spread`` and
``seed``. Two rules for them are fixed now.

- The macro name carries the chain pin, so that two lines that differ only in ``chain_pin`` never share a Verilog
  module, subcircuit or Liberty cell name.
- ``spread`` gives the sigmas of Vthn, of the magnitude of Vthp and of L, and the correlation between Vthn and the
  magnitude of Vthp (``corr_vthn_abs_vthp``). A correlation taken from data with signed Vthp, which is negative, must
  change sign before it is entered, and so must a correlation between signed Vthp and L.
