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
