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

The model's delays are the VDD fit's (``vddfit.rst``), the stages of a path times the stage delays of its edges, with
the line's join gate as one more stage. They exist at tt only and are reported, not gated.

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
