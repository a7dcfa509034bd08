import json
import re

import numpy as np
import pytest

from afmatch import characterise, kit, liberty, macro, request, segments, spice, tables

TT = request.Point("tt", 0.70, 25.0)
# Grid points by index, and an off-grid point in the last interval of both axes
GRID = [(0, 0), (3, 5), (6, 6)]
OFF_GRID = (250.0, 30.0)


def built(build, length, join="NOR2xp33", pin="A"):
    model = macro.build(request.Line(length, "xp5", pin, join), "R", "tt")
    _, netlist = macro.write(model, build / model.name, build / "kit")
    return model, netlist


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("segments")


@pytest.fixture(scope="module")
def compared(build):
    """Segment tables and whole transients of NOR2xp33-joined lines at lengths 8, 19 and 20."""
    found = {}
    for length in (8, 19, 20):
        model, netlist = built(build, length)
        _, slews, loads = segments.grid(model, TT)
        parts = segments.run_segments(model, netlist, TT, build, slews, loads, len(slews) // 2)
        arc, = segments.request_arcs(model, TT, parts, 1e-12)
        points = [(i, j, slews[i], loads[j]) for i, j in GRID] + [(7, 7, *OFF_GRID)]
        (_, state), = segments.join_states(model, TT)
        whole = segments.run_whole(model, netlist, TT, build, points, state)
        found[length] = model, arc, whole, parts
    return found


@pytest.fixture(scope="module")
def compared_pin_b(build):
    """The segment table and whole transients of the line of requests/pin_b.toml: length 20 on chain pin B, joined
    by NAND2xp5, at the first grid point and at the off-grid point in the last interval of both axes."""
    model, netlist = built(build, 20, "NAND2xp5", "B")
    _, slews, loads = segments.grid(model, TT)
    parts = segments.run_segments(model, netlist, TT, build, slews, loads, len(slews) // 2)
    arc, = segments.request_arcs(model, TT, parts, 1e-12)
    (_, state), = segments.join_states(model, TT)
    whole = segments.run_whole(model, netlist, TT, build, [(0, 0, slews[0], loads[0]), (7, 7, *OFF_GRID)], state)
    return model, arc, whole


# RULES

@pytest.mark.parametrize("length, same", [(8, False), (19, True), (20, False), (9, True)])
def test_back_segment_edge_follows_parity(length, same):
    model = macro.build(request.Line(length, "xp5", "A", "NAND2xp5"), "R", "tt")
    assert (segments.back_source_edge(model, "rise") == "rise") is same
    assert (segments.back_source_edge(model, "fall") == "fall") is same


def test_grid_is_the_template_of_the_chain_cell():
    model = macro.build(request.Line(20, "xp5", "A", "NAND2xp5"), "R", "tt")
    template, slews, loads = segments.grid(model, TT)
    assert template == "delay_template_7x7_x1"
    assert list(slews) == [5, 10, 20, 40, 80, 160, 320]
    assert list(loads) == [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


# SEGMENTS AGAINST WHOLE TRANSIENTS

@pytest.mark.parametrize("length", [8, 19, 20])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_segment_sum_matches_whole_transients(compared, length, edge):
    model, arc, whole, _ = compared[length]
    out = segments.output_edge(model, edge)
    slews, loads, delay, transition = arc.tables[out]
    for i, j in GRID:
        assert delay[i, j] == pytest.approx(whole[edge][(i, j)].delay * 1e12, abs=0.5), (i, j)
        assert transition[i, j] == pytest.approx(whole[edge][(i, j)].transition * 1e12, abs=0.5), (i, j)
    direct = whole[edge][(7, 7)]
    for table, value in ((delay, direct.delay), (transition, direct.transition)):
        interpolated = tables.bilinear(slews, loads, table, *OFF_GRID)
        assert abs(interpolated - value * 1e12) <= max(0.05 * value * 1e12, 2.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_b_segment_sum_matches_whole_transients(compared_pin_b, edge):
    """The bounds of the pin-A comparison above: 0.5 ps on the grid, and 5% or 2 ps off it."""
    model, arc, whole = compared_pin_b
    slews, loads, delay, transition = arc.tables[segments.output_edge(model, edge)]
    assert delay[0, 0] == pytest.approx(whole[edge][(0, 0)].delay * 1e12, abs=0.5)
    assert transition[0, 0] == pytest.approx(whole[edge][(0, 0)].transition * 1e12, abs=0.5)
    direct = whole[edge][(7, 7)]
    for table, value in ((delay, direct.delay), (transition, direct.transition)):
        interpolated = tables.bilinear(slews, loads, table, *OFF_GRID)
        assert abs(interpolated - value * 1e12) <= max(0.05 * value * 1e12, 2.0)


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_front_run_crosses_every_sampled_level(build, pin, edge):
    """The front deck of the R line at tt 0.70 V, at one slew, crosses every level at which the back segment
    samples the stage-4 edge, and its loading stages settle. Through pin B stage 5 settles while stage 4 is short
    of 99% of VDD, so a run stopped on stage 5 alone leaves the last level unmeasured."""
    model = macro.build(request.Line(20, "xp5", pin, "NAND2xp5"), "R", "tt")
    slews = [20.0]
    deck = segments.front_deck(model, TT, edge, slews, 0, build)
    try:
        rows, = spice.run_all([deck], build / "runs")
        front = segments.read_front(deck, rows, slews, 0, edge, TT.vdd)
    except (spice.SimulationError, segments.SegmentError) as error:
        pytest.fail(f"the stage-4 edge of chain pin {pin} was not sampled at every level: {error}")
    assert len(front.wave) == len(segments.LEVELS) == 50
    assert sorted(level for _, level in front.wave) == pytest.approx([share * TT.vdd for share in segments.LEVELS])


@pytest.mark.parametrize("length", [19, 20])
def test_swapped_edge_rule_fails(compared, build, monkeypatch, length):
    """With the parity rule inverted (finding R17), the back segment gets a stage-4 edge that runs the other way
    from stage length - 1, and its measurement fails instead of giving a table. The output of such a run never
    settles, so each of its points would last the full LIMIT_NS of 50 ns. Here the limit is 2 ns, and the right
    rule is first run at the same limit, so the failure comes from the swapped edge and not from the shorter limit."""
    model, _, _, _ = compared[length]
    _, netlist = built(build, length)
    _, slews, loads = segments.grid(model, TT)
    monkeypatch.setattr(characterise, "LIMIT_NS", 2.0)
    segments.run_segments(model, netlist, TT, build, slews, loads, len(slews) // 2)
    right = segments.back_source_edge
    monkeypatch.setattr(segments, "back_source_edge", lambda line, edge: segments.other(right(line, edge)))
    with pytest.raises(spice.SimulationError, match=r"/back/(rise|fall)/.*out of interval"):
        segments.run_segments(model, netlist, TT, build, slews, loads, len(slews) // 2)


# SHORT CHAINS

@pytest.mark.parametrize("length", [3, 5, 7])
def test_short_chains_go_by_whole_transients(build, monkeypatch, length):
    model, netlist = built(build, length)
    called = []

    def no_segments(*arguments):
        raise AssertionError("a chain under eight stages was split into segments")

    def whole(model, netlist, point, slews, loads, build):
        called.append(model.length)
        raise StopIteration

    monkeypatch.setattr(segments, "run_segments", no_segments)
    monkeypatch.setattr(segments, "whole_arcs", whole)
    with pytest.raises(StopIteration):
        segments.characterise_macro(model, netlist, TT, build)
    assert called == [length]


def test_length_3_table_is_its_whole_transients(build):
    model, netlist = built(build, 3, "NAND2xp5")
    _, slews, loads = segments.grid(model, TT)
    # the first point and the last interval of each axis, where the off-grid point lies
    slews, loads = slews[[0, -2, -1]], loads[[0, -2, -1]]
    arcs, charges = segments.whole_arcs(model, netlist, TT, slews, loads, build)
    (arc,) = arcs
    points = [(0, 0, slews[0], loads[0]), (1, 1, *OFF_GRID)]
    (_, state), = segments.join_states(model, TT)
    whole = segments.run_whole(model, netlist, TT, build, points, state)
    for edge in ("rise", "fall"):
        kept_slews, kept_loads, delay, transition = arc.tables[segments.output_edge(model, edge)]
        assert delay[0, 0] == pytest.approx(whole[edge][(0, 0)].delay * 1e12, abs=1e-6)
        direct = whole[edge][(1, 1)].delay * 1e12
        assert abs(tables.bilinear(kept_slews, kept_loads, delay, *OFF_GRID) - direct) <= max(0.05 * direct, 2.0)
    assert set(charges) == {"rise", "fall"}


# RESULT LINES

def front_rows(reference=1, slews=3):
    # a rising req_in: stage 5 ends low and stage 6 high, both settled
    rows = [[index, 10e-12, 50e-12, -1e-16, 300e-12, 0.001, 0.699] for index in range(slews)]
    rows[reference] += [60e-12 + 1e-12 * step for step in range(len(segments.LEVELS))]
    return rows


def test_front_rows_read():
    deck = spice.Deck("front", "", [], 3)
    front = segments.read_front(deck, front_rows(), [5.0, 10.0, 20.0], 1, "rise", 0.7)
    assert list(front.delay) == pytest.approx([40e-12] * 3)
    assert front.wave[0] == (60e-12, pytest.approx(0.01 * 0.7))
    assert front.wave[-1][1] == pytest.approx(0.99 * 0.7)


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "sample", "backwards"])
def test_damaged_front_rows_fail(damage):
    deck = spice.Deck("front", "", [], 3)
    rows = front_rows()
    if damage == "missing":
        del rows[2]
    elif damage == "nan":
        rows[0][2] = float("nan")
    elif damage == "short":
        rows[0] = rows[0][:4]
    elif damage == "sample":
        rows[1] = rows[1][:-1]
    else:
        rows[1][9], rows[1][10] = rows[1][10], rows[1][9]
    with pytest.raises(segments.SegmentError, match="deck front: "):
        segments.read_front(deck, rows, [5.0, 10.0, 20.0], 1, "rise", 0.7)


@pytest.mark.parametrize("column, stage", [(5, 5), (6, 6)])
def test_unsettled_loading_stage_fails(column, stage):
    """A loading stage within 2% of its rail passes and one just past it fails, on either stage."""
    deck = spice.Deck("front", "", [], 3)
    rows = front_rows()
    rail = 0.0 if stage == 5 else 0.7
    inward = 1 if stage == 5 else -1
    rows[2][column] = rail + inward * 0.0139
    segments.read_front(deck, rows, [5.0, 10.0, 20.0], 1, "rise", 0.7)
    rows[2][column] = rail + inward * 0.0141
    with pytest.raises(segments.SegmentError, match=f"slew index 2 stage {stage} ended at .* not settled"):
        segments.read_front(deck, rows, [5.0, 10.0, 20.0], 1, "rise", 0.7)


@pytest.mark.parametrize("damage", ["missing", "nan", "wide"])
def test_damaged_back_rows_fail(damage):
    deck = spice.Deck("back", "", [], 2)
    rows = [[0, 1e-12, 20e-12, 15e-12, 30e-12], [1, 1e-12, 25e-12, 17e-12, 40e-12]]
    if damage == "missing":
        rows[1][0] = 0
    elif damage == "nan":
        rows[1][3] = float("inf")
    else:
        rows[0].append(1.0)
    with pytest.raises(segments.SegmentError, match="deck back: "):
        segments.read_back(deck, rows, [0.72, 1.44], 1.0)


# HAND SUM

def test_table_entry_is_the_sum_of_its_segment_runs(compared, build):
    """One entry of the written Liberty against the front, middle and back runs read back from their result
    files, by the edge rule: at length 20 the back segment of a rising req_in takes the falling front."""
    model, _, _, _ = compared[20]
    _, netlist = built(build, 20)
    _, slews, loads = segments.grid(model, TT)
    swept_slews = np.union1d(slews, tables.middles(slews))
    swept_loads = np.union1d(loads, tables.middles(loads))
    reference = int(np.searchsorted(swept_slews, slews[3]))
    parts = segments.run_segments(model, netlist, TT, build, swept_slews, swept_loads, reference)
    arc, = segments.request_arcs(model, TT, parts, 1e-12, slews, loads)

    def result(deck):
        return json.loads((build / "runs" / spice.key(deck) / spice.RESULT).read_text())["points"]

    front = result(segments.front_deck(model, TT, "rise", swept_slews, reference, build))
    (_, state), = segments.join_states(model, TT)
    (kit_state, _), = segments.join_states(model, TT)
    whole = result(segments.whole_deck(model, netlist, TT, "rise", state,
                                       [(0, 0, swept_slews[reference], swept_loads[0])], build))
    falling = segments.read_front(spice.Deck("f", "", [], 0), result(segments.front_deck(
        model, TT, "fall", swept_slews, reference, build)), swept_slews, reference, "fall", TT.vdd)
    back = result(segments.back_deck(model, TT, "rise", falling.wave, swept_loads, kit_state, build))

    i, j = 2, 4
    row = next(row for row in front if int(row[0]) == int(np.searchsorted(swept_slews, slews[i])))
    (_, _, _, _, _, _, _, _, t_front, t_prior), = whole
    last = next(row for row in back if int(row[0]) == int(np.searchsorted(swept_loads, loads[j])))
    hand = (row[2] - row[1]) + (t_prior - t_front) + (last[2] - last[1])
    _, _, delay, _ = arc.tables[segments.output_edge(model, "rise")]
    assert delay[i, j] == pytest.approx(hand * 1e12, abs=1e-6)
    assert 150 < hand * 1e12 < 400
