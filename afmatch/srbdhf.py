import dataclasses
import math
from pathlib import Path

import numpy as np
import pandas

from . import kit, liberty, macro, request, segments, sigma, spice, sta, timing, tools, vddfit

EDGES = ("rise", "fall")
PATHS = ("line", "long", "short")
INPUT_SLEW_PS = timing.INPUT_SLEW_PS    # the launch edge of every path, off the kit's slew index
BOUND_PCT = 10.0                        # every OpenSTA path against its transistor run
WINDOW_DELAYS = 1.5                     # the falling input edge starts this many STA path delays after the rising one
STEP_PS = 2.0                           # as in the sigma study; against 1 ps it moved the line by +0.45 ps (0.2%)
BATCH = 50                              # Monte Carlo runs per deck, so that the cores share the longest path
STA_CHECKS = ("short", "long", "line_cells", "line_macro")   # the line through the kit cells and the macro view


class SrbdhfError(Exception):
    pass


# MARGINS AND YIELD

@dataclasses.dataclass(frozen=True)
class Margins:
    setup: float                    # ps, the line's faster edge less the long path's slower one
    hold: float                     # ps, the short path's faster edge
    edges: dict                     # path -> the input edge that sets the margin


def _finite(path, values):
    if set(values) != set(EDGES) or not all(isinstance(value, float) and math.isfinite(value)
                                            for value in values.values()):
        raise SrbdhfError(f"the {path} path has no finite delay for both input edges: {values!r}")


def setup_margin(line, long):
    """(margin, line edge, long edge) from {edge: ps} of each path. The line must outlast the long path for either
    edge of the data, so the margin takes the line's faster edge and the long path's slower one."""
    _finite("line", line)
    _finite("long", long)
    line_edge = min(EDGES, key=lambda edge: line[edge])
    long_edge = max(EDGES, key=lambda edge: long[edge])
    return line[line_edge] - long[long_edge], line_edge, long_edge


def margins(delays):
    """Setup and hold margins from {path: {edge: ps}}; the hold margin is the short path's faster edge. A missing or
    non-finite delay fails."""
    for path in PATHS:
        _finite(path, delays.get(path, {}))
    setup, line_edge, long_edge = setup_margin(delays["line"], delays["long"])
    short_edge = min(EDGES, key=lambda edge: delays["short"][edge])
    return Margins(setup, delays["short"][short_edge], {"line": line_edge, "long": long_edge, "short": short_edge})


def timing_yield(mean, spread):
    """Equations (26) and (27): the probability that a normal margin with this mean and sigma is above zero."""
    if not (math.isfinite(mean) and math.isfinite(spread)) or spread <= 0:
        raise SrbdhfError(f"a margin of mean {mean!r} ps and sigma {spread!r} ps has no yield")
    return 1 - 0.5 * (1 + math.erf(-mean / (math.sqrt(2) * spread)))


def yield_loss(mean, spread):
    """1 - yield, from erfc, which keeps the digits that Equation (26) loses to rounding past a loss of 1e-16."""
    timing_yield(mean, spread)
    return 0.5 * math.erfc(mean / (math.sqrt(2) * spread))


def combined_yield(setup_yield, hold_yield):
    """Equation (28), the two margins taken as independent."""
    return setup_yield * hold_yield


@dataclasses.dataclass(frozen=True)
class Statistics:
    setup_sigma: float              # ps, Equation (10) on the margin's own sensitivities
    setup_sigma_paths: float        # ps, from the line's and the long path's sigmas taken as independent
    hold_sigma: float

    def yields(self, setup, hold, paths=False):
        setup_sigma = self.setup_sigma_paths if paths else self.setup_sigma
        return (timing_yield(setup, setup_sigma), timing_yield(hold, self.hold_sigma),
                combined_yield(timing_yield(setup, setup_sigma), timing_yield(hold, self.hold_sigma)))


def statistics(sensitivity, chosen, sigmas, correlations):
    """Margin sigmas from {path: {edge: [ps/V, ps/V, ps/m]}} at the edges that set the margins. One global shift
    moves the line and the long path together, so the setup margin's own sensitivity is the difference of theirs."""
    line = np.asarray(sensitivity["line"][chosen.edges["line"]], float)
    long = np.asarray(sensitivity["long"][chosen.edges["long"]], float)
    short = np.asarray(sensitivity["short"][chosen.edges["short"]], float)
    own = sigma.equation_10(line - long, sigmas, correlations)
    paths = math.hypot(sigma.equation_10(line, sigmas, correlations), sigma.equation_10(long, sigmas, correlations))
    return Statistics(own, paths, sigma.equation_10(short, sigmas, correlations))


# PATH CHECK

def check_paths(point, timed, measured, runs):
    """Every OpenSTA path delay against its transistor run, both input edges. timed: {check: {edge: ps}}, where a
    check is short, long, line_cells or line_macro; measured: {path: {edge: ps}}; runs: {check: (sta script,
    ngspice run)}."""
    checks = []
    for name in STA_CHECKS:
        if name not in timed:
            raise SrbdhfError(f"{point.label}: OpenSTA gave no {name} path")
        path = "line" if name.startswith("line") else name
        if path not in measured:
            raise SrbdhfError(f"{point.label}: ngspice gave no {path} path")
        for edge in EDGES:
            try:
                checks.append(timing.judge(f"srbdhf_{name}", point.label, edge, timed[name].get(edge),
                                           measured[path].get(edge), *runs.get(name, ("", "")), bound_pct=BOUND_PCT))
            except timing.TimingError as error:
                raise SrbdhfError(str(error)) from None
    return checks


# BENCH

@dataclasses.dataclass
class Bench:
    """The three paths of one point: the circuits, their netlists and their Verilog."""
    point: object
    line: macro.Macro
    short: macro.LogicPath
    long: macro.LogicPath
    netlists: dict                  # path -> plain netlist that the decks include
    verilog: dict                   # STA check -> (Verilog file, top module)
    capture: macro.Instance


def write_bench(job, point, build):
    folder = build / job.name
    line = macro.build(job.line, job.flavour, point.corner)
    line_verilog, line_netlist = macro.write(line, folder)
    chain = kit.find_cell(job.line.chain_cell, job.flavour, point.corner)
    capture = macro.capture_instance(chain, job.line.chain_pin, macro.REQUEST_OUT)
    top = macro.fanout_top_text(line, capture)
    alone = folder / "verilog" / f"{line.name}_fo1.v"
    cells = folder / "verilog" / f"{line.name}_fo1_cells.v"
    tools.write_atomic(alone, top)
    tools.write_atomic(cells, line_verilog.read_text() + top)
    netlists, verilog = {"line": line_netlist}, {"line_cells": (cells, f"{line.name}_fo1"),
                                                  "line_macro": (alone, f"{line.name}_fo1")}
    paths = {}
    for role in ("short", "long"):
        stages = getattr(job.srbdhf, role)
        paths[role] = macro.build_path(stages, job.line.drive, job.line.chain_pin, job.flavour, point.corner)
        verilog[role], netlists[role] = macro.write(paths[role], folder)
        verilog[role] = (verilog[role], paths[role].name)
    return Bench(point, line, paths["short"], paths["long"], netlists, verilog, capture)


def verilog_text(job, corner):
    """The gate-level Verilog of the benchmark's three paths in one file, for tests/cases/srbdhf/."""
    line = macro.build(job.line, job.flavour, corner)
    chain = kit.find_cell(job.line.chain_cell, job.flavour, corner)
    paths = [macro.build_path(getattr(job.srbdhf, role), job.line.drive, job.line.chain_pin, job.flavour, corner)
             for role in ("short", "long")]
    parts = ["// The SRBDHF benchmark's three paths, written by afmatch/macro.py through srbdhf.verilog_text.\n",
             *(macro.verilog_text(path) for path in paths), macro.verilog_text(line),
             macro.fanout_top_text(line, macro.capture_instance(chain, job.line.chain_pin, macro.REQUEST_OUT))]
    return "\n".join(parts)


def model_stages(bench, path):
    """NAND2 stages of a path for the VDD model; the line's join gate is one more."""
    return bench.line.length + 1 if path == "line" else getattr(bench, path).length


# OPENSTA

def time_bench(job, bench, build):
    """OpenSTA on the three paths with our libraries of the point: {check: Report}."""
    point = bench.point
    kit_library = build / job.name / "lib" / liberty.file_name("kitcells", job.flavour, point)
    macro_library = build / job.name / "lib" / liberty.macro_file_name(job.flavour, point)
    for library in (kit_library, macro_library):
        if not library.is_file():
            raise SrbdhfError(timing.missing_library(library, job))
    reports = {}
    for name in STA_CHECKS:
        verilog, top = bench.verilog[name]
        folder = build / job.name / "srbdhf" / point.label / name
        if name == "line_macro":
            libraries, stages = [macro_library, kit_library], [["line", macro.REQUEST_IN, macro.REQUEST_OUT]]
        elif name == "line_cells":
            libraries, stages = [kit_library], [[f"line/{cell}", pin, out] for cell, pin, out in bench.line.stages()]
        else:
            libraries, stages = [kit_library], [list(stage) for stage in getattr(bench, name).stages()]
        ports = (macro.REQUEST_IN, macro.REQUEST_OUT) if name.startswith("line") else (macro.PATH_IN, macro.PATH_OUT)
        reports[name] = sta.time_macro([library.resolve() for library in libraries], verilog.resolve(), top,
                                       INPUT_SLEW_PS, 0.0, stages, folder, ports=ports)
    return reports


def expected_output(bench, name, edge):
    """The output edge that the request's lengths and join gate give for an input edge of a check's path."""
    if name.startswith("line"):
        return segments.output_edge(bench.line, edge)
    return edge if getattr(bench, name).length % 2 == 0 else segments.other(edge)


def check_senses(bench, reports):
    """Before any ngspice run, the edge that OpenSTA finds at each path's output must be the request's."""
    for name, report in reports.items():
        for edge in EDGES:
            found, wanted = report.paths[edge].output_edge, expected_output(bench, name, edge)
            if found != wanted:
                raise SrbdhfError(f"{report.script}: input {edge} reaches the output {found}, but the request's "
                                  f"lengths and join gate give {wanted}")


# NGSPICE

def varied_copy(netlist):
    """The netlist with the deck parameters of the shifts on every device, beside the plain copy it came from."""
    path = Path(netlist)
    return macro.simulation_copy(f"{path.stem}_varied", sigma.varied_netlist(path.read_text()), path.parent.parent)


def path_deck(bench, path, shifts, window, purpose, build):
    """One run of a path per row of shifts, its input rising and then falling."""
    point = bench.point
    chain = kit.find_cell(bench.line.chain_cell.rsplit(kit.SUFFIX, 1)[0], bench.line.flavour, point.corner)
    if path == "line":
        circuit, stages = bench.line, bench.line.length
        ports = " ".join([*circuit.inputs, circuit.output, "vdd", "vss"])
        nodes = {"VDD": "vdd", "VSS": "vss", **{pin: "vdd" if net == "1'b1" else net
                                                 for pin, net in bench.capture.pins.items()}}
        instances = [f"xline {ports} {circuit.name}",
                     f"xcapture {' '.join(nodes[port] for port in kit.ports(chain.name, chain.flavour))} {chain.name}"]
        _, state = segments.join_states(circuit, point)[0]
        sources = [f"v{pin} {pin} 0 {point.vdd if level else 0:g}" for pin, level in state.items()]
        nets, inside = (macro.REQUEST_IN, macro.REQUEST_OUT), "xline"
        chain_nets = [macro.chain_net(stage) for stage in range(1, stages + 1)]
    else:
        circuit = getattr(bench, path)
        stages = circuit.length
        instances = [f"xpath {macro.PATH_IN} {macro.PATH_OUT} vdd vss {circuit.name}"]
        sources, nets, inside = [], (macro.PATH_IN, macro.PATH_OUT), "xpath"
        chain_nets = [f"stage{stage}" for stage in range(1, stages)]
    # Every run of the loop starts from a new operating point; the chain's starting levels spare ngspice its gmin
    # stepping there.
    levels = [point.vdd if segments.stage_edge("rise", stage) == "fall" else 0 for stage in range(1, stages + 1)]
    nodeset = sigma.chain_nodeset(inside, chain_nets, levels)
    return sigma.shifted_deck(circuit.name, varied_copy(bench.netlists[path]), point, chain.header,
                              (chain.waveform_rise, chain.waveform_fall), INPUT_SLEW_PS, nets,
                              expected_output(bench, path, "rise"),
                              (instances, sources, nodeset), shifts, window, purpose, build, STEP_PS)


# REQUEST

@dataclasses.dataclass
class PointResult:
    bench: Bench
    runs: dict                      # path -> (7, 2) ps, the shifted runs, nominal first
    timed: dict                     # check -> {edge: ps}
    modelled: dict                  # path -> {edge: ps}; empty where the model does not apply
    checks: list
    sensitivity: dict               # path -> {edge: [ps/V, ps/V, ps/m]}
    margins: dict                   # source -> Margins
    statistics: Statistics
    run_folders: dict               # path -> ngspice run folder


@dataclasses.dataclass
class MonteCarlo:
    point: object
    shifts: np.ndarray
    setup: np.ndarray               # ps per draw
    line: np.ndarray                # ps, (rise, fall) per draw
    long: np.ndarray
    run_folders: list


@dataclasses.dataclass
class Result:
    points: list
    monte_carlo: MonteCarlo
    fit: vddfit.Fit


def _sensitivity(runs):
    return {edge: sigma.sensitivities(runs[:, index]) for index, edge in enumerate(EDGES)}


def model_delays(fit, bench):
    """The VDD model's path delays at a tt point, {} elsewhere, since Equation (4) is fitted at tt and 25 C. Every
    stage takes the middle stages' fit, because the end-stage fits belong to the sweep deck's own input waveform and
    join gate. The line's join gate counts as one more stage, so a join gate other than the chain cell gives none."""
    point = bench.point
    if point.corner != vddfit.CORNER or abs(point.temp - kit.CORNERS[vddfit.CORNER].temp) > 1e-6:
        return {}
    if bench.line.join_cell != bench.line.chain_cell:
        return {}
    found = {path: {edge: vddfit._predicted(fit, point.vdd, model_stages(bench, path), edge, ends=False)
                    for edge in EDGES} for path in PATHS}
    return found if all(math.isfinite(value) for delays in found.values() for value in delays.values()) else {}


def read_fit(job, build):
    path = build / job.name / "vddfit" / f"sweep_{job.flavour}.csv"
    if not path.is_file():
        raise SrbdhfError(f"{path} is missing; afmatch vddfit {job.path} writes it")
    return vddfit.analyse(job, job.flavour, path).fit


def _window(timed, path):
    """The gap between the rising and the falling input edge, from the path's STA delay."""
    check = "line_macro" if path == "line" else path
    return (WINDOW_DELAYS * max(timed[check].values()) + 2 * INPUT_SLEW_PS) * 1e-12


def point_result(job, bench, fit, reports, decks, results, build):
    """One point's checks, margins and statistics from its OpenSTA reports and its path decks' results."""
    point = bench.point
    timed = {name: {edge: report.paths[edge].arrival for edge in EDGES} for name, report in reports.items()}
    runs = {path: sigma.read_delays(decks[path], results[path], expected_output(bench, path, "rise"), point.vdd) for path in PATHS}
    folders = {path: str(build / "runs" / spice.key(deck)) for path, deck in decks.items()}
    measured = {path: {edge: float(runs[path][0][index]) for index, edge in enumerate(EDGES)} for path in PATHS}
    scripts = {name: (str(reports[name].script), folders["line" if name.startswith("line") else name])
               for name in STA_CHECKS}
    checks = check_paths(point, timed, measured, scripts)

    modelled = model_delays(fit, bench)
    sensitivity = {path: _sensitivity(runs[path]) for path in PATHS}
    found = {"ngspice": margins(measured),
             "OpenSTA": margins({"line": timed["line_macro"], "long": timed["long"], "short": timed["short"]})}
    if modelled:
        found["model"] = margins(modelled)
    stats = statistics(sensitivity, found["ngspice"], job.spread.sigmas, job.spread.correlations)
    return PointResult(bench, runs, timed, modelled, checks, sensitivity, found, stats, folders)


def monte_carlo_decks(job, bench, timed, build):
    """The line and the long path on the same draws, in decks of BATCH runs: [(path, deck)]."""
    shifts = sigma.draw(job.spread.sigmas, job.spread.correlations, job.spread.seed)
    decks = []
    for path in ("line", "long"):
        for start in range(0, len(shifts), BATCH):
            decks.append((path, path_deck(bench, path, shifts[start:start + BATCH], _window(timed, path),
                                          f"monte_carlo_{start // BATCH + 1}", build)))
    return shifts, decks


def read_monte_carlo(bench, shifts, decks, results, build):
    point = bench.point
    delays = {"line": [], "long": []}
    for (path, deck), rows in zip(decks, results):
        delays[path].append(sigma.read_delays(deck, rows, expected_output(bench, path, "rise"), point.vdd))
    line, long = np.concatenate(delays["line"]), np.concatenate(delays["long"])
    if len(line) != len(shifts) or len(long) != len(shifts):
        raise SrbdhfError(f"{point.label}: {len(line)} line and {len(long)} long-path runs for {len(shifts)} draws")
    setup = np.array([setup_margin(dict(zip(EDGES, map(float, line_row))), dict(zip(EDGES, map(float, long_row))))[0]
                      for line_row, long_row in zip(line, long)])
    return MonteCarlo(point, shifts, setup, line, long, [str(build / "runs" / spice.key(deck)) for _, deck in decks])


def run_request(job, build=Path("build")):
    """OpenSTA first, whose path delays size the transient windows, then every ngspice deck of every point in one
    pool."""
    if job.srbdhf is None:
        raise SrbdhfError(f"{job.path}: the request has no [srbdhf] table")
    fit = read_fit(job, build)
    benches = [write_bench(job, point, build) for point in job.points]
    reports = [time_bench(job, bench, build) for bench in benches]
    for bench, report in zip(benches, reports):
        check_senses(bench, report)
    decks = []
    for bench, report in zip(benches, reports):
        timed = {name: {edge: found.paths[edge].arrival for edge in EDGES} for name, found in report.items()}
        decks.append({path: path_deck(bench, path, sigma.shift_runs(), _window(timed, path), "paths", build)
                      for path in PATHS})
    chosen = next(index for index, bench in enumerate(benches) if bench.point == job.srbdhf.monte_carlo)
    chosen_timed = {name: {edge: found.paths[edge].arrival for edge in EDGES} for name, found in reports[chosen].items()}
    shifts, sampled = monte_carlo_decks(job, benches[chosen], chosen_timed, build)

    listed = [deck for point_decks in decks for deck in point_decks.values()]
    results = spice.run_all([deck for _, deck in sampled] + listed, build / "runs", "SRBDHF paths and Monte Carlo")
    sampled_results, results = results[:len(sampled)], results[len(sampled):]
    found = []
    for bench, report, point_decks in zip(benches, reports, decks):
        point_results = dict(zip(PATHS, results[:len(PATHS)]))
        results = results[len(PATHS):]
        found.append(point_result(job, bench, fit, report, point_decks, point_results, build))
    result = Result(found, read_monte_carlo(benches[chosen], shifts, sampled, sampled_results, build), fit)
    write_tables(build / job.name / "srbdhf", result)
    return result


# TABLES

def path_frame(result):
    rows = []
    for found in result.points:
        label = found.bench.point.label
        for check in found.checks:
            name = check.check.removeprefix("srbdhf_")
            path = "line" if name.startswith("line") else name
            rows.append({"point": label, "path": name, "edge": check.edge, "ngspice_ps": check.spice_ps,
                         "opensta_ps": check.sta_ps, "error_pct": check.error_pct, "passed": check.passed,
                         "model_ps": found.modelled.get(path, {}).get(check.edge, math.nan)})
    return pandas.DataFrame(rows)


def margin_frame(result):
    rows = []
    for found in result.points:
        point, stats = found.bench.point, found.statistics
        reference = found.margins["ngspice"]
        for source in ("ngspice", "OpenSTA", "model"):
            chosen = found.margins.get(source)
            row = {"corner": point.corner, "vdd_v": point.vdd, "source": source,
                   "setup_ps": chosen.setup if chosen else math.nan, "hold_ps": chosen.hold if chosen else math.nan}
            row["setup_error_ps"] = row["setup_ps"] - reference.setup
            row["hold_error_ps"] = row["hold_ps"] - reference.hold
            rows.append(row)
        setup_yield, hold_yield, both = stats.yields(reference.setup, reference.hold)
        paths_yield = stats.yields(reference.setup, reference.hold, paths=True)
        rows[-3].update(setup_sigma_ps=stats.setup_sigma, setup_sigma_paths_ps=stats.setup_sigma_paths,
                        hold_sigma_ps=stats.hold_sigma, setup_yield=setup_yield, hold_yield=hold_yield,
                        combined_yield=both, combined_yield_paths=paths_yield[2],
                        loss=_combined_loss(yield_loss(reference.setup, stats.setup_sigma),
                                            yield_loss(reference.hold, stats.hold_sigma)),
                        loss_paths=_combined_loss(yield_loss(reference.setup, stats.setup_sigma_paths),
                                                  yield_loss(reference.hold, stats.hold_sigma)))
    return pandas.DataFrame(rows)


def write_tables(folder, result):
    folder.mkdir(parents=True, exist_ok=True)
    for name, frame in (("paths", path_frame(result)), ("margins", margin_frame(result))):
        tools.write_atomic(folder / f"{name}.csv", frame.to_csv(index=False, float_format="%.6g"))
    monte_carlo = result.monte_carlo
    frame = pandas.DataFrame({"vthn_shift_v": monte_carlo.shifts[:, 0], "abs_vthp_shift_v": monte_carlo.shifts[:, 1],
                              "l_shift_m": monte_carlo.shifts[:, 2], "line_rise_ps": monte_carlo.line[:, 0],
                              "line_fall_ps": monte_carlo.line[:, 1], "long_rise_ps": monte_carlo.long[:, 0],
                              "long_fall_ps": monte_carlo.long[:, 1], "setup_ps": monte_carlo.setup})
    tools.write_atomic(folder / "monte_carlo.csv", frame.to_csv(index=False, float_format="%.6g"))


# REPORT

def _number(value, digits=2):
    return "" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def _combined_loss(first, second):
    """1 - Y of Equation (28) from the two losses, without the rounding of 1 - (1 - a)(1 - b)."""
    return first + second - first * second


def _yield_text(loss):
    return f"{1 - loss:.6f}" if loss > 1e-6 else f"1 − {loss:.2g}"


PATH_NAMES = {"short": "short path", "long": "long path", "line_cells": "line, kit cells",
              "line_macro": "line, macro view"}


def linear_setup_sigma(found, shifts):
    """The setup margin's own sensitivities applied to the draws: the sample sigma of a margin linear in them."""
    chosen = found.margins["ngspice"]
    gradient = (np.asarray(found.sensitivity["line"][chosen.edges["line"]], float)
                - np.asarray(found.sensitivity["long"][chosen.edges["long"]], float))
    return float(np.std(np.asarray(shifts, float) @ gradient, ddof=1))


def write_report(path, job, result, figure=None):
    first = result.points[0].bench
    spread = job.spread
    monte_carlo = result.monte_carlo
    fit_text = ", ".join(request.volts(vdd) for vdd in job.vddfit.fit)
    lines = [
        "# SRBDHF benchmark",
        "",
        f"Written by `afmatch srbdhf {job.path}` (afmatch/srbdhf.py). The benchmark is the single-stage SRBDHF "
        f"pipeline of Section 5 of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits "
        f"With Dynamic Voltage Scaling*, rebuilt from ASAP7 {job.flavour} cells: a short logic path of "
        f"{job.srbdhf.short} and a long one of {job.srbdhf.long} {job.line.chain_cell} stages, and the delay line "
        f"`{first.line.name}` ({job.line.length} stages and its {job.line.join} join gate). Every stage drives the "
        f"next on pin {job.line.chain_pin} with the other pin high, and each path ends in one more "
        f"{job.line.chain_cell}, the capture gate, so that every net has fan-out one. Each path's input is the kit's "
        f"driver waveform at {INPUT_SLEW_PS:g} ps, rising and then falling, and its delay is input to output at 50%.",
        "",
        "Each path is timed three ways at every corner and voltage of the request:",
        "",
        f"- ngspice, one deck per path and point, which also runs the shifts of the sensitivities;",
        f"- OpenSTA with our libraries of that corner and voltage: the logic paths on the kit-cell library, the line "
        f"both on the kit-cell library and through the macro view (`{first.line.name}` as one cell);",
        f"- the VDD model of `afmatch vddfit`, Equation (4) fitted at {fit_text} V at tt and 25 C, as the path's "
        f"stages times the stage delays of its edges. The line counts its join gate as one more stage. The model is "
        f"fitted at tt only, so it gives no margin at other corners.",
        "",
        f"Every OpenSTA path must lie within {BOUND_PCT:g}% of its ngspice run; the model's delays are reported and "
        f"not gated. The setup margin MS is the line's faster edge less the long path's slower one, because the line "
        f"must outlast the data for either data edge, and the hold margin MH is the short path's faster edge. The "
        f"OpenSTA margins take the line through the macro view. Setup and hold times of the capture are taken as "
        f"zero, as the paper does.",
        "",
        f"ASAP7 ships no statistics. The spread is the request's own choice: Vthn {1e3 * spread.sigmas[0]:g} mV, "
        f"\\|Vthp\\| {1e3 * spread.sigmas[1]:g} mV and L {1e9 * spread.sigmas[2]:g} nm, with correlations "
        + ", ".join(f"{name} {value:+.2f}" for name, value in zip(("Vthn and \\|Vthp\\|", "Vthn and L",
                                                                   "\\|Vthp\\| and L"), spread.correlations))
        + f". Each margin's sigma is Equation (10) on the margin's own sensitivities, central differences over "
          f"{1e3 * sigma.STEPS[0]:g} mV, {1e3 * sigma.STEPS[1]:g} mV and {1e9 * sigma.STEPS[2]:g} nm of one global "
          f"shift, which moves the line and the long path together. The paper forms it from independent path sigmas "
          f"instead, the root sum of squares of the line's and the long path's, which the tables give beside it. "
          f"Equations (26) and (27) give the yields and Equation (28) their product; the loss, 1 − Y, is computed "
          f"from erfc, because Y rounds to 1 in double precision past a loss of about 1e-16.",
        "",
        "## Paths",
        "",
        "| point | path | input edge | ngspice (ps) | OpenSTA (ps) | error | model (ps) | model error | result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for found in result.points:
        for check in found.checks:
            name = check.check.removeprefix("srbdhf_")
            model = found.modelled.get("line" if name.startswith("line") else name, {}).get(check.edge)
            model_error = "" if model is None else f"{100 * (model - check.spice_ps) / check.spice_ps:+.2f}%"
            lines.append(f"| {check.point} | {PATH_NAMES[name]} | {check.edge} | {check.spice_ps:.2f} | "
                         f"{check.sta_ps:.2f} | {check.error_pct:+.2f}% | {_number(model)} | {model_error} | "
                         f"{'pass' if check.passed else 'MISS'} |")
    for corner in dict.fromkeys(found.bench.point.corner for found in result.points):
        lines += ["", f"## Margins at {corner}", "",
                  "| VDD (V) | MS ngspice (ps) | MS OpenSTA (ps) | MS model (ps) | MH ngspice (ps) | MH OpenSTA (ps) | "
                  "MH model (ps) | MS sigma, own / paths (ps) | MH sigma (ps) | MS mu/sigma, own / paths | "
                  "MH mu/sigma | Y(MS), own / paths | Y(MH) | Y, own / paths |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for found in (found for found in result.points if found.bench.point.corner == corner):
            reference, stats = found.margins["ngspice"], found.statistics
            texts = []
            for kind in ("setup", "hold"):
                base = getattr(reference, kind)
                texts.append(f"{base:.2f}")
                for source in ("OpenSTA", "model"):
                    other = found.margins.get(source)
                    texts.append("none" if other is None else
                                 f"{getattr(other, kind):.2f} ({getattr(other, kind) - base:+.2f})")
            setup_loss = yield_loss(reference.setup, stats.setup_sigma)
            paths_loss = yield_loss(reference.setup, stats.setup_sigma_paths)
            hold_loss = yield_loss(reference.hold, stats.hold_sigma)
            lines.append(
                f"| {request.volts(found.bench.point.vdd)} | {' | '.join(texts)} | {stats.setup_sigma:.3f} / "
                f"{stats.setup_sigma_paths:.3f} | {stats.hold_sigma:.3f} | "
                f"{reference.setup / stats.setup_sigma:.1f} / {reference.setup / stats.setup_sigma_paths:.1f} | "
                f"{reference.hold / stats.hold_sigma:.1f} | {_yield_text(setup_loss)} / {_yield_text(paths_loss)} | "
                f"{_yield_text(hold_loss)} | {_yield_text(_combined_loss(setup_loss, hold_loss))} / "
                f"{_yield_text(_combined_loss(paths_loss, hold_loss))} |")
    lines += ["", "In brackets, each margin's difference from the ngspice margin. A yield that rounds to 1 is written "
              "as 1 less its loss."]

    chosen = next(found for found in result.points if found.bench.point == monte_carlo.point)
    sample, error = sigma.sample_sigma(monte_carlo.setup)
    own = chosen.statistics.setup_sigma
    lines += ["", f"## Monte Carlo at {monte_carlo.point.label}", "",
              f"{len(monte_carlo.setup)} global shifts drawn from seed {spread.seed} with numpy's generator and "
              f"correlated by the Cholesky factor of the covariance, each run on the line and the long path in decks "
              f"of {BATCH}. The setup margin of each draw takes the line's faster edge and the long path's slower one "
              f"of that draw. The Monte Carlo is reported and not gated.",
              "",
              "| quantity | value |", "|---|---|",
              f"| nominal setup margin | {chosen.margins['ngspice'].setup:.2f} ps |",
              f"| Monte Carlo mean | {float(np.mean(monte_carlo.setup)):.2f} ps |",
              f"| Monte Carlo sigma | {sample:.3f} ± {error:.3f} ps |",
              f"| first-order sigma, own sensitivities | {own:.3f} ps ({100 * (own - sample) / sample:+.1f}%) |",
              f"| first-order sigma, independent paths | {chosen.statistics.setup_sigma_paths:.3f} ps "
              f"({100 * (chosen.statistics.setup_sigma_paths - sample) / sample:+.1f}%) |",
              f"| own sensitivities applied to the same draws | {linear_setup_sigma(chosen, monte_carlo.shifts):.3f} ps |",
              "",
              "The last row is the sample sigma that the Monte Carlo would give if the margin were linear in the shifts; "
              "where it lies near the Monte Carlo sigma, the gap to Equation (10) is the draws' own sampling error."]
    lines += ["", "## Run counts", "", "| part | decks | transients |", "|---|---|---|",
              f"| paths and sensitivities | {len(PATHS) * len(result.points)} | "
              f"{len(PATHS) * len(result.points) * len(sigma.shift_runs())} |",
              f"| Monte Carlo | {len(monte_carlo.run_folders)} | {2 * len(monte_carlo.setup)} |"]
    if figure:
        lines += ["", f"![Margin errors and Monte Carlo]({Path(figure).name})", "",
                  "Left, the OpenSTA and model margin errors against ngspice over every point and both margins. Right, "
                  f"the Monte Carlo setup margins at {monte_carlo.point.label} with the normal curve of the nominal "
                  "margin and the first-order sigma from the margin's own sensitivities."]
    lines += ["", f"Tables of every value are in `build/{job.name}/srbdhf/` (paths.csv, margins.csv, monte_carlo.csv)."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    tools.write_atomic(path, "\n".join(lines) + "\n")
    return Path(path)


def plot(path, result):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (errors, histogram) = pyplot.subplots(1, 2, figsize=(9, 3.2))
    for source in ("OpenSTA", "model"):
        values = [getattr(found.margins[source], kind) - getattr(found.margins["ngspice"], kind)
                  for found in result.points if source in found.margins for kind in ("setup", "hold")]
        errors.hist(values, bins=10, alpha=0.6, label=f"{source}, {len(values)} margins")
    errors.set_xlabel("margin error against ngspice (ps)")
    errors.legend(fontsize=7)

    monte_carlo = result.monte_carlo
    chosen = next(found for found in result.points if found.bench.point == monte_carlo.point)
    nominal, spread = chosen.margins["ngspice"].setup, chosen.statistics.setup_sigma
    histogram.hist(monte_carlo.setup, bins=15, density=True, alpha=0.6,
                   label=f"Monte Carlo, {len(monte_carlo.setup)} runs")
    grid = np.linspace(monte_carlo.setup.min() - spread, monte_carlo.setup.max() + spread, 200)
    histogram.plot(grid, np.exp(-0.5 * ((grid - nominal) / spread) ** 2) / (spread * math.sqrt(2 * math.pi)),
                   label=f"first order, sigma {spread:.2f} ps")
    histogram.set_xlabel(f"setup margin at {monte_carlo.point.label} (ps)")
    histogram.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return Path(path)
