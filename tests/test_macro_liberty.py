import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "lib" / "samples" / "afmatch_R_tt_0p70.lib"
VIEWS = {view: ROOT / "lib" / "samples" / f"afmatch_R_tt_0p70{suffix}.lib"
         for view, suffix in (("plain", ""), ("late", "_late"), ("early", "_early"))}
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


@pytest.mark.parametrize("view", VIEWS)
def test_yosys_maps_a_stage_with_both_libraries(tmp_path, view):
    """The macro stays one cell, and the data logic maps onto the kit cells that our library holds. ABC cannot
    build a mapping library from NAND2 and NOR2 alone, for want of an inverter, so it maps to NAND and NOR gates and
    a techmap file puts the kit cells in. Each of the plain, late and early views."""
    script = (f"read_liberty -lib {VIEWS[view]}; read_liberty -lib {KIT_CELLS}; read_verilog {DESIGN}; "
              f"synth -top mapped_stage; abc -g NAND,NOR; techmap -map {MAP}; opt_clean; stat; "
              "write_verilog -noattr mapped.v")
    output = yosys(script, tmp_path)
    mapped = (tmp_path / "mapped.v").read_text()
    assert re.search(r"^\s*afm_n20_xp5_a_nand2xp5_r line \(", mapped, re.M), mapped
    cells = set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", mapped, re.M)) - {"module"}
    assert cells <= {"afm_n20_xp5_a_nand2xp5_r", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"}, cells
    assert cells & {"NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"}
    assert not re.search(r"\$_\w+_", mapped), mapped


def views_top(folder):
    """A top module that holds the macro as one cell."""
    top = folder / "top.v"
    top.write_text("module top (req_in, join_b, req_out);\n  input req_in, join_b;\n  output req_out;\n"
                   "  afm_n20_xp5_a_nand2xp5_r line (.req_in(req_in), .join_b(join_b), .req_out(req_out));\n"
                   "endmodule\n")
    return top


@pytest.mark.parametrize("view", VIEWS)
def test_sta_reads_the_macro_library_without_a_warning(tmp_path, view):
    library = "afmatch_R_tt_0p70" + ("" if view == "plain" else f"_{view}")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {VIEWS[view]}\nreport_lib_cell {library}/afm_n20_xp5_a_nand2xp5_r\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "Warning" not in output and "Error" not in output, output
    assert "afm_n20_xp5_a_nand2xp5_r" in output and "req_in" in output and "join_b" in output, output


def test_sta_times_the_macro_with_late_as_max_and_early_as_min(tmp_path):
    """Both inputs rising, the join 150 ps after req_in: the max path and the min path each read without a warning,
    and the late arrival is not below the early."""
    from afmatch import sta
    top = views_top(tmp_path)
    timed = sta.time_views(VIEWS["late"], VIEWS["early"], top, "top", "join_b", 20.0, 80.0, 150.0, 2.88, "rise",
                           "fall", tmp_path / "sta")
    assert not timed.warnings
    assert timed.late.arrival >= timed.early.arrival
    assert timed.late.output_edge == timed.early.output_edge == "fall"


def test_views_write_the_join_slew_limit_as_max_transition():
    """requests/ci.toml asks for views with join_slew_limit_ps = 80; req_in keeps the grid's last slew."""
    for view, path in VIEWS.items():
        text = path.read_text()
        groups = re.findall(r"^    pin \((\w+)\) \{(.*?)^    \}", text, re.S | re.M)
        pins = {name: re.search(r"max_transition : ([0-9.]+);", body).group(1) for name, body in groups
                if "direction : input;" in body}
        assert pins == {"req_in": "320", "join_b": "80"}, (view, pins)


def test_sta_with_a_missing_view_fails(tmp_path):
    from afmatch import sta
    top = views_top(tmp_path)
    with pytest.raises(sta.StaError):
        sta.time_views(tmp_path / "afmatch_R_tt_0p70_late.lib", VIEWS["early"], top, "top", "join_b", 20.0, 80.0,
                       150.0, 2.88, "rise", "fall", tmp_path / "sta")


# THE L AND SL SAMPLES

FLAVOUR_SAMPLES = {flavour: ROOT / "lib" / "samples" / f"afmatch_{flavour}_tt_0p70.lib" for flavour in ("R", "L", "SL")}


def flavour_top(folder, flavour):
    name = f"afm_n20_xp5_a_nand2xp5_{flavour.lower()}"
    top = folder / f"top_{flavour}.v"
    top.write_text(f"module top_{flavour} (req_in, join_b, req_out);\n  input req_in, join_b;\n  output req_out;\n"
                   f"  {name} line (.req_in(req_in), .join_b(join_b), .req_out(req_out));\nendmodule\n")
    return top


@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_yosys_keeps_the_flavour_macro_as_one_cell(tmp_path, flavour):
    name = f"afm_n20_xp5_a_nand2xp5_{flavour.lower()}"
    top = flavour_top(tmp_path, flavour)
    yosys(f"read_liberty -lib {FLAVOUR_SAMPLES[flavour]}; read_verilog {top}; synth -top top_{flavour}; "
          f"write_verilog -noattr mapped.v", tmp_path)
    mapped = (tmp_path / "mapped.v").read_text()
    assert re.search(rf"^\s*{name} line \(", mapped, re.M), mapped


def test_sta_times_the_flavours_in_threshold_order(tmp_path):
    """OpenSTA reads each flavour's macro at tt 0.70 V without a warning, and the lower the threshold, the shorter
    the path: SL under L under R, for both req_in edges."""
    from afmatch import sta
    found = {}
    for flavour, sample in FLAVOUR_SAMPLES.items():
        report = sta.time_macro([sample], flavour_top(tmp_path, flavour), f"top_{flavour}", 25.0, 3.0,
                                [["line", "req_in", "req_out"]], tmp_path / flavour)
        text = (tmp_path / flavour / "sta.log").read_text()
        assert "Warning" not in text, text
        found[flavour] = {edge: report.paths[edge].arrival for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        assert found["SL"][edge] < found["L"][edge] < found["R"][edge], found
