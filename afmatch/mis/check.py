import dataclasses
from pathlib import Path

import numpy as np

from .. import characterise, kit, liberty, macro, segments, spice, sta, tables
from .side import read_model
from .sweep import (FINE_PS, STEP_PS, MisError, _crossing, _pwl, _relative, _rows, _settled, bound, edge_pairs,
                    places_for, run_points, run_singles, setup, single_pair)
from .views import VIEWS, decides, pick_of, view_model


# VIEW CHECK

CHECK_OFFSET_PS = 1.25      # the check's skews lie this far off the sweep's 2.5 ps steps, across the window


def check_skews(window):
    """Skews across the window that no sweep runs."""
    return [float(skew) for skew in np.arange(window[0] + CHECK_OFFSET_PS, window[1], FINE_PS)]


def request_alone(context, pairs, loads):
    """{(request edge, load): (delay, output slew)}, both ps, from the request alone, with the join pin held where
    it lets the request switch the output, as in the sweep's single-input runs."""
    found = {}
    for key, single in run_singles(context, pairs, list(loads)).items():
        for load, delay, slew in zip(single.loads, single.delay, single.slew):
            found[key[-1], float(load)] = (delay * 1e12, slew * 1e12)
    return found


def join_alone(context, pairs, places):
    """{(pair key, slew, load): (delay, output slew)}, both ps, from the join pin alone, through the join gate as
    the plain view's join arc is characterised, with the request pin and the side inputs held where the join pin
    switches the output from the pair's start to its end."""
    point = context.point
    jobs, keys = [], []
    for pair in pairs:
        if not pair.switches:
            continue
        gate = kit.find_cell(pair.gate.split(kit.SUFFIX)[0], context.model.flavour, point.corner)
        states = [state for state in characterise.side_states(gate, pair.join_pin)
                  if all(state.get(pin) == level for pin, level in pair.sides)
                  and pair.output(state[pair.req_pin], pair.join_edge == "fall") == pair.start
                  and pair.output(state[pair.req_pin], pair.join_edge == "rise") == pair.end]
        if len(states) != 1:
            raise MisError(f"{pair.key}: {len(states)} side states let the join pin alone switch the output")
        _, slews, loads = segments.grid(context.model, point)
        jobs.append(characterise.Job(gate, pair.join_pin, states[0], pair.join_edge, point.vdd, point.temp,
                                     np.asarray(slews, float), np.asarray(loads, float)))
        keys.append(pair.key)
    netlists = [kit.write_simulation_copy(job.cell.name, job.cell.flavour, context.build / "kit") for job in jobs]
    wanted = [characterise.named_points(job, places) for job in jobs]
    results = characterise.run_points(jobs, netlists, wanted, point, context.build / "runs", "/view check",
                                      "join-alone runs")
    header = jobs[0].cell.header if jobs else None
    unit = header.time_unit * 1e12 if header else 1.0
    derate = header.slew_derate if header else 1.0
    return {(key, float(slew), float(load)): (values["delay"] * unit, values["transition"] * unit * derate)
            for key, found in zip(keys, results) for (slew, load), values in found.items()}


@dataclasses.dataclass
class ViewEntry:
    view: str
    pin: str                        # macro pin
    edge: str                       # output edge
    slew: float                     # join-pin slew, ps
    load: float                     # fF
    table: float                    # ps, the view's value at this slew and load
    direct: float                   # ps, picked over the direct runs and the pin alone
    quantity: str = "delay"         # or "transition"

    @property
    def error(self):
        return self.table - self.direct

    @property
    def allowed(self):
        return bound(self.direct)

    @property
    def passed(self):
        return abs(self.error) <= self.allowed


@dataclasses.dataclass
class Bracket:
    key: str
    slew: float
    load: float
    skew: float                     # ps, measured
    output: float                   # ps from the request input
    early: float                    # ps from the request input, the STA arrivals from the views
    late: float

    @property
    def passed(self):
        return self.early <= self.output <= self.late

    @property
    def outside(self):
        return max(self.early - self.output, self.output - self.late, 0.0)


def lookup(model, pin, edge, slew, load, quantity="delay"):
    """ps from the model's arc of pin without a when, at one slew and load: the delay, or the transition as
    Liberty writes it."""
    arcs = [arc for arc in model.arcs if arc.related == pin and not arc.when]
    if len(arcs) != 1:
        raise MisError(f"{model.macro.name}: {len(arcs)} arcs from {pin} without a when, not one")
    slews, loads, delay, transition = arcs[0].tables[edge]
    table = delay if quantity == "delay" else transition
    return tables.bilinear(slews, loads, table, slew, load) * model.header.time_unit * 1e12


def request_view_shift(views, plain, edge, load, quantity="delay"):
    """{view: ps} of the request arc against the plain view at one load; the shift does not depend on the slew."""
    slew = plain.slews[0]
    base = lookup(plain, macro.REQUEST_IN, edge, slew, load, quantity)
    return {view: lookup(model, macro.REQUEST_IN, edge, slew, load, quantity) - base for view, model in views.items()}


def check_places(slews, loads, limit):
    """Join arc: off the grid in slew and load inside it and in its last interval. Request arc: loads off the
    grid inside and in the last interval, each with the join edge at the fastest slew and at the limit, the two
    ends of the range over which the request arc takes its greatest and least."""
    join = places_for(slews, loads, False)
    request = [(slew, load) for load in ((loads[3] + loads[4]) / 2, (loads[-2] + loads[-1]) / 2)
               for slew in (slews[0], limit)]
    return join, request


def check_views(views, plain, found, alone, pairs, window, join_places, request_places, limit):
    """The view entries, delay and transition, against the direct runs, and every direct output time at a join-pin
    slew up to the limit against the STA arrivals. found: {(pair key, slew, load): [Sample]} of the check skews at
    every place; alone: the single-input delays and output slews, {(request edge, load): (ps, ps)} and
    {(pair key, slew, load): (ps, ps)}."""
    gate_pin = {pin: name for pin, name in plain.macro.join_pins.items()}
    derate = plain.header.slew_derate
    entries, brackets = [], []
    switching = [pair for pair in pairs if pair.switches]

    def inside(item):
        return window[0] <= item.skew <= window[1]

    for pair in switching:
        pin = gate_pin[pair.join_pin]
        for slew, load in join_places:
            samples = _check_samples(found, pair, slew, load)
            deciding = [item for item in samples if inside(item) and decides(pair, item.skew, "join")]
            single = _alone(alone, (pair.key, slew, load))
            for view in VIEWS:
                pick = pick_of(view)
                for quantity, first, values in (("delay", single[0], [item.from_join for item in deciding]),
                                                ("transition", single[1] / derate,
                                                 [item.slew / derate for item in deciding])):
                    entries.append(ViewEntry(view, pin, pair.output_edge, slew, load,
                                             lookup(views[view], pin, pair.output_edge, slew, load, quantity),
                                             pick([first, *values]), quantity))
    for edge in ("rise", "fall"):
        chosen = [pair for pair in switching if pair.output_edge == edge]
        if not chosen:
            raise MisError(f"no switching pair of the check gives a {edge} output")
        for load in sorted({load for _, load in request_places}):
            single = _alone(alone, (chosen[0].req_edge, load))
            for index, quantity in enumerate(("delay", "transition")):
                shift = request_view_shift(views, plain, edge, load, quantity)
                scale = 1.0 if quantity == "delay" else 1 / derate
                for view in VIEWS:
                    pick = pick_of(view)
                    candidates = []
                    for slew in sorted({slew for slew, other in request_places if other == load}):
                        for pair in chosen:
                            samples = _check_samples(found, pair, slew, load)
                            values = [((item.from_request, item.slew)[index] - single[index]) * scale
                                      for item in samples if inside(item) and decides(pair, item.skew, "request")]
                            candidates.append((pick([0.0, *values]), slew))
                    direct_shift, slew = pick(candidates, key=lambda item: item[0])
                    base = single[index] * scale
                    entries.append(ViewEntry(view, macro.REQUEST_IN, edge, slew, load, base + shift[view],
                                             base + direct_shift, quantity))
    for pair in switching:
        for slew, load in [*join_places, *request_places]:
            if slew > limit + 1e-9:
                continue            # past the join pins' max_transition, which STA flags
            samples = _check_samples(found, pair, slew, load)
            single = _alone(alone, (pair.req_edge, load))[0]
            shift = request_view_shift(views, plain, pair.output_edge, load)
            pin = gate_pin[pair.join_pin]
            join = {view: lookup(views[view], pin, pair.output_edge, slew, load) for view in VIEWS}
            for item in samples:
                if not inside(item):
                    continue
                late = max(single + shift["late"], item.measured + join["late"])
                early = min(single + shift["early"], item.measured + join["early"])
                brackets.append(Bracket(pair.key, slew, load, item.measured, item.from_request, early, late))
    return entries, brackets


def _alone(alone, key):
    if key not in alone:
        raise MisError(f"the check has no single-input run at {', '.join(f'{part:g}' if isinstance(part, float) else part for part in key)}")
    return alone[key]


def _check_samples(found, pair, slew, load):
    samples = found.get((pair.key, slew, load))
    if not samples:
        raise MisError(f"{pair.key}: the check has no direct runs at {slew:g} ps and {load:g} fF")
    return samples


# VIEWS IN OPENSTA AGAINST A WHOLE-MACRO RUN

STA_SKEW_PS = 10.0          # ps from zero skew at the join gate, inside the window, where the request decides
STA_LOAD = 2.88             # fF, a grid load, so the comparison does not also test interpolation
STA_REQUEST_SLEW = 20.0     # ps at req_in, a grid slew


@dataclasses.dataclass
class Timed:
    edge: str                       # at req_in
    join_edge: str                  # at the join pin, the edge of the gate's request input
    skew: float                     # ps, join minus request at the join gate in the whole-macro run
    join_arrival: float             # ps after req_in, given to OpenSTA
    output: float                   # ps after req_in, ngspice
    late: float                     # ps after req_in, OpenSTA with read_liberty -max
    early: float                    # ps after req_in, OpenSTA with read_liberty -min
    late_from: str
    early_from: str
    warnings: list

    @property
    def passed(self):
        return self.early <= self.output <= self.late and not self.warnings


def whole_deck(model, netlist, point, edge, join_edge, join_slew, join_start, load, build):
    """The whole macro with req_in driven at STA_REQUEST_SLEW from START_PS, and the join pin at join_slew from
    join_start (seconds), or held at its non-controlling level when join_start is None."""
    chain = kit.find_cell(model.chain_cell.split(kit.SUFFIX)[0], model.flavour, point.corner)
    join = kit.find_cell(model.join_cell.split(kit.SUFFIX)[0], model.flavour, point.corner)
    header = chain.header
    (join_pin, macro_pin), = model.join_pins.items()
    pair = next(pair for pair in edge_pairs(join) if pair.req_edge == segments.stage_edge(edge, model.length)
                and pair.join_edge == join_edge and pair.join_pin == join_pin and pair.switches)
    request = characterise.edge_points(header, chain.waveform_rise if edge == "rise" else chain.waveform_fall,
                                       STA_REQUEST_SLEW, edge, point.vdd)
    request_pwl = _pwl(request, characterise.START_PS * 1e-12, 0.0 if edge == "rise" else point.vdd)
    rail = 0.0 if join_edge == "rise" else point.vdd
    if join_start is None:
        # held where the request alone switches the output, as in the single-input runs, not at the join
        # edge's final level: a falling join pin ends low and holds a NAND2's output high
        alone = single_pair([other for other in edge_pairs(join) if other.join_pin == join_pin
                             and other.sides == pair.sides], pair.req_edge)
        join_pwl = f"0 {point.vdd if alone.join_edge == 'rise' else 0.0:g}"
        join_meas, after = "let tjoin = 0", 0.0
    else:
        wave = characterise.edge_points(header, join.waveform_rise if join_edge == "rise" else join.waveform_fall,
                                        join_slew, join_edge, point.vdd)
        join_pwl = _pwl(wave, join_start, rail)
        join_meas = f"meas tran tjoin when v({macro_pin})={0.5 * point.vdd:.6g} {join_edge}=1"
        after = join_start + wave[-1][0]
    out = pair.output_edge if join_start is not None else alone.single_output_edge
    sense, level = (">", 1 - characterise.SETTLED) if out == "rise" else ("<", characterise.SETTLED)
    text = spice.template("views_whole.sp").format(
        macro=model.name, edge=edge, join_pin=macro_pin, join_edge=join_edge, corner=point.corner,
        vdd=f"{point.vdd:g}", models=kit.model_path(point.corner), netlist=_relative(netlist, build / "runs"),
        temp=f"{point.temp:g}", request_pwl=request_pwl, join_pwl=join_pwl, sources="",
        ports=" ".join([*model.inputs, model.output, "vdd", "vss"]), load=f"{load * header.cap_unit:.6g}",
        after=f"{after:.6g}", stop_sense=sense, stop_level=f"{level * point.vdd:.6g}", step=f"{STEP_PS}p",
        limit=f"{characterise.LIMIT_NS}n", mid=f"{0.5 * point.vdd:.6g}", gate_net=f"stage{model.length}",
        gate_edge=segments.stage_edge(edge, model.length), join_meas=join_meas,
        output_mid=f"{header.thresholds['output'][out] * point.vdd:.6g}", output_edge=out)
    name = f"{model.name}/views/{edge}-{join_edge}/{'alone' if join_start is None else 'both'}/{point.label}"
    return spice.Deck(name, text, [kit.model_path(point.corner), netlist], 1), pair


def sta_skew(pair):
    """Join minus request at the join gate, STA_SKEW_PS from zero on the side where the request decides."""
    return -STA_SKEW_PS if decides(pair, -STA_SKEW_PS, "request") else STA_SKEW_PS


def time_views(job, point, model, netlist, paths, build):
    """OpenSTA with the late view as -max and the early as -min, against the whole macro in ngspice, for each
    req_in edge: req_in at time zero and the join pin, switching the same way as the gate's request input, placed
    so that it reaches the join gate STA_SKEW_PS from the request on the side where the request decides."""
    if model.length < 1 or len(model.join_pins) != 1:
        raise MisError(f"{model.name}: the OpenSTA comparison of the views needs one join pin")
    (_, macro_pin), = model.join_pins.items()
    join = kit.find_cell(model.join_cell.split(kit.SUFFIX)[0], model.flavour, point.corner)
    timed = []
    for edge in ("rise", "fall"):
        join_edge = segments.stage_edge(edge, model.length)
        first, pair = whole_deck(model, netlist, point, edge, join_edge, job.join_slew_limit, None, STA_LOAD, build)
        (rows,) = spice.run_all([first], build / "runs", f"{point.label} whole macro, request {edge} alone")
        (row,) = _rows(first, rows, 6)
        t_in, t_gate = row[1], row[2]
        wave = characterise.edge_points(join.header, join.waveform_rise if join_edge == "rise" else
                                        join.waveform_fall, job.join_slew_limit, join_edge, point.vdd)
        middle = next(time for time, level in _crossing(wave, 0.5 * point.vdd))
        second, pair = whole_deck(model, netlist, point, edge, join_edge, job.join_slew_limit,
                                  t_gate + sta_skew(pair) * 1e-12 - middle, STA_LOAD, build)
        (rows,) = spice.run_all([second], build / "runs", f"{point.label} whole macro, request {edge}, both inputs")
        (row,) = _rows(second, rows, 6)
        _settled(second, row, pair.end, point.vdd, "the whole macro with both inputs")
        _, t_in, t_gate, t_join, t_out, _ = row
        arrival = (t_join - t_in) * 1e12
        verilog = build / job.name / "verilog" / f"{model.name}_top.v"
        found = sta.time_views(Path(paths["late"]).resolve(), Path(paths["early"]).resolve(), verilog.resolve(),
                               f"{model.name}_top", macro_pin, STA_REQUEST_SLEW, job.join_slew_limit, arrival,
                               STA_LOAD, {"req_in": edge, macro_pin: join_edge}, pair.output_edge,
                               build / job.name / "sta" / "views" / point.label / edge)
        timed.append(Timed(edge, join_edge, (t_join - t_gate) * 1e12, arrival, (t_out - t_in) * 1e12,
                           found.late.arrival, found.early.arrival, found.late_from, found.early_from,
                           found.warnings))
    return timed


@dataclasses.dataclass
class ViewResult:
    paths: dict                     # view -> written library
    plain: object                   # the plain macro model, with the limit
    views: dict                     # view -> macro model
    entries: list                   # ViewEntry
    brackets: list                  # Bracket
    join_places: list
    request_places: list
    timed: list                     # Timed, req_in rising and falling


def run_views(job, point, results, build=Path("build")):
    """The late and early views of the request's macro at the point of the sweep, written beside the plain view,
    and their check against a direct transistor sweep at skews, slews and loads that the sweep did not use."""
    result = next((item for item in results if item.gate == job.line.join), None)
    if result is None:
        raise MisError(f"{job.path}: the views need the sweep of the join gate {job.line.join}")
    model = macro.build(job.line, job.flavour, point.corner)
    _, netlist = macro.write(model, build / job.name)
    plain = segments.characterise_macro(model, netlist, point, build)
    if plain.header.time_unit * 1e12 != 1.0 or plain.header.cap_unit * 1e15 != 1.0:
        raise MisError("the side model is in ps and fF, and the macro library's units are not")
    plain = dataclasses.replace(plain, join_slew_limit=job.join_slew_limit)
    side = read_model(result.model_path)
    views, paths = {}, {}
    for view in VIEWS:
        views[view] = view_model(plain, side, result.pairs, result.singles, job.skew_window, job.join_slew_limit,
                                 view)
        paths[view] = build / job.name / "lib" / liberty.macro_file_name(job.flavour, point, view)
        liberty.write_macro_library(paths[view], views[view], view)
    context = setup(model, point, build)
    join_places, request_places = check_places(plain.slews, plain.loads, job.join_slew_limit)
    wanted = {(pair, slew, load): check_skews(job.skew_window)
              for pair in result.pairs if pair.switches for slew, load in [*join_places, *request_places]}
    found = run_points(context, result.pairs, result.singles, wanted, "view check")
    alone = {**request_alone(context, result.pairs, sorted({load for _, load in [*join_places, *request_places]})),
             **join_alone(context, result.pairs, join_places)}
    entries, brackets = check_views(views, plain, found, alone, result.pairs, job.skew_window, join_places,
                                    request_places, job.join_slew_limit)
    timed = time_views(job, point, model, netlist, paths, build)
    return ViewResult(paths, plain, views, entries, brackets, join_places, request_places, timed)
