import math
from pathlib import Path

import numpy as np
import pytest

from afmatch import kit, macro, request, spice, vddfit

CASES = Path(__file__).parent / "cases"
BASE = {"k1": 1.0, "k2": 1.5, "vthn": 0.30, "abs_vthp": 0.25, "esat_l": 0.5}


def fit_of(values=None, voltages=(0.5, 0.6, 0.7, 0.8)):
    return vddfit.Fit("R", tuple(voltages), dict(values or BASE), {name: None for name in vddfit.PARAMETERS}, 0.0)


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


def test_fit_recovers_known_parameters():
    known = {"k1": 1.1, "k2": 1.3, "vthn": 0.30, "abs_vthp": 0.27, "esat_l": 0.45}
    samples = []
    for vdd in (0.45, 0.5, 0.6, 0.7, 0.8, 0.9):
        fall = vddfit.alpha_power(vdd, known["k1"], known["vthn"], known["esat_l"])
        rise = vddfit.alpha_power(vdd, known["k2"], known["abs_vthp"], known["esat_l"])
        samples.append(vddfit.Sample(vdd, 10 * (fall + rise), 10 * (fall + rise), fall, rise))
    fit = vddfit.fit_samples(samples, (0.5, 0.6, 0.7, 0.8), "R")
    for name, value in known.items():
        assert fit.values[name] == pytest.approx(value, rel=1e-3), name
    assert fit.worst_fit_pct < 1e-3


def test_fit_needs_its_voltages_in_the_sweep():
    samples = [vddfit.Sample(vdd, 100.0, 100.0, 5.0, 5.0) for vdd in (0.5, 0.6, 0.7)]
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


# SWEEP FILE

def test_sweep_file_round_trip(tmp_path):
    samples = [vddfit.Sample(0.5, 406.2, 402.4, 20.4, 20.0), vddfit.Sample(0.6, 257.3, 255.7, 12.5, 12.9)]
    path = tmp_path / "sweep_R.csv"
    path.write_text(vddfit.sweep_text(samples))
    assert vddfit.read_sweep(path) == samples


@pytest.mark.parametrize("text", [
    "",
    "vdd,line_rise_ps,line_fall_ps,stage_fall_ps,stage_rise_ps\n0.5,1,1,1,1\n",
    "vdd_v,line_rise_ps,line_fall_ps,stage_fall_ps,stage_rise_ps\n",
    "vdd_v,line_rise_ps,line_fall_ps,stage_fall_ps,stage_rise_ps\n0.5,406.2,402.4,20.4\n",
    "vdd_v,line_rise_ps,line_fall_ps,stage_fall_ps,stage_rise_ps\n0.5,406.2,402.4,20.4,x\n",
    "vdd_v,line_rise_ps,line_fall_ps,stage_fall_ps,stage_rise_ps\n0.5,406.2,nan,20.4,20.0\n",
    "vdd_v,line_rise_ps,line_fall_ps,stage_fall_ps,stage_rise_ps\n0.5,406.2,-402.4,20.4,20.0\n",
    "vdd_v,line_rise_ps,line_fall_ps,stage_fall_ps,stage_rise_ps\n0.5,406.2,402.4,20.4,20.0\n0.5,406,402,20,20\n",
])
def test_garbled_sweep_file_fails(tmp_path, text):
    path = tmp_path / "sweep_R.csv"
    path.write_text(text)
    with pytest.raises(vddfit.VddfitError):
        vddfit.read_sweep(path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(vddfit.VddfitError, match="no such"):
        vddfit.read_sweep(tmp_path / "sweep_R.csv")


def _row(length, vdd, rise_times, fall_times, held, end):
    return [[vdd, *rise_times, *fall_times, held, end]]


def test_run_result_guards():
    deck = spice.Deck("line", "", [], 1)
    length, vdd = 10, 0.7
    rise = [1e-11 + 1e-11 * stage for stage in range(length + 1)]
    fall = [1e-9 + 1e-11 * stage for stage in range(length + 1)]
    sample = vddfit.read_run(deck, _row(length, vdd, rise, fall, vdd, 0.0), length, vdd)
    assert sample.line_rise == pytest.approx(100.0) and sample.stage_fall == pytest.approx(10.0)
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
    """The sweep's run at 1.00 V against a deck with every instance written out and a linear ramp at its input.
    At 1.00 V the stage fall and rise delays lie 20% apart, so a swapped edge shows."""
    cell = kit.write_simulation_copy("NAND2xp5_ASAP7_75t_R", "R", tmp_path / "kit")
    text = (CASES / "vddfit" / "hand_line_1p00.sp").read_text().format(models=kit.model_path("tt"), cell=cell)
    (tin, t9, t10, t11, t20), = spice.run(spice.Deck("hand line", text, [kit.model_path("tt"), cell], 1),
                                          tmp_path / "runs")
    line = request.Line(20, "xp5", "A", "NAND2xp5")
    model = macro.build(line, "R", "tt")
    _, netlist = macro.write(model, tmp_path / "ci", tmp_path / "kit")
    deck = vddfit.sweep_deck(line, "R", netlist, 1.0, tmp_path)
    sample = vddfit.read_run(deck, spice.run(deck, tmp_path / "runs"), 20, 1.0)
    assert sample.line_rise == pytest.approx(1e12 * (t20 - tin), rel=0.015)
    assert sample.stage_rise == pytest.approx(1e12 * (t10 - t9), rel=0.01)
    assert sample.stage_fall == pytest.approx(1e12 * (t11 - t10), rel=0.01)
    assert abs(sample.stage_rise - sample.stage_fall) > 0.1 * sample.stage_fall


# REPORT

def test_report_prints_voltages_as_swept(tmp_path):
    """A sweep at a 0.025 V step, from Equation (4) with known parameters and the line 20% slower at 0.425 V and
    below, so that 0.45 V is the floor and 0.425 V the first voltage below it that misses."""
    job = request.load(_request(tmp_path, "sweep = [0.30, 1.00]\nstep = 0.025\nfit = [0.50, 0.60, 0.70, 0.80]\n"))
    assert 0.475 in job.vddfit.sweep and 0.325 in job.vddfit.sweep
    known = {"k1": 1.1, "k2": 1.3, "vthn": 0.20, "abs_vthp": 0.18, "esat_l": 0.45}
    samples = []
    for vdd in job.vddfit.sweep:
        fall = vddfit.alpha_power(vdd, known["k1"], known["vthn"], known["esat_l"])
        rise = vddfit.alpha_power(vdd, known["k2"], known["abs_vthp"], known["esat_l"])
        line = 10 * (fall + rise) * (1.2 if vdd <= 0.425 else 1.0)
        samples.append(vddfit.Sample(vdd, line, line, fall, rise))
    sweep = tmp_path / "sweep_R.csv"
    sweep.write_text(vddfit.sweep_text(samples))
    result = vddfit.analyse(job, "R", sweep)
    assert result.floor == 0.45 and result.first_miss.vdd == 0.425
    text = vddfit.write_report(tmp_path / "vddfit.md", job, [result]).read_text()
    rows = [line.split(" | ")[0].lstrip("| ") for line in text.splitlines() if line.startswith("| 0.") or
            line.startswith("| 1.")]
    assert rows == [request.volts(vdd) for vdd in job.vddfit.sweep]
    assert {"0.475", "0.325", "0.425"} <= set(rows) and "0.47" not in rows and "0.33" not in rows
    assert "in steps of 0.025 V" in text
    summary = next(line for line in text.splitlines() if line.startswith("| R |"))
    assert "| 0.45 V |" in summary and "| 0.425 V, " in summary


@pytest.mark.parametrize("value, text", [(0.7, "0.70"), (0.475, "0.475"), (0.3125, "0.3125"), (1.0, "1.00"),
                                         (0.425, "0.425")])
def test_volts_prints_as_swept(value, text):
    assert request.volts(value) == text
