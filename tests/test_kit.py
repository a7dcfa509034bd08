import re

import pytest

from afmatch import kit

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


@pytest.mark.parametrize("name, order", [
    ("NAND2xp5_ASAP7_75t_R", ["VSS", "VDD", "A", "B", "Y"]),
    ("OAI21xp5_ASAP7_75t_R", ["A1", "VSS", "VDD", "A2", "B", "Y"]),
    ("MAJIxp5_ASAP7_75t_R", ["VSS", "VDD", "B", "C", "A", "Y"]),
])
def test_ports(name, order):
    assert kit.ports(name, "R") == order
