import csv
import dataclasses
import io
import itertools
import math
import os
from pathlib import Path

import numpy as np

from . import characterise, kit, liberty, macro, request, segments, spice, sta, tables, tools

# gate -> (request pin, join pin, side inputs) of each swept pair; the request pin is the one the chain drives
PAIRS = {
    "NAND2xp5": [("A", "B", {})],
    "NOR2xp33": [("A", "B", {})],
    "AOI22xp5": [("A1", "A2", {"B1": False, "B2": False}), ("A1", "B1", {"A2": True, "B2": True})],
    "OAI21xp5": [("A1", "B", {"A2": False}), ("A1", "A2", {"B": True})],
    "MAJIxp5": [("A", "B", {"C": False}), ("A", "B", {"C": True})],
}
FINE_PS = 2.5               # skew step within KNEE_PS of the skew where the deciding input changes
COARSE_PS = 10.0
KNEE_PS = 20.0
PAST = 2.5                  # the sweep runs this many times past the stated window on each side
ADDED_PER_SWEEP = 6         # skews that refinement may add to one sweep
SETTLE_TIMES = 1.5          # past the later input's 50% crossing and the rest of the join edge, this many
                            # single-input settling times start the look for a glitch's return to its start rail
SETTLED_CHECK = 2 * characterise.SETTLED   # a run's last output value lies this close to its rail, as a share of VDD
CAP_TIMES = 3.0             # every run ends by this many settling times past the same point, a switching one
                            # as soon as its output has settled; 1.5 left a slow join edge at 34.56 fF unsettled
STEP_PS = 2.0               # largest time step; against 0.5 ps it moved an OAI21xp5 sweep by 0.016 ps at most
SINGLE_STOP = 2e-9          # seconds; the single-input runs stop once settled, at the heaviest load well before this
DECK_POINTS = 60            # points in one deck at most, unless one load's sweep alone is longer
BOUND_PCT = 5.0             # of the delay from the deciding input
BOUND_PS = 2.0


class MisError(Exception):
    pass


# LOGIC

@dataclasses.dataclass(frozen=True)
class EdgePair:
    gate: str                       # kit cell, full name
    function: str
    req_pin: str
    join_pin: str
    sides: tuple                    # ((pin, level), ...)
    req_edge: str
    join_edge: str

    @property
    def key(self):
        sides = ",".join(f"{pin}={int(level)}" for pin, level in self.sides) or "none"
        return f"{self.gate.split(kit.SUFFIX)[0]}/{self.req_pin}{self.join_pin}/{sides}/{self.req_edge}-{self.join_edge}"

    def output(self, req_level, join_level):
        return characterise.evaluate(self.function, {**dict(self.sides), self.req_pin: req_level,
                                                      self.join_pin: join_level})

    @property
    def start(self):
        return self.output(self.req_edge == "fall", self.join_edge == "fall")

    @property
    def end(self):
        return self.output(self.req_edge == "rise", self.join_edge == "rise")

    @property
    def switches(self):
        return self.start != self.end

    @property
    def output_edge(self):
        return "fall" if self.start else "rise"

    @property
    def single_switches(self):
        """Whether the request input alone switches the output, with the join pin held at its final level."""
        final = self.join_edge == "rise"
        return self.output(self.req_edge == "fall", final) != self.output(self.req_edge == "rise", final)

    @property
    def single_output_edge(self):
        return "fall" if self.output(self.req_edge == "fall", self.join_edge == "rise") else "rise"

    @property
    def deciding(self):
        """'later' where neither input alone switches the output, 'earlier' where either alone does."""
        if not self.switches:
            raise MisError(f"{self.key}: the output returns to its start, so no input decides an edge")
        by_request = self.output(self.req_edge == "rise", self.join_edge == "fall") != self.start
        by_join = self.output(self.req_edge == "fall", self.join_edge == "rise") != self.start
        if by_request and by_join:
            return "earlier"
        if not by_request and not by_join:
            return "later"
        raise MisError(f"{self.key}: only one input switches the output alone")


def deciding_time(pair, t_request, t_join):
    pick = max if pair.deciding == "later" else min
    return pick(t_request, t_join)


def bound(delay_from_deciding):
    return max(BOUND_PCT / 100 * abs(delay_from_deciding), BOUND_PS)


def edge_pairs(cell):
    found = []
    for req_pin, join_pin, sides in PAIRS[cell.name.split(kit.SUFFIX)[0]]:
        for req_edge, join_edge in itertools.product(("rise", "fall"), repeat=2):
            found.append(EdgePair(cell.name, cell.function, req_pin, join_pin, tuple(sorted(sides.items())),
                                  req_edge, join_edge))
    return found


def skew_axis(window):
    """FINE_PS steps within KNEE_PS of zero skew, where the deciding input changes, COARSE_PS steps beyond, over
    the window and PAST times past it on each side."""
    low, high = window
    low, high = low - PAST * abs(low), high + PAST * abs(high)
    fine = np.arange(-KNEE_PS, KNEE_PS + FINE_PS / 2, FINE_PS)
    coarse = np.concatenate([np.arange(-KNEE_PS - COARSE_PS, low - COARSE_PS / 2, -COARSE_PS),
                             np.arange(KNEE_PS + COARSE_PS, high + COARSE_PS / 2, COARSE_PS)])
    axis = np.union1d(fine, coarse)
    return axis[(axis >= low - 1e-9) & (axis <= high + 1e-9)]


# DECKS

def _relative(path, root):
    return os.path.relpath(Path(path).resolve(), (Path(root) / "run").resolve())


def _pwl(points, start, rail):
    return " ".join([f"0 {rail:g}"] + [f"{start + time:.6g} {level:.6g}" for time, level in points])


@dataclasses.dataclass
class Setup:
    """What every deck of one point shares: the chain stage that drives the request pin, and its input edges."""
    model: macro.Macro
    point: object
    build: Path
    chain: kit.Cell
    prior: dict                     # request edge at the join pin -> sampled edge at the chain stage's input


def setup(model, point, build):
    """The chain stage's input is the stage-4 edge of the front segment, as in the macro's back segment."""
    chain = kit.find_cell(model.chain_cell.split(kit.SUFFIX)[0], model.flavour, point.corner)
    _, slews, _ = segments.grid(model, point)
    swept = np.union1d(slews, tables.middles(slews))
    reference = int(np.searchsorted(swept, slews[len(slews) // 2]))
    decks = [segments.front_deck(model, point, edge, swept, reference, build) for edge in ("rise", "fall")]
    results = spice.run_all(decks, build / "runs", f"{point.label} front segments")
    waves = {edge: segments.read_front(deck, rows, swept, reference, edge, point.vdd).wave
             for edge, deck, rows in zip(("rise", "fall"), decks, results)}
    # the chain stage inverts, so a rising request comes from a falling stage-4 edge
    return Setup(model, point, build, chain, {edge: waves[segments.other(edge)] for edge in ("rise", "fall")})


def deck(context, pair, join_slew, points, name):
    """One deck of the back segment with the join gate; points are (index, load, join start or None, settled
    from, stop): a run stops once its output has settled, at its new rail or for a glitch back at its start, after
    the time settled from, and by stop at the latest."""
    point, header, runs = context.point, context.chain.header, context.build / "runs"
    gate = kit.find_cell(pair.gate.split(kit.SUFFIX)[0], context.model.flavour, point.corner)
    copies = list(dict.fromkeys(kit.write_simulation_copy(cell.name, cell.flavour, context.build / "kit")
                                for cell in (context.chain, gate)))
    # A join edge well ahead of the request would start before time zero, so that point's run is shifted later:
    # the chain stage's input edge by the PWL delay prior_shift, the join edge and the stop time by the same
    shifts = [0.0 if start is None else max(0.0, characterise.START_PS * 1e-12 - start)
              for _, _, start, _, _ in points]
    points = [(index, load, None if start is None else start + shift, after + shift, stop + shift, shift)
              for (index, load, start, after, stop), shift in zip(points, shifts)]
    prior = context.prior[pair.req_edge]
    prior_edge = segments.other(pair.req_edge)
    rail = 0.0 if prior_edge == "rise" else point.vdd
    prior_pwl = _pwl(prior, characterise.START_PS * 1e-12 - prior[0][0], rail)
    waveform = gate.waveform_rise if pair.join_edge == "rise" else gate.waveform_fall
    wave = characterise.edge_points(header, waveform, join_slew, pair.join_edge, point.vdd)
    join_start = 0.0 if pair.join_edge == "rise" else point.vdd
    moving = any(start is not None for _, _, start, _, _, _ in points)
    if moving:
        params = {f"w{index}": 1e-12 for index in range(len(wave))}
        join_source = "pwl(" + " ".join([f"0 {join_start:g}"] + [f"{{w{index}}} {level:.6g}"
                                                                 for index, (_, level) in enumerate(wave)]) + ")"
    else:
        params = {}
        join_source = f"{(point.vdd if pair.join_edge == 'rise' else 0.0):g}"
    tied = next(pin for pin in context.chain.inputs if pin != context.model.chain_pin)
    last_nodes = {"VDD": "vdd", "VSS": "vss", context.model.chain_pin: "prior", tied: "vdd",
                  context.chain.output: "req"}
    gate_nodes = {"VDD": "vdd", "VSS": "vss", pair.req_pin: "req", pair.join_pin: "join", gate.output: "out",
                  **{pin: f"side_{pin.lower()}" for pin, _ in pair.sides}}
    half = f"{0.5 * point.vdd:.6g}"
    out_edge = pair.output_edge if moving else pair.single_output_edge
    out_levels = {kind: f"{header.thresholds[kind][out_edge] * point.vdd:.6g}" for kind in ("output", "lower", "upper")}
    blocks = []
    for index, load, start, after, stop, shift in points:
        alter = f"alterparam prior_shift={shift:.6g}"
        if start is not None:
            alter += "\n" + "\n".join(f"alterparam w{step}={start + time:.6g}" for step, (time, _) in enumerate(wave))
        join_meas = f"meas tran tjoin when v(join)={half} {pair.join_edge}=1" if start is not None else "let tjoin = 0"
        if pair.switches or start is None:
            edge = out_edge
            output_meas = (f"meas tran tout when v(out)={out_levels['output']} {edge}=LAST\n"
                           f"meas tran tlow when v(out)={out_levels['lower']} {edge}=LAST\n"
                           f"meas tran thigh when v(out)={out_levels['upper']} {edge}=LAST")
            values = "$&tjoin $&tout $&tlow $&thigh"
            # as in the kit-cell decks, the run stops once the output is within SETTLED of its final rail
            sense, level = (">", 1 - characterise.SETTLED) if edge == "rise" else ("<", characterise.SETTLED)
            stop_when = f"stop when time > {after:.6g} when v(out) {sense} {level * point.vdd:.6g}"
        else:
            # a glitch ends back at its start rail, looked for once it has surely peaked
            sense, level = (">", 1 - characterise.SETTLED) if pair.start else ("<", characterise.SETTLED)
            stop_when = f"stop when time > {after:.6g} when v(out) {sense} {level * point.vdd:.6g}"
            extreme, beyond = ("max", ">") if not pair.start else ("min", "<")
            away, back = ("rise", "fall") if not pair.start else ("fall", "rise")
            output_meas = (f"meas tran peak {extreme} v(out)\n"
                           f"if peak {beyond} {half}\n"
                           f"  meas tran away when v(out)={half} {away}=1\n"
                           f"  meas tran back when v(out)={half} {back}=1\n"
                           f"  let width = back - away\nelse\n  let width = 0\nend")
            values = "$&tjoin $&peak $&width 0"
        blocks.append(spice.template("mis_point.sp").format(
            load=f"{load * header.cap_unit:.6g}", alter_wave=alter, step=f"{STEP_PS}p",
            stop_when=stop_when, stop=f"{stop:.6g}", req_mid=half, req_edge=pair.req_edge, join_meas=join_meas,
            output_meas=output_meas, index=index, values=values))
    sides = [f"vside_{pin.lower()} side_{pin.lower()} 0 {point.vdd if level else 0:g}" for pin, level in pair.sides]
    text = spice.template("mis_back.sp").format(
        gate=gate.name, pair=f"{pair.req_pin}-{pair.join_pin}", sides=", ".join(f"{p}={int(v)}" for p, v in pair.sides)
        or "no side inputs", req_edge=pair.req_edge, chain_cell=context.chain.name, join_edge=pair.join_edge,
        corner=point.corner, vdd=f"{point.vdd:g}", models=kit.model_path(point.corner),
        includes="\n".join(f'.include "{_relative(copy, runs)}"' for copy in copies), temp=f"{point.temp:g}",
        load=f"{points[0][1] * header.cap_unit:.6g}",
        wave_params=" ".join(f"{key}={value:.6g}" for key, value in {"prior_shift": 0.0, **params}.items()),
        prior_pwl=prior_pwl,
        last_ports=" ".join(last_nodes[port] for port in kit.ports(context.chain.name, context.chain.flavour)),
        join_source=join_source, sides_sources="\n".join(sides),
        gate_ports=" ".join(gate_nodes[port] for port in kit.ports(gate.name, gate.flavour)), gate_cell=gate.name,
        points="".join(blocks))
    return spice.Deck(name, text, [kit.model_path(point.corner), *copies], len(points))


# SWEEP

@dataclasses.dataclass
class Single:
    """The request input alone, with the join pin held at its final level, at each load."""
    loads: np.ndarray
    request: np.ndarray             # seconds, request pin at 50% of VDD
    delay: np.ndarray               # seconds, request pin to the output
    settle: np.ndarray              # seconds, request pin to the output's last crossing of a slew threshold
    slew: np.ndarray                # seconds, between the output's slew thresholds


def single_pair(pairs, req_edge):
    found = [pair for pair in pairs if pair.req_edge == req_edge and pair.single_switches]
    if not found:
        raise MisError(f"{pairs[0].key}: the request input never switches the output alone")
    return found[0]


def run_singles(context, pairs, loads):
    """{(request pin, join pin, sides, request edge): Single}, one deck each."""
    groups = {}
    for pair in pairs:
        groups.setdefault((pair.gate, pair.req_pin, pair.join_pin, pair.sides), []).append(pair)
    jobs, decks = [], []
    for members in groups.values():
        for edge in ("rise", "fall"):
            pair = single_pair(members, edge)
            points = [(index, load, None, 0.0, SINGLE_STOP) for index, load in enumerate(loads)]
            jobs.append(pair)
            decks.append(deck(context, pair, 5.0, points, f"mis/{pair.key}/single/{context.point.label}"))
    results = spice.run_all(decks, context.build / "runs", f"{context.point.label} single-input runs")
    found = {}
    for pair, item, rows in zip(jobs, decks, results):
        rows = _rows(item, rows, 7)
        for row in rows:
            _settled(item, row, pair.single_output_edge == "rise", context.point.vdd, "the request input alone")
        request = np.array([row[1] for row in rows])
        found[pair.gate, pair.req_pin, pair.join_pin, pair.sides, pair.req_edge] = Single(
            np.asarray(loads, float), request, np.array([row[3] for row in rows]) - request,
            np.array([max(row[4], row[5]) for row in rows]) - request, np.array([abs(row[5] - row[4]) for row in rows]))
    return found


def _settled(item, row, high, vdd, where):
    """The run's last output value must lie within SETTLED_CHECK of the rail that the output ends at. A run ends
    at the first time point past SETTLED, which ngspice may place a few microvolts short of it, so the check is
    twice as wide; a run cut off by its time cap before that fails."""
    end = row[-1]
    if abs(end - (vdd if high else 0.0)) > SETTLED_CHECK * vdd:
        raise MisError(f"deck {item.name}: {where}, the output ended at {end:.4g} V, not within "
                       f"{SETTLED_CHECK:g} of VDD from {'VDD' if high else '0 V'}; the run stopped before it "
                       f"settled")


def _rows(item, rows, width):
    rows = sorted(rows, key=lambda row: row[0])
    for row in rows:
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise MisError(f"deck {item.name}: a result line holds {len(row)} values, not {width} numbers")
    if [int(row[0]) for row in rows] != list(range(len(rows))):
        raise MisError(f"deck {item.name}: the result lines do not cover the sweep")
    return rows


@dataclasses.dataclass
class Sample:
    skew: float                     # ps, as asked
    measured: float                 # ps, join minus request at 50% of VDD in the run
    from_request: float             # ps; for a glitch, the peak in volts
    from_join: float                # ps; for a glitch, the width in ps
    slew: float                     # ps; nan for a glitch


def sweep_points(context, pair, single, join_slew, load, skews):
    """(index, load, join start, settled from, stop) for each skew: the join edge is placed so that its 50%
    crossing falls at the request's own crossing plus the skew. Both inputs have crossed 50% and the join edge has
    ended by the time settled from, and a glitch has had SETTLE_TIMES settling times more to peak."""
    gate = kit.find_cell(pair.gate.split(kit.SUFFIX)[0], context.model.flavour, context.point.corner)
    waveform = gate.waveform_rise if pair.join_edge == "rise" else gate.waveform_fall
    wave = characterise.edge_points(gate.header, waveform, join_slew, pair.join_edge, context.point.vdd)
    middle = next(time for time, level in _crossing(wave, 0.5 * context.point.vdd))
    request = float(np.interp(load, single.loads, single.request))
    settle = float(np.interp(load, single.loads, single.settle))
    points = []
    for index, skew in enumerate(skews):
        start = request + skew * 1e-12 - middle
        after = max(request, request + skew * 1e-12) + wave[-1][0] - middle
        if pair.switches:
            points.append((index, load, start, after, after + CAP_TIMES * settle))
        else:
            points.append((index, load, start, after + SETTLE_TIMES * settle, after + CAP_TIMES * settle))
    return points


def _crossing(wave, level):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            yield t0 + (level - v0) * (t1 - t0) / (v1 - v0), level


def read_samples(item, rows, skews, pair, vdd):
    samples = []
    for row, skew in zip(_rows(item, rows, 7), skews):
        _, t_request, t_join, first, second, third, _ = row
        measured = (t_join - t_request) * 1e12
        # a switching output ends at its new rail, a glitch back at its start
        _settled(item, row, pair.end if pair.switches else pair.start, vdd, f"at skew {skew:g} ps")
        if pair.switches:
            # the last crossings of the slew thresholds must lie on either side of the last 50% crossing, or the
            # run stopped before the output settled
            if not min(second, third) < first < max(second, third):
                raise MisError(f"deck {item.name}: at skew {skew:g} ps the output had not settled when the run "
                               f"stopped")
            samples.append(Sample(skew, measured, (first - t_request) * 1e12, (first - t_join) * 1e12,
                                  abs(third - second) * 1e12))
        else:
            samples.append(Sample(skew, measured, first, second * 1e12, float("nan")))
    return samples


def deck_groups(wanted, limit=DECK_POINTS):
    """{(pair, join slew): [[(load, [skews]), ...] per deck]}, the loads in the order given, a deck closed before
    a load whose sweep would take it past limit points."""
    grouped = {}
    for (pair, slew, load), skews in wanted.items():
        if len(skews):
            parts = grouped.setdefault((pair, slew), [[]])
            if parts[-1] and sum(len(part) for _, part in parts[-1]) + len(skews) > limit:
                parts.append([])
            parts[-1].append((load, list(skews)))
    return grouped


def run_points(context, pairs, singles, wanted, label):
    """wanted: {(pair, join slew, load): [skews]}. Returns {(pair key, join slew, load): [Sample]}. One deck holds
    the loads of one pair and join slew, split where it would pass DECK_POINTS, so that the last decks of a stage
    do not keep one core busy long after the others."""
    decks, layouts = [], []
    for (pair, slew), parts in deck_groups(wanted).items():
        single = singles[pair.gate, pair.req_pin, pair.join_pin, pair.sides, pair.req_edge]
        for sweeps in parts:
            points, layout = [], []
            for load, skews in sweeps:
                for _, _, start, after, stop in sweep_points(context, pair, single, slew, load, skews):
                    points.append((len(points), load, start, after, stop))
                layout.append((load, skews))
            loads = ",".join(f"{load:g}" for load, _ in sweeps)
            decks.append(deck(context, pair, slew, points,
                              f"mis/{pair.key}/{slew:g}ps/{loads}fF/{label}/{context.point.label}"))
            layouts.append((pair, slew, layout))
    results = spice.run_all(decks, context.build / "runs", f"{context.point.label} MIS {label} runs")
    found = {}
    for item, rows, (pair, slew, layout) in zip(decks, results, layouts):
        skews = [skew for _, skews in layout for skew in skews]
        samples = read_samples(item, rows, skews, pair, context.point.vdd)
        for load, part in layout:
            found[pair.key, slew, load], samples = samples[:len(part)], samples[len(part):]
    return found


def interpolate(skews, values, skew):
    skews, values = np.asarray(skews, float), np.asarray(values, float)
    if not skews[0] - 1e-9 <= skew <= skews[-1] + 1e-9:
        raise MisError(f"skew {skew:g} ps lies outside the swept {skews[0]:g} to {skews[-1]:g} ps")
    return float(np.interp(skew, skews, values))


def refine_skews(pair, samples, direct, limit=ADDED_PER_SWEEP):
    """The candidate skews to add to one sweep: where linear interpolation of the request-referenced output time
    misses the direct run by more than half the bound, the largest misses first, at most limit of them."""
    if not pair.switches:
        return []
    skews = [sample.skew for sample in samples]
    values = [sample.from_request for sample in samples]
    misses = []
    for sample in direct:
        predicted = interpolate(skews, values, sample.skew)
        allowed = bound(sample.from_request - _deciding_offset(pair, sample)) / 2
        miss = abs(predicted - sample.from_request)
        if not math.isfinite(miss):
            raise MisError(f"{pair.key}: the direct run at skew {sample.skew:g} ps has no output time")
        if miss > allowed:
            misses.append((miss, sample.skew))
    return [skew for _, skew in sorted(misses, reverse=True)[:limit]]


def _deciding_offset(pair, sample):
    """How far the deciding input's crossing lies after the request's, in ps."""
    return max(0.0, sample.measured) if pair.deciding == "later" else min(0.0, sample.measured)


def candidates(skews, window):
    """The middles of the coarse intervals inside the stated window. Past the window one input decides alone and
    the output time runs straight with skew."""
    skews = np.asarray(skews, float)
    middles = (skews[:-1] + skews[1:]) / 2
    return [float(value) for value, width in zip(middles, np.diff(skews))
            if width > FINE_PS + 1e-9 and window[0] <= value <= window[1]]


# SIDE MODEL

COLUMNS = ["pair", "join_slew_ps", "load_ff", "skew_ps", "measured_skew_ps", "from_request_ps", "from_join_ps",
           "output_slew_ps", "glitch_peak_v", "glitch_width_ps"]


class SideModel:
    """Per edge pair, the sweep's samples at each join-pin slew and load, each sweep with its own skew axis.
    A prediction is linear in skew along each of the four neighbouring sweeps, then bilinear in slew and load."""

    def __init__(self, sweeps):
        self.sweeps = {}
        for (key, slew, load), samples in sweeps.items():
            self.sweeps.setdefault(key, {})[float(slew), float(load)] = sorted(samples, key=lambda item: item.skew)

    def axes(self, key):
        if key not in self.sweeps:
            raise MisError(f"the side model has no edge pair {key}")
        found = self.sweeps[key]
        slews = sorted({slew for slew, _ in found})
        loads = sorted({load for _, load in found})
        if len(found) != len(slews) * len(loads):
            raise MisError(f"{key}: the side model's sweeps do not fill a grid of slews and loads")
        return np.array(slews), np.array(loads)

    def predict(self, key, skew, slew, load, quantity="from_request"):
        slews, loads = self.axes(key)
        values = np.array([[interpolate([item.skew for item in self.sweeps[key][x, y]],
                                        [getattr(item, quantity) for item in self.sweeps[key][x, y]], skew)
                            for y in loads] for x in slews])
        if len(slews) == 1 or len(loads) == 1:
            raise MisError(f"{key}: a side model needs two slews and two loads at least")
        return float(tables.bilinear(slews, loads, values, slew, load))

    def skews(self, key):
        return sorted({item.skew for sweep in self.sweeps[key].values() for item in sweep})


def write_model(path, model, pairs):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    switching = {pair.key: pair.switches for pair in pairs}
    for key, sweeps in sorted(model.sweeps.items()):
        for (slew, load), samples in sorted(sweeps.items()):
            for item in samples:
                if switching[key]:
                    row = [key, slew, load, item.skew, item.measured, item.from_request, item.from_join, item.slew, "", ""]
                else:
                    row = [key, slew, load, item.skew, item.measured, "", "", "", item.from_request, item.from_join]
                writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    tools.write_atomic(path, stream.getvalue())


def read_model(path):
    """The side model from its CSV. A missing file, a missing column or a value that does not read fails."""
    path = Path(path)
    if not path.is_file():
        raise MisError(f"{path}: the side model is missing")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != COLUMNS:
        raise MisError(f"{path}: the header is not {','.join(COLUMNS)}")
    sweeps = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise MisError(f"{path}: line {number} has {len(row)} fields, not {len(COLUMNS)}")
        try:
            slew, load, skew, measured = (float(value) for value in row[1:5])
            glitch = row[5] == ""
            first, second = (float(row[8]), float(row[9])) if glitch else (float(row[5]), float(row[6]))
            slope = float("nan") if glitch else float(row[7])
        except ValueError:
            raise MisError(f"{path}: line {number} does not read as numbers") from None
        values = (slew, load, skew, measured, first, second) + (() if glitch else (slope,))
        if not all(math.isfinite(value) for value in values):
            raise MisError(f"{path}: line {number} holds a value that is not finite")
        sweeps.setdefault((row[0], slew, load), []).append(Sample(skew, measured, first, second, slope))
    return SideModel(sweeps)


# PLAYBACK

@dataclasses.dataclass
class Played:
    key: str
    slew: float
    load: float
    skew: float
    predicted: float                # ps from the request input
    measured: float
    deciding_delay: float           # ps from the deciding input, measured
    separation: float               # ps between the predictions at +skew and -skew

    @property
    def error(self):
        return self.measured - self.predicted

    @property
    def allowed(self):
        return bound(self.deciding_delay)

    @property
    def passed(self):
        return abs(self.error) <= self.allowed


def worst(played):
    """The playback point furthest past its bound, as a share of the bound."""
    if not played:
        raise MisError("no playback point was run")
    return max(played, key=lambda item: abs(item.error) / item.allowed)


SKEW_CHOICES = [11.25, -13.75, 16.25, -18.75, 26.25, -33.75, 46.25, -53.75, 66.25, -73.75]


def choose_skews(model, pair, slew, load, window):
    """One positive and one negative skew, at least 10 ps from zero, inside the window and off the sweep, where
    the predictions at +s and -s lie more than twice the bound apart, so a mirrored skew axis misses."""
    chosen = {}
    swept = set(model.skews(pair.key))
    for skew in SKEW_CHOICES:
        sign = skew > 0
        if sign in chosen or skew in swept or not window[0] <= skew <= window[1]:
            continue
        if not min(swept) <= -skew <= max(swept):
            continue
        here = model.predict(pair.key, skew, slew, load)
        there = model.predict(pair.key, -skew, slew, load)
        offset = max(0.0, skew) if pair.deciding == "later" else min(0.0, skew)
        if abs(here - there) > 2 * bound(here - offset):
            chosen[sign] = skew
    return sorted(chosen.values())


def playback(context, model, pairs, singles, places, window):
    """Run the back segment at unseen skews at each (join slew, load) of places and compare with the side model."""
    wanted, notes = {}, []
    for pair in pairs:
        if not pair.switches:
            continue
        for slew, load in places[pair.key]:
            skews = choose_skews(model, pair, slew, load, window)
            if len(skews) < 2:
                notes.append(f"{pair.key} at {slew:g} ps and {load:g} fF: no skew on one side separates +s from -s "
                             f"by twice the bound")
            wanted[pair, slew, load] = skews
    found = run_points(context, pairs, singles, wanted, "playback")
    played = []
    for (pair, slew, load), skews in wanted.items():
        for sample in found.get((pair.key, slew, load), []):
            offset = _deciding_offset(pair, sample)
            played.append(Played(pair.key, slew, load, sample.skew, model.predict(pair.key, sample.skew, slew, load),
                                 sample.from_request, sample.from_request - offset,
                                 abs(model.predict(pair.key, sample.skew, slew, load)
                                     - model.predict(pair.key, -sample.skew, slew, load))))
    return played, notes


# LATE AND EARLY ARCS

VIEWS = ("late", "early")


def decides(pair, skew, pin):
    """Whether pin, 'request' or 'join', decides the output edge at this skew (join minus request, ps): the later
    input where both must switch, the earlier where either alone switches the output. At zero skew both do."""
    request_later, join_later = skew <= 0, skew >= 0
    if pair.deciding == "later":
        return request_later if pin == "request" else join_later
    return join_later if pin == "request" else request_later


def pick_of(view):
    if view not in VIEWS:
        raise MisError(f"{view!r} is not a view; the views are {', '.join(VIEWS)}")
    return max if view == "late" else min


def window_skews(side, key, window, pair, pin):
    """The swept skews inside the window at which pin decides."""
    skews = [skew for skew in side.skews(key) if window[0] - 1e-9 <= skew <= window[1] + 1e-9
             and decides(pair, skew, pin)]
    if not skews:
        raise MisError(f"{key}: no swept skew inside the window at which the {pin} input decides")
    return skews


def join_extreme(side, pair, window, slew, load, view):
    """(delay from the join pin, output slew), both ps, picked over the skews of the window at which the join pin
    decides, at one join-pin slew and load."""
    pick = pick_of(view)
    skews = window_skews(side, pair.key, window, pair, "join")
    return (pick(side.predict(pair.key, skew, slew, load, "from_join") for skew in skews),
            pick(side.predict(pair.key, skew, slew, load, "slew") for skew in skews))


def request_shift(side, pairs, singles, window, limit, load, view):
    """(delay, slew) of the request arc against the request alone, both ps, at one load: picked over the pairs
    given, the swept join-pin slews up to limit and the skews of the window at which the request decides, together
    with the request alone, whose shift is zero."""
    pick = pick_of(view)
    delays, slews = [0.0], [0.0]
    for pair in pairs:
        single = singles[pair.gate, pair.req_pin, pair.join_pin, pair.sides, pair.req_edge]
        alone = float(np.interp(load, single.loads, single.delay)) * 1e12
        alone_slew = float(np.interp(load, single.loads, single.slew)) * 1e12
        join_slews, _ = side.axes(pair.key)
        kept = [slew for slew in join_slews if slew <= limit + 1e-9]
        if not kept:
            raise MisError(f"{pair.key}: no swept join-pin slew at or below the limit of {limit:g} ps")
        for slew in kept:
            for skew in window_skews(side, pair.key, window, pair, "request"):
                delays.append(side.predict(pair.key, skew, slew, load, "from_request") - alone)
                slews.append(side.predict(pair.key, skew, slew, load, "slew") - alone_slew)
    return pick(delays), pick(slews)


def view_model(plain, side, pairs, singles, window, limit, view):
    """The late or early view of a plain macro model: the same header, pins and grid, each request arc moved by
    its shift at each load, and each join arc the pick of its own value and the MIS extreme at each point."""
    unit = plain.header.time_unit * 1e12
    # a Liberty transition is the measured threshold-to-threshold time over the header's slew derate
    slew_unit = unit * plain.header.slew_derate
    if plain.header.cap_unit * 1e15 != 1.0:
        raise MisError("the side model is in fF, and the macro library's capacitance unit is not")
    pick = pick_of(view)
    gate_pin = {name: pin for pin, name in plain.macro.join_pins.items()}
    arcs = []
    for arc in plain.arcs:
        tables = {}
        for out_edge, (slews, loads, delay, transition) in arc.tables.items():
            chosen = [pair for pair in pairs if pair.switches and pair.output_edge == out_edge]
            if arc.related == macro.REQUEST_IN:
                chosen = [pair for pair in chosen if pair.req_pin == _request_pin(plain)]
                shifts = [request_shift(side, chosen, singles, window, limit, load, view) for load in loads]
                delay = delay + np.array([shift for shift, _ in shifts]) / unit
                transition = transition + np.array([shift for _, shift in shifts]) / slew_unit
            else:
                chosen = [pair for pair in chosen if pair.join_pin == gate_pin[arc.related]]
                if not chosen:
                    raise MisError(f"the sweep of {plain.macro.join_cell} has no pair with join pin "
                                   f"{gate_pin[arc.related]}, so {arc.related} has no {view} arc")
                delay, transition = np.array(delay, float), np.array(transition, float)
                for i, slew in enumerate(slews):
                    for j, load in enumerate(loads):
                        found = [join_extreme(side, pair, window, slew, load, view) for pair in chosen]
                        delay[i, j] = pick([delay[i, j]] + [value / unit for value, _ in found])
                        transition[i, j] = pick([transition[i, j]] + [value / slew_unit for _, value in found])
            tables[out_edge] = (slews, loads, delay, transition)
        arcs.append(segments.MacroArc(arc.related, arc.when, tables))
    return dataclasses.replace(plain, arcs=arcs)


def _request_pin(plain):
    """The join gate's pin that the last chain stage drives."""
    return plain.macro.stages()[-1][1]


# VIEW CHECK

CHECK_OFFSET_PS = 1.25      # the check's skews lie this far off the sweep's 2.5 ps steps, across the window


def check_skews(window):
    """Skews across the window that no sweep runs."""
    return [float(skew) for skew in np.arange(window[0] + CHECK_OFFSET_PS, window[1], FINE_PS)]


def request_alone(context, pairs, loads):
    """{(request edge, load): (delay, output slew)}, both ps, from the request alone, with the join pin held where
    it lets the request switch the output, as in the sweep's single-input runs."""
    found = {}
    for key, single in run_singles(context, pairs, list(loads)).items():
        for load, delay, slew in zip(single.loads, single.delay, single.slew):
            found[key[-1], float(load)] = (delay * 1e12, slew * 1e12)
    return found


def join_alone(context, pairs, places):
    """{(pair key, slew, load): (delay, output slew)}, both ps, from the join pin alone, through the join gate as
    the plain view's join arc is characterised, with the request pin and the side inputs held where the join pin
    switches the output from the pair's start to its end."""
    point = context.point
    jobs, keys = [], []
    for pair in pairs:
        if not pair.switches:
            continue
        gate = kit.find_cell(pair.gate.split(kit.SUFFIX)[0], context.model.flavour, point.corner)
        states = [state for state in characterise.side_states(gate, pair.join_pin)
                  if all(state.get(pin) == level for pin, level in pair.sides)
                  and pair.output(state[pair.req_pin], pair.join_edge == "fall") == pair.start
                  and pair.output(state[pair.req_pin], pair.join_edge == "rise") == pair.end]
        if len(states) != 1:
            raise MisError(f"{pair.key}: {len(states)} side states let the join pin alone switch the output")
        _, slews, loads = segments.grid(context.model, point)
        jobs.append(characterise.Job(gate, pair.join_pin, states[0], pair.join_edge, point.vdd, point.temp,
                                     np.asarray(slews, float), np.asarray(loads, float)))
        keys.append(pair.key)
    netlists = [kit.write_simulation_copy(job.cell.name, job.cell.flavour, context.build / "kit") for job in jobs]
    wanted = [characterise.named_points(job, places) for job in jobs]
    results = characterise.run_points(jobs, netlists, wanted, point, context.build / "runs", "/view check",
                                      "join-alone runs")
    header = jobs[0].cell.header if jobs else None
    unit = header.time_unit * 1e12 if header else 1.0
    derate = header.slew_derate if header else 1.0
    return {(key, float(slew), float(load)): (values["delay"] * unit, values["transition"] * unit * derate)
            for key, found in zip(keys, results) for (slew, load), values in found.items()}


@dataclasses.dataclass
class ViewEntry:
    view: str
    pin: str                        # macro pin
    edge: str                       # output edge
    slew: float                     # join-pin slew, ps
    load: float                     # fF
    table: float                    # ps, the view's value at this slew and load
    direct: float                   # ps, picked over the direct runs and the pin alone
    quantity: str = "delay"         # or "transition"

    @property
    def error(self):
        return self.table - self.direct

    @property
    def allowed(self):
        return bound(self.direct)

    @property
    def passed(self):
        return abs(self.error) <= self.allowed


@dataclasses.dataclass
class Bracket:
    key: str
    slew: float
    load: float
    skew: float                     # ps, measured
    output: float                   # ps from the request input
    early: float                    # ps from the request input, the STA arrivals from the views
    late: float

    @property
    def passed(self):
        return self.early <= self.output <= self.late

    @property
    def outside(self):
        return max(self.early - self.output, self.output - self.late, 0.0)


def lookup(model, pin, edge, slew, load, quantity="delay"):
    """ps from the model's arc of pin without a when, at one slew and load: the delay, or the transition as
    Liberty writes it."""
    arcs = [arc for arc in model.arcs if arc.related == pin and not arc.when]
    if len(arcs) != 1:
        raise MisError(f"{model.macro.name}: {len(arcs)} arcs from {pin} without a when, not one")
    slews, loads, delay, transition = arcs[0].tables[edge]
    table = delay if quantity == "delay" else transition
    return tables.bilinear(slews, loads, table, slew, load) * model.header.time_unit * 1e12


def request_view_shift(views, plain, edge, load, quantity="delay"):
    """{view: ps} of the request arc against the plain view at one load; the shift does not depend on the slew."""
    slew = plain.slews[0]
    base = lookup(plain, macro.REQUEST_IN, edge, slew, load, quantity)
    return {view: lookup(model, macro.REQUEST_IN, edge, slew, load, quantity) - base for view, model in views.items()}


def check_places(slews, loads, limit):
    """Join arc: off the grid in slew and load inside it and in its last interval. Request arc: loads off the
    grid inside and in the last interval, each with the join edge at the fastest slew and at the limit, the two
    ends of the range over which the request arc takes its greatest and least."""
    join = places_for(slews, loads, False)
    request = [(slew, load) for load in ((loads[3] + loads[4]) / 2, (loads[-2] + loads[-1]) / 2)
               for slew in (slews[0], limit)]
    return join, request


def check_views(views, plain, found, alone, pairs, window, join_places, request_places, limit):
    """The view entries, delay and transition, against the direct runs, and every direct output time at a join-pin
    slew up to the limit against the STA arrivals. found: {(pair key, slew, load): [Sample]} of the check skews at
    every place; alone: the single-input delays and output slews, {(request edge, load): (ps, ps)} and
    {(pair key, slew, load): (ps, ps)}."""
    gate_pin = {pin: name for pin, name in plain.macro.join_pins.items()}
    derate = plain.header.slew_derate
    entries, brackets = [], []
    switching = [pair for pair in pairs if pair.switches]

    def inside(item):
        return window[0] <= item.skew <= window[1]

    for pair in switching:
        pin = gate_pin[pair.join_pin]
        for slew, load in join_places:
            samples = _check_samples(found, pair, slew, load)
            deciding = [item for item in samples if inside(item) and decides(pair, item.skew, "join")]
            single = _alone(alone, (pair.key, slew, load))
            for view in VIEWS:
                pick = pick_of(view)
                for quantity, first, values in (("delay", single[0], [item.from_join for item in deciding]),
                                                ("transition", single[1] / derate,
                                                 [item.slew / derate for item in deciding])):
                    entries.append(ViewEntry(view, pin, pair.output_edge, slew, load,
                                             lookup(views[view], pin, pair.output_edge, slew, load, quantity),
                                             pick([first, *values]), quantity))
    for edge in ("rise", "fall"):
        chosen = [pair for pair in switching if pair.output_edge == edge]
        if not chosen:
            raise MisError(f"no switching pair of the check gives a {edge} output")
        for load in sorted({load for _, load in request_places}):
            single = _alone(alone, (chosen[0].req_edge, load))
            for index, quantity in enumerate(("delay", "transition")):
                shift = request_view_shift(views, plain, edge, load, quantity)
                scale = 1.0 if quantity == "delay" else 1 / derate
                for view in VIEWS:
                    pick = pick_of(view)
                    candidates = []
                    for slew in sorted({slew for slew, other in request_places if other == load}):
                        for pair in chosen:
                            samples = _check_samples(found, pair, slew, load)
                            values = [((item.from_request, item.slew)[index] - single[index]) * scale
                                      for item in samples if inside(item) and decides(pair, item.skew, "request")]
                            candidates.append((pick([0.0, *values]), slew))
                    direct_shift, slew = pick(candidates, key=lambda item: item[0])
                    base = single[index] * scale
                    entries.append(ViewEntry(view, macro.REQUEST_IN, edge, slew, load, base + shift[view],
                                             base + direct_shift, quantity))
    for pair in switching:
        for slew, load in [*join_places, *request_places]:
            if slew > limit + 1e-9:
                continue            # past the join pins' max_transition, which STA flags
            samples = _check_samples(found, pair, slew, load)
            single = _alone(alone, (pair.req_edge, load))[0]
            shift = request_view_shift(views, plain, pair.output_edge, load)
            pin = gate_pin[pair.join_pin]
            join = {view: lookup(views[view], pin, pair.output_edge, slew, load) for view in VIEWS}
            for item in samples:
                if not inside(item):
                    continue
                late = max(single + shift["late"], item.measured + join["late"])
                early = min(single + shift["early"], item.measured + join["early"])
                brackets.append(Bracket(pair.key, slew, load, item.measured, item.from_request, early, late))
    return entries, brackets


def _alone(alone, key):
    if key not in alone:
        raise MisError(f"the check has no single-input run at {', '.join(f'{part:g}' if isinstance(part, float) else part for part in key)}")
    return alone[key]


def _check_samples(found, pair, slew, load):
    samples = found.get((pair.key, slew, load))
    if not samples:
        raise MisError(f"{pair.key}: the check has no direct runs at {slew:g} ps and {load:g} fF")
    return samples


# REQUEST

def grid_for(slews, loads, reduced):
    if not reduced:
        return list(slews), list(loads)
    return [slews[0], slews[len(slews) // 2], slews[-1]], [loads[0], loads[len(loads) // 2], loads[-1]]


def places_for(slews, loads, reduced):
    """Playback slews and loads: off the grid inside it and in its last interval, or for a reduced sweep its own
    middle and last points."""
    if reduced:
        return [(slews[1], loads[1]), (slews[-1], loads[-1])]
    inside = ((slews[2] + slews[3]) / 2, (loads[3] + loads[4]) / 2)
    last = ((slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2)
    return [inside, last]


def sweep_gate(context, cell, window, reduced):
    """The sweep of one gate, refined, with its side model."""
    _, grid_slews, grid_loads = segments.grid(context.model, context.point)
    slews, loads = grid_for(grid_slews, grid_loads, reduced)
    pairs = edge_pairs(cell)
    singles = run_singles(context, pairs, loads)
    skews = skew_axis(window)
    # A glitch has no delay to play back, so its sweep keeps to the stated window to save run time
    inside = skews[(skews >= window[0]) & (skews <= window[1])]
    found = run_points(context, pairs, singles, {(pair, slew, load): skews if pair.switches else inside
                                                 for pair in pairs for slew in slews for load in loads}, "sweep")
    wanted = {(pair, slew, load): candidates(skews, window) if pair.switches else []
              for pair in pairs for slew in slews for load in loads}
    direct = run_points(context, pairs, singles, wanted, "candidate")
    added = 0
    for pair in pairs:
        for slew, load in itertools.product(slews, loads):
            keep = set(refine_skews(pair, found[pair.key, slew, load], direct.get((pair.key, slew, load), [])))
            found[pair.key, slew, load] += [item for item in direct.get((pair.key, slew, load), []) if item.skew in keep]
            added += len(keep)
    model = SideModel(found)
    places = {pair.key: places_for(slews, loads, reduced) for pair in pairs}
    return pairs, singles, model, places, added


@dataclasses.dataclass
class GateResult:
    gate: str
    pairs: list
    singles: dict
    side: SideModel
    played: list
    notes: list
    added: int
    model_path: Path


def run_request(job, build=Path("build")):
    """The skew sweep, side model and playback of every gate of mis_gates, at the request's first point."""
    if not job.mis_gates:
        raise MisError(f"{job.path}: the request names no mis_gates")
    point = job.points[0]
    model = macro.build(job.line, job.flavour, point.corner)
    context = setup(model, point, build)
    folder = build / job.name / "mis"
    results = []
    for gate in job.mis_gates:
        cell = kit.find_cell(gate, job.flavour, point.corner)
        pairs, singles, side, places, added = sweep_gate(context, cell, job.skew_window, gate in job.mis_reduced)
        path = folder / f"side_model_{gate}_{point.label}.csv"
        write_model(path, side, pairs)
        played, notes = playback(context, read_model(path), pairs, singles, places, job.skew_window)
        results.append(GateResult(gate, pairs, singles, side, played, notes, added, path))
    return point, results


# VIEWS IN OPENSTA AGAINST A WHOLE-MACRO RUN

STA_SKEW_PS = -10.0         # join minus request at the join gate, inside the window; the request decides
STA_LOAD = 2.88             # fF, a grid load, so the comparison does not also test interpolation
STA_REQUEST_SLEW = 20.0     # ps at req_in, a grid slew


@dataclasses.dataclass
class Timed:
    edge: str                       # at req_in and at the join pin
    skew: float                     # ps, join minus request at the join gate in the whole-macro run
    join_arrival: float             # ps after req_in, given to OpenSTA
    output: float                   # ps after req_in, ngspice
    late: float                     # ps after req_in, OpenSTA with read_liberty -max
    early: float                    # ps after req_in, OpenSTA with read_liberty -min
    late_from: str
    early_from: str
    warnings: list

    @property
    def passed(self):
        return self.early <= self.output <= self.late and not self.warnings


def whole_deck(model, netlist, point, edge, join_edge, join_slew, join_start, load, build):
    """The whole macro with req_in driven at STA_REQUEST_SLEW from START_PS, and the join pin at join_slew from
    join_start (seconds), or held at its non-controlling level when join_start is None."""
    chain = kit.find_cell(model.chain_cell.split(kit.SUFFIX)[0], model.flavour, point.corner)
    join = kit.find_cell(model.join_cell.split(kit.SUFFIX)[0], model.flavour, point.corner)
    header = chain.header
    (join_pin, macro_pin), = model.join_pins.items()
    pair = next(pair for pair in edge_pairs(join) if pair.req_edge == segments.stage_edge(edge, model.length)
                and pair.join_edge == join_edge and pair.join_pin == join_pin and pair.switches)
    request = characterise.edge_points(header, chain.waveform_rise if edge == "rise" else chain.waveform_fall,
                                       STA_REQUEST_SLEW, edge, point.vdd)
    request_pwl = _pwl(request, characterise.START_PS * 1e-12, 0.0 if edge == "rise" else point.vdd)
    rail = 0.0 if join_edge == "rise" else point.vdd
    if join_start is None:
        join_pwl, join_meas = f"0 {point.vdd - rail:g}", "let tjoin = 0"
        after = 0.0
    else:
        wave = characterise.edge_points(header, join.waveform_rise if join_edge == "rise" else join.waveform_fall,
                                        join_slew, join_edge, point.vdd)
        join_pwl = _pwl(wave, join_start, rail)
        join_meas = f"meas tran tjoin when v({macro_pin})={0.5 * point.vdd:.6g} {join_edge}=1"
        after = join_start + wave[-1][0]
    out = pair.output_edge if join_start is not None else pair.single_output_edge
    sense, level = (">", 1 - characterise.SETTLED) if out == "rise" else ("<", characterise.SETTLED)
    text = spice.template("views_whole.sp").format(
        macro=model.name, edge=edge, join_pin=macro_pin, join_edge=join_edge, corner=point.corner,
        vdd=f"{point.vdd:g}", models=kit.model_path(point.corner), netlist=_relative(netlist, build / "runs"),
        temp=f"{point.temp:g}", request_pwl=request_pwl, join_pwl=join_pwl, sources="",
        ports=" ".join([*model.inputs, model.output, "vdd", "vss"]), load=f"{load * header.cap_unit:.6g}",
        after=f"{after:.6g}", stop_sense=sense, stop_level=f"{level * point.vdd:.6g}", step=f"{STEP_PS}p",
        limit=f"{characterise.LIMIT_NS}n", mid=f"{0.5 * point.vdd:.6g}", gate_net=f"stage{model.length}",
        gate_edge=segments.stage_edge(edge, model.length), join_meas=join_meas,
        output_mid=f"{header.thresholds['output'][out] * point.vdd:.6g}", output_edge=out)
    name = f"{model.name}/views/{edge}-{join_edge}/{'alone' if join_start is None else 'both'}/{point.label}"
    return spice.Deck(name, text, [kit.model_path(point.corner), netlist], 1), pair


def time_views(job, point, model, netlist, paths, build):
    """OpenSTA with the late view as -max and the early as -min, req_in at time zero and the join pin placed so
    that it reaches the join gate STA_SKEW_PS after the request, against the whole macro in ngspice."""
    edge = "rise"
    if model.length < 1 or len(model.join_pins) != 1:
        raise MisError(f"{model.name}: the OpenSTA comparison of the views needs one join pin")
    (_, macro_pin), = model.join_pins.items()
    first, pair = whole_deck(model, netlist, point, edge, edge, job.join_slew_limit, None, STA_LOAD, build)
    (rows,) = spice.run_all([first], build / "runs", f"{point.label} whole macro, request alone")
    (row,) = _rows(first, rows, 6)
    t_in, t_gate = row[1], row[2]
    join = kit.find_cell(model.join_cell.split(kit.SUFFIX)[0], model.flavour, point.corner)
    wave = characterise.edge_points(join.header, join.waveform_rise, job.join_slew_limit, edge, point.vdd)
    middle = next(time for time, level in _crossing(wave, 0.5 * point.vdd))
    second, pair = whole_deck(model, netlist, point, edge, edge, job.join_slew_limit,
                              t_gate + STA_SKEW_PS * 1e-12 - middle, STA_LOAD, build)
    (rows,) = spice.run_all([second], build / "runs", f"{point.label} whole macro, both inputs")
    (row,) = _rows(second, rows, 6)
    _settled(second, row, pair.end, point.vdd, "the whole macro with both inputs")
    _, t_in, t_gate, t_join, t_out, _ = row
    arrival = (t_join - t_in) * 1e12
    verilog = build / job.name / "verilog" / f"{model.name}_top.v"
    timed = sta.time_views(Path(paths["late"]).resolve(), Path(paths["early"]).resolve(), verilog.resolve(),
                           f"{model.name}_top", macro_pin,
                           STA_REQUEST_SLEW, job.join_slew_limit, arrival, STA_LOAD, edge,
                           pair.output_edge, build / job.name / "sta" / "views")
    return Timed(edge, (t_join - t_gate) * 1e12, arrival, (t_out - t_in) * 1e12, timed.late.arrival,
                 timed.early.arrival, timed.late_from, timed.early_from, timed.warnings)


@dataclasses.dataclass
class ViewResult:
    paths: dict                     # view -> written library
    plain: object                   # the plain macro model, with the limit
    views: dict                     # view -> macro model
    entries: list                   # ViewEntry
    brackets: list                  # Bracket
    join_places: list
    request_places: list
    timed: Timed


def run_views(job, point, results, build=Path("build")):
    """The late and early views of the request's macro at the point of the sweep, written beside the plain view,
    and their check against a direct transistor sweep at skews, slews and loads that the sweep did not use."""
    result = next((item for item in results if item.gate == job.line.join), None)
    if result is None:
        raise MisError(f"{job.path}: the views need the sweep of the join gate {job.line.join}")
    model = macro.build(job.line, job.flavour, point.corner)
    _, netlist = macro.write(model, build / job.name)
    plain = segments.characterise_macro(model, netlist, point, build)
    if plain.header.time_unit * 1e12 != 1.0 or plain.header.cap_unit * 1e15 != 1.0:
        raise MisError("the side model is in ps and fF, and the macro library's units are not")
    plain = dataclasses.replace(plain, join_slew_limit=job.join_slew_limit)
    side = read_model(result.model_path)
    views, paths = {}, {}
    for view in VIEWS:
        views[view] = view_model(plain, side, result.pairs, result.singles, job.skew_window, job.join_slew_limit,
                                 view)
        paths[view] = build / job.name / "lib" / liberty.macro_file_name(job.flavour, point, view)
        liberty.write_macro_library(paths[view], views[view], view)
    context = setup(model, point, build)
    join_places, request_places = check_places(plain.slews, plain.loads, job.join_slew_limit)
    wanted = {(pair, slew, load): check_skews(job.skew_window)
              for pair in result.pairs if pair.switches for slew, load in [*join_places, *request_places]}
    found = run_points(context, result.pairs, result.singles, wanted, "view check")
    alone = {**request_alone(context, result.pairs, sorted({load for _, load in [*join_places, *request_places]})),
             **join_alone(context, result.pairs, join_places)}
    entries, brackets = check_views(views, plain, found, alone, result.pairs, job.skew_window, join_places,
                                    request_places, job.join_slew_limit)
    timed = time_views(job, point, model, netlist, paths, build)
    return ViewResult(paths, plain, views, entries, brackets, join_places, request_places, timed)


# REPORT

def write_report(path, job, point, results, figure=None, views=None):
    lines = [
        "# Multiple-input switching at the join",
        "",
        f"Written by `afmatch mis {job.path}` (afmatch/mis.py) at {point.corner} {request.volts(point.vdd)} V "
        f"{point.temp:g} C. "
        f"The request input of each gate is driven by a {job.line.chain_cell} chain stage whose input is the front "
        f"segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% "
        f"crossing minus the request input's, swept over {job.skew_window[0]:g} to {job.skew_window[1]:g} ps and "
        f"{PAST:g} times past it on each side, in {FINE_PS:g} ps steps within {KNEE_PS:g} ps of zero and "
        f"{COARSE_PS:g} ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not "
        f"use, and compares the output time from the request input with the side model's prediction. The bound is "
        f"{BOUND_PCT:g}% of the delay from the deciding input or {BOUND_PS:g} ps, whichever is larger. The side "
        f"models are in `build/{job.name}/mis/`.",
        "",
        "## Playback",
        "",
        "| edge pair | join slew (ps) | load (fF) | skew (ps) | predicted (ps) | ngspice (ps) | error (ps) | bound (ps) "
        "| +s against -s (ps) | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        for item in result.played:
            lines.append(f"| {item.key} | {item.slew:g} | {item.load:g} | {item.skew:g} | {item.predicted:.2f} | "
                         f"{item.measured:.2f} | {item.error:+.2f} | {item.allowed:.2f} | {item.separation:.2f} | "
                         f"{'pass' if item.passed else 'MISS'} |")
    lines += ["", "## Single-input switching against both inputs at zero skew", "",
              "| edge pair | join slew (ps) | load (fF) | request alone (ps) | both at zero skew (ps) | change |",
              "|---|---|---|---|---|---|"]
    for result in results:
        side = result.side
        for pair in result.pairs:
            if not pair.switches:
                continue
            single = result.singles[pair.gate, pair.req_pin, pair.join_pin, pair.sides, pair.req_edge]
            slews, loads = side.axes(pair.key)
            for load in loads:
                alone = float(np.interp(load, single.loads, single.delay)) * 1e12
                both = side.predict(pair.key, 0.0, slews[0], load)
                lines.append(f"| {pair.key} | {slews[0]:g} | {load:g} | {alone:.2f} | {both:.2f} | "
                             f"{100 * (both - alone) / alone:+.1f}% |")
    lines += ["", "## Glitches", "", "| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | "
              "widest at 50% (ps) |", "|---|---|---|---|---|---|"]
    for result in results:
        for pair in result.pairs:
            if pair.switches:
                continue
            for (slew, load), samples in sorted(result.side.sweeps[pair.key].items()):
                pick = (min if pair.start else max)(samples, key=lambda item: item.from_request)
                lines.append(f"| {pair.key} | {slew:g} | {load:g} | {pick.from_request:.3f} | {pick.skew:g} | "
                             f"{max(item.from_join for item in samples):.2f} |")
    lines += ["", "## Sweeps", ""]
    for result in results:
        count = sum(len(samples) for pair in result.pairs for samples in result.side.sweeps[pair.key].values())
        lines.append(f"- {result.gate}: {count} sweep points, of which refinement added {result.added}, side model "
                     f"`{result.model_path}`.")
        lines += [f"- {note}." for note in result.notes]
    lines += ["", "## Largest MIS shift per gate", "",
              "Over the skews of the stated window at which the request input decides, at every swept join-pin slew "
              "and load: the output time from the request against the request alone (the single-input runs).", "",
              "| gate | most added (ps) | where | most taken off (ps) | where |", "|---|---|---|---|---|"]
    for result in results:
        shifts = mis_shifts(result, job.skew_window)
        high, low = max(shifts), min(shifts)
        lines.append(f"| {result.gate} | {high[0]:+.2f} | {high[1]} | {low[0]:+.2f} | {low[1]} |")
    if views:
        lines += view_report(views, job)
    if figure:
        lines += ["", f"![Output time from the request input against skew]({figure.name})"]
    tools.write_atomic(path, "\n".join(lines) + "\n")


def mis_shifts(result, window):
    """(ps, where) of the output time from the request against the request alone, over the skews of the window
    at which the request decides, at the swept slews and loads."""
    found = []
    for pair in result.pairs:
        if not pair.switches:
            continue
        single = result.singles[pair.gate, pair.req_pin, pair.join_pin, pair.sides, pair.req_edge]
        for (slew, load), samples in result.side.sweeps[pair.key].items():
            alone = float(np.interp(load, single.loads, single.delay)) * 1e12
            for item in samples:
                if window[0] <= item.skew <= window[1] and decides(pair, item.skew, "request"):
                    found.append((item.from_request - alone,
                                  f"{pair.key}, {slew:g} ps, {load:g} fF, skew {item.skew:g} ps"))
    if not found:
        raise MisError(f"{result.gate}: no switching sample inside the window")
    return found


def view_report(views, job):
    plain = views.plain
    slew = plain.slews[len(plain.slews) // 2]
    loads = [plain.loads[0], plain.loads[len(plain.loads) // 2], plain.loads[-1]]
    lines = ["", "## Late and early views", "",
             f"`afmatch mis` wrote {', '.join(f'`{path}`' for path in views.paths.values())} beside the plain view. "
             f"The request arc takes its greatest and least over join-pin slews up to the limit of "
             f"{job.join_slew_limit:g} ps, which every view writes as the join pins' `max_transition`. Delays in ps "
             f"at an input slew of {slew:g} ps:", "",
             "| arc | output | load (fF) | plain | late | early |", "|---|---|---|---|---|---|"]
    for pin in plain.macro.inputs:
        for edge in ("rise", "fall"):
            for load in loads:
                values = [lookup(model, pin, edge, slew, load) for model in (plain, views.views["late"],
                                                                             views.views["early"])]
                lines.append(f"| {pin} | {edge} | {load:g} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    lines += ["", "## Views against a direct transistor sweep", "",
              f"The back segment run at skews across the window that the sweep did not use "
              f"({CHECK_OFFSET_PS:g} ps off its steps), and each input alone: the request through the sweep's "
              f"single-input deck, the join pin as the plain view's join arc is characterised. Join arc "
              f"at {', '.join(f'{s:g} ps and {l:g} fF' for s, l in views.join_places)}; request arc at "
              f"{', '.join(sorted({f'{l:g} fF' for _, l in views.request_places}))} with the join edge at "
              f"{' and '.join(sorted({f'{s:g} ps' for s, _ in views.request_places}))}, the ends of the slews up to "
              f"the limit, the join slew column giving the one where the direct extreme lay. The "
              f"bound is {BOUND_PCT:g}% or {BOUND_PS:g} ps of the direct value.", "",
              "| view | arc | output | quantity | join slew (ps) | load (fF) | view (ps) | direct (ps) | error (ps) "
              "| bound (ps) | result |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in views.entries:
        lines.append(f"| {item.view} | {item.pin} | {item.edge} | {item.quantity} | {item.slew:g} | {item.load:g} | "
                     f"{item.table:.2f} | "
                     f"{item.direct:.2f} | {item.error:+.2f} | {item.allowed:.2f} | "
                     f"{'pass' if item.passed else 'MISS'} |")
    outside = [item for item in views.brackets if not item.passed]
    tightest = min(views.brackets, key=lambda item: min(item.output - item.early, item.late - item.output))
    lines += ["", f"Of {len(views.brackets)} direct output times, {len(views.brackets) - len(outside)} lie between "
              f"the STA early and late arrivals built from the views. The closest to an arrival: {tightest.key} at "
              f"{tightest.slew:g} ps, {tightest.load:g} fF, skew {tightest.skew:.2f} ps, {tightest.output:.2f} ps "
              f"between {tightest.early:.2f} and {tightest.late:.2f} ps."]
    for item in outside:
        lines.append(f"- outside: {item.key} at {item.slew:g} ps, {item.load:g} fF, skew {item.skew:.2f} ps, "
                     f"{item.output:.2f} ps against {item.early:.2f} to {item.late:.2f} ps.")
    timed = views.timed
    lines += ["", "## The views in OpenSTA against the whole macro", "",
              f"OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` "
              f"(`sta/time_views.tcl`, {len(timed.warnings)} warnings) and timed `{plain.macro.name}` with req_in "
              f"{timed.edge} at time zero ({STA_REQUEST_SLEW:g} ps) and the join pin {timed.edge} at "
              f"{timed.join_arrival:.2f} ps ({job.join_slew_limit:g} ps), into {STA_LOAD:g} fF. The whole macro in "
              f"ngspice with the same edges put the join {timed.skew:+.2f} ps after the request at the join gate.", "",
              "| early (ps) | ngspice (ps) | late (ps) | early from | late from | result |", "|---|---|---|---|---|---|",
              f"| {timed.early:.2f} | {timed.output:.2f} | {timed.late:.2f} | {timed.early_from} | {timed.late_from} | "
              f"{'pass' if timed.passed else 'MISS'} |"]
    return lines


def plot(path, results):
    """Output time from the request input against skew, at the lightest, middle and heaviest swept load and the
    fastest join slew, one panel per switching edge pair."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [(result.gate, pair, result.side) for result in results for pair in result.pairs if pair.switches]
    columns = 4
    rows = max(1, math.ceil(len(panels) / columns))
    figure, axes = pyplot.subplots(rows, columns, figsize=(4 * columns, 3 * rows), squeeze=False)
    for axis, (gate, pair, side) in zip(axes.flat, panels):
        slews, loads = side.axes(pair.key)
        for load in (loads[0], loads[len(loads) // 2], loads[-1]):
            samples = side.sweeps[pair.key][slews[0], load]
            axis.plot([item.skew for item in samples], [item.from_request for item in samples], label=f"{load:g} fF")
        axis.set_title(pair.key, fontsize=8)
        axis.set_xlabel("skew (ps)")
        axis.set_ylabel("output from request (ps)")
        axis.legend(fontsize=6)
    for axis in list(axes.flat)[len(panels):]:
        axis.set_visible(False)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    return Path(path)
