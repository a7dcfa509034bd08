import dataclasses
import re
import tomllib
from pathlib import Path

from . import kit

KEYS = {"name", "kit", "flavour", "cells", "corners", "vdd"}
VDD_RANGE = (0.3, 1.0)


class RequestError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.corner}_{self.vdd:.2f}".replace(".", "p")


@dataclasses.dataclass(frozen=True)
class Request:
    name: str
    flavour: str
    cells: tuple
    points: tuple
    path: Path

    def cell_names(self):
        return [kit.cell_name(cell, self.flavour) for cell in self.cells]


def _fail(path, key, message):
    raise RequestError(f"{path}: {key}: {message}")


def load(path):
    """A checked request. Every fault is found before anything is written."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RequestError(f"{path}: no such request file")
    except tomllib.TOMLDecodeError as error:
        raise RequestError(f"{path}: not valid TOML ({error})")

    for key in sorted(set(data) - KEYS):
        _fail(path, key, "unknown key")
    for key in sorted(KEYS - set(data)):
        _fail(path, key, "missing")

    name = data["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        _fail(path, "name", f"{name!r} must be letters, digits and underscores")
    if data["kit"] != kit.KIT:
        _fail(path, "kit", f"{data['kit']!r} is not a kit on this machine; the only one is {kit.KIT!r}")
    flavour = data["flavour"]
    if flavour not in kit.FLAVOURS:
        _fail(path, "flavour", f"{flavour!r} is not one of {', '.join(kit.FLAVOURS)}")

    cells = data["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        _fail(path, "cells", "must be a list of kit cell names without the suffix")
    for cell in cells:
        if kit.SUFFIX in cell or not kit.has_netlist(kit.cell_name(cell, flavour), flavour):
            _fail(path, "cells", f"{cell!r} is not a cell of the kit in flavour {flavour}")

    corners = data["corners"]
    if not isinstance(corners, list) or not corners:
        _fail(path, "corners", "must be a list of corner names")
    for corner in corners:
        if corner not in kit.CORNERS:
            _fail(path, "corners", f"{corner!r} is not one of {', '.join(kit.CORNERS)}")

    voltages = data["vdd"]
    if not isinstance(voltages, dict):
        _fail(path, "vdd", "must be a table of voltage lists by corner")
    for corner in sorted(set(voltages) - set(corners)):
        _fail(path, f"vdd.{corner}", "names a corner that corners does not list")
    points = []
    for corner in corners:
        values = voltages.get(corner)
        if not isinstance(values, list) or not values:
            _fail(path, f"vdd.{corner}", "must list at least one voltage")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not VDD_RANGE[0] <= value <= VDD_RANGE[1]:
                _fail(path, f"vdd.{corner}", f"{value!r} V lies outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
            points.append(Point(corner, round(float(value), 4), kit.CORNERS[corner].temp))

    return Request(name, flavour, tuple(cells), tuple(points), path)
