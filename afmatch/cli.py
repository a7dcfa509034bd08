import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

from . import (characterise, kit, liberty, macro, mis, pin_load, preflight, reports, request, segments, sigma, spice,
               srbdhf, sta, timing, tools, vddfit)

BUILD = Path("build")
INTERRUPTED = 130            # the exit status of a shell command ended by SIGINT


# LIBRARIES OF EARLIER RUNS

def library_files(job):
    """The libraries that afmatch characterise writes for the request, in build/NAME/lib."""
    files = [liberty.file_name("kitcells", job.flavour, point) for point in job.points]
    if job.line:
        files += [liberty.macro_file_name(job.flavour, point) for point in job.points]
    return files


def _free_name(folder, file):
    stem, suffix = file.split(".", 1)
    count = 1
    while (folder / f"{stem}.{count}.{suffix}").exists():
        count += 1
    return folder / f"{stem}.{count}.{suffix}"


def move_aside(libraries, folder, because):
    """Move libraries to folder, and say so in one line. Nothing is deleted: an older library of the same name in
    folder is kept under a numbered name, unless it holds the same bytes."""
    if not libraries:
        return []
    folder.mkdir(parents=True, exist_ok=True)
    moved = []
    for library in libraries:
        target = folder / library.name
        if target.is_file() and target.read_bytes() != library.read_bytes():
            os.replace(target, _free_name(folder, library.name))
        os.replace(library, target)
        moved.append(target)
    names = ", ".join(library.name for library in libraries)
    print(f"afmatch: moved {names} from {libraries[0].parent} to {folder}, because {because}", file=sys.stderr)
    return moved


def characterise_request(path):
    """Characterise every kit cell of a request at each corner and voltage, and write one library per point. A
    library of build/NAME/lib that this run does not write, or fails to write again, goes to build/NAME/previous,
    so that the folder holds only this run's libraries."""
    job = request.load(path)
    folder = BUILD / job.name / "lib"
    previous = folder.parent / "previous"
    wanted = library_files(job)
    views = [liberty.macro_file_name(job.flavour, point, view) for point in job.mis_points for view in mis.VIEWS] \
        if job.views else []
    found = sorted(folder.glob("*.lib")) if folder.is_dir() else []
    move_aside([library for library in found if library.name in views], previous,
               "they come from the tables that this run writes again, and afmatch mis writes them anew")
    move_aside([library for library in found if library.name not in wanted + views], previous,
               "this request does not write them")
    written = []
    try:
        _characterise(job, written)
    finally:
        left = [library for library in found if library.name in wanted and library not in written
                and library.is_file()]
        move_aside(left, previous, "this run did not write them again")
    return written


def _characterise(job, written):
    for point in job.points:
        cells = [kit.find_cell(base, job.flavour, point.corner) for base in job.cells]
        header = kit.merged_header([cell.path for cell in cells])
        models = characterise.characterise(cells, point, BUILD / "kit", BUILD / "runs")
        target = BUILD / job.name / "lib" / liberty.file_name("kitcells", job.flavour, point)
        liberty.write_library(target, liberty.library_name("kitcells", job.flavour, point), header, point, models)
        print(f"wrote {target}")
        written.append(target)
        if job.line:
            model = macro.build(job.line, job.flavour, point.corner)
            _, netlist = macro.write(model, BUILD / job.name)
            tables = segments.characterise_macro(model, netlist, point, BUILD)
            if job.views:
                tables = dataclasses.replace(tables, join_slew_limit=job.join_slew_limit
                                             / (tables.header.time_unit * 1e12))
            target = BUILD / job.name / "lib" / liberty.macro_file_name(job.flavour, point)
            liberty.write_macro_library(target, tables)
            print(f"wrote {target}")
            written.append(target)
    return written


def _has(attribute, message):
    """A refusal, for a command that needs it, of a request without the attribute."""
    def wanted(job):
        if not getattr(job, attribute):
            raise request.RequestError(f"{job.path}: {message}")
    return wanted


def macro_request(path):
    """Only the macro's Verilog and netlist, from the request."""
    job = preflight.prepare(path, BUILD, simulated=False, wanted=_has("line", "the request names no macro"))
    model = macro.build(job.line, job.flavour, job.points[0].corner)
    for written in macro.write(model, BUILD / job.name):
        print(f"wrote {written}")
    return 0


def time_request(path):
    """The macro's path checks. A miss is printed and gives exit 1, after the report is written."""
    job = preflight.prepare(path, BUILD, ["timing"], timed=True, wanted=_has("line", "the request names no macro"))
    status, checks = _time(job)
    summary(job, checks, status)
    return status


def _time(job):
    checks = timing.time_request(job, BUILD)
    print(f"wrote reports/{job.name}_timing.md")
    missed = [check for check in checks if not check.not_run and not check.passed]
    for check in missed:
        if isinstance(check, pin_load.PinCheck):
            said = (f"written {check.written_ff:.4f} fF against the delay-matched {check.matched_ff:.4f} fF "
                    f"({check.state})")
        else:
            said = f"OpenSTA {check.sta_ps:.2f} ps against ngspice {check.spice_ps:.2f} ps"
        print(f"afmatch: {check.check} {check.point} {check.label}: {said} is {check.error_pct:+.2f}%, past the "
              f"{check.bound_pct:g}% bound", file=sys.stderr)
    for target, found in timing.leave_out(job, checks, BUILD):
        errors = ", ".join(f"{check.check} {check.label} {check.error_pct:+.2f}%" for check in found)
        print(f"afmatch: left out {target.name}, moved to {target.parent}, because it misses a check ({errors})",
              file=sys.stderr)
    return (1 if missed else 0), checks


def summary(job, checks, status, studies_missed=False):
    """The path checks as the report has them, and a last line on where our libraries stand."""
    paths = [check for check in checks if not isinstance(check, pin_load.PinCheck)]
    capacitances = [check for check in checks if isinstance(check, pin_load.PinCheck)]
    rows = [("point", "tables", "req_in", "OpenSTA (ps)", "ngspice (ps)", "error", "result")]
    for check in paths:
        if check.not_run:
            rows.append((check.point, timing.CHECK_NAMES[check.check], check.edge, "", "", "", "not run"))
        else:
            rows.append((check.point, timing.CHECK_NAMES[check.check], check.edge, f"{check.sta_ps:.2f}",
                         f"{check.spice_ps:.2f}", f"{check.error_pct:+.2f}%", "pass" if check.passed else "MISS"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    print(f"\npath checks of {job.name} (reports/{job.name}_timing.md), bound {timing.BOUND_PCT:g}%:")
    for row in rows:
        print("  ".join(text.ljust(width) if column < 3 else text.rjust(width)
                        for column, (text, width) in enumerate(zip(row, widths))).rstrip())
    if capacitances:
        furthest = max(capacitances, key=lambda check: abs(check.error_pct))
        passed = sum(check.passed for check in capacitances)
        print(f"pin capacitance against the delay-matched load: {passed} of {len(capacitances)} within "
              f"{pin_load.BOUND_PCT:g}%, the furthest {furthest.error_pct:+.2f}% ({furthest.point} {furthest.pin} "
              f"{furthest.edge})")
    sys.stdout.flush()

    ours = [check for check in checks if check.check in timing.OWN_CHECKS and not check.not_run]
    shipped = [check for check in checks if check.check == "shipped_path" and not check.not_run and not check.passed]
    folder = BUILD / job.name / "lib"
    if all(check.passed for check in ours) and not studies_missed:
        if shipped:
            print(f"afmatch: only the kit's shipped tables missed their path check; our libraries were written and "
                  f"passed every path and pin-capacitance check, and are in {folder}", file=sys.stderr)
        elif status == 0:
            print(f"every check passed; our libraries are in {folder}")


def liberty_request(path):
    """The main job: every library of the request at its points, then the path checks."""
    job = preflight.prepare(path, BUILD, lambda job: ["timing"] if job.line else [], timed=True)
    characterise_request(path)
    if job.line is None:
        return 0
    status, checks = _time(job)
    summary(job, checks, status)
    return status


def characterise_command(path):
    preflight.prepare(path, BUILD)
    characterise_request(path)
    return 0


def mis_request(path):
    """The skew sweep, side model and playback, and the views with their check, at every point of mis_points; a
    miss gives exit 1 after the report is written."""
    job = preflight.prepare(path, BUILD, ["mis"], timed=True,
                            wanted=_has("mis_gates", "mis_gates: missing; afmatch mis sweeps the join gates it names"))
    report = Path("reports") / f"{job.name}_mis.md"
    found = []
    for point in job.mis_points:
        results = mis.run_request(job, point, BUILD)
        views = mis.run_views(job, point, results, BUILD) if job.views else None
        if views:
            for view, written in views.paths.items():
                print(f"wrote {written}")
        figure = mis.plot(report.with_name(f"{job.name}_mis_{point.label}.png"), results)
        found.append(mis.PointRun(point, results, views, figure))
        mis.leave_out(found[-1])
    mis.write_report(report, job, found)
    print(f"wrote {report}")
    print(f"wrote {mis.write_summary(BUILD / job.name / 'mis' / 'summary.csv', found)}")
    for run in found:
        mis_misses(run)
    return 0 if all(run.passed for run in found) else 1


def mis_misses(run):
    """One stderr line per miss of one point."""
    where = run.point.label
    for result in run.results:
        for item in result.played:
            if not item.passed:
                print(f"afmatch: mis playback at {where}: {item.key} at {item.slew:g} ps, {item.load:g} fF, skew "
                      f"{item.skew:g} ps: ngspice {item.measured:.2f} ps against the side model's "
                      f"{item.predicted:.2f} ps is {item.error:+.2f} ps, past the {item.allowed:.2f} ps bound",
                      file=sys.stderr)
    if run.views is None:
        return
    for moved in run.left_out:
        print(f"afmatch: left out {moved}: the late and early views at {where} missed their check",
              file=sys.stderr)
    for item in run.views.entries:
        if not item.passed:
            print(f"afmatch: mis {item.view} view at {where}: {item.pin} {item.edge} {item.quantity} at "
                  f"{item.slew:g} ps, {item.load:g} fF: {item.table:.2f} ps against the direct sweep's "
                  f"{item.direct:.2f} ps is {item.error:+.2f} ps, past the {item.allowed:.2f} ps bound",
                  file=sys.stderr)
    for item in run.views.brackets:
        if not item.passed:
            print(f"afmatch: mis views at {where}: {item.key} at {item.slew:g} ps, {item.load:g} fF, skew "
                  f"{item.skew:.2f} ps: ngspice {item.output:.2f} ps lies outside the STA arrivals {item.early:.2f} "
                  f"to {item.late:.2f} ps", file=sys.stderr)
    for timed in run.views.timed:
        if not timed.passed:
            print(f"afmatch: mis views in OpenSTA at {where}, req_in {timed.edge}: ngspice {timed.output:.2f} ps "
                  f"against early {timed.early:.2f} and late {timed.late:.2f} ps, {len(timed.warnings)} warnings",
                  file=sys.stderr)


def vddfit_request(path):
    """The VDD sweep, the fit and its check; a miss gives exit 1 after the report is written."""
    job = preflight.prepare(path, BUILD, ["vddfit"], wanted=_has("vddfit", "the request has no [vddfit] table"))
    results = vddfit.run_request(job, BUILD)
    report = Path("reports") / f"{job.name}_vddfit.md"
    vddfit.write_report(report, job, results, vddfit.plot(report.with_suffix(".png"), results, job.line.length))
    print(f"wrote {report}")
    missed = [(result.flavour, entry) for result in results for entry in result.judged if not entry.passed]
    for flavour, entry in missed:
        if math.isfinite(entry.predicted):
            said = f"model {entry.predicted:.2f} ps against ngspice {entry.measured:.2f} ps is {entry.error_pct:+.2f}%"
        else:
            said = f"the model gives no line delay against ngspice {entry.measured:.2f} ps"
        print(f"afmatch: vddfit {flavour} at {request.volts(entry.vdd)} V, req_in {entry.edge}: {said}, past the "
              f"{entry.allowed:.2f} ps bound", file=sys.stderr)
    return 1 if missed else 0


def sigma_request(path):
    """Sensitivities, Equation (10) and the Monte Carlo check; a miss gives exit 1 after the report is written."""
    job = preflight.prepare(path, BUILD, ["sigma"],
                            wanted=_has("sigma_study", "the request has no spread and [sigma] table"))
    result = sigma.run_request(job, BUILD)
    report = Path("reports") / f"{job.name}_sigma.md"
    sigma.write_report(report, job, result, sigma.plot(report.with_suffix(".png"), result))
    print(f"wrote {report}")
    missed = [entry for case in result.cases for entry in case.entries if not entry.passed]
    for entry in missed:
        print(f"afmatch: sigma {entry.case} req_in {entry.quantity}: first order {entry.first_order:.3f} ps against "
              f"Monte Carlo {entry.monte_carlo:.3f} ps is {entry.error_pct:+.2f}%, past the {entry.allowed:.3f} ps "
              f"bound", file=sys.stderr)
    return 1 if missed else 0


def srbdhf_request(path):
    """The SRBDHF benchmark; an OpenSTA path past its bound gives exit 1 after the report is written."""
    job = preflight.prepare(path, BUILD, ["srbdhf"], timed=True,
                            wanted=_has("srbdhf", "the request has no [srbdhf] table"))
    result = srbdhf.run_request(job, BUILD)
    report = Path("reports") / f"{job.name}_srbdhf.md"
    srbdhf.write_report(report, job, result, srbdhf.plot(report.with_suffix(".png"), result))
    print(f"wrote {report}")
    missed = [check for found in result.points for check in found.checks if not check.passed]
    for check in missed:
        print(f"afmatch: srbdhf {check.check.removeprefix('srbdhf_')} {check.point} input {check.edge}: OpenSTA "
              f"{check.sta_ps:.2f} ps against ngspice {check.spice_ps:.2f} ps is {check.error_pct:+.2f}%, past the "
              f"{check.bound_pct:g}% bound", file=sys.stderr)
    return 1 if missed else 0


def study_kinds(job):
    return [kind for kind, wanted in (("mis", job.mis_gates), ("vddfit", job.vddfit), ("sigma", job.sigma_study),
                                      ("srbdhf", job.srbdhf)) if wanted]


def run_request(path):
    job = preflight.prepare(path, BUILD, lambda job: ["timing", *study_kinds(job)] if job.line else [], timed=True)
    characterise_request(path)
    if job.line is None:
        return 0
    status, checks = _time(job)
    studies = 0
    if job.mis_gates:
        studies = mis_request(path) or studies
    if job.vddfit:
        studies = vddfit_request(path) or studies
    if job.sigma_study:
        studies = sigma_request(path) or studies
    if job.srbdhf:
        studies = srbdhf_request(path) or studies
    summary(job, checks, status or studies, studies_missed=bool(studies))
    return status or studies


COMMANDS = {
    "run": (run_request, "the libraries, their path checks and every study that the request asks for"),
    "liberty": (liberty_request, "the libraries at every point of a request and their path checks"),
    "characterise": (characterise_command, "kit cells and the macro of a request at every point"),
    "macro": (macro_request, "the macro's Verilog and transistor netlist"),
    "time": (time_request, "the macro of a request in OpenSTA, against ngspice"),
    "mis": (mis_request, "the skew sweep at the join gates, its side model and playback"),
    "sigma": (sigma_request, "sigma of the macro delay by sensitivity, against a Monte Carlo"),
    "vddfit": (vddfit_request, "delay against VDD: the sweep of the line, the fit of Equation (4) and its check"),
    "srbdhf": (srbdhf_request, "the SRBDHF benchmark: margins three ways, their sigmas and the timing yield"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="afmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("request", type=Path)
    arguments = parser.parse_args(argv)
    try:
        return COMMANDS[arguments.command][0](arguments.request)
    except (request.RequestError, kit.KitError, spice.SimulationError, characterise.CharacterisationError,
            tools.ToolError, macro.MacroError, sta.StaError, timing.TimingError, segments.SegmentError, pin_load.PinLoadError,
            mis.MisError, vddfit.VddfitError, sigma.SigmaError, srbdhf.SrbdhfError, reports.ReportError,
            preflight.PreflightError) as error:
        print(f"afmatch: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        if spice.started():
            print(f"afmatch: interrupted; the finished runs are kept in {BUILD / 'runs'}, and a rerun resumes from "
                  f"them", file=sys.stderr)
        else:
            print("afmatch: interrupted before any ngspice run had started", file=sys.stderr)
        return INTERRUPTED
    except OSError as error:
        print(f"afmatch: {error}", file=sys.stderr)
        return 1
