import csv
import io
import math
from pathlib import Path

import numpy as np

from .. import tables, tools
from .sweep import MisError, Sample, interpolate


# SIDE MODEL

COLUMNS = ["pair", "join_slew_ps", "load_ff", "skew_ps", "measured_skew_ps", "from_request_ps", "from_join_ps",
           "output_slew_ps", "glitch_peak_v", "glitch_width_ps"]


class SideModel:
    """Per edge pair, the sweep's samples at each join-pin slew and load, each sweep with its own skew axis.
    A prediction is linear in skew along each of the four neighbouring sweeps, then bilinear in slew and load."""

    def __init__(self, sweeps):
        self.sweeps = {}
        for (key, slew, load), samples in sweeps.items():
            self.sweeps.setdefault(key, {})[float(slew), float(load)] = sorted(samples, key=lambda item: item.skew)

    def axes(self, key):
        if key not in self.sweeps:
            raise MisError(f"the side model has no edge pair {key}")
        found = self.sweeps[key]
        slews = sorted({slew for slew, _ in found})
        loads = sorted({load for _, load in found})
        if len(found) != len(slews) * len(loads):
            raise MisError(f"{key}: the side model's sweeps do not fill a grid of slews and loads")
        return np.array(slews), np.array(loads)

    def predict(self, key, skew, slew, load, quantity="from_request"):
        slews, loads = self.axes(key)
        values = np.array([[interpolate([item.skew for item in self.sweeps[key][x, y]],
                                        [getattr(item, quantity) for item in self.sweeps[key][x, y]], skew)
                            for y in loads] for x in slews])
        if len(slews) == 1 or len(loads) == 1:
            raise MisError(f"{key}: a side model needs two slews and two loads at least")
        return float(tables.bilinear(slews, loads, values, slew, load))

    def skews(self, key):
        return sorted({item.skew for sweep in self.sweeps[key].values() for item in sweep})


def write_model(path, model, pairs):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    switching = {pair.key: pair.switches for pair in pairs}
    for key, sweeps in sorted(model.sweeps.items()):
        for (slew, load), samples in sorted(sweeps.items()):
            for item in samples:
                if switching[key]:
                    row = [key, slew, load, item.skew, item.measured, item.from_request, item.from_join, item.slew, "", ""]
                else:
                    row = [key, slew, load, item.skew, item.measured, "", "", "", item.from_request, item.from_join]
                writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    tools.write_atomic(path, stream.getvalue())


def read_model(path):
    """The side model from its CSV. A missing file, a missing column or a value that does not read fails."""
    path = Path(path)
    if not path.is_file():
        raise MisError(f"{path}: the side model is missing")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != COLUMNS:
        raise MisError(f"{path}: the header is not {','.join(COLUMNS)}")
    sweeps = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise MisError(f"{path}: line {number} has {len(row)} fields, not {len(COLUMNS)}")
        try:
            slew, load, skew, measured = (float(value) for value in row[1:5])
            glitch = row[5] == ""
            first, second = (float(row[8]), float(row[9])) if glitch else (float(row[5]), float(row[6]))
            slope = float("nan") if glitch else float(row[7])
        except ValueError:
            raise MisError(f"{path}: line {number} does not read as numbers") from None
        values = (slew, load, skew, measured, first, second) + (() if glitch else (slope,))
        if not all(math.isfinite(value) for value in values):
            raise MisError(f"{path}: line {number} holds a value that is not finite")
        sweeps.setdefault((row[0], slew, load), []).append(Sample(skew, measured, first, second, slope))
    return SideModel(sweeps)
