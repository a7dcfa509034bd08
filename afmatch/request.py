import dataclasses
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from . import characterise, kit
from .mis import sweep

REQUIRED = ("name", "kit", "flavour", "corners", "vdd")
KEYS = set(REQUIRED)
CELL_KEYS = {"cells"}
MACRO_KEYS = {"length", "drive", "chain_pin", "join"}
MIS_KEYS = {"skew_window_ps", "mis_gates", "mis_reduced", "join_slew_limit_ps", "mis_points"}
STUDY_KEYS = {"vddfit", "spread", "seed", "sigma", "srbdhf"}
SPREAD_SIGMAS = ("sigma_vthn", "sigma_abs_vthp", "sigma_l")                       # V, V, m
SPREAD_CORRELATIONS = ("corr_vthn_abs_vthp", "corr_vthn_l", "corr_abs_vthp_l")   # pairs in SPREAD_SIGMAS order
SIGMA_KEYS = {"slew_ps", "load_ff"}
VDDFIT_KEYS = {"sweep", "step", "fit", "flavours"}
SRBDHF_KEYS = {"short", "long", "monte_carlo"}
VDDFIT_CHECKED = (0.45, 1.0)    # V, the voltages where the fitted line delay must hold
VDDFIT_END_STAGES = 4           # stages at each end of the line that the stage delays leave out
VDD_RANGE = (0.3, 1.0)
NAME_CHARACTERS = 64
TOOL_FOLDERS = ("runs", "kit", "signoff")   # build/ folders of afmatch's runs and kit copies, and of signoff
MAX_LENGTH = 64             # stages in a line or a benchmark path; see doc/request.rst
MIN_STEP = 0.01             # V, the VDD sweep's finest step
# each end of the skew window, swept PAST times beyond, must fit in the longest transient that afmatch runs
MAX_SKEW_PS = characterise.LIMIT_NS * 1e3 / (1 + sweep.PAST)
CHAIN_PINS = ("A", "B")
JOINS = ("NAND2xp5", "NOR2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5")


class RequestError(Exception):
    pass


def volts(value):
    """A voltage as requested or swept: requests hold voltages to 4 decimals, printed here with at least 2, so
    0.7 is 0.70 and 0.475 is 0.475."""
    text = f"{value:.4f}".rstrip("0")
    return text + "0" * max(0, 2 - len(text.split(".")[1]))


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.corner}_{volts(self.vdd)}".replace(".", "p")


@dataclasses.dataclass(frozen=True)
class Line:
    length: int
    drive: str
    chain_pin: str
    join: str

    @property
    def chain_cell(self):
        return f"NAND2{self.drive}"


@dataclasses.dataclass(frozen=True)
class VddFit:
    sweep: tuple                    # V, every swept voltage
    fit: tuple                      # V, the voltages that the fit uses
    flavours: tuple


@dataclasses.dataclass(frozen=True)
class Srbdhf:
    short: int                      # NAND2 stages of the short logic path
    long: int                       # of the long logic path
    monte_carlo: "Point"            # where the setup margin's Monte Carlo runs


@dataclasses.dataclass(frozen=True)
class Spread:
    sigmas: tuple                   # of Vthn (V), |Vthp| (V) and L (m)
    correlations: tuple             # in SPREAD_CORRELATIONS order
    seed: int
    slew: float = None              # ps, the req_in edge of the sigma study; None without a [sigma] table
    load: float = None              # fF on req_out

    def covariance(self):
        sigmas = np.array(self.sigmas, float)
        return correlation_matrix(self.correlations) * np.outer(sigmas, sigmas)


def correlation_matrix(correlations):
    first, second, third = correlations
    return np.array([[1.0, first, second], [first, 1.0, third], [second, third, 1.0]])


@dataclasses.dataclass(frozen=True)
class Request:
    name: str
    flavour: str
    cells: tuple                    # kit cells asked for by name, and those of the macro
    points: tuple
    path: Path
    line: Line = None               # the macro, when the request has one
    skew_window: tuple = None       # ps, join minus request arrival
    mis_gates: tuple = ()           # join gates whose skew is swept
    mis_reduced: tuple = ()         # of those, the ones swept at the first, middle and last slew and load only
    join_slew_limit: float = None   # ps, the slowest join-pin edge of the late and early views
    mis_points: tuple = ()          # points where the skew sweep and the views run; the first point by default
    vddfit: "VddFit" = None         # the delay-against-VDD study, when asked for
    spread: "Spread" = None         # spread and seed of the sigma study and the SRBDHF benchmark
    srbdhf: "Srbdhf" = None         # the SRBDHF benchmark, when asked for

    @property
    def sigma_study(self):
        return self.spread is not None and self.spread.slew is not None

    @property
    def views(self):
        """Whether the late and early macro views are asked for: the macro's join gate is swept."""
        return self.line is not None and self.line.join in self.mis_gates

    def cell_names(self):
        return [kit.cell_name(cell, self.flavour) for cell in self.cells]


def _fail(path, key, message):
    raise RequestError(f"{path}: {key}: {message}")


def load(path):
    """A checked request. Every fault is found before anything is written."""
    path = Path(path)
    return parse(read(path), path)


def read(path):
    """The request file's TOML, without checks."""
    try:
        text = Path(path).read_text()
        if text.startswith("\ufeff"):
            raise RequestError(f"{path}: begins with a UTF-8 byte-order mark, which TOML does not allow; save the "
                               f"file as UTF-8 without one")
        return tomllib.loads(text)
    except FileNotFoundError:
        raise RequestError(f"{path}: no such request file")
    except IsADirectoryError:
        raise RequestError(f"{path}: is a folder; give the request file")
    except UnicodeDecodeError as error:
        raise RequestError(f"{path}: byte 0x{error.object[error.start]:02x} at offset {error.start} is not UTF-8; "
                           f"a request is UTF-8 text")
    except OSError as error:
        raise RequestError(f"{path}: cannot be read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise RequestError(f"{path}: not valid TOML ({error})")


def parse(data, path):
    """The checked request of a TOML table read from path, which the messages name."""
    path = Path(path)
    needed = f"a request needs {', '.join(REQUIRED)}, and cells, the macro keys or both (doc/request.rst)"
    if not data:
        raise RequestError(f"{path}: holds no keys; {needed}")
    for key in sorted(set(data) - KEYS - CELL_KEYS - MACRO_KEYS - MIS_KEYS - STUDY_KEYS):
        _fail(path, key, "unknown key")
    for key in REQUIRED:
        if key not in data:
            _fail(path, key, f"missing; {needed}")
    if MACRO_KEYS & set(data):
        for key in sorted(MACRO_KEYS - set(data)):
            _fail(path, key, f"missing; a macro needs {', '.join(sorted(MACRO_KEYS))}")
    elif "cells" not in data:
        _fail(path, "cells", "missing; a request names kit cells, a macro, or both")

    name = data["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        _fail(path, "name", f"{_short(name)} must be letters, digits and underscores")
    if len(name) > NAME_CHARACTERS:
        _fail(path, "name", f"{_short(name)} has {len(name)} characters; a name has at most {NAME_CHARACTERS}")
    if name.lower() in TOOL_FOLDERS:
        _fail(path, "name", f"{name!r} is a folder that afmatch or signoff writes in build/ "
                            f"({', '.join(TOOL_FOLDERS)}); choose another name")
    if data["kit"] != kit.KIT:
        _fail(path, "kit", f"{data['kit']!r} is not a kit on this machine; the only one is {kit.KIT!r}")
    flavour = data["flavour"]
    if not isinstance(flavour, str):
        _fail(path, "flavour", f"{flavour!r} must be one flavour name, one of {', '.join(kit.FLAVOURS)}")
    if flavour not in kit.FLAVOURS:
        _fail(path, "flavour", f"{flavour!r} is not one of {', '.join(kit.FLAVOURS)}")
    kit.require_netlist(flavour)

    cells = data.get("cells", [])
    if not isinstance(cells, list) or "cells" in data and not cells or not all(isinstance(cell, str) for cell in cells):
        _fail(path, "cells", "must be a list of kit cell names without the suffix")
    for cell in cells:
        if kit.SUFFIX in cell or not kit.has_netlist(kit.cell_name(cell, flavour), flavour):
            _fail(path, "cells", f"{cell!r} is not a cell of the kit in flavour {flavour}")
    line = _line(path, data, flavour) if MACRO_KEYS & set(data) else None
    if line:
        cells = [*cells, *(cell for cell in (line.chain_cell, line.join) if cell not in cells)]

    corners = data["corners"]
    if not isinstance(corners, list) or not corners:
        _fail(path, "corners", "must be a list of corner names")
    for corner in corners:
        if not isinstance(corner, str):
            _fail(path, "corners", f"{corner!r} must be a corner name, one of {', '.join(kit.CORNERS)}")
        if corner not in kit.CORNERS:
            _fail(path, "corners", f"{corner!r} is not one of {', '.join(kit.CORNERS)}")
    for corner in corners:
        if corners.count(corner) > 1:
            _fail(path, "corners", f"{corner!r} is listed {corners.count(corner)} times; list each corner once")
    kit.require_models(corners)

    voltages = data["vdd"]
    if not isinstance(voltages, dict):
        _fail(path, "vdd", "must be a table of voltage lists by corner")
    for corner in sorted(set(voltages) - set(corners)):
        _fail(path, f"vdd.{corner}", "names a corner that corners does not list")
    points = []
    for corner in corners:
        values = voltages.get(corner)
        if corner not in voltages:
            _fail(path, f"vdd.{corner}", f"missing; every corner of corners needs a list of voltages, such as "
                                         f"{corner} = [{kit.CORNERS[corner].vdd:.2f}]")
        if not isinstance(values, list):
            _fail(path, f"vdd.{corner}", f"{_short(values)} must be a list of voltages, such as {corner} = "
                                         f"[{kit.CORNERS[corner].vdd:.2f}]")
        if not values:
            _fail(path, f"vdd.{corner}", "must list at least one voltage")
        for value in values:
            if not _number(value):
                _fail(path, f"vdd.{corner}", f"{_short(value)} is not a finite number; a voltage must be a number "
                                             f"of volts")
            if not VDD_RANGE[0] <= value <= VDD_RANGE[1]:
                _fail(path, f"vdd.{corner}", f"{value!r} V lies outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
            point = Point(corner, round(float(value), 4), kit.CORNERS[corner].temp)
            if point in points:
                _fail(path, f"vdd.{corner}", f"{volts(point.vdd)} V is listed twice; list each voltage once")
            points.append(point)

    window, gates, reduced = _mis(path, data, line)
    limit = _join_slew_limit(path, data, line, gates, reduced, flavour, corners)
    mis_points = _mis_points(path, data, points) if gates else ()
    vddfit = _vddfit(path, data["vddfit"], line, flavour) if "vddfit" in data else None
    spread = _spread(path, data, line, flavour, points) if {"spread", "seed", "sigma"} & set(data) else None
    srbdhf = _srbdhf(path, data, line, points, vddfit, spread) if "srbdhf" in data else None
    return Request(name, flavour, tuple(dict.fromkeys(cells)), tuple(points), path, line, window, gates, reduced,
                   limit, mis_points, vddfit, spread, srbdhf)


def _srbdhf(path, data, line, points, vddfit, spread):
    """The benchmark's two logic paths and the point of its Monte Carlo. The line is the macro."""
    table = data["srbdhf"]
    if not isinstance(table, dict):
        _fail(path, "srbdhf", "must be a table with short, long and monte_carlo")
    for key in sorted(set(table) - SRBDHF_KEYS):
        _fail(path, f"srbdhf.{key}", "unknown key")
    for key in sorted(SRBDHF_KEYS - set(table)):
        _fail(path, f"srbdhf.{key}", "missing")
    if line is None:
        _fail(path, "srbdhf", "the benchmark's delay line is the macro and needs the macro keys")
    if vddfit is None:
        _fail(path, "srbdhf", "the benchmark's model margins need a [vddfit] table")
    if spread is None:
        _fail(path, "srbdhf", "the benchmark's margin sigmas and yields need spread and seed")
    for key in ("short", "long"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            _fail(path, f"srbdhf.{key}", f"{_short(value)} must be a whole number of stages, at least 1")
        if value > MAX_LENGTH:
            _fail(path, f"srbdhf.{key}", f"{_short(value)} stages is more than {MAX_LENGTH}, the longest path that "
                                         f"afmatch runs (doc/request.rst)")
    if table["short"] > table["long"]:
        _fail(path, "srbdhf.short", f"{table['short']} stages is longer than the long path's {table['long']}")
    labels = {point.label: point for point in points}
    if not isinstance(table["monte_carlo"], str) or table["monte_carlo"] not in labels:
        _fail(path, "srbdhf.monte_carlo", f"{table['monte_carlo']!r} is not a point of the request "
                                          f"({', '.join(labels)})")
    return Srbdhf(table["short"], table["long"], labels[table["monte_carlo"]])


def _spread(path, data, line, flavour, points):
    """The spreads and correlations of the sigma study, its seed, and the slew and load where it runs. ASAP7 ships
    no statistics, so every value is the user's."""
    for key in ("spread", "seed"):
        if key not in data:
            _fail(path, key, "missing; spread and seed come together")
    if line is None:
        _fail(path, "spread", "the sigma study and the benchmark time the macro and need the macro keys")
    table = data["spread"]
    if not isinstance(table, dict):
        _fail(path, "spread", "must be a table of sigmas and correlations")
    for key in sorted(set(table) - set(SPREAD_SIGMAS) - set(SPREAD_CORRELATIONS)):
        _fail(path, f"spread.{key}", "unknown key")
    for key in [*SPREAD_SIGMAS, *SPREAD_CORRELATIONS]:
        if key not in table:
            _fail(path, f"spread.{key}", "missing")
        if not _number(table[key]):
            _fail(path, f"spread.{key}", f"{_short(table[key])} must be a finite number")
    for key in SPREAD_SIGMAS:
        if table[key] < 0:
            _fail(path, f"spread.{key}", f"{table[key]!r} is a negative sigma")
    for key in SPREAD_CORRELATIONS:
        if not -1 <= table[key] <= 1:
            _fail(path, f"spread.{key}", f"{table[key]!r} lies outside -1 to 1")
    correlations = tuple(float(table[key]) for key in SPREAD_CORRELATIONS)
    sigmas = tuple(float(table[key]) for key in SPREAD_SIGMAS)
    # A parameter without spread drops out of the covariance, so only the others' correlations must fit together.
    varied = [index for index, sigma in enumerate(sigmas) if sigma > 0]
    matrix = correlation_matrix(correlations)[np.ix_(varied, varied)]
    if varied and np.linalg.eigvalsh(matrix).min() < -1e-9:
        _fail(path, "spread", f"the correlations {', '.join(SPREAD_CORRELATIONS)} do not form a positive "
                              f"semidefinite matrix")

    seed = data["seed"]
    if not isinstance(seed, int) or not _number(seed) or seed < 0:
        _fail(path, "seed", f"{_short(seed)} must be a whole number from 0 to {2 ** 63 - 1}")
    if "sigma" not in data:
        if "srbdhf" not in data:
            _fail(path, "sigma", "missing; spread and seed serve the sigma study, which needs it, or the benchmark")
        return Spread(sigmas, correlations, seed)
    point = data["sigma"]
    if not isinstance(point, dict):
        _fail(path, "sigma", "must be a table with slew_ps and load_ff")
    for key in sorted(set(point) - SIGMA_KEYS):
        _fail(path, f"sigma.{key}", "unknown key")
    corner = points[0].corner
    chain = kit.find_cell(line.chain_cell, flavour, corner)
    slews, loads = (sorted(float(value) for value in index)
                    for index in chain.header.templates[chain.arc(line.chain_pin).template])
    for key, index in (("slew_ps", slews), ("load_ff", loads)):
        value = point.get(key)
        if value is None:
            _fail(path, f"sigma.{key}", "missing")
        if not _number(value) or not index[0] <= value <= index[-1]:
            _fail(path, f"sigma.{key}", f"{_short(value)} must be a finite number within the macro's grid, "
                                        f"{index[0]:g} to {index[-1]:g}")
    return Spread(sigmas, correlations, seed, float(point["slew_ps"]), float(point["load_ff"]))


def _number(value):
    """A finite TOML number: a float that is neither nan nor infinite, or an integer in TOML's 64-bit range."""
    if isinstance(value, bool):
        return False
    if isinstance(value, int):
        return -2 ** 63 <= value < 2 ** 63
    return isinstance(value, float) and math.isfinite(value)


def _short(value):
    """A value as a message quotes it, cut to 40 characters."""
    text = repr(value)
    return text if len(text) <= 40 else f"{text[:37]}..."


def _vddfit(path, table, line, flavour):
    """The swept voltages from the first to the last in steps, the fit voltages among them, and the flavours."""
    if not isinstance(table, dict):
        _fail(path, "vddfit", "must be a table with sweep, step and fit")
    for key in sorted(set(table) - VDDFIT_KEYS):
        _fail(path, f"vddfit.{key}", "unknown key")
    for key in sorted({"sweep", "step", "fit"} - set(table)):
        _fail(path, f"vddfit.{key}", "missing")
    if line is None:
        _fail(path, "vddfit", "the VDD fit sweeps the macro's line and needs the macro keys")
    if line.length < 2 * VDDFIT_END_STAGES + 2:
        _fail(path, "vddfit", f"the stage delays leave out {VDDFIT_END_STAGES} stages at each end, so the line "
                              f"needs at least {2 * VDDFIT_END_STAGES + 2} stages, not {line.length}")

    bounds = table["sweep"]
    if not isinstance(bounds, list) or len(bounds) != 2 or not all(_number(value) for value in bounds) \
            or not bounds[0] < bounds[1]:
        _fail(path, "vddfit.sweep", f"{_short(bounds)} must be the first and last voltage, finite numbers, the "
                                    f"first the lower")
    for value in bounds:
        if not VDD_RANGE[0] <= value <= VDD_RANGE[1]:
            _fail(path, "vddfit.sweep", f"{value!r} V lies outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    step = table["step"]
    if not _number(step) or step <= 0:
        _fail(path, "vddfit.step", f"{_short(step)} must be a positive finite number of volts")
    if step < MIN_STEP:
        _fail(path, "vddfit.step", f"{step!r} V is finer than {MIN_STEP} V, the finest step of the sweep, which "
                                   f"runs the whole line at each voltage")
    count = (bounds[1] - bounds[0]) / step
    if abs(count - round(count)) > 1e-6:
        _fail(path, "vddfit.step", f"{step!r} V does not divide {bounds[0]} to {bounds[1]} V")
    sweep = tuple(round(bounds[0] + index * step, 4) for index in range(round(count) + 1))
    if sweep[0] > VDDFIT_CHECKED[0] + 1e-9 or sweep[-1] < VDDFIT_CHECKED[1] - 1e-9:
        _fail(path, "vddfit.sweep", f"must reach from {VDDFIT_CHECKED[0]} to {VDDFIT_CHECKED[1]} V, where the "
                                    f"fitted line delay is checked")

    fit = table["fit"]
    if not isinstance(fit, list) or not all(_number(value) for value in fit):
        _fail(path, "vddfit.fit", f"{_short(fit)} must be a list of voltages, finite numbers")
    for value in fit:
        if not VDD_RANGE[0] <= value <= VDD_RANGE[1]:
            _fail(path, "vddfit.fit", f"{value!r} V lies outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
        if not any(abs(value - swept) < 1e-6 for swept in sweep):
            _fail(path, "vddfit.fit", f"{value!r} V is not a voltage of the sweep")
    fit = tuple(sorted({round(float(value), 4) for value in fit}))
    if len(fit) < 3:
        _fail(path, "vddfit.fit", f"needs at least three different voltages for five parameters over two edges, "
                                  f"not {len(fit)}")

    flavours = table.get("flavours", [flavour])
    if not isinstance(flavours, list) or not flavours or not all(isinstance(name, str) for name in flavours) \
            or len(set(flavours)) != len(flavours):
        _fail(path, "vddfit.flavours", f"{flavours!r} must list flavour names, each once")
    for name in flavours:
        if name not in kit.FLAVOURS:
            _fail(path, "vddfit.flavours", f"{name!r} is not one of {', '.join(kit.FLAVOURS)}")
        for cell in (line.chain_cell, line.join):
            if not kit.has_netlist(kit.cell_name(cell, name), name):
                _fail(path, "vddfit.flavours", f"{cell} is not a cell of the kit in flavour {name}")
    return VddFit(sweep, fit, tuple(flavours))


def _mis(path, data, line):
    if not MIS_KEYS & set(data):
        return None, (), ()
    if line is None:
        _fail(path, "mis_gates", "a skew sweep needs the macro keys, whose chain drives the request input")
    if "mis_gates" not in data:
        given = ", ".join(sorted(MIS_KEYS & set(data)))
        verb = "serves" if len(MIS_KEYS & set(data)) == 1 else "serve"
        _fail(path, "mis_gates", f"missing; {given} {verb} the skew sweep, which needs the join gates to sweep, from "
                                 f"{', '.join(JOINS)}")
    gates = data["mis_gates"]
    if not isinstance(gates, list) or not gates or any(gate not in JOINS for gate in gates):
        _fail(path, "mis_gates", f"{_short(gates)} must list join gates from {', '.join(JOINS)}")
    if "skew_window_ps" not in data:
        _fail(path, "skew_window_ps", "missing; the skew sweep needs the stated window in ps, join minus request "
                                      "arrival, such as [-40, 40]")
    window = data["skew_window_ps"]
    if not isinstance(window, list) or len(window) != 2 or not all(_number(value) for value in window) \
            or not window[0] < 0 < window[1]:
        _fail(path, "skew_window_ps", f"{_short(window)} must be two finite numbers, the first below zero and the "
                                      f"second above")
    if max(-window[0], window[1]) > MAX_SKEW_PS:
        _fail(path, "skew_window_ps", f"{_short(window)} reaches past {MAX_SKEW_PS:.1f} ps; the sweep runs "
                                      f"{sweep.PAST:g} times past each end, and a run lasts at most "
                                      f"{characterise.LIMIT_NS:g} ns")
    reduced = data.get("mis_reduced", [])
    if not isinstance(reduced, list) or any(gate not in gates for gate in reduced):
        _fail(path, "mis_reduced", f"{reduced!r} must list gates of mis_gates")
    return (float(window[0]), float(window[1])), tuple(gates), tuple(reduced)


def _mis_points(path, data, points):
    """The points of the skew sweep, by label, in the request's order of points."""
    labels = {point.label: point for point in points}
    names = data.get("mis_points", [points[0].label])
    if not isinstance(names, list) or not names or any(not isinstance(name, str) for name in names):
        _fail(path, "mis_points", f"{names!r} must list points of the request by label ({', '.join(labels)})")
    for name in names:
        if name not in labels:
            _fail(path, "mis_points", f"{name!r} is not a point of the request ({', '.join(labels)})")
        if names.count(name) > 1:
            _fail(path, "mis_points", f"{name!r} is listed {names.count(name)} times; list each point once")
    return tuple(point for point in points if point.label in names)


def _join_slew_limit(path, data, line, gates, reduced, flavour, corners):
    """The late and early views are asked for when the macro's join gate is in mis_gates; they then need the join
    gate's full grid and a join-pin slew limit from the chain cell's slew index at every corner."""
    limit = data.get("join_slew_limit_ps")
    if line is None or line.join not in gates:
        if limit is not None:
            _fail(path, "join_slew_limit_ps", "is for the late and early views, which need the macro's join gate "
                                              "in mis_gates")
        return None
    if line.join in reduced:
        _fail(path, "mis_reduced", f"{line.join} is the macro's join gate, whose late and early views need the "
                                   f"full grid")
    if limit is None:
        _fail(path, "join_slew_limit_ps", f"missing; the late and early views of the {line.join} join need it")
    for corner in corners:
        chain = kit.find_cell(line.chain_cell, flavour, corner)
        slews = [float(value) for value in chain.header.templates[chain.arc(line.chain_pin).template][0]]
        if not _number(limit) or float(limit) not in slews:
            _fail(path, "join_slew_limit_ps", f"{_short(limit)} is not a value of the slew index of "
                                              f"{kit.cell_name(line.chain_cell, flavour)} at {corner} "
                                              f"({', '.join(f'{value:g}' for value in slews)} ps)")
    return float(limit)


def _line(path, data, flavour):
    length = data["length"]
    if isinstance(length, bool) or not isinstance(length, int) or length < 1:
        _fail(path, "length", f"{_short(length)} must be a whole number of stages, at least 1")
    if length > MAX_LENGTH:
        _fail(path, "length", f"{_short(length)} stages is more than {MAX_LENGTH}, the longest line that afmatch runs "
                              f"(doc/request.rst)")
    drive = data["drive"]
    if not isinstance(drive, str) or not re.fullmatch(r"x[0-9p]+", drive) \
            or not kit.has_netlist(kit.cell_name(f"NAND2{drive}", flavour), flavour):
        _fail(path, "drive", f"{drive!r} is not a NAND2 drive of the kit in flavour {flavour}")
    chain_pin = data["chain_pin"]
    if chain_pin not in CHAIN_PINS:
        _fail(path, "chain_pin", f"{chain_pin!r} is not one of {', '.join(CHAIN_PINS)}")
    join = data["join"]
    if join not in JOINS:
        _fail(path, "join", f"{join!r} is not one of {', '.join(JOINS)}")
    if not kit.has_netlist(kit.cell_name(join, flavour), flavour):
        _fail(path, "join", f"{join!r} is not a cell of the kit in flavour {flavour}")
    return Line(length, drive, chain_pin, join)
