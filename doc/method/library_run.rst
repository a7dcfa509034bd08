Library run
===========

The library run builds every flavour and NAND2 drive at the kit's three corners, and the xp5 macro with its kit cells
at the DVS voltages 0.45 to 0.65 V at tt. It runs outside CI, with one command:

.. code-block:: sh

   sh requests/library/run

The script runs ``afmatch run`` on each request of ``requests/library/`` and ``signoff run`` whole on each
``signoff/library_*.toml``, and then writes ``reports/library.md`` from their results. ngspice runs on the local pool
(``AFMATCH_WORKERS``, by default one run per core), and a second start resumes from the finished runs in
``build/runs``.

Requests
--------

``python3 requests/library/write.py`` writes one request and two ``signoff`` configurations per flavour and drive:

- ``library_NAME.toml`` judges the macro, with our pin capacitance declared as our own definition.
- ``library_NAME_cells.toml`` judges the kit cells, and there ``signoff`` compares pin capacitance.

Each request holds the macro ``afm_n20_{drive}_a_nand2xp5_{flavour}``, with its chain cell and join gate as kit
cells, at tt 0.70 V 25 C, ss 0.63 V 100 C and ff 0.77 V 0 C (the kit headers' operating conditions). The path checks
and the macro's pin-capacitance check run at every point.

- The xp5 request of each flavour (``library_r.toml``, ``library_l.toml``, ``library_sl.toml``) also holds the other
  four join gates. It sweeps the skew at the NAND2xp5 join with the late and early views at all three corners
  (``mis_points``).
- The DVS request of each flavour (``library_r_dvs.toml``, ``library_l_dvs.toml``, ``library_sl_dvs.toml``) holds the
  same cells and views at tt 25 C at 0.45, 0.50, 0.55, 0.60 and 0.65 V. The kit ships no tables there, so there is no
  kit median and the shipped-table check is reported as not run.

The kit cells of a request share their decks with every other request that holds the same cell at the same point, and
the macros share their join arcs and grid as ``macro.rst`` describes.

Results
-------

On 2026-12-22 the whole script took 56 minutes on six cores. The grids of every kit cell and macro were already in
``build/runs`` from an earlier ``afmatch characterise`` of the same requests on the same day, and the new driven-pin,
pin-load and path runs were made afresh.

The tables below are that run's (``reports/library.md``, ``reports/library_*_timing.md``).
``signoff run signoff/library_l.toml`` was repeated once the L sample of ``lib/samples/`` had been renewed, because
its first run failed only ``rebuilt``, on the capacitance lines of the old sample. The run column names the request
and the ``signoff`` configurations.

The xp5 macro at each kit corner:

.. list-table::
   :header-rows: 1

   * - point
     - kit median (bound 25%, goal 10%)
     - ``arcs``, kit cells
     - ``arcs``, macro
     - macro pin capacitance against the delay-matched load (bound 4%)
     - kit's tables against ``write_path_spice`` deck, rise / fall
     - our kit-cell libraries, rise / fall
     - our macro library, rise / fall
     - run
   * - R tt 0.70 V 25 C
     - 3.43%
     - 294 of 294
     - 16 of 16
     - −0.32% (join_b rise)
     - +3.62% / +4.04%
     - −1.79% / −0.74%
     - −0.06% / +0.92%
     - ``library_r``, 2026-12-22
   * - R ss 0.63 V 100 C
     - 4.60%
     - 294 of 294
     - 16 of 16
     - −0.24% (req_in fall)
     - +1.36% / +1.92%
     - −2.57% / −1.88%
     - −0.03% / +0.54%
     - ``library_r``, 2026-12-22
   * - R ff 0.77 V 0 C
     - 2.31%
     - 294 of 294
     - 16 of 16
     - −0.41% (join_b rise)
     - +5.87% / +6.03%
     - −0.81% / −0.01%
     - −0.05% / +0.85%
     - ``library_r``, 2026-12-22
   * - L tt 0.70 V 25 C
     - 2.69%
     - 294 of 294
     - 16 of 16
     - −0.60% (req_in rise)
     - +4.79% / +4.90%
     - −0.51% / −0.13%
     - −0.04% / +0.45%
     - ``library_l``, 2026-12-22
   * - L ss 0.63 V 100 C
     - 3.77%
     - 294 of 294
     - 16 of 16
     - −0.18% (join_b rise)
     - +2.81% / +3.15%
     - −1.25% / −1.12%
     - −0.05% / +0.04%
     - ``library_l``, 2026-12-22
   * - L ff 0.77 V 0 C
     - 1.96%
     - 294 of 294
     - 16 of 16
     - −1.81% (req_in rise)
     - +6.13% / +6.07%
     - +0.02% / +0.34%
     - −0.05% / +0.52%
     - ``library_l``, 2026-12-22
   * - SL tt 0.70 V 25 C
     - 2.22%
     - 294 of 294
     - 16 of 16
     - −2.30% (req_in rise)
     - +5.93% / +5.89%
     - +0.86% / +0.69%
     - −0.04% / +0.05%
     - ``library_sl``, 2026-12-22
   * - SL ss 0.63 V 100 C
     - 3.17%
     - 294 of 294
     - 16 of 16
     - −1.68% (req_in rise)
     - +4.25% / +4.42%
     - +0.62% / +0.45%
     - −0.03% / −0.06%
     - ``library_sl``, 2026-12-22
   * - SL ff 0.77 V 0 C
     - 1.76%
     - 294 of 294
     - 16 of 16
     - −2.65% (req_in rise)
     - +6.76% / +6.57%
     - +1.10% / +0.91%
     - −0.04% / +0.11%
     - ``library_sl``, 2026-12-22

Every drive, each row giving the range over the three corners and both ``req_in`` edges, and for the pin capacitance
the furthest entry over every input pin and edge:

.. list-table::
   :header-rows: 1

   * - flavour
     - drive
     - kit median
     - ``arcs``, kit cells
     - ``arcs``, macro
     - macro pin capacitance
     - kit's tables
     - our kit-cell libraries
     - our macro library
     - run
   * - R
     - xp33
     - 2.11% to 4.57%
     - 108 of 108
     - 48 of 48
     - −0.80% (req_in rise)
     - +0.35% to +5.28%
     - −2.58% to −0.15%
     - −0.02% to +0.94%
     - ``library_r_xp33``, 2026-12-22
   * - R
     - xp5
     - 2.31% to 4.60%
     - 882 of 882
     - 48 of 48
     - −0.41% (join_b rise)
     - +1.36% to +6.03%
     - −2.57% to −0.01%
     - −0.06% to +0.92%
     - ``library_r``, 2026-12-22
   * - R
     - xp67
     - 2.11% to 4.50%
     - 108 of 108
     - 48 of 48
     - +0.66% (req_in rise)
     - +2.60% to +7.13%
     - −4.75% to −0.95%
     - −0.08% to +1.81%
     - ``library_r_xp67``, 2026-12-22
   * - R
     - x1
     - 2.07% to 4.49%
     - 108 of 108
     - 48 of 48
     - +1.18% (req_in rise)
     - +2.06% to +6.35%
     - −4.15% to −0.66%
     - −0.09% to +1.81%
     - ``library_r_x1``, 2026-12-22
   * - R
     - x1p5
     - 1.99% to 4.46%
     - 108 of 108
     - 48 of 48
     - +1.67% (req_in rise)
     - +2.08% to +6.31%
     - −3.52% to +0.04%
     - −0.10% to +1.45%
     - ``library_r_x1p5``, 2026-12-22
   * - R
     - x2
     - 2.04% to 4.46%
     - 108 of 108
     - 48 of 48
     - +1.99% (req_in rise)
     - +2.24% to +6.37%
     - −3.37% to +0.12%
     - −0.11% to +1.67%
     - ``library_r_x2``, 2026-12-22
   * - L
     - xp33
     - 1.82% to 3.63%
     - 108 of 108
     - 48 of 48
     - −2.10% (req_in rise)
     - +1.80% to +5.13%
     - −1.39% to +0.13%
     - −0.02% to +0.53%
     - ``library_l_xp33``, 2026-12-22
   * - L
     - xp5
     - 1.96% to 3.77%
     - 882 of 882
     - 48 of 48
     - −1.81% (req_in rise)
     - +2.81% to +6.13%
     - −1.25% to +0.34%
     - −0.05% to +0.52%
     - ``library_l``, 2026-12-22
   * - L
     - xp67
     - 1.78% to 3.60%
     - 108 of 108
     - 48 of 48
     - +1.61% (req_in rise)
     - +3.65% to +6.97%
     - −3.34% to −0.69%
     - −0.07% to +1.11%
     - ``library_l_xp67``, 2026-12-22
   * - L
     - x1
     - 1.82% to 3.59%
     - 108 of 108
     - 48 of 48
     - +2.24% (req_in rise)
     - +3.31% to +6.31%
     - −2.73% to +0.06%
     - −0.08% to +1.11%
     - ``library_l_x1``, 2026-12-22
   * - L
     - x1p5
     - 1.97% to 3.45%
     - 108 of 108
     - 48 of 48
     - +1.58% (req_in rise)
     - +3.57% to +6.46%
     - −1.34% to +1.38%
     - −0.09% to +0.86%
     - ``library_l_x1p5``, 2026-12-22
   * - L
     - x2
     - 1.81% to 3.54%
     - 108 of 108
     - 48 of 48
     - −1.94% (req_in rise)
     - +3.62% to +6.61%
     - −1.19% to +1.53%
     - −0.09% to +1.00%
     - ``library_l_x2``, 2026-12-22
   * - SL
     - xp33
     - 1.60% to 3.01%
     - 108 of 108
     - 48 of 48
     - −3.21% (req_in rise)
     - +3.76% to +5.96%
     - +0.25% to +0.84%
     - −0.04% to +0.12%
     - ``library_sl_xp33``, 2026-12-22
   * - SL
     - xp5
     - 1.76% to 3.17%
     - 882 of 882
     - 48 of 48
     - −2.65% (req_in rise)
     - +4.25% to +6.76%
     - +0.45% to +1.10%
     - −0.06% to +0.11%
     - ``library_sl``, 2026-12-22
   * - SL
     - xp67
     - 1.56% to 2.96%
     - 108 of 108
     - 48 of 48
     - −1.45% (req_in rise)
     - +5.65% to +8.28%
     - −1.25% to +0.04%
     - −0.06% to +0.39%
     - ``library_sl_xp67``, 2026-12-22
   * - SL
     - x1
     - 1.66% to 2.97%
     - 108 of 108
     - 48 of 48
     - −1.40% (req_in rise)
     - +4.84% to +7.38%
     - −0.65% to +0.79%
     - −0.06% to +0.37%
     - ``library_sl_x1``, 2026-12-22
   * - SL
     - x1p5
     - 1.90% to 2.96%
     - 108 of 108
     - 48 of 48
     - −1.85% (req_in rise)
     - +4.90% to +7.38%
     - +0.94% to +2.48%
     - −0.09% to +0.25%
     - ``library_sl_x1p5``, 2026-12-22
   * - SL
     - x2
     - 1.62% to 2.92%
     - 108 of 108
     - 48 of 48
     - −2.19% (req_in rise)
     - +5.12% to +7.68%
     - +1.09% to +2.35%
     - −0.09% to +0.31%
     - ``library_sl_x2``, 2026-12-22

- Every path check passes at all 54 points, and so does every kit-cell arc and every macro arc. Every written macro
  input capacitance lies within 4% of its delay-matched load, the furthest −3.21% (``req_in`` rising on the SL
  NAND2xp33 line at ff).
- All 36 configurations end SIGNOFF PASS, and no library was left out. Each macro configuration catches the
  chain-one-short fault in ``logic`` and in ``afmatch time``. Each kit-cell configuration of a drive other than xp5
  catches the netlist copy that keeps the kit's 10 micro-ohm resistors
  (``tests/faults/milliohm_resistors_kept.patch``).
- Taking the charge at the slew that a NAND2xp5 stage gives into the pin moved our kit-cell libraries' path errors up
  by 0.31 to 5.48 points against the library run of 2026-12-21, most on the larger drives. SL NAND2x1p5 went from
  −4.54% to −2.19% and then to +0.94% to +2.48% now. Over the 54 points they now lie between −4.75% and +2.48%.
- At R ff 0.77 V, the hold corner, our kit-cell library times the xp5 macro −0.81% and −0.01%. Finding R19 measured
  +10.35% there for ``req_in`` falling while CI's tt 0.70 V point gave +9.91%, which dates it before the pin
  capacitance became the charge to the input threshold. This run did not repeat the older library at ff.
- In OpenSTA the path is shorter the lower the threshold, SL under L under R.

The L and SL xp5 macro libraries at tt 0.70 V are committed as ``lib/samples/afmatch_L_tt_0p70.lib`` and
``lib/samples/afmatch_SL_tt_0p70.lib``. ``signoff`` compares them with the rebuilt ones, and
``tests/test_macro_liberty.py`` reads them with OpenSTA and Yosys.

DVS voltages
~~~~~~~~~~~~

The DVS voltages and the late and early views were built on 2026-12-22, outside CI, by the same script's steps run
one by one:

- ``afmatch liberty`` on each ``library_*_dvs.toml``, two workers each
- ``afmatch mis`` on the three DVS and the three xp5 requests
- ``signoff run`` whole on the six DVS configurations
- ``python3 -m afmatch.library_report`` (``reports/library.md``, ``reports/library_*_dvs_timing.md``,
  ``reports/library_*_mis.md``)

The ``signoff`` configurations of the kit corners were not run again. The MIS columns are at 80 ps for the join pin
(the limit) and 2.88 fF, with both inputs switching and the join 10 ps from the request on the side where the request
decides.

.. list-table::
   :header-rows: 1

   * - point
     - ``arcs``, kit cells
     - ``arcs``, macro
     - macro pin capacitance
     - our kit-cell libraries, rise / fall
     - our macro library, rise / fall
     - late and early view entries within 5% or 2 ps of a direct sweep
     - OpenSTA early / ngspice / late, ``req_in`` rising (ps)
     - the same, falling (ps)
     - signoff, macro / kit cells
   * - R tt 0.45 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.47% (req_in fall)
     - −5.71% / −4.44%
     - +0.01% / +1.30%
     - 32 of 32, furthest +1.27 ps (bound 10.50)
     - 650.2 / 668.8 / 678.9
     - 614.1 / 637.6 / 688.5
     - PASS / PASS
   * - R tt 0.50 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.47% (req_in fall)
     - −4.68% / −3.39%
     - +0.01% / +1.24%
     - 32 of 32, furthest −0.56 ps (bound 3.26)
     - 457.5 / 477.8 / 487.9
     - 434.4 / 453.4 / 500.9
     - PASS / PASS
   * - R tt 0.55 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.42% (req_in fall)
     - −3.82% / −2.55%
     - −0.01% / +1.17%
     - 32 of 32, furthest −0.63 ps (bound 2.54)
     - 352.6 / 373.0 / 382.7
     - 336.0 / 351.5 / 396.9
     - PASS / PASS
   * - R tt 0.60 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.38% (req_in fall)
     - −3.22% / −1.97%
     - −0.03% / +1.08%
     - 32 of 32, furthest −3.92 ps (bound 9.85)
     - 288.7 / 308.4 / 317.7
     - 276.0 / 289.0 / 333.0
     - PASS / PASS
   * - R tt 0.65 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.28% (req_in fall)
     - −2.56% / −1.40%
     - −0.05% / +0.99%
     - 32 of 32, furthest −4.38 ps (bound 8.64)
     - 246.7 / 265.0 / 273.8
     - 236.4 / 247.6 / 289.3
     - PASS / PASS
   * - L tt 0.45 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.43% (req_in fall)
     - −3.95% / −3.19%
     - −0.01% / +0.59%
     - 32 of 32, furthest +1.51 ps (bound 6.11)
     - 360.6 / 379.5 / 388.8
     - 345.4 / 361.0 / 406.2
     - PASS / PASS
   * - L tt 0.50 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.38% (req_in fall)
     - −3.34% / −2.58%
     - −0.04% / +0.55%
     - 32 of 32, furthest −3.75 ps (bound 10.02)
     - 286.8 / 305.0 / 313.8
     - 275.5 / 288.3 / 331.8
     - PASS / PASS
   * - L tt 0.55 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.27% (req_in fall)
     - −2.62% / −1.92%
     - −0.05% / +0.51%
     - 32 of 32, furthest −4.34 ps (bound 8.60)
     - 240.3 / 257.0 / 265.3
     - 231.4 / 242.1 / 283.0
     - PASS / PASS
   * - L tt 0.60 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.27% (join_b rise)
     - −1.76% / −1.16%
     - −0.06% / +0.49%
     - 32 of 32, furthest −4.23 ps (bound 7.58)
     - 208.8 / 224.0 / 231.6
     - 201.4 / 210.7 / 248.9
     - PASS / PASS
   * - L tt 0.65 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.29% (join_b rise)
     - −1.07% / −0.59%
     - −0.05% / +0.47%
     - 32 of 32, furthest −3.90 ps (bound 6.82)
     - 186.3 / 200.2 / 207.1
     - 180.0 / 188.3 / 223.9
     - PASS / PASS
   * - SL tt 0.45 V 25 C
     - 294 of 294
     - 16 of 16
     - +0.29% (req_in rise)
     - −2.19% / −2.02%
     - −0.05% / +0.01%
     - 32 of 32, furthest −4.20 ps (bound 8.65)
     - 239.1 / 254.3 / 262.1
     - 230.7 / 241.0 / 280.8
     - PASS / PASS
   * - SL tt 0.50 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.19% (join_b rise)
     - −1.32% / −1.26%
     - −0.05% / +0.01%
     - 32 of 32, furthest −4.10 ps (bound 7.49)
     - 204.3 / 218.2 / 225.2
     - 197.6 / 206.3 / 243.5
     - PASS / PASS
   * - SL tt 0.55 V 25 C
     - 294 of 294
     - 16 of 16
     - −0.37% (req_in rise)
     - −0.54% / −0.56%
     - −0.04% / +0.03%
     - 32 of 32, furthest −3.75 ps (bound 6.65)
     - 180.4 / 193.0 / 199.4
     - 174.7 / 182.3 / 216.9
     - PASS / PASS
   * - SL tt 0.60 V 25 C
     - 294 of 294
     - 16 of 16
     - −1.10% (req_in rise)
     - +0.08% / −0.02%
     - −0.04% / +0.04%
     - 32 of 32, furthest −3.36 ps (bound 6.03)
     - 163.1 / 174.7 / 180.7
     - 158.2 / 165.0 / 197.9
     - PASS / PASS
   * - SL tt 0.65 V 25 C
     - 294 of 294
     - 16 of 16
     - −2.09% (req_in rise)
     - +0.53% / +0.39%
     - −0.04% / +0.05%
     - 32 of 32, furthest −3.00 ps (bound 5.56)
     - 150.3 / 161.1 / 166.7
     - 145.9 / 152.1 / 183.0
     - PASS / PASS

Every path and pin-capacitance check passes at all 15 points, and so does every kit-cell and macro arc. All six
configurations end SIGNOFF PASS. Our kit-cell libraries time the R line furthest short at 0.45 V with ``req_in``
rising, the trend that the stage probe of ``path_checks.rst`` does not explain.

In every configuration the chain-one-short fault is caught by ``logic`` and by ``afmatch time``, whose OpenSTA edge
check now runs on our kit-cell library at every point. Before, it ran only on the kit's tables at the kit corners. At
0.45 V the fault then stopped the command in the macro path deck instead, and signoff's ``faults`` failed on the
missing message.

Every MIS playback point passes, 4 to 8 per point. There are fewer at R 0.45 and 0.50 V, where fewer skews put +s and
−s more than twice the bound apart. At each point 320 of 320 direct output times lie between the views' arrivals.
With ``req_in`` falling both inputs fall, the earlier decides, and STA takes the later arrival, so the late arrival
lies 30.90 to 50.83 ps over ngspice.

Views at the kit corners
~~~~~~~~~~~~~~~~~~~~~~~~

The late and early views at the kit corners come from the same ``afmatch mis`` runs on the xp5 requests
(``reports/library_r_mis.md``, ``reports/library_l_mis.md``, ``reports/library_sl_mis.md``):

.. list-table::
   :header-rows: 1

   * - point
     - view entries within 5% or 2 ps
     - OpenSTA early / ngspice / late, ``req_in`` rising (ps)
     - the same, falling (ps)
   * - R tt 0.70 V 25 C
     - 32 of 32, furthest −4.28 ps (bound 7.74)
     - 217.3 / 234.1 / 242.2
     - 208.7 / 218.5 / 257.7
   * - R ss 0.63 V 100 C
     - 32 of 32, furthest +1.56 ps (bound 5.92)
     - 330.1 / 347.5 / 356.2
     - 314.7 / 327.9 / 370.3
   * - R ff 0.77 V 0 C
     - 32 of 32, furthest −3.38 ps (bound 9.28)
     - 155.5 / 169.6 / 176.4
     - 150.4 / 157.4 / 191.3
   * - L tt 0.70 V 25 C
     - 32 of 32, furthest −3.53 ps (bound 6.26)
     - 169.6 / 182.4 / 188.8
     - 164.1 / 171.6 / 205.4
   * - L ss 0.63 V 100 C
     - 32 of 32, furthest −3.56 ps (bound 9.02)
     - 243.5 / 258.0 / 265.5
     - 234.0 / 243.7 / 281.5
   * - L ff 0.77 V 0 C
     - 32 of 32, furthest −2.59 ps (bound 4.46)
     - 127.8 / 138.2 / 143.5
     - 124.4 / 130.1 / 158.9
   * - SL tt 0.70 V 25 C
     - 32 of 32, furthest −2.71 ps (bound 5.20)
     - 140.7 / 150.8 / 156.1
     - 136.7 / 142.4 / 171.8
   * - SL ss 0.63 V 100 C
     - 32 of 32, furthest −3.38 ps (bound 7.42)
     - 194.3 / 206.3 / 212.6
     - 187.6 / 194.7 / 228.4
   * - SL ff 0.77 V 0 C
     - 32 of 32, furthest −2.02 ps (bound 3.75)
     - 110.3 / 118.6 / 123.3
     - 107.8 / 112.2 / 138.0

Every playback point, view entry and direct output time passes at all nine.

The first ``afmatch mis`` runs of these 24 points were made without the views' interpolation margin (``mis.rst``). At
eight of them one direct output time lay past the late arrival, each NAND2xp5 both rising at the 80 ps limit and
8.64 fF, 1.3 ps after zero skew.

The overshoot was 0.02 ps at L tt 0.65 V, 0.08, 0.25 and 0.28 ps at SL tt 0.55, 0.60 and 0.65 V, 0.17 and 0.26 ps at
L and SL tt 0.70 V, and 0.32 and 0.09 ps at L and SL ff 0.77 V. The delay there is concave in load between 5.76 and
11.52 fF, so STA's linear interpolation fell short of the maximum at the middle. With the margin the closest direct
time lies 0.11 ps inside the late arrival (R tt 0.50 V, 34.56 fF), and the views at those points were written.

Other drives
~~~~~~~~~~~~

The NAND2x1 macro's ``req_in`` table was compared by segments with whole transients at R tt 0.70 V on 2026-12-21,
with this command:

.. code-block:: sh

   AFMATCH_WORKERS=2 python3 -m afmatch.run_counts --request requests/library/library_r_x1.toml \
       --report reports/library_r_x1_run_counts.md

The largest difference is 0.082 ps (0.033%) in delay and 0.026 ps (0.167%) in transition, against the xp5 figures of
``macro.rst``. All lie within the arc bound, at 1/20 of the whole-transient CPU time as for xp5.

``tests/cases/drives/l19_x2_b.toml`` is a request unlike CI's: L, a 19-stage NAND2x2 line on chain pin B with the
NOR2xp33 join, tt 0.70 V and ff 0.77 V, and the VDD sweep at tt. ``afmatch run`` on 2026-12-21
(``reports/drives_l19_x2_b_timing.md``, ``reports/drives_l19_x2_b_vddfit.md``) ran every deck.

- Our kit-cell libraries time the path −4.42% to −3.58% and our macro library −0.20% to −0.15%.
- The VDD fit passes, −3.67% at 1.00 V with ``req_in`` falling.
- The kit's shipped tables time it +12.28% and +12.20% at tt and +14.96% and +14.57% at ff, past the check's 10%, so
  ``afmatch run`` exits 1 there. As on the other pin-B lines, this stands under
  ``afmatch:miss:kit_liberty/pin_b_capacitance``.

The NAND2x1 line's studies are given in ``mis.rst`` and ``sigma.rst``.
