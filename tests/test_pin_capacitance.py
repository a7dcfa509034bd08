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

def charged(edge, charge, settled=40e-12, input_end=30e-12, state=None):
    """A table whose fastest, lightest point holds the given values; the other points hold values that would
    change the answer if they were read."""
    def grid(value):
        return np.array([[value, 3 * value], [5 * value, 7 * value]])

    output_edge = "fall" if edge == "rise" else "rise"
    return characterise.Table("A", state or {"B": True}, edge, output_edge, np.array([5.0, 10.0]),
                              np.array([0.36, 0.72]), grid(1.0), grid(1.0), grid(charge), grid(settled),
                              np.full((2, 2), input_end))


@pytest.mark.parametrize("flip", [False, True])
def test_pin_capacitance_takes_the_largest_side_state(flip):
    swing = 0.4 * 0.7
    light = charged("rise", -0.30e-15 * swing, state={"B": False})
    heavy = charged("rise", -0.36e-15 * swing, state={"B": True})
    tables = [heavy, light] if flip else [light, heavy]
    assert characterise.pin_capacitance(tables, 0.7, fake_header()) == pytest.approx(0.36)


@pytest.mark.parametrize("edge, expected", [("rise", 1.4e-16 / 0.28 / 1e-15), ("fall", 1.4e-16 / 0.21 / 1e-15)])
def test_pin_capacitance_uses_the_swing_of_its_edge(edge, expected):
    charge = -1.4e-16 if edge == "rise" else 1.4e-16
    capacitance = characterise.pin_capacitance([charged(edge, charge)], 0.7, fake_header())
    assert capacitance == pytest.approx(expected)


@pytest.mark.parametrize("settled", [20e-12, 30e-12])
def test_pin_capacitance_refuses_a_run_that_stopped_early(settled):
    complete = charged("rise", -1e-16)
    stopped = charged("rise", -1e-16, settled=settled, input_end=30e-12, state={"B": False})
    with pytest.raises(characterise.CharacterisationError):
        characterise.pin_capacitance([complete, stopped], 0.7, fake_header())


def test_pin_capacitance_takes_a_run_that_stopped_just_after_the_edge():
    table = charged("rise", -1e-16, settled=30.001e-12, input_end=30e-12)
    assert characterise.pin_capacitance([table], 0.7, fake_header()) == pytest.approx(1e-16 / 0.28 / 1e-15)


# PRODUCT CAPACITANCE

PINS = ("A", "B")


def other_pin(pin):
    return "B" if pin == "A" else "A"


@pytest.fixture(scope="module")
def product_capacitance(tmp_path_factory):
    """The capacitance of each NAND2xp5 input per input edge with the other input high, from the fastest, lightest
    point of its arc: {(pin, edge): fF}."""
    folder = tmp_path_factory.mktemp("product")
    cell = nand2()
    netlist = kit.write_simulation_copy(cell.name, cell.flavour, folder / "kit")
    found = {}
    for pin, edge in ((pin, edge) for pin in PINS for edge in EDGES):
        arc = cell.arc(pin)
        slew, load = float(arc.slews[0]), float(arc.loads[0])
        point = (0, 0, slew, load)
        side = {other_pin(pin): True}
        job = characterise.Job(cell, pin, side, edge, TT.vdd, TT.temp, arc.slews, arc.loads)
        deck = characterise.build_deck(job, netlist, TT.corner, f"pin_capacitance/{pin}/{edge}", folder / "runs",
                                       [point])
        measured = characterise.measures(job, [point], spice.run(deck, folder / "runs"))[slew, load]

        waveform = cell.waveform_rise if edge == "rise" else cell.waveform_fall
        edge_end = characterise.edge_points(cell.header, waveform, slew, edge, TT.vdd)[-1][0]
        table = characterise.Table(pin, side, edge, job.output_edge, np.array([slew]), np.array([load]),
                                   np.array([[measured["delay"]]]), np.array([[measured["transition"]]]),
                                   np.array([[measured["charge"]]]), np.array([[measured["settled"]]]),
                                   np.array([[characterise.START_PS * 1e-12 + edge_end]]))
        model = characterise.CellModel(cell, TT.vdd, TT.temp, TT.corner, [table])
        found[pin, edge] = model.capacitance(pin, edge)
    return found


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


# A listed miss (afmatch:miss:pin_capacitance/B in signoff/pending): through pin B the charge to the input threshold
# lies 5.17% (rising) and 6.54% (falling) under the delay-matched load at tt 0.70 V, past the 4% that pin A meets.
PIN_B_MISS = pytest.mark.xfail(strict=True, reason="afmatch:miss:pin_capacitance/B: 5.17% and 6.54% under the "
                                                   "delay-matched load")


@pytest.mark.parametrize("pin", ["A", pytest.param("B", marks=PIN_B_MISS)])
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
