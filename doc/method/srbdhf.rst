SRBDHF benchmark
================

The SRBDHF benchmark (``afmatch srbdhf``, ``afmatch/srbdhf.py``) is the single-stage pipeline of Section 5 of the
reference paper, built on the request's macro. The delay line is the macro, and the short and long logic paths are
chains of ``short`` and ``long`` chain cells (``macro.build_path``, for example ``afm_path_n5_xp5_a_r``). Each path
ends in one more chain cell, the capture gate, so that every net has fan-out one. Its input is the driver waveform at
25 ps, rising and then falling.

Path delays
-----------

ngspice runs each path at each point in one deck of seven runs (``decks/shifted_runs.sp``, which the sigma study
of ``sigma.rst`` shares). These are the nominal run and the shifts of the sensitivities.

OpenSTA times the logic paths on our kit-cell library, and the line both on the kit-cell library and through the
macro view. Each OpenSTA delay must lie within 10% of the nominal run for both input edges.

The model's delays are the VDD fit's (``vddfit.rst``), the stages of a path times the middle stage delays of its
edges, with the line's join gate as one more stage. The VDD fit's own end-stage fits are not used here, because they
belong to its sweep deck's input waveform and join gate. The delays exist at tt only and are reported, not gated.

Margins
-------

The setup margin is the line's faster edge less the long path's slower one, and the hold margin is the short path's
faster edge, from each of the three sources. The OpenSTA margins take the line through the macro view.

Each margin's sigma is Equation (10) on the margin's own sensitivities, because one global shift moves the line and
the long path together. The paper's form from independent path sigmas is given beside it. Equations (26) to (28) give
the yields, and the loss 1 − Y is taken from erfc because Y rounds to 1.

At the request's Monte Carlo point the line and the long path run on the same 100 draws, drawn as in the sigma study.

Outputs
-------

The report is ``reports/NAME_srbdhf.md`` with its PNG, and the tables are CSV under ``build/NAME/srbdhf/``.

Results
-------

CI runs the benchmark with ``afmatch run tests/cases/srbdhf/request.toml`` in ``tests/run``, and the figures below
are from its run on 2026-12-22 (``reports/bench_srbdhf.md``). The delay line is the R macro
``afm_n20_xp5_a_nand2xp5_r``, the logic paths are 5 and 7 NAND2xp5, every path ends in one more NAND2xp5, and the
inputs are at 25 ps. ASAP7 ships no statistics, so the spread is that of ``requests/ci.toml`` (15 mV, 15 mV, 0.5 nm,
correlations +0.3, +0.2, +0.2), seed 1.

MS is the setup margin and MH the hold margin, each from ngspice, OpenSTA and the VDD model. The last two columns use
the sigma from the margin's own sensitivities and, after the slash, the paper's sigma from independent paths.

.. list-table::
   :header-rows: 1

   * - point
     - furthest OpenSTA path against ngspice (bound 10%)
     - MS ngspice / OpenSTA / model (ps)
     - MH ngspice / OpenSTA / model (ps)
     - MS mu/sigma
     - 1 − Y
   * - tt 0.50 V
     - −5.00% (line through kit cells, rise)
     - 278.01 / 288.21 / 282.44
     - 102.40 / 99.52 / 100.81
     - 10.4 / 6.5
     - 1.9e-25 / 3.8e-11
   * - tt 0.60 V
     - −3.53% (line through kit cells, rise)
     - 176.06 / 177.80 / 177.17
     - 66.91 / 65.48 / 63.20
     - 15.4 / 9.8
     - 1.1e-53 / 7.1e-23
   * - tt 0.70 V
     - −2.16% (line through kit cells, rise)
     - 132.43 / 131.60 / 133.05
     - 50.63 / 50.06 / 47.42
     - 19.5 / 12.5
     - 9.0e-85 / 6.1e-36
   * - tt 0.80 V
     - −1.22% (line through kit cells, rise)
     - 108.79 / 107.74 / 109.49
     - 41.49 / 41.32 / 39.01
     - 24.3 / 15.2
     - 1.4e-111 / 1.1e-52
   * - ss 0.63 V
     - −2.79% (line through kit cells, rise)
     - 202.34 / 203.17 / none
     - 74.32 / 73.02 / none
     - 17.3 / 11.1
     - 1.2e-64 / 7.9e-29

All 40 OpenSTA paths pass. The model is fitted at tt only, so it gives no margin at ss.

At tt 0.70 V the 100-draw Monte Carlo of the setup margin has a sigma of 5.58 ± 0.40 ps. Equation (10) on the
margin's own sensitivities gives 6.79 ps (+21.5%), and independent paths give 10.63 ps. The own sensitivities applied
to the same draws give 5.85 ps, so most of that gap is the draws' sampling error, as in the sigma study.

Losses this small say only that the margins lie many sigma above zero. The normal model is not known to hold that far
into its tail.

Planted faults
~~~~~~~~~~~~~~

``python3 -m afmatch.srbdhf_faults tests/cases/srbdhf/request.toml`` on 2026-12-23
(``reports/bench_srbdhf_faults.md``) applied both benchmark faults to copies of the project. The figures are the
same as in its run of 2026-12-21, before the VDD fit took its end stages apart.

- The chain-one-short copy stops before any ngspice run, because OpenSTA finds the line's output edge against the
  request's length. That fault is also a ``[[fault]]`` of ``signoff/bench.toml``.
- The threshold-sign copy passes the benchmark, which gates no model margin, while its model setup margin moves by
  −137.06 ps (−48.5%) at tt 0.50 V. It stands in ``signoff/pending`` as a miss, and ``afmatch vddfit`` catches it.

Every corner and DVS voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``afmatch run requests/srbdhf_dvs.toml`` on 2026-12-22 (``reports/srbdhf_dvs_srbdhf.md``,
``reports/srbdhf_dvs_timing.md``) is the library run of the benchmark. It holds R, the xp5 chain on pin A, tt, ss and
ff at 0.45, 0.55, 0.63, 0.70, 0.77, 0.85, 0.92 and 1.00 V, 24 points. The L and SL flavours and the other drives of
``requests/srbdhf_full.toml`` wait for their kit-cell libraries and stand in ``signoff/pending``.

The table shows three voltages of each corner, and the report gives all 24.

.. list-table::
   :header-rows: 1

   * - point
     - furthest OpenSTA path against ngspice (bound 10%)
     - MS ngspice / OpenSTA / model (ps)
     - MH ngspice / OpenSTA / model (ps)
     - MS mu/sigma
   * - tt 0.45 V
     - −6.10% (line through kit cells, rise)
     - 393.8 / 414.3 / 408.2
     - 140.5 / 136.7 / 145.4
     - 7.9 / 5.0
   * - tt 0.70 V
     - −2.16% (line through kit cells, rise)
     - 132.4 / 131.6 / 133.1
     - 50.6 / 50.1 / 47.4
     - 19.5 / 12.5
   * - tt 1.00 V
     - −0.83% (line through the macro view, rise)
     - 86.6 / 85.3 / 85.3
     - 32.3 / 32.4 / 30.4
     - 32.6 / 21.0
   * - ss 0.45 V
     - −5.29% (line through kit cells, rise)
     - 444.1 / 460.9 / none
     - 154.8 / 150.9 / none
     - 9.3 / 5.8
   * - ss 0.70 V
     - −2.32% (line through kit cells, rise)
     - 169.0 / 168.8 / none
     - 62.5 / 61.6 / none
     - 19.2 / 12.6
   * - ss 1.00 V
     - +0.95% (short path, fall)
     - 110.3 / 109.0 / none
     - 40.6 / 40.9 / none
     - 31.2 / 20.7
   * - ff 0.45 V
     - −6.12% (line through kit cells, rise)
     - 329.2 / 345.1 / none
     - 120.1 / 116.0 / none
     - 7.6 / 4.8
   * - ff 0.70 V
     - −1.93% (line through kit cells, rise)
     - 108.3 / 107.4 / none
     - 42.5 / 42.2 / none
     - 20.5 / 12.8
   * - ff 1.00 V
     - −1.05% (line through the macro view, rise)
     - 72.3 / 70.9 / none
     - 27.2 / 27.2 / none
     - 32.8 / 21.5

All 192 OpenSTA paths lie within −6.12% and +1.93% of ngspice. On 2026-12-21, with the capacitance at 5 ps, they lay
within −6.66% and +1.92%.

The setup margin's mu/sigma is lowest at ff 0.45 V, 7.6 with its own sensitivities (a loss of 1.5e-14) and 4.8 from
independent paths (7.0e-7).

``signoff run signoff/srbdhf_dvs.toml`` and ``signoff run signoff/srbdhf_dvs_chain.toml`` on 2026-12-22, outside CI,
judged the macro and NAND2xp5 libraries of that run at all 24 points. Both end SIGNOFF PASS, with these checks:

- the macro: ``liberty`` 168 of 168, ``logic`` 24 of 24 and ``arcs`` 384 of 384
- NAND2xp5: ``liberty`` 168 of 168, ``logic`` 24 of 24, ``arcs`` 432 of 432 (pin capacitance among them) and the kit
  median at tt 0.70 V, ss 0.63 V and ff 0.77 V (3.35%, 4.50% and 2.11%)

The checks of ``afmatch time`` in the same run hold our kit-cell libraries between −5.74% and +1.02% of ngspice, the
macro library between −0.06% and +1.45%, and the 96 macro pin-capacitance entries within 2.95%, at all 24 points. At
R ff 0.77 V, the hold corner, our kit-cell libraries give −0.81% and −0.01%.

Requests unlike CI's
~~~~~~~~~~~~~~~~~~~~

``tests/cases/srbdhf/unlike_ci.toml`` holds the L flavour, a 19-stage line, tt 0.70 V and ff 0.77 V, seed 3. Its run
with ``afmatch run`` on 2026-12-22 (``reports/bench_l19_srbdhf.md``, ``reports/bench_l19_timing.md``) held all 16
OpenSTA paths within 1.06% of ngspice (2.33% on 2026-12-21, with the capacitance at 5 ps). Its VDD fit misses at
1.00 V as ``afmatch:left_out:vddfit/L`` says, and its model margins are reported all the same.

``tests/cases/srbdhf/unlike_ci_pin_b.toml`` is the same request with the line on chain pin B, at tt 0.70 V only.
``afmatch run`` on 2026-12-22 (``reports/bench_l19_b_srbdhf.md``, ``reports/bench_l19_b_timing.md``,
``reports/bench_l19_b_vddfit.md``) held all 8 OpenSTA paths of the benchmark within 1.90% of ngspice (4.31% on
2026-12-21).

MS is 91.06 / 90.80 / 91.13 ps and MH 37.54 / 37.49 / 34.94 ps from ngspice, OpenSTA and the model. The run exits 1
twice over. The VDD fit misses at 1.00 V, and the kit's shipped tables time the pin-B macro path +12.14% and +12.24%,
past the shipped-table check's 10%, for the reason given under chain pin B in ``macro.rst``.
