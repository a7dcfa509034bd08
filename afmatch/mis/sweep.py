import dataclasses
import itertools
import math
import os
from pathlib import Path

import numpy as np

from .. import characterise, kit, macro, segments, spice, tables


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
SINGLE_STOP = characterise.LIMIT_NS * 1e-9   # seconds; the single-input runs stop once settled, and fail if not by then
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
