import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from afmatch import macro, request, run_counts

ROOT = Path(__file__).resolve().parents[1]
FULL = ROOT / "requests" / "srbdhf_full.toml"

TINY = """name = "tiny"
kit = "asap7"
flavours = ["R"]
length = 20
drives = ["xp5", "x1"]
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.70, 0.50]
"""


# LIBRARY REQUEST

def test_full_library_expands_to_checked_requests():
    jobs = run_counts.expand(FULL)
    assert len(jobs) == 18
    assert [(job.flavour, job.line.drive) for job in jobs] == list(itertools.product(
        ("R", "L", "SL"), ("xp33", "xp5", "xp67", "x1", "x1p5", "x2")))
    for job in jobs:
        assert job.line == request.Line(20, job.line.drive, "A", "NAND2xp5")
        assert len(job.points) == 24
        for corner in ("tt", "ss", "ff"):
            voltages = [point.vdd for point in job.points if point.corner == corner]
            assert len(voltages) == 8
            assert all(0.45 <= vdd <= 1.00 for vdd in voltages)
    assert all(request.Point(corner, vdd, temp) in jobs[0].points
               for corner, vdd, temp in (("tt", 0.70, 25.0), ("ss", 0.63, 100.0), ("ff", 0.77, 0.0)))
    assert sum(len(job.points) for job in jobs) == 432 == 3 * 3 * 8 * 6


@pytest.mark.parametrize("key, old, new, named", [
    ("drives", '"x1p5"', '"x9"', "'x9'"),
    ("flavours", '"SL"', '"XL"', "'XL'"),
    ("drive", 'drives = ["xp33", "xp5", "xp67", "x1", "x1p5", "x2"]', 'drive = "xp5"', "lists drives instead"),
    ("drives", 'drives = ["xp33", "xp5", "xp67", "x1", "x1p5", "x2"]', "drives = []", "one or more"),
], ids=["drive", "flavour", "single-drive", "no-drives"])
def test_library_request_refused(tmp_path, key, old, new, named):
    text = FULL.read_text()
    assert old in text
    path = tmp_path / "library.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(request.RequestError) as refusal:
        run_counts.expand(path)
    message = str(refusal.value)
    assert message.startswith(f"{path}: {key}: ")
    assert named in message


# COUNTING

def test_count_of_a_tiny_library(tmp_path):
    """One flavour, one corner, two voltages, drives xp5 and x1 of the 20-stage line joined by NAND2xp5. Every NAND2
    arc is 7 x 7 with one side state, so 84 candidates; the segments sweep 13 slews and 13 loads. The join gate's
    arcs (pin B) and the NAND2xp5 kit cell serve both drives."""
    path = tmp_path / "tiny.toml"
    path.write_text(TINY)
    counts, templates = run_counts.count_runs(run_counts.expand(path))
    voltages, drives, edges, arcs_per_nand2 = 2, 2, 2, 2 * 2
    macros = voltages * drives
    expected_segments = {
        "front": (macros * edges, macros * edges * 13),
        "middle": (macros * edges, macros * edges * 1),
        "back": (macros * edges, macros * edges * 13),
        "join arcs": (voltages * edges * 2, voltages * edges * (49 + 84)),
        "kit cells": (voltages * 2 * arcs_per_nand2 * 2, voltages * 2 * arcs_per_nand2 * (49 + 84)),
    }
    expected_whole = {
        "whole": (macros * edges, macros * edges * 49),
        "join arcs": (macros * edges, macros * edges * 49),
        "kit cells": expected_segments["kit cells"],
    }
    for method, expected in (("segments", expected_segments), ("whole", expected_whole)):
        found = {part: (count.decks, count.transients) for part, count in counts[method].items()}
        total = (sum(decks for decks, _ in expected.values()), sum(points for _, points in expected.values()))
        assert found == {**expected, "total": total}, method
    assert counts["segments"]["total"] == run_counts.Count(64, 2876)
    assert counts["whole"]["total"] == run_counts.Count(48, 2912)
    assert templates == {("R", "tt"): {"delay_template_7x7_x1"}}


# AGREEMENT

@pytest.mark.parametrize("table, reference, ps, pct", [
    ([[10.0, 3.0], [5.0, 5.0]], [[9.0, 7.0], [5.0, 5.0]], 4.0, 4.0 / 7.0 * 100),
    ([[9.0, 7.0], [5.0, 5.0]], [[10.0, 3.0], [5.0, 5.0]], 4.0, 4.0 / 3.0 * 100),
    ([[100.0, 20.0]], [[98.0, 21.0]], 2.0, 1.0 / 21.0 * 100),
], ids=["below", "above", "largest-share-elsewhere"])
def test_largest_difference(table, reference, ps, pct):
    assert run_counts.largest_difference(table, reference) == pytest.approx((ps, pct))


def test_largest_difference_refuses_unequal_shapes():
    with pytest.raises(ValueError, match="cannot be compared"):
        run_counts.largest_difference([[1.0, 2.0]], [[1.0], [2.0]])


# MEASURED REQUEST

MACRO = """name = "measured"
kit = "asap7"
flavour = "R"
length = 20
drive = "x1"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.70]
"""


def refused(path, tmp_path):
    report = tmp_path / "report.md"
    done = subprocess.run([sys.executable, "-m", "afmatch.run_counts", "--request", str(path), "--report", str(report)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 1
    assert not report.exists()
    assert len(done.stderr.splitlines()) == 1, done.stderr
    return done.stderr.strip()


def test_request_without_macro_is_refused(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('name = "cells"\nkit = "asap7"\nflavour = "R"\ncells = ["NAND2xp5"]\ncorners = ["tt"]\n\n'
                    "[vdd]\ntt = [0.70]\n")
    with pytest.raises(request.RequestError, match="no macro to measure"):
        run_counts.measured(path)
    assert refused(path, tmp_path).startswith(f"afmatch: {path}: no macro to measure; ")


def test_request_without_the_measured_point_is_refused(tmp_path):
    path = tmp_path / "low.toml"
    path.write_text(MACRO.replace("tt = [0.70]", "tt = [0.50]"))
    with pytest.raises(request.RequestError, match="no tt_0p70 point"):
        run_counts.measured(path)
    assert refused(path, tmp_path) == f"afmatch: {path}: vdd.tt: no tt_0p70 point to measure at"


def test_measured_request_and_point(tmp_path):
    path = tmp_path / "measured.toml"
    path.write_text(MACRO.replace("tt = [0.70]", "tt = [0.50, 0.70]"))
    job, point = run_counts.measured(path)
    assert job.line == request.Line(20, "x1", "A", "NAND2xp5")
    assert point == request.Point("tt", 0.70, 25.0)


def test_options_default_to_the_ci_macro():
    options = run_counts.arguments([])
    assert (options.request, options.report) == (run_counts.CI, run_counts.REPORT)


# REPORT

def made_up_side(cpu, delay, transition):
    tables = {("B=1", edge, quantity): np.full((7, 7), value)
              for edge in run_counts.EDGES for quantity, value in (("delay", delay), ("transition", transition))}
    return run_counts.Side(2, 98, cpu, tables)


def report(tmp_path, source, arguments):
    path = tmp_path / "tiny.toml"
    path.write_text(TINY)
    jobs = run_counts.expand(path)
    counts, templates = run_counts.count_runs(jobs)
    model = macro.build(request.Line(20, "x1", "A", "NAND2xp5"), "R")
    point = request.Point("tt", 0.70, 25.0)
    return run_counts.report_text(model, point, 2, made_up_side(30.0, 250.5, 40.1), made_up_side(600.0, 250.0, 40.0),
                                  jobs, counts, templates, "DATE", source, arguments)


def test_report_names_the_given_request_and_options(tmp_path, monkeypatch):
    monkeypatch.setenv("AFMATCH_WORKERS", "2")
    source = ROOT / "requests" / "library" / "library_r_x1.toml"
    arguments = ["--request", "requests/library/library_r_x1.toml", "--report", "reports/x1.md"]
    text = report(tmp_path, source, arguments)
    command = ("AFMATCH_WORKERS=2 python3 -m afmatch.run_counts --request requests/library/library_r_x1.toml "
               "--report reports/x1.md")
    assert f"Written by `{command}` (afmatch/run_counts.py) on DATE." in text
    assert f"`{command}` expands it into 2 requests" in text
    assert "(`requests/library/library_r_x1.toml`) at tt_0p70" in text
    assert "requests/ci.toml" not in text
    assert "| delay | 0.500 | 0.200 |" in text
    assert "| transition | 0.100 | 0.250 |" in text
    assert "every entry lies within the arc bound of 5% or 2 ps" in text


def test_report_by_default_names_the_ci_request(tmp_path, monkeypatch):
    monkeypatch.delenv("AFMATCH_WORKERS", raising=False)
    text = report(tmp_path, run_counts.CI, [])
    assert "Written by `python3 -m afmatch.run_counts` (afmatch/run_counts.py) on DATE." in text
    assert "(`requests/ci.toml`) at tt_0p70" in text
    assert "over the 7 x 7 grid and its candidates (13 slews, 13 loads)" in text
