import csv
import functools
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pandas
import pytest

from afmatch import kit, macro, request
from afmatch.mis import check, playback, report, side, sweep, views

CASES = Path(__file__).resolve().parent / "cases"
REQUEST = Path(__file__).resolve().parent.parent / "requests" / "ci.toml"
SKEW = 12.5
JOIN_SLEW = 20.0
LOAD = 1.44


@functools.lru_cache(maxsize=None)
def cell(base):
    return kit.find_cell(base, "R", "tt")


def edge_pair(gate, req_pin, join_pin, sides, req_edge, join_edge):
    found = [pair for pair in sweep.edge_pairs(cell(gate)) if (pair.req_pin, pair.join_pin, dict(pair.sides),
                                                             pair.req_edge, pair.join_edge)
             == (req_pin, join_pin, sides, req_edge, join_edge)]
    assert len(found) == 1, found
    return found[0]


def nand2(req_edge, join_edge):
    return edge_pair("NAND2xp5", "A", "B", {}, req_edge, join_edge)


def sample(skew, from_request, measured=None):
    return sweep.Sample(skew, skew if measured is None else measured, from_request, 0.0, 10.0)


# PLAYBACK CHECK

def played(predicted, measured, deciding_delay):
    return playback.Played("NAND2xp5/AB/none/rise-rise", JOIN_SLEW, LOAD, SKEW, predicted, measured, deciding_delay,
                           12.0)


@pytest.mark.parametrize("deciding_delay, allowed", [(100.0, 5.0), (10.0, 2.0)])
@pytest.mark.parametrize("offset, passed", [(0.01, False), (-0.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_playback_bound_edges(deciding_delay, allowed, offset, passed, sign):
    item = played(130.0, 130.0 + sign * (allowed + offset), deciding_delay)
    assert item.allowed == pytest.approx(allowed)
    assert item.passed is passed


def test_bound_takes_the_larger_of_share_and_floor():
    assert sweep.bound(100.0) == pytest.approx(5.0)
    assert sweep.bound(-100.0) == pytest.approx(5.0)
    assert sweep.bound(10.0) == pytest.approx(2.0)
    assert sweep.bound(40.0) == pytest.approx(2.0)


def test_worst_is_the_largest_share_of_its_bound():
    # the larger error in ps is the smaller share of its bound
    large = played(130.0, 134.0, 100.0)
    share = played(25.0, 23.1, 10.0)
    assert playback.worst([large, share]) is share
    assert playback.worst([share, large]) is share


def test_worst_of_nothing_fails():
    with pytest.raises(sweep.MisError, match="no playback point"):
        playback.worst([])


# SIDE MODEL FILE

def written_model(path):
    switching, glitch = nand2("rise", "rise"), nand2("rise", "fall")
    sweeps = {}
    for slew in (10.0, 40.0):
        for load in (0.72, 2.88):
            sweeps[switching.key, slew, load] = [
                sweep.Sample(skew, skew + 0.125, 15.25 + skew / 4 + load, 17.5 + load, 22.375 + slew / 8)
                for skew in (-10.0, 0.0, 2.5, 10.0)]
    sweeps[glitch.key, 10.0, 0.72] = [sweep.Sample(skew, skew - 0.25, 0.4125, 18.5, float("nan"))
                                      for skew in (-10.0, 0.0)]
    model = side.SideModel(sweeps)
    side.write_model(path, model, sweep.edge_pairs(cell("NAND2xp5")))
    return model


def test_side_model_round_trip(tmp_path):
    path = tmp_path / "side_model.csv"
    model = written_model(path)
    read = side.read_model(path)
    assert read.sweeps.keys() == model.sweeps.keys()
    for key, sweeps in model.sweeps.items():
        assert read.sweeps[key].keys() == sweeps.keys()
        for place, samples in sweeps.items():
            assert len(read.sweeps[key][place]) == len(samples)
            for got, wanted in zip(read.sweeps[key][place], samples):
                for field in ("skew", "measured", "from_request", "from_join", "slew"):
                    value, expected = getattr(got, field), getattr(wanted, field)
                    assert value == pytest.approx(expected, nan_ok=True), (key, place, field)


@pytest.mark.parametrize("damage", ["missing", "header", "short", "word", "infinite", "output slew", "glitch"])
def test_damaged_side_model_fails(tmp_path, damage):
    path = tmp_path / "side_model.csv"
    written_model(path)
    rows = list(csv.reader(path.read_text().splitlines()))
    # the glitch pair sorts first, so the last line is a switching one
    assert rows[1][5] == "" and rows[-1][5] != ""
    if damage == "missing":
        path.unlink()
    else:
        if damage == "header":
            rows[0][5] = "from_req_ps"
        elif damage == "short":
            rows[-1] = rows[-1][:-1]
        elif damage == "word":
            rows[-1][5] = "fast"
        elif damage == "infinite":
            rows[-1][5] = "inf"
        elif damage == "output slew":
            rows[-1][7] = "nan"
        else:
            rows[1][8] = "-inf"
        path.write_text("".join(",".join(row) + "\n" for row in rows))
    with pytest.raises(sweep.MisError, match=re.escape(str(path))):
        side.read_model(path)


def test_side_model_written_fields(tmp_path):
    path = tmp_path / "side_model.csv"
    written_model(path)
    lines = path.read_text().splitlines()
    assert lines[0] == ",".join(side.COLUMNS)
    assert lines[1] == "NAND2xp5/AB/none/rise-fall,10,0.72,-10,-10.25,,,,0.4125,18.5"
    assert lines[3] == "NAND2xp5/AB/none/rise-rise,10,0.72,-10,-9.875,13.47,18.22,23.625,,"


@pytest.mark.parametrize("damage, message", [
    ("extra field", "line 2 has 11 fields, not 10"), ("two extra fields", "line 2 has 12 fields, not 10"),
    ("blank line", "line 3 has 0 fields, not 10"), ("short row", "line 3 has 9 fields, not 10"),
    ("nan", "line 4 holds a value that is not finite"), ("inf", "line 4 holds a value that is not finite"),
    ("empty", "the header is not " + ",".join(side.COLUMNS))])
def test_side_model_line_faults(tmp_path, damage, message):
    """Faults that pandas would otherwise read as an index column, a padded row or a number."""
    path = tmp_path / "side_model.csv"
    written_model(path)
    lines = path.read_text().splitlines()
    if damage == "extra field":
        lines = lines[:1] + [line + "," for line in lines[1:]]
    elif damage == "two extra fields":
        lines = lines[:1] + [line + ",," for line in lines[1:]]
    elif damage == "blank line":
        lines.insert(2, "")
    elif damage == "short row":
        lines[2] = lines[2].rsplit(",", 1)[0]
    elif damage in ("nan", "inf"):
        fields = lines[3].split(",")
        fields[1] = damage
        lines[3] = ",".join(fields)
    else:
        lines = []
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(sweep.MisError, match=re.escape(f"{path}: {message}")):
        side.read_model(path)


def test_header_only_side_model_is_empty(tmp_path):
    path = tmp_path / "side_model.csv"
    side.write_model(path, side.SideModel({}), [])
    assert path.read_text() == ",".join(side.COLUMNS) + "\n"
    assert side.read_model(path).sweeps == {}


# SIDE MODEL INTERPOLATION

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0]
SKEWS = [-20.0, -10.0, 0.0, 10.0, 20.0]
REFINED = (20.0, 2.0)           # this sweep carries one more skew than the others


def made_up(skew, slew, load):
    return 3 * skew + 0.1 * skew ** 2 + 0.5 * slew * load + 0.02 * slew ** 2 + 7 * load + 0.3 * load ** 2


def sweep_skews(slew, load):
    return sorted(SKEWS + [5.0]) if (slew, load) == REFINED else SKEWS


def made_up_model(drop=None):
    sweeps = {}
    for slew in SLEWS:
        for load in LOADS:
            if (slew, load) != drop:
                sweeps["made/up", slew, load] = [sample(skew, made_up(skew, slew, load))
                                                  for skew in sweep_skews(slew, load)]
    return side.SideModel(sweeps)


def hand_value(skew, slew, load):
    def along(x, y):
        skews = sweep_skews(x, y)
        low, high = next((a, b) for a, b in zip(skews, skews[1:]) if a <= skew <= b)
        share = (skew - low) / (high - low)
        return (1 - share) * made_up(low, x, y) + share * made_up(high, x, y)

    x0, x1 = next((a, b) for a, b in zip(SLEWS, SLEWS[1:]) if a <= slew <= b)
    y0, y1 = next((a, b) for a, b in zip(LOADS, LOADS[1:]) if a <= load <= b)
    u, v = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * along(x0, y0) + u * (1 - v) * along(x1, y0)
            + (1 - u) * v * along(x0, y1) + u * v * along(x1, y1))


@pytest.mark.parametrize("skew, slew, load", [
    (2.5, 15.0, 1.5),           # inside every axis, through the refined sweep's own 0 to 5 ps interval
    (17.5, 15.0, 1.5),          # last skew interval
    (2.5, 30.0, 1.5),           # last slew interval
    (2.5, 15.0, 3.0),           # last load interval
    (-12.5, 30.0, 3.0),
    (17.5, 30.0, 3.0),          # last interval of all three
])
def test_side_model_prediction_matches_hand_interpolation(skew, slew, load):
    model = made_up_model()
    predicted = model.predict("made/up", skew, slew, load)
    assert predicted == pytest.approx(hand_value(skew, slew, load), abs=1e-9)
    # the quadratic terms keep interpolation away from the formula, so a wrong interval shows
    assert abs(predicted - made_up(skew, slew, load)) > 0.1


def test_side_model_at_a_swept_point_is_the_sample():
    assert made_up_model().predict("made/up", -10.0, 40.0, 2.0) == pytest.approx(made_up(-10.0, 40.0, 2.0))


@pytest.mark.parametrize("skew", [20.5, -21.0])
def test_skew_outside_the_sweep_fails(skew):
    with pytest.raises(sweep.MisError, match="outside the swept -20 to 20 ps"):
        made_up_model().predict("made/up", skew, 15.0, 1.5)


def test_sweeps_that_do_not_fill_a_grid_fail():
    with pytest.raises(sweep.MisError, match="do not fill a grid"):
        made_up_model(drop=(40.0, 4.0)).predict("made/up", 2.5, 15.0, 1.5)


# DECIDING INPUT

LIKE_NAND = [("NAND2xp5", "A", "B", {}), ("AOI22xp5", "A1", "A2", {"B1": False, "B2": False})]
LIKE_NOR = [("NOR2xp33", "A", "B", {}), ("OAI21xp5", "A1", "A2", {"B": True})]
DECIDING = [(*pins, "rise", "later") for pins in LIKE_NAND] + [(*pins, "fall", "earlier") for pins in LIKE_NAND] \
    + [(*pins, "rise", "earlier") for pins in LIKE_NOR] + [(*pins, "fall", "later") for pins in LIKE_NOR]


@pytest.mark.parametrize("gate, req_pin, join_pin, sides, edge, deciding", DECIDING)
def test_deciding_input(gate, req_pin, join_pin, sides, edge, deciding):
    pair = edge_pair(gate, req_pin, join_pin, sides, edge, edge)
    assert pair.switches
    assert pair.deciding == deciding
    # join 12.5 ps after the request, then 12.5 ps before it
    after, before = 112.5, 87.5
    if deciding == "later":
        assert (sweep.deciding_time(pair, 100.0, after), sweep.deciding_time(pair, 100.0, before)) == (after, 100.0)
    else:
        assert (sweep.deciding_time(pair, 100.0, after), sweep.deciding_time(pair, 100.0, before)) == (100.0, before)


@pytest.mark.parametrize("gate, req_pin, join_pin, sides", LIKE_NAND + LIKE_NOR)
@pytest.mark.parametrize("req_edge, join_edge", [("rise", "fall"), ("fall", "rise")])
def test_opposite_edges_are_a_glitch_pair(gate, req_pin, join_pin, sides, req_edge, join_edge):
    pair = edge_pair(gate, req_pin, join_pin, sides, req_edge, join_edge)
    assert not pair.switches
    with pytest.raises(sweep.MisError, match="returns to its start"):
        pair.deciding
    with pytest.raises(sweep.MisError):
        sweep.deciding_time(pair, 100.0, 110.0)


# SKEW REFINEMENT

@pytest.mark.parametrize("interpolated, added", [(11.01, True), (10.99, False)])
def test_refinement_at_half_the_floor(interpolated, added):
    # the request decides at -25 ps, 10 ps before the output: the bound is 2 ps
    samples = [sample(-30.0, interpolated), sample(-20.0, interpolated)]
    assert sweep.refine_skews(nand2("rise", "rise"), samples, [sample(-25.0, 10.0)]) == ([-25.0] if added else [])


@pytest.mark.parametrize("interpolated, added", [(142.51, True), (142.49, False)])
def test_refinement_at_half_the_share(interpolated, added):
    # the join decides at +40 ps, 100 ps before the output: the bound is 5 ps, not 5% of the 140 ps from the request
    samples = [sample(30.0, interpolated - 10.0), sample(50.0, interpolated + 10.0)]
    assert sweep.refine_skews(nand2("rise", "rise"), samples, [sample(40.0, 140.0)]) == ([40.0] if added else [])


MISSES = {-75.0: 1.5, -65.0: 3.0, -55.0: -2.2, -45.0: 4.1, -35.0: 1.2, -25.0: -5.0, -15.0: 2.7, -5.0: 0.5}


@pytest.mark.parametrize("order", [1, -1])
def test_refinement_keeps_the_largest_misses_up_to_the_limit(order):
    samples = [sample(skew, 10.0) for skew in np.arange(-80.0, 1.0, 10.0)]
    direct = [sample(skew, 10.0 + miss) for skew, miss in list(MISSES.items())[::order]]
    assert sweep.refine_skews(nand2("rise", "rise"), samples, direct, limit=3) == [-25.0, -45.0, -65.0]
    added = sweep.refine_skews(nand2("rise", "rise"), samples, direct)
    assert len(added) == sweep.ADDED_PER_SWEEP
    assert set(added) == {-75.0, -65.0, -55.0, -45.0, -25.0, -15.0}


def test_glitch_pair_adds_nothing():
    samples = [sample(skew, 10.0) for skew in np.arange(-80.0, 1.0, 10.0)]
    direct = [sample(skew, 10.0 + miss) for skew, miss in MISSES.items()]
    assert sweep.refine_skews(nand2("rise", "fall"), samples, direct) == []


def test_skew_axis_of_the_ci_window():
    axis = sweep.skew_axis((-40.0, 40.0))
    coarse = list(np.arange(30.0, 141.0, 10.0))
    fine = list(np.arange(-20.0, 20.1, 2.5))
    assert list(axis) == pytest.approx([-value for value in coarse[::-1]] + fine + coarse)
    assert (axis[0], axis[-1]) == (-140.0, 140.0)


def test_candidates_are_the_middles_of_the_coarse_intervals_in_the_window():
    assert sweep.candidates(sweep.skew_axis((-40.0, 40.0)), (-40.0, 40.0)) == pytest.approx([-35.0, -25.0, 25.0, 35.0])
    assert sweep.candidates(sweep.skew_axis((-40.0, 40.0)), (-40.0, 24.0)) == pytest.approx([-35.0, -25.0])


# ONE CROSSING AGAINST A HAND DECK

@pytest.fixture(scope="module")
def product_run(tmp_path_factory):
    """NAND2xp5 both rising at +12.5 ps, 20 ps join slew and 1.44 fF through the product's decks, with the
    absolute crossing times of its result line."""
    build = tmp_path_factory.mktemp("mis")
    job = request.load(REQUEST)
    point = job.points[0]
    assert (point.corner, point.vdd) == ("tt", 0.70)
    model = macro.build(job.line, job.flavour, point.corner)
    context = sweep.setup(model, point, build)
    pairs = sweep.edge_pairs(cell("NAND2xp5"))
    singles = sweep.run_singles(context, pairs, [LOAD])
    pair = nand2("rise", "rise")
    found = sweep.run_points(context, [pair], singles, {(pair, JOIN_SLEW, LOAD): [SKEW]}, "hand")
    (swept,) = found[pair.key, JOIN_SLEW, LOAD]
    name = f"mis/{pair.key}/{JOIN_SLEW:g}ps/{LOAD:g}fF/hand/{point.label}"
    results = [json.loads(path.read_text()) for path in (build / "runs").glob("*/result.json")]
    (rows,) = [result["points"] for result in results if result["deck"] == name]
    single = singles[pair.gate, pair.req_pin, pair.join_pin, pair.sides, pair.req_edge]
    return swept, rows[0], context.prior["rise"], float(single.delay[0]) * 1e12, build


@pytest.fixture(scope="module")
def hand_run(product_run):
    """The join edge is the kit's own 20 ps row; the request pin is driven through one NAND2xp5 stage by the
    sampled stage-4 edge, its first sample at 10 ps, where the product places it when the join edge starts later."""
    _, (_, _, t_join, _, _, _, _), prior, _, build = product_run
    folder = build / "hand"
    netlist = kit.write_simulation_copy(kit.cell_name("NAND2xp5", "R"), "R", folder)
    header = cell("NAND2xp5").header
    waveform = header.waveforms[cell("NAND2xp5").waveform_rise]
    row = list(waveform.slews).index(JOIN_SLEW)
    times = waveform.times[row] * header.time_unit
    middle = float(np.interp(0.5, waveform.levels, times))
    join_start = t_join - middle
    assert join_start > 10e-12
    prior_text = "\n+ ".join(["0 0.7"] + [f"{10e-12 + time - prior[0][0]:.9e} {level:.6f}" for time, level in prior])
    join_text = "\n+ ".join(["0 0"] + [f"{join_start + time:.9e} {0.7 * share:.6f}"
                                       for time, share in zip(times, waveform.levels)])
    text = (CASES / "hand_mis_nand2xp5_rise.sp").read_text()
    (folder / "deck.sp").write_text(text.format(models=kit.model_path("tt"), netlist=netlist, prior=prior_text,
                                                join=join_text))
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    found = dict(re.findall(r"^(treq|tjoin|tout)\s*=\s*(\S+)", log, re.M))
    assert set(found) == {"treq", "tjoin", "tout"}, log
    return {key: float(value) for key, value in found.items()}


def test_product_places_the_join_at_the_asked_skew(product_run):
    swept, (index, t_request, t_join, t_out, _, _, _), _, _, _ = product_run
    assert index == 0
    assert swept.skew == SKEW
    assert swept.measured == pytest.approx(SKEW, abs=0.5)
    assert swept.measured == pytest.approx((t_join - t_request) * 1e12, abs=1e-6)
    assert swept.from_request == pytest.approx((t_out - t_request) * 1e12, abs=1e-6)


def test_hand_deck_matches_the_product_crossing(product_run, hand_run):
    """At -12.5 ps the request decides and the join edge has nearly finished, so the side model's value there is
    the request-alone delay to within a few tenths of a picosecond; a mirrored skew or a swapped edge lands there."""
    swept, (_, t_request, t_join, _, _, _, _), _, alone, _ = product_run
    assert hand_run["treq"] == pytest.approx(t_request, abs=0.1e-12)
    assert hand_run["tjoin"] == pytest.approx(t_join, abs=0.05e-12)

    hand = (hand_run["tout"] - hand_run["treq"]) * 1e12
    mirrored = alone
    margin = 2 * sweep.bound(swept.from_join)
    assert abs(hand - swept.from_request) <= 1.0
    assert abs(hand - mirrored) - abs(hand - swept.from_request) > margin


# RESULT LINES

DECK = type("Item", (), {"name": "mis/hand"})()
VDD = 0.70
NEAR = sweep.SETTLED_CHECK * VDD             # 28 mV at 0.70 V


def result_row(end, tout=30e-12):
    """A NAND2xp5 rise-rise line: request at 20 ps, join at 32.5 ps, output falling through 50% at tout."""
    return [0.0, 20e-12, 32.5e-12, tout, tout + 3e-12, tout - 3e-12, end]


@pytest.mark.parametrize("end, settled", [(NEAR - 1e-5, True), (NEAR + 1e-5, False), (-(NEAR + 1e-5), False)])
def test_switching_run_must_end_near_its_final_rail(end, settled):
    pair = nand2("rise", "rise")
    if settled:
        (found,) = sweep.read_samples(DECK, [result_row(end)], [12.5], pair, VDD)
        assert found.from_request == pytest.approx(10.0)
        assert found.from_join == pytest.approx(-2.5)
        assert found.measured == pytest.approx(12.5)
    else:
        with pytest.raises(sweep.MisError, match="stopped before it settled"):
            sweep.read_samples(DECK, [result_row(end)], [12.5], pair, VDD)


@pytest.mark.parametrize("end, settled", [(VDD - NEAR + 1e-5, True), (VDD - NEAR - 1e-5, False), (0.0, False)])
def test_glitch_run_must_end_back_at_its_start_rail(end, settled):
    """NAND2xp5 with the request rising and the join falling starts and ends high."""
    pair = nand2("rise", "fall")
    row = [0.0, 20e-12, 32.5e-12, 0.52, 6e-12, 0.0, end]
    if settled:
        (found,) = sweep.read_samples(DECK, [row], [12.5], pair, VDD)
        assert (found.from_request, found.from_join) == (pytest.approx(0.52), pytest.approx(6.0))
    else:
        with pytest.raises(sweep.MisError, match="stopped before it settled"):
            sweep.read_samples(DECK, [row], [12.5], pair, VDD)


@pytest.mark.parametrize("row", [result_row(0.0)[:6], result_row(0.0)[:6] + [float("nan")],
                                 result_row(0.0)[:6] + [0.0, 0.0]])
def test_short_or_garbled_result_line_fails(row):
    with pytest.raises(sweep.MisError, match="values, not 7 numbers"):
        sweep.read_samples(DECK, [row], [12.5], nand2("rise", "rise"), VDD)


# DECKS

def test_deck_groups_split_past_the_limit():
    pair = nand2("rise", "rise")
    wanted = {(pair, 5.0, 0.72): [0.0] * 30, (pair, 5.0, 1.44): [0.0] * 30, (pair, 5.0, 2.88): [0.0] * 1,
              (pair, 10.0, 0.72): [0.0] * 61, (pair, 10.0, 1.44): [], (pair, 10.0, 2.88): [0.0] * 2}
    groups = sweep.deck_groups(wanted, limit=60)
    assert [[(load, len(skews)) for load, skews in part] for part in groups[pair, 5.0]] == \
        [[(0.72, 30), (1.44, 30)], [(2.88, 1)]]
    # a sweep longer than the limit stays whole, and a load with no skews gives no run
    assert [[(load, len(skews)) for load, skews in part] for part in groups[pair, 10.0]] == \
        [[(0.72, 61)], [(2.88, 2)]]


# LATE AND EARLY ARCS

VIEW_WINDOW = (-40.0, 40.0)
VIEW_SLEWS = [5.0, 80.0, 320.0]
VIEW_LOADS = [0.72, 1.44]
ALONE = 15.0                    # ps, the request alone at every load


def both_rising(skew):
    """NAND2xp5 both rising, the output 19.11 ps after the later input and 3 ps slower near zero skew: from the
    request, 19.11 ps plus the skew where the join is later."""
    return 19.11 + max(skew, 0.0) + 3.0 * math.exp(-abs(skew) / 5.0)


def view_model_of(values=None, skews=(-40.0, -20.0, 0.0, 20.0, 40.0)):
    """Side model of NAND2xp5 both rising; values maps (slew, skew) to an output time from the request, else
    both_rising. Output slew 10 ps throughout."""
    key = nand2("rise", "rise").key
    sweeps = {}
    for slew in VIEW_SLEWS:
        for load in VIEW_LOADS:
            found = []
            for skew in skews:
                out = (values or {}).get((slew, skew), both_rising(skew))
                found.append(sweep.Sample(skew, skew, out, out - skew, 10.0))
            sweeps[key, slew, load] = found
    return side.SideModel(sweeps)


def singles_of(pair):
    loads = np.array(VIEW_LOADS)
    return {(pair.gate, pair.req_pin, pair.join_pin, pair.sides, pair.req_edge):
            sweep.Single(loads, np.full(2, 20e-12), np.full(2, ALONE * 1e-12), np.full(2, 30e-12), np.full(2, 9e-12))}


@pytest.mark.parametrize("view", ["late", "early"])
def test_request_arc_does_not_carry_the_skew_where_the_join_decides(view):
    """Case C1: both rising at +40 ps the output is 59.11 ps after the request but 19.11 ps after the join, which
    decides. The request arc keeps to skews at or below zero, where the request is the later input."""
    pair = nand2("rise", "rise")
    model = view_model_of()
    delay, _ = views.request_shift(model, [pair], singles_of(pair), VIEW_WINDOW, 80.0, 1.44, view)
    expected = both_rising(0.0) - ALONE if view == "late" else 0.0     # early: the request alone is the least
    assert delay == pytest.approx(expected)
    assert delay < 40.0


@pytest.mark.parametrize("view, expected", [("late", both_rising(0.0) - 0.0), ("early", both_rising(40.0) - 40.0)])
def test_join_arc_is_the_delay_from_the_join_where_it_decides(view, expected):
    pair = nand2("rise", "rise")
    delay, slew = views.join_extreme(view_model_of(), pair, VIEW_WINDOW, 80.0, 1.44, view)
    assert delay == pytest.approx(expected)
    assert slew == pytest.approx(10.0)
    if view == "early":
        assert delay == pytest.approx(19.11, abs=0.01)     # at +40 ps, from the join input


@pytest.mark.parametrize("first, second", [(40.0, 25.0), (25.0, 40.0)])
def test_request_pick_over_skew_in_both_orders(first, second):
    pair = nand2("rise", "rise")
    model = view_model_of({(slew, skew): value for slew in VIEW_SLEWS for skew, value in ((-40.0, first),
                                                                                           (-20.0, second))})
    late, _ = views.request_shift(model, [pair], singles_of(pair), VIEW_WINDOW, 80.0, 1.44, "late")
    assert late == pytest.approx(max(40.0, both_rising(0.0)) - ALONE)
    model = view_model_of({(slew, skew): value - 30.0 for slew in VIEW_SLEWS for skew, value in ((-40.0, first),
                                                                                                  (-20.0, second))})
    early, _ = views.request_shift(model, [pair], singles_of(pair), VIEW_WINDOW, 80.0, 1.44, "early")
    assert early == pytest.approx(min(first, second) - 30.0 - ALONE)


@pytest.mark.parametrize("fast, slow", [(30.0, 50.0), (50.0, 30.0)])
def test_request_pick_over_join_slews_up_to_the_limit(fast, slow):
    """A 320 ps join edge past the 80 ps limit carries 90 ps and must not count."""
    pair = nand2("rise", "rise")
    values = {(5.0, -20.0): fast, (80.0, -20.0): slow, (320.0, -20.0): 90.0}
    model = view_model_of(values)
    late, _ = views.request_shift(model, [pair], singles_of(pair), VIEW_WINDOW, 80.0, 1.44, "late")
    assert late == pytest.approx(max(fast, slow) - ALONE)
    values = {key: value - 40.0 for key, value in values.items()}
    early, _ = views.request_shift(view_model_of(values), [pair], singles_of(pair), VIEW_WINDOW, 80.0, 1.44, "early")
    assert early == pytest.approx(min(fast, slow) - 40.0 - ALONE)


def test_request_limit_below_every_swept_slew_fails():
    pair = nand2("rise", "rise")
    with pytest.raises(sweep.MisError, match="no swept join-pin slew at or below the limit of 2 ps"):
        views.request_shift(view_model_of(), [pair], singles_of(pair), VIEW_WINDOW, 2.0, 1.44, "late")


@pytest.mark.parametrize("skew, pin, deciding", [
    (-2.5, "request", True), (-2.5, "join", False), (2.5, "request", False), (2.5, "join", True),
    (0.0, "request", True), (0.0, "join", True)])
def test_later_input_decides_both_rising(skew, pin, deciding):
    assert views.decides(nand2("rise", "rise"), skew, pin) is deciding


@pytest.mark.parametrize("skew, pin, deciding", [(-2.5, "request", False), (-2.5, "join", True),
                                                 (2.5, "request", True), (2.5, "join", False)])
def test_earlier_input_decides_both_falling(skew, pin, deciding):
    assert views.decides(nand2("fall", "fall"), skew, pin) is deciding


# VIEW CHECK

@pytest.mark.parametrize("offset, passed", [(-0.001, True), (0.001, False)])
@pytest.mark.parametrize("direct, allowed", [(100.0, 5.0), (20.0, 2.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_view_entry_bound_edges(direct, allowed, offset, passed, sign):
    entry = check.ViewEntry("late", "req_in", "fall", 80.0, 2.0, direct + sign * (allowed + offset), direct)
    assert entry.allowed == pytest.approx(allowed)
    assert entry.passed is passed


@pytest.mark.parametrize("output, passed", [(9.999, False), (10.0, True), (20.0, True), (20.001, False)])
def test_bracket_holds_the_output_between_the_arrivals(output, passed):
    assert check.Bracket("k", 80.0, 2.0, 5.0, output, 10.0, 20.0).passed is passed


def test_check_without_a_direct_run_fails():
    pair = nand2("rise", "rise")
    with pytest.raises(sweep.MisError, match="the check has no direct runs at 30 ps and 2 fF"):
        check._check_samples({}, pair, 30.0, 2.0)
    with pytest.raises(sweep.MisError, match="the check has no single-input run at rise, 2"):
        check._alone({("rise", 1.44): 15.0}, ("rise", 2.0))


def test_check_skews_are_off_the_sweep():
    skews = check.check_skews(VIEW_WINDOW)
    swept = set(sweep.skew_axis(VIEW_WINDOW)) | set(sweep.candidates(sweep.skew_axis(VIEW_WINDOW), VIEW_WINDOW))
    assert not swept & set(skews)
    assert skews[0] == -38.75 and skews[-1] == 38.75 and len(skews) == 32


def test_lookup_of_a_missing_arc_fails():
    """A view without the join pin's arc, as from a join gate that the sweep does not cover."""
    model = type("Model", (), {"arcs": [], "macro": type("Macro", (), {"name": "afm_n20_xp5_a_nand2xp5_r"})()})()
    with pytest.raises(sweep.MisError, match="0 arcs from join_b without a when, not one"):
        check.lookup(model, "join_b", "fall", 80.0, 2.0)


def hand_plain(derate):
    """A plain macro model of the made-up NAND2xp5 join: req_in to req_out falling 100 ps with a 20 ps transition,
    join_b 15 ps with a 2 ps transition, on the slews and loads of view_model_of."""
    from types import SimpleNamespace
    from afmatch import segments
    header = SimpleNamespace(time_unit=1e-12, cap_unit=1e-15, slew_derate=derate)
    line = SimpleNamespace(name="afm_made_up", join_cell="NAND2xp5_ASAP7_75t_R", join_pins={"B": "join_b"},
                           stages=lambda: [("join_gate", "A", "Y")])
    slews, loads = np.array(VIEW_SLEWS), np.array(VIEW_LOADS)
    shape = (len(slews), len(loads))
    arcs = [segments.MacroArc("req_in", "", {"fall": (slews, loads, np.full(shape, 100.0), np.full(shape, 20.0))}),
            segments.MacroArc("join_b", "", {"fall": (slews, loads, np.full(shape, 15.0), np.full(shape, 2.0))})]
    return segments.MacroModel(line, None, header, "made_up", "r", "f", arcs, {}, slews, loads)


@pytest.mark.parametrize("derate", [1.0, 2.0])
def test_late_view_by_hand(derate):
    """The request arc moves by the greatest output time at or below zero skew, 22.11 ps, less the request alone,
    15 ps; its transition by the sweep's 10 ps less the request alone's 9 ps, over the derate. The join arc takes
    the join-referenced 22.11 ps at zero skew over its own 15 ps, and 10 ps over the derate over its own 2 ps."""
    pair = nand2("rise", "rise")
    late = views.view_model(hand_plain(derate), view_model_of(), [pair], singles_of(pair), VIEW_WINDOW, 80.0, "late")
    request, join = late.arcs
    _, _, delay, transition = request.tables["fall"]
    assert delay == pytest.approx(np.full(delay.shape, 100.0 + both_rising(0.0) - ALONE))
    assert transition == pytest.approx(np.full(delay.shape, 20.0 + (10.0 - 9.0) / derate))
    _, _, delay, transition = join.tables["fall"]
    assert delay == pytest.approx(np.full(delay.shape, both_rising(0.0)))
    assert transition == pytest.approx(np.full(delay.shape, 10.0 / derate))


# VIEWS IN OPENSTA

@pytest.mark.parametrize("join, held", [("NAND2xp5", 0.7), ("NOR2xp33", 0.0)])
@pytest.mark.parametrize("length", [19, 20])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_whole_macro_alone_holds_the_join_pin_off(tmp_path, join, held, length, edge):
    """The whole-macro run with the request alone holds the join pin where it does not control the output, 0.7 V
    on a NAND2 and 0 V on a NOR2 at tt 0.70 V, whichever way the join pin would switch at this length; the output
    edge measured is the one the stage edge gives through the gate."""
    model = macro.build(request.Line(length, "xp5", "A", join), "R", "tt")
    _, netlist = macro.write(model, tmp_path / model.name, tmp_path / "kit")
    point = request.Point("tt", 0.70, 25.0)
    stage = "rise" if (edge == "rise") == (length % 2 == 0) else "fall"
    deck, pair = check.whole_deck(model, netlist, point, edge, stage, JOIN_SLEW, None, LOAD, tmp_path)
    assert f"vjoin join_b 0 pwl(0 {held:g})" in deck.text
    output = "fall" if stage == "rise" else "rise"
    assert re.search(rf"meas tran tout when v\(req_out\)=\S+ {output}=LAST", deck.text)
    assert f"v(xmacro.stage{length})=0.35 {stage}=1" in deck.text
    assert (pair.req_edge, pair.join_edge) == (stage, stage)


@pytest.mark.parametrize("gate, req_pin, join_pin, sides, edge, deciding", DECIDING)
def test_sta_skew_lies_where_the_request_decides(gate, req_pin, join_pin, sides, edge, deciding):
    """Join before the request where the later input decides, after it where the earlier does."""
    pair = edge_pair(gate, req_pin, join_pin, sides, edge, edge)
    skew = check.sta_skew(pair)
    assert skew == (-10.0 if deciding == "later" else 10.0)
    assert views.decides(pair, skew, "request") and not views.decides(pair, skew, "join")


# POINTS OF THE REQUEST

def point_run(label, played_ok=True, entry_ok=True, timed_ok=True, views_on=True):
    from types import SimpleNamespace
    import afmatch.mis as package
    point = request.Point("tt", float(label[3:].replace("p", ".")), 25.0)
    played = [SimpleNamespace(passed=True), SimpleNamespace(passed=played_ok)]
    result = SimpleNamespace(played=played)
    entry = SimpleNamespace(passed=entry_ok, error=1.5 if entry_ok else 3.0, allowed=2.0, view="late", pin="req_in",
                            edge="fall", quantity="delay", slew=20.0, load=2.88, table=100.0,
                            direct=98.5 if entry_ok else 97.0)
    bracket = SimpleNamespace(passed=True)
    timed = [check.Timed("rise", "rise", -10.0, 120.0, 250.0, 252.0 if timed_ok else 249.0, 240.0, "req_in",
                         "join_b", []),
             check.Timed("fall", "fall", 10.0, 130.0, 260.0, 262.0, 250.0, "req_in", "req_in", [])]
    found = SimpleNamespace(entries=[SimpleNamespace(passed=True, error=0.5, allowed=2.0, view="early", pin="join_b",
                                                     edge="rise", quantity="delay", slew=80.0, load=5.76), entry],
                            brackets=[bracket], timed=timed, paths={})
    return package.PointRun(point, [result], found if views_on else None)


@pytest.mark.parametrize("miss", ["played", "entry", "timed"])
@pytest.mark.parametrize("order", ["miss first", "miss second"])
def test_a_miss_at_one_point_fails_the_request(miss, order):
    runs = [point_run("tt_0p45", **{f"{miss}_ok": False}), point_run("tt_0p50")]
    if order == "miss second":
        runs.reverse()
    assert [run.passed for run in runs] == ([False, True] if order == "miss first" else [True, False])
    rows = report.summary_rows(runs)
    assert [row["result"] for row in rows] == [("miss" if not run.passed else "pass") for run in runs]


def test_summary_names_the_furthest_entry_of_each_point(tmp_path):
    """The furthest entry by share of its bound, 3.0 ps against 2.0 ps, wherever it lies in the list."""
    runs = [point_run("tt_0p45", entry_ok=False), point_run("tt_0p50")]
    runs[1].views.entries.reverse()
    table = pandas.read_csv(report.write_summary(tmp_path / "summary.csv", runs))
    assert list(table["point"]) == ["tt_0p45", "tt_0p50"]
    assert list(table["view_furthest_ps"]) == [3.0, 1.5]
    assert list(table["view_passed"]) == [1, 2]
    assert list(table["sta_rise_late_ps"]) == [252.0, 252.0]
    assert list(table["sta_fall_ngspice_ps"]) == [260.0, 260.0]


def test_a_point_without_views_reports_only_its_playback():
    rows = report.summary_rows([point_run("tt_0p45", views_on=False)])
    assert rows == [{"point": "tt_0p45", "playback_passed": 2, "playback_points": 2, "result": "pass"}]


def test_a_point_outside_mis_points_fails():
    import afmatch.mis as package
    job = request.load(REQUEST)
    with pytest.raises(sweep.MisError, match="tt_0p50 is not a point of mis_points"):
        package.run_request(job, job.points[1])


# VIEWS LEFT OUT

def written_views(tmp_path, run):
    lib = tmp_path / "build" / "made_up" / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    run.views.paths = {view: lib / f"afmatch_R_{run.point.label}_{view}.lib" for view in ("late", "early")}
    for path in run.views.paths.values():
        path.write_text(f"library ({path.stem}) {{ }}\n")
    return lib


@pytest.mark.parametrize("miss", ["played", "entry", "timed"])
def test_views_that_miss_are_left_out(tmp_path, miss):
    import afmatch.mis as package
    run = point_run("tt_0p50", **{f"{miss}_ok": False})
    lib = written_views(tmp_path, run)
    moved = package.leave_out(run)
    assert sorted(path.name for path in moved) == ["afmatch_R_tt_0p50_early.lib", "afmatch_R_tt_0p50_late.lib"]
    assert not list(lib.iterdir())
    assert all(path.parent == lib.parent / "left_out" and path.is_file() for path in moved)
    assert run.left_out == moved
    assert report.summary_rows([run])[0]["views_left_out"] == 2


def test_views_that_pass_stay_and_drop_an_older_left_out_copy(tmp_path):
    import afmatch.mis as package
    run = point_run("tt_0p50")
    lib = written_views(tmp_path, run)
    old = lib.parent / "left_out" / "afmatch_R_tt_0p50_late.lib"
    old.parent.mkdir()
    old.write_text("an earlier run's view\n")
    assert package.leave_out(run) == []
    assert sorted(path.name for path in lib.iterdir()) == ["afmatch_R_tt_0p50_early.lib", "afmatch_R_tt_0p50_late.lib"]
    assert not old.exists()


def test_a_missing_view_cannot_be_left_out(tmp_path):
    import afmatch.mis as package
    run = point_run("tt_0p50", entry_ok=False)
    lib = written_views(tmp_path, run)
    (lib / "afmatch_R_tt_0p50_early.lib").unlink()
    with pytest.raises(sweep.MisError, match="early.lib is missing, so the view that missed its check cannot be"):
        package.leave_out(run)


# INTERPOLATION MARGIN

def test_curvature_margin_by_hand():
    """f = -x**2 on 1, 2, 4: the one triple's second divided difference is -1, a curvature of -2; the late margin
    over [1, 2] is 1/8 * 2 = 0.25 and over [2, 4] 4/8 * 2 = 1.0, each grid point taking the greater of its
    intervals. A concave function needs none in the early view, and a convex one the same margins there."""
    axis = [1.0, 2.0, 4.0]
    concave = [-value ** 2 for value in axis]
    assert views.curvature_margin(axis, concave, "late") == pytest.approx([0.25, 1.0, 1.0])
    assert views.curvature_margin(axis, concave, "early") == pytest.approx([0.0, 0.0, 0.0])
    assert views.curvature_margin(axis, [-value for value in concave], "early") == pytest.approx([0.25, 1.0, 1.0])
    assert views.curvature_margin([1.0, 2.0], [3.0, 5.0], "late") == pytest.approx([0.0, 0.0])


@pytest.mark.parametrize("mirrored", [False, True])
def test_curvature_margin_takes_the_stronger_triple_in_both_orders(mirrored):
    """On a uniform axis 0..3, second differences of -2 and -0.5 (curvatures -2 and -0.5 over a 1 ps step): the
    middle interval takes 1/8 * 2 = 0.25 whichever side the stronger curvature lies on."""
    values = [0.0, 1.0, 0.0, -1.5]
    if mirrored:
        values = values[::-1]
    margin = views.curvature_margin([0.0, 1.0, 2.0, 3.0], values, "late")
    assert margin[1] == pytest.approx(0.25) and margin[2] == pytest.approx(0.25)
    assert margin[0 if not mirrored else 3] == pytest.approx(0.25)
    assert margin[3 if not mirrored else 0] == pytest.approx(0.0625)


def test_garbled_margin_inputs_fail():
    with pytest.raises(sweep.MisError, match="does not rise"):
        views.curvature_margin([1.0, 1.0, 2.0], [0.0, 1.0, 2.0], "late")
    with pytest.raises(sweep.MisError, match="does not match 2 values"):
        views.curvature_margin([1.0, 2.0, 3.0], [0.0, 1.0], "late")
    with pytest.raises(sweep.MisError, match="'middle' is not a view"):
        views.bound_interpolation([1.0, 2.0], [1.0, 2.0], np.zeros((2, 2)), "middle")


SLEWS_M = [5.0, 10.0, 20.0, 40.0, 80.0]
LOADS_M = [0.72, 1.44, 2.88, 5.76, 11.52]


def curved(slew, load, sign):
    """A table whose corners all differ, curved in both axes and with a cross term; sign -1 is concave."""
    return 20.0 + 4.0 * load + 0.3 * slew + 0.02 * slew * load + sign * (0.1 * load ** 2 + 0.002 * slew ** 2)


@pytest.mark.parametrize("view, sign", [("late", -1), ("early", 1)])
def test_margin_keeps_bilinear_interpolation_on_the_views_side(view, sign):
    """Off the grid in slew, in load, in both and in the last interval of both axes: the plain table's bilinear
    value lies on the wrong side of the curved function, and the moved table's on the view's side."""
    from afmatch import tables
    table = np.array([[curved(slew, load, sign) for load in LOADS_M] for slew in SLEWS_M])
    moved = views.bound_interpolation(SLEWS_M, LOADS_M, table, view)
    for slew, load in [(7.5, 1.44), (10.0, 2.16), (15.0, 4.32), (60.0, 8.64)]:
        truth = curved(slew, load, sign)
        plain = tables.bilinear(SLEWS_M, LOADS_M, table, slew, load)
        bound = tables.bilinear(SLEWS_M, LOADS_M, moved, slew, load)
        if view == "late":
            assert plain < truth <= bound + 1e-9
        else:
            assert plain > truth >= bound - 1e-9
    # at 5 ps and 11.52 fF, by hand: the last load interval's 5.76**2 / 8 * 0.2 = 0.82944 and the first slew
    # interval's 5**2 / 8 * 0.004 = 0.0125, the quadratic's divided differences being its own curvature
    assert abs(moved[0, -1] - table[0, -1]) == pytest.approx(0.82944 + 0.0125)
