import dataclasses
import itertools
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import kit, spice, tables

START_PS = 10.0             # the input edge starts here, after the operating point
SETTLED = 0.02              # a run stops once the output is this close to its final rail
STEP_PS = 0.5
LIMIT_NS = 50.0             # a run that has not settled by then fails its measurement
ARC_PCT = 5.0               # signoff's arc bound: within 5% or 2 ps of ngspice
ARC_PS = 2.0


class CharacterisationError(Exception):
    pass


# LOGIC

def python_function(function):
    """A Liberty function as a Python expression over the pin names."""
    if re.search(r"[^A-Za-z0-9_()!*+&| ]", function):
        raise CharacterisationError(f"function {function!r} uses an operator that is not supported")
    text = function.replace("!", " not ").replace("*", " and ").replace("&", " and ")
    return text.replace("+", " or ").replace("|", " or ")


def evaluate(function, values):
    return bool(eval(python_function(function), {"__builtins__": {}}, dict(values)))


def side_states(cell, related):
    """Every setting of the other inputs under which the related pin switches the output."""
    others = [pin for pin in cell.inputs if pin != related]
    states = []
    for levels in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, levels))
        low, high = (evaluate(cell.function, {**state, related: level}) for level in (False, True))
        if low != high:
            states.append(state)
    return states


def output_edge(cell, related, state, input_edge):
    before = evaluate(cell.function, {**state, related: input_edge == "fall"})
    return "fall" if before else "rise"


def when_text(state):
    return " * ".join(pin if level else f"!{pin}" for pin, level in state.items())


def state_text(state):
    return " ".join(f"{pin}={int(level)}" for pin, level in state.items()) or "no side pins"


# DECKS

@dataclasses.dataclass
class Job:
    cell: kit.Cell
    related: str
    state: dict
    input_edge: str
    vdd: float
    temp: float
    slews: np.ndarray          # the kit's grid
    loads: np.ndarray

    @property
    def output_edge(self):
        return output_edge(self.cell, self.related, self.state, self.input_edge)


def _levels(header, edge, vdd):
    limits = {kind: header.thresholds[kind][edge] * vdd for kind in ("input", "output", "lower", "upper")}
    return limits


def edge_points(header, waveform_name, slew, edge, vdd):
    """The driver waveform at one slew as (seconds from the edge's start, volts)."""
    waveform = header.waveforms[waveform_name]
    points = []
    for time, share in waveform.points(slew):
        level = share if edge == "rise" else 1 - share
        points.append((time * header.time_unit, level * vdd))
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CharacterisationError(f"driver waveform {waveform_name} is not increasing in time at slew {slew}")
    return points


def _wave_params(points):
    return {f"w{index}": START_PS * 1e-12 + time for index, (time, _) in enumerate(points)}


def grid_points(job):
    """The kit's grid as (i, j, slew, load)."""
    return [(i, j, slew, load)
            for (i, slew), (j, load) in itertools.product(enumerate(job.slews), enumerate(job.loads))]


def named_points(job, wanted):
    """Points off the kit's grid as (i, j, slew, load), i and j their places on the grid with every candidate in."""
    slews = np.union1d(job.slews, tables.middles(job.slews))
    loads = np.union1d(job.loads, tables.middles(job.loads))
    return [(int(np.searchsorted(slews, slew)), int(np.searchsorted(loads, load)), slew, load)
            for slew, load in wanted]


def build_deck(job, netlist, corner, name, run_folder, points=None):
    """One deck for the points (i, j, slew, load) of an arc, by default the kit's grid; its result lines carry i and
    j. The netlist is named from the run folder, so that a copy of the project reuses the runs."""
    cell, header = job.cell, job.cell.header
    points = grid_points(job) if points is None else points
    written = os.path.relpath(Path(netlist).resolve(), (Path(run_folder) / "run").resolve())
    waveform_name = cell.waveform_rise if job.input_edge == "rise" else cell.waveform_fall
    _, _, first_slew, first_load = points[0]
    first = edge_points(header, waveform_name, first_slew, job.input_edge, job.vdd)
    params = _wave_params(first)
    start_level = 0.0 if job.input_edge == "rise" else job.vdd
    pwl = [f"0 {start_level:g}"] + [f"{{w{index}}} {level:.6g}" for index, (_, level) in enumerate(first)]
    sources = [f"v{job.related} {job.related} 0 pwl({' '.join(pwl)})"]
    sources += [f"v{pin} {pin} 0 {job.vdd if level else 0:g}" for pin, level in job.state.items()]
    nodes = {"VDD": "vdd", "VSS": "vss"}
    instance = " ".join(nodes.get(port, port) for port in kit.ports(cell.name, cell.flavour))

    out_edge = job.output_edge
    output = _levels(header, out_edge, job.vdd)
    entry = _levels(header, job.input_edge, job.vdd)
    point_text = spice.template("arc_point.sp")
    texts = []
    for i, j, slew, load in points:
        wave = _wave_params(edge_points(header, waveform_name, slew, job.input_edge, job.vdd))
        texts.append(point_text.format(
            load=f"{load * header.cap_unit:.6g}",
            alter_wave="\n".join(f"alterparam {key}={value:.6g}" for key, value in wave.items()),
            output=cell.output.lower(), related=job.related.lower(),
            stop_sense="<" if out_edge == "fall" else ">",
            stop_level=f"{(SETTLED if out_edge == 'fall' else 1 - SETTLED) * job.vdd:.6g}",
            step=f"{STEP_PS}p", limit=f"{LIMIT_NS}n",
            input_mid=f"{entry['input']:.6g}", input_edge=job.input_edge,
            output_mid=f"{output['output']:.6g}", output_edge=out_edge,
            output_low=f"{output['lower']:.6g}", output_high=f"{output['upper']:.6g}",
            i=i, j=j,
        ))
    text = spice.template("arc_grid.sp").format(
        cell=cell.name, related=job.related, edge=job.input_edge, state=state_text(job.state),
        corner=corner, vdd=f"{job.vdd:g}", models=kit.model_path(corner), netlist=written,
        temp=f"{job.temp:g}", load=f"{first_load * header.cap_unit:.6g}",
        wave_params=" ".join(f"{key}={value:.6g}" for key, value in params.items()),
        sources="\n".join(sources), ports=instance, output=cell.output.lower(), points="".join(texts),
    )
    return spice.Deck(name, text, [kit.model_path(corner), netlist], len(texts))


# RESULTS

@dataclasses.dataclass
class Table:
    related: str
    state: dict
    input_edge: str
    output_edge: str
    slews: np.ndarray
    loads: np.ndarray
    delay: np.ndarray           # library time unit
    transition: np.ndarray      # library time unit
    charge: np.ndarray          # coulomb, into the related pin up to its input threshold
    settled: np.ndarray         # seconds, when the run stopped
    input_crossed: np.ndarray   # seconds, when the input edge crosses its threshold
    pin_slew: float = None      # library time unit, the edge that a NAND2xp5 chain stage gives into the pin


QUANTITIES = ("delay", "transition", "charge", "settled")


def measures(job, points, rows):
    """Each point's results by (slew, load): delay and transition in the library's time unit, the charge into the
    related pin in coulomb and the time the run stopped in seconds."""
    header = job.cell.header
    where = {(int(i), int(j)): (float(slew), float(load)) for i, j, slew, load in points}
    found = {}
    for i, j, t_in, t_out, t_low, t_high, q, t_end in rows:
        if (int(i), int(j)) not in where:
            raise CharacterisationError(f"{job.cell.name} {job.related} {job.input_edge}: a result line names "
                                        f"point {i:g} {j:g}, which the deck does not hold")
        found[where[int(i), int(j)]] = {"delay": (t_out - t_in) / header.time_unit,
                                        "transition": abs(t_high - t_low) / header.slew_derate / header.time_unit,
                                        "charge": q, "settled": t_end}
    for slew, load in where.values():
        values = found.get((slew, load))
        if values is None or not all(np.isfinite(values[quantity]) for quantity in QUANTITIES):
            raise CharacterisationError(f"{job.cell.name} {job.related} {job.input_edge}: the point at slew {slew:g} "
                                        f"and load {load:g} has no result")
    return found


def grid_values(slews, loads, found, quantity):
    return np.array([[found[float(slew), float(load)][quantity] for load in loads] for slew in slews])


def refine_pin(slews, loads, grids, candidates, time_unit):
    """One refinement of a related pin's grid over its side states and both edges, so that they keep one grid.
    grids and candidates hold for each job its measures at the grid points and at the candidate points."""
    floor = ARC_PS * 1e-12 / time_unit
    values, direct = [], []
    for grid, found in zip(grids, candidates):
        for quantity in ("delay", "transition"):
            values.append(grid_values(slews, loads, grid, quantity))
            direct.append({point: measured[quantity] for point, measured in found.items()})
    return tables.refine(slews, loads, values, direct, lambda value: max(ARC_PCT / 100 * abs(value), floor))


def table_from_rows(job, rows):
    """The job's Table on the kit's grid alone, from the result lines of its grid deck."""
    unrefined = tables.Refinement(np.asarray(job.slews, float), np.asarray(job.loads, float), [], [], [])
    return table_for(job, unrefined, measures(job, grid_points(job), rows), {})


def table_for(job, refinement, grid, found, pin_slew=None):
    """The job's results on the refined grid. found holds the measures at the candidates and the crossings."""
    header = job.cell.header
    old = [grid_values(job.slews, job.loads, grid, quantity) for quantity in QUANTITIES]
    direct = [{point: measured[quantity] for point, measured in found.items()} for quantity in QUANTITIES]
    try:
        delay, transition, charge, settled = tables.fill(job.slews, job.loads, old, refinement, direct)
    except tables.TableError as error:
        raise CharacterisationError(f"{job.cell.name} {job.related} {job.input_edge}: {error}") from None
    slews, loads = refinement.axis_1, refinement.axis_2
    waveform = job.cell.waveform_rise if job.input_edge == "rise" else job.cell.waveform_fall
    crossed = np.array([[threshold_time(header, waveform, slew, job.input_edge, job.vdd) for _ in loads]
                        for slew in slews])
    return Table(job.related, job.state, job.input_edge, job.output_edge, slews, loads,
                 delay, transition, charge, settled, crossed, pin_slew)


def slowest(tables):
    """Per grid point, the delay of the slowest side state and that state's transition."""
    delays = np.stack([table.delay for table in tables])
    pick = np.argmax(delays, axis=0)
    transitions = np.stack([table.transition for table in tables])
    rows, columns = np.indices(pick.shape)
    return delays[pick, rows, columns], transitions[pick, rows, columns]


def threshold_time(header, waveform, slew, edge, vdd):
    """Seconds from the start of a run to where the driver waveform at this slew crosses the input threshold."""
    level = header.thresholds["input"][edge] * vdd
    points = [(0.0, 0.0 if edge == "rise" else vdd)] + edge_points(header, waveform, slew, edge, vdd)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return START_PS * 1e-12 + t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise CharacterisationError(f"driver waveform {waveform} at slew {slew:g} never crosses {level:.4g} V")


def threshold_swing(header, edge, vdd):
    """Volts from an input edge's start rail to its delay threshold."""
    share = header.thresholds["input"][edge]
    return (share if edge == "rise" else 1 - share) * vdd


# PIN CAPACITANCE

REFERENCE_CELL = "NAND2xp5"     # the chain stage that every written pin capacitance stands for as a load
REFERENCE_PIN = "A"
REFERENCE_STAGES = 7            # stages 4 and 5 are measured, stage 6 loads stage 5 and stage 7 loads stage 6
REFERENCE_INPUT_PS = 10.0


def chain_edge_deck(flavour, point, netlist_folder, run_folder):
    """A NAND2xp5 chain on pin A at fan-out one, driven by the kit's driver waveform: stage 4 gives the chain's own
    edge of the input's direction and stage 5 that of the other."""
    cell = kit.find_cell(REFERENCE_CELL, flavour, point.corner)
    header = cell.header
    netlist = kit.write_simulation_copy(cell.name, flavour, netlist_folder)
    waveform = cell.waveform_rise
    points = edge_points(header, waveform, REFERENCE_INPUT_PS, "rise", point.vdd)
    pwl = " ".join(["0 0"] + [f"{START_PS * 1e-12 + time:.6g} {level:.6g}" for time, level in points])
    tied = next(pin for pin in cell.inputs if pin != REFERENCE_PIN)
    nodes = {"VDD": "vdd", "VSS": "vss"}
    stages = []
    for stage in range(1, REFERENCE_STAGES + 1):
        nets = {**nodes, REFERENCE_PIN: f"s{stage - 1}", tied: "vdd", cell.output: f"s{stage}"}
        stages.append(f"x{stage} {' '.join(nets[port] for port in kit.ports(cell.name, flavour))} {cell.name}")
    first, second = 4, 5
    edges = {first: "rise", second: "fall"}            # a rising input gives a rising stage 4
    levels = {stage: _levels(header, edge, point.vdd) for stage, edge in edges.items()}
    last = REFERENCE_STAGES - 1
    last_edge = "rise" if last % 2 == 0 else "fall"
    text = spice.template("chain_edge.sp").format(
        cell=cell.name, pin=REFERENCE_PIN, edge="rise", corner=point.corner, vdd=f"{point.vdd:g}",
        models=kit.model_path(point.corner),
        netlist=os.path.relpath(Path(netlist).resolve(), (Path(run_folder) / "run").resolve()),
        temp=f"{point.temp:g}", pwl=pwl, stages="\n".join(stages), last=last,
        stop_sense="<" if last_edge == "fall" else ">",
        stop_level=f"{(SETTLED if last_edge == 'fall' else 1 - SETTLED) * point.vdd:.6g}",
        step=f"{STEP_PS}p", limit=f"{LIMIT_NS}n", first=first, second=second,
        first_low=f"{levels[first]['lower']:.6g}", first_high=f"{levels[first]['upper']:.6g}",
        first_edge=edges[first], second_low=f"{levels[second]['lower']:.6g}",
        second_high=f"{levels[second]['upper']:.6g}", second_edge=edges[second])
    return spice.Deck(f"chain_edge/{flavour}/{point.label}", text, [kit.model_path(point.corner), netlist], 1), header


def chain_slews(flavour, point, netlist_folder, run_folder):
    """{edge: transition} in the library's time unit of a NAND2xp5 chain stage at fan-out one, rising and falling."""
    deck, header = chain_edge_deck(flavour, point, netlist_folder, run_folder)
    (row,) = spice.run(deck, run_folder)
    _, rise_low, rise_high, fall_low, fall_high = row
    slews = {"rise": (rise_high - rise_low), "fall": (fall_low - fall_high)}
    for edge, seconds in slews.items():
        if not seconds > 0:
            raise CharacterisationError(f"deck {deck.name}: the chain's {edge} edge has no positive transition")
    return {edge: seconds / header.slew_derate / header.time_unit for edge, seconds in slews.items()}


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


@dataclasses.dataclass
class Driver:
    """A NAND2xp5 chain stage on pin A, its input driven by the driver waveform at the chain's own slew, so that
    its output edge into a pin is the one that a chain stage gives."""
    cell: kit.Cell
    netlist: Path
    pwl: str

    def ports(self, output):
        tied = next(pin for pin in self.cell.inputs if pin != REFERENCE_PIN)
        nets = {"VDD": "vdd", "VSS": "vss", REFERENCE_PIN: "drive_in", tied: "vdd", self.cell.output: output}
        return " ".join(nets[port] for port in kit.ports(self.cell.name, self.cell.flavour))


def driver(flavour, point, pin_edge, chain, netlist_folder):
    """The reference stage whose output gives the pin's edge; chain holds the chain's own slews by edge."""
    cell = kit.find_cell(REFERENCE_CELL, flavour, point.corner)
    input_edge = other_edge(pin_edge)
    waveform = cell.waveform_rise if input_edge == "rise" else cell.waveform_fall
    points = edge_points(cell.header, waveform, chain[input_edge], input_edge, point.vdd)
    start = 0.0 if input_edge == "rise" else point.vdd
    pwl = " ".join([f"0 {start:g}"] + [f"{START_PS * 1e-12 + time:.6g} {level:.6g}" for time, level in points])
    return Driver(cell, kit.write_simulation_copy(cell.name, flavour, netlist_folder), pwl)


def driven_deck(name, dut, pin, includes, instance, pin_edge, state, output, load, point, stage, run_folder):
    """The reference stage driving the pin (node pin) of a cell or macro instance, its other inputs held by state
    and its output carrying load farads; the pin's edge is measured between the slew thresholds."""
    header = stage.cell.header
    levels = _levels(header, pin_edge, point.vdd)
    files = list(dict.fromkeys([stage.netlist, *includes]))
    text = spice.template("driven_pin.sp").format(
        driver=stage.cell.name, dut=dut, pin=pin, state=state_text(state), edge=pin_edge,
        corner=point.corner, vdd=f"{point.vdd:g}", models=kit.model_path(point.corner),
        includes="\n".join(f'.include "{os.path.relpath(Path(path).resolve(), (Path(run_folder) / "run").resolve())}"'
                           for path in files),
        temp=f"{point.temp:g}", pwl=stage.pwl,
        sources="\n".join(f"v{pin} {pin} 0 {point.vdd if level else 0:g}" for pin, level in state.items()),
        driver_ports=stage.ports("pin"), dut_instance=instance, output=output, out_load=f"{load:.6g}",
        stop_sense="<" if pin_edge == "fall" else ">",
        stop_level=f"{(SETTLED if pin_edge == 'fall' else 1 - SETTLED) * point.vdd:.6g}",
        step=f"{STEP_PS}p", limit=f"{LIMIT_NS}n", low=f"{levels['lower']:.6g}", high=f"{levels['upper']:.6g}")
    return spice.Deck(name, text, [kit.model_path(point.corner), *files], 1)


def driven_slew(deck, rows, header):
    """The pin's transition in the library's time unit from a driven-pin deck's result line."""
    ((_, low, high),) = rows
    if not abs(high - low) > 0:
        raise CharacterisationError(f"deck {deck.name}: the pin's edge has no positive transition")
    return abs(high - low) / header.slew_derate / header.time_unit


def driven_job_deck(job, netlist, point, stage, run_folder):
    """A kit-cell job's pin driven by the reference stage, its output at the lightest load of the job's grid."""
    cell = job.cell
    nodes = {"VDD": "vdd", "VSS": "vss", job.related: "pin", cell.output: "out"}
    instance = f"xdut {' '.join(nodes.get(port, port) for port in kit.ports(cell.name, cell.flavour))} {cell.name}"
    name = f"driven/{job.related}/{job.input_edge}/{state_text(job.state).replace(' ', '_')}/{cell.name}/{point.label}"
    return driven_deck(name, cell.name, job.related, [netlist], instance, job.input_edge, job.state, "out",
                       float(job.loads[0]) * cell.header.cap_unit, point, stage, run_folder)


def driven_slews(jobs, netlists, point, netlist_folder, run_folder, label=""):
    """For each job, the slew that a NAND2xp5 chain stage gives into its pin under its side state."""
    chain = chain_slews(jobs[0].cell.flavour, point, netlist_folder, run_folder)
    stages = {edge: driver(jobs[0].cell.flavour, point, edge, chain, netlist_folder) for edge in ("rise", "fall")}
    decks = [driven_job_deck(job, netlist, point, stages[job.input_edge], run_folder)
             for job, netlist in zip(jobs, netlists)]
    results = spice.run_all(decks, run_folder, f"{point.label} {label}driven-pin runs")
    return [driven_slew(deck, rows, job.cell.header) for job, deck, rows in zip(jobs, decks, results)]


def pin_capacitance(pin_tables, vdd, header):
    """Charge into the pin from the start of its edge to the input threshold, over the swing to that threshold,
    with the pin driven at the slew that a NAND2xp5 chain stage gives into it and the output at the lightest load,
    largest over side states.

    The charge stops at the threshold because the Miller charge of the pin's own output switching comes after its
    driver has crossed, so it does not slow the driver's delay. Taken over the whole swing it lumps that charge into
    the load and times every stage of a chain long. The slew matters through the same charge: at the kit's fastest
    slew the output has hardly moved when the input crosses, and a pin that loads its driver heavily sees a slower
    edge than the chain's own."""
    values = []
    for table in pin_tables:
        if table.pin_slew is None:
            raise CharacterisationError(f"pin {table.related} {table.input_edge}: no driven slew was measured")
        try:
            charge, used = tables.along(table.slews, table.charge[:, 0], table.pin_slew)
        except tables.TableError as error:
            raise CharacterisationError(f"pin {table.related} {table.input_edge}: the driven slew: {error}") from None
        for index in used:
            if table.settled[index, 0] <= table.input_crossed[index, 0]:
                raise CharacterisationError(f"pin {table.related}: the run at slew {table.slews[index]:g} stopped "
                                            f"before the input crossed its threshold, so its charge is incomplete")
        values.append(abs(charge) / threshold_swing(header, table.input_edge, vdd) / header.cap_unit)
    return max(values)


@dataclasses.dataclass
class CellModel:
    cell: kit.Cell
    vdd: float
    temp: float
    corner: str
    tables: list

    def arcs(self):
        """(related pin, output edge) -> the tables of its side states."""
        found = {}
        for table in self.tables:
            found.setdefault((table.related, table.output_edge), []).append(table)
        return found

    def capacitance(self, pin, edge):
        tables = [table for table in self.tables if table.related == pin and table.input_edge == edge]
        return pin_capacitance(tables, self.vdd, self.cell.header)


def jobs_for(cell, point):
    jobs = []
    for related in cell.inputs:
        arc = cell.arc(related)
        states = side_states(cell, related)
        if not states:
            raise CharacterisationError(f"{cell.name}: pin {related} never switches the output")
        for state, edge in itertools.product(states, ("rise", "fall")):
            jobs.append(Job(cell, related, state, edge, point.vdd, point.temp, arc.slews, arc.loads))
    return jobs


def job_name(job, point):
    return f"{job.cell.name}/{job.related}/{job.input_edge}/{state_text(job.state).replace(' ', '_')}/{point.label}"


def run_points(jobs, netlists, points, point, run_folder, batch, label):
    """Each job's points in one deck of its own, and each job's measures; a job with no points has none."""
    decks, ran = [], []
    for index, (job, netlist, wanted) in enumerate(zip(jobs, netlists, points)):
        if wanted:
            decks.append(build_deck(job, netlist, point.corner, job_name(job, point) + batch, run_folder, wanted))
            ran.append(index)
    found = [{} for _ in jobs]
    if decks:
        for index, rows in zip(ran, spice.run_all(decks, run_folder, f"{point.label} {label}")):
            found[index] = measures(jobs[index], points[index], rows)
    return found


def added_text(refinement):
    parts = [f"{name} {', '.join(f'{value:g}' for value in values)}"
             for name, values in (("slews", refinement.rows), ("loads", refinement.columns)) if values]
    return " and ".join(parts) if parts else "nothing"


def characterise_jobs(jobs, netlists, point, netlist_folder, run_folder, label=""):
    """The jobs' tables on their grids and the points that refinement adds, one refinement per cell and related
    pin over its side states and both edges."""
    # GRID AND CANDIDATES
    grids = run_points(jobs, netlists, [grid_points(job) for job in jobs], point, run_folder, "",
                       f"{label}ngspice runs")
    wanted = [named_points(job, tables.candidate_points(job.slews, job.loads)) for job in jobs]
    found = run_points(jobs, netlists, wanted, point, run_folder, "/candidates", f"{label}candidate runs")

    # REFINEMENT
    pins = {}
    for index, job in enumerate(jobs):
        pins.setdefault((job.cell.name, job.related), []).append(index)
    refinements = {}
    for (name, related), indices in pins.items():
        first = jobs[indices[0]]
        try:
            refinements[name, related] = refine_pin(first.slews, first.loads, [grids[index] for index in indices],
                                                    [found[index] for index in indices], first.cell.header.time_unit)
        except tables.TableError as error:
            raise CharacterisationError(f"{name} pin {related}: {error}") from None
        print(f"{point.label} {label}{name} pin {related}: added {added_text(refinements[name, related])}",
              file=sys.stderr)

    # CROSSINGS
    wanted = [named_points(job, refinements[job.cell.name, job.related].crossings) for job in jobs]
    crossings = run_points(jobs, netlists, wanted, point, run_folder, "/crossings", f"{label}crossing runs")

    # PIN EDGES
    slews = driven_slews(jobs, netlists, point, netlist_folder, run_folder, label)
    return [table_for(job, refinements[job.cell.name, job.related], grids[index],
                      {**found[index], **crossings[index]}, slews[index]) for index, job in enumerate(jobs)]


def characterise(cells, point, netlist_folder, run_folder):
    """Simulate every arc, side state and edge of the cells at one corner and voltage, on the kit's grid and the
    points that refinement adds to it."""
    jobs, netlists = [], []
    for cell in cells:
        netlist = kit.write_simulation_copy(cell.name, cell.flavour, netlist_folder)
        for job in jobs_for(cell, point):
            jobs.append(job)
            netlists.append(netlist)
    models = {cell.name: CellModel(cell, point.vdd, point.temp, point.corner, []) for cell in cells}
    for job, table in zip(jobs, characterise_jobs(jobs, netlists, point, netlist_folder, run_folder)):
        models[job.cell.name].tables.append(table)
    return [models[cell.name] for cell in cells]
