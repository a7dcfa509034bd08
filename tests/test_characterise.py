import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from afmatch import characterise, kit, request

CASES = Path(__file__).resolve().parent / "cases"
TT = request.Point("tt", 0.70, 25.0)

# PreDriver20.5 in asap7sc7p5t_SIMPLE_RVT_TT, the same table for rise and fall
SHARES = [0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864,
          0.717883, 0.806555, 0.9, 0.958983, 1]
TIMES_40PS = [0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25]


def cell(base):
    return kit.find_cell(base, "R", "tt")


# LOGIC

def test_nand2_pin_a():
    nand2 = cell("NAND2xp5")
    assert characterise.side_states(nand2, "A") == [{"B": True}]
    assert characterise.output_edge(nand2, "A", {"B": True}, "rise") == "fall"
    assert characterise.output_edge(nand2, "A", {"B": True}, "fall") == "rise"


def test_nor2_pin_a():
    nor2 = cell("NOR2xp33")
    assert characterise.side_states(nor2, "A") == [{"B": False}]
    assert characterise.output_edge(nor2, "A", {"B": False}, "rise") == "fall"


def test_aoi22_pin_a1():
    aoi22 = cell("AOI22xp5")
    states = characterise.side_states(aoi22, "A1")
    assert states == [
        {"A2": True, "B1": False, "B2": False},
        {"A2": True, "B1": False, "B2": True},
        {"A2": True, "B1": True, "B2": False},
    ]
    assert {characterise.output_edge(aoi22, "A1", state, "rise") for state in states} == {"fall"}


# SLOWEST SIDE STATE

def table(state, delay, transition):
    delay, transition = np.array(delay, float), np.array(transition, float)
    nothing = np.zeros_like(delay)
    return characterise.Table("A1", state, "rise", "fall", np.array([5.0, 10.0]), np.array([0.36, 0.72]),
                              delay, transition, nothing, nothing, nothing)


@pytest.mark.parametrize("flip", [False, True])
def test_slowest_takes_delay_and_transition_of_one_state(flip):
    first = table({"B1": False}, [[1, 5], [3, 2]], [[10, 50], [30, 20]])
    second = table({"B1": True}, [[2, 4], [3.5, 1]], [[200, 400], [350, 100]])
    tables = [second, first] if flip else [first, second]

    delay, transition = characterise.slowest(tables)
    np.testing.assert_array_equal(delay, [[2, 5], [3.5, 2]])
    np.testing.assert_array_equal(transition, [[200, 50], [350, 20]])


# DRIVER WAVEFORM

def crossing(points, level):
    times, volts = np.array(points).T
    if volts[0] > volts[-1]:
        times, volts = times[::-1], volts[::-1]
    return float(np.interp(level, volts, times))


def test_rising_edge_follows_the_kit_table():
    header = cell("NAND2xp5").header
    points = characterise.edge_points(header, "PreDriver20.5:rise", 40.0, "rise", 0.7)

    assert [time for time, _ in points] == pytest.approx([time * 1e-12 for time in TIMES_40PS], rel=1e-9, abs=1e-18)
    assert [volts for _, volts in points] == pytest.approx([share * 0.7 for share in SHARES], abs=1e-9)
    ten_to_ninety = crossing(points, 0.9 * 0.7) - crossing(points, 0.1 * 0.7)
    assert ten_to_ninety == pytest.approx(40e-12 * header.slew_derate, rel=1e-9)


def test_falling_edge_starts_at_the_supply():
    header = cell("NAND2xp5").header
    points = characterise.edge_points(header, "PreDriver20.5:fall", 40.0, "fall", 0.7)

    assert points[0] == pytest.approx((0.0, 0.7))
    assert points[-1] == pytest.approx((53.25e-12, 0.0), abs=1e-18)
    assert [volts for _, volts in points] == pytest.approx([(1 - share) * 0.7 for share in SHARES], abs=1e-9)
    ninety_to_ten = crossing(points, 0.1 * 0.7) - crossing(points, 0.9 * 0.7)
    assert ninety_to_ten == pytest.approx(40e-12 * header.slew_derate, rel=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_threshold_time_by_hand(edge):
    """PreDriver20.5 at 40 ps passes 50% between 17 ps (0.437223) and 21.5 ps (0.533203), after the 10 ps start."""
    header = cell("NAND2xp5").header
    expected = 10e-12 + (17 + 4.5 * (0.5 - 0.437223) / (0.533203 - 0.437223)) * 1e-12
    found = characterise.threshold_time(header, f"PreDriver20.5:{edge}", 40.0, edge, 0.7)
    assert found == pytest.approx(expected, rel=1e-6)


# HAND DECK

@pytest.fixture(scope="module")
def nand2_a_rise(tmp_path_factory):
    """afmatch's tables for NAND2xp5 A rising with B high, the only job of the cell that runs."""
    folder = tmp_path_factory.mktemp("characterise")
    with pytest.MonkeyPatch.context() as patch:
        def a_rise_only(nand2, point):
            arc = nand2.arc("A")
            return [characterise.Job(nand2, "A", {"B": True}, "rise", point.vdd, point.temp, arc.slews, arc.loads)]

        patch.setattr(characterise, "jobs_for", a_rise_only)
        (model,) = characterise.characterise([cell("NAND2xp5")], TT, folder / "kit", folder / "runs")
    return model


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    netlist = kit.write_simulation_copy(kit.cell_name("NAND2xp5", "R"), "R", folder)
    text = (CASES / "hand_nand2xp5_a_fall.sp").read_text()
    (folder / "deck.sp").write_text(text.format(models=kit.model_path("tt"), netlist=netlist))
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    found = dict(re.findall(r"^(delay|transition|charge)\s*=\s*(\S+)", log, re.M))
    assert set(found) == {"delay", "transition", "charge"}, log
    return {key: float(value) for key, value in found.items()}


def test_hand_deck_matches_the_table(nand2_a_rise, hand_run):
    (table,) = nand2_a_rise.tables
    i, j = list(table.slews).index(20.0), list(table.loads).index(2.88)
    assert table.output_edge == "fall"

    assert table.delay[i, j] == pytest.approx(hand_run["delay"] / 1e-12, rel=0.01)
    assert table.transition[i, j] == pytest.approx(hand_run["transition"] / 1e-12, rel=0.01)


def test_refined_grid_keeps_the_kit_grid(nand2_a_rise):
    (table,) = nand2_a_rise.tables
    arc = cell("NAND2xp5").arc("A")
    assert set(arc.slews) <= set(table.slews) and set(arc.loads) <= set(table.loads)
    assert (table.slews[0], table.slews[-1]) == (arc.slews[0], arc.slews[-1])
    assert (table.loads[0], table.loads[-1]) == (arc.loads[0], arc.loads[-1])
    for values in (table.delay, table.transition, table.charge, table.settled, table.input_crossed):
        assert values.shape == (len(table.slews), len(table.loads))
        assert np.all(np.isfinite(values))


def test_hand_deck_matches_the_charge_to_the_threshold(nand2_a_rise, hand_run):
    (table,) = nand2_a_rise.tables
    i, j = list(table.slews).index(20.0), list(table.loads).index(2.88)
    assert table.charge[i, j] == pytest.approx(hand_run["charge"], rel=0.01)
