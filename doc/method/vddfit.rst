Delay against VDD
=================

Delay against VDD (``afmatch vddfit``, ``afmatch/vddfit.py``, ``decks/vddfit_line.sp``) runs the request's line in its
macro, loaded by the join gate, at tt and 25 C, one transient per voltage of the sweep.

Sweep
-----

``req_in`` gets the driver waveform at 20 ps, rising and then falling 100 estimated stage delays later. The run stops
once the last stage has settled after the second edge. Each run gives the line delay for both ``req_in`` edges and
the stage fall and rise delays, the means over stages 5 to length − 4 and both edges. The sweep is written to
``build/NAME/vddfit/sweep_FLAVOUR.csv`` and the fit reads it back from there.

Fit
---

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic
Voltage Scaling* (Section 4.1.1) is fitted with lmfit on the request's fit voltages, with relative residuals. The
terms are shared out as follows:

- the fall delay carries the NMOS term (K1, Vthn)
- the rise delay carries the PMOS term (K2, \|Vthp\|)
- Esat·L is shared

Weights and Esat·L are bounded below by zero and the thresholds by 0 and the lowest fit voltage.

Check
-----

The predicted line delay is the NMOS term times the stages whose output falls plus the PMOS term times those whose
output rises. It must lie within 5% or 2 ps of ngspice for both edges at every swept voltage from 0.45 to 1.00 V that
the fit did not use. A prediction at or below a fitted threshold counts as none, and a missing, negative or
non-finite one is a miss.

The floor, the lowest voltage down to which every prediction holds walking down from the highest fit voltage, is
reported and not gated.

Results
-------

``afmatch vddfit requests/vddfit_flavours.toml`` on 2026-12-21 (``reports/vddfit_flavours_vddfit.md``) ran the
20-stage NAND2xp5 line at tt 25 C in each flavour, fitted at 0.50, 0.60, 0.70 and 0.80 V. The R figures are also
those of ``afmatch vddfit requests/ci.toml`` in CI, whose sweep came out the same to the last digit.

.. list-table::
   :header-rows: 1

   * - flavour
     - worst error at unseen voltages, 0.45 to 1.00 V (bound 5% or 2 ps)
     - worst from 0.45 to 0.90 V (our goal 2%)
     - floor
     - first voltage below the floor
     - result
   * - R
     - −4.30% at 1.00 V, ``req_in`` falling
     - +3.19% at 0.45 V
     - 0.45 V
     - 0.40 V, +13.03%
     - pass
   * - L
     - −5.17% at 1.00 V, ``req_in`` falling
     - −3.13% at 0.90 V
     - 0.40 V
     - 0.35 V, +17.70%
     - miss, ``afmatch:left_out:vddfit/L``
   * - SL
     - −5.89% at 1.00 V, ``req_in`` falling
     - −3.60% at 0.90 V
     - 0.40 V
     - 0.35 V, +14.50%
     - miss, ``afmatch:left_out:vddfit/SL``

The model runs low as the voltage rises past the fit voltages. At 1.00 V in R the fitted stage delays add up to 2.9%
under the measured ones. The line itself is 1.0% (rising input) and 1.4% (falling input) longer than 20 times the
mean middle stage, which the prediction leaves out. Which end of the line adds that was not measured.

``tests/faults/threshold_sign.patch`` flips the sign of the fitted \|Vthp\| where it enters the prediction. Applied
to a copy of the project and run with ``afmatch vddfit requests/ci.toml`` on 2026-12-21, it moves the R prediction by
31% to 42% over 0.45 to 1.00 V.
