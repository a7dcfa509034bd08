import argparse
import dataclasses
import math
import sys
from pathlib import Path

from . import characterise, kit, liberty, macro, mis, pin_load, request, segments, sigma, spice, srbdhf, sta, timing, tools, vddfit

BUILD = Path("build")
INTERRUPTED = 130            # the exit status of a shell command ended by SIGINT


def characterise_request(path):
    """Characterise every kit cell of a request at each corner and voltage, and write one library per point."""
    job = request.load(path)
    written = []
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


def macro_request(path):
    """Only the macro's Verilog and netlist, from the request."""
    job = request.load(path)
    if job.line is None:
        raise request.RequestError(f"{path}: the request names no macro")
    model = macro.build(job.line, job.flavour, job.points[0].corner)
    for written in macro.write(model, BUILD / job.name):
        print(f"wrote {written}")
    return 0


def time_request(path):
    """The macro's path checks. A miss is printed and gives exit 1, after the report is written."""
    job = request.load(path)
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
    return 1 if missed else 0


def characterise_command(path):
    characterise_request(path)
    return 0


def mis_request(path):
    """The skew sweep, side model and playback; a playback miss gives exit 1 after the report is written."""
    job = request.load(path)
    point, results = mis.run_request(job, BUILD)
    views = mis.run_views(job, point, results, BUILD) if job.views else None
    if views:
        for view, path in views.paths.items():
            print(f"wrote {path}")
    report = Path("reports") / f"{job.name}_mis.md"
    mis.write_report(report, job, point, results, mis.plot(report.with_suffix(".png"), results), views)
    print(f"wrote {report}")
    missed = [item for result in results for item in result.played if not item.passed]
    for item in missed:
        print(f"afmatch: mis playback {item.key} at {item.slew:g} ps, {item.load:g} fF, skew {item.skew:g} ps: "
              f"ngspice {item.measured:.2f} ps against the side model's {item.predicted:.2f} ps is "
              f"{item.error:+.2f} ps, past the {item.allowed:.2f} ps bound", file=sys.stderr)
    view_missed = [item for item in views.entries if not item.passed] if views else []
    for item in view_missed:
        print(f"afmatch: mis {item.view} view {item.pin} {item.edge} {item.quantity} at {item.slew:g} ps, "
              f"{item.load:g} fF: "
              f"{item.table:.2f} ps against the direct sweep's {item.direct:.2f} ps is {item.error:+.2f} ps, past "
              f"the {item.allowed:.2f} ps bound", file=sys.stderr)
    outside = [item for item in views.brackets if not item.passed] if views else []
    for item in outside:
        print(f"afmatch: mis views {item.key} at {item.slew:g} ps, {item.load:g} fF, skew {item.skew:.2f} ps: "
              f"ngspice {item.output:.2f} ps lies outside the STA arrivals {item.early:.2f} to {item.late:.2f} ps",
              file=sys.stderr)
    timed_missed = views is not None and not views.timed.passed
    if timed_missed:
        timed = views.timed
        print(f"afmatch: mis views in OpenSTA: ngspice {timed.output:.2f} ps against early {timed.early:.2f} and late "
              f"{timed.late:.2f} ps, {len(timed.warnings)} warnings", file=sys.stderr)
    return 1 if missed or view_missed or outside or timed_missed else 0


def vddfit_request(path):
    """The VDD sweep, the fit and its check; a miss gives exit 1 after the report is written."""
    job = request.load(path)
    if job.vddfit is None:
        raise request.RequestError(f"{path}: the request has no [vddfit] table")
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
    job = request.load(path)
    if not job.sigma_study:
        raise request.RequestError(f"{path}: the request has no spread and [sigma] table")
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
    job = request.load(path)
    if job.srbdhf is None:
        raise request.RequestError(f"{path}: the request has no [srbdhf] table")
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


def run_request(path):
    characterise_request(path)
    job = request.load(path)
    if job.line is None:
        return 0
    status = time_request(path)
    if job.mis_gates:
        status = mis_request(path) or status
    if job.vddfit:
        status = vddfit_request(path) or status
    if job.sigma_study:
        status = sigma_request(path) or status
    if job.srbdhf:
        status = srbdhf_request(path) or status
    return status


COMMANDS = {
    "run": (run_request, "the whole flow of a request"),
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
            mis.MisError, vddfit.VddfitError, sigma.SigmaError, srbdhf.SrbdhfError) as error:
        print(f"afmatch: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"afmatch: interrupted; the finished runs are kept in {BUILD / 'runs'}, and a rerun resumes from them",
              file=sys.stderr)
        return INTERRUPTED
