import argparse
import dataclasses
import datetime
import itertools
import os
import resource
import shlex
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import characterise, kit, macro, request, segments, spice, tables

ROOT = Path(__file__).resolve().parent.parent
CI = ROOT / "requests" / "ci.toml"
FULL = ROOT / "requests" / "srbdhf_full.toml"
REPORT = ROOT / "reports" / "macro_run_counts.md"
MEASURED_AT = "tt_0p70"
GOAL_RATIO = 0.1                # segments at most a tenth of the whole-transient CPU time
LISTED = {"flavours": "flavour", "drives": "drive"}
QUANTITIES = ("delay", "transition")


# LIBRARY REQUEST

def expand(path):
    """One checked request per flavour and drive of a library request, which lists flavours and drives where a
    request names one of each."""
    path = Path(path)
    data = request.read(path)
    for plural, single in LISTED.items():
        if single in data:
            raise request.RequestError(f"{path}: {single}: a library request lists {plural} instead")
        values = data.get(plural)
        if not isinstance(values, list) or not values or not all(isinstance(value, str) for value in values):
            raise request.RequestError(f"{path}: {plural}: must be a list of one or more names")
    jobs = []
    for flavour, drive in itertools.product(data["flavours"], data["drives"]):
        single = {key: value for key, value in data.items() if key not in LISTED}
        try:
            jobs.append(request.parse({**single, "flavour": flavour, "drive": drive}, path))
        except request.RequestError as error:
            raise request.RequestError(_listed_key(str(error), path)) from None
    return jobs


def _listed_key(message, path):
    """A refusal of one expanded request, named by the key that the library request lists."""
    for plural, single in LISTED.items():
        prefix = f"{path}: {single}: "
        if message.startswith(prefix):
            return f"{path}: {plural}: " + message[len(prefix):]
    return message


# COUNTING

@dataclasses.dataclass(frozen=True)
class Count:
    decks: int
    transients: int


EDGES = ("rise", "fall")


def _grid(slews, loads):
    return tuple((float(slew), float(load)) for slew, load in itertools.product(slews, loads))


def _arc_decks(arcs, point, owner="", candidates=True):
    """The grid deck and the candidate deck of each arc job (cell, related pin, side state, edge, slews, loads),
    each named by what its text holds, so that two jobs that write one deck share its run folder. owner keeps a
    deck to one macro."""
    decks = {}
    for cell, related, state, edge, slews, loads in arcs:
        arc = (owner, cell.name, related, characterise.state_text(state), edge, point.label)
        decks[(*arc, "grid", _grid(slews, loads))] = len(slews) * len(loads)
        if candidates:
            points = tuple(tables.candidate_points(slews, loads))
            decks[(*arc, "candidates", points)] = len(points)
    return decks


def _macro_decks(model, point, states, swept_slews, swept_loads):
    decks = {}
    for edge in EDGES:
        decks["front", model.name, point.label, edge] = len(swept_slews)
        decks["middle", model.name, point.label, edge] = 1
        for state in states:
            decks["back", model.name, point.label, edge, characterise.state_text(state)] = len(swept_loads)
    return decks


def _whole_decks(model, point, states, slews, loads):
    return {("whole", model.name, point.label, edge, characterise.state_text(state)): len(slews) * len(loads)
            for edge in EDGES for state in states}


def count_runs(jobs):
    """Decks and transients of a library by the structure of characterise_macro and characterise_request, for
    segments and for whole transients: ({method: {part: Count}}, {(flavour, corner): chain templates}). Candidate
    decks are counted and crossing decks are not. A deck that several macros write (the join gate's arcs and kit
    cells at one flavour, corner and voltage) is counted once. The whole-transient method runs the 49 grid points
    per join state and edge, and the join arcs of each macro on its grid alone."""
    found = {"segments": {}, "whole": {}}
    templates = {}
    for job in jobs:
        for corner in dict.fromkeys(point.corner for point in job.points):
            points = [point for point in job.points if point.corner == corner]
            model = macro.build(job.line, job.flavour, corner)
            template, slews, loads = segments.grid(model, points[0])
            templates.setdefault((job.flavour, corner), set()).add(template)
            swept_slews = np.union1d(slews, tables.middles(slews))
            swept_loads = np.union1d(loads, tables.middles(loads))
            states = [state for state, _ in segments.join_states(model, points[0])]
            join = kit.find_cell(job.line.join, job.flavour, corner)
            join_arcs = [(join, pin, state, edge, slews, loads) for pin in model.join_pins
                         for state in characterise.side_states(join, pin) for edge in EDGES]
            kit_arcs = [(arc.cell, arc.related, arc.state, arc.input_edge, arc.slews, arc.loads)
                        for base in job.cells
                        for arc in characterise.jobs_for(kit.find_cell(base, job.flavour, corner), points[0])]

            for point in points:
                kit_decks = _arc_decks(kit_arcs, point)
                parts = {"segments": [("req_in", _macro_decks(model, point, states, swept_slews, swept_loads)),
                                      ("join arcs", _arc_decks(join_arcs, point)), ("kit cells", kit_decks)],
                         "whole": [("req_in", _whole_decks(model, point, states, slews, loads)),
                                   ("join arcs", _arc_decks(join_arcs, point, model.name, candidates=False)),
                                   ("kit cells", kit_decks)]}
                for method, decks_by_part in parts.items():
                    for part, decks in decks_by_part:
                        for name, size in decks.items():
                            found[method].setdefault(name, (name[0] if part == "req_in" else part, size))

    counts = {}
    for method, decks in found.items():
        parts = {}
        for part, size in decks.values():
            decks_so_far, transients = parts.get(part, (0, 0))
            parts[part] = (decks_so_far + 1, transients + size)
        counts[method] = {part: Count(*value) for part, value in parts.items()}
        counts[method]["total"] = Count(sum(count.decks for count in counts[method].values()),
                                        sum(count.transients for count in counts[method].values()))
    return counts, templates


# AGREEMENT

def largest_difference(table, reference):
    """The largest |table - reference| over the points, in the tables' unit, and the largest as a share of the
    reference value in %."""
    table, reference = np.asarray(table, float), np.asarray(reference, float)
    if table.shape != reference.shape:
        raise ValueError(f"tables of shape {table.shape} and {reference.shape} cannot be compared")
    difference = np.abs(table - reference)
    return float(difference.max()), float((difference / np.abs(reference)).max() * 100)


# MEASUREMENT

@dataclasses.dataclass
class Side:
    decks: int
    transients: int
    cpu: float                      # seconds of the ngspice processes
    tables: dict                    # (state, req_in edge, quantity) -> grid table in ps


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _ran(runs):
    """ngspice processes and transients of a runs folder: one folder per process, one result line per transient."""
    results = [spice.read_result(path.parent) for path in Path(runs).glob(f"*/{spice.RESULT}")]
    return len(results), sum(len(points) for points in results)


def measure_segments(model, point, build):
    """The req_in table by segments on the grid and its candidates, as characterise_macro sweeps them."""
    _, netlist = macro.write(model, build, build / "kit")
    _, slews, loads = segments.grid(model, point)
    swept_slews = np.union1d(slews, tables.middles(slews))
    swept_loads = np.union1d(loads, tables.middles(loads))
    reference = int(np.searchsorted(swept_slews, slews[len(slews) // 2]))
    before = _children_cpu()
    found = segments.run_segments(model, netlist, point, build, swept_slews, swept_loads, reference)
    cpu = _children_cpu() - before

    rows = np.searchsorted(swept_slews, slews)
    columns = np.searchsorted(swept_loads, loads)
    values = {}
    for index, (state, _) in enumerate(segments.join_states(model, point)):
        for edge, (front, middle, backs) in found.items():
            delay, transition = segments.segment_table(front, middle, backs[index], 1e-12)
            for quantity, table in zip(QUANTITIES, (delay, transition)):
                values[characterise.state_text(state), edge, quantity] = table[np.ix_(rows, columns)]
    return Side(*_ran(build / "runs"), cpu, values)


def measure_whole(model, point, build):
    """The req_in table by whole transients at every grid point, both edges and every join state."""
    _, netlist = macro.write(model, build, build / "kit")
    _, slews, loads = segments.grid(model, point)
    points = [(i, j, slew, load) for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads))]
    states = segments.join_states(model, point)
    before = _children_cpu()
    found = [segments.run_whole(model, netlist, point, build, points, macro_state) for _, macro_state in states]
    cpu = _children_cpu() - before

    values = {}
    for (state, _), by_edge in zip(states, found):
        for edge, by_point in by_edge.items():
            for quantity in QUANTITIES:
                values[characterise.state_text(state), edge, quantity] = np.array(
                    [[getattr(by_point[i, j], quantity) * 1e12 for j in range(len(loads))] for i in range(len(slews))])
    return Side(*_ran(build / "runs"), cpu, values)


def agreement(segment_side, whole_side):
    """quantity -> (largest difference in ps, largest in % of the whole transient) over states, edges and points."""
    if set(segment_side.tables) != set(whole_side.tables):
        raise segments.SegmentError("the segment and whole-transient tables cover different states or edges")
    found = {}
    for quantity in QUANTITIES:
        pairs = [largest_difference(segment_side.tables[name], whole_side.tables[name])
                 for name in sorted(segment_side.tables) if name[2] == quantity]
        found[quantity] = (max(ps for ps, _ in pairs), max(pct for _, pct in pairs))
    return found


def within_bound(segment_side, whole_side):
    """Whether every segment entry lies within the arc bound (5% or 2 ps) of its whole transient."""
    bound = segments.allowed(1e-12)
    return all(abs(value - reference) <= bound(reference)
               for name in segment_side.tables
               for value, reference in zip(segment_side.tables[name].flat, whole_side.tables[name].flat))


# REPORT

def _command(arguments=()):
    workers = os.environ.get("AFMATCH_WORKERS")
    options = "".join(f" {shlex.quote(argument)}" for argument in arguments)
    return f"{f'AFMATCH_WORKERS={workers} ' if workers else ''}python3 -m afmatch.run_counts{options}"


def _shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _voltages(jobs):
    by_corner = {}
    for point in jobs[0].points:
        by_corner.setdefault(point.corner, []).append(request.volts(point.vdd))
    lists = {", ".join(values) for values in by_corner.values()}
    if len(lists) == 1:
        return f"{lists.pop()} V at every corner"
    return "; ".join(f"{', '.join(values)} V at {corner}" for corner, values in by_corner.items())


def _template_text(templates):
    names = {}
    for (flavour, corner), found in sorted(templates.items()):
        if len(found) != 1:
            raise segments.SegmentError(f"the chain drives at {flavour} {corner} name templates {sorted(found)}")
        names.setdefault(next(iter(found)), []).append(f"{flavour} {corner}")
    return " and ".join(f"`{name}` at {', '.join(places)}" for name, places in names.items())


def report_text(model, point, workers, segment_side, whole_side, jobs, counts, templates, date, source=CI,
                arguments=()):
    """The report of one run. source is the request whose macro was measured and arguments are the run's options,
    both named in the text."""
    command = _command(arguments)
    rows, columns = next(iter(segment_side.tables.values())).shape
    agreed = agreement(segment_side, whole_side)
    ratio = segment_side.cpu / whole_side.cpu
    bounded = within_bound(segment_side, whole_side)
    met = ratio <= GOAL_RATIO and bounded
    macros = sum(len(job.points) for job in jobs)
    lines = [
        "# Run counts of the macro",
        "",
        f"Written by `{command}` (afmatch/run_counts.py) on {date}. Every figure below comes from that run.",
        "",
        f"## Segments against whole transients at {point.corner} {request.volts(point.vdd)} V",
        "",
        f"We characterise the `req_in` table of `{model.name}` (`{_shown(source)}`) at {point.label} twice in one "
        "run, one method after the other, each from an empty runs folder under a temporary directory. The segments "
        f"are swept as `characterise_macro` sweeps them: the front and back segments over the {rows} x {columns} "
        f"grid and its candidates ({2 * rows - 1} slews, {2 * columns - 1} loads), and one whole transient per edge "
        f"for the middle. The whole transients run `run_whole` at the {rows * columns} grid points for both "
        "`req_in` edges. "
        f"The run used {workers} worker{'s' if workers != 1 else ''}"
        f"{', so one ngspice process ran at a time while another job used the second core' if workers == 1 else ''}. "
        "CPU is the user and system time of the ngspice processes, from `getrusage(RUSAGE_CHILDREN)` read "
        "before and after each method.",
        "",
        "| method | ngspice processes | transients | ngspice CPU (s) | CPU per transient (s) |",
        "|---|---|---|---|---|",
    ]
    for name, side in (("segments", segment_side), ("whole transients", whole_side)):
        lines.append(f"| {name} | {side.decks} | {side.transients} | {side.cpu:.1f} | "
                     f"{side.cpu / side.transients:.3f} |")
    lines += [
        "",
        f"The agreement is the largest |segment table − whole transient| over the {rows * columns} grid points and "
        "both `req_in` edges, with the segment table read at the grid points and no interpolation. The share is of "
        "the whole transient at the same point.",
        "",
        "| quantity | largest difference (ps) | largest difference (%) |",
        "|---|---|---|",
        *(f"| {quantity} | {ps:.3f} | {pct:.3f} |" for quantity, (ps, pct) in agreed.items()),
        "",
        f"Segments took {ratio:.3f} of the whole-transient CPU time (1/{1 / ratio:.0f}), and every entry "
        f"{'lies' if bounded else 'does not lie'} within the arc bound of 5% or 2 ps. "
        f"The goal of at most a tenth of the CPU time at equal agreement is {'met' if met else 'not met'}.",
        "",
        "## Runs of the full library",
        "",
        f"`requests/srbdhf_full.toml` lists flavours R, L and SL and drives xp33, xp5, xp67, x1, x1p5 and x2 of a "
        f"20-stage chain on pin A with the NAND2xp5 join. `{command}` expands it into {len(jobs)} requests, checks "
        f"each as `request.load` does, and counts {macros} macros, one per flavour, drive, corner and voltage. The "
        f"voltages are {_voltages(jobs)}. We took the architecture's example voltages (0.45, 0.55, 0.63, 0.70, 0.77) and "
        "added 0.85, 0.92 and 1.00 to reach the top of the range, the same eight at every corner, so each corner "
        "holds its own kit voltage.",
        "",
        "The runs are counted from the structure of the code, not simulated. A run is one ngspice process (deck) "
        "and holds one or more transients. Decks that the run folders share are counted once. The join gate's "
        "arcs and its kit-cell runs do not depend on the chain drive at one flavour, corner and voltage, because "
        f"every drive's chain cell names one template there ({_template_text(templates)}). Crossing decks are "
        "counted as zero, since refinement has added no crossing in any run so far. For comparison, the "
        "whole-transient method runs 98 transients per macro and point and the join arcs of every macro on the "
        "grid alone, without refinement.",
        "",
        "| part | segments: decks | segments: transients | whole transients: decks | whole transients: transients |",
        "|---|---|---|---|---|",
    ]
    parts = [("front", "req_in front segments"), ("middle", "req_in middle"), ("back", "req_in back segments"),
             ("whole", "req_in whole transients"), ("join arcs", "join arcs"), ("kit cells", "kit cells"),
             ("total", "total")]
    for part, label in parts:
        cells = []
        for method in ("segments", "whole"):
            count = counts[method].get(part)
            cells += [f"{count.decks:,}", f"{count.transients:,}"] if count else ["", ""]
        lines.append(f"| {label} | {' | '.join(cells)} |")
    macro_transients = {method: sum(counts[method][part].transients for part in counts[method]
                                    if part not in ("kit cells", "total")) for method in counts}
    segment_hours = macros * segment_side.cpu / 3600
    whole_hours = macros * whole_side.cpu / 3600
    lines += [
        "",
        "The architecture's Scale section gives about 77,000 runs by whole transients and 22,000 by segments. "
        f"Counted here, the `req_in` and join-arc transients come to {macro_transients['whole']:,} and "
        f"{macro_transients['segments']:,}, and the kit cells add {counts['segments']['kit cells'].transients:,} "
        "to either.",
        "",
        f"As an estimate at the {point.corner} {request.volts(point.vdd)} V cost per run measured above "
        f"({segment_side.cpu:.1f} s "
        f"and {whole_side.cpu:.1f} s a macro), the `req_in` runs of the {macros} macros would take "
        f"{segment_hours:.1f} CPU-hours by segments and {whole_hours:.1f} by whole transients. "
        "The join-arc and kit-cell runs are left out of that estimate, as the measurement above does not hold them. "
        "Lower voltages run longer (one 20-stage transient takes 10 s at 0.70 V and 38 s at 0.40 V, as the "
        "architecture notes), so the real figure is higher.",
        "",
    ]
    return "\n".join(lines)


def measured(path):
    """The checked request whose macro is measured, and its point."""
    job = request.load(path)
    if job.line is None:
        keys = ", ".join(sorted(request.MACRO_KEYS))
        raise request.RequestError(f"{path}: no macro to measure; the measured request needs {keys}")
    point = next((point for point in job.points if point.label == MEASURED_AT), None)
    if point is None:
        raise request.RequestError(f"{path}: vdd.tt: no {MEASURED_AT} point to measure at")
    return job, point


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m afmatch.run_counts",
                                     description="Segments against whole transients for one macro's req_in table, "
                                                 "and the run counts of the full library.")
    parser.add_argument("--request", type=Path, default=CI, help="request of the measured macro (requests/ci.toml)")
    parser.add_argument("--report", type=Path, default=REPORT,
                        help="report to write (reports/macro_run_counts.md)")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = arguments(argv)
    job, point = measured(options.request)
    model = macro.build(job.line, job.flavour, point.corner)
    jobs = expand(FULL)
    counts, templates = count_runs(jobs)

    # MEASUREMENT
    with tempfile.TemporaryDirectory(prefix="afmatch_run_counts.") as folder:
        segment_side = measure_segments(model, point, Path(folder) / "segments")
        whole_side = measure_whole(model, point, Path(folder) / "whole")

    text = report_text(model, point, spice.workers(), segment_side, whole_side, jobs, counts, templates,
                       datetime.date.today().isoformat(), options.request, argv)
    options.report.parent.mkdir(parents=True, exist_ok=True)
    options.report.write_text(text)
    print(f"wrote {_shown(options.report)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (request.RequestError, kit.KitError, spice.SimulationError, characterise.CharacterisationError,
            macro.MacroError, segments.SegmentError) as error:
        print(f"afmatch: {error}", file=sys.stderr)
        sys.exit(1)
