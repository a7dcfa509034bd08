import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLAVOURS = ("R", "L", "SL")
DRIVES = ("xp33", "xp5", "xp67", "x1", "x1p5", "x2")
JOIN_GATES = ("NAND2xp5", "NOR2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5")
POINTS = (("tt_0p70", "tt", "0.70", 0.7, 25), ("ss_0p63", "ss", "0.63", 0.63, 100), ("ff_0p77", "ff", "0.77", 0.77, 0))
DVS_POINTS = tuple((f"tt_0p{volts[2:]}", "tt", volts, float(volts), 25) for volts in ("0.45", "0.50", "0.55", "0.60", "0.65"))
STAMP = "# Written by requests/library/write.py; change that and run it again."


def name(flavour, drive):
    """The xp5 request keeps the flavour's own name, because it also holds the join gates. The DVS request of a
    flavour is its drive "dvs"."""
    return f"library_{flavour.lower()}" + ("" if drive == "xp5" else f"_{drive}")


def points_of(drive):
    return DVS_POINTS if drive == "dvs" else POINTS


def line_drive(drive):
    return "xp5" if drive == "dvs" else drive


def macro(flavour, drive):
    return f"afm_n20_{line_drive(drive)}_a_nand2xp5_{flavour.lower()}"


def where(drive, conditions=True):
    if drive == "dvs":
        return "tt 25 C at the DVS voltages below the kit's 0.70 V"
    return "the kit's three corners" + (" and the kit headers' operating conditions" if conditions else "")


def request_text(flavour, drive):
    what = ("the five join gates as kit cells and the macro" if drive in ("xp5", "dvs")
            else f"the macro on a NAND2{drive} chain, with its chain cell and join gate as kit cells,")
    studies = (", with the path checks, and the skew sweep at the join with the late and early views at every point"
               if drive in ("xp5", "dvs") else ", with the path checks")
    about = f"The library run's {flavour} request for {what} at {where(drive)}{studies}. Built by " \
            "requests/library/run, outside CI."
    points = points_of(drive)
    corners = list(dict.fromkeys(corner for _, corner, _, _, _ in points))
    lines = [
        STAMP,
        *textwrap.wrap(about, 116, initial_indent="# ", subsequent_indent="# "),
        f'name = "{name(flavour, drive)}"',
        'kit = "asap7"',
        f'flavour = "{flavour}"',
    ]
    if drive in ("xp5", "dvs"):
        lines.append("cells = [" + ", ".join(f'"{gate}"' for gate in JOIN_GATES) + "]")
    lines += ["length = 20", f'drive = "{line_drive(drive)}"', 'chain_pin = "A"', 'join = "NAND2xp5"',
              "corners = [" + ", ".join(f'"{corner}"' for corner in corners) + "]"]
    if drive in ("xp5", "dvs"):
        lines += ["skew_window_ps = [-40, 40]", 'mis_gates = ["NAND2xp5"]', "join_slew_limit_ps = 80",
                  "mis_points = [" + ", ".join(f'"{label}"' for label, *_ in points) + "]"]
    lines += ["", "[vdd]"]
    lines += [f"{corner} = [" + ", ".join(volts for _, at, volts, _, _ in points if at == corner) + "]"
              for corner in corners]
    return "\n".join(lines) + "\n"


DIFFERS = ("the charge into the pin up to its input threshold, over the swing to that threshold, with the pin driven "
           "at the slew that a NAND2xp5 chain stage gives into it; afmatch time holds every macro input, both edges, to "
           "the delay-matched load of a NAND2xp5 chain stage within 4%")


def kit_cells(flavour, drive):
    gates = JOIN_GATES if drive in ("xp5", "dvs") else (f"NAND2{drive}", "NAND2xp5")
    return [f"{gate}_ASAP7_75t_{flavour}" for gate in gates]


def _corners(flavour, drive, kind):
    build = f"build/{name(flavour, drive)}"
    lines = []
    for label, corner, _, vdd, temp in points_of(drive):
        lines += ["[[corner]]", f'name = "{label}"', f'process = "{corner}"', f"vdd = {vdd:g}", f"temp = {temp}",
                  f'lib = ["{build}/lib/{kind}_{flavour}_{label}.lib"]', ""]
    return lines


def config_text(flavour, drive):
    """The macro's configuration, where our pin capacitance is declared as a definition of its own."""
    build = f"build/{name(flavour, drive)}"
    lines = [
        STAMP,
        'include = "signoff/macro.limits.toml"',
        "",
        *textwrap.wrap(f"The library run's {flavour} request {name(flavour, drive)} (requests/library/): the macro, "
                       f"simulated through its own subcircuit at {where(drive, False)}. The kit cells of the same "
                       f"request are judged in signoff/{name(flavour, drive)}_cells.toml.", 116,
                       initial_indent="# ", subsequent_indent="# "),
        *_corners(flavour, drive, "afmatch"),
        "[library]", f'cells = ["{macro(flavour, drive)}"]', "",
        "# Our pin capacitance has a definition of its own, so signoff does not compare it here.",
        "[models]", f'differs = {{capacitance = "{DIFFERS}"}}', "",
        "[[cell]]", f'name = "{macro(flavour, drive)}"', f'netlist = "{build}/netlist/{macro(flavour, drive)}.sp"']
    if drive == "xp5" and flavour != "R":
        lines += ["", "[[rebuilt]]", f'committed = "lib/samples/afmatch_{flavour}_tt_0p70.lib"',
                  f'built = "{build}/lib/afmatch_{flavour}_tt_0p70.lib"']
    request = f"requests/library/{name(flavour, drive)}.toml"
    lines += [
        "",
        "# The macro's Verilog and netlist written one stage short, with the Liberty of the full length kept.",
        "[[fault]]", 'patch = "tests/faults/chain_one_short.patch"', f'build = "python3 -m afmatch macro {request}"',
        'fails = "logic"', "",
        "[[fault]]", 'name = "chain_one_short_timing"', 'patch = "tests/faults/chain_one_short.patch"',
        f'build = "python3 -m afmatch macro {request}"', f'command = "python3 -m afmatch time {request}"',
        '''says = "but the request's length and join gate give"''',
    ]
    return "\n".join(lines) + "\n"


def cells_config_text(flavour, drive):
    """The kit cells' configuration, where signoff compares pin capacitance."""
    lines = [
        STAMP,
        'include = "signoff/kitcells.limits.toml"',
        "",
        *textwrap.wrap(f"The library run's {flavour} request {name(flavour, drive)} (requests/library/): its kit cells "
                       f"at {where(drive, False)}.", 116, initial_indent="# ", subsequent_indent="# "),
        *_corners(flavour, drive, "kitcells"),
    ]
    listed = textwrap.wrap(", ".join(f'"{cell}"' for cell in kit_cells(flavour, drive)), 110, break_on_hyphens=False)
    lines += ["[library]", "cells = [" + "\n         ".join(listed) + "]", ""]
    if drive == "dvs":
        lines += ["# The kit ships no tables below 0.70 V, so there is no kit median to hold here."]
    else:
        lines += ["# The .sp netlists carry the cells' extracted resistance and capacitance, so the kit median is held",
                  "# to the extracted bound of 10% at each corner, though signoff judges ASAP7 against the plain one."]
        for label, *_ in POINTS:
            lines += ["[[goal]]", f'figure = "kit_median_error_{label}_plain_pct"', "max = 10", ""]
    if drive not in ("xp5", "dvs"):
        lines += [
            "# The kit's 10 micro-ohm resistors copied as they are. A short chain of this drive must then fail in",
            "# ngspice, as it did before the copies shorted them.",
            "[[fault]]", 'name = "milliohm_resistors_kept"', 'patch = "tests/faults/milliohm_resistors_kept.patch"',
            'command = "python3 -m pytest -q tests/test_kit.py -k chain_of_every_drive_converges"',
            'says = "failed"',
        ]
    return "\n".join(lines).rstrip("\n") + "\n"


def main():
    written = []
    for flavour in FLAVOURS:
        for drive in (*DRIVES, "dvs"):
            for path, text in ((ROOT / "requests" / "library" / f"{name(flavour, drive)}.toml",
                                request_text(flavour, drive)),
                               (ROOT / "signoff" / f"{name(flavour, drive)}.toml", config_text(flavour, drive)),
                               (ROOT / "signoff" / f"{name(flavour, drive)}_cells.toml",
                                cells_config_text(flavour, drive))):
                if not path.is_file() or path.read_text() != text:
                    path.write_text(text)
                    written.append(path)
    for path in written:
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
