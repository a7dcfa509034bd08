import argparse
import datetime
import json
import sys
from pathlib import Path

import pandas

from . import kit, macro, request, timing, tools

FLAVOURS = ("R", "L", "SL")
CHECKS = ("shipped_path", "own_path", "macro_path")


class ReportError(Exception):
    pass


def read_signoff(path):
    """Verdict, kit medians and arcs items of one signoff report.json."""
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


def flavour_rows(flavour, build=Path("build"), requests=Path("requests")):
    name = f"library_{flavour.lower()}"
    job = request.load(requests / "library" / f"{name}.toml")
    report = build / "signoff" / name / "report.json"
    verdict, medians, items = read_signoff(report)
    table = read_paths(build / name / "timing" / "paths.csv")
    kit_cells = {kit.find_cell(base, flavour, "tt").name for base in job.cells}
    line = {macro.macro_name(job.line, flavour)}
    rows = []
    for point in job.points:
        median = medians.get(f"kit_median_error_{point.label}_plain_pct")
        if median is None:
            raise ReportError(f"{report} has no kit median at {point.label}")
        rows.append({
            "flavour": flavour, "point": f"{point.corner} {request.volts(point.vdd)} V {point.temp:g} C",
            "kit median": f"{median:.2f}%",
            "arcs, kit cells": arcs_summary(items, kit_cells, point.label),
            "arcs, macro": arcs_summary(items, line, point.label),
            **{timing.CHECK_NAMES[check]: path_errors(table, check, point.label) for check in CHECKS},
            "signoff, whole flavour": verdict,
        })
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date()
    return rows, f"`afmatch run requests/library/{name}.toml` and `signoff run signoff/{name}.toml` on {stamp}"


def write(path, flavours=FLAVOURS, build=Path("build"), requests=Path("requests")):
    rows, runs = [], []
    for flavour in flavours:
        found, run = flavour_rows(flavour, build, requests)
        rows += found
        runs.append(f"- {flavour}: {run}")
    columns = list(rows[0])
    lines = [
        "# The library run",
        "",
        "Written by `python3 -m afmatch.library_report` (afmatch/library_report.py) from signoff's "
        "`build/signoff/library_*/report.json` and afmatch's `build/library_*/timing/paths.csv`. Each flavour holds "
        "the five join gates as kit cells and the macro `afm_n20_xp5_a_nand2xp5_{flavour}` at the kit's corners. The "
        "kit median is signoff's `reference` figure over the kit cells. The arcs columns count signoff's `arcs` "
        "items at that point and name each one that did not pass. The path columns are `afmatch time`'s errors, "
        "(OpenSTA − ngspice) / ngspice, for `req_in` rising / falling, 25 ps and 3 fF, bound 10%. The verdict is "
        "signoff's last line for the whole flavour, where OPEN means that every item which failed stands in "
        "`signoff/pending`.",
        "",
        "Runs:",
        "",
        *runs,
        "",
        "| " + " | ".join(columns) + " |",
        "|" + "---|" * len(columns),
        *("| " + " | ".join(row[column] for column in columns) + " |" for row in rows),
    ]
    tools.write_atomic(path, "\n".join(lines) + "\n")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m afmatch.library_report")
    parser.add_argument("--flavours", nargs="+", default=list(FLAVOURS), choices=FLAVOURS)
    parser.add_argument("--output", type=Path, default=Path("reports") / "library.md")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.output, arguments.flavours)
    except (ReportError, request.RequestError, kit.KitError) as error:
        print(f"library_report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
