import dataclasses
import itertools
import os
import re
from pathlib import Path

import numpy as np

from . import kit, spice

START_PS = 10.0             # the input edge starts here, after the operating point
SETTLED = 0.02              # a run stops once the output is this close to its final rail
STEP_PS = 0.5
LIMIT_NS = 50.0             # a run that has not settled by then fails its measurement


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
    slews: np.ndarray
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


def build_deck(job, netlist, corner, name, run_folder):
    """One deck for every grid point of an arc. The netlist is named from the run folder, so that a copy of the
    project reuses the runs."""
    cell, header = job.cell, job.cell.header
    written = os.path.relpath(Path(netlist).resolve(), (Path(run_folder) / "run").resolve())
    waveform_name = cell.waveform_rise if job.input_edge == "rise" else cell.waveform_fall
    first = edge_points(header, waveform_name, job.slews[0], job.input_edge, job.vdd)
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
    points = []
    for (i, slew), (j, load) in itertools.product(enumerate(job.slews), enumerate(job.loads)):
        wave = _wave_params(edge_points(header, waveform_name, slew, job.input_edge, job.vdd))
        points.append(point_text.format(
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
        temp=f"{job.temp:g}", load=f"{job.loads[0] * header.cap_unit:.6g}",
        wave_params=" ".join(f"{key}={value:.6g}" for key, value in params.items()),
        sources="\n".join(sources), ports=instance, output=cell.output.lower(), points="".join(points),
    )
    return spice.Deck(name, text, [kit.model_path(corner), netlist], len(points))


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
    charge: np.ndarray          # coulomb, into the related pin over the run
    settled: np.ndarray         # seconds, when the run stopped
    input_end: np.ndarray       # seconds, when the input edge ends


def table_from_rows(job, rows):
    header = job.cell.header
    shape = (len(job.slews), len(job.loads))
    delay, transition, charge, settled = (np.full(shape, np.nan) for _ in range(4))
    for i, j, t_in, t_out, t_low, t_high, q, t_end in rows:
        i, j = int(i), int(j)
        delay[i, j] = (t_out - t_in) / header.time_unit
        transition[i, j] = abs(t_high - t_low) / header.slew_derate / header.time_unit
        charge[i, j], settled[i, j] = q, t_end
    if not np.all(np.isfinite(delay)) or not np.all(np.isfinite(transition)):
        raise CharacterisationError(f"{job.cell.name} {job.related} {job.input_edge}: a grid point has no result")
    waveform = job.cell.waveform_rise if job.input_edge == "rise" else job.cell.waveform_fall
    ends = np.array([[START_PS * 1e-12 + edge_points(header, waveform, slew, job.input_edge, job.vdd)[-1][0]
                      for _ in job.loads] for slew in job.slews])
    return Table(job.related, job.state, job.input_edge, job.output_edge, job.slews, job.loads,
                 delay, transition, charge, settled, ends)


def slowest(tables):
    """Per grid point, the delay of the slowest side state and that state's transition."""
    delays = np.stack([table.delay for table in tables])
    pick = np.argmax(delays, axis=0)
    transitions = np.stack([table.transition for table in tables])
    rows, columns = np.indices(pick.shape)
    return delays[pick, rows, columns], transitions[pick, rows, columns]


def pin_capacitance(tables, vdd, cap_unit):
    """Charge into the pin over the swing, at the fastest slew and lightest load, largest over side states."""
    values = []
    for table in tables:
        if table.settled[0, 0] <= table.input_end[0, 0]:
            raise CharacterisationError(f"pin {table.related}: the run stopped before the input edge ended, so its charge is incomplete")
        values.append(abs(table.charge[0, 0]) / vdd / cap_unit)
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
        return pin_capacitance(tables, self.vdd, self.cell.header.cap_unit)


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


def characterise(cells, point, netlist_folder, run_folder):
    """Simulate every arc, side state and edge of the cells at one corner and voltage."""
    jobs, decks = [], []
    for cell in cells:
        netlist = kit.write_simulation_copy(cell.name, cell.flavour, netlist_folder)
        for job in jobs_for(cell, point):
            name = f"{cell.name}/{job.related}/{job.input_edge}/{state_text(job.state).replace(' ', '_')}/{point.label}"
            jobs.append(job)
            decks.append(build_deck(job, netlist, point.corner, name, run_folder))
    results = spice.run_all(decks, run_folder, f"{point.label} ngspice runs")
    models = {cell.name: CellModel(cell, point.vdd, point.temp, point.corner, []) for cell in cells}
    for job, rows in zip(jobs, results):
        models[job.cell.name].tables.append(table_from_rows(job, rows))
    return [models[cell.name] for cell in cells]
