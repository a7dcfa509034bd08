import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from . import characterise, kit, macro, request, segments, spice, tools, vddfit

PARAMETERS = ("vthn", "abs_vthp", "l")
STEPS = (0.010, 0.010, 0.5e-9)  # central-difference steps: V, V, m
UNITS = ("V", "V", "m")
SAMPLES = 100
BOUND_PCT = 20.0                # of the Monte Carlo sigma
BOUND_PS = 0.5
STEP_PS = 2.0                   # largest time step; against 0.5 ps it moved a sensitivity by about 1%
FIRST_GAP = 3.0                 # the falling req_in edge of the sensitivity deck starts this many estimated macro
                                # delays after the rising one
GAP = 1.5                       # in the Monte Carlo decks, this many nominal delays plus the input edge
SETTLED_CHECK = 2 * characterise.SETTLED
# The two fixed cases of the check besides the request's own spread: 20 mV on each threshold, no L spread.
CASES = {"corr_minus_0p8": ((0.020, 0.020, 0.0), (-0.8, 0.0, 0.0)),
         "corr_plus_0p8": ((0.020, 0.020, 0.0), (0.8, 0.0, 0.0))}
DEVICE = re.compile(r"^(N\S*(?:\s+\S+){4}\s+)([np])mos_(\S+)(.*)$", re.I)


class SigmaError(Exception):
    pass


# EQUATION (10)

def equation_10(sensitivities, sigmas, correlations):
    """First-order sigma of a delay from its sensitivities to (Vthn, |Vthp|, L), their sigmas and correlations."""
    terms = np.asarray(sensitivities, float) * np.asarray(sigmas, float)
    matrix = request.correlation_matrix(correlations)
    variance = float(np.sum(terms ** 2))
    for first in range(len(terms)):
        for second in range(first + 1, len(terms)):
            variance += 2 * terms[first] * terms[second] * matrix[first, second]
    if variance < -1e-9 * float(np.sum(terms ** 2)):
        raise SigmaError(f"Equation (10) gives a negative variance, {variance:.4g} ps^2")
    return math.sqrt(max(variance, 0.0))


def sensitivities(delays):
    """Central differences from the seven runs: nominal, then each parameter down and up by its step."""
    found = []
    for index, step in enumerate(STEPS):
        down, up = delays[1 + 2 * index], delays[2 + 2 * index]
        found.append((up - down) / (2 * step))
    return found


def shift_runs():
    """(Vthn, |Vthp|, L) shifts of the seven sensitivity runs: nominal, then each parameter down and up."""
    runs = [(0.0, 0.0, 0.0)]
    for index, step in enumerate(STEPS):
        for sign in (-1, 1):
            shift = [0.0, 0.0, 0.0]
            shift[index] = sign * step
            runs.append(tuple(shift))
    return runs


# MONTE CARLO

def draw(sigmas, correlations, seed, count=SAMPLES):
    """count global shifts of (Vthn, |Vthp|, L), correlated by the Cholesky factor of the covariance. A parameter
    without spread stays at zero, and the normal draws are taken for all three, so one seed gives the same draws
    whatever is varied."""
    sigmas = np.asarray(sigmas, float)
    normal = np.random.default_rng(seed).standard_normal((count, len(sigmas)))
    varied = [index for index, sigma in enumerate(sigmas) if sigma > 0]
    shifts = np.zeros((count, len(sigmas)))
    if not varied:
        return shifts
    covariance = (request.correlation_matrix(correlations) * np.outer(sigmas, sigmas))[np.ix_(varied, varied)]
    try:
        factor = np.linalg.cholesky(covariance)
    except np.linalg.LinAlgError:
        # A correlation of exactly 1 or -1 makes the matrix singular, which Cholesky refuses; its eigenvectors give
        # a factor with the same product.
        values, vectors = np.linalg.eigh(covariance)
        factor = vectors * np.sqrt(np.clip(values, 0.0, None))
    shifts[:, varied] = normal[:, varied] @ factor.T
    return shifts


def sample_sigma(delays):
    """The sample sigma of delays and its standard error, sigma / sqrt(2 (n - 1)) for a normal population."""
    values = np.asarray(delays, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise SigmaError(f"{len(values)} Monte Carlo delays, or a delay that is not a number")
    spread = float(np.std(values, ddof=1))
    return spread, spread / math.sqrt(2 * (len(values) - 1))


# DECKS

def varied_netlist(text):
    """The macro netlist with every transistor's threshold magnitude raised by the deck parameter of its type and its
    L lengthened by dl. In BSIM-CMG a positive DELVTRAND lowers the threshold magnitude of both types, so a rise of
    shift is written as DELVTRAND = -shift."""
    lines, counts = [], {"n": 0, "p": 0}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        head, kind, model, rest = match.groups()
        kind = kind.lower()
        lengths = re.findall(r"\bL=(\S+)", rest, re.I)
        if len(lengths) != 1:
            raise SigmaError(f"device line without one L: {line.strip()}")
        rest = re.sub(r"\bL=(\S+)", lambda found: f"L={{{found.group(1)}+dl}}", rest, flags=re.I)
        if re.search(r"\bdelvtrand=", rest, re.I):
            raise SigmaError(f"device line sets DELVTRAND already: {line.strip()}")
        lines.append(f"{head}{kind}mos_{model}{rest} delvtrand={{-shift{kind}}}")
        counts[kind] += 1
    if not counts["n"] or not counts["p"]:
        raise SigmaError(f"the netlist holds {counts['n']} NMOS and {counts['p']} PMOS devices; both are needed")
    return "\n".join(lines) + "\n"


def _values(column):
    return " ".join(f"{value:.6g}" for value in column)


def shifted_deck(circuit, netlist, point, header, waveforms, slew, nets, output_rise, body, shifts, window, purpose,
                 build, step_ps=STEP_PS):
    """One deck that runs a circuit once per row of shifts, its input nets[0] rising and then falling after window
    seconds, and measures its output nets[1]. body is (instance lines, source lines, .nodeset text)."""
    instances, sources, nodeset = body
    first = characterise.START_PS * 1e-12
    second = first + window
    edge_slew = slew * 1e-12 / header.time_unit
    rising = characterise.edge_points(header, waveforms[0], edge_slew, "rise", point.vdd)
    falling = characterise.edge_points(header, waveforms[1], edge_slew, "fall", point.vdd)
    pwl = [(0.0, 0.0), *((first + time, level) for time, level in rising),
           *((second + time, level) for time, level in falling)]
    shifts = np.asarray(shifts, float)
    # a threshold shift is a rise of its magnitude; dl is in metres
    text = spice.template("shifted_runs.sp").format(
        circuit=circuit, purpose=purpose, corner=point.corner, vdd=f"{point.vdd:g}", slew=f"{slew:g}",
        nodeset=nodeset, input=nets[0], output=nets[1], models=kit.model_path(point.corner),
        netlist=segments.relative(netlist, build / "runs"), temp=f"{point.temp:g}",
        pwl=" ".join(f"{time:.6g} {level:.6g}" for time, level in pwl), sources="\n".join(sources),
        instances="\n".join(instances), shiftn=_values(shifts[:, 0]), shiftp=_values(shifts[:, 1]),
        dl=_values(shifts[:, 2]), count=len(shifts), step=f"{step_ps}p", limit=f"{second + window:.6g}",
        input_mid=f"{header.thresholds['input']['rise'] * point.vdd:.6g}",
        output_mid=f"{header.thresholds['output'][output_rise] * point.vdd:.6g}", out_rise=output_rise,
        out_fall=segments.other(output_rise), second=f"{second:.6g}")
    return spice.Deck(f"{circuit}/{purpose}/{point.label}", text, [kit.model_path(point.corner), netlist],
                      len(shifts))


def chain_nodeset(instance, nets, start_high):
    """.nodeset of a chain's nets inside one instance, alternating from the level of the first."""
    return " ".join(f"v({instance}.{net})={high:g}" for net, high in zip(nets, start_high))


def macro_deck(model, netlist, point, spread, shifts, window, purpose, build):
    """The macro once per row of shifts into the sigma study's load, req_in rising and then falling."""
    chain = kit.find_cell(model.chain_cell.rsplit(kit.SUFFIX, 1)[0], model.flavour, point.corner)
    header = chain.header
    _, state = segments.join_states(model, point)[0]
    # Each run of the loop starts from a new operating point. Without a first guess for the chain, ngspice steps
    # gmin for some 500 iterations there, a fifth of the run.
    nodeset = chain_nodeset("xmacro", [macro.chain_net(stage) for stage in range(1, model.length + 1)],
                            [point.vdd if segments.stage_edge("rise", stage) == "fall" else 0
                             for stage in range(1, model.length + 1)])
    instances = [f"xmacro {' '.join([*model.inputs, model.output, 'vdd', 'vss'])} {model.name}",
                 f"cload {model.output} 0 {spread.load * header.cap_unit:.6g}"]
    sources = [f"v{pin} {pin} 0 {point.vdd if level else 0:g}" for pin, level in state.items()]
    return shifted_deck(model.name, netlist, point, header, (chain.waveform_rise, chain.waveform_fall), spread.slew,
                        (macro.REQUEST_IN, model.output), segments.output_edge(model, "rise"),
                        (instances, sources, nodeset), shifts, window, purpose, build)


def read_delays(deck, rows, out_rise, vdd):
    """(rise, fall) delays in ps of each run, input to output, by the input edge; out_rise is the output edge that a
    rising input gives. Every run must print one line of numbers, in order, with the output settled before the
    falling edge and at the end."""
    count = deck.expected
    if len(rows) != count:
        raise SigmaError(f"deck {deck.name}: {len(rows)} of {count} runs printed a result")
    held_rail = vdd if out_rise == "rise" else 0.0
    delays = []
    for number, row in enumerate(rows, start=1):
        if len(row) != 7 or int(row[0]) != number or not all(np.isfinite(row)):
            raise SigmaError(f"deck {deck.name}: run {number} printed {row}")
        _, tin_rise, tout_rise, tin_fall, tout_fall, held, end = row
        if not tin_rise < tout_rise < tin_fall < tout_fall:
            raise SigmaError(f"deck {deck.name}: run {number} crossings are out of order")
        for name, value, rail in (("before the falling edge", held, held_rail),
                                  ("at the end of the run", end, vdd - held_rail)):
            if abs(value - rail) > SETTLED_CHECK * vdd:
                raise SigmaError(f"deck {deck.name}: run {number}: the output is at {value:.4g} V {name}, not within "
                                 f"{SETTLED_CHECK:g} of VDD from its rail")
        delays.append((1e12 * (tout_rise - tin_rise), 1e12 * (tout_fall - tin_fall)))
    return np.array(delays)


# CHECK

@dataclasses.dataclass(frozen=True)
class Entry:
    case: str
    quantity: str                   # rise, fall or mean, of req_in
    first_order: float              # ps, Equation (10)
    monte_carlo: float              # ps, sample sigma
    standard_error: float

    @property
    def allowed(self):
        return max(BOUND_PCT / 100 * self.monte_carlo, BOUND_PS)

    @property
    def error(self):
        return self.first_order - self.monte_carlo

    @property
    def error_pct(self):
        return 100 * self.error / self.monte_carlo if self.monte_carlo else math.inf

    @property
    def passed(self):
        return math.isfinite(self.first_order) and math.isfinite(self.monte_carlo) and abs(self.error) <= self.allowed


QUANTITIES = ("rise", "fall", "mean")


def _columns(delays):
    delays = np.asarray(delays, float)
    return {"rise": delays[:, 0], "fall": delays[:, 1], "mean": delays.mean(axis=1)}


def check_case(name, nominal_runs, monte_carlo, sigmas, correlations):
    """Entries of one case: sigma from the sensitivities of each quantity against the Monte Carlo's."""
    sensitivity = {quantity: sensitivities(column) for quantity, column in _columns(nominal_runs).items()}
    sampled = _columns(monte_carlo)
    entries = []
    for quantity in QUANTITIES:
        spread, error = sample_sigma(sampled[quantity])
        entries.append(Entry(name, quantity, equation_10(sensitivity[quantity], sigmas, correlations), spread, error))
    return entries


# RUN

@dataclasses.dataclass
class Case:
    name: str
    sigmas: tuple
    correlations: tuple
    shifts: np.ndarray
    delays: np.ndarray              # ps, (rise, fall) per sample
    entries: list


@dataclasses.dataclass
class SigmaResult:
    point: request.Point
    model: macro.Macro
    runs: np.ndarray                # ps, (rise, fall) of the seven sensitivity runs
    sensitivity: dict               # quantity -> [ps/V, ps/V, ps/m]
    cases: list


def cases(spread):
    return [("request", spread.sigmas, spread.correlations),
            *((name, sigmas, correlations) for name, (sigmas, correlations) in CASES.items())]


def run_request(job, build=Path("build")):
    if not job.sigma_study:
        raise SigmaError(f"{job.path}: the request has no spread and [sigma] table")
    point = job.points[0]
    model = macro.build(job.line, job.flavour, point.corner)
    _, plain = macro.write(model, build / job.name)
    netlist = build / job.name / "sigma" / f"{model.name}_varied.sp"
    tools.write_atomic(netlist, varied_netlist(plain.read_text()))

    estimate = vddfit.estimate_ps(point.vdd, job.flavour) * 1e-12 * (job.line.length + 1)
    first = macro_deck(model, netlist, point, job.spread, shift_runs(), FIRST_GAP * estimate, "sensitivities", build)
    (rows,) = spice.run_all([first], build / "runs", f"{point.label} sigma sensitivities")
    runs = read_delays(first, rows, segments.output_edge(model, "rise"), point.vdd)

    window = GAP * float(runs[0].max()) * 1e-12 + 2 * job.spread.slew * 1e-12
    chosen = cases(job.spread)
    draws = [draw(sigmas, correlations, job.spread.seed) for _, sigmas, correlations in chosen]
    decks = [macro_deck(model, netlist, point, job.spread, shifts, window, f"monte_carlo_{name}", build)
             for (name, _, _), shifts in zip(chosen, draws)]
    results = spice.run_all(decks, build / "runs", f"{point.label} sigma Monte Carlo")
    found = []
    for (name, sigmas, correlations), shifts, mc_deck, rows in zip(chosen, draws, decks, results):
        delays = read_delays(mc_deck, rows, segments.output_edge(model, "rise"), point.vdd)
        found.append(Case(name, sigmas, correlations, shifts, delays,
                          check_case(name, runs, delays, sigmas, correlations)))
    sensitivity = {quantity: sensitivities(column) for quantity, column in _columns(runs).items()}
    return SigmaResult(point, model, runs, sensitivity, found)


# REPORT

def _pair_text(correlations):
    return ", ".join(f"{name} {value:+.2f}" for name, value in zip(request.SPREAD_CORRELATIONS, correlations))


def _sigma_text(sigmas):
    return f"Vthn {1e3 * sigmas[0]:g} mV, \\|Vthp\\| {1e3 * sigmas[1]:g} mV, L {1e9 * sigmas[2]:g} nm"


def linear_sigma(result, case, quantity):
    """The first-order model applied to the case's own draws: the sample sigma that the Monte Carlo would give if the
    delay were linear in the shifts, which separates the draws' sampling error from the model's."""
    return float(np.std(case.shifts @ np.asarray(result.sensitivity[quantity]), ddof=1))


def write_report(path, job, result, figure=None):
    point, spread = result.point, job.spread
    lines = [
        "# Sigma by sensitivity",
        "",
        "ASAP7 ships no statistics. Every sigma and correlation below is a user input: the request's own spread from "
        f"`{job.path}`, and the two fixed cases of the check.",
        "",
        f"Written by `afmatch sigma {job.path}` (afmatch/sigma.py). The macro `{result.model.name}` is run whole in "
        f"ngspice at {point.corner} {request.volts(point.vdd)} V {point.temp:g} C, `req_in` driven by the kit's "
        f"driver waveform "
        f"at {spread.slew:g} ps, rising and then falling, into {spread.load:g} fF. The delay is `req_in` to `req_out` "
        f"at 50% for each `req_in` edge, and the mean is that of the two edges. Threshold shifts are global, a rise "
        f"of the magnitude of every device's threshold of that type written as `DELVTRAND = -shift`, and the L shift "
        f"is added to every device's L.",
        "",
        f"The sensitivities are central differences over {1e3 * STEPS[0]:g} mV in Vthn, {1e3 * STEPS[1]:g} mV in "
        f"\\|Vthp\\| and {1e9 * STEPS[2]:g} nm in L: 7 transients in one deck. The first-order sigma is Equation (10) "
        f"of *Statistical Performance Analysis Framework for Bundled-Data Asynchronous Circuits With Dynamic Voltage "
        f"Scaling* (Section 4.1.1), covariance term included. The Monte Carlo draws {SAMPLES} global shifts per case "
        f"from seed {spread.seed} with numpy's generator, correlated by the Cholesky factor of the covariance, and "
        f"runs them as {SAMPLES} transients in one deck per case. The check holds the first-order sigma within "
        f"{BOUND_PCT:g}% of the Monte Carlo sigma or {BOUND_PS:g} ps, whichever is larger. The standard error of a "
        f"{SAMPLES}-sample sigma is about {100 / math.sqrt(2 * (SAMPLES - 1)):.1f}%, so {BOUND_PCT:g}% is "
        f"{BOUND_PCT / (100 / math.sqrt(2 * (SAMPLES - 1))):.1f} standard errors. The column 'first order on the "
        f"draws' applies the sensitivities to the same {SAMPLES} draws; where it lies near the Monte Carlo sigma, the "
        f"gap to Equation (10) is the draws' sampling error.",
        "",
        "## Sensitivities",
        "",
        f"Nominal delay: {result.runs[0][0]:.2f} ps with `req_in` rising, {result.runs[0][1]:.2f} ps falling.",
        "",
        "| delay | Vthn (ps/mV) | \\|Vthp\\| (ps/mV) | L (ps/nm) |",
        "|---|---|---|---|",
    ]
    for quantity in QUANTITIES:
        vthn, vthp, length = result.sensitivity[quantity]
        lines.append(f"| {quantity} | {vthn * 1e-3:.4f} | {vthp * 1e-3:.4f} | {length * 1e-9:.4f} |")
    lines += ["", "## Sigma", "",
              "| case | spread | delay | Equation (10) (ps) | Monte Carlo (ps) | first order on the draws (ps) | "
              "error | bound (ps) | result |", "|---|---|---|---|---|---|---|---|---|"]
    for case in result.cases:
        for entry in case.entries:
            spread_text = f"{_sigma_text(case.sigmas)}; {_pair_text(case.correlations)}" \
                if entry.quantity == QUANTITIES[0] else ""
            lines.append(f"| {case.name} | {spread_text} | {entry.quantity} | {entry.first_order:.3f} | "
                         f"{entry.monte_carlo:.3f} ± {entry.standard_error:.3f} | "
                         f"{linear_sigma(result, case, entry.quantity):.3f} | {entry.error_pct:+.2f}% | "
                         f"{entry.allowed:.3f} | {'pass' if entry.passed else 'MISS'} |")
    lines += ["", "## Run counts", "",
              f"| part | transients |", "|---|---|", f"| sensitivities, every case | 7 |",
              *(f"| Monte Carlo, {case.name} | {len(case.delays)} |" for case in result.cases)]
    if figure:
        lines += ["", f"![Monte Carlo delays]({Path(figure).name})", "",
                  "Histograms of the Monte Carlo mean delay per case, with the normal curve of the nominal delay and "
                  "the first-order sigma over each."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    tools.write_atomic(path, "\n".join(lines) + "\n")
    return Path(path)


def plot(path, result):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(result.cases), figsize=(4.5 * len(result.cases), 3.2), squeeze=False)
    nominal = float(result.runs[0].mean())
    for axis, case in zip(axes.flat, result.cases):
        values = case.delays.mean(axis=1)
        entry = next(item for item in case.entries if item.quantity == "mean")
        axis.hist(values, bins=15, density=True, alpha=0.6, label=f"Monte Carlo, {len(values)} runs")
        grid = np.linspace(values.min() - entry.first_order, values.max() + entry.first_order, 200)
        curve = np.exp(-0.5 * ((grid - nominal) / entry.first_order) ** 2) / (entry.first_order * math.sqrt(2 * math.pi))
        axis.plot(grid, curve, label=f"first order, sigma {entry.first_order:.2f} ps")
        axis.set_title(case.name, fontsize=9)
        axis.set_xlabel("mean delay (ps)")
        axis.legend(fontsize=6)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return Path(path)
