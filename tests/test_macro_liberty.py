import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "lib" / "samples" / "afmatch_R_tt_0p70.lib"
KIT_CELLS = ROOT / "lib" / "samples" / "kitcells_R_tt_0p70.lib"
DESIGN = ROOT / "tests" / "cases" / "mapped_stage.v"
MAP = ROOT / "tests" / "cases" / "kitcells_map.v"


def yosys(script, folder):
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, cwd=folder)
    output = (folder / "yosys.log").read_text() if (folder / "yosys.log").is_file() else ""
    assert done.returncode == 0, done.stdout + done.stderr + output
    # ABC's own notes ("ABC: Warning: The network is combinational") are not Yosys warnings
    assert "ERROR" not in output and not re.search(r"^Warning", output, re.M), output
    return output


def test_yosys_maps_a_stage_with_both_libraries(tmp_path):
    """The macro stays one cell, and the data logic maps onto the kit cells that our library holds. ABC cannot
    build a mapping library from NAND2 and NOR2 alone, for want of an inverter, so it maps to NAND and NOR gates and
    a techmap file puts the kit cells in."""
    script = (f"read_liberty -lib {MACRO}; read_liberty -lib {KIT_CELLS}; read_verilog {DESIGN}; "
              f"synth -top mapped_stage; abc -g NAND,NOR; techmap -map {MAP}; opt_clean; stat; "
              "write_verilog -noattr mapped.v")
    output = yosys(script, tmp_path)
    mapped = (tmp_path / "mapped.v").read_text()
    assert re.search(r"^\s*afm_n20_xp5_a_nand2xp5_r line \(", mapped, re.M), mapped
    cells = set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", mapped, re.M)) - {"module"}
    assert cells <= {"afm_n20_xp5_a_nand2xp5_r", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"}, cells
    assert cells & {"NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"}
    assert not re.search(r"\$_\w+_", mapped), mapped


def test_sta_reads_the_macro_library_without_a_warning(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {MACRO}\nreport_lib_cell afmatch_R_tt_0p70/afm_n20_xp5_a_nand2xp5_r\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "Warning" not in output and "Error" not in output, output
    assert "afm_n20_xp5_a_nand2xp5_r" in output and "req_in" in output and "join_b" in output, output
