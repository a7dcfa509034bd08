import dataclasses
import itertools
import os
from pathlib import Path

import numpy as np

from . import characterise, kit, macro, spice, tables

FRONT_STAGES = 4            # the front segment ends at this stage's output
WHOLE_BELOW = 8             # shorter chains are characterised by whole transients, as their segments would overlap
LEVELS = [0.01 + 0.02 * step for step in range(50)]     # shares of VDD at which the stage-4 edge is sampled
FRONT_WIDTH = 7             # values on a front result line before the sampled times


class SegmentError(Exception):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


def stage_edge(edge, stage):
    """The edge at a stage's output for a req_in edge; every NAND2 stage inverts."""
    return edge if stage % 2 == 0 else other(edge)


def output_edge(model, edge):
    return edge if model.sense(macro.REQUEST_IN) == "positive_unate" else other(edge)


def back_source_edge(model, edge):
    """The req_in edge of the front segment whose stage-4 waveform drives the back segment. The back segment's
    input is stage length - 1, which has the same direction as stage 4 when length - 1 - 4 is even."""
    return edge if (model.length - 1 - FRONT_STAGES) % 2 == 0 else other(edge)


def grid(model, point):
    """The header template that the chain cell's tables name, with the template's own indices."""
    chain = _cell(model.chain_cell, model, point)
    template = chain.arc(model.chain_pin).template
    slews, loads = chain.header.templates[template]
    return template, np.asarray(slews, float), np.asarray(loads, float)


def _cell(name, model, point):
    return kit.find_cell(name.rsplit(kit.SUFFIX, 1)[0], model.flavour, point.corner)


def relative(path, root):
    return os.path.relpath(Path(path).resolve(), (Path(root) / "run").resolve())


def _nodes(cell, nets):
    nodes = {"VDD": "vdd", "VSS": "vss", **nets}
    return " ".join(nodes[port] for port in kit.ports(cell.name, cell.flavour))


def _instance(cell, nets, name):
    return f"x{name} {_nodes(cell, nets)} {cell.name}"


def _settle(edge, vdd):
    sense = "<" if edge == "fall" else ">"
    return sense, f"{(characterise.SETTLED if edge == 'fall' else 1 - characterise.SETTLED) * vdd:.6g}"


def _levels(header, edge, vdd):
    return {kind: f"{header.thresholds[kind][edge] * vdd:.6g}" for kind in ("input", "output", "lower", "upper")}


def _wave(header, waveform, slew, edge, vdd):
    points = characterise.edge_points(header, waveform, slew, edge, vdd)
    params = {f"w{index}": characterise.START_PS * 1e-12 + time for index, (time, _) in enumerate(points)}
    start = 0.0 if edge == "rise" else vdd
    pwl = [f"0 {start:g}"] + [f"{{w{index}}} {level:.6g}" for index, (_, level) in enumerate(points)]
    return params, " ".join(pwl)


def _alter(params):
    return "\n".join(f"alterparam {key}={value:.6g}" for key, value in params.items())


def _tied(cell, chain_pin):
    return next(pin for pin in cell.inputs if pin != chain_pin)


# DECKS

def front_instances(model, chain, first):
    """Stages 1 to 4 of the chain with stages 5 and 6 as their load, stage 1's input on the net first."""
    tied = _tied(chain, model.chain_pin)
    return [_instance(chain, {model.chain_pin: first if stage == 1 else f"stage{stage - 1}", tied: "vdd",
                              chain.output: f"stage{stage}"}, stage) for stage in range(1, FRONT_STAGES + 3)]


def front_deck(model, point, edge, slews, reference, build):
    """Stages 1 to 4 driven by the driver waveform at each slew, loaded by stages 5 and 6 as in the chain. At the
    reference slew the stage-4 edge is also sampled at LEVELS, for the back segment. A result line holds the slew's
    index, the two 50% times, the charge into req_in, when the run stopped, the final levels of stages 5 and 6 and
    the sampled times."""
    chain = _cell(model.chain_cell, model, point)
    header, runs = chain.header, build / "runs"
    netlist = kit.write_simulation_copy(chain.name, model.flavour, build / "kit")
    waveform = chain.waveform_rise if edge == "rise" else chain.waveform_fall
    params, pwl = _wave(header, waveform, slews[0], edge, point.vdd)
    stages = front_instances(model, chain, "req_in")
    front = stage_edge(edge, FRONT_STAGES)
    shares = LEVELS if front == "rise" else LEVELS[::-1]
    # A run lasts until stage 4 has crossed the last level that the back segment samples and both loading stages
    # have settled. Through pin B stage 5 settles while stage 4 is still short of 99% of VDD (finding of issue 21).
    last_sense, last_level = (">" if front == "rise" else "<"), f"{shares[-1] * point.vdd:.6g}"
    sense, level = _settle(stage_edge(edge, FRONT_STAGES + 1), point.vdd)
    load_sense, load_level = _settle(stage_edge(edge, FRONT_STAGES + 2), point.vdd)
    points = []
    for index, slew in enumerate(slews):
        sampled = index == reference
        points.append(spice.template("front_point.sp").format(
            alter_wave=_alter(_wave(header, waveform, slew, edge, point.vdd)[0]),
            last_sense=last_sense, last_level=last_level, stop_sense=sense, stop_level=level,
            load_sense=load_sense, load_level=load_level, step=f"{characterise.STEP_PS}p",
            limit=f"{characterise.LIMIT_NS}n",
            input_mid=_levels(header, edge, point.vdd)["input"], input_edge=edge,
            stage_mid=_levels(header, front, point.vdd)["input"], stage_edge=front,
            level_meas="\n".join(f"meas tran l{step} when v(stage4)={share * point.vdd:.6g} {front}=1"
                                 for step, share in enumerate(shares)) if sampled else "",
            level_values=" ".join(f"$&l{step}" for step in range(len(shares))) if sampled else "",
            i=index))
    text = spice.template("front_segment.sp").format(
        macro=model.name, edge=edge, corner=point.corner, vdd=f"{point.vdd:g}", models=kit.model_path(point.corner),
        netlist=relative(netlist, runs), temp=f"{point.temp:g}",
        wave_params=" ".join(f"{key}={value:.6g}" for key, value in params.items()), pwl=pwl,
        stages="\n".join(stages), points="".join(points))
    name = f"{model.name}/front/{edge}/{point.label}"
    return spice.Deck(name, text, [kit.model_path(point.corner), netlist], len(slews))


def back_deck(model, point, edge, prior_wave, loads, state, build):
    """The last chain stage, driven by a sampled stage-4 edge, and the join gate with its side pins held, at each
    load."""
    chain, join = _cell(model.chain_cell, model, point), _cell(model.join_cell, model, point)
    header, runs = chain.header, build / "runs"
    copies = list(dict.fromkeys(kit.write_simulation_copy(cell.name, model.flavour, build / "kit")
                                for cell in (chain, join)))
    prior = stage_edge(edge, model.length - 1)
    out = output_edge(model, edge)
    start = characterise.START_PS * 1e-12 - prior_wave[0][0]
    rail = 0.0 if prior == "rise" else point.vdd
    pwl = " ".join([f"0 {rail:g}"] + [f"{start + time:.6g} {level:.6g}" for time, level in prior_wave])
    first = join.inputs[0]
    sources = [f"v{pin} {pin} 0 {point.vdd if level else 0:g}" for pin, level in state.items()]
    join_nets = {first: "last", **{pin: pin for pin in state}, join.output: "req_out"}
    sense, level = _settle(out, point.vdd)
    output_levels = _levels(header, out, point.vdd)
    points = "".join(spice.template("back_point.sp").format(
        load=f"{load * header.cap_unit:.6g}", stop_sense=sense, stop_level=level, step=f"{characterise.STEP_PS}p",
        limit=f"{characterise.LIMIT_NS}n", input_mid=_levels(header, prior, point.vdd)["input"], input_edge=prior,
        output_mid=output_levels["output"], output_low=output_levels["lower"], output_high=output_levels["upper"],
        output_edge=out, j=index) for index, load in enumerate(loads))
    text = spice.template("back_segment.sp").format(
        length=model.length, macro=model.name, state=characterise.state_text(state), prior=model.length - 1,
        edge=prior, corner=point.corner, vdd=f"{point.vdd:g}", models=kit.model_path(point.corner),
        includes="\n".join(f'.include "{relative(copy, runs)}"' for copy in copies), temp=f"{point.temp:g}",
        load=f"{loads[0] * header.cap_unit:.6g}", pwl=pwl, sources="\n".join(sources),
        last_ports=_nodes(chain, {model.chain_pin: "prior", _tied(chain, model.chain_pin): "vdd", chain.output: "last"}),
        chain_cell=chain.name, join_ports=_nodes(join, join_nets), join_cell=join.name,
        points=points)
    name = f"{model.name}/back/{edge}/{characterise.state_text(state).replace(' ', ',')}/{point.label}"
    return spice.Deck(name, text, [kit.model_path(point.corner), *copies], len(loads))


def whole_deck(model, netlist, point, edge, state, points, build):
    """Whole-macro transients at the given (i, j, slew, load) points. With a chain of at least five stages the
    stage-4 and stage length - 1 crossings are measured too, for the middle of the chain."""
    chain = _cell(model.chain_cell, model, point)
    header, runs = chain.header, build / "runs"
    waveform = chain.waveform_rise if edge == "rise" else chain.waveform_fall
    params, pwl = _wave(header, waveform, points[0][2], edge, point.vdd)
    out = output_edge(model, edge)
    sense, level = _settle(out, point.vdd)
    output_levels = _levels(header, out, point.vdd)
    mid = _levels(header, edge, point.vdd)["input"]
    internal, values = [], ""
    if model.length > FRONT_STAGES:
        for name, stage in (("tfront", FRONT_STAGES), ("tprior", model.length - 1)):
            internal.append(f"meas tran {name} when v(xmacro.stage{stage})={mid} {stage_edge(edge, stage)}=1")
        values = "$&tfront $&tprior"
    blocks = "".join(spice.template("macro_whole_point.sp").format(
        load=f"{load * header.cap_unit:.6g}", alter_wave=_alter(_wave(header, waveform, slew, edge, point.vdd)[0]),
        stop_sense=sense, stop_level=level, step=f"{characterise.STEP_PS}p", limit=f"{characterise.LIMIT_NS}n",
        input_mid=mid, input_edge=edge, output_mid=output_levels["output"], output_low=output_levels["lower"],
        output_high=output_levels["upper"], output_edge=out, internal_meas="\n".join(internal),
        internal_values=values, i=i, j=j) for i, j, slew, load in points)
    sources = [f"v{pin} {pin} 0 {point.vdd if level else 0:g}" for pin, level in state.items()]
    text = spice.template("macro_whole.sp").format(
        macro=model.name, edge=edge, corner=point.corner, vdd=f"{point.vdd:g}", models=kit.model_path(point.corner),
        netlist=relative(netlist, runs), temp=f"{point.temp:g}", load=f"{points[0][3] * header.cap_unit:.6g}",
        wave_params=" ".join(f"{key}={value:.6g}" for key, value in params.items()), pwl=pwl,
        sources="\n".join(sources), ports=" ".join([*model.inputs, model.output, "vdd", "vss"]), points=blocks)
    name = f"{model.name}/whole/{edge}/{characterise.state_text(state).replace(' ', ',')}/{point.label}"
    return spice.Deck(name, text, [kit.model_path(point.corner), netlist], len(points))


# RESULTS

@dataclasses.dataclass
class Front:
    slews: np.ndarray
    delay: np.ndarray               # seconds, req_in to stage 4
    charge: np.ndarray              # coulomb into req_in
    settled: np.ndarray
    wave: list                      # (seconds, volts) of the stage-4 edge at the reference slew


@dataclasses.dataclass
class Back:
    loads: np.ndarray
    delay: np.ndarray               # seconds, stage length - 1 to req_out
    transition: np.ndarray          # seconds, lower to upper slew threshold


def _check_rows(deck, rows, width):
    for row in rows:
        if len(row) != width or not all(np.isfinite(row)):
            raise SegmentError(f"deck {deck.name}: a result line holds {len(row)} values, not {width} numbers")


def read_front(deck, rows, slews, reference, edge, vdd):
    wide = [row for row in rows if int(row[0]) == reference]
    if len(wide) != 1:
        raise SegmentError(f"deck {deck.name}: no sampled edge at the reference slew")
    _check_rows(deck, [row for row in rows if int(row[0]) != reference], FRONT_WIDTH)
    _check_rows(deck, wide, FRONT_WIDTH + len(LEVELS))
    by_index = {int(row[0]): row for row in rows}
    if sorted(by_index) != list(range(len(slews))):
        raise SegmentError(f"deck {deck.name}: the slews {sorted(by_index)} do not cover the sweep")
    ordered = [by_index[index] for index in range(len(slews))]
    for row in ordered:
        for stage, level in ((FRONT_STAGES + 1, row[5]), (FRONT_STAGES + 2, row[6])):
            rail = vdd if stage_edge(edge, stage) == "rise" else 0.0
            if abs(level - rail) > characterise.SETTLED * vdd:
                raise SegmentError(f"deck {deck.name}: at slew index {int(row[0])} stage {stage} ended at "
                                   f"{level:.4g} V, not settled at {rail:g} V")
    shares = LEVELS if stage_edge(edge, FRONT_STAGES) == "rise" else LEVELS[::-1]
    times = wide[0][FRONT_WIDTH:]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SegmentError(f"deck {deck.name}: the sampled stage-4 edge does not move in one direction")
    return Front(np.asarray(slews, float), np.array([row[2] - row[1] for row in ordered]),
                 np.array([row[3] for row in ordered]), np.array([row[4] for row in ordered]),
                 [(time, share * vdd) for time, share in zip(times, shares)])


def read_back(deck, rows, loads, derate):
    _check_rows(deck, rows, 5)
    by_index = {int(row[0]): row for row in rows}
    if sorted(by_index) != list(range(len(loads))):
        raise SegmentError(f"deck {deck.name}: the loads {sorted(by_index)} do not cover the sweep")
    ordered = [by_index[index] for index in range(len(loads))]
    return Back(np.asarray(loads, float), np.array([row[2] - row[1] for row in ordered]),
                np.array([abs(row[4] - row[3]) / derate for row in ordered]))


def join_states(model, point):
    """The join gate's side states under which its first input, driven by the chain, switches req_out: as kit
    pins for the back segment and as macro pins for whole transients."""
    join = _cell(model.join_cell, model, point)
    states = characterise.side_states(join, join.inputs[0])
    return [(state, {model.join_pins[pin]: level for pin, level in state.items()}) for state in states]


def segment_table(front, middle, back, time_unit):
    """delay[slew, load] = front(slew) + middle + back(load); the transition is the back segment's."""
    delay = (front.delay[:, None] + middle + back.delay[None, :]) / time_unit
    transition = np.broadcast_to(back.transition[None, :] / time_unit, delay.shape).copy()
    return delay, transition


# RUNS

def _whole_rows(deck, rows, width):
    _check_rows(deck, rows, width)
    return rows


def run_segments(model, netlist, point, build, slews, loads, reference):
    """Front segments at every slew, one whole transient for the middle, then back segments at every load for
    each join side state. Returns {edge: (front, middle seconds, [back per state])}."""
    chain = _cell(model.chain_cell, model, point)
    runs = build / "runs"
    states = join_states(model, point)
    edges = ("rise", "fall")
    fronts = [front_deck(model, point, edge, slews, reference, build) for edge in edges]
    wholes = [whole_deck(model, netlist, point, edge, states[0][1], [(0, 0, slews[reference], loads[0])], build)
              for edge in edges]
    results = spice.run_all(fronts + wholes, runs, f"{point.label} {model.name} front segments")
    front = {edge: read_front(deck, rows, slews, reference, edge, point.vdd)
             for edge, deck, rows in zip(edges, fronts, results[:2])}
    middle = {}
    for edge, deck, rows in zip(edges, wholes, results[2:]):
        (*_, t_front, t_prior), = _whole_rows(deck, rows, 10)
        middle[edge] = t_prior - t_front

    jobs = list(itertools.product(edges, range(len(states))))
    backs = [back_deck(model, point, edge, front[back_source_edge(model, edge)].wave, loads, states[index][0], build)
             for edge, index in jobs]
    results = spice.run_all(backs, runs, f"{point.label} {model.name} back segments")
    back = {edge: [] for edge in edges}
    for (edge, _), deck, rows in zip(jobs, backs, results):
        back[edge].append(read_back(deck, rows, loads, chain.header.slew_derate))
    return {edge: (front[edge], middle[edge], back[edge]) for edge in edges}


@dataclasses.dataclass
class Whole:
    delay: float                    # seconds
    transition: float
    charge: float                   # coulomb into req_in
    settled: float


def run_whole(model, netlist, point, build, points, state):
    """Whole-macro transients at (i, j, slew, load) points for both req_in edges: {edge: {(i, j): Whole}}."""
    chain = _cell(model.chain_cell, model, point)
    edges = ("rise", "fall")
    width = 10 if model.length > FRONT_STAGES else 8
    decks = [whole_deck(model, netlist, point, edge, state, points, build) for edge in edges]
    results = spice.run_all(decks, build / "runs", f"{point.label} {model.name} whole transients")
    found = {}
    for edge, deck, rows in zip(edges, decks, results):
        found[edge] = {(int(row[0]), int(row[1])): Whole(row[3] - row[2], abs(row[5] - row[4]) / chain.header.slew_derate,
                                                          row[6], row[7])
                       for row in _whole_rows(deck, rows, width)}
        if len(found[edge]) != len(points):
            raise SegmentError(f"deck {deck.name}: {len(found[edge])} of {len(points)} points were measured")
    return found


# MACRO MODEL

@dataclasses.dataclass
class MacroArc:
    related: str                    # macro pin
    when: str                       # empty for the arc that holds the slowest side state
    tables: dict                    # output edge -> (slews, loads, delay, transition), library time unit


@dataclasses.dataclass
class MacroModel:
    macro: macro.Macro
    point: object
    header: kit.Header
    template: str
    waveform_rise: str
    waveform_fall: str
    arcs: list
    capacitance: dict               # pin -> (rise, fall) in the library's capacitance unit
    slews: np.ndarray
    loads: np.ndarray
    join_slew_limit: float = None   # library time unit; written as the join pins' max_transition when set


def _when(state):
    return characterise.when_text(state)


def _arcs(related, tables_by_state):
    """The arc without `when` takes the slowest state at each point; each state gets its own arc where there is
    more than one. tables_by_state: {state when: {output edge: (slews, loads, delay, transition)}}."""
    plain = {}
    for out in ("rise", "fall"):
        found = [entry[out] for entry in tables_by_state.values() if out in entry]
        delays = np.stack([entry[2] for entry in found])
        pick = np.argmax(delays, axis=0)
        rows, columns = np.indices(pick.shape)
        transitions = np.stack([entry[3] for entry in found])
        plain[out] = (found[0][0], found[0][1], delays[pick, rows, columns], transitions[pick, rows, columns])
    arcs = [MacroArc(related, "", plain)]
    if len(tables_by_state) > 1:
        arcs += [MacroArc(related, when, entry) for when, entry in sorted(tables_by_state.items())]
    return arcs


def allowed(time_unit):
    """The arc bound of a table entry in the library's time unit: 5% or 2 ps, whichever is larger."""
    floor = characterise.ARC_PS * 1e-12 / time_unit
    return lambda value: max(characterise.ARC_PCT / 100 * abs(value), floor)


def refine_arcs(slews, loads, full_slews, full_loads, full_tables, time_unit):
    """One refinement over tables already known on a finer grid (every candidate in). Returns the kept axes and
    each table on them: the grid, and the candidates where bilinear interpolation misses by more than half the
    bound."""
    rows = [int(np.searchsorted(full_slews, slew)) for slew in slews]
    columns = [int(np.searchsorted(full_loads, load)) for load in loads]
    if not np.allclose(full_slews[rows], slews) or not np.allclose(full_loads[columns], loads):
        raise SegmentError("the swept slews and loads do not hold the grid")
    grid = [table[np.ix_(rows, columns)] for table in full_tables]
    direct = [{(float(x), float(y)): table[i, j] for i, x in enumerate(full_slews) for j, y in enumerate(full_loads)}
              for table in full_tables]
    try:
        refinement = tables.refine(slews, loads, grid, direct, allowed(time_unit))
    except tables.TableError as error:
        raise SegmentError(str(error)) from None
    keep_slews = np.union1d(slews, refinement.rows)
    keep_loads = np.union1d(loads, refinement.columns)
    rows = [int(np.searchsorted(full_slews, slew)) for slew in keep_slews]
    columns = [int(np.searchsorted(full_loads, load)) for load in keep_loads]
    return keep_slews, keep_loads, [table[np.ix_(rows, columns)] for table in full_tables]


def request_arcs(model, point, segments_by_edge, time_unit, slews=None, loads=None):
    """The req_in arcs from segments swept over the grid and its candidates. Without a grid every swept point is
    kept."""
    states = join_states(model, point)
    keys, full = [], []
    for index, (_, macro_state) in enumerate(states):
        for edge, (front, middle, backs) in segments_by_edge.items():
            delay, transition = segment_table(front, middle, backs[index], time_unit)
            keys.append((_when(macro_state), output_edge(model, edge)))
            full += [delay, transition]
    front, _, backs = next(iter(segments_by_edge.values()))
    full_slews, full_loads = front.slews, backs[0].loads
    if slews is None:
        kept_slews, kept_loads, kept = full_slews, full_loads, full
    else:
        kept_slews, kept_loads, kept = refine_arcs(slews, loads, full_slews, full_loads, full, time_unit)
    by_state = {}
    for (when, out), delay, transition in zip(keys, kept[0::2], kept[1::2]):
        by_state.setdefault(when, {})[out] = (kept_slews, kept_loads, delay, transition)
    return _arcs(macro.REQUEST_IN, by_state)


def _input_crossed(chain, edge, slew, vdd):
    waveform = chain.waveform_rise if edge == "rise" else chain.waveform_fall
    return characterise.threshold_time(chain.header, waveform, slew, edge, vdd)


def driven_request_slews(model, netlist, point, loads, build):
    """{edge: slew} that a NAND2xp5 chain stage gives into req_in of the macro's subcircuit, the join pins held at
    the first side state and req_out at the lightest load."""
    chain = characterise.chain_slews(model.flavour, point, build / "kit", build / "runs")
    header = _cell(model.chain_cell, model, point).header
    (_, state), *_ = join_states(model, point)
    nodes = {name: ("pin" if name == macro.REQUEST_IN else name) for name in model.inputs}
    instance = f"xmacro {' '.join([*(nodes[name] for name in model.inputs), model.output, 'vdd', 'vss'])} {model.name}"
    decks = []
    for edge in ("rise", "fall"):
        stage = characterise.driver(model.flavour, point, edge, chain, build / "kit")
        name = f"{model.name}/driven/{macro.REQUEST_IN}/{edge}/{point.label}"
        decks.append(characterise.driven_deck(name, model.name, macro.REQUEST_IN, [netlist], instance, edge, state,
                                              model.output, float(loads[0]) * header.cap_unit, point, stage,
                                              build / "runs"))
    results = spice.run_all(decks, build / "runs", f"{point.label} {model.name} driven-pin runs")
    return {edge: characterise.driven_slew(deck, rows, header)
            for edge, deck, rows in zip(("rise", "fall"), decks, results)}


def request_capacitance(model, chain, charges, vdd, reference):
    """Charge into req_in up to its input threshold with req_in driven at the slew that a NAND2xp5 chain stage gives
    into it, as for kit-cell pins. charges: {edge: (slews, coulomb, seconds when each run stopped)}, reference:
    {edge: slew}."""
    values = {}
    for edge, (slews, charge, settled) in charges.items():
        try:
            value, used = tables.along(slews, charge, reference[edge])
        except tables.TableError as error:
            raise SegmentError(f"{model.name} req_in {edge}: the driven slew: {error}") from None
        for index in used:
            if not settled[index] > _input_crossed(chain, edge, slews[index], vdd):
                raise SegmentError(f"{model.name} req_in {edge}: the run at slew {slews[index]:g} stopped before "
                                   f"req_in crossed its threshold")
        values[edge] = abs(value) / characterise.threshold_swing(chain.header, edge, vdd) / chain.header.cap_unit
    return values["rise"], values["fall"]


def as_macro_state(model, join, state):
    """A side state of the join gate as macro pins. The chain output follows req_in after an even number of
    stages and inverts it after an odd one."""
    first = join.inputs[0]
    return {(macro.REQUEST_IN if name == first else model.join_pins[name]):
            (level if name != first or model.length % 2 == 0 else not level) for name, level in state.items()}


def join_arcs(model, point, slews, loads, build):
    """Each side pin of the join gate to req_out, with the chain's last stage held at the level that lets it
    switch."""
    join = _cell(model.join_cell, model, point)
    netlist = kit.write_simulation_copy(join.name, model.flavour, build / "kit")
    jobs = [characterise.Job(join, pin, state, edge, point.vdd, point.temp, slews, loads)
            for pin in model.join_pins for state in characterise.side_states(join, pin) for edge in ("rise", "fall")]
    results = characterise.characterise_jobs(jobs, [netlist] * len(jobs), point, build / "kit", build / "runs",
                                             f"{model.name} ")
    arcs, capacitance = [], {}
    for pin in model.join_pins:
        by_state = {}
        for table in (table for table in results if table.related == pin):
            entry = by_state.setdefault(_when(as_macro_state(model, join, table.state)), {})
            entry[table.output_edge] = (table.slews, table.loads, table.delay, table.transition)
        arcs += _arcs(model.join_pins[pin], by_state)
        capacitance[model.join_pins[pin]] = tuple(
            characterise.pin_capacitance([table for table in results if table.related == pin and table.input_edge == edge],
                                         point.vdd, join.header) for edge in ("rise", "fall"))
    return arcs, capacitance


def whole_arcs(model, netlist, point, slews, loads, build):
    """Whole transients on the grid with every candidate in, for chains too short to split, then one refinement
    as for segments."""
    unit = _cell(model.chain_cell, model, point).header.time_unit
    full_slews = np.union1d(slews, tables.middles(slews))
    full_loads = np.union1d(loads, tables.middles(loads))
    points = [(i, j, slew, load) for (i, slew), (j, load) in itertools.product(enumerate(full_slews),
                                                                               enumerate(full_loads))]
    keys, full, charges = [], [], None
    for _, macro_state in join_states(model, point):
        found = run_whole(model, netlist, point, build, points, macro_state)
        for edge, values in found.items():
            for quantity in ("delay", "transition"):
                full.append(np.array([[getattr(values[(i, j)], quantity) for j in range(len(full_loads))]
                                      for i in range(len(full_slews))]) / unit)
            keys.append((_when(macro_state), output_edge(model, edge)))
        charges = charges or {edge: (full_slews, np.array([values[(i, 0)].charge for i in range(len(full_slews))]),
                                     np.array([values[(i, 0)].settled for i in range(len(full_slews))]))
                              for edge, values in found.items()}
    kept_slews, kept_loads, kept = refine_arcs(slews, loads, full_slews, full_loads, full, unit)
    by_state = {}
    for (when, out), delay, transition in zip(keys, kept[0::2], kept[1::2]):
        by_state.setdefault(when, {})[out] = (kept_slews, kept_loads, delay, transition)
    return _arcs(macro.REQUEST_IN, by_state), charges


def characterise_macro(model, netlist, point, build):
    """The macro's tables at one corner and voltage, on the chain cell's template grid."""
    chain = _cell(model.chain_cell, model, point)
    template, slews, loads = grid(model, point)
    if model.length < WHOLE_BELOW:
        arcs, charges = whole_arcs(model, netlist, point, slews, loads, build)
    else:
        swept_slews = np.union1d(slews, tables.middles(slews))
        swept_loads = np.union1d(loads, tables.middles(loads))
        reference = int(np.searchsorted(swept_slews, slews[len(slews) // 2]))
        found = run_segments(model, netlist, point, build, swept_slews, swept_loads, reference)
        arcs = request_arcs(model, point, found, chain.header.time_unit, slews, loads)
        charges = {edge: (front.slews, front.charge, front.settled) for edge, (front, _, _) in found.items()}
    reference = driven_request_slews(model, netlist, point, loads, build)
    capacitance = {macro.REQUEST_IN: request_capacitance(model, chain, charges, point.vdd, reference)}
    side_arcs, side_capacitance = join_arcs(model, point, slews, loads, build)
    capacitance.update(side_capacitance)
    return MacroModel(model, point, chain.header, template, chain.waveform_rise, chain.waveform_fall,
                      arcs + side_arcs, capacitance, slews, loads)
