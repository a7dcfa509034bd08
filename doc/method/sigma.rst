Sigma by sensitivity
====================

Sigma by sensitivity (``afmatch sigma``, ``afmatch/sigma.py``, ``decks/sigma_macro.sp``) runs the macro whole at the
request's first corner and voltage. ``req_in`` is driven by the driver waveform at the request's ``sigma.slew_ps``,
rising and then falling, into ``sigma.load_ff``.

Sensitivities
-------------

The macro netlist is copied with every transistor's threshold raised by a deck parameter of its type, and its L
lengthened by another. The threshold shift is written as ``DELVTRAND = -shift``, because a positive DELVTRAND lowers
the threshold magnitude of both types in BSIM-CMG.

One deck runs the nominal and each parameter 10 mV (Vthn, \|Vthp\|) or 0.5 nm (L) down and up, and the sensitivities
are central differences. Equation (10) of the reference paper, covariance term included, gives the first-order sigma
of each edge's delay and of their mean.

Monte Carlo check
-----------------

The check draws 100 global shifts per case from the request's seed with numpy's generator, correlated by the Cholesky
factor of the covariance, and runs them in one deck per case. It holds the first-order sigma within 20% of the sample
sigma or 0.5 ps. The cases are these:

- the request's spread
- 20 mV on each threshold with a correlation of -0.8, without L spread
- 20 mV on each threshold with a correlation of +0.8, without L spread

Decks
-----

The values of each deck are lists in its ``.control`` block, looped with ``alterparam`` and ``reset``. Each run of
the loop starts from a new operating point, so the deck gives the chain's starting levels as ``.nodeset`` and uses
KLU. In a probe of 10 runs of the request case on 2026-12-21 the two together took 20.7 s against 32.2 s, with the
same delays to six digits.

``tests/run`` starts ``afmatch sigma`` first, in the background, so that its Monte Carlo decks run beside the unit
tests, the kit cells and the macro.

Results
-------

``afmatch sigma requests/ci.toml`` on 2026-12-21 (``reports/ci_sigma.md``) ran the study at tt 0.70 V with ``req_in``
at 40 ps into 5.76 fF, seed 1. ASAP7 ships no statistics, so the request's spread is our own choice.

.. list-table::
   :header-rows: 1

   * - case
     - Equation (10), rise / fall / mean (ps)
     - Monte Carlo, 100 runs (ps)
     - error
     - result (bound 20% or 0.5 ps, our goal 10%)
   * - the request's spread (15 mV, 15 mV, 0.5 nm, correlations +0.3, +0.2, +0.2)
     - 11.89 / 11.60 / 11.62
     - 10.42 / 9.73 / 9.93
     - +14.1% / +19.3% / +17.0%
     - pass
   * - 20 mV on each threshold, correlation −0.8
     - 6.25 / 6.80 / 5.43
     - 5.73 / 6.25 / 4.79
     - +9.0% / +8.8% / +13.4%
     - pass
   * - the same, correlation +0.8
     - 16.57 / 15.84 / 16.16
     - 15.86 / 14.74 / 15.25
     - +4.5% / +7.5% / +6.0%
     - pass

The first-order sigma lies above the Monte Carlo sigma in every entry. Applied to the same 100 draws, the
sensitivities give 10.26 / 9.66 / 9.82 ps for the request's spread, within 1.5% of the Monte Carlo. Most of the gap
is therefore the draws' own sampling error. With seed 1 the 100 normal draws have sample sigmas of 0.96, 0.88 and
0.89.

With the covariance term left out (``tests/faults/covariance_dropped.patch``), the −0.8 case lies 95% to 152% above
the Monte Carlo sigma and the +0.8 case 17% to 21% below it.

The NAND2x1 line of ``tests/cases/drives/r_x1_studies.toml`` (R tt 0.70 V, the spread of ``requests/ci.toml``, seed
1) ran the study with ``afmatch run`` on 2026-12-21 (``reports/drives_r_x1_sigma.md``). The check misses one entry,
the request case with ``req_in`` falling, 12.888 ps from Equation (10) against 10.722 ps from the Monte Carlo
(+20.20%, bound 20%).

The sensitivities applied to the same draws give 10.689 ps, so the gap lies between the draws' sample spread and the
stated spread, as for xp5, whose same entry is the worst of CI's sigma check. The miss stands in ``signoff/pending``
as ``afmatch:left_out:sigma/R_x1``.
