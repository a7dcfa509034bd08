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
