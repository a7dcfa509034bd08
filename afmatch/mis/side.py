import io
import math
import re
from pathlib import Path

import numpy as np
import pandas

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
    """The side model as CSV, numbers as %.6g: a switching row fills from_request_ps, from_join_ps and
    output_slew_ps, a glitch row glitch_peak_v and glitch_width_ps, and the others are left empty."""
    rows = []
    switching = {pair.key: pair.switches for pair in pairs}
    for key, sweeps in sorted(model.sweeps.items()):
        for (slew, load), samples in sorted(sweeps.items()):
            for item in samples:
                if switching[key]:
                    row = [key, slew, load, item.skew, item.measured, item.from_request, item.from_join, item.slew, "", ""]
                else:
                    row = [key, slew, load, item.skew, item.measured, "", "", "", item.from_request, item.from_join]
                rows.append([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    table = pandas.DataFrame(rows, columns=COLUMNS, dtype=str)
    tools.write_atomic(path, table.to_csv(index=False, lineterminator="\n"))


def read_model(path):
    """The side model from its CSV. A missing file, a header that is not COLUMNS, a line with other than one field
    per column, or a value that does not read as a finite number fails."""
    path = Path(path)
    if not path.is_file():
        raise MisError(f"{path}: the side model is missing")
    text = path.read_text()
    # The header is read as a row, so it sets the width and pandas refuses a longer line, naming it, rather than
    # taking the first column as an index. The python engine fills the fields a short line lacks with NaN, which
    # keeps them apart from empty fields (""); the C engine fills them with "". With skip_blank_lines=False a blank
    # line is a row of NaN, so a line of 0 fields.
    options = dict(header=None, dtype=str, keep_default_na=False, skip_blank_lines=False, engine="python")
    try:
        header = pandas.read_csv(io.StringIO(text), nrows=1, **options).values.tolist()
    except pandas.errors.EmptyDataError:
        header = []
    if header != [COLUMNS]:
        raise MisError(f"{path}: the header is not {','.join(COLUMNS)}")
    try:
        table = pandas.read_csv(io.StringIO(text), **options)
    except pandas.errors.ParserError as error:
        # the python engine's message is "Expected 10 fields in line 3, saw 11"
        found = re.search(r"in line (\d+), saw (\d+)", str(error))
        if found is None:
            raise MisError(f"{path}: {error}") from None
        raise MisError(f"{path}: line {found[1]} has {found[2]} fields, not {len(COLUMNS)}") from None
    sweeps = {}
    for number, row in enumerate(table.values[1:].tolist(), 2):
        present = sum(isinstance(value, str) for value in row)
        if present != len(COLUMNS):
            raise MisError(f"{path}: line {number} has {present} fields, not {len(COLUMNS)}")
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
