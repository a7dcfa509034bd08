import dataclasses
import math
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import characterise, kit, macro, segments, spice

BOUND_PCT = 4.0
# Lumped loads as shares of the written capacitance. The twin's delay is nearly linear in its load, and the shares
# close to one keep the interpolation short where the bound is decided.
SHARES = (0.25, 0.5, 0.8, 0.9, 1.0, 1.1, 1.25, 2.0, 4.0)


class PinLoadError(Exception):
    pass


@dataclasses.dataclass
class PinCheck:
    point: str
    pin: str
    edge: str                       # at the macro pin
    state: str                      # the other macro inputs
    written_ff: float
    matched_ff: float
    run: str = ""
    bound_pct: float = BOUND_PCT
    check: str = "pin_capacitance"
    not_run: str = ""

    @property
    def error_pct(self):
        return 100.0 * (self.written_ff - self.matched_ff) / self.matched_ff

    @property
    def passed(self):
        return abs(self.error_pct) <= self.bound_pct

    @property
    def label(self):
        return f"{self.pin} {self.edge}"


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise PinLoadError(f"{name} {value!r} is not a positive number")
    return float(value)


def judge(point, pin, edge, state, written_ff, matched_ff, run=""):
    return PinCheck(point, pin, edge, state, _positive(f"{pin} {edge}: the written capacitance", written_ff),
                    _positive(f"{pin} {edge}: the delay-matched load", matched_ff), run)


# WRITTEN LIBRARY

def written_capacitance(path, cell_name):
    """{pin: (rise_capacitance, fall_capacitance)} of every input pin of one cell of a written library."""
    path = Path(path)
    if not path.is_file():
        raise PinLoadError(f"{path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PinLoadError(f"{path} could not be read as Liberty: {error}") from None
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell_name]
    if len(cells) != 1:
        raise PinLoadError(f"{path} holds {len(cells)} cells named {cell_name}, not one")
    found = {}
    for pin in cells[0].get_groups("pin"):
        if pin["direction"] != "input":
            continue
        name = str(pin.args[0]).strip('"')
        values = []
        for attribute in ("rise_capacitance", "fall_capacitance"):
            value = pin[attribute]
            if value is None:
                raise PinLoadError(f"{path}: pin {name} of {cell_name} has no {attribute}")
            values.append(_positive(f"{path}: pin {name} {attribute}", float(value)))
        found[name] = tuple(values)
    return found


# SECOND SIMULATION

def pin_states(model, point, pin):
    """The settings of the macro's other inputs under which pin switches req_out, as macro pins."""
    if pin == macro.REQUEST_IN:
        return [segments.join_states(model, point)[0][1]]
    join = segments._cell(model.join_cell, model, point)
    kit_pin = next(name for name, net in model.join_pins.items() if net == pin)
    return [segments.as_macro_state(model, join, state) for state in characterise.side_states(join, kit_pin)]


def form(model):
    """Segments as in characterisation, or the whole macro for a chain too short to hold them."""
    return "whole" if model.length < segments.WHOLE_BELOW else "segment"


def device(model, netlist, point, pin, state, shape, build):
    """What the driver's pin drives: the whole macro, the front segment for req_in (stages 1 to 4, loaded by
    stages 5 and 6), or the back segment for a join pin (the last chain stage with its input held, and the join
    gate). Returns a description, the netlists to include, the supply lines for the held inputs and the
    instances. req_out carries the grid's lightest load, and the front segment holds no other input."""
    chain = segments._cell(model.chain_cell, model, point)
    _, _, grid_loads = segments.grid(model, point)
    out_load = f"cout req_out 0 {grid_loads[0] * chain.header.cap_unit:.6g}"
    held = dict(state)
    said = f"({characterise.state_text(state)})"

    if shape == "whole":
        nets = {name: ("pin" if name == pin else name) for name in model.inputs}
        ports = " ".join([*(nets[name] for name in model.inputs), model.output, "vdd", "vss"])
        return f"{model.name} {said}", [netlist], held, [f"xmacro {ports} {model.name}", out_load]
    if shape != "segment":
        raise PinLoadError(f"no pin-load deck of the form {shape!r}")

    chain_copy = kit.write_simulation_copy(chain.name, model.flavour, build / "kit")
    if pin == macro.REQUEST_IN:
        return (f"the front segment of {model.name}", [chain_copy], {},
                segments.front_instances(model, chain, "pin"))

    # The last stage's input is stage length - 1, which follows req_in when length - 1 is even.
    join = segments._cell(model.join_cell, model, point)
    join_copy = kit.write_simulation_copy(join.name, model.flavour, build / "kit")
    request = held.pop(macro.REQUEST_IN)
    held = {"prior": request if (model.length - 1) % 2 == 0 else not request, **held}
    join_nets = {join.inputs[0]: "last", join.output: macro.REQUEST_OUT,
                 **{kit_pin: ("pin" if net == pin else net) for kit_pin, net in model.join_pins.items()}}
    last = segments._nodes(chain, {model.chain_pin: "prior", segments._tied(chain, model.chain_pin): "vdd",
                                   chain.output: "last"})
    return (f"the back segment of {model.name} {said}", [chain_copy, join_copy], held,
            [f"xlast {last} {chain.name}", f"xjoin {segments._nodes(join, join_nets)} {join.name}", out_load])


def deck(model, netlist, point, pin, edge, state, written_ff, reference, build, shape=None):
    """A NAND2xp5 stage driving the pin and a twin driving a capacitor, both from one driver-waveform edge at the
    chain's own slew, at loads around the written capacitance."""
    shape = shape or form(model)
    stage = characterise.driver(model.flavour, point, edge, reference, build / "kit")
    header = stage.cell.header
    runs = build / "runs"
    target, netlists, held, instances = device(model, netlist, point, pin, state, shape, build)
    files = list(dict.fromkeys([stage.netlist, *netlists]))
    loads = [share * written_ff * header.cap_unit for share in SHARES]
    sense, level = segments._settle(edge, point.vdd)
    text = spice.template("pin_load.sp").format(
        driver=stage.cell.name, target=target, pin=pin, edge=edge,
        corner=point.corner, vdd=f"{point.vdd:g}", models=kit.model_path(point.corner),
        includes="\n".join(f'.include "{segments.relative(path, runs)}"' for path in files),
        temp=f"{point.temp:g}", first_load=f"{loads[0]:.6g}", pwl=stage.pwl,
        sources="\n".join(f"v{name} {name} 0 {point.vdd if level else 0:g}" for name, level in held.items()),
        driver_ports=stage.ports("pin"), twin_ports=stage.ports("twin"), device="\n".join(instances),
        loads=" ".join(f"{load:.6g}" for load in loads),
        stop_sense=sense, stop_level=level, step=f"{characterise.STEP_PS}p", limit=f"{characterise.LIMIT_NS}n",
        input_mid=f"{header.thresholds['input'][characterise.other_edge(edge)] * point.vdd:.6g}",
        input_edge=characterise.other_edge(edge),
        output_mid=f"{header.thresholds['output'][edge] * point.vdd:.6g}")
    kind = "pin_load" if shape == "whole" else "pin_load_segment"
    name = f"{model.name}/{kind}/{pin}/{edge}/{characterise.state_text(state).replace(' ', ',')}/{point.label}"
    return spice.Deck(name, text, [kit.model_path(point.corner), *files], len(SHARES)), loads


def matched_load(name, rows, loads):
    """The lumped load in farads at which the twin's delay equals the driver's into the real pin, by linear
    interpolation between the two swept loads around it."""
    if len(rows) != len(loads):
        raise PinLoadError(f"deck {name}: {len(rows)} of {len(loads)} result lines")
    gaps = []
    for row, load in zip(rows, loads):
        if len(row) != 4 or not all(math.isfinite(value) for value in row):
            raise PinLoadError(f"deck {name}: a result line holds {row}, not a load and three times")
        value, t_in, t_real, t_twin = row
        if abs(value - load) > 1e-4 * load:
            raise PinLoadError(f"deck {name}: a result line is for the load {value:.4g} F, not {load:.4g} F")
        if not (t_real > t_in and t_twin > t_in):
            raise PinLoadError(f"deck {name}: at {load:.4g} F an output crosses before the driver's input")
        gaps.append(t_twin - t_real)
    gaps = np.array(gaps)
    if np.any(np.diff(gaps) <= 0):
        raise PinLoadError(f"deck {name}: the twin's delay does not grow with its load")
    if not gaps[0] <= 0 <= gaps[-1]:
        raise PinLoadError(f"deck {name}: the delay-matched load lies outside the swept {loads[0]:.4g} to "
                           f"{loads[-1]:.4g} F")
    return float(np.interp(0.0, gaps, loads))


def check_macro(model, library, netlist, point, build, shape=None):
    """Every input pin of the macro, both edges and every side state, held to the delay-matched load."""
    written = written_capacitance(library, model.name)
    missing = [pin for pin in model.inputs if pin not in written]
    if missing:
        raise PinLoadError(f"{library}: {model.name} has no input pin {', '.join(missing)}")
    header = segments._cell(model.chain_cell, model, point).header
    reference = characterise.chain_slews(model.flavour, point, build / "kit", build / "runs")
    shape = shape or form(model)
    jobs = []
    for pin in model.inputs:
        for edge, written_ff in zip(("rise", "fall"), written[pin]):
            for state in pin_states(model, point, pin):
                built, loads = deck(model, netlist, point, pin, edge, state, written_ff, reference, build, shape)
                jobs.append((pin, edge, state, written_ff, built, loads))
    results = spice.run_all([job[4] for job in jobs], build / "runs", f"{point.label} pin load runs")
    checks = []
    for (pin, edge, state, written_ff, built, loads), rows in zip(jobs, results):
        matched = matched_load(built.name, rows, loads) / header.cap_unit
        front = shape == "segment" and pin == macro.REQUEST_IN
        held = "none (front segment)" if front else characterise.state_text(state)
        checks.append(judge(point.label, pin, edge, held, written_ff, matched, str(build / "runs" / spice.key(built))))
    return checks
