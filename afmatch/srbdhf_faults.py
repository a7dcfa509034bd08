import argparse
import datetime
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pandas

from . import reports, request, srbdhf, tools

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ("tests/faults/threshold_sign.patch", "tests/faults/chain_one_short.patch")
KEY = ["corner", "vdd_v", "source"]


class FaultError(Exception):
    pass


# MOVES

def read_margins(path):
    """margins.csv of afmatch srbdhf. A missing file or column fails."""
    path = Path(path)
    if not path.is_file():
        raise FaultError(f"{path} is missing; afmatch srbdhf writes it")
    frame = pandas.read_csv(path)
    missing = {*KEY, "setup_ps", "hold_ps"} - set(frame.columns)
    if missing:
        raise FaultError(f"{path} has no column {', '.join(sorted(missing))}")
    return frame


def moves(clean, faulty):
    """Per point and source, how far the fault moves each margin, in ps and as a share of the clean margin. A point
    or source on one side only fails, because then the two runs did not cover the same benchmark."""
    merged = clean.merge(faulty, on=KEY, how="outer", suffixes=("_clean", "_fault"), indicator=True)
    alone = merged[merged["_merge"] != "both"]
    if len(alone):
        first = alone.iloc[0]
        raise FaultError(f"{first['source']} at {first['corner']} {first['vdd_v']:g} V is in one run only")
    for kind in ("setup", "hold"):
        merged[f"{kind}_move_ps"] = merged[f"{kind}_ps_fault"] - merged[f"{kind}_ps_clean"]
        merged[f"{kind}_move_pct"] = 100 * merged[f"{kind}_move_ps"] / merged[f"{kind}_ps_clean"].abs()
    return merged.drop(columns="_merge")


def largest(frame, source, kind="setup"):
    """The row of the largest move of one source's margin, or None where that source gives no margin."""
    rows = frame[(frame["source"] == source) & frame[f"{kind}_move_ps"].notna()]
    if rows.empty:
        return None
    return rows.loc[rows[f"{kind}_move_ps"].abs().idxmax()]


# PATCHED COPY

def copy_project(target):
    """The project's files that git does not ignore."""
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def caught_by(text):
    """The last line that afmatch wrote to say why it stopped or what missed."""
    said = [line for line in text.splitlines() if line.startswith("afmatch: ")]
    return said[-1] if said else ""


def run_patched(patch, job, scratch):
    """afmatch srbdhf on a copy with the patch applied and the request's libraries and VDD sweep copied in. Returns
    (exit code, what afmatch said last, margins frame or None where the copy stopped before writing them)."""
    target = Path(scratch) / Path(patch).stem
    target.mkdir(parents=True)
    copy_project(target)
    built = ROOT / "build" / job.name
    for part in ("lib", "vddfit"):
        if not (built / part).is_dir():
            raise FaultError(f"{built / part} is missing; afmatch run {job.path} writes it")
        shutil.copytree(built / part, target / "build" / job.name / part)
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=target, capture_output=True, text=True)
    if applied.returncode != 0:
        raise FaultError(f"{patch} does not apply: {applied.stdout.strip()} {applied.stderr.strip()}")
    relative = Path(job.path).resolve().relative_to(ROOT)
    done = subprocess.run([sys.executable, "-m", "afmatch", "srbdhf", str(relative)], cwd=target,
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(target)})
    (Path(scratch) / f"{Path(patch).stem}.log").write_text(done.stdout + done.stderr)
    margins = target / "build" / job.name / "srbdhf" / "margins.csv"
    said = caught_by(done.stderr)
    if done.returncode != 0 and said and not margins.is_file():
        return done.returncode, said, None
    if not margins.is_file():
        raise FaultError(f"the copy with {patch} wrote no margins and said nothing (exit {done.returncode}):\n"
                         f"{done.stderr[-2000:]}")
    return done.returncode, said, read_margins(margins)


# REPORT

def _move_text(row, kind="setup"):
    if row is None:
        return "none"
    return (f"{row[f'{kind}_move_ps']:+.2f} ps ({row[f'{kind}_move_pct']:+.1f}%) at {row['corner']} "
            f"{request.volts(row['vdd_v'])} V")


def write_report(path, job, found, date):
    lines = [
        "# Planted faults on the SRBDHF benchmark",
        "",
        f"Written by `python3 -m afmatch.srbdhf_faults {job.path}` (afmatch/srbdhf_faults.py) on {date}. Each patch "
        f"is applied to a copy of the project's files that git does not ignore, which is given the request's "
        f"libraries and VDD sweep, and `afmatch srbdhf {job.path}` runs there with ngspice runs of its own. The move is "
        f"the copy's margin less the clean one at the same point and source, the largest over the points; the share "
        f"is of the clean margin. The benchmark gates the OpenSTA paths against ngspice at {srbdhf.BOUND_PCT:g}% and "
        f"the output edge of each path against the request's lengths; the model's margins are reported and not "
        f"gated.",
        "",
        "| fault | exit of afmatch srbdhf | what it said last | setup move, ngspice | setup move, OpenSTA | "
        "setup move, model | hold move, model |",
        "|---|---|---|---|---|---|---|",
    ]
    for patch, (status, said, frame) in found.items():
        if frame is None:
            moves_text = "not measured, the copy stopped | " * 3 + "not measured, the copy stopped"
        else:
            moves_text = " | ".join([_move_text(largest(frame, "ngspice")), _move_text(largest(frame, "OpenSTA")),
                                     _move_text(largest(frame, "model")), _move_text(largest(frame, "model"), "hold")])
        lines.append(f"| `{patch}` | {status} | {said.removeprefix('afmatch: ') or 'nothing'} | {moves_text} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    tools.write_atomic(path, "\n".join(lines) + "\n")
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="How far each planted fault moves the SRBDHF margins.")
    parser.add_argument("request", type=Path)
    parser.add_argument("patches", nargs="*", default=list(FAULTS))
    arguments = parser.parse_args(argv)
    job = request.load(arguments.request)
    reports.claim_all(job, ["srbdhf_faults"], ROOT / "reports")
    clean = read_margins(ROOT / "build" / job.name / "srbdhf" / "margins.csv")
    found = {}
    with tempfile.TemporaryDirectory() as scratch:
        for patch in arguments.patches:
            status, said, faulty = run_patched(patch, job, scratch)
            found[patch] = (status, said, None if faulty is None else moves(clean, faulty))
    for patch, (_, _, frame) in found.items():
        if frame is not None:
            frame.to_csv(ROOT / "build" / job.name / "srbdhf" / f"fault_{Path(patch).stem}.csv", index=False,
                         float_format="%.6g")
    report = write_report(ROOT / "reports" / f"{job.name}_srbdhf_faults.md", job, found,
                          datetime.date.today().isoformat())
    print(f"wrote {report.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FaultError, request.RequestError, reports.ReportError) as error:
        print(f"afmatch: {error}", file=sys.stderr)
        sys.exit(1)
