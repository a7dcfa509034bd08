import types
from pathlib import Path

import numpy as np
import pytest

from afmatch import characterise, kit, request, spice

CASES = Path(__file__).resolve().parent / "cases"
TT = request.Point("tt", 0.70, 25.0)
EDGES = ("rise", "fall")
CHAIN_SLEW_PS = 25.0
RISE_START_PS = 10.0
FALL_START_PS = 150.0
CHAIN_LOADS = np.linspace(0.25, 0.55, 13)


def fake_header(thresholds=None):
    return types.SimpleNamespace(thresholds={"input": thresholds or {"rise": 0.4, "fall": 0.7}}, cap_unit=1e-15)


def nand2():
    return kit.find_cell("NAND2xp5", "R", "tt")


# THRESHOLD SWING

def test_threshold_swing_runs_from_the_start_rail():
    header = fake_header()
    assert characterise.threshold_swing(header, "rise", 0.7) == pytest.approx(0.4 * 0.7)
    assert characterise.threshold_swing(header, "fall", 0.7) == pytest.approx(0.3 * 0.7)


def test_threshold_swing_needs_the_edge_threshold():
    with pytest.raises(KeyError):
        characterise.threshold_swing(fake_header({"rise": 0.5}), "fall", 0.7)


# PIN CAPACITANCE FROM TABLES

SLEWS = np.array([5.0, 10.0, 20.0, 40.0])
LOADS = np.array([0.36, 0.72])


def charged(edge, charges, settled=60e-12, input_crossed=30e-12, state=None, pin_slew=13.0):
    """A table whose charge at the lightest load runs down the slews as given, read at the given driven slew; the
    heavier load holds values that would change the answer if they were read."""
    column = np.asarray(charges, float)
    grid = np.column_stack([column, 9 * column])
    output_edge = "fall" if edge == "rise" else "rise"
    ones = np.ones((len(SLEWS), len(LOADS)))
    return characterise.Table("A", state or {"B": True}, edge, output_edge, SLEWS, LOADS, ones, ones, grid,
                              np.broadcast_to(np.asarray(settled, float).reshape(-1, 1), ones.shape).copy(),
                              np.full(ones.shape, input_crossed), pin_slew)


def rising(*values_ff):
    """Charges of a rising pin, in coulomb, that give these capacitances in fF over the 0.28 V swing."""
    return [-value * 1e-15 * 0.4 * 0.7 for value in values_ff]


@pytest.mark.parametrize("flip", [False, True])
def test_pin_capacitance_takes_the_largest_side_state(flip):
    light = charged("rise", rising(0.30, 0.31, 0.32, 0.33), state={"B": False}, pin_slew=10.0)
    heavy = charged("rise", rising(0.36, 0.37, 0.38, 0.39), state={"B": True}, pin_slew=10.0)
    tables = [heavy, light] if flip else [light, heavy]
    assert characterise.pin_capacitance(tables, 0.7, fake_header()) == pytest.approx(0.37)


@pytest.mark.parametrize("flip", [False, True])
def test_each_side_state_is_read_at_its_own_slew(flip):
    """The slower state's larger charge decides, whichever order the states come in."""
    fast = charged("rise", rising(0.30, 0.32, 0.35, 0.40), state={"B": False}, pin_slew=10.0)
    slow = charged("rise", rising(0.30, 0.32, 0.35, 0.40), state={"B": True}, pin_slew=40.0)
    tables = [slow, fast] if flip else [fast, slow]
    assert characterise.pin_capacitance(tables, 0.7, fake_header()) == pytest.approx(0.40)


@pytest.mark.parametrize("edge, expected", [("rise", 1.4e-16 / 0.28 / 1e-15), ("fall", 1.4e-16 / 0.21 / 1e-15)])
def test_pin_capacitance_uses_the_swing_of_its_edge(edge, expected):
    charge = -1.4e-16 if edge == "rise" else 1.4e-16
    capacitance = characterise.pin_capacitance([charged(edge, [charge] * 4)], 0.7, fake_header())
    assert capacitance == pytest.approx(expected)


def test_pin_capacitance_interpolates_at_the_driven_slew_off_the_grid():
    table = charged("rise", rising(0.30, 0.32, 0.35, 0.40), pin_slew=13.0)
    found = characterise.pin_capacitance([table], 0.7, fake_header())
    assert found == pytest.approx(0.32 + 0.3 * (0.35 - 0.32))


def test_pin_capacitance_interpolates_in_the_last_interval():
    table = charged("rise", rising(0.30, 0.32, 0.35, 0.40), pin_slew=35.0)
    found = characterise.pin_capacitance([table], 0.7, fake_header())
    assert found == pytest.approx(0.35 + 0.75 * (0.40 - 0.35))


@pytest.mark.parametrize("slew_ps", [4.99, 40.01])
def test_pin_capacitance_refuses_a_slew_outside_the_table(slew_ps):
    table = charged("rise", rising(0.30, 0.32, 0.35, 0.40), pin_slew=slew_ps)
    with pytest.raises(characterise.CharacterisationError, match="outside the axis"):
        characterise.pin_capacitance([table], 0.7, fake_header())


def test_pin_capacitance_refuses_a_table_without_its_driven_slew():
    with pytest.raises(characterise.CharacterisationError, match="no driven slew"):
        characterise.pin_capacitance([charged("fall", [1e-16] * 4, pin_slew=None)], 0.7, fake_header())


def test_pin_capacitance_refuses_a_garbled_charge():
    table = charged("rise", rising(0.30, float("nan"), 0.35, 0.40), pin_slew=30.0)
    with pytest.raises(characterise.CharacterisationError, match="finite"):
        characterise.pin_capacitance([table], 0.7, fake_header())


@pytest.mark.parametrize("settled", [20e-12, 30e-12])
@pytest.mark.parametrize("stopped_at", [1, 2])
def test_pin_capacitance_refuses_a_run_that_stopped_early(settled, stopped_at):
    complete = charged("rise", rising(0.30, 0.32, 0.35, 0.40))
    times = [60e-12] * 4
    times[stopped_at] = settled
    stopped = charged("rise", rising(0.30, 0.32, 0.35, 0.40), settled=times, state={"B": False})
    with pytest.raises(characterise.CharacterisationError, match="stopped before the input crossed its threshold"):
        characterise.pin_capacitance([complete, stopped], 0.7, fake_header())


def test_pin_capacitance_takes_a_run_that_stopped_just_after_the_threshold():
    table = charged("rise", rising(0.30, 0.32, 0.35, 0.40), settled=[20e-12, 30.001e-12, 30.001e-12, 20e-12])
    found = characterise.pin_capacitance([table], 0.7, fake_header())
    assert found == pytest.approx(0.329)


# PRODUCT CAPACITANCE

PINS = ("A", "B")


def other_pin(pin):
    return "B" if pin == "A" else "A"


@pytest.fixture(scope="module")
def product_capacitance(tmp_path_factory):
    """The capacitance of each NAND2xp5 input per input edge with the other input high, as afmatch writes it: the
    kit's slews at the lightest load, read at the slew that a NAND2xp5 chain stage gives into the pin:
    {(pin, edge): fF}."""
    folder = tmp_path_factory.mktemp("product")
    cell = nand2()
    netlist = kit.write_simulation_copy(cell.name, cell.flavour, folder / "kit")
    found = {}
    for pin, edge in ((pin, edge) for pin in PINS for edge in EDGES):
        arc = cell.arc(pin)
        load = float(arc.loads[0])
        points = [(i, 0, float(slew), load) for i, slew in enumerate(arc.slews)]
        side = {other_pin(pin): True}
        job = characterise.Job(cell, pin, side, edge, TT.vdd, TT.temp, arc.slews, arc.loads[:1])
        (slew,) = characterise.driven_slews([job], [netlist], TT, folder / "kit", folder / "runs")
        deck = characterise.build_deck(job, netlist, TT.corner, f"pin_capacitance/{pin}/{edge}", folder / "runs",
                                       points)
        measured = characterise.measures(job, points, spice.run(deck, folder / "runs"))

        waveform = cell.waveform_rise if edge == "rise" else cell.waveform_fall
        column = {quantity: np.array([[measured[float(slew), load][quantity]] for slew in arc.slews])
                  for quantity in characterise.QUANTITIES}
        crossed = np.array([[characterise.threshold_time(cell.header, waveform, slew, edge, TT.vdd)]
                         for slew in arc.slews])
        table = characterise.Table(pin, side, edge, job.output_edge, np.asarray(arc.slews, float), np.array([load]),
                                   column["delay"], column["transition"], column["charge"], column["settled"], crossed,
                                   slew)
        model = characterise.CellModel(cell, TT.vdd, TT.temp, TT.corner, [table])
        found[pin, edge] = model.capacitance(pin, edge)
    return found


def test_chain_slews_against_a_hand_deck(tmp_path):
    """The chain's slews against a second simulation: stage 4 of a six-stage chain driven by a straight 25 ps ramp,
    rising on the first input edge and falling on the second, 10% to 90% of 0.70 V by hand. Swapped edges would
    put each 20% to 30% off."""
    cell = nand2()
    assert kit.ports(cell.name, cell.flavour) == ["VSS", "VDD", "A", "B", "Y"]
    assert cell.header.thresholds["lower"] == {"rise": 0.1, "fall": 0.1} and cell.header.slew_derate == 1.0
    netlist = kit.write_simulation_copy(cell.name, cell.flavour, tmp_path / "kit")
    text = (CASES / "chain_slew_hand.sp").read_text().format(cell=cell.name, models=kit.model_path("tt"),
                                                              netlist=netlist)
    deck = spice.Deck("chain_slew_hand", text, [kit.model_path("tt"), netlist], 1)
    ((_, rise_low, rise_high, fall_high, fall_low),) = spice.run(deck, tmp_path / "runs")
    slews = characterise.chain_slews(cell.flavour, TT, tmp_path / "kit", tmp_path / "runs")
    assert slews["rise"] == pytest.approx((rise_high - rise_low) * 1e12, rel=0.02)
    assert slews["fall"] == pytest.approx((fall_low - fall_high) * 1e12, rel=0.02)
    assert slews["rise"] > 1.2 * slews["fall"]


# SECOND SIMULATION

def chain_input(cell):
    """The kit's driver waveform at the chain's slew, rising and then falling."""
    points = [(0.0, 0.0)]
    for start_ps, edge, waveform in ((RISE_START_PS, "rise", cell.waveform_rise),
                                     (FALL_START_PS, "fall", cell.waveform_fall)):
        for time, level in characterise.edge_points(cell.header, waveform, CHAIN_SLEW_PS, edge, TT.vdd):
            points.append((start_ps * 1e-12 + time, level))
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def chain_inputs(pin):
    """The input nodes of stage k + 1, in the kit's port order A B, for a chain on the given pin."""
    return {f"in{stage}": f"a{stage} vdd" if pin == "A" else f"vdd a{stage}" for stage in range(5)}


@pytest.fixture(scope="module")
def matched_capacitance(tmp_path_factory):
    """The lumped load at which the twin of stage 3 has the delay of stage 3 driving stage 4's chain pin, per chain
    pin and edge of stage 4's input: {(pin, edge): fF}."""
    folder = tmp_path_factory.mktemp("chain")
    cell = nand2()
    assert kit.ports(cell.name, cell.flavour) == ["VSS", "VDD", "A", "B", "Y"]
    netlist = kit.write_simulation_copy(cell.name, cell.flavour, folder / "kit")
    models = kit.model_path(TT.corner)
    decks = []
    for pin in PINS:
        text = (CASES / "pin_capacitance_chain.sp").read_text().format(
            cell=cell.name, pin=pin, **chain_inputs(pin), models=models, netlist=netlist, temp=f"{TT.temp:g}",
            vdd=f"{TT.vdd:g}", first_load=f"{CHAIN_LOADS[0] * 1e-15:.6g}", input=chain_input(cell),
            loads=" ".join(f"{load * 1e-15:.6g}" for load in CHAIN_LOADS),
            step=f"{characterise.STEP_PS}p", stop=f"{2 * FALL_START_PS:g}p",
            mid=f"{cell.header.thresholds['input']['rise'] * TT.vdd:.6g}")
        decks.append(spice.Deck(f"pin_capacitance/chain_{pin}", text, [models, netlist], len(CHAIN_LOADS)))

    found = {}
    for pin, result in zip(PINS, spice.run_all(decks, folder / "runs")):
        rows = np.array(result)
        np.testing.assert_allclose(rows[:, 0], CHAIN_LOADS * 1e-15, rtol=1e-5)
        for edge, column in zip(EDGES, (1, 4)):
            real = rows[:, column + 1] - rows[:, column]
            twin = rows[:, column + 2] - rows[:, column]
            gap = twin - real
            assert np.all(np.diff(gap) > 0) and gap[0] < 0 < gap[-1], (pin, edge)
            found[pin, edge] = float(np.interp(0.0, gap, CHAIN_LOADS))
    return found


@pytest.mark.parametrize("pin", PINS)
@pytest.mark.parametrize("edge", EDGES)
def test_pin_capacitance_times_a_chain_stage_like_the_real_pin(pin, edge, product_capacitance, matched_capacitance):
    assert product_capacitance[pin, edge] == pytest.approx(matched_capacitance[pin, edge], rel=0.04)


def test_pin_capacitance_report(product_capacitance, matched_capacitance, capsys):
    """Prints the figures that signoff/pending quotes."""
    with capsys.disabled():
        for key in product_capacitance:
            ours, matched = product_capacitance[key], matched_capacitance[key]
            print(f"\nNAND2xp5 pin {key[0]} {key[1]}: ours {ours:.4f} fF, delay-matched {matched:.4f} fF, "
                  f"{(ours - matched) / matched * 100:+.2f}%")
