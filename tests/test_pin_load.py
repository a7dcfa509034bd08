import math
from pathlib import Path

import numpy as np
import pytest

from afmatch import characterise, kit, macro, pin_load, request, segments, spice

CASES = Path(__file__).resolve().parent / "cases"
TT = request.Point("tt", 0.70, 25.0)
EDGES = ("rise", "fall")


# BOUND

@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("share, passed", [(1.0399, True), (1.0401, False), (0.9601, True), (0.9599, False)])
def test_bound_is_4_percent_each_way(edge, share, passed):
    check = pin_load.judge("tt_0p70", "join_b", edge, "req_in=1", 0.35 * share, 0.35)
    assert check.passed is passed
    assert check.error_pct == pytest.approx((share - 1) * 100)


@pytest.mark.parametrize("written, matched", [(0.0, 0.35), (0.35, -0.1), (float("nan"), 0.35), (0.35, None),
                                              ("0.35", 0.35), (True, 0.35)])
def test_judge_refuses_what_is_not_a_positive_number(written, matched):
    with pytest.raises(pin_load.PinLoadError, match="is not a positive number"):
        pin_load.judge("tt_0p70", "req_in", "rise", "", written, matched)


# MATCHED LOAD FROM THE RUN

LOADS = [share * 0.35e-15 for share in pin_load.SHARES]


def rows_for(matched, loads=LOADS, slope=5e3):
    """Result lines of a pin-load deck whose twin delay grows by slope seconds per farad and equals the real
    pin's delay at the matched load."""
    t_in, t_real = 20e-12, 30e-12
    return [[load, t_in, t_real, t_real + slope * (load - matched)] for load in loads]


@pytest.mark.parametrize("matched", [0.3e-15, 0.351e-15, 0.09e-15, 1.39e-15])
def test_matched_load_is_where_the_delays_meet(matched):
    assert pin_load.matched_load("deck", rows_for(matched), LOADS) == pytest.approx(matched, rel=1e-9)


@pytest.mark.parametrize("matched", [0.08e-15, 1.41e-15])
def test_matched_load_outside_the_sweep_fails(matched):
    with pytest.raises(pin_load.PinLoadError, match="outside the swept"):
        pin_load.matched_load("deck", rows_for(matched), LOADS)


def test_missing_result_line_fails():
    with pytest.raises(pin_load.PinLoadError, match="8 of 9 result lines"):
        pin_load.matched_load("deck", rows_for(0.35e-15)[:-1], LOADS)


@pytest.mark.parametrize("damage", ["nan", "short", "load", "order", "early"])
def test_garbled_result_line_fails(damage):
    rows = rows_for(0.35e-15)
    if damage == "nan":
        rows[3][3] = math.nan
    elif damage == "short":
        rows[3] = rows[3][:3]
    elif damage == "load":
        rows[3][0] *= 1.01
    elif damage == "order":
        rows[3][3], rows[4][3] = rows[4][3], rows[3][3]
    else:
        rows[3][2] = rows[3][1] - 1e-12
    with pytest.raises(pin_load.PinLoadError, match="deck deck: "):
        pin_load.matched_load("deck", rows, LOADS)


# WRITTEN LIBRARY

def test_written_capacitance_reads_each_input_pin():
    found = pin_load.written_capacitance(CASES / "pin_load" / "two_pins.lib", "afm_made_up")
    assert found == {"req_in": (0.3411, 0.3902), "join_b": (0.3322, 0.3575)}


@pytest.mark.parametrize("case, said", [("missing.lib", "is missing"), ("garbled.lib", "could not be read"),
                                        ("no_fall.lib", "has no fall_capacitance")])
def test_written_capacitance_refuses_a_bad_library(case, said):
    with pytest.raises(pin_load.PinLoadError, match=said):
        pin_load.written_capacitance(CASES / "pin_load" / case, "afm_made_up")


def test_written_capacitance_needs_the_cell():
    with pytest.raises(pin_load.PinLoadError, match="holds 0 cells named afm_other"):
        pin_load.written_capacitance(CASES / "pin_load" / "two_pins.lib", "afm_other")


# DECK FORMS

def line_of(length):
    return macro.build(request.Line(length, "xp5", "A", "NAND2xp5"), "R", "tt")


@pytest.mark.parametrize("length, shape", [(segments.WHOLE_BELOW - 1, "whole"), (segments.WHOLE_BELOW, "segment")])
def test_short_lines_keep_the_whole_macro(length, shape):
    assert pin_load.form(line_of(length)) == shape


@pytest.mark.parametrize("length, request_level, prior", [(20, True, "0"), (20, False, "0.7"), (19, True, "0.7"),
                                                          (19, False, "0")])
def test_back_segment_holds_the_last_stage_as_the_chain_would(tmp_path, length, request_level, prior):
    """Stage length - 1 follows req_in when length - 1 is even, and the last stage inverts it."""
    model = line_of(length)
    target, _, held, instances = pin_load.device(model, tmp_path / "macro.sp", TT, "join_b", {"req_in": request_level},
                                                 "segment", tmp_path)
    assert target.startswith("the back segment") and list(held) == ["prior"]
    assert f"{TT.vdd if held['prior'] else 0:g}" == prior
    assert instances[0].split()[3] == "prior" and instances[1].split()[3:5] == ["last", "pin"]


def test_front_segment_is_driven_on_stage_1(tmp_path):
    target, _, held, instances = pin_load.device(line_of(20), tmp_path / "macro.sp", TT, "req_in", {"join_b": True},
                                                 "segment", tmp_path)
    assert target.startswith("the front segment") and held == {}
    assert len(instances) == segments.FRONT_STAGES + 2 and instances[0].split()[3] == "pin"


def test_unknown_form_fails(tmp_path):
    with pytest.raises(pin_load.PinLoadError, match="no pin-load deck of the form 'half'"):
        pin_load.device(line_of(20), tmp_path / "macro.sp", TT, "req_in", {"join_b": True}, "half", tmp_path)


# THE CI MACRO IN NGSPICE

@pytest.fixture(scope="module")
def ci_macro(tmp_path_factory):
    """The macro of requests/ci.toml at tt 0.70 V with its written req_in and join_b capacitances as afmatch takes
    them: req_in from the front segment at every swept slew, join_b from NAND2xp5 pin B on the macro's grid at the
    lightest load. Returns the build folder, model, netlist, the chain's slews, the capacitances and the front
    segment's raw result lines."""
    build = tmp_path_factory.mktemp("pin_load")
    model = macro.build(request.Line(20, "xp5", "A", "NAND2xp5"), "R", "tt")
    _, netlist = macro.write(model, build / model.name, build / "kit")
    _, slews, loads = segments.grid(model, TT)
    swept = np.union1d(slews, np.sqrt(slews[:-1] * slews[1:]))
    reference = characterise.chain_slews("R", TT, build / "kit", build / "runs")
    chain = kit.find_cell("NAND2xp5", "R", "tt")

    fronts = [segments.front_deck(model, TT, edge, swept, 0, build) for edge in EDGES]
    results = spice.run_all(fronts, build / "runs")
    charges, raw = {}, {}
    for edge, deck, rows in zip(EDGES, fronts, results):
        front = segments.read_front(deck, rows, swept, 0, edge, TT.vdd)
        charges[edge] = (front.slews, front.charge, front.settled)
        raw[edge] = {int(row[0]): row for row in rows}
    driven = segments.driven_request_slews(model, netlist, TT, loads, build)
    written = {"req_in": segments.request_capacitance(model, chain, charges, TT.vdd, driven)}

    netlist_b = kit.write_simulation_copy(chain.name, "R", build / "kit")
    found = []
    for edge in EDGES:
        job = characterise.Job(chain, "B", {"A": True}, edge, TT.vdd, TT.temp, slews, loads[:1])
        (slew,) = characterise.driven_slews([job], [netlist_b], TT, build / "kit", build / "runs")
        points = [(i, 0, float(slew), float(loads[0])) for i, slew in enumerate(slews)]
        deck = characterise.build_deck(job, netlist_b, "tt", f"pin_load/B/{edge}", build / "runs", points)
        measured = characterise.measures(job, points, spice.run(deck, build / "runs"))
        waveform = chain.waveform_rise if edge == "rise" else chain.waveform_fall
        column = {quantity: np.array([[measured[float(slew), float(loads[0])][quantity]] for slew in slews])
                  for quantity in characterise.QUANTITIES}
        crossed = np.array([[characterise.threshold_time(chain.header, waveform, slew, edge, TT.vdd)]
                         for slew in slews])
        found.append(characterise.Table("B", {"A": True}, edge, job.output_edge, slews, loads[:1], column["delay"],
                                        column["transition"], column["charge"], column["settled"], crossed, slew))
    written["join_b"] = tuple(characterise.pin_capacitance([table], TT.vdd, chain.header) for table in found)
    return build, model, netlist, reference, written, swept, raw, driven


def test_req_in_capacitance_by_hand(ci_macro):
    """The written req_in capacitance from the front segment's own result lines: the charge column, linear in the
    slew between the two swept slews around the driven one, over half of 0.70 V."""
    _, _, _, _, written, swept, raw, driven = ci_macro
    for edge, value in zip(EDGES, written["req_in"]):
        upper = int(np.searchsorted(swept, driven[edge]))
        low, high = swept[upper - 1], swept[upper]
        share = (driven[edge] - low) / (high - low)
        charge = (1 - share) * raw[edge][upper - 1][3] + share * raw[edge][upper][3]
        assert value == pytest.approx(abs(charge) / 0.35 / 1e-15, rel=1e-9)
        assert 0.25 < value < 0.45


@pytest.mark.parametrize("pin", ["req_in", "join_b"])
@pytest.mark.parametrize("edge", EDGES)
def test_written_capacitance_meets_the_delay_matched_load(ci_macro, pin, edge):
    build, model, netlist, reference, written, _, _, _ = ci_macro
    value = written[pin][EDGES.index(edge)]
    (state,) = pin_load.pin_states(model, TT, pin)
    deck, loads = pin_load.deck(model, netlist, TT, pin, edge, state, value, reference, build)
    matched = pin_load.matched_load(deck.name, spice.run(deck, build / "runs"), loads) / 1e-15
    check = pin_load.judge(TT.label, pin, edge, characterise.state_text(state), value, matched)
    print(f"\n{pin} {edge}: written {value:.4f} fF, delay-matched {matched:.4f} fF, {check.error_pct:+.2f}%")
    assert check.passed


@pytest.mark.parametrize("pin", ["req_in", "join_b"])
@pytest.mark.parametrize("edge", EDGES)
def test_segment_gives_the_whole_macro_matched_load(ci_macro, pin, edge):
    """The segment decks that the check runs against the whole macro, within 0.5% at every pin and edge."""
    build, model, netlist, reference, written, _, _, _ = ci_macro
    (state,) = pin_load.pin_states(model, TT, pin)
    matched = {}
    for shape in ("whole", "segment"):
        deck, loads = pin_load.deck(model, netlist, TT, pin, edge, state, written[pin][EDGES.index(edge)], reference,
                                    build, shape)
        matched[shape] = pin_load.matched_load(deck.name, spice.run(deck, build / "runs"), loads)
    gap = 100 * (matched["segment"] - matched["whole"]) / matched["whole"]
    print(f"\n{pin} {edge}: whole macro {matched['whole'] / 1e-15:.4f} fF, segment "
          f"{matched['segment'] / 1e-15:.4f} fF, {gap:+.3f}%")
    assert abs(gap) <= 0.5


def test_join_pin_is_held_by_the_chain_output(ci_macro):
    _, model, _, _, _, _, _, _ = ci_macro
    assert pin_load.pin_states(model, TT, "join_b") == [{"req_in": True}]
    assert pin_load.pin_states(model, TT, "req_in") == [{"join_b": True}]


def test_doubled_capacitance_misses(ci_macro):
    """The planted fault's case: join_b written twice too large."""
    build, model, netlist, reference, written, _, _, _ = ci_macro
    value = 2 * written["join_b"][0]
    deck, loads = pin_load.deck(model, netlist, TT, "join_b", "rise", {"req_in": True}, value, reference, build)
    matched = pin_load.matched_load(deck.name, spice.run(deck, build / "runs"), loads) / 1e-15
    check = pin_load.judge(TT.label, "join_b", "rise", "req_in=1", value, matched)
    assert not check.passed and check.error_pct > 80
