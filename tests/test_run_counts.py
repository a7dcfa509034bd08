import itertools
from pathlib import Path

import pytest

from afmatch import request, run_counts

FULL = Path(__file__).resolve().parents[1] / "requests" / "srbdhf_full.toml"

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
