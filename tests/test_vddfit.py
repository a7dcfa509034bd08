import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from afmatch import kit, macro, request, segments, spice, vddfit

CASES = Path(__file__).parent / "cases"
BASE = {"k1": 1.0, "k2": 1.5, "vthn": 0.30, "abs_vthp": 0.25, "esat_l": 0.5}


FIRST = {"k1": 3.0, "k2": 4.0, "vthn": 0.20, "abs_vthp": 0.15, "esat_l": 2.0}
LAST = {"k1": 1.2, "k2": 1.6, "vthn": 0.28, "abs_vthp": 0.26, "esat_l": 0.6}
LOW = {"k1": 1.1, "k2": 1.3, "vthn": 0.20, "abs_vthp": 0.18, "esat_l": 0.45}     # thresholds under a 0.30 V sweep


def fit_of(values=None, voltages=(0.5, 0.6, 0.7, 0.8), first=None, last=None):
    def one(found):
        return vddfit.Fit("R", tuple(voltages), dict(found), {name: None for name in vddfit.PARAMETERS}, 0.0)
    return dataclasses.replace(one(values or BASE), first=one(first or FIRST), last=one(last or LAST))


def sample_of(vdd, length=20, middle=None, first=None, last=None, scale=1.0):
    """A sweep sample from Equation (4) with known parameters, the line the sum of its stages, every delay times
    scale."""
    middle, first, last = middle or BASE, first or FIRST, last or LAST
    lines = []
    for edge in ("rise", "fall"):
        stages = [first if stage == 1 else last if stage == length else middle for stage in range(1, length + 1)]
        lines.append(sum(vddfit.stage_delay(values, vdd, segments.stage_edge(edge, stage))
                         for stage, values in enumerate(stages, start=1)))
    delays = [vddfit.stage_delay(values, vdd, edge) for values in (middle, first, last) for edge in ("fall", "rise")]
    return vddfit.Sample(vdd, *(scale * value for value in lines + delays))


def entry(vdd, measured, predicted, edge="rise", fitted=False):
    return vddfit.Entry(vdd, edge, measured, predicted, fitted)


# EQUATION (4)

def test_equation_4_against_hand_calculation():
    # at 0.60 V: fall = 1.0 * 0.6 * (1 + 0.30 / 0.5) / 0.30**2 = 10.6667 ps,
    #            rise = 1.5 * 0.6 * (1 + 0.35 / 0.5) / 0.35**2 = 12.4898 ps
    assert vddfit.alpha_power(0.6, 1.0, 0.30, 0.5) == pytest.approx(10.666667, rel=1e-6)
    assert vddfit.alpha_power(0.6, 1.5, 0.25, 0.5) == pytest.approx(12.489796, rel=1e-6)
    # three stages: a rising input makes stages 1 and 3 fall and stage 2 rise, a falling input the reverse
    assert vddfit.predict(fit_of(), 0.6, 3, "rise") == pytest.approx(2 * 10.666667 + 12.489796, rel=1e-6)
    assert vddfit.predict(fit_of(), 0.6, 3, "fall") == pytest.approx(10.666667 + 2 * 12.489796, rel=1e-6)
    assert vddfit.predict(fit_of(), 0.6, 20, "rise") == pytest.approx(10 * (10.666667 + 12.489796), rel=1e-6)


def test_line_prediction_with_its_ends_against_hand_calculation():
    # at 0.60 V, middle:  fall = 10.6667 ps, rise = 12.4898 ps (as above)
    #            stage 1: fall = 3.0 * 0.6 * (1 + 0.40 / 2.0) / 0.40**2 = 13.5 ps,
    #                     rise = 4.0 * 0.6 * (1 + 0.45 / 2.0) / 0.45**2 = 14.5185 ps
    #            stage 7: fall = 1.2 * 0.6 * (1 + 0.32 / 0.6) / 0.32**2 = 10.7813 ps,
    #                     rise = 1.6 * 0.6 * (1 + 0.34 / 0.6) / 0.34**2 = 13.0104 ps
    # seven stages, req_in rising: stage 1 falls, stages 2 to 6 rise, fall, rise, fall, rise, stage 7 falls
    rise_in = 13.5 + 3 * 12.489796 + 2 * 10.666667 + 10.78125
    # req_in falling: stage 1 rises, stages 2 to 6 fall, rise, fall, rise, fall, stage 7 rises
    fall_in = 14.518519 + 3 * 10.666667 + 2 * 12.489796 + 13.010381
    assert vddfit.predict_line(fit_of(), 0.6, 7, "rise") == pytest.approx(rise_in, rel=1e-6)
    assert vddfit.predict_line(fit_of(), 0.6, 7, "fall") == pytest.approx(fall_in, rel=1e-6)
    assert vddfit._predicted(fit_of(), 0.6, 7, "fall") == pytest.approx(fall_in, rel=1e-6)
    # the paths of the SRBDHF model take the middle fit for every stage
    assert vddfit._predicted(fit_of(), 0.6, 7, "fall", ends=False) == pytest.approx(vddfit.predict(fit_of(), 0.6, 7,
                                                                                                   "fall"))


def test_fit_recovers_known_parameters():
    known = {"k1": 1.1, "k2": 1.3, "vthn": 0.30, "abs_vthp": 0.27, "esat_l": 0.45}
    samples = [sample_of(vdd, middle=known) for vdd in (0.45, 0.5, 0.6, 0.7, 0.8, 0.9)]
    fit = vddfit.fit_samples(samples, (0.5, 0.6, 0.7, 0.8), "R")
    for found, wanted in ((fit, known), (fit.first, FIRST), (fit.last, LAST)):
        for name, value in wanted.items():
            assert found.values[name] == pytest.approx(value, rel=1e-3), name
        assert found.worst_fit_pct < 1e-3


def test_prediction_at_an_unseen_voltage_does_not_follow_its_run(tmp_path):
    """Every delay of the 0.65 V run 30% longer: the prediction there stays the same to the last digit, and the
    check misses."""
    job = request.load(_request(tmp_path, GOOD))
    samples = [sample_of(vdd, middle=LOW) for vdd in job.vddfit.sweep]
    changed = [sample_of(vdd, middle=LOW, scale=1.3 if abs(vdd - 0.65) < 1e-6 else 1.0) for vdd in job.vddfit.sweep]
    found = {}
    for name, rows in (("plain", samples), ("changed", changed)):
        path = tmp_path / f"sweep_{name}.csv"
        path.write_text(vddfit.sweep_text(rows))
        found[name] = vddfit.analyse(job, "R", path)
    for edge in ("rise", "fall"):
        plain, moved = (next(entry for entry in found[name].entries if entry.vdd == 0.65 and entry.edge == edge)
                        for name in ("plain", "changed"))
        assert moved.predicted == plain.predicted
        assert moved.measured == pytest.approx(1.3 * plain.measured, rel=1e-5)
        assert plain.passed and not moved.passed
    assert found["plain"].passed and not found["changed"].passed


def test_fit_needs_its_voltages_in_the_sweep():
    samples = [vddfit.Sample(vdd, 100.0, 100.0, 5.0, 5.0, 6.0, 6.0, 5.0, 5.0) for vdd in (0.5, 0.6, 0.7)]
    with pytest.raises(vddfit.VddfitError, match="0.80"):
        vddfit.fit_samples(samples, (0.5, 0.6, 0.7, 0.8), "R")


def test_threshold_increase_slows_both_terms():
    base = vddfit.predict(fit_of(), 0.6, 20, "rise")
    for name in ("vthn", "abs_vthp"):
        raised = fit_of({**BASE, name: BASE[name] + 0.02})
        assert vddfit.predict(raised, 0.6, 20, "rise") > base * 1.02, name
    assert vddfit.alpha_power(0.6, 1.0, 0.32, 0.5) > vddfit.alpha_power(0.6, 1.0, 0.30, 0.5)


def test_flipped_vthp_sign_moves_the_prediction_past_the_bound():
    # the unit-level twin of tests/faults/threshold_sign.patch, at parameters near the R fit
    fitted = {"k1": 1.07, "k2": 1.23, "vthn": 0.305, "abs_vthp": 0.284, "esat_l": 0.425}
    right = vddfit.predict(fit_of(fitted), 0.5, 20, "rise")
    flipped = vddfit.predict(fit_of({**fitted, "abs_vthp": -fitted["abs_vthp"]}), 0.5, 20, "rise")
    assert not entry(0.5, right, flipped).passed
    assert abs(flipped - right) / right > 4 * vddfit.BOUND_PCT / 100
    flipped_fit = fit_of({**fitted, "abs_vthp": -fitted["abs_vthp"]})
    assert abs(vddfit.predict_line(flipped_fit, 0.5, 20, "rise") / vddfit.predict_line(fit_of(fitted), 0.5, 20, "rise")
               - 1) > 2 * vddfit.BOUND_PCT / 100


# CHECK

def test_bound_where_five_percent_governs():
    assert entry(0.6, 200.0, 209.99).passed
    assert not entry(0.6, 200.0, 210.01).passed
    assert entry(0.6, 200.0, 190.01).passed
    assert not entry(0.6, 200.0, 189.99).passed


def test_bound_where_two_ps_governs():
    # 5% of 30 ps is 1.5 ps, under the 2 ps floor
    assert entry(0.9, 30.0, 31.99).passed
    assert not entry(0.9, 30.0, 32.01).passed
    assert not entry(0.9, 30.0, 27.99).passed


def test_missing_negative_or_non_finite_prediction_misses():
    for value in (math.nan, math.inf, -5.0, 0.0):
        item = entry(0.6, 200.0, value)
        assert not item.passed
        assert item.share == math.inf
    assert math.isnan(vddfit._predicted(fit_of({**BASE, "esat_l": 0.0}), 0.6, 20, "rise"))
    assert math.isnan(vddfit._predicted(fit_of(), 0.30, 20, "rise"))
    # an end stage's threshold counts too: 0.29 V is above the middle fit's (0.30 V is not) and below the last's
    low = fit_of({**BASE, "vthn": 0.25, "abs_vthp": 0.20}, first={**FIRST, "vthn": 0.2}, last={**LAST, "vthn": 0.295})
    assert math.isnan(vddfit._predicted(low, 0.29, 20, "rise"))
    assert math.isfinite(vddfit._predicted(low, 0.29, 20, "rise", ends=False))
    assert math.isfinite(vddfit._predicted(low, 0.30, 20, "rise"))


def test_worst_in_both_orders():
    small, large = entry(0.55, 200.0, 203.0), entry(0.65, 150.0, 143.0)
    assert vddfit.worst([small, large]) is large
    assert vddfit.worst([large, small]) is large
    # a prediction that is missing is the worst of all
    gone = entry(0.75, 100.0, math.nan)
    assert vddfit.worst([gone, large]) is gone and vddfit.worst([large, gone]) is gone


def test_unseen_skips_fit_voltages_and_fails_a_missing_voltage():
    sweep = (0.40, 0.45, 0.50, 0.55)
    found = [entry(0.40, 900.0, 1000.0), entry(0.45, 500.0, 505.0), entry(0.50, 400.0, 400.0, fitted=True),
             entry(0.55, 300.0, 301.0)]
    assert [item.vdd for item in vddfit.unseen(found, sweep)] == [0.45, 0.55]
    with pytest.raises(vddfit.VddfitError, match="0.55"):
        vddfit.unseen(found[:3], sweep)


def test_floor_walks_down_from_the_highest_fit_voltage():
    found = [entry(0.35, 1500.0, 2000.0), entry(0.40, 900.0, 960.0), entry(0.45, 500.0, 505.0),
             entry(0.50, 400.0, 400.0, fitted=True), entry(0.60, 250.0, 250.0, fitted=True),
             entry(1.00, 120.0, 110.0)]
    lowest, miss = vddfit.floor(found, (0.5, 0.6))
    assert lowest == 0.45 and miss.vdd == 0.40
    assert vddfit.floor(list(reversed(found)), (0.5, 0.6)) == (lowest, miss)
    # a miss above the highest fit voltage is the check's, not the floor's
    lowest, miss = vddfit.floor(found[2:], (0.5, 0.6))
    assert lowest == 0.45 and miss is None
    lowest, miss = vddfit.floor([entry(0.60, 250.0, 200.0, fitted=True), entry(0.5, 400.0, 400.0)], (0.5, 0.6))
    assert lowest is None and miss.vdd == 0.60


def test_ceiling_walks_up_from_the_lowest_fit_voltage():
    found = [entry(0.45, 500.0, 560.0), entry(0.50, 400.0, 400.0, fitted=True), entry(0.60, 250.0, 250.0, fitted=True),
             entry(0.65, 200.0, 209.9), entry(0.70, 180.0, 189.1), entry(0.75, 160.0, 150.0)]
    highest, miss = vddfit.ceiling(found, (0.5, 0.6))
    assert highest == 0.65 and miss.vdd == 0.70
    assert vddfit.ceiling(list(reversed(found)), (0.5, 0.6)) == (highest, miss)
    # a miss below the lowest fit voltage is the floor's
    highest, miss = vddfit.ceiling(found[:4], (0.5, 0.6))
    assert highest == 0.65 and miss is None
    # of two edges at the first voltage that misses, the worse is given, in either order
    pair = [entry(0.70, 180.0, 189.1, edge="rise"), entry(0.70, 180.0, 170.95, edge="fall")]
    for order in (pair, pair[::-1]):
        highest, miss = vddfit.ceiling(found[1:4] + order, (0.5, 0.6))
        assert highest == 0.65 and miss.edge == "rise"


# SWEEP FILE

HEADER = ("vdd_v,line_rise_ps,line_fall_ps,stage_fall_ps,stage_rise_ps,first_fall_ps,first_rise_ps,last_fall_ps,"
          "last_rise_ps\n")
ROW = "0.5,406.2,402.4,20.4,20.0,20.6,21.4,20.3,20.1\n"


def test_sweep_file_round_trip(tmp_path):
    samples = [vddfit.Sample(0.5, 406.2, 402.4, 20.4, 20.0, 20.6, 21.4, 20.3, 20.1),
               vddfit.Sample(0.6, 257.3, 255.7, 12.5, 12.9, 14.5, 16.3, 12.4, 12.8)]
    path = tmp_path / "sweep_R.csv"
    path.write_text(vddfit.sweep_text(samples))
    assert path.read_text().startswith(HEADER)
    assert vddfit.read_sweep(path) == samples


@pytest.mark.parametrize("text", [
    "",
    HEADER.replace("vdd_v", "vdd") + ROW,                                    # another header
    HEADER.replace(",last_rise_ps", "") + ROW,                               # a column short
    HEADER,                                                                  # no runs
    HEADER + ROW.replace(",20.1", ""),                                      # a value short
    HEADER + ROW.replace("20.1", "20.1,3"),                                 # one too many on every row
    HEADER + ROW + ROW.replace("0.5,", "0.6,").replace("20.1", "20.1,3"),   # one too many on one row
    HEADER + ROW + "\n" + ROW.replace("0.5,", "0.6,"),                     # a blank line
    HEADER + ROW.replace("20.1", "x"),
    HEADER + ROW.replace("402.4", "nan"),
    HEADER + ROW.replace("402.4", "inf"),
    HEADER + ROW.replace("402.4", "-402.4"),
    HEADER + ROW.replace("20.6", "0"),
    HEADER + ROW + ROW.replace("406.2", "406"),                             # a voltage twice
])
def test_garbled_sweep_file_fails(tmp_path, text):
    path = tmp_path / "sweep_R.csv"
    path.write_text(text)
    with pytest.raises(vddfit.VddfitError):
        vddfit.read_sweep(path)


def test_long_row_names_its_line(tmp_path):
    path = tmp_path / "sweep_R.csv"
    path.write_text(HEADER + ROW + ROW.replace("0.5,", "0.6,").replace("20.1", "20.1,3"))
    with pytest.raises(vddfit.VddfitError, match=r"more values than the header \(.*line 3, saw 10\)$"):
        vddfit.read_sweep(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(vddfit.VddfitError, match="no such"):
        vddfit.read_sweep(tmp_path / "sweep_R.csv")


def _row(length, vdd, rise_times, fall_times, held, end):
    return [[vdd, *rise_times, *fall_times, held, end]]


def test_run_result_guards():
    deck = spice.Deck("line", "", [], 1)
    length, vdd = 10, 0.7
    # every stage 10 ps, stage 1 13 ps and stage 10 11 ps for the rising input, 15 ps and 12 ps for the falling one
    rise = np.cumsum([1e-11, 1.3e-11, *[1e-11] * 8, 1.1e-11])
    fall = 1e-9 + np.cumsum([0, 1.5e-11, *[1e-11] * 8, 1.2e-11])
    rise, fall = list(rise), list(fall)
    sample = vddfit.read_run(deck, _row(length, vdd, rise, fall, vdd, 0.0), length, vdd)
    assert sample.line_rise == pytest.approx(104.0) and sample.line_fall == pytest.approx(107.0)
    assert sample.stage_fall == pytest.approx(10.0) and sample.stage_rise == pytest.approx(10.0)
    # a rising req_in makes stage 1 fall and stage 10 rise
    assert (sample.first_fall, sample.first_rise) == (pytest.approx(13.0), pytest.approx(15.0))
    assert (sample.last_rise, sample.last_fall) == (pytest.approx(11.0), pytest.approx(12.0))
    assert vddfit.end_excess(sample, length, "rise") == (pytest.approx(4.0), pytest.approx(3.0), pytest.approx(1.0))
    assert vddfit.end_excess(sample, length, "fall") == (pytest.approx(7.0), pytest.approx(5.0), pytest.approx(2.0))
    bad = [
        [[vdd, *rise, *fall, vdd]],                                             # a value short
        _row(length, vdd, rise, [*fall[:-1], math.nan], vdd, 0.0),              # a crossing not found
        _row(length, vdd, [*rise[:5], rise[3], *rise[6:]], fall, vdd, 0.0),     # out of order
        _row(length, vdd, rise, [rise[5], *fall[1:]], vdd, 0.0),               # second edge too early
        _row(length, vdd, rise, fall, 0.9 * vdd, 0.0),                          # not settled before the second edge
        _row(length, vdd, rise, fall, vdd, 0.05 * vdd),                         # not settled at the end
    ]
    for rows in bad:
        with pytest.raises(vddfit.VddfitError):
            vddfit.read_run(deck, rows, length, vdd)


def test_end_excess_on_an_odd_line():
    # 11 stages, req_in rising: stage 1 falls and stage 11 falls, six falling and five rising outputs in all
    sample = vddfit.Sample(0.7, 118.0, 121.0, 10.0, 11.0, 14.0, 16.0, 10.5, 12.5)
    assert vddfit.end_excess(sample, 11, "rise") == (pytest.approx(118.0 - 115.0), pytest.approx(4.0),
                                                    pytest.approx(0.5))
    assert vddfit.end_excess(sample, 11, "fall") == (pytest.approx(121.0 - 116.0), pytest.approx(5.0),
                                                    pytest.approx(1.5))


# REQUEST KEYS

def _request(tmp_path, table, length=20):
    text = (f'name = "v"\nkit = "asap7"\nflavour = "R"\nlength = {length}\ndrive = "xp5"\nchain_pin = "A"\n'
            f'join = "NAND2xp5"\ncorners = ["tt"]\n\n[vdd]\ntt = [0.70]\n\n[vddfit]\n{table}')
    path = tmp_path / "v.toml"
    path.write_text(text)
    return path


GOOD = "sweep = [0.30, 1.00]\nstep = 0.05\nfit = [0.50, 0.60, 0.70, 0.80]\n"


def test_request_reads_the_sweep(tmp_path):
    job = request.load(_request(tmp_path, GOOD))
    assert job.vddfit.sweep[0] == 0.3 and job.vddfit.sweep[-1] == 1.0 and len(job.vddfit.sweep) == 15
    assert job.vddfit.fit == (0.5, 0.6, 0.7, 0.8) and job.vddfit.flavours == ("R",)


@pytest.mark.parametrize("table, key", [
    ("sweep = [0.30, 1.00]\nstep = 0.05\nfit = [0.50, 0.60, 0.72, 0.80]\n", "vddfit.fit"),
    ("sweep = [0.30, 1.00]\nstep = 0.05\nfit = [0.50, 0.60]\n", "vddfit.fit"),
    ("sweep = [0.30, 1.00]\nstep = 0.05\nfit = [0.50, 0.60, 0.60]\n", "vddfit.fit"),
    ("sweep = [0.30, 1.00]\nstep = 0.05\nfit = [0.50, 0.60, 0.70, 1.05]\n", "vddfit.fit"),
    ("sweep = [0.25, 1.00]\nstep = 0.05\nfit = [0.50, 0.60, 0.70]\n", "vddfit.sweep"),
    ("sweep = [0.30, 1.05]\nstep = 0.05\nfit = [0.50, 0.60, 0.70]\n", "vddfit.sweep"),
    ("sweep = [0.50, 1.00]\nstep = 0.05\nfit = [0.50, 0.60, 0.70]\n", "vddfit.sweep"),
    ("sweep = [0.30, 1.00]\nstep = 0.03\nfit = [0.50, 0.60, 0.70]\n", "vddfit.step"),
    ("sweep = [0.30, 1.00]\nstep = 0\nfit = [0.50, 0.60, 0.70]\n", "vddfit.step"),
    ("sweep = [0.30, 1.00]\nfit = [0.50, 0.60, 0.70]\n", "vddfit.step"),
    (GOOD + 'flavours = ["R", "nokit"]\n', "vddfit.flavours"),
    (GOOD + "seed = 1\n", "vddfit.seed"),
])
def test_request_refuses(tmp_path, table, key):
    with pytest.raises(request.RequestError, match=key.replace(".", r"\.")):
        request.load(_request(tmp_path, table))


def test_request_refuses_a_short_line(tmp_path):
    with pytest.raises(request.RequestError, match="at least 10 stages"):
        request.load(_request(tmp_path, GOOD, length=9))


# AGAINST A SECOND NGSPICE RUN

def test_sweep_run_against_a_line_written_out(tmp_path):
    """The sweep's run at 1.00 V against a deck with every instance written out and linear ramps at its input.
    At 1.00 V the stage fall and rise delays lie 20% apart, and stage 1's 40%, so a swapped edge shows."""
    cell = kit.write_simulation_copy("NAND2xp5_ASAP7_75t_R", "R", tmp_path / "kit")
    text = (CASES / "vddfit" / "hand_line_1p00.sp").read_text().format(models=kit.model_path("tt"), cell=cell)
    (tin, t9, t10, t11, t20, t1, t19, fin, f1, f19, f20), = spice.run(
        spice.Deck("hand line", text, [kit.model_path("tt"), cell], 1), tmp_path / "runs")
    line = request.Line(20, "xp5", "A", "NAND2xp5")
    model = macro.build(line, "R", "tt")
    _, netlist = macro.write(model, tmp_path / "ci", tmp_path / "kit")
    deck = vddfit.sweep_deck(line, "R", netlist, 1.0, tmp_path)
    sample = vddfit.read_run(deck, spice.run(deck, tmp_path / "runs"), 20, 1.0)
    assert sample.line_rise == pytest.approx(1e12 * (t20 - tin), rel=0.015)
    assert sample.line_fall == pytest.approx(1e12 * (f20 - fin), rel=0.015)
    assert sample.stage_rise == pytest.approx(1e12 * (t10 - t9), rel=0.01)
    assert sample.stage_fall == pytest.approx(1e12 * (t11 - t10), rel=0.01)
    assert abs(sample.stage_rise - sample.stage_fall) > 0.1 * sample.stage_fall
    # stage 1 sees the kit's waveform in the sweep and a linear ramp here
    assert sample.first_fall == pytest.approx(1e12 * (t1 - tin), rel=0.06)
    assert sample.first_rise == pytest.approx(1e12 * (f1 - fin), rel=0.06)
    assert abs(sample.first_rise - sample.first_fall) > 0.25 * sample.first_fall
    assert sample.last_rise == pytest.approx(1e12 * (t20 - t19), rel=0.03)
    assert sample.last_fall == pytest.approx(1e12 * (f20 - f19), rel=0.03)
    assert abs(sample.last_rise - sample.last_fall) > 0.1 * sample.last_fall


# REPORT

def test_report_prints_voltages_as_swept(tmp_path):
    """A sweep at a 0.025 V step, from Equation (4) with known parameters and the line 20% slower at 0.425 V and
    below and 10% slower at 0.975 V and above, so that 0.45 V is the floor, 0.425 V the first voltage below it that
    misses, 0.95 V the ceiling and 0.975 V the first above it that misses."""
    job = request.load(_request(tmp_path, "sweep = [0.30, 1.00]\nstep = 0.025\nfit = [0.50, 0.60, 0.70, 0.80]\n"))
    assert 0.475 in job.vddfit.sweep and 0.325 in job.vddfit.sweep
    samples = []
    for vdd in job.vddfit.sweep:
        sample = sample_of(vdd, middle=LOW)
        factor = 1.2 if vdd <= 0.425 else 1.1 if vdd >= 0.975 else 1.0
        samples.append(dataclasses.replace(sample, line_rise=factor * sample.line_rise,
                                           line_fall=factor * sample.line_fall))
    sweep = tmp_path / "sweep_R.csv"
    sweep.write_text(vddfit.sweep_text(samples))
    result = vddfit.analyse(job, "R", sweep)
    assert result.floor == 0.45 and result.first_miss.vdd == 0.425
    assert result.ceiling == 0.95 and result.top_miss.vdd == 0.975
    text = vddfit.write_report(tmp_path / "vddfit.md", job, [result]).read_text()
    rows = [line.split(" | ")[0].lstrip("| ") for line in text.splitlines() if line.startswith("| 0.") or
            line.startswith("| 1.")]
    # two tables per flavour, each a row per swept voltage
    assert rows == 2 * [request.volts(vdd) for vdd in job.vddfit.sweep]
    assert {"0.475", "0.325", "0.425"} <= set(rows) and "0.47" not in rows and "0.33" not in rows
    assert "in steps of 0.025 V" in text
    summary = next(line for line in text.splitlines() if line.startswith("| R |"))
    assert "| 0.45 V | 0.425 V, " in summary and "| 0.95 V | 0.975 V, " in summary


@pytest.mark.parametrize("value, text", [(0.7, "0.70"), (0.475, "0.475"), (0.3125, "0.3125"), (1.0, "1.00"),
                                         (0.425, "0.425")])
def test_volts_prints_as_swept(value, text):
    assert request.volts(value) == text
