import re
from pathlib import Path

import numpy as np

from . import characterise, macro, tools

GENERATOR = "afmatch liberty.py"


def _number(value):
    return f"{value:.6g}"


def _index(values):
    return ", ".join(_number(value) for value in values)


def library_name(prefix, flavour, point):
    return f"afmatch_{prefix}_{flavour}_{point.label}"


def file_name(prefix, flavour, point):
    return f"{prefix}_{flavour}_{point.label}.lib"


def header_text(header, name, point, note):
    """The kit's header with our name, and the supply voltage of the point where it differs from the kit's."""
    text = header.text
    text = re.sub(r"library\s*\([^)]*\)", f"library ({name})", text, count=1)
    text = re.sub(r"^\s*/\*.*?\*/\s*\n", "", text, flags=re.M | re.S)
    text = re.sub(r"^\s*(comment|date|revision)\s*:.*\n", "", text, flags=re.M)
    text = text.replace("{\n", "{\n" + f'  comment : "{note}";\n', 1)
    if abs(point.vdd - header.nom_voltage) > 1e-9:
        volts = _number(point.vdd)
        text = re.sub(r"voltage_map\s*\(\s*VDD\s*,[^)]*\)", f"voltage_map (VDD, {volts})", text)
        text = re.sub(r"(\bnom_voltage\s*:\s*)[^;]+", rf"\g<1>{volts}", text)
        text = re.sub(r"(\n\s*(voltage|vih|vimax|voh|vomax)\s*:\s*)[^;]+", rf"\g<1>{volts}", text)
        old = header.operating_conditions["name"]
        new = f"PVT_{volts.replace('.', 'P')}V_{_number(point.temp)}C"
        text = text.replace(old, new)
    return text


def _table(kind, template, slews, loads, values):
    rows = ", \\\n".join(f'            "{_index(row)}"' for row in values)
    return (f"        {kind} ({template}) {{\n"
            f'          index_1 ("{_index(slews)}");\n'
            f'          index_2 ("{_index(loads)}");\n'
            f"          values ( \\\n{rows} \\\n          );\n"
            f"        }}\n")


def _timing(cell, related, tables_by_edge, when=""):
    arc = cell.arc(related)
    lines = ["      timing () {\n", f'        related_pin : "{related}";\n']
    if when:
        lines.append(f'        when : "{when}";\n')
        lines.append(f'        sdf_cond : "{when}";\n')
    lines.append(f"        timing_sense : {arc.sense};\n")
    lines.append("        timing_type : combinational;\n")
    for edge in ("rise", "fall"):
        if edge in tables_by_edge:
            slews, loads, delay, transition = tables_by_edge[edge]
            lines.append(_table(f"cell_{edge}", arc.template, slews, loads, delay))
            lines.append(_table(f"{edge}_transition", arc.template, slews, loads, transition))
    lines.append("      }\n")
    return "".join(lines)


def cell_text(model):
    cell = model.cell
    lines = [f"  cell ({cell.name}) {{\n", f"    area : {_number(cell.area)};\n"]
    for pin, kind in cell.pg_pins.items():
        lines.append(f"    pg_pin ({pin}) {{\n      direction : input;\n      pg_type : {kind};\n"
                     f'      voltage_name : "{pin}";\n    }}\n')
    arcs = model.arcs()
    loads = max((table.loads for table in model.tables), key=lambda loads: loads[-1])
    lines.append(f"    pin ({cell.output}) {{\n      direction : output;\n      function : \"{cell.function}\";\n"
                 "      related_ground_pin : VSS;\n      related_power_pin : VDD;\n"
                 f"      max_capacitance : {_number(loads[-1])};\n")
    for related in cell.inputs:
        plain = {}
        for edge in ("rise", "fall"):
            tables = arcs.get((related, edge), [])
            if tables:
                delay, transition = characterise.slowest(tables)
                plain[edge] = (tables[0].slews, tables[0].loads, delay, transition)
        lines.append(_timing(cell, related, plain))
        states = {characterise.when_text(table.state) for (pin, _), tables in arcs.items() if pin == related for table in tables}
        if len(states) > 1:
            for when in sorted(states):
                by_edge = {edge: (table.slews, table.loads, table.delay, table.transition)
                           for (pin, edge), tables in arcs.items() if pin == related
                           for table in tables if characterise.when_text(table.state) == when}
                lines.append(_timing(cell, related, by_edge, when))
    lines.append("    }\n")
    for pin in cell.inputs:
        rise, fall = model.capacitance(pin, "rise"), model.capacitance(pin, "fall")
        slews = cell.arc(pin).slews
        lines.append(f"    pin ({pin}) {{\n      direction : input;\n"
                     f'      driver_waveform_rise : "{cell.waveform_rise}";\n'
                     f'      driver_waveform_fall : "{cell.waveform_fall}";\n'
                     "      related_ground_pin : VSS;\n      related_power_pin : VDD;\n"
                     f"      max_transition : {_number(slews[-1])};\n"
                     f"      capacitance : {_number(max(rise, fall))};\n"
                     f"      rise_capacitance : {_number(rise)};\n"
                     f"      fall_capacitance : {_number(fall)};\n    }}\n")
    lines.append("  }\n")
    return "".join(lines)


def write_library(path, name, header, point, models):
    note = (f"Generated by {GENERATOR} from afmatch's own ngspice runs of the kit's .sp netlists at "
            f"{point.corner} {_number(point.vdd)} V {_number(point.temp)} C; the header is the kit's.")
    text = header_text(header, name, point, note) + "".join(cell_text(model) for model in models) + "}\n"
    tools.write_atomic(path, text)
    return Path(path)


# MACRO

VIEW_NOTES = {
    "late": "the late view: each arc the greatest over the request's skew window, taken from the deciding input, "
            "raised by its interpolation margin",
    "early": "the early view: each arc the least over the request's skew window, taken from the deciding input, "
             "lowered by its interpolation margin",
}


def macro_library_name(flavour, point, view=None):
    """afmatch_{flavour}_{point} for the plain view, with _late or _early for the MIS views."""
    if view is not None and view not in VIEW_NOTES:
        raise ValueError(f"{view!r} is not a macro view")
    return f"afmatch_{flavour}_{point.label}" + (f"_{view}" if view else "")


def macro_file_name(flavour, point, view=None):
    return macro_library_name(flavour, point, view) + ".lib"


def macro_cell_text(model):
    """The macro as one cell: req_in and the join gate's side pins to req_out, with the function and senses that
    the request gives."""
    macro, template = model.macro, model.template
    lines = [f"  cell ({macro.name}) {{\n", f"    area : {_number(macro.area)};\n"]
    for pin, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines.append(f"    pg_pin ({pin}) {{\n      direction : input;\n      pg_type : {kind};\n"
                     f'      voltage_name : "{pin}";\n    }}\n')
    lines.append(f"    pin ({macro.output}) {{\n      direction : output;\n      function : \"{macro.function}\";\n"
                 "      related_ground_pin : VSS;\n      related_power_pin : VDD;\n"
                 f"      max_capacitance : {_number(model.loads[-1])};\n")
    for arc in model.arcs:
        lines.append("      timing () {\n")
        lines.append(f'        related_pin : "{arc.related}";\n')
        if arc.when:
            lines.append(f'        when : "{arc.when}";\n        sdf_cond : "{arc.when}";\n')
        lines.append(f"        timing_sense : {macro.sense(arc.related)};\n        timing_type : combinational;\n")
        for edge in ("rise", "fall"):
            slews, loads, delay, transition = arc.tables[edge]
            lines.append(_table(f"cell_{edge}", template, slews, loads, delay))
            lines.append(_table(f"{edge}_transition", template, slews, loads, transition))
        lines.append("      }\n")
    lines.append("    }\n")
    for pin in macro.inputs:
        rise, fall = model.capacitance[pin]
        lines.append(f"    pin ({pin}) {{\n      direction : input;\n"
                     f'      driver_waveform_rise : "{model.waveform_rise}";\n'
                     f'      driver_waveform_fall : "{model.waveform_fall}";\n'
                     "      related_ground_pin : VSS;\n      related_power_pin : VDD;\n"
                     f"      max_transition : {_number(_max_transition(model, pin))};\n"
                     f"      capacitance : {_number(max(rise, fall))};\n"
                     f"      rise_capacitance : {_number(rise)};\n"
                     f"      fall_capacitance : {_number(fall)};\n    }}\n")
    lines.append("  }\n")
    return "".join(lines)


def _max_transition(model, pin):
    """The join pins carry the request's join-pin slew limit where the request asks for MIS views."""
    if pin != macro.REQUEST_IN and model.join_slew_limit is not None:
        return model.join_slew_limit
    return model.slews[-1]


def write_macro_library(path, model, view=None):
    point = model.point
    note = (f"Generated by {GENERATOR} from afmatch's own ngspice runs of the macro {model.macro.name} at "
            f"{point.corner} {_number(point.vdd)} V {_number(point.temp)} C, by segments"
            + (f", and the skew sweep at its join gate; {VIEW_NOTES[view]}" if view else "")
            + "; the header is the kit's.")
    name = macro_library_name(model.macro.flavour, point, view)
    text = header_text(model.header, name, point, note) + macro_cell_text(model) + "}\n"
    tools.write_atomic(path, text)
    return Path(path)
