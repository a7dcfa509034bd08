import dataclasses
import re
import subprocess
from pathlib import Path

from . import tools

TEMPLATE = Path(__file__).resolve().parent.parent / "sta" / "time_macro.tcl"
EDGES = {"^": "rise", "v": "fall"}
SECTION = re.compile(r"^afmatch: (.*)$", re.M)
ERROR = re.compile(r"^\s*Error\b.*$", re.M)
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class StaError(Exception):
    pass


@dataclasses.dataclass
class PathPoint:
    pin: str
    edge: str
    cell: str
    slew: float                     # ps; None where the report leaves it out
    delay: float
    time: float


@dataclasses.dataclass
class TimedPath:
    edge: str                       # at the input port
    arrival: float                  # ps at the output port
    points: list

    @property
    def output_edge(self):
        return self.points[-1].edge


@dataclasses.dataclass
class Lookup:
    instance: str
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    delay: float
    slew: float


@dataclasses.dataclass
class Report:
    paths: dict                     # input edge -> TimedPath
    lookups: list
    script: Path
    warnings: list

    def stage_sum(self, edge):
        """The path delay as the sum of report_dcalc's table lookups along the path's own edges."""
        total = 0.0
        points = {point.pin: point for point in self.paths[edge].points}
        for lookup in self.lookups:
            driven = points.get(f"{lookup.instance}/{lookup.from_pin}")
            if driven and driven.edge == lookup.from_edge:
                total += lookup.delay
        return total


# SCRIPT

def tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\[\]$\"\\;]", text) or not text:
        if re.search(r"[{}\\]", text):
            raise StaError(f"{text!r} cannot be written as a Tcl word")
        return "{" + text + "}"
    return text


def tcl_list(values):
    return " ".join(tcl_word(value) for value in values)


def script_text(libraries, verilog, top, input_slew, load, stages, path_spice=(), ports=("req_in", "req_out")):
    lines = [
        f"set libraries [list {tcl_list(libraries)}]",
        f"set verilog {tcl_word(verilog)}",
        f"set top {tcl_word(top)}",
        f"set input_port {tcl_word(ports[0])}",
        f"set output_port {tcl_word(ports[1])}",
        f"set input_slew {input_slew:.6g}",
        f"set load {load:.6g}",
        f"set stages [list {' '.join('{' + tcl_list(stage) + '}' for stage in stages)}]",
        f"set path_spice [list {tcl_list(path_spice)}]",
        f"source {tcl_word(TEMPLATE)}",
    ]
    return "\n".join(lines) + "\n"


def run(script, folder):
    """Run OpenSTA on a script in its own folder. Any error line, a non-zero exit or a report that stops before its
    end fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.tcl"
    path.write_text(script)
    done = tools.call("sta", ["-no_init", "-exit", path.name], cwd=folder, stdout=subprocess.PIPE,
                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
    (folder / "sta.log").write_text(done.stdout)
    if match := ERROR.search(done.stdout):
        raise StaError(f"{path}: sta said: {match.group(0).strip()}")
    if done.returncode != 0:
        raise StaError(f"{path}: sta exited with code {done.returncode}")
    return done.stdout


# REPORTS

def sections(text, path="sta report"):
    found = {}
    matches = list(SECTION.finditer(text))
    for match, following in zip(matches, matches[1:] + [None]):
        found[match.group(1).strip()] = text[match.end():following.start() if following else len(text)]
    if "end" not in found:
        raise StaError(f"{path}: the report stops before its end")
    return found


def parse_path(text, edge, path="sta report", start="req_in", end="req_out"):
    """One report_checks path from start to end. Every row between the rules must read."""
    if not re.search(rf"^Startpoint: {re.escape(start)} \(input port\)", text, re.M) \
            or not re.search(rf"^Endpoint: {re.escape(end)} \(output port\)", text, re.M):
        raise StaError(f"{path}: checks {edge}: no path from {start} to {end}")
    rules = [match.end() for match in re.finditer(r"^-{20,}$", text, re.M)]
    if len(rules) < 2:
        raise StaError(f"{path}: checks {edge}: the path table is incomplete")
    points, arrival = [], None
    for line in text[rules[0]:text.find("\n-", rules[0] + 1)].strip("\n").splitlines():
        if match := re.fullmatch(rf"\s*({NUMBER})\s+data arrival time\s*", line):
            arrival = float(match.group(1))
            continue
        match = re.fullmatch(rf"\s*((?:{NUMBER}\s+){{2,4}})([v^])\s+(.+?)\s*", line)
        if not match:
            raise StaError(f"{path}: checks {edge}: cannot read the row {line.strip()!r}")
        numbers = [float(word) for word in match.group(1).split()]
        description = match.group(3)
        if description == "input external delay":
            continue
        pin = re.fullmatch(r"(\S+) \((\S+)\)", description)
        if not pin:
            raise StaError(f"{path}: checks {edge}: cannot read the pin in {line.strip()!r}")
        slew = numbers[-3] if len(numbers) >= 3 else None
        points.append(PathPoint(pin.group(1), EDGES[match.group(2)], pin.group(2), slew, numbers[-2], numbers[-1]))
    if arrival is None:
        raise StaError(f"{path}: checks {edge}: no data arrival time")
    if not points or points[0].pin != start or points[0].edge != edge or points[-1].pin != end:
        raise StaError(f"{path}: checks {edge}: the path does not run from {start} {edge} to {end}")
    if abs(points[-1].time - arrival) > 1e-3:
        raise StaError(f"{path}: checks {edge}: the arrival {arrival} differs from the last row's {points[-1].time}")
    return TimedPath(edge, arrival, points)


def parse_lookups(text, instance, from_pin, to_pin, path="sta report"):
    """report_dcalc of one arc: the delay and slew that the tables give for each edge."""
    lookups = []
    blocks = re.split(r"^(\S+) ([v^]) -> (\S+) ([v^])$", text, flags=re.M)
    for index in range(1, len(blocks), 5):
        pins, body = blocks[index:index + 4], blocks[index + 4]
        delay = re.search(rf"^Delay = ({NUMBER})$", body, re.M)
        slew = re.search(rf"^Slew = ({NUMBER})$", body, re.M)
        if (pins[0], pins[2]) != (from_pin, to_pin) or not delay or not slew:
            raise StaError(f"{path}: dcalc {instance} {from_pin} {to_pin}: cannot read the arc {' '.join(pins)}")
        lookups.append(Lookup(instance, from_pin, to_pin, EDGES[pins[1]], EDGES[pins[3]],
                              float(delay.group(1)), float(slew.group(1))))
    if not lookups:
        raise StaError(f"{path}: dcalc {instance} {from_pin} {to_pin}: no arc was reported")
    return lookups


def parse_report(text, stages, script="sta report", ports=("req_in", "req_out")):
    found = sections(text, script)
    paths = {}
    for edge in ("rise", "fall"):
        if f"checks {edge}" not in found:
            raise StaError(f"{script}: the report has no checks {edge} section")
        paths[edge] = parse_path(found[f"checks {edge}"], edge, script, *ports)
    lookups = []
    for instance, from_pin, to_pin in stages:
        name = f"dcalc {instance} {from_pin} {to_pin}"
        if name not in found:
            raise StaError(f"{script}: the report has no {name} section")
        lookups += parse_lookups(found[name], instance, from_pin, to_pin, script)
    warnings = re.findall(r"^Warning.*$", text, re.M)
    return Report(paths, lookups, Path(script), warnings)


def time_macro(libraries, verilog, top, input_slew, load, stages, folder, path_spice=(), ports=("req_in", "req_out")):
    """Time a path from one input port to one output port in OpenSTA. Returns the parsed report."""
    script = script_text(libraries, verilog, top, input_slew, load, stages, path_spice, ports)
    text = run(script, folder)
    return parse_report(text, stages, Path(folder) / "run.tcl", ports)


# MIS VIEWS

VIEWS_TEMPLATE = TEMPLATE.parent / "time_views.tcl"


@dataclasses.dataclass
class Arrivals:
    late: TimedPath                 # max path, from whichever input sets it
    early: TimedPath
    late_from: str
    early_from: str
    warnings: list


def views_script(late, early, verilog, top, join_pin, request_slew, join_slew, join_arrival, load, output_edge):
    lines = [
        f"set late {tcl_word(late)}",
        f"set early {tcl_word(early)}",
        f"set verilog {tcl_word(verilog)}",
        f"set top {tcl_word(top)}",
        f"set join_pin {tcl_word(join_pin)}",
        f"set request_slew {request_slew:.6g}",
        f"set join_slew {join_slew:.6g}",
        f"set join_arrival {join_arrival:.6g}",
        f"set load {load:.6g}",
        f"set output_edge {tcl_word(output_edge)}",
        f"source {tcl_word(VIEWS_TEMPLATE)}",
    ]
    return "\n".join(lines) + "\n"


def parse_arrivals(text, input_edge, inputs, script="sta report"):
    """The max and min paths to req_out, each from one of inputs with input_edge there, or with its own edge where
    input_edge maps each input to one."""
    edges = input_edge if isinstance(input_edge, dict) else {name: input_edge for name in inputs}
    found = sections(text, script)
    paths = {}
    for kind in ("max", "min"):
        if kind not in found:
            raise StaError(f"{script}: the report has no {kind} section")
        start = re.search(r"^Startpoint: (\S+) \(input port\)", found[kind], re.M)
        if not start or start.group(1) not in inputs:
            raise StaError(f"{script}: {kind}: the path starts at no input of {', '.join(inputs)}")
        kind_line = re.search(r"^Path Type: (\S+)$", found[kind], re.M)
        if not kind_line or kind_line.group(1) != kind:
            raise StaError(f"{script}: {kind}: the report is not a {kind} path")
        paths[kind] = (start.group(1), parse_path(found[kind], edges[start.group(1)], script, start.group(1)))
    warnings = re.findall(r"^Warning.*$", text, re.M)
    return Arrivals(paths["max"][1], paths["min"][1], paths["max"][0], paths["min"][0], warnings)


def time_views(late, early, verilog, top, join_pin, request_slew, join_slew, join_arrival, load, input_edge,
               output_edge, folder):
    """Both inputs switching, req_in at time zero and the join pin at join_arrival, both in ps. input_edge is the
    edge at every input, or a map from input to edge."""
    script = views_script(late, early, verilog, top, join_pin, request_slew, join_slew, join_arrival, load,
                          output_edge)
    text = run(script, folder)
    return parse_arrivals(text, input_edge, ["req_in", join_pin], Path(folder) / "run.tcl")
