import math
from pathlib import Path

import numpy as np
import pandas

from .. import request, tools
from .check import CHECK_OFFSET_PS, STA_LOAD, STA_REQUEST_SLEW, STA_SKEW_PS, lookup
from .sweep import BOUND_PCT, BOUND_PS, COARSE_PS, FINE_PS, KNEE_PS, PAST, MisError
from .views import decides


# REPORT

def point_name(point):
    return f"{point.corner} {request.volts(point.vdd)} V {point.temp:g} C"


def summary_rows(found):
    """One row per point: playback, the view check, the brackets and OpenSTA against the whole macro."""
    rows = []
    for run in found:
        played = [item for result in run.results for item in result.played]
        row = {"point": run.point.label, "playback_passed": sum(item.passed for item in played),
               "playback_points": len(played)}
        views = run.views
        if views is not None:
            furthest = max(views.entries, key=lambda item: abs(item.error) / item.allowed)
            row.update({
                "view_passed": sum(item.passed for item in views.entries), "view_entries": len(views.entries),
                "view_furthest_ps": round(furthest.error, 4), "view_furthest_bound_ps": round(furthest.allowed, 4),
                "view_furthest_where": f"{furthest.view} {furthest.pin} {furthest.edge} {furthest.quantity} at "
                                       f"{furthest.slew:g} ps, {furthest.load:g} fF",
                "brackets_inside": sum(item.passed for item in views.brackets), "brackets": len(views.brackets)})
            for timed in views.timed:
                row.update({f"sta_{timed.edge}_early_ps": round(timed.early, 4),
                            f"sta_{timed.edge}_ngspice_ps": round(timed.output, 4),
                            f"sta_{timed.edge}_late_ps": round(timed.late, 4),
                            f"sta_{timed.edge}_warnings": len(timed.warnings)})
        if views is not None:
            row["views_left_out"] = len(run.left_out)
        row["result"] = "pass" if run.passed else "miss"
        rows.append(row)
    return rows


def write_summary(path, found):
    """The summary rows as CSV, which the library report reads."""
    table = pandas.DataFrame(summary_rows(found))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    tools.write_atomic(path, table.to_csv(index=False))
    return Path(path)


def _summary_lines(found):
    lines = ["| point | playback | view entries | furthest view entry (ps, bound) | direct times between the "
             "views' arrivals | OpenSTA early / ngspice / late, req_in rise (ps) | the same, req_in fall (ps) | "
             "result |", "|---|---|---|---|---|---|---|---|"]
    for row, run in zip(summary_rows(found), found):
        if run.views is None:
            views = ["not asked for"] * 5
        else:
            views = [f"{row['view_passed']} of {row['view_entries']}",
                     f"{row['view_furthest_ps']:+.2f} ({row['view_furthest_bound_ps']:.2f}), "
                     f"{row['view_furthest_where']}",
                     f"{row['brackets_inside']} of {row['brackets']}",
                     *(f"{row[f'sta_{edge}_early_ps']:.2f} / {row[f'sta_{edge}_ngspice_ps']:.2f} / "
                       f"{row[f'sta_{edge}_late_ps']:.2f}" for edge in ("rise", "fall"))]
        lines.append(f"| {point_name(run.point)} | {row['playback_passed']} of {row['playback_points']} | "
                     + " | ".join(views) + f" | {row['result']} |")
    return lines


def write_report(path, job, found):
    """found holds one run per point, each with point, results, figure and views."""
    lines = [
        "# Multiple-input switching at the join",
        "",
        f"Written by `afmatch mis {job.path}` (afmatch/mis/) at "
        f"{', '.join(point_name(run.point) for run in found)}. "
        f"The request input of each gate is driven by a {job.line.chain_cell} chain stage whose input is the front "
        f"segment's stage-4 edge; the join input by the kit's driver waveform. Skew is the join input's 50% "
        f"crossing minus the request input's, swept over {job.skew_window[0]:g} to {job.skew_window[1]:g} ps and "
        f"{PAST:g} times past it on each side, in {FINE_PS:g} ps steps within {KNEE_PS:g} ps of zero and "
        f"{COARSE_PS:g} ps beyond. Playback runs the same circuit at skews, slews and loads that the sweep did not "
        f"use, and compares the output time from the request input with the side model's prediction. The bound is "
        f"{BOUND_PCT:g}% of the delay from the deciding input or {BOUND_PS:g} ps, whichever is larger. The side "
        f"models are in `build/{job.name}/mis/`.",
        "",
        *_summary_lines(found),
    ]
    for run in found:
        lines += ["", f"## {point_name(run.point)}", ""]
        lines += _point_lines(job, run.results, run.figure, run.views, run.left_out)
    tools.write_atomic(path, "\n".join(lines) + "\n")


def _point_lines(job, results, figure, views, left_out=()):
    lines = [
        "### Playback",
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
    lines += ["", "### Single-input switching against both inputs at zero skew", "",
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
    lines += ["", "### Glitches", "", "| edge pair | join slew (ps) | load (fF) | deepest peak (V) | at skew (ps) | "
              "widest at 50% (ps) |", "|---|---|---|---|---|---|"]
    for result in results:
        for pair in result.pairs:
            if pair.switches:
                continue
            for (slew, load), samples in sorted(result.side.sweeps[pair.key].items()):
                pick = (min if pair.start else max)(samples, key=lambda item: item.from_request)
                lines.append(f"| {pair.key} | {slew:g} | {load:g} | {pick.from_request:.3f} | {pick.skew:g} | "
                             f"{max(item.from_join for item in samples):.2f} |")
    lines += ["", "### Sweeps", ""]
    for result in results:
        count = sum(len(samples) for pair in result.pairs for samples in result.side.sweeps[pair.key].values())
        lines.append(f"- {result.gate}: {count} sweep points, of which refinement added {result.added}, side model "
                     f"`{result.model_path}`.")
        lines += [f"- {note}." for note in result.notes]
    lines += ["", "### Largest MIS shift per gate", "",
              "Over the skews of the stated window at which the request input decides, at every swept join-pin slew "
              "and load: the output time from the request against the request alone (the single-input runs).", "",
              "| gate | most added (ps) | where | most taken off (ps) | where |", "|---|---|---|---|---|"]
    for result in results:
        shifts = mis_shifts(result, job.skew_window)
        high, low = max(shifts), min(shifts)
        lines.append(f"| {result.gate} | {high[0]:+.2f} | {high[1]} | {low[0]:+.2f} | {low[1]} |")
    if views:
        lines += view_report(views, job, left_out)
    if figure:
        lines += ["", f"![Output time from the request input against skew]({figure.name})"]
    return lines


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


def view_report(views, job, left_out=()):
    plain = views.plain
    slew = plain.slews[len(plain.slews) // 2]
    loads = [plain.loads[0], plain.loads[len(plain.loads) // 2], plain.loads[-1]]
    lines = ["", "### Late and early views", "",
             f"`afmatch mis` wrote {', '.join(f'`{path}`' for path in views.paths.values())} beside the plain view. "
             + (f"They missed their check below, so they were moved to "
                f"{', '.join(f'`{path}`' for path in left_out)} and are not among the written libraries. "
                if left_out else "")
             + f"The request arc takes its greatest and least over join-pin slews up to the limit of "
             f"{job.join_slew_limit:g} ps, which every view writes as the join pins' `max_transition`. Delays in ps "
             f"at an input slew of {slew:g} ps:", "",
             "| arc | output | load (fF) | plain | late | early |", "|---|---|---|---|---|---|"]
    for pin in plain.macro.inputs:
        for edge in ("rise", "fall"):
            for load in loads:
                values = [lookup(model, pin, edge, slew, load) for model in (plain, views.views["late"],
                                                                             views.views["early"])]
                lines.append(f"| {pin} | {edge} | {load:g} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    lines += ["", "### Views against a direct transistor sweep", "",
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
    lines += ["", "### The views in OpenSTA against the whole macro", "",
              f"OpenSTA read the late view with `read_liberty -max` and the early view with `read_liberty -min` "
              f"(`sta/time_views.tcl`) and timed `{plain.macro.name}` ({plain.macro.length} stages) with req_in at "
              f"time zero ({STA_REQUEST_SLEW:g} ps) and the join pin ({job.join_slew_limit:g} ps) at the arrival "
              f"that the whole macro in ngspice gave it, switching as the join gate's request input does, into "
              f"{STA_LOAD:g} fF. The join pin reaches the join gate {STA_SKEW_PS:g} ps from the request on the "
              f"side where the request decides.", "",
              "| req_in | join pin | join at the gate, after the request (ps) | join arrival (ps) | early (ps) | "
              "ngspice (ps) | late (ps) | late − ngspice (ps) | early from | late from | warnings | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for timed in views.timed:
        lines.append(f"| {timed.edge} | {timed.join_edge} | {timed.skew:+.2f} | {timed.join_arrival:.2f} | "
                     f"{timed.early:.2f} | {timed.output:.2f} | {timed.late:.2f} | {timed.late - timed.output:+.2f} | "
                     f"{timed.early_from} | {timed.late_from} | {len(timed.warnings)} | "
                     f"{'pass' if timed.passed else 'MISS'} |")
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
