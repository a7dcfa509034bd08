import re
from pathlib import Path

import pytest

from afmatch import kit, spice

HEADER_CASES = [(flavour, corner, family)
                for flavour in ("R", "L", "SL") for corner in ("tt", "ss", "ff") for family in ("SIMPLE", "AO", "OA")]


def simple_header_text(flavour="R", corner="tt"):
    path, = kit.liberty_files(flavour, corner, families=("SIMPLE",))
    return kit._header_text(kit._text(path), path), path


def without_groups(text, kind, name=r"[^)]*"):
    cut, count = re.subn(rf"\n[ \t]*{kind}\s*\(\s*{name}\s*\)\s*\{{[^{{}}]*\}}", "", text)
    assert count > 0, f"the header text has no {kind} group to cut"
    return cut


# HEADERS

@pytest.fixture
def drop_texts():
    yield
    # The AO and OA files are 22 MB each once unpacked, so the text cache is emptied after each case.
    kit._text.cache_clear()


@pytest.mark.parametrize("flavour, corner, family", HEADER_CASES)
def test_header(flavour, corner, family, drop_texts):
    paths = kit.liberty_files(flavour, corner, families=(family,))
    assert len(paths) == 1
    head = kit.header(paths[0])

    assert head.time_unit == 1e-12
    assert head.cap_unit == 1e-15
    assert head.slew_derate == 1.0
    assert head.thresholds == {"input": {"rise": 0.5, "fall": 0.5}, "output": {"rise": 0.5, "fall": 0.5},
                               "lower": {"rise": 0.1, "fall": 0.1}, "upper": {"rise": 0.9, "fall": 0.9}}

    assert head.waveforms
    for wave in head.waveforms.values():
        assert wave.times.shape == (len(wave.slews), len(wave.levels))
    assert head.templates
    for index_1, index_2 in head.templates.values():
        assert len(index_1) > 0 and len(index_2) > 0

    assert head.operating_conditions["name"]
    assert head.operating_conditions["voltage"] == pytest.approx(kit.CORNERS[corner].vdd)
    assert head.operating_conditions["temperature"] == pytest.approx(kit.CORNERS[corner].temp)


def test_header_without_threshold():
    text, path = simple_header_text()
    cut, count = re.subn(r"\n[ \t]*slew_upper_threshold_pct_fall\s*:[^;]*;", "", text)
    assert count == 1
    with pytest.raises(kit.KitError, match="slew_upper_threshold_pct_fall"):
        kit.parse_header(cut, path)


def test_header_without_driver_waveforms():
    text, path = simple_header_text()
    with pytest.raises(kit.KitError, match="normalized_driver_waveform"):
        kit.parse_header(without_groups(text, "normalized_driver_waveform"), path)


def test_header_without_templates():
    text, path = simple_header_text()
    with pytest.raises(kit.KitError, match="lu_table_template"):
        kit.parse_header(without_groups(text, "lu_table_template"), path)


def test_cell_template_missing_from_header(monkeypatch):
    text, path = simple_header_text()
    short = kit.parse_header(without_groups(text, "lu_table_template", "delay_template_7x7_x1"), path)
    assert "delay_template_7x7_x1" not in short.templates
    monkeypatch.setattr(kit, "header", lambda real_path: short)
    with pytest.raises(kit.KitError, match="NAND2xp5_ASAP7_75t_R names template delay_template_7x7_x1"):
        kit.find_cell("NAND2xp5", "R", "tt")


# FILES AND CELLS

def test_linked_file_read_once():
    path, = kit.liberty_files("R", "ff", families=("SIMPLE",))
    assert path.name == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"
    link = path.parent / "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz"
    assert link.is_symlink() and link.resolve() == path

    kit._text.cache_clear()
    kit.header.cache_clear()
    kit.header(path)
    cell = kit.find_cell("NAND2xp5", "R", "ff")
    assert cell.path == path
    assert kit.read_count() == 1


def test_template_names_by_corner():
    fast = kit.find_cell("NAND2xp5", "R", "ff")
    typical = kit.find_cell("NAND2xp5", "R", "tt")
    assert {arc.template for arc in fast.arcs} == {"delay_template_7x7"}
    assert {arc.template for arc in typical.arcs} == {"delay_template_7x7_x1"}
    for arc in typical.arcs:
        assert arc.loads[0] == pytest.approx(0.36)
        assert arc.loads[-1] == pytest.approx(23.04)


@pytest.mark.parametrize("base, function", [("NAND2xp5", "(!A) + (!B)"), ("NOR2xp33", "(!A * !B)")])
def test_find_cell(base, function):
    cell = kit.find_cell(base, "R", "tt")
    assert cell.name == f"{base}_ASAP7_75t_R"
    assert cell.inputs == ["A", "B"]
    assert cell.output == "Y"
    assert cell.function == function
    assert cell.waveform_rise == "PreDriver20.5:rise"
    assert cell.waveform_fall == "PreDriver20.5:fall"
    assert sorted(arc.related for arc in cell.arcs) == ["A", "B"]


def test_nand2_area():
    assert kit.find_cell("NAND2xp5", "R", "tt").area == pytest.approx(0.05832)


def test_find_cell_absent():
    with pytest.raises(kit.KitError, match="NAND9xp5_ASAP7_75t_R"):
        kit.find_cell("NAND9xp5", "R", "tt")


# NETLIST

def test_simulation_copy(tmp_path):
    name = "NAND2xp5_ASAP7_75t_R"
    path = kit.write_simulation_copy(name, "R", tmp_path)
    assert path == tmp_path / "R" / f"{name}.sp"
    lines = path.read_text().splitlines()

    devices = [line for line in lines if line and line[0] in "MmNn"]
    assert len(devices) == 4
    for line in devices:
        assert line.startswith("N")
        assert not any(re.match(r"[Ww]=", word) for word in line.split())
        assert "nfin=" in line
    assert not any("$" in line for line in lines)
    assert not any(line.startswith("+") for line in lines)

    assert f".subckt {name} VSS VDD A B Y" in lines
    parasitics = {line.split()[1] for line in lines if line.startswith(f".subckt PM_{name}%")}
    assert parasitics == {f"PM_{name}%{net}" for net in ("6", "A", "B", "Y")}


@pytest.mark.parametrize("value, short", [("0.000999", True), ("0.001", False), ("1e-05", True), ("0", True),
                                          ("0.0308642", False), ("1k", False)])
def test_resistor_below_a_milliohm_is_a_short(value, short):
    line = kit.simulation_line(f"r31 1 11 {value}")
    assert line == ("vr31 1 11 0" if short else f"r31 1 11 {value}")
    assert kit.simulation_line(f"c31 1 11 {value}") == f"c31 1 11 {value}"


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_every_nand2_drive_copy_has_no_milliohm_resistor(tmp_path, flavour):
    """The kit's output nets of NAND2xp67 and larger hold 10 micro-ohm resistors; both our copies short them."""
    shorted = {}
    for drive in ("xp33", "xp5", "xp67", "x1", "x1p5", "x2"):
        name = f"NAND2{drive}_ASAP7_75t_{flavour}"
        copies = (kit.write_simulation_copy(name, flavour, tmp_path),
                  kit.write_path_spice_copy([name], flavour, tmp_path / f"{name}_flat.sp"))
        for path in copies:
            for line in path.read_text().splitlines():
                words = line.split()
                if len(words) == 4 and words[0][0] in "Rr":
                    assert float(words[3]) >= kit.SHORT_OHMS, (path, line)
        shorted[drive] = sum(line.startswith("v") for line in copies[0].read_text().splitlines())
    assert shorted["xp33"] == shorted["xp5"] == 0
    assert all(shorted[drive] > 0 for drive in ("xp67", "x1", "x1p5", "x2")), shorted


DRIVE_CHAIN = Path(__file__).resolve().parent / "cases" / "drive_chain.sp"


def test_chain_of_every_drive_converges(tmp_path):
    """Four stages of each NAND2 drive from our copy, at R tt 0.70 V, in ngspice's default solver. With the kit's
    10 micro-ohm resistors kept, the NAND2x1 chain's operating point already fails."""
    delays = {}
    for drive in ("xp33", "xp5", "xp67", "x1", "x1p5", "x2"):
        name = f"NAND2{drive}_ASAP7_75t_R"
        netlist = kit.write_simulation_copy(name, "R", tmp_path / "kit")
        text = DRIVE_CHAIN.read_text().format(cell=name, models=kit.model_path("tt"), netlist=netlist)
        (_, start, end), = spice.run(spice.Deck(f"drive_chain/{drive}", text, [kit.model_path("tt"), netlist], 1),
                                     tmp_path / "runs")
        delays[drive] = (end - start) * 1e12
    assert all(0 < delay < 100 for delay in delays.values()), delays


@pytest.mark.parametrize("name, order", [
    ("NAND2xp5_ASAP7_75t_R", ["VSS", "VDD", "A", "B", "Y"]),
    ("OAI21xp5_ASAP7_75t_R", ["A1", "VSS", "VDD", "A2", "B", "Y"]),
    ("MAJIxp5_ASAP7_75t_R", ["VSS", "VDD", "B", "C", "A", "Y"]),
])
def test_ports(name, order):
    assert kit.ports(name, "R") == order
