import dataclasses
import itertools
import os
from pathlib import Path

from .. import kit, macro, segments
from . import playback
from .check import run_views
from .report import plot, write_report, write_summary
from .side import SideModel, read_model, write_model
from .sweep import (MisError, candidates, edge_pairs, grid_for, places_for, refine_skews, run_points, run_singles,
                    setup, skew_axis)
from .views import VIEWS


# REQUEST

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


@dataclasses.dataclass
class PointRun:
    point: object
    results: list                   # GateResult
    views: object = None            # ViewResult, where the views are asked for
    figure: Path = None
    left_out: list = dataclasses.field(default_factory=list)    # views moved to build/NAME/left_out

    @property
    def passed(self):
        played = all(item.passed for result in self.results for item in result.played)
        if self.views is None:
            return played
        return played and all(item.passed for item in [*self.views.entries, *self.views.brackets,
                                                       *self.views.timed])


def leave_out(run):
    """Move the late and early libraries of a point that missed playback or the view check from build/NAME/lib to
    build/NAME/left_out, so that they are not among the written libraries, or drop a copy left out by an earlier
    run where the point now passes. Returns the moved files."""
    if run.views is None:
        return []
    moved = []
    for written in run.views.paths.values():
        written = Path(written)
        target = written.parent.parent / "left_out" / written.name
        if run.passed:
            target.unlink(missing_ok=True)
            continue
        if not written.is_file():
            raise MisError(f"{written} is missing, so the view that missed its check cannot be left out")
        target.parent.mkdir(parents=True, exist_ok=True)
        os.replace(written, target)
        moved.append(target)
    run.left_out = moved
    return moved


def run_request(job, point, build=Path("build")):
    """The skew sweep, side model and playback of every gate of mis_gates, at one point of mis_points."""
    if not job.mis_gates:
        raise MisError(f"{job.path}: the request names no mis_gates")
    if point not in job.mis_points:
        raise MisError(f"{job.path}: {point.label} is not a point of mis_points")
    model = macro.build(job.line, job.flavour, point.corner)
    context = setup(model, point, build)
    folder = build / job.name / "mis"
    results = []
    for gate in job.mis_gates:
        cell = kit.find_cell(gate, job.flavour, point.corner)
        pairs, singles, side, places, added = sweep_gate(context, cell, job.skew_window, gate in job.mis_reduced)
        path = folder / f"side_model_{gate}_{point.label}.csv"
        write_model(path, side, pairs)
        played, notes = playback.playback(context, read_model(path), pairs, singles, places, job.skew_window)
        results.append(GateResult(gate, pairs, singles, side, played, notes, added, path))
    return results
