import dataclasses

import numpy as np

from .. import macro, segments
from .sweep import MisError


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


# INTERPOLATION MARGIN

def curvature_margin(axis, values, view):
    """Per grid point, the margin that keeps linear interpolation between grid points on the view's side of a
    curved function: over each interval of width h, h**2 / 8 times the greatest curvature of the wrong sign among
    the second divided differences of the two triples that hold the interval (concave for late, convex for early),
    the most that linear interpolation of a function of that curvature falls short, at the interval's middle."""
    x, f = np.asarray(axis, float), np.asarray(values, float)
    if len(x) != len(f) or np.any(np.diff(x) <= 0):
        raise MisError(f"an axis of {len(x)} points that does not rise, or does not match {len(f)} values")
    second = [2 * ((f[k + 2] - f[k + 1]) / (x[k + 2] - x[k + 1]) - (f[k + 1] - f[k]) / (x[k + 1] - x[k]))
              / (x[k + 2] - x[k]) for k in range(len(x) - 2)]
    wrong = [max(-value if view == "late" else value, 0.0) for value in second]
    shortfall = [(x[k + 1] - x[k]) ** 2 / 8 * max([wrong[t] for t in (k - 1, k) if 0 <= t < len(wrong)], default=0.0)
                 for k in range(len(x) - 1)]
    return np.array([max(shortfall[max(i - 1, 0):i + 1], default=0.0) for i in range(len(x))])


def bound_interpolation(slews, loads, table, view):
    """The table moved by the margins of both axes, up for late and down for early, so that the bilinear
    interpolation that STA makes between grid points stays on the view's side of the curved values."""
    pick_of(view)
    table = np.asarray(table, float)
    margin = np.zeros(table.shape)
    for i in range(table.shape[0]):
        margin[i, :] += curvature_margin(loads, table[i, :], view)
    for j in range(table.shape[1]):
        margin[:, j] += curvature_margin(slews, table[:, j], view)
    return table + margin if view == "late" else table - margin


def view_model(plain, side, pairs, singles, window, limit, view):
    """The late or early view of a plain macro model: the same header, pins and grid, each request arc moved by
    its shift at each load, and each join arc the pick of its own value and the MIS extreme at each point, then
    every table moved by its interpolation margin."""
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
            tables[out_edge] = (slews, loads, bound_interpolation(slews, loads, delay, view),
                                bound_interpolation(slews, loads, transition, view))
        arcs.append(segments.MacroArc(arc.related, arc.when, tables))
    return dataclasses.replace(plain, arcs=arcs)


def _request_pin(plain):
    """The join gate's pin that the last chain stage drives."""
    return plain.macro.stages()[-1][1]
