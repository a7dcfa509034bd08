import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from afmatch import characterise, kit, liberty, request

TT = request.Point("tt", 0.70, 25.0)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    nand2 = kit.find_cell("NAND2xp5", "R", "tt")
    models = characterise.characterise([nand2], TT, folder / "kit", folder / "runs")
    path = folder / liberty.file_name("kitcells", "R", TT)
    return liberty.write_library(path, liberty.library_name("kitcells", "R", TT), nand2.header, TT, models)


def header_of(text):
    return text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]


# READERS

def test_opensta_reads_without_warning(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n"
                      f"report_lib_cell {liberty.library_name('kitcells', 'R', TT)}/NAND2xp5_ASAP7_75t_R\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert "cell NAND2xp5_ASAP7_75t_R" in output
    assert re.search(r"^\s*A -> Y", output, re.M), output


def test_yosys_reads(library):
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "ERROR" not in output


# HEADER

def test_header_keeps_the_kit_tables(library):
    text = library.read_text()
    kit_header = kit.find_cell("NAND2xp5", "R", "tt").header
    written = kit.parse_header(header_of(text), library)

    assert written.thresholds == kit_header.thresholds
    assert written.slew_derate == kit_header.slew_derate
    assert (written.time_unit, written.cap_unit) == (kit_header.time_unit, kit_header.cap_unit)
    assert written.templates.keys() == kit_header.templates.keys()
    for name, (index_1, index_2) in kit_header.templates.items():
        np.testing.assert_array_equal(written.templates[name][0], index_1)
        np.testing.assert_array_equal(written.templates[name][1], index_2)
    assert written.waveforms.keys() == kit_header.waveforms.keys()
    for name, wave in kit_header.waveforms.items():
        np.testing.assert_array_equal(written.waveforms[name].slews, wave.slews)
        np.testing.assert_array_equal(written.waveforms[name].levels, wave.levels)
        np.testing.assert_array_equal(written.waveforms[name].times, wave.times)


def test_input_pins_name_driver_waveforms(library):
    cells = parse_liberty(library.read_text()).get_groups("cell")
    assert [str(cell.args[0]).strip('"') for cell in cells] == ["NAND2xp5_ASAP7_75t_R"]
    inputs = [pin for pin in cells[0].get_groups("pin") if str(pin["direction"]).strip('"') == "input"]
    assert sorted(str(pin.args[0]).strip('"') for pin in inputs) == ["A", "B"]
    for pin in inputs:
        assert str(pin["driver_waveform_rise"]).strip('"') == "PreDriver20.5:rise"
        assert str(pin["driver_waveform_fall"]).strip('"') == "PreDriver20.5:fall"


def test_header_at_another_voltage():
    header = kit.find_cell("NAND2xp5", "R", "tt").header
    text = liberty.header_text(header, "afmatch_kitcells_R_tt_0p50", request.Point("tt", 0.5, 25.0), "tt 0.5 V")

    voltage_map = re.findall(r"voltage_map\s*\(\s*VDD\s*,\s*([^)]*)\)", text)
    nominal = re.findall(r"\bnom_voltage\s*:\s*([^;]+);", text)
    conditions = re.search(r"operating_conditions\s*\(([^)]*)\)\s*\{([^}]*)\}", text)
    default = re.findall(r"default_operating_conditions\s*:\s*([^;]+);", text)
    assert voltage_map == ["0.5"]
    assert nominal == ["0.5"]
    assert re.search(r"\bvoltage\s*:\s*0\.5\s*;", conditions[2])
    assert default == [conditions[1].strip()]
    for part in voltage_map + nominal + [conditions[0]] + default:
        assert "0.7" not in part and "0P7" not in part, part
