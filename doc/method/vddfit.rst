Delay against VDD
=================

Delay against VDD (``afmatch vddfit``, ``afmatch/vddfit.py``, ``decks/vddfit_line.sp``) runs the request's line in its
macro, loaded by the join gate, at tt and 25 C, one transient per voltage of the sweep. Its model is Equation (4) per
stage, with stage 1 and the last stage each fitted on their own.

Sweep
-----

``req_in`` gets the driver waveform at 20 ps, rising and then falling 100 estimated stage delays later. The run stops
once the last stage has settled after the second edge. Each run gives the line delay for both ``req_in`` edges, the
stage fall and rise delays as the means over stages 5 to length − 4 and both edges, and the fall and rise delays of
stage 1 and of the last stage alone. The sweep is written to ``build/NAME/vddfit/sweep_FLAVOUR.csv`` with pandas, and
the fit reads it back from there. A missing file, another header, a row with a value too few or too many, a blank
line, a value that is not a positive finite number or a voltage given twice stops the run.

Fit
---

Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic
Voltage Scaling* (Section 4.1.1) is fitted with lmfit on the request's fit voltages, with relative residuals, three
times:

- to the middle stage delays
- to stage 1, whose input is the kit's driver waveform rather than a chain stage's output
- to the last stage, which drives the join gate rather than another chain stage

In each fit the fall delay carries the NMOS term (K1, Vthn), the rise delay the PMOS term (K2, \|Vthp\|), and Esat·L
is shared. Weights and Esat·L are bounded below by zero and the thresholds by 0 and the lowest fit voltage. The end
stages take only their own delays at the fit voltages, so no run at a checked voltage enters a prediction.

Check
-----

The predicted line delay is stage 1 from its own fit, the last stage from its own fit and each stage between from the
middle fit, every stage with the term of its output edge. It must lie within 5% or 2 ps of ngspice for both edges at
every swept voltage from 0.45 to 1.00 V that the fit did not use. A prediction at or below a fitted threshold of any
of the three fits counts as none, and a missing, negative or non-finite one is a miss.

Three figures are reported and not gated. The floor is the lowest voltage down to which every prediction holds,
walking down from the highest fit voltage, and the ceiling the highest voltage up to which it holds, walking up from
the lowest. The third is the worst error at unseen voltages from 0.45 to 0.90 V, where our goal is 2%.

The SRBDHF benchmark's model paths (``doc/method/srbdhf.rst``) take the middle fit for every stage, because the
end-stage fits belong to this deck's input waveform and join gate.

Results
-------

``afmatch vddfit requests/vddfit_flavours.toml`` on 2026-12-23 (``reports/vddfit_flavours_vddfit.md``) ran the
20-stage NAND2xp5 line at tt 25 C in each flavour, fitted at 0.50, 0.60, 0.70 and 0.80 V. The R figures are also
those of ``afmatch vddfit requests/ci.toml`` in CI, whose sweep came out the same to the last digit.

.. list-table::
   :header-rows: 1

   * - flavour
     - worst error at unseen voltages, 0.45 to 1.00 V (bound 5% or 2 ps)
     - worst from 0.45 to 0.90 V (our goal 2%)
     - floor
     - ceiling
     - result
   * - R
     - −3.40% at 1.00 V, ``req_in`` rising (−4.30% before the end stages)
     - +2.57% at 0.45 V, ``req_in`` falling
     - 0.45 V
     - 1.00 V
     - pass, goal missed (``afmatch:miss:vddfit_goal/R``)
   * - L
     - −3.96% at 1.00 V, ``req_in`` rising (−5.17% before)
     - −1.81% at 0.90 V
     - 0.40 V
     - 1.00 V
     - pass
   * - SL
     - −4.13% at 1.00 V, ``req_in`` rising (−5.89% before)
     - −1.78% at 0.90 V
     - 0.40 V
     - 1.00 V
     - pass

Stage 1 adds nearly all of the line's difference from 20 middle stages. From 0.50 to 1.00 V it is slower than a
middle stage of its edge by 0.2 to 2.0 ps in R with ``req_in`` rising and 1.4 to 3.6 ps with it falling, 0.3 to 1.5
and 2.1 to 3.4 ps in L, and 0.2 to 0.9 and 2.3 to 3.0 ps in SL. The driver waveform's 20 ps edge is slower than the
chain's own above about 0.5 V. Below that it is faster, and stage 1 in R is 3.1 ps faster than a middle stage at
0.45 V. The last stage, loaded by the join gate, differs from a middle stage by at most 0.44 ps (R at 0.45 V, ``req_in``
falling) and by less than 0.1 ps in L and SL. The per-voltage split is in the report.

What is left at 1.00 V is Equation (4) itself. There the middle fit puts 20 stages 2.9% (R), 3.5% (L) and 3.9% (SL)
under the measured means. At 0.45 V in R it puts them 2.0% over, and with ``req_in`` falling the stages between the
ends are 4.4 ps faster than the means over both edges, which the model cannot follow. Together these give R's +2.57%.
In R the stage 1 fit
takes Esat·L to 60 V with a standard error of 472 V, so over the fit voltages that stage follows the square law and
Esat·L is not determined.

``afmatch vddfit requests/vddfit_sl_fine.toml`` on 2026-12-23 (``reports/vddfit_sl_fine_vddfit.md``) swept the SL
line from 0.30 to 1.00 V at a 0.025 V step, so that 0.475 to 0.975 V between the 0.05 V steps are checked too. The
worst error is the same −4.13% at 1.00 V, the worst from 0.45 to 0.90 V the same −1.78% at 0.90 V, and the floor 0.40
V, with 0.375 V the first voltage below it that misses (+8.27%).

Three requests unlike CI's, run with ``afmatch vddfit`` on 2026-12-23, hold as well. Their worst errors were
−5.40%, −5.10% and −3.67% before the end stages.

.. list-table::
   :header-rows: 1

   * - request
     - line
     - worst unseen error
     - worst from 0.45 to 0.90 V
     - floor
   * - ``tests/cases/srbdhf/unlike_ci.toml``
     - L, 19 NAND2xp5 stages on pin A, NAND2xp5 join
     - −3.76% at 1.00 V
     - −1.67% at 0.90 V
     - 0.40 V
   * - ``tests/cases/srbdhf/unlike_ci_pin_b.toml``
     - the same line on pin B
     - −3.44% at 1.00 V
     - +1.84% at 0.45 V
     - 0.45 V
   * - ``tests/cases/drives/l19_x2_b.toml``
     - L, 19 NAND2x2 stages on pin B, NOR2xp33 join
     - −3.84% at 1.00 V
     - +2.07% at 0.45 V, past our goal (``afmatch:miss:vddfit_goal/L_x2_b``)
     - 0.45 V

``tests/faults/threshold_sign.patch`` flips the sign of the fitted \|Vthp\| where it enters the predictions. Applied
to a copy of the project and run with ``afmatch vddfit requests/ci.toml`` on 2026-12-23, it takes the worst R error
from −3.40% to −42.73% (0.45 V, ``req_in`` rising), every unseen voltage misses, and afmatch exits 1.
