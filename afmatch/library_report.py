import argparse
import datetime
import json
import sys
from pathlib import Path

import pandas

from . import kit, macro, request, timing, tools

FLAVOURS = ("R", "L", "SL")
DRIVES = ("xp33", "xp5", "xp67", "x1", "x1p5", "x2")
CHECKS = ("shipped_path", "own_path", "macro_path")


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


def request_rows(name, build=Path("build"), requests=Path("requests")):
    """One row per point of the library request NAME, and the runs that gave them. The macro and the kit cells
    are signed off in two configurations, NAME and NAME_cells."""
    job = request.load(requests / "library" / f"{name}.toml")
    report = build / "signoff" / name / "report.json"
    verdict, _, items = read_signoff(report)
    cells_verdict, medians, cell_items = read_signoff(build / "signoff" / f"{name}_cells" / "report.json")
    table = read_paths(build / name / "timing" / "paths.csv")
    capacitance = read_capacitance(build / name / "timing" / "pin_capacitance.csv")
    kit_cells = {kit.find_cell(base, job.flavour, "tt").name for base in job.cells}
    line = {macro.macro_name(job.line, job.flavour)}
    rows = []
    for point in job.points:
        median = medians.get(f"kit_median_error_{point.label}_plain_pct")
        if median is None:
            raise ReportError(f"{report} has no kit median at {point.label}")
        rows.append({
            "flavour": job.flavour, "drive": job.line.drive,
            "point": f"{point.corner} {request.volts(point.vdd)} V {point.temp:g} C",
            "kit median": f"{median:.2f}%",
            "arcs, kit cells": arcs_summary(cell_items, kit_cells, point.label),
            "arcs, macro": arcs_summary(items, line, point.label),
            "macro pin capacitance": capacitance_errors(capacitance, point.label),
            **{timing.CHECK_NAMES[check]: path_errors(table, check, point.label) for check in CHECKS},
            "signoff, macro / kit cells": f"{verdict} / {cells_verdict}",
        })
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date()
    return rows, (f"`afmatch run requests/library/{name}.toml`, `signoff run signoff/{name}.toml` and "
                  f"`signoff run signoff/{name}_cells.toml` on {stamp}")


def library_names(requests=Path("requests")):
    """The library run's requests, by flavour and then drive as the kit sizes them."""
    found = []
    for path in sorted((requests / "library").glob("library_*.toml")):
        job = request.load(path)
        found.append(((FLAVOURS.index(job.flavour), DRIVES.index(job.line.drive)), path.stem))
    if not found:
        raise ReportError(f"{requests / 'library'} holds no library request")
    return [name for _, name in sorted(found)]


def _span(values):
    low, high = min(values), max(values)
    return f"{low:+.2f}%" if low == high else f"{low:+.2f}% to {high:+.2f}%"


def summary_row(name, rows, table, capacitance):
    """One request's points in one row: the range of each figure over its corners and both edges."""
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
    medians = [float(row["kit median"].rstrip("%")) for row in rows]
    return {"flavour": rows[0]["flavour"], "drive": rows[0]["drive"],
            "kit median": f"{min(medians):.2f}% to {max(medians):.2f}%", **counts,
            "macro pin capacitance": capacitance_errors(capacitance), **paths,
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
        summary.append(summary_row(name, found, read_paths(build / name / "timing" / "paths.csv"),
                                   read_capacitance(build / name / "timing" / "pin_capacitance.csv")))
    lines = [
        "# The library run",
        "",
        "Written by `python3 -m afmatch.library_report` (afmatch/library_report.py) from signoff's "
        "`build/signoff/library_*/report.json` and afmatch's `build/library_*/timing/paths.csv` and "
        "`pin_capacitance.csv`. Each request holds the macro `afm_n20_{drive}_a_nand2xp5_{flavour}` and its kit "
        "cells at the kit's corners, and the xp5 request of each flavour also the five join gates. signoff judges "
        "the macro in `signoff/NAME.toml`, where our pin capacitance is declared as a definition of its own, and "
        "the kit cells in `signoff/NAME_cells.toml`, where it compares their pin capacitance. The kit median is "
        "signoff's `reference` figure over the request's kit cells. The arcs columns count signoff's `arcs` items "
        "at that point and name each one that did not pass. The pin-capacitance column is `afmatch time`'s "
        "furthest error of a written macro input capacitance from the delay-matched load, (written − matched) / "
        "matched over every input pin and edge, bound 4%. The path columns are `afmatch time`'s errors, (OpenSTA − "
        "ngspice) / ngspice, for `req_in` rising / falling, 25 ps and 3 fF, bound 10%. The verdicts are signoff's "
        "last lines, where OPEN means that every item which failed stands in `signoff/pending`.",
        "",
        "Runs:",
        "",
        *runs,
        "",
        "## By request",
        "",
        "Each figure's range over the request's three corners and, for the path checks, both `req_in` edges.",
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
