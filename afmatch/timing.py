import csv
import dataclasses
import io
import math
import os
import re
from pathlib import Path

from . import characterise, kit, liberty, macro, pin_load, request, segments, spice, sta, tools

INPUT_SLEW_PS = 25.0            # off the kit's slew index, so the first stage interpolates
LOAD_FF = 3.0                   # off the kit's load index, between 2.88 and 5.76 fF
BOUND_PCT = 10.0                # both path checks
WINDOW_DELAYS = 3               # each input edge gets this many STA path delays before the next one
START_PS = 10.0
STEP_PS = 0.5


class TimingError(Exception):
    pass


@dataclasses.dataclass
class Check:
    check: str                      # shipped_path or own_path
    point: str
    edge: str                       # at req_in
    sta_ps: float = None
    spice_ps: float = None
    sta_run: str = ""
    spice_run: str = ""
    bound_pct: float = BOUND_PCT
    not_run: str = ""               # why the check was not run here

    @property
    def error_pct(self):
        return 100.0 * (self.sta_ps - self.spice_ps) / self.spice_ps

    @property
    def passed(self):
        return not self.not_run and abs(self.error_pct) <= self.bound_pct

    @property
    def label(self):
        return f"req_in {self.edge}"


def judge(check, point, edge, sta_ps, spice_ps, sta_run="", spice_run="", bound_pct=BOUND_PCT):
    for name, value in (("STA", sta_ps), ("ngspice", spice_ps)):
        if not isinstance(value, float) or not math.isfinite(value) or not value > 0:
            raise TimingError(f"{check} {point} {edge}: the {name} path delay {value!r} is not a positive number")
    return Check(check, point, edge, sta_ps, spice_ps, sta_run, spice_run, bound_pct)


def kit_corner(point):
    corner = kit.CORNERS[point.corner]
    return abs(point.vdd - corner.vdd) < 1e-6 and abs(point.temp - corner.temp) < 1e-6


# DIRECT TRANSISTOR RUN

def _chain(model, point):
    return kit.find_cell(model.chain_cell.rsplit(kit.SUFFIX, 1)[0], model.flavour, point.corner)


def _relative(path, root):
    return os.path.relpath(Path(path).resolve(), (Path(root) / "run").resolve())


def direct_deck(model, netlist, point, state, estimate_ps, root, slew_ps=INPUT_SLEW_PS, load_ff=LOAD_FF):
    """One transient of the macro's own subcircuit: a rising driver-waveform edge at req_in, then a falling one
    after WINDOW_DELAYS estimated path delays."""
    chain = _chain(model, point)
    header = chain.header
    rise = characterise.edge_points(header, chain.waveform_rise, slew_ps, "rise", point.vdd)
    fall = characterise.edge_points(header, chain.waveform_fall, slew_ps, "fall", point.vdd)
    window = WINDOW_DELAYS * estimate_ps * 1e-12 + max(rise[-1][0], fall[-1][0])
    start = START_PS * 1e-12
    pwl = ["0 0"] + [f"{start + time:.6g} {level:.6g}" for time, level in rise]
    pwl += [f"{start + window + time:.6g} {level:.6g}" for time, level in fall]
    sources = [f"vin req_in 0 pwl({' '.join(pwl)})"]
    sources += [f"v{pin} {pin} 0 {point.vdd if level else 0:g}" for pin, level in state.items()]

    includes = [f'.include "{_relative(netlist, root)}"']

    sense = model.sense(macro.REQUEST_IN)
    first = "rise" if sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    if sense == "non_unate":
        raise TimingError(f"{model.name}: req_in is non-unate, so a path delay has no single output edge")
    level = {edge: header.thresholds["input"][edge] * point.vdd for edge in ("rise", "fall")}
    output = {edge: header.thresholds["output"][edge] * point.vdd for edge in ("rise", "fall")}
    text = spice.template("macro_path.sp").format(
        macro=model.name, state=characterise.state_text(state), corner=point.corner, vdd=f"{point.vdd:g}",
        slew=f"{slew_ps:g}", load=f"{load_ff:g}", models=kit.model_path(point.corner), includes="\n".join(includes),
        temp=f"{point.temp:g}", sources="\n".join(sources), ports=" ".join(model.inputs + [model.output, "VDD", "VSS"]),
        step=f"{STEP_PS}p", stop=f"{start + 2 * window:.6g}",
        input_rise=f"{level['rise']:.6g}", input_fall=f"{level['fall']:.6g}",
        output_first=f"{output[first]:.6g}", output_second=f"{output[second]:.6g}",
        first_edge=first, second_edge=second,
    )
    name = f"{model.name}/{point.label}/{characterise.state_text(state).replace(' ', ',')}"
    return spice.Deck(name, text, [kit.model_path(point.corner), netlist], 1)


def path_delays(deck, row):
    """{input edge: ps} from the POINT row of a macro path deck. Each output edge must fall between its own input
    edge and the next one, or the sense or the window is wrong."""
    _, in_rise, out_first, in_fall, out_second = row
    if not in_rise < out_first < in_fall < out_second:
        raise TimingError(f"deck {deck.name}: the output edges at {out_first:.4g} s and {out_second:.4g} s do not "
                          f"follow the input edges at {in_rise:.4g} s and {in_fall:.4g} s")
    return {"rise": (out_first - in_rise) * 1e12, "fall": (out_second - in_fall) * 1e12}


def direct_run(model, netlist, point, estimate_ps, root):
    """The slowest side state of the join gate, as the arc without `when` in the library is."""
    join = kit.find_cell(model.join_cell.rsplit(kit.SUFFIX, 1)[0], model.flavour, point.corner)
    first = next(pin for pin, net in model.instances[-1].pins.items() if net not in model.join_pins.values()
                 and pin != join.output)
    states = [{model.join_pins[pin]: level for pin, level in state.items()}
              for state in characterise.side_states(join, first)]
    decks = [direct_deck(model, netlist, point, state, estimate_ps, root) for state in states]
    results = spice.run_all(decks, root, f"{point.label} macro path runs")
    delays = [path_delays(deck, rows[0]) for deck, rows in zip(decks, results)]
    slowest = {edge: max(range(len(delays)), key=lambda index: delays[index][edge]) for edge in ("rise", "fall")}
    return {edge: (delays[index][edge], spice.key(decks[index])) for edge, index in slowest.items()}


# CHECKS AT EACH POINT

def _stage_list(model):
    return [list(stage) for stage in model.stages()]


def kit_libraries(model, point):
    """The kit's own Liberty files that hold the macro's cells at this corner, each read once."""
    cells = {instance.cell.rsplit(kit.SUFFIX, 1)[0] for instance in model.instances}
    return sorted({kit.find_cell(base, model.flavour, point.corner).header.path for base in cells})


def not_run_reason(point):
    corner = kit.CORNERS[point.corner]
    shipped = request.volts(corner.vdd)
    return (f"the kit ships {point.corner} tables only at {shipped} V and {corner.temp:g} C, and the deck that "
            f"write_path_spice writes takes its supply from the library, so both sides would be at {shipped} V "
            f"and not at {request.volts(point.vdd)} V")


def missing_library(library, job):
    """Why a library of build/NAME/lib is absent: left out by an earlier path check, or not written yet."""
    left = library.parent.parent / "left_out" / library.name
    if left.is_file():
        return (f"{library} was left out by afmatch time {job.path}, because it missed a path or pin-capacitance "
                f"check; it is kept as {left}")
    return f"{library} is missing; afmatch characterise {job.path} writes it"


def check_output_edges(model, report, folder):
    """{req_in edge: req_out edge} that the request's length and join gate give, which OpenSTA's paths through
    the written Verilog must follow before any deck runs."""
    first = "rise" if model.sense(macro.REQUEST_IN) == "positive_unate" else "fall"
    wanted = {"rise": first, "fall": "fall" if first == "rise" else "rise"}
    for edge, output_edge in wanted.items():
        if report.paths[edge].output_edge != output_edge:
            raise TimingError(f"{folder / 'run.tcl'}: req_in {edge} reaches req_out {report.paths[edge].output_edge}, "
                              f"but the request's length and join gate give {output_edge}")
    return wanted


def own_path(job, model, verilog, netlist, point, build):
    library = build / job.name / "lib" / liberty.file_name("kitcells", job.flavour, point)
    if not library.is_file():
        raise TimingError(missing_library(library, job))
    folder = build / job.name / "timing" / point.label / "own"
    report = sta.time_macro([library.resolve()], verilog.resolve(), model.name, INPUT_SLEW_PS, LOAD_FF,
                            _stage_list(model), folder)
    check_output_edges(model, report, folder)
    estimate = max(path.arrival for path in report.paths.values())
    delays = direct_run(model, netlist, point, estimate, build / "runs")
    checks = [judge("own_path", point.label, edge, report.paths[edge].arrival, delays[edge][0],
                    str(folder / "run.tcl"), str(build / "runs" / delays[edge][1])) for edge in ("rise", "fall")]
    return checks, delays


def macro_path(job, model, verilog, point, delays, build):
    """The macro as one cell of its own library, against the same direct transistor run as own_path."""
    library = build / job.name / "lib" / liberty.macro_file_name(job.flavour, point)
    if not library.is_file():
        raise TimingError(missing_library(library, job))
    top = verilog.with_name(f"{model.name}_top.v")
    folder = build / job.name / "timing" / point.label / "macro"
    report = sta.time_macro([library.resolve()], top.resolve(), f"{model.name}_top", INPUT_SLEW_PS, LOAD_FF,
                            [["line", macro.REQUEST_IN, macro.REQUEST_OUT]], folder)
    return [judge("macro_path", point.label, edge, report.paths[edge].arrival, delays[edge][0],
                  str(folder / "run.tcl"), str(build / "runs" / delays[edge][1])) for edge in ("rise", "fall")]


# WRITE_PATH_SPICE PLAYBACK

def playback_deck(written, header, point, edge, output_edge, estimate_ps, root, load_ff=LOAD_FF):
    """The deck that write_path_spice wrote, made ready for our simulation stage. OpenSTA leaves out the output
    load and .temp, includes the path's subcircuit file by its bare name, and sizes .tran itself, so those lines
    are written here."""
    written = Path(written)
    subckt = written.with_suffix(".subckt")
    for path in (written, subckt):
        if not path.is_file():
            raise TimingError(f"{path} is missing; write_path_spice did not write it")
    lines = []
    for line in written.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".tran", ".print", ".end"):
            continue
        if keyword == ".include" and line.split('"')[1:2] == [subckt.name]:
            line = f'.include "{_relative(subckt, root)}"'
        lines.append(line)
    if not any(_relative(subckt, root) in line for line in lines):
        raise TimingError(f"{written} does not include {subckt.name}")
    supplies = {float(value) for value in re.findall(r"^v\S* \S+/VDD 0 (\S+)$", "\n".join(lines), re.M)}
    if not supplies or any(abs(value - point.vdd) > 1e-6 for value in supplies):
        raise TimingError(f"{written} supplies its stages at {sorted(supplies)} V, not at {point.vdd:g} V")
    level = header.thresholds["input"][edge] * point.vdd
    output = header.thresholds["output"][output_edge] * point.vdd
    stop = WINDOW_DELAYS * estimate_ps + 2 * INPUT_SLEW_PS
    lines += [
        f".temp {point.temp:g}",
        f"cload req_out 0 {load_ff:g}f",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop:.6g}p",
        f"meas tran in_edge when v(req_in)={level:.6g} {edge}=1",
        f"meas tran out_edge when v(req_out)={output:.6g} {output_edge}=1",
        "echo POINT 0 $&in_edge $&out_edge",
        "quit",
        ".endc",
        ".end",
    ]
    text = "\n".join(lines) + "\n"
    model_files = re.findall(r'^\.include "([^"]+)"', text, re.M)
    includes = [Path(root) / "run" / name if not os.path.isabs(name) else Path(name) for name in model_files]
    return spice.Deck(f"write_path_spice {point.label} {edge}", text, [path.resolve() for path in includes], 1)


def shipped_path(job, model, verilog, point, build):
    folder = build / job.name / "timing" / point.label / "shipped"
    cells = sorted({instance.cell for instance in model.instances})
    subckt_file = kit.write_path_spice_copy(cells, model.flavour, build / "kit" / model.flavour / "path_spice" /
                                            ("+".join(cells) + ".sp"))
    report = sta.time_macro(kit_libraries(model, point), verilog.resolve(), model.name, INPUT_SLEW_PS, LOAD_FF,
                            _stage_list(model), folder,
                            path_spice=(folder.resolve(), subckt_file.resolve(), kit.model_path(point.corner)))
    estimate = max(path.arrival for path in report.paths.values())
    decks = []
    for edge, output_edge in check_output_edges(model, report, folder).items():
        decks.append(playback_deck(folder / edge / "path_1.sp", _chain(model, point).header, point, edge, output_edge, estimate, build / "runs"))
    results = spice.run_all(decks, build / "runs", f"{point.label} write_path_spice runs")
    checks = []
    for edge, deck, rows in zip(("rise", "fall"), decks, results):
        (_, in_edge, out_edge), = rows
        if not out_edge > in_edge:
            raise TimingError(f"deck {deck.name}: the output edge at {out_edge:.4g} s comes before the input edge")
        checks.append(judge("shipped_path", point.label, edge, report.paths[edge].arrival, (out_edge - in_edge) * 1e12,
                            str(folder / "run.tcl"), str(build / "runs" / spice.key(deck))))
    return checks


# REQUEST

def pin_capacitance(job, model, netlist, point, build):
    """Our macro library's input pin capacitances against the delay-matched load of a NAND2xp5 chain stage."""
    library = build / job.name / "lib" / liberty.macro_file_name(job.flavour, point)
    if not library.is_file():
        raise TimingError(missing_library(library, job))
    try:
        return pin_load.check_macro(model, library, netlist, point, build)
    except pin_load.PinLoadError as error:
        raise TimingError(f"pin capacitance of {model.name} at {point.label}: {error}") from None


def time_request(job, build=Path("build")):
    """The path checks and the pin-capacitance check at every point of the request. Every check that runs is
    written to the report before any miss stops the command."""
    if job.line is None:
        raise TimingError(f"{job.path}: the request names no macro (length, drive, chain_pin, join)")
    checks, capacitances = [], []
    for point in job.points:
        model = macro.build(job.line, job.flavour, point.corner)
        verilog, netlist = macro.write(model, build / job.name)
        if kit_corner(point):
            checks += shipped_path(job, model, verilog, point, build)
        else:
            checks += [Check("shipped_path", point.label, edge, not_run=not_run_reason(point)) for edge in ("rise", "fall")]
        own, delays = own_path(job, model, verilog, netlist, point, build)
        checks += own + macro_path(job, model, verilog, point, delays, build)
        capacitances += pin_capacitance(job, model, netlist, point, build)
    write_csv(build / job.name / "timing" / "paths.csv", checks)
    write_csv(build / job.name / "timing" / "pin_capacitance.csv", capacitances)
    write_report(Path("reports") / f"{job.name}_timing.md", job, model.name, checks + capacitances)
    return checks + capacitances


# LEFT OUT

OWN_CHECKS = ("own_path", "macro_path", "pin_capacitance")     # each judges one of our libraries


def library_file(job, check, point):
    if check == "own_path":
        return liberty.file_name("kitcells", job.flavour, point)
    return liberty.macro_file_name(job.flavour, point)


def missed_libraries(job, checks):
    """[(library file name, its missed checks)] for every point where our kit-cell or macro library times the macro
    past the bound, or where our macro library's pin capacitance misses. A miss of the kit's shipped tables names
    none of ours."""
    points = {point.label: point for point in job.points}
    missed = {}
    for check in checks:
        if check.check not in OWN_CHECKS or check.not_run or check.passed:
            continue
        if check.point not in points:
            raise TimingError(f"{job.path}: a {check.check} check at {check.point}, which is not a point of the request")
        missed.setdefault(library_file(job, check.check, points[check.point]), []).append(check)
    return sorted(missed.items())


def leave_out(job, checks, build=Path("build")):
    """Move each library that missed its path check out of build/NAME/lib into build/NAME/left_out, so that it is
    not among the written libraries, and drop a copy left out by an earlier run of a library that now passes.
    Returns [(moved library, its misses)]."""
    missed = dict(missed_libraries(job, checks))
    points = {point.label: point for point in job.points}
    for check in checks:
        if check.check in OWN_CHECKS and check.passed and check.point in points:
            file = library_file(job, check.check, points[check.point])
            if file not in missed:
                (build / job.name / "left_out" / file).unlink(missing_ok=True)
    moved = []
    for file, found in missed.items():
        library = build / job.name / "lib" / file
        if not library.is_file():
            raise TimingError(f"{library} is missing, so the library that missed its path check cannot be left out")
        target = build / job.name / "left_out" / file
        target.parent.mkdir(parents=True, exist_ok=True)
        os.replace(library, target)
        moved.append((target, found))
    return moved


def check_row(check):
    if isinstance(check, pin_load.PinCheck):
        return capacitance_row(check)
    row = {"check": check.check, "point": check.point, "edge": check.edge, "sta_ps": "", "ngspice_ps": "",
           "error_pct": "", "bound_pct": f"{check.bound_pct:g}", "result": "not run", "sta_run": "",
           "ngspice_run": "", "not_run": check.not_run}
    if not check.not_run:
        row.update(sta_ps=f"{check.sta_ps:.2f}", ngspice_ps=f"{check.spice_ps:.2f}", error_pct=f"{check.error_pct:+.2f}",
                   result="pass" if check.passed else "MISS", sta_run=check.sta_run, ngspice_run=check.spice_run)
    return row


def capacitance_row(check):
    return {"check": check.check, "point": check.point, "pin": check.pin, "edge": check.edge, "state": check.state,
            "written_ff": f"{check.written_ff:.4f}", "matched_ff": f"{check.matched_ff:.4f}",
            "error_pct": f"{check.error_pct:+.2f}", "bound_pct": f"{check.bound_pct:g}",
            "result": "pass" if check.passed else "MISS", "ngspice_run": check.run}


def write_csv(path, checks):
    if not checks:
        raise TimingError(f"{path}: no check ran, so there is nothing to write")
    stream = io.StringIO()
    writer = csv.DictWriter(stream, fieldnames=list(check_row(checks[0])), lineterminator="\n")
    writer.writeheader()
    writer.writerows(check_row(check) for check in checks)
    tools.write_atomic(path, stream.getvalue())


CHECK_NAMES = {"shipped_path": "kit's shipped tables", "own_path": "our kit-cell libraries",
               "macro_path": "our macro library"}


def write_report(path, job, name, checks):
    paths = [check for check in checks if not isinstance(check, pin_load.PinCheck)]
    capacitances = [check for check in checks if isinstance(check, pin_load.PinCheck)]
    lines = [
        f"# Path delay and pin capacitance of {name}",
        "",
        f"Written by `afmatch time {job.path}` (afmatch/timing.py). OpenSTA times `req_in` to `req_out` with a "
        f"{INPUT_SLEW_PS:g} ps input transition and a {LOAD_FF:g} fF load three ways: on the kit's shipped tables, on "
        f"our kit-cell library of the same corner and voltage, and on our macro library, where the macro is one cell. "
        f"The shipped-table figure is compared with ngspice on the deck that `write_path_spice` writes from the "
        f"flattened kit netlist, and both of our own figures with one direct ngspice run of the macro's subcircuit "
        f"driven by the kit's driver waveform. Every bound is {BOUND_PCT:g}%. The error is (STA − ngspice) / ngspice. "
        f"Each OpenSTA figure names its script under `build/` and each ngspice figure its run folder under "
        f"`build/runs/`.",
        "",
        "| point | table source | req_in edge | OpenSTA (ps) | ngspice (ps) | error | result | OpenSTA run | ngspice run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for check in paths:
        row = check_row(check)
        runs = [f"`{row[key]}`" if row[key] else "" for key in ("sta_run", "ngspice_run")]
        error = f"{row['error_pct']}%" if row["error_pct"] else ""
        cells = [row["point"], CHECK_NAMES[check.check], row["edge"], row["sta_ps"], row["ngspice_ps"], error,
                 row["result"], *runs]
        lines.append("| " + " | ".join(cells) + " |")
    if capacitances:
        lines += [
            "",
            f"Each input pin of our macro library, both edges, against the lumped load that gives a "
            f"{characterise.REFERENCE_CELL} stage driving the real pin the same delay, with the stage's input at the "
            f"chain's own slew. The pin is on the macro's front segment for `req_in` and on its back segment for a "
            f"join pin, or on the whole subcircuit for a line of fewer than {segments.WHOLE_BELOW} stages, and "
            f"`req_out` carries the grid's lightest load. The bound is "
            f"{pin_load.BOUND_PCT:g}%, and the error is (written − matched) / matched.",
            "",
            "| point | pin | pin edge | other inputs | written (fF) | delay-matched (fF) | error | result | ngspice run |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for check in capacitances:
            row = capacitance_row(check)
            lines.append(f"| {row['point']} | {row['pin']} | {row['edge']} | {row['state']} | {row['written_ff']} | "
                         f"{row['matched_ff']} | {row['error_pct']}% | {row['result']} | `{row['ngspice_run']}` |")
    left = missed_libraries(job, checks)
    if left:
        lines += ["", f"Left out of `build/{job.name}/lib/`, moved to `build/{job.name}/left_out/`, because they "
                      f"miss a check:", ""]
        lines += [f"- `{file}`: " + ", ".join(f"{check.check} {check.point} {check.label} {check.error_pct:+.2f}%"
                                               for check in found) for file, found in left]
    reasons = sorted({(check.point, check.not_run) for check in paths if check.not_run})
    if reasons:
        lines += ["", "Checks not run:", ""]
        lines += [f"- {check_point}: the shipped-table check was not run, because {reason}." for check_point, reason in reasons]
    tools.write_atomic(path, "\n".join(lines) + "\n")
