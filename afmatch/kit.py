import copy
import dataclasses
import functools
import gzip
import os
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import tables, tools

KIT = "asap7"
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
FAMILIES = ("SIMPLE", "AO", "OA", "INVBUF")
SUFFIX = "_ASAP7_75t_"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "TT", 0.70, 25.0),
    "ff": Corner("ff", "FF", 0.77, 0.0),
    "ss": Corner("ss", "SS", 0.63, 100.0),
}

HEADER_KEYS = (
    "time_unit", "capacitive_load_unit", "nom_voltage", "nom_temperature", "slew_derate_from_library",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def netlist_path(flavour):
    return pdk_root() / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"


def model_path(corner):
    return pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{CORNERS[corner].process}.pm"


def osdi_path():
    return pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def _require(path, variable, root):
    if not Path(path).is_file():
        raise KitError(f"{variable} is {root}, which holds no ASAP7 kit: {path} is missing")


def require_netlist(flavour):
    _require(netlist_path(flavour), "PDK_ROOT", pdk_root())


def require_models(corners):
    for path in [*(model_path(corner) for corner in corners), osdi_path()]:
        _require(path, "PDK_ROOT", pdk_root())


def cell_name(base, flavour):
    return f"{base}{SUFFIX}{flavour}"


def liberty_files(flavour, corner, families=FAMILIES):
    """The kit's NLDM files of one flavour and corner, by their real paths. Two names can lead to one file."""
    folder = flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
    found = {}
    for family in families:
        pattern = f"asap7sc7p5t_{family}_{FLAVOURS[flavour]}_{CORNERS[corner].process}_nldm_*.lib*"
        for path in sorted(folder.glob(pattern)):
            found.setdefault(path.resolve(), None)
    if not found:
        raise KitError(f"no kit Liberty for flavour {flavour} at corner {corner} in {folder}")
    return list(found)


# LIBERTY TEXT

@functools.lru_cache(maxsize=None)
def _text(real_path):
    path = Path(real_path)
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as stream:
        return stream.read()


def read_count():
    return _text.cache_info().misses


def _group_end(text, start):
    depth = 0
    for at in range(text.index("{", start), len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return at + 1
    raise KitError("unbalanced braces in a kit Liberty group")


def _header_text(text, path):
    start = text.find("library (")
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    if start < 0 or not first_cell:
        raise KitError(f"{path}: no library group or no cell")
    return text[start:first_cell.start()]


def _cell_text(text, name):
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)", text, re.M)
    if not match:
        return None
    return text[match.start():_group_end(text, match.start())]


# HEADER

@dataclasses.dataclass
class Waveform:
    name: str
    slews: np.ndarray      # index_1, library time unit
    levels: np.ndarray     # index_2, share of the swing
    times: np.ndarray      # values, library time unit

    def time_at(self, slew, level):
        """Bilinear lookup of the time at which the edge reaches a share of its swing, linear past the last slew."""
        return float(tables.bilinear(self.slews, self.levels, self.times, slew, level))

    def points(self, slew):
        """The edge at one slew as (time, share of swing) pairs, time in the library unit."""
        return [(self.time_at(slew, level), float(level)) for level in self.levels]


@dataclasses.dataclass
class Header:
    path: Path
    text: str
    time_unit: float
    cap_unit: float
    nom_voltage: float
    nom_temperature: float
    slew_derate: float
    thresholds: dict        # input/output/lower/upper -> {rise, fall} as a share of the swing
    waveforms: dict         # name -> Waveform, "" for the default
    templates: dict         # name -> (index_1, index_2)
    operating_conditions: dict


def _number(value):
    return float(str(value).strip('"'))


def _unit(value, path):
    text = str(value).strip('"').lower()
    if isinstance(value, list):
        scale, unit = value
        return float(scale) * UNITS[str(unit).strip('"').lower()]
    match = re.fullmatch(r"([0-9.]+)\s*([a-z]+)", text)
    if not match or match[2] not in UNITS:
        raise KitError(f"{path}: unit {value} is not understood")
    return float(match[1]) * UNITS[match[2]]


def _array(group, key):
    return np.array(group.get_array(key), dtype=float).reshape(-1)


def parse_header(text, path):
    """The parts of a kit header that characterisation needs. A missing one is an error that names it."""
    library = parse_liberty(text + "\n}\n")
    missing = [key for key in HEADER_KEYS if library.get(key) is None]
    if missing:
        raise KitError(f"{path}: the header has no {', '.join(missing)}")

    thresholds = {}
    for kind, key in (("input", "input_threshold_pct_{}"), ("output", "output_threshold_pct_{}"),
                      ("lower", "slew_lower_threshold_pct_{}"), ("upper", "slew_upper_threshold_pct_{}")):
        thresholds[kind] = {edge: _number(library[key.format(edge)]) / 100 for edge in ("rise", "fall")}

    waveforms = {}
    for group in library.get_groups("normalized_driver_waveform"):
        name = str(group.get("driver_waveform_name") or "").strip('"')
        times = np.array(group.get_array("values"), dtype=float)
        slews, levels = _array(group, "index_1"), _array(group, "index_2")
        if times.shape != (len(slews), len(levels)):
            raise KitError(f"{path}: driver waveform {name or '(default)'} has a table of the wrong shape")
        waveforms[name] = Waveform(name, slews, levels, times)
    if not waveforms:
        raise KitError(f"{path}: the header has no normalized_driver_waveform")

    templates = {}
    for group in library.get_groups("lu_table_template"):
        if group.get("index_1") is not None and group.get("index_2") is not None:
            templates[str(group.args[0]).strip('"')] = (_array(group, "index_1"), _array(group, "index_2"))
    if not templates:
        raise KitError(f"{path}: the header has no two-axis lu_table_template")

    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"{path}: the header has no operating_conditions")
    condition = conditions[0]
    operating = {"name": str(condition.args[0]).strip('"'), "process": _number(condition["process"]),
                 "temperature": _number(condition["temperature"]), "voltage": _number(condition["voltage"])}

    return Header(
        path=Path(path), text=text,
        time_unit=_unit(library["time_unit"], path), cap_unit=_unit(library["capacitive_load_unit"], path),
        nom_voltage=_number(library["nom_voltage"]), nom_temperature=_number(library["nom_temperature"]),
        slew_derate=_number(library["slew_derate_from_library"]),
        thresholds=thresholds, waveforms=waveforms, templates=templates, operating_conditions=operating,
    )


@functools.lru_cache(maxsize=None)
def header(real_path):
    path = Path(real_path)
    return parse_header(_header_text(_text(path), path), path)


# MERGED HEADER

MERGED_GROUPS = ("lu_table_template", "normalized_driver_waveform")


def _header_groups(text, kind):
    """(name, text) of each group of one kind in a header, a driver waveform named by its driver_waveform_name
    and the default one by an empty name. The text runs from the start of the group's line to its brace."""
    found = []
    for match in re.finditer(rf"^[ \t]*{kind}\s*\(([^)]*)\)\s*\{{", text, re.M):
        body = text[match.start():_group_end(text, match.start())]
        if kind == "normalized_driver_waveform":
            named = re.search(r"\bdriver_waveform_name\s*:\s*\"?([^\";]*)\"?\s*;", body)
            name = named[1].strip() if named else ""
        else:
            name = match[1].strip().strip('"')
        found.append((name, body))
    return found


def _group_content(body):
    """A group's arguments and attributes, number lists as floats, so that layout does not count."""
    group = parse_liberty("library (cut) {\n" + body + "\n}\n").groups[0]
    content = []
    for attribute in group.attributes:
        value = attribute.value
        if isinstance(value, list):
            words = [word.strip() for item in value for word in str(item).strip('"').split(",")]
            try:
                value = tuple(float(word) for word in words)
            except ValueError:
                value = tuple(words)
        else:
            value = str(value).strip('"')
        content.append((attribute.name, value))
    return tuple(str(arg).strip('"') for arg in group.args), tuple(sorted(content))


def _max_transition(text):
    found = re.search(r"\bdefault_max_transition\s*:\s*([^;]+);", text)
    return _number(found[1]) if found else None


def merge_headers(parts):
    """One header from the headers of several kit files, given as (path, header text) in order. It is the first
    file's, with every lu_table_template and normalized_driver_waveform group of the others that it lacks, and
    the smallest default_max_transition. Two groups of one name must be equal."""
    first_path, first_text = parts[0]
    text = first_text
    seen = {kind: {name: (first_path, _group_content(body)) for name, body in _header_groups(first_text, kind)}
            for kind in MERGED_GROUPS}
    added = {kind: [] for kind in MERGED_GROUPS}

    # groups of the later files
    for path, other in parts[1:]:
        for kind in MERGED_GROUPS:
            for name, body in _header_groups(other, kind):
                content = _group_content(body)
                if name not in seen[kind]:
                    seen[kind][name] = (path, content)
                    added[kind].append(body)
                elif seen[kind][name][1] != content:
                    raise KitError(f"{kind} {name or '(default)'} differs between {seen[kind][name][0]} and {path}")

    # each kind goes after the last group of its kind in the first header, the later place first
    places = []
    for kind in MERGED_GROUPS:
        if added[kind]:
            last = list(re.finditer(rf"^[ \t]*{kind}\s*\(", text, re.M))
            if not last:
                raise KitError(f"{first_path}: the header has no {kind} to merge beside")
            places.append((_group_end(text, last[-1].start()), "".join("\n" + body for body in added[kind])))
    for at, insert in sorted(places, reverse=True):
        text = text[:at] + insert + text[at:]

    # smallest default_max_transition
    limits = [limit for limit in (_max_transition(part) for _, part in parts) if limit is not None]
    if limits:
        smallest = f"{min(limits):g}"
        if _max_transition(text) is None:
            text = text.replace("{\n", "{\n" + f"  default_max_transition : {smallest};\n", 1)
        else:
            text = re.sub(r"(\bdefault_max_transition\s*:\s*)[^;]+;", rf"\g<1>{smallest};", text, count=1)
    return parse_header(text, first_path)


def merged_header(paths):
    """The header for a library whose cells come from the given kit files, the first file's unchanged where
    there is only one."""
    files = list(dict.fromkeys(Path(path) for path in paths))
    if len(files) == 1:
        return header(files[0])
    return merge_headers([(path, _header_text(_text(path), path)) for path in files])


# CELLS

@dataclasses.dataclass
class Arc:
    related: str
    sense: str
    template: str
    slews: np.ndarray
    loads: np.ndarray
    when: str = ""


@dataclasses.dataclass
class Cell:
    name: str
    flavour: str
    corner: str
    path: Path
    area: float
    inputs: list
    output: str
    function: str
    arcs: list
    waveform_rise: str
    waveform_fall: str
    pg_pins: dict

    @property
    def header(self):
        return header(self.path)

    def arc(self, related):
        plain = [arc for arc in self.arcs if arc.related == related and not arc.when]
        return plain[0] if plain else [arc for arc in self.arcs if arc.related == related][0]


def _strip(value):
    return str(value).strip('"') if value is not None else ""


def parse_cell(text, name, flavour, corner, path):
    wrapper = parse_liberty("library (cut) {\n" + text + "\n}\n")
    group = wrapper.get_groups("cell")[0]
    inputs, outputs, function, arcs, waves = [], [], "", [], set()
    for pin in group.get_groups("pin"):
        pin_name = _strip(pin.args[0])
        direction = _strip(pin.get("direction"))
        if direction == "input":
            inputs.append(pin_name)
            waves.add((_strip(pin.get("driver_waveform_rise")), _strip(pin.get("driver_waveform_fall"))))
        elif direction == "output":
            outputs.append(pin_name)
            function = _strip(pin.get("function"))
            for timing in pin.get_groups("timing"):
                table = timing.get_groups("cell_rise")[0]
                template = _strip(table.args[0])
                arcs.append(Arc(_strip(timing.get("related_pin")), _strip(timing.get("timing_sense")), template,
                                _array(table, "index_1"), _array(table, "index_2"), _strip(timing.get("when"))))
    if len(outputs) != 1 or not function:
        raise KitError(f"{path}: {name} must have one output with a function")
    if len(waves) != 1:
        raise KitError(f"{path}: the inputs of {name} name different driver waveforms")
    rise, fall = waves.pop()
    pg_pins = {_strip(pg.args[0]): _strip(pg.get("pg_type")) for pg in group.get_groups("pg_pin")}
    return Cell(name, flavour, corner, Path(path), _number(group["area"]), inputs, outputs[0], function, arcs,
                rise, fall, pg_pins)


@functools.lru_cache(maxsize=None)
def _parsed_cell(name, flavour, corner, path):
    """One cell of one kit file, parsed once per process, or None where the file does not hold it."""
    cell_text = _cell_text(_text(path), name)
    return None if cell_text is None else parse_cell(cell_text, name, flavour, corner, path)


def find_cell(base, flavour, corner):
    """The kit's Liberty view of one cell, from the file that holds it. Each call gets its own copy."""
    name = cell_name(base, flavour)
    for path in liberty_files(flavour, corner):
        if (cell := _parsed_cell(name, flavour, corner, path)) is not None:
            cell = copy.deepcopy(cell)
            head = header(path)
            for arc in cell.arcs:
                if arc.template not in head.templates:
                    raise KitError(f"{path}: {name} names template {arc.template}, which the header lacks")
            for wave in (cell.waveform_rise, cell.waveform_fall):
                if wave not in head.waveforms:
                    raise KitError(f"{path}: {name} names driver waveform {wave}, which the header lacks")
            return cell
    raise KitError(f"the kit has no cell {name} at corner {corner}")


# NETLIST

@functools.lru_cache(maxsize=None)
def _subcircuits(path):
    """Each subcircuit of a kit netlist as its lines, continuation lines joined."""
    lines = []
    _require(path, "PDK_ROOT", pdk_root())
    with open(path) as stream:
        for line in stream:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = []
        if current:
            found[current].append(line)
        if words and words[0].lower() == ".ends":
            current = None
    return found


def has_netlist(name, flavour):
    return name in _subcircuits(netlist_path(flavour))


def ports(name, flavour):
    return _subcircuits(netlist_path(flavour))[name][0].split()[2:]


SHORT_OHMS = 1e-3       # an extracted resistor below this is written as a short


def _ohms(text):
    try:
        return float(text)
    except ValueError:
        return None


def simulation_line(line):
    """One netlist line in the form that ngspice and the OSDI model take."""
    line = re.sub(r"\s\$\S+", "", line).rstrip()
    words = line.split()
    if words and words[0][0] in "Mm":
        # The OSDI model is instantiated with an N device, and BSIM-CMG takes nfin, not W.
        line = "N" + " ".join(word for word in words if not re.match(r"[Ww]=", word))
    elif len(words) == 4 and words[0][0] in "Rr" and _ohms(words[3]) is not None and _ohms(words[3]) < SHORT_OHMS:
        # The extraction leaves 10 micro-ohm resistors in the output net of NAND2xp67 and larger. Their 1e5 S
        # beside the devices' picosiemens leaves ngspice's matrix without usable precision, and chains of those
        # cells stop on "Timestep too small" or take ten times the Newton iterations. A 0 V source is the same short
        # without that conductance. Below 1 milliohm no current in these cells drops 1 microvolt (ngspice's vntol).
        line = f"v{words[0]} {words[1]} {words[2]} 0"
    return line


def write_simulation_copy(name, flavour, folder):
    """The cell and its parasitic subcircuits, ready for ngspice, as build/kit/FLAVOUR/CELL.sp."""
    subcircuits = _subcircuits(netlist_path(flavour))
    if name not in subcircuits:
        raise KitError(f"{netlist_path(flavour)} has no subcircuit {name}")
    parts = [lines for key, lines in subcircuits.items() if key.startswith(f"PM_{name}%")] + [subcircuits[name]]
    text = "\n".join(simulation_line(line) for lines in parts for line in lines if not line.startswith("*")) + "\n"
    path = Path(folder) / flavour / f"{name}.sp"
    if not path.exists() or path.read_text() != text:
        tools.write_atomic(path, text)
    return path


def _flat_cell(name, subcircuits):
    """One cell with each PM_ instance replaced by the elements of its subcircuit. Inside an instance, element
    names take the net's tag as a suffix and internal nodes take it as a prefix, so r1 of PM_CELL%A becomes r1_A
    and its node 27 becomes A_27."""
    lines = []
    for line in subcircuits[name]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if not (words[0][0] in "Xx" and words[-1].startswith("PM_")):
            lines.append(simulation_line(line))
            continue

        definition = subcircuits.get(words[-1])
        inner_ports = definition[0].split()[2:] if definition else []
        if len(inner_ports) != len(words) - 2:
            raise KitError(f"{name}: instance {words[0]} does not match a subcircuit {words[-1]}")
        tag = words[-1].split("%", 1)[1]
        nodes = dict(zip(inner_ports, words[1:-1]))
        for inner in definition[1:-1]:
            parts = simulation_line(inner).split()
            if not parts or inner.startswith("*"):
                continue
            if parts[0][0] not in "RrCcVv" or len(parts) != 4:
                raise KitError(f"{words[-1]}: line {inner.strip()} is not a plain resistor, capacitor or short")
            element, first, second, value = parts
            lines.append(f"{element}_{tag} {nodes.get(first, f'{tag}_{first}')} "
                         f"{nodes.get(second, f'{tag}_{second}')} {value}")
    return lines


def write_path_spice_copy(names, flavour, path):
    """The given cells in one file, parasitics flattened into each cell, for OpenSTA's write_path_spice. Its
    subcircuit reader takes the last word of the line after each X line for a subcircuit name, so the kit's PM_
    instances stop it with error 1605."""
    subcircuits = _subcircuits(netlist_path(flavour))
    for name in names:
        if name not in subcircuits or name.startswith("PM_"):
            raise KitError(f"{netlist_path(flavour)} has no cell {name}")
    text = "\n\n".join("\n".join(_flat_cell(name, subcircuits)) for name in names) + "\n"
    path = Path(path)
    if not path.exists() or path.read_text() != text:
        tools.write_atomic(path, text)
    return path

