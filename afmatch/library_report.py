import argparse
import datetime
import json
import math
import sys
from pathlib import Path

import pandas

from . import kit, macro, request, timing, tools

FLAVOURS = ("R", "L", "SL")
DRIVES = ("xp33", "xp5", "xp67", "x1", "x1p5", "x2")
CHECKS = ("shipped_path", "own_path", "macro_path")
NO_KIT = "none, no kit tables"


class ReportError(Exception):
    pass


def read_signoff(path):
    """Verdict, figures and arcs items of one signoff report.json."""
    if not path.is_file():
        raise ReportError(f"{path} is missing; signoff run writes it")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        medians = report["figures"]
        items = report["checks"]["arcs"]["items"]
        found = [(item["name"], item["status"]) for item in items]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is not a signoff report with arcs items ({error!r})") from None
    if not found:
        raise ReportError(f"{path} has no arcs items")
    return verdict, medians, found


def arcs_summary(items, cells, point):
    """'N of M' for the arcs items of these cells at this point, with every item that did not pass by name."""
    chosen = [(name, status) for name, status in items
              if name.split("/")[0] in cells and name.split("/")[1:2] == [point]]
    if not chosen:
        raise ReportError(f"signoff has no arcs items of {', '.join(sorted(cells))} at {point}")
    passed = sum(status == "pass" for _, status in chosen)
    text = f"{passed} of {len(chosen)}"
    others = ["/".join(name.split("/")[2:]) + f" ({status})" for name, status in chosen if status != "pass"]
    return text + (", " + ", ".join(others) if others else "")


def read_paths(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing; afmatch time writes it")
    try:
        table = pandas.read_csv(path, dtype=str, keep_default_na=False)
        table = table[["check", "point", "edge", "error_pct", "result", "not_run"]]
    except (ValueError, KeyError) as error:
        raise ReportError(f"{path} is not a path-check table ({error})") from None
    return table


def path_errors(table, check, point):
    rows = table[(table["check"] == check) & (table["point"] == point)]
    if sorted(rows["edge"]) != ["fall", "rise"]:
        raise ReportError(f"the path checks have no {check} rise and fall at {point}")
    rows = rows.set_index("edge")
    if all(rows.loc[edge, "result"] == "not run" for edge in ("rise", "fall")):
        return "not run"
    text = " / ".join(f"{float(rows.loc[edge, 'error_pct']):+.2f}%" for edge in ("rise", "fall"))
    missed = [edge for edge in ("rise", "fall") if rows.loc[edge, "result"] != "pass"]
    return text + (f" (miss: {', '.join(missed)})" if missed else "")


def read_capacitance(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing; afmatch time writes it")
    try:
        table = pandas.read_csv(path, dtype=str, keep_default_na=False)
        table = table[["point", "pin", "edge", "error_pct", "result"]]
        table["error"] = table["error_pct"].astype(float)
    except (ValueError, KeyError) as error:
        raise ReportError(f"{path} is not a pin-capacitance table ({error})") from None
    return table


def capacitance_errors(table, point=None):
    """The furthest error of the written pin capacitances from the delay-matched load, with its pin and edge, and
    the count of misses."""
    rows = table if point is None else table[table["point"] == point]
    if rows.empty:
        raise ReportError(f"the pin-capacitance check has no entry at {point}")
    furthest = rows.loc[rows["error"].abs().idxmax()]
    text = f"{furthest['error']:+.2f}% ({furthest['pin']} {furthest['edge']})"
    missed = int((rows["result"] != "pass").sum())
    return text + (f", {missed} miss" if missed else "")


MIS_COLUMNS = ("point", "view_passed", "view_entries", "view_furthest_ps", "view_furthest_bound_ps",
               "view_furthest_where", "brackets_inside", "brackets", "result",
               *(f"sta_{edge}_{kind}" for edge in ("rise", "fall") for kind in ("early_ps", "ngspice_ps", "late_ps",
                                                                                 "warnings")))


def kit_point(point):
    """Whether the kit ships tables at this point: its corner's own voltage and temperature."""
    corner = kit.CORNERS[point.corner]
    return math.isclose(point.vdd, corner.vdd) and math.isclose(point.temp, corner.temp)


def read_mis(path):
    """afmatch mis's summary table, one row per point."""
    if not path.is_file():
        raise ReportError(f"{path} is missing; afmatch mis writes it")
    try:
        table = pandas.read_csv(path, keep_default_na=False)
        table = table[list(MIS_COLUMNS)]
        numbers = [column for column in MIS_COLUMNS if column not in ("point", "view_furthest_where", "result")]
        table[numbers] = table[numbers].astype(float)
    except (ValueError, KeyError) as error:
        raise ReportError(f"{path} is not an afmatch mis summary with the views ({error})") from None
    return table.set_index("point")


def mis_figures(table, point):
    """The view check and OpenSTA's early / ngspice / late arrivals at one point."""
    if point not in table.index:
        raise ReportError(f"the mis summary has no row at {point}")
    row = table.loc[point]
    views = (f"{row['view_passed']:.0f} of {row['view_entries']:.0f}, furthest {row['view_furthest_ps']:+.2f} ps "
             f"(bound {row['view_furthest_bound_ps']:.2f})")
    if row["brackets_inside"] != row["brackets"]:
        views += f", {row['brackets'] - row['brackets_inside']:.0f} direct times outside the views"
    sta = "; ".join(f"{edge} {row[f'sta_{edge}_early_ps']:.1f} / {row[f'sta_{edge}_ngspice_ps']:.1f} / "
                    f"{row[f'sta_{edge}_late_ps']:.1f}" for edge in ("rise", "fall"))
    warned = sum(row[f"sta_{edge}_warnings"] for edge in ("rise", "fall"))
    sta += f", {warned:.0f} OpenSTA warnings" if warned else ""
    return views + ("" if row["result"] == "pass" else " (miss, views left out)"), sta


def request_rows(name, build=Path("build"), requests=Path("requests")):
    """One row per point of the library request NAME, and the runs that gave them. The macro and the kit cells
    are signed off in two configurations, NAME and NAME_cells."""
    job = request.load(requests / "library" / f"{name}.toml")
    report = build / "signoff" / name / "report.json"
    verdict, _, items = read_signoff(report)
    cells_verdict, medians, cell_items = read_signoff(build / "signoff" / f"{name}_cells" / "report.json")
    table = read_paths(build / name / "timing" / "paths.csv")
    capacitance = read_capacitance(build / name / "timing" / "pin_capacitance.csv")
    mis = read_mis(build / name / "mis" / "summary.csv") if job.views else None
    kit_cells = {kit.find_cell(base, job.flavour, "tt").name for base in job.cells}
    line = {macro.macro_name(job.line, job.flavour)}
    rows = []
    for point in job.points:
        median = medians.get(f"kit_median_error_{point.label}_plain_pct")
        if median is None and kit_point(point):
            raise ReportError(f"{report} has no kit median at {point.label}")
        if median is not None and not kit_point(point):
            raise ReportError(f"{report} has a kit median at {point.label}, where the kit ships no tables")
        views, sta = mis_figures(mis, point.label) if mis is not None and point in job.mis_points \
            else ("not asked", "not asked")
        rows.append({
            "flavour": job.flavour, "drive": job.line.drive,
            "point": f"{point.corner} {request.volts(point.vdd)} V {point.temp:g} C",
            "kit median": NO_KIT if median is None else f"{median:.2f}%",
            "arcs, kit cells": arcs_summary(cell_items, kit_cells, point.label),
            "arcs, macro": arcs_summary(items, line, point.label),
            "macro pin capacitance": capacitance_errors(capacitance, point.label),
            **{timing.CHECK_NAMES[check]: path_errors(table, check, point.label) for check in CHECKS},
            "MIS view entries within bound": views,
            "MIS in OpenSTA, req_in early / ngspice / late (ps)": sta,
            "signoff, macro / kit cells": f"{verdict} / {cells_verdict}",
        })
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date()
    parts = "`afmatch liberty` and `afmatch mis`" if job.views else "`afmatch liberty`"
    return rows, (f"{parts} on `requests/library/{name}.toml`, the parts of `afmatch run` that it asks for, "
                  f"`signoff run signoff/{name}.toml` and `signoff run signoff/{name}_cells.toml` (signoff's reports of "
                  f"{stamp})")


def library_names(requests=Path("requests")):
    """The library run's requests, by flavour, then drive as the kit sizes them, then the kit's corners before
    the DVS voltages."""
    found = []
    for path in sorted((requests / "library").glob("library_*.toml")):
        job = request.load(path)
        found.append(((FLAVOURS.index(job.flavour), DRIVES.index(job.line.drive),
                       not all(kit_point(point) for point in job.points)), path.stem))
    if not found:
        raise ReportError(f"{requests / 'library'} holds no library request")
    return [name for _, name in sorted(found)]


def _span(values):
    low, high = min(values), max(values)
    return f"{low:+.2f}%" if low == high else f"{low:+.2f}% to {high:+.2f}%"


def mis_summary(mis, points):
    """The view check and OpenSTA's bracketing over the points where the views run."""
    if mis is None or not points:
        return "not asked", "not asked"
    missing = [point for point in points if point not in mis.index]
    if missing:
        raise ReportError(f"the mis summary has no row at {', '.join(missing)}")
    chosen = mis.loc[list(points)]
    ratio = (chosen["view_furthest_ps"].abs() / chosen["view_furthest_bound_ps"])
    worst = ratio.idxmax()
    views = (f"{chosen['view_passed'].sum():.0f} of {chosen['view_entries'].sum():.0f}, furthest "
             f"{chosen.loc[worst, 'view_furthest_ps']:+.2f} ps (bound {chosen.loc[worst, 'view_furthest_bound_ps']:.2f}) "
             f"at {worst}")
    missed = int((chosen["result"] != "pass").sum())
    views += f", {missed} point miss" if missed else ""
    inside, total, margins = 0, 0, []
    for edge in ("rise", "fall"):
        early, spice, late = (chosen[f"sta_{edge}_{kind}_ps"] for kind in ("early", "ngspice", "late"))
        inside += int(((early <= spice) & (spice <= late)).sum())
        total += len(chosen)
        margins += [*(late - spice), *(spice - early)]
    sta = f"{inside} of {total} req_in edges inside, ngspice {min(margins):.1f} to {max(margins):.1f} ps from a view"
    return views, sta


def summary_row(name, rows, table, capacitance, mis=None, mis_points=()):
    """One request's points in one row: the range of each figure over its points and both edges."""
    counts = {}
    for column in ("arcs, kit cells", "arcs, macro"):
        passed = total = 0
        others = []
        for row in rows:
            head, _, rest = row[column].partition(", ")
            done, _, of = head.partition(" of ")
            passed, total = passed + int(done), total + int(of)
            others += [f"{row['point'].split()[0]} {item}" for item in rest.split(", ") if item]
        counts[column] = f"{passed} of {total}" + (f" ({', '.join(others)})" if others else "")
    paths = {}
    for check in CHECKS:
        chosen = table[(table["check"] == check) & (table["result"] != "not run")]
        values = [float(value) for value in chosen["error_pct"]]
        missed = int((chosen["result"] != "pass").sum())
        paths[timing.CHECK_NAMES[check]] = (_span(values) if values else "not run") + (f", {missed} miss" if missed else "")
    medians = [float(row["kit median"].rstrip("%")) for row in rows if row["kit median"] != NO_KIT]
    views, sta = mis_summary(mis, mis_points)
    return {"flavour": rows[0]["flavour"], "drive": rows[0]["drive"],
            "points": ", ".join(" ".join(row["point"].split()[:2]) for row in rows),
            "kit median": f"{min(medians):.2f}% to {max(medians):.2f}%" if medians else NO_KIT, **counts,
            "macro pin capacitance": capacitance_errors(capacitance), **paths,
            "MIS view entries within bound": views, "MIS in OpenSTA": sta,
            "signoff, macro / kit cells": rows[0]["signoff, macro / kit cells"], "run": f"`{name}`"}


def _table(rows):
    columns = list(rows[0])
    return ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns),
            *("| " + " | ".join(row[column] for column in columns) + " |" for row in rows)]


def write(path, names=None, build=Path("build"), requests=Path("requests")):
    rows, runs, summary = [], [], []
    for name in names or library_names(requests):
        found, run = request_rows(name, build, requests)
        rows += found
        runs.append(f"- {name}: {run}")
        job = request.load(requests / "library" / f"{name}.toml")
        mis = read_mis(build / name / "mis" / "summary.csv") if job.views else None
        summary.append(summary_row(name, found, read_paths(build / name / "timing" / "paths.csv"),
                                   read_capacitance(build / name / "timing" / "pin_capacitance.csv"), mis,
                                   [point.label for point in job.mis_points] if job.views else ()))
    lines = [
        "# The library run",
        "",
        "Written by `python3 -m afmatch.library_report` (afmatch/library_report.py) from signoff's "
        "`build/signoff/library_*/report.json` and afmatch's `build/library_*/timing/paths.csv` and "
        "`pin_capacitance.csv`, and for the requests with the late and early views `build/library_*/mis/summary.csv`. "
        "Each request holds the macro `afm_n20_{drive}_a_nand2xp5_{flavour}` and its kit cells, at the kit's "
        "corners or, in the `_dvs` requests, at tt 25 C at the DVS voltages 0.45 to 0.65 V, and the xp5 and DVS "
        "requests of each flavour also the five join gates. The kit ships tables only at its corners' own "
        "voltages, so there is no kit median at the DVS voltages. signoff judges "
        "the macro in `signoff/NAME.toml`, where our pin capacitance is declared as a definition of its own, and "
        "the kit cells in `signoff/NAME_cells.toml`, where it compares their pin capacitance. The kit median is "
        "signoff's `reference` figure over the request's kit cells. The arcs columns count signoff's `arcs` items "
        "at that point and name each one that did not pass. The pin-capacitance column is `afmatch time`'s "
        "furthest error of a written macro input capacitance from the delay-matched load, (written − matched) / "
        "matched over every input pin and edge, bound 4%. The path columns are `afmatch time`'s errors, (OpenSTA − "
        "ngspice) / ngspice, for `req_in` rising / falling, 25 ps and 3 fF, bound 10%. The MIS columns are "
        "`afmatch mis`'s: the late and early view entries against the sweep's output times at skews that it did "
        "not run, bound 5% of the delay from the deciding input or 2 ps, and OpenSTA's early and late arrivals at "
        "`req_out` against the whole macro in ngspice, for each `req_in` edge with the join pin 10 ps on the side "
        "where the request decides. The verdicts are signoff's "
        "last lines, where OPEN means that every item which failed stands in `signoff/pending`.",
        "",
        "Runs:",
        "",
        *runs,
        "",
        "## By request",
        "",
        "Each figure's range over the request's points and, for the path checks, both `req_in` edges.",
        "",
        *_table(summary),
        "",
        "## By point",
        "",
        *_table(rows),
    ]
    tools.write_atomic(path, "\n".join(lines) + "\n")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m afmatch.library_report")
    parser.add_argument("--requests", nargs="+", metavar="NAME", help="library requests by name, by default all")
    parser.add_argument("--output", type=Path, default=Path("reports") / "library.md")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.output, arguments.requests)
    except (ReportError, request.RequestError, kit.KitError) as error:
        print(f"library_report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
