import dataclasses
import math
from pathlib import Path

import numpy as np
import pandas

from . import characterise, kit, macro, request, segments, spice, tools

CORNER = "tt"
CHECK_RANGE = request.VDDFIT_CHECKED
BOUND_PCT = 5.0
BOUND_PS = 2.0
GOAL_RANGE = (0.45, 0.90)       # V, where our goal holds
GOAL_PCT = 2.0
SLEW_PS = 20.0                  # the req_in edge, a value of the chain cell's slew index
END_STAGES = request.VDDFIT_END_STAGES
GAP_STAGES = 100                # the falling req_in edge starts this many estimated stage delays after the rising one
LIMIT_STAGES = 250              # every run ends by then, a clean one once the line has settled after the second edge
STEP_SHARE = 0.2                # largest time step, as a share of the estimated stage delay
SETTLED_CHECK = 2 * characterise.SETTLED
PARAMETERS = ("k1", "k2", "vthn", "abs_vthp", "esat_l")
UNITS = {"k1": "ps·V", "k2": "ps·V", "vthn": "V", "abs_vthp": "V", "esat_l": "V"}
COLUMNS = ("vdd_v", "line_rise_ps", "line_fall_ps", "stage_fall_ps", "stage_rise_ps", "first_fall_ps",
           "first_rise_ps", "last_fall_ps", "last_rise_ps")
ENDS = ("first", "last")

# Equation (4) at rough values, for the run window and the fit's starting point only: (K in ps·V, Vth, Esat·L in V)
ESTIMATE = {"R": (2.0, 0.25, 1.0), "L": (2.0, 0.20, 1.0), "SL": (2.0, 0.15, 1.0)}


class VddfitError(Exception):
    pass


# MODEL

def alpha_power(vdd, weight, threshold, esat_l):
    """One term of Equation (4): the delay of one edge with the given weight and threshold magnitude."""
    overdrive = vdd - threshold
    return weight * vdd * (1 + overdrive / esat_l) / overdrive ** 2


def stage_counts(length, edge):
    """(falling, rising) stage outputs along the line for a req_in edge; stage 1 inverts req_in."""
    odd, even = (length + 1) // 2, length // 2
    return (odd, even) if edge == "rise" else (even, odd)


def estimate_ps(vdd, flavour):
    weight, threshold, esat_l = ESTIMATE[flavour]
    return alpha_power(vdd, weight, min(threshold, 0.8 * vdd), esat_l)


@dataclasses.dataclass
class Fit:
    flavour: str
    voltages: tuple                 # V, the fit's
    values: dict                    # parameter -> value, in UNITS
    errors: dict                    # parameter -> standard error, None where lmfit could not estimate it
    worst_fit_pct: float            # the largest stage-delay residual at the fit voltages
    first: "Fit" = None             # stage 1 alone, driven by the kit's waveform
    last: "Fit" = None              # the last stage alone, loaded by the join gate


def stage_delay(values, vdd, edge):
    """Equation (4) for one stage whose output has the given edge: NMOS term when it falls, PMOS when it rises."""
    if edge == "fall":
        return alpha_power(vdd, values["k1"], values["vthn"], values["esat_l"])
    return alpha_power(vdd, values["k2"], values["abs_vthp"], values["esat_l"])


def predict(fit, vdd, length, edge):
    """The delay of a path of equal stages in ps for an input edge, every stage with the middle stages' fit. The SRBDHF
    benchmark's model paths use it."""
    falls, rises = stage_counts(length, edge)
    return falls * stage_delay(fit.values, vdd, "fall") + rises * stage_delay(fit.values, vdd, "rise")


def predict_line(fit, vdd, length, edge):
    """The line delay in ps for a req_in edge: stage 1 and the last stage each with its own fit, the stages between
    with the middle stages' fit."""
    total = 0.0
    for stage in range(1, length + 1):
        values = fit.first.values if stage == 1 else fit.last.values if stage == length else fit.values
        total = total + stage_delay(values, vdd, segments.stage_edge(edge, stage))
    return total


def fit_delays(vdd, fall, rise, flavour, what):
    """Equation (4) fitted to stage fall and rise delays, the fall delay carrying the NMOS term and the rise delay the
    PMOS term, with Esat·L shared. Residuals are relative, so every voltage weighs the same."""
    import lmfit

    vdd, fall, rise = (np.asarray(values, dtype=float) for values in (vdd, fall, rise))
    lowest = float(vdd.min())

    def residual(parameters):
        values = parameters.valuesdict()
        return np.concatenate([stage_delay(values, vdd, "fall") / fall - 1,
                               stage_delay(values, vdd, "rise") / rise - 1])

    # Several starting thresholds, because the thresholds and Esat·L trade against each other and one start can
    # settle at a bound; the lowest sum of squares is kept.
    best = None
    _, _, esat_l = ESTIMATE[flavour]
    middle = len(vdd) // 2
    for share in (0.2, 0.4, 0.6, 0.8):
        threshold = share * lowest
        shape = alpha_power(vdd[middle], 1.0, threshold, esat_l)
        parameters = lmfit.Parameters()
        parameters.add("k1", value=fall[middle] / shape, min=0)
        parameters.add("k2", value=rise[middle] / shape, min=0)
        parameters.add("vthn", value=threshold, min=0, max=lowest)
        parameters.add("abs_vthp", value=threshold, min=0, max=lowest)
        parameters.add("esat_l", value=esat_l, min=0)
        result = lmfit.minimize(residual, parameters, method="leastsq")
        if result.success and np.all(np.isfinite(result.residual)) and (best is None or result.chisqr < best.chisqr):
            best = result
    if best is None:
        raise VddfitError(f"{flavour}: the fit of the {what} converged to finite residuals from no start")
    values = {name: float(best.params[name].value) for name in PARAMETERS}
    errors = {name: None if best.params[name].stderr is None else float(best.params[name].stderr)
              for name in PARAMETERS}
    return values, errors, float(100 * np.max(np.abs(best.residual)))


def fit_samples(samples, voltages, flavour):
    """Three fits of Equation (4) at the fit voltages: the middle stages' mean delays, stage 1 and the last stage.
    Stage 1 sees the kit's waveform rather than a chain stage's and the last stage drives the join gate, so each end
    has its own parameters."""
    by_vdd = {round(sample.vdd, 4): sample for sample in samples}
    missing = [vdd for vdd in voltages if round(vdd, 4) not in by_vdd]
    if missing:
        raise VddfitError(f"{flavour}: the sweep has no run at fit voltage "
                          f"{', '.join(request.volts(v) for v in missing)} V")
    chosen = [by_vdd[round(vdd, 4)] for vdd in voltages]
    vdd = [sample.vdd for sample in chosen]

    fits = {}
    for name, what in (("stage", "middle stages"), ("first", "first stage"), ("last", "last stage")):
        fall = [getattr(sample, f"{name}_fall") for sample in chosen]
        rise = [getattr(sample, f"{name}_rise") for sample in chosen]
        fits[name] = Fit(flavour, tuple(voltages), *fit_delays(vdd, fall, rise, flavour, what))
    return dataclasses.replace(fits["stage"], first=fits["first"], last=fits["last"])


# CHECK

@dataclasses.dataclass(frozen=True)
class Entry:
    vdd: float
    edge: str                       # req_in
    measured: float                 # ps, ngspice
    predicted: float                # ps, the model; nan where it gave none
    fitted: bool                    # a fit voltage

    @property
    def allowed(self):
        return max(BOUND_PCT / 100 * self.measured, BOUND_PS)

    @property
    def error(self):
        return self.predicted - self.measured

    @property
    def error_pct(self):
        return 100 * self.error / self.measured

    @property
    def passed(self):
        return math.isfinite(self.predicted) and self.predicted > 0 and abs(self.error) <= self.allowed

    @property
    def share(self):
        """The error as a share of the bound; a missing, negative or non-finite prediction is past any bound."""
        if not (math.isfinite(self.predicted) and self.predicted > 0):
            return math.inf
        return abs(self.error) / self.allowed


def _predicted(fit, vdd, length, edge, ends=True):
    """The predicted delay, the line's with its end stages or else every stage with the middle fit, or nan at and below
    the highest fitted threshold in use, where Equation (4) does not hold."""
    fits = [fit, fit.first, fit.last] if ends else [fit]
    if vdd <= max(max(item.values["vthn"], item.values["abs_vthp"]) for item in fits):
        return math.nan
    try:
        value = float(predict_line(fit, vdd, length, edge) if ends else predict(fit, vdd, length, edge))
    except (ArithmeticError, TypeError, ValueError):
        return math.nan
    return value if math.isfinite(value) and value > 0 else math.nan


def entries(samples, fit, length):
    """The model against every run of the sweep, both req_in edges."""
    found = []
    for sample in sorted(samples, key=lambda item: item.vdd):
        fitted = any(abs(sample.vdd - vdd) < 1e-6 for vdd in fit.voltages)
        for edge, measured in (("rise", sample.line_rise), ("fall", sample.line_fall)):
            found.append(Entry(sample.vdd, edge, measured, _predicted(fit, sample.vdd, length, edge), fitted))
    return found


def unseen(found, sweep):
    """The entries that the check judges: every swept voltage in CHECK_RANGE that the fit did not use. A swept
    voltage without a run fails."""
    wanted = [vdd for vdd in sweep if CHECK_RANGE[0] - 1e-6 <= vdd <= CHECK_RANGE[1] + 1e-6]
    judged = []
    for vdd in wanted:
        here = [entry for entry in found if abs(entry.vdd - vdd) < 1e-6]
        if not here:
            raise VddfitError(f"the sweep has no run at {request.volts(vdd)} V")
        judged += [entry for entry in here if not entry.fitted]
    if not judged:
        raise VddfitError("no swept voltage in the checked range is left over from the fit")
    return judged


def worst(judged):
    return max(judged, key=lambda entry: entry.share)


def floor(found, fit_voltages):
    """(floor, first miss): walking down the sweep from the highest fit voltage, the lowest voltage at which every
    entry at it and above it, up to that fit voltage, holds, and the worst entry of the first voltage that misses.
    The floor is None when the highest fit voltage misses, and the miss None when nothing below it does."""
    return _walk(found, max(fit_voltages), down=True)


def ceiling(found, fit_voltages):
    """(ceiling, first miss): the same walk upwards from the lowest fit voltage, so the highest voltage up to which
    the model holds and the worst entry of the first voltage above it that misses."""
    return _walk(found, min(fit_voltages), down=False)


def _walk(found, start, down):
    if down:
        voltages = sorted({entry.vdd for entry in found if entry.vdd <= start + 1e-6}, reverse=True)
    else:
        voltages = sorted({entry.vdd for entry in found if entry.vdd >= start - 1e-6})
    reached = None
    for vdd in voltages:
        here = [entry for entry in found if entry.vdd == vdd]
        if not all(entry.passed for entry in here):
            return reached, worst(here)
        reached = vdd
    return reached, None


# SWEEP

@dataclasses.dataclass(frozen=True)
class Sample:
    vdd: float
    line_rise: float                # ps, req_in rising to the last chain stage
    line_fall: float
    stage_fall: float               # ps, middle stages whose output falls, mean over both req_in edges
    stage_rise: float
    first_fall: float               # ps, stage 1 with its output falling (req_in rising)
    first_rise: float
    last_fall: float                # ps, the last stage with its output falling
    last_rise: float


def _crossings(header, edge, length, vdd, delay):
    """meas lines for req_in and every chain stage, the first crossing of each after delay seconds."""
    after = f" td={delay:.6g}" if delay else ""
    lines = [f"meas tran tin_{edge} when v(req_in)={header.thresholds['input'][edge] * vdd:.6g} {edge}=1{after}"]
    for stage in range(1, length + 1):
        out = segments.stage_edge(edge, stage)
        lines.append(f"meas tran t{stage}_{edge} when v(xmacro.{macro.chain_net(stage)})="
                     f"{header.thresholds['output'][out] * vdd:.6g} {out}=1{after}")
    return lines, [f"$&tin_{edge}", *(f"$&t{stage}_{edge}" for stage in range(1, length + 1))]


def sweep_deck(line, flavour, netlist, vdd, build):
    point = request.Point(CORNER, round(vdd, 4), kit.CORNERS[CORNER].temp)
    chain = kit.find_cell(line.chain_cell, flavour, CORNER)
    header = chain.header
    model = macro.build(line, flavour, CORNER)
    estimate = estimate_ps(vdd, flavour) * 1e-12
    first = characterise.START_PS * 1e-12
    second = first + GAP_STAGES * estimate
    slew = SLEW_PS * 1e-12 / header.time_unit
    rising = characterise.edge_points(header, chain.waveform_rise, slew, "rise", vdd)
    falling = characterise.edge_points(header, chain.waveform_fall, slew, "fall", vdd)
    pwl = [(0.0, 0.0), *((first + time, level) for time, level in rising),
           *((second + time, level) for time, level in falling)]
    lines, values = [], []
    for edge, delay in (("rise", 0.0), ("fall", second)):
        more, names = _crossings(header, edge, line.length, vdd, delay)
        lines += more
        values += names
    end = segments.stage_edge("fall", line.length)
    rail = characterise.SETTLED if end == "fall" else 1 - characterise.SETTLED
    _, state = segments.join_states(model, point)[0]
    _, _, loads = segments.grid(model, point)
    text = spice.template("vddfit_line.sp").format(
        macro=model.name, corner=CORNER, vdd=f"{vdd:g}", first=f"{first:.6g}", second=f"{second:.6g}",
        models=kit.model_path(CORNER), netlist=segments.relative(netlist, build / "runs"), temp=f"{point.temp:g}",
        pwl=" ".join(f"{time:.6g} {level:.6g}" for time, level in pwl),
        sources="\n".join(f"v{pin} {pin} 0 {vdd if level else 0:g}" for pin, level in state.items()),
        ports=" ".join([*model.inputs, model.output, "vdd", "vss"]), load=f"{loads[0] * header.cap_unit:.6g}",
        last=macro.chain_net(line.length), stop_sense="<" if end == "fall" else ">",
        stop_level=f"{rail * vdd:.6g}", step=f"{STEP_SHARE * estimate:.6g}", limit=f"{LIMIT_STAGES * estimate:.6g}",
        meas="\n".join(lines), values=" ".join(values))
    return spice.Deck(f"{model.name}/vddfit/{point.label}", text, [kit.model_path(CORNER), netlist], 1)


def read_run(deck, rows, length, vdd):
    """One run's sample. Every crossing must be found, in order, and the line settled before the second edge and at
    the end of the run."""
    width = 1 + 2 * (length + 1) + 2
    if len(rows) != 1 or len(rows[0]) != width or not all(np.isfinite(rows[0])):
        raise VddfitError(f"deck {deck.name}: the result line does not hold {width} numbers")
    row = rows[0]
    rise = np.array(row[1:length + 2])
    fall = np.array(row[length + 2:2 * length + 3])
    held, end = row[-2], row[-1]
    for edge, times in (("rise", rise), ("fall", fall)):
        if np.any(np.diff(times) <= 0):
            raise VddfitError(f"deck {deck.name}: the req_in {edge} edge does not pass the stages in order")
    if rise[-1] >= fall[0]:
        raise VddfitError(f"deck {deck.name}: the line had not passed the rising edge when the falling one came")
    held_rail = vdd if segments.stage_edge("rise", length) == "rise" else 0.0
    end_rail = vdd if segments.stage_edge("fall", length) == "rise" else 0.0
    for name, value, rail in (("before the falling edge", held, held_rail), ("at the end of the run", end, end_rail)):
        if abs(value - rail) > SETTLED_CHECK * vdd:
            raise VddfitError(f"deck {deck.name}: the last stage is at {value:.4g} V {name}, not within "
                              f"{SETTLED_CHECK:g} of VDD from its rail")

    middle = range(END_STAGES + 1, length - END_STAGES + 1)
    delays = {"fall": [], "rise": []}
    ends = {}
    for edge, times in (("rise", rise), ("fall", fall)):
        for stage in middle:
            delays[segments.stage_edge(edge, stage)].append(times[stage] - times[stage - 1])
        ends["first", segments.stage_edge(edge, 1)] = times[1] - times[0]
        ends["last", segments.stage_edge(edge, length)] = times[length] - times[length - 1]
    return Sample(vdd, float(1e12 * (rise[-1] - rise[0])), float(1e12 * (fall[-1] - fall[0])),
                  1e12 * float(np.mean(delays["fall"])), 1e12 * float(np.mean(delays["rise"])),
                  *(float(1e12 * ends[end, edge]) for end in ENDS for edge in ("fall", "rise")))


def end_excess(sample, length, edge):
    """(line, first, last) in ps for a req_in edge: how much longer the line is than its stages at the middle mean
    delays, and how much of that stage 1 and the last stage each add."""
    middle = {"fall": sample.stage_fall, "rise": sample.stage_rise}
    line = sample.line_rise if edge == "rise" else sample.line_fall
    first, last = segments.stage_edge(edge, 1), segments.stage_edge(edge, length)
    return (line - sum(middle[segments.stage_edge(edge, stage)] for stage in range(1, length + 1)),
            getattr(sample, f"first_{first}") - middle[first], getattr(sample, f"last_{last}") - middle[last])


def sweep(job, flavour, build=Path("build")):
    """One transient per swept voltage of the request's line in one flavour at tt."""
    line = job.line
    model = macro.build(line, flavour, CORNER)
    _, netlist = macro.write(model, build / job.name)
    decks = [sweep_deck(line, flavour, netlist, vdd, build) for vdd in job.vddfit.sweep]
    results = spice.run_all(decks, build / "runs", f"{flavour} VDD sweep")
    return [read_run(deck, rows, line.length, vdd) for deck, rows, vdd in zip(decks, results, job.vddfit.sweep)]


def sweep_text(samples):
    frame = pandas.DataFrame([dataclasses.astuple(sample) for sample in samples], columns=COLUMNS)
    return frame.to_csv(index=False, float_format="%.6f", lineterminator="\n")


def read_sweep(path):
    """The samples of a sweep file. A missing file, another header, a row short of a value or with one too many, or
    a value that is not a positive finite number fails."""
    path = Path(path)
    if not path.is_file():
        raise VddfitError(f"{path}: no such sweep file")
    try:
        frame = pandas.read_csv(path, skip_blank_lines=False)
    except pandas.errors.EmptyDataError:
        raise VddfitError(f"{path}: the header is not {','.join(COLUMNS)}") from None
    except pandas.errors.ParserError as error:
        raise VddfitError(f"{path}: a row holds more values than the header ({str(error).strip()})") from None
    if tuple(frame.columns) != COLUMNS:
        raise VddfitError(f"{path}: the header is not {','.join(COLUMNS)}")
    if not isinstance(frame.index, pandas.RangeIndex):
        raise VddfitError(f"{path}: the rows hold more values than the header")

    # pandas reads a word as text and an empty field as nan; both must fail here
    values = frame.apply(pandas.to_numeric, errors="coerce")
    for index, row in values.iterrows():
        number = index + 2
        if row.isna().any() and frame.loc[index].notna().all():
            raise VddfitError(f"{path}: line {number} holds a value that is not a number")
        if not all(math.isfinite(value) and value > 0 for value in row):
            raise VddfitError(f"{path}: line {number} is not {len(COLUMNS)} positive numbers")
    if values.empty:
        raise VddfitError(f"{path}: no runs")
    if values["vdd_v"].round(4).duplicated().any():
        raise VddfitError(f"{path}: a voltage appears twice")
    return [Sample(*(float(value) for value in row)) for row in values.itertuples(index=False)]


@dataclasses.dataclass
class FlavourResult:
    flavour: str
    sweep_path: Path
    samples: list
    fit: Fit
    entries: list
    judged: list
    worst: Entry
    floor: float
    first_miss: Entry               # the first voltage below the floor that misses
    ceiling: float
    top_miss: Entry                 # the first voltage above the ceiling that misses

    @property
    def passed(self):
        return all(entry.passed for entry in self.judged)


def analyse(job, flavour, path):
    samples = read_sweep(path)
    fit = fit_samples(samples, job.vddfit.fit, flavour)
    found = entries(samples, fit, job.line.length)
    judged = unseen(found, job.vddfit.sweep)
    lowest, missed = floor(found, fit.voltages)
    highest, top = ceiling(found, fit.voltages)
    return FlavourResult(flavour, Path(path), samples, fit, found, judged, worst(judged), lowest, missed, highest, top)


def run_request(job, build=Path("build")):
    if job.vddfit is None:
        raise VddfitError(f"{job.path}: the request has no [vddfit] table")
    results = []
    for flavour in job.vddfit.flavours:
        path = build / job.name / "vddfit" / f"sweep_{flavour}.csv"
        tools.write_atomic(path, sweep_text(sweep(job, flavour, build)))
        results.append(analyse(job, flavour, path))
    return results


# REPORT

def _error_text(entry):
    if not math.isfinite(entry.predicted):
        return "no prediction"
    return f"{entry.error_pct:+.2f}% ({entry.error:+.2f} ps)"


def _voltage_text(vdd, miss):
    reached = "none" if vdd is None else f"{request.volts(vdd)} V"
    missed = "none" if miss is None else f"{request.volts(miss.vdd)} V, {_error_text(miss)} ({miss.edge})"
    return f"{reached} | {missed}"


def goal_worst(result):
    """The worst unseen entry in GOAL_RANGE, where our goal is GOAL_PCT."""
    here = [entry for entry in result.judged if GOAL_RANGE[0] - 1e-6 <= entry.vdd <= GOAL_RANGE[1] + 1e-6]
    return worst(here) if here else None


def _parameter_text(fit, name):
    error = fit.errors[name]
    return f"{fit.values[name]:.4f}" + ("" if error is None else f" ± {error:.4f}")


def write_report(path, job, results, figure=None):
    model = macro.build(job.line, job.flavour, CORNER)
    sweep = job.vddfit.sweep
    length = job.line.length
    fit_text = ", ".join(request.volts(vdd) for vdd in job.vddfit.fit)
    lines = [
        "# Delay against VDD",
        "",
        f"Written by `afmatch vddfit {job.path}` (afmatch/vddfit.py). The line is the {length}-stage "
        f"{job.line.chain_cell} chain of `{model.name}` in each flavour, loaded by its {job.line.join} join gate, at "
        f"{CORNER} {kit.CORNERS[CORNER].temp:g} C. One ngspice transient per voltage, from "
        f"{request.volts(sweep[0])} to {request.volts(sweep[-1])} V in steps of "
        f"{request.volts(round(sweep[1] - sweep[0], 4))} V, drives `req_in` with the kit's driver waveform at "
        f"{SLEW_PS:g} ps, rising and then falling. The line delay is `req_in` to the last stage at 50%. The stage "
        f"fall and rise delays are the means over stages {END_STAGES + 1} to {length - END_STAGES} and both input "
        f"edges, each stage from the 50% crossing of its input to that of its output. Stage 1, whose input is the "
        f"kit's waveform, and stage {length}, which drives the join gate, are also taken alone.",
        "",
        f"Equation (4) of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With "
        f"Dynamic Voltage Scaling* (Section 4.1.1) is fitted with lmfit at {fit_text} V three times: to the middle "
        f"stage delays, to stage 1 and to stage {length}. In each fit the fall delay carries the NMOS term (K1, Vthn) "
        f"and the rise delay the PMOS term (K2, \\|Vthp\\|), with Esat·L shared. The predicted line delay adds "
        f"stage 1 and stage {length} from their own fits to the stages between from the middle fit, each with the "
        f"term of its output edge. At or below a fitted threshold there is none. The standard errors are lmfit's, "
        f"from the covariance scaled by the reduced chi-square. The prediction must lie within {BOUND_PCT:g}% or "
        f"{BOUND_PS:g} ps of ngspice, whichever is larger, for both input edges at every swept voltage from "
        f"{request.volts(CHECK_RANGE[0])} to {request.volts(CHECK_RANGE[1])} V that the fit did not use. Walking down "
        f"from the highest fit voltage, the floor is the lowest voltage down to which every prediction holds, and "
        f"walking up from the lowest fit voltage the ceiling is the highest. Both are reported and not gated, as is "
        f"the worst unseen error from {request.volts(GOAL_RANGE[0])} to {request.volts(GOAL_RANGE[1])} V, where our "
        f"goal is {GOAL_PCT:g}%. The sweeps are in `build/{job.name}/vddfit/`.",
        "",
        f"| flavour | worst unseen error | at | worst, {request.volts(GOAL_RANGE[0])} to "
        f"{request.volts(GOAL_RANGE[1])} V | floor | first voltage below that misses | ceiling | first voltage above "
        f"that misses | result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        worst_entry, goal = result.worst, goal_worst(result)
        goal_text = "none" if goal is None else f"{_error_text(goal)} at {request.volts(goal.vdd)} V ({goal.edge})"
        lines.append(f"| {result.flavour} | {_error_text(worst_entry)} | {request.volts(worst_entry.vdd)} V, req_in "
                     f"{worst_entry.edge} | {goal_text} | {_voltage_text(result.floor, result.first_miss)} | "
                     f"{_voltage_text(result.ceiling, result.top_miss)} | {'pass' if result.passed else 'MISS'} |")
    if figure:
        lines += ["", f"![line delay against VDD]({Path(figure).name})"]
    for result in results:
        fit = result.fit
        lines += ["", f"## {result.flavour}", "",
                  f"Largest residual at the fit voltages: {fit.worst_fit_pct:.2f}% (middle stages), "
                  f"{fit.first.worst_fit_pct:.2f}% (stage 1) and {fit.last.worst_fit_pct:.2f}% (stage {length}). "
                  f"Sweep: `build/{job.name}/vddfit/{result.sweep_path.name}`.", "",
                  f"| parameter | unit | middle stages | stage 1 | stage {length} |", "|---|---|---|---|---|"]
        for name in PARAMETERS:
            lines.append(f"| {name} | {UNITS[name]} | {_parameter_text(fit, name)} | "
                         f"{_parameter_text(fit.first, name)} | {_parameter_text(fit.last, name)} |")
        lines += ["", "| VDD (V) | stage fall (ps) | stage rise (ps) | line, rise in (ps) | line, fall in (ps) | "
                      "model, rise in / fall in (ps) | error, rise in | error, fall in | use |",
                  "|---|---|---|---|---|---|---|---|---|"]
        by_vdd = {}
        for entry in result.entries:
            by_vdd.setdefault(entry.vdd, {})[entry.edge] = entry
        for sample in result.samples:
            rise, fall = by_vdd[sample.vdd]["rise"], by_vdd[sample.vdd]["fall"]
            if rise.fitted:
                use = "fit"
            elif CHECK_RANGE[0] - 1e-6 <= sample.vdd <= CHECK_RANGE[1] + 1e-6:
                use = "checked" if rise.passed and fall.passed else "checked, MISS"
            else:
                use = "outside the checked range"
            model_text = "none" if not math.isfinite(rise.predicted) else f"{rise.predicted:.2f}"
            if fall.predicted != rise.predicted and math.isfinite(fall.predicted):
                model_text += f" / {fall.predicted:.2f}"
            lines.append(f"| {request.volts(sample.vdd)} | {sample.stage_fall:.3f} | {sample.stage_rise:.3f} | "
                         f"{sample.line_rise:.2f} | {sample.line_fall:.2f} | {model_text} | {_error_text(rise)} | "
                         f"{_error_text(fall)} | {use} |")
        lines += ["", f"The line's ends, from the same runs: the line less {length} stages at the middle means, and "
                      f"how much of that stage 1 and stage {length} each add over the middle mean of their edge.", "",
                  f"| VDD (V) | line less middle, rise in (ps) | stage 1 | stage {length} | line less middle, fall in "
                  f"(ps) | stage 1 | stage {length} |", "|---|---|---|---|---|---|---|"]
        for sample in result.samples:
            cells = [f"{value:+.2f}" for edge in ("rise", "fall") for value in end_excess(sample, length, edge)]
            lines.append(f"| {request.volts(sample.vdd)} | {' | '.join(cells)} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    tools.write_atomic(path, "\n".join(lines) + "\n")
    return Path(path)


def plot(path, results, length):
    """Line delay against VDD, ngspice and the model, with the fit voltages marked, and the error below it; one
    column per flavour."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, len(results), figsize=(4.5 * len(results), 6), squeeze=False, sharex=True)
    for column, result in enumerate(results):
        top, bottom = axes[0, column], axes[1, column]
        vdd = np.array([sample.vdd for sample in result.samples])
        curve = np.linspace(vdd.min(), vdd.max(), 200)
        top.plot(vdd, [sample.line_rise for sample in result.samples], "o", label="ngspice, rise in", markersize=4)
        top.plot(vdd, [sample.line_fall for sample in result.samples], "x", label="ngspice, fall in", markersize=4)
        top.plot(curve, [_predicted(result.fit, value, length, "rise") for value in curve], "-",
                 label="Equation (4), with the end stages")
        fitted = [sample for sample in result.samples if any(abs(sample.vdd - v) < 1e-6 for v in result.fit.voltages)]
        top.plot([sample.vdd for sample in fitted], [sample.line_rise for sample in fitted], "s", markersize=9,
                 markerfacecolor="none", color="black", label="fit voltages")
        top.set_yscale("log")
        top.set_title(f"{result.flavour}, {length} stages", fontsize=9)
        top.set_ylabel("line delay (ps)")
        top.legend(fontsize=6)
        for edge, marker in (("rise", "o"), ("fall", "x")):
            here = [entry for entry in result.entries if entry.edge == edge and math.isfinite(entry.predicted)]
            bottom.plot([entry.vdd for entry in here], [entry.error_pct for entry in here], marker, label=f"{edge} in",
                        markersize=4)
        bottom.axhline(BOUND_PCT, color="grey", linestyle="--", linewidth=0.8)
        bottom.axhline(-BOUND_PCT, color="grey", linestyle="--", linewidth=0.8)
        bottom.axvspan(CHECK_RANGE[0], CHECK_RANGE[1], color="grey", alpha=0.08)
        bottom.set_ylim(-4 * BOUND_PCT, 4 * BOUND_PCT)
        bottom.set_xlabel("VDD (V)")
        bottom.set_ylabel("model minus ngspice (%)")
        bottom.legend(fontsize=6)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return Path(path)
