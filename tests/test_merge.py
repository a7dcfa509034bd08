import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from afmatch import characterise, cli, kit, liberty, request

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "samples" / "kitcells_R_tt_0p70.lib"
JOIN_GATES = ("NAND2xp5", "NOR2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5")
FF = request.Point("ff", 0.77, 0.0)


@pytest.fixture(autouse=True)
def drop_texts():
    yield
    # The AO and OA files are 22 MB each once unpacked, and a case may plant a changed header in the caches.
    kit._text.cache_clear()
    kit.header.cache_clear()


def family_file(family, corner="tt"):
    path, = kit.liberty_files("R", corner, families=(family,))
    return path


def header_part(family, corner="tt"):
    path = family_file(family, corner)
    return path, kit._header_text(kit._text(path), path)


def group_names(text, kind):
    return [name for name, _ in kit._header_groups(text, kind)]


def changed_index(text, template, old, new):
    start = text.index(f"lu_table_template ({template})")
    end = kit._group_end(text, start)
    assert old in text[start:end]
    return text[:start] + text[start:end].replace(old, new) + text[end:]


# MERGE

def test_equal_groups_merge_once():
    simple, ao, oa = (header_part(family) for family in ("SIMPLE", "AO", "OA"))
    merged = kit.merge_headers([simple, ao, oa])

    assert merged.path == simple[0]
    for kind in kit.MERGED_GROUPS:
        names = group_names(merged.text, kind)
        assert len(names) == len(set(names)), names
        assert set(names) == {name for _, text in (simple, ao, oa) for name in group_names(text, kind)}
    assert set(merged.waveforms) == {"PreDriver20.5:rise", "PreDriver20.5:fall", ""}
    assert "delay_template_7x7_x1" in merged.templates


def test_one_file_gives_the_plain_header():
    path = family_file("SIMPLE")
    assert kit.merged_header([path, path]) is kit.header(path)


def test_layout_does_not_count():
    simple, (ao_path, ao_text) = header_part("SIMPLE"), header_part("AO")
    spaced = changed_index(ao_text, "delay_template_7x7_x1", '"0.72, 1.44,', '"0.720,1.44 ,')
    merged = kit.merge_headers([simple, (ao_path, spaced)])
    assert group_names(merged.text, "lu_table_template").count("delay_template_7x7_x1") == 1


def assert_refused_naming_both(simple, other_path, other_text, group):
    with pytest.raises(kit.KitError) as caught:
        kit.merge_headers([simple, (other_path, other_text)])
    message = str(caught.value)
    assert group in message
    assert simple[0].name in message and other_path.name in message


def test_unequal_templates_fail_naming_both_files():
    simple, (ao_path, ao_text) = header_part("SIMPLE"), header_part("AO")
    wider = changed_index(ao_text, "delay_template_7x7_x1", "46.08", "46.5")
    assert_refused_naming_both(simple, ao_path, wider, "lu_table_template delay_template_7x7_x1")


def test_unequal_driver_waveforms_fail_naming_both_files():
    simple, (oa_path, oa_text) = header_part("SIMPLE"), header_part("OA")
    start = oa_text.index('driver_waveform_name : "PreDriver20.5:fall"')
    row = '"0, 24, 40, 54,'
    at = oa_text.index(row, start)
    slower = oa_text[:at] + '"0, 25, 40, 54,' + oa_text[at + len(row):]
    assert_refused_naming_both(simple, oa_path, slower, "normalized_driver_waveform PreDriver20.5:fall")


def test_merge_at_ff_keeps_both_delay_templates():
    cells = [kit.find_cell(base, "R", "ff") for base in JOIN_GATES]
    merged = kit.merged_header([cell.path for cell in cells])

    assert merged.path == family_file("SIMPLE", "ff")
    assert merged.path.name == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"
    loads = [0.72 * 2 ** step for step in range(8)]
    np.testing.assert_allclose(merged.templates["delay_template_7x7"][1], loads[1:])
    np.testing.assert_allclose(merged.templates["delay_template_7x7_x1"][1], loads[:-1])
    assert {arc.template for cell in cells for arc in cell.arcs} == {"delay_template_7x7", "delay_template_7x7_x1"}
    for cell in cells:
        assert {arc.template for arc in cell.arcs} <= merged.templates.keys()
        assert {cell.waveform_rise, cell.waveform_fall} <= merged.waveforms.keys()

    names = group_names(merged.text, "lu_table_template")
    assert len(names) == len(set(names)) and {"delay_template_7x7", "delay_template_7x7_x1"} <= set(names)
    assert re.search(r"operating_conditions\s*\(FF_0\.77_0\)", merged.text)


@pytest.mark.parametrize("families", [("SIMPLE", "AO", "OA"), ("AO", "SIMPLE"), ("SIMPLE", "OA")])
def test_smaller_default_max_transition(families):
    merged = kit.merge_headers([header_part(family) for family in families])
    assert re.findall(r"default_max_transition\s*:\s*([^;]+);", merged.text) == ["320"]


def test_plain_simple_header_keeps_its_default_max_transition():
    text = kit.header(family_file("SIMPLE")).text
    assert re.findall(r"default_max_transition\s*:\s*([^;]+);", text) == ["4000"]


def test_written_header_holds_each_group_once():
    cells = [kit.find_cell(base, "R", "ff") for base in JOIN_GATES]
    merged = kit.merged_header([cell.path for cell in cells])
    text = liberty.header_text(merged, liberty.library_name("kitcells", "R", FF), FF, "merged at ff")
    written = kit.parse_header(text, "written")

    assert written.templates.keys() == merged.templates.keys()
    assert written.waveforms.keys() == merged.waveforms.keys()
    for kind in kit.MERGED_GROUPS:
        names = group_names(text, kind)
        assert len(names) == len(set(names)), names
    assert re.findall(r"default_max_transition\s*:\s*([^;]+);", text) == ["320"]


def test_request_refused_only_on_a_real_conflict(tmp_path, monkeypatch):
    ao_path = family_file("AO")
    real_text = kit._text

    def text_with_a_wider_template(real_path):
        text = real_text(real_path)
        if Path(real_path) == ao_path:
            return changed_index(text, "delay_template_7x7_x1", "46.08", "46.5")
        return text

    def no_runs(*arguments):
        raise AssertionError("a refused request ran ngspice")

    kit.header.cache_clear()
    monkeypatch.setattr(kit, "_text", text_with_a_wider_template)
    monkeypatch.setattr(characterise, "characterise", no_runs)
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "pair.toml"
    path.write_text('name = "pair"\nkit = "asap7"\nflavour = "R"\ncells = ["NAND2xp5", "AOI22xp5"]\n'
                    'corners = ["tt"]\n\n[vdd]\ntt = [0.70]\n')
    with pytest.raises(kit.KitError, match="delay_template_7x7_x1 differs between .*SIMPLE.* and .*AO"):
        cli.characterise_request(path)
    assert not (tmp_path / "build").exists()


# READERS

def test_sample_holds_the_five_gates_under_one_header():
    library = parse_liberty(SAMPLE.read_text())
    assert [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")] == \
        [kit.cell_name(base, "R") for base in JOIN_GATES]
    assert str(library["default_max_transition"]) == "320"
    names = [str(group.args[0]).strip('"') for group in library.get_groups("lu_table_template")]
    assert len(names) == len(set(names)) and "delay_template_7x7_x1" in names


def test_opensta_reads_the_five_gates_without_warning(tmp_path):
    script = tmp_path / "read.tcl"
    name = liberty.library_name("kitcells", "R", request.Point("tt", 0.70, 25.0))
    script.write_text(f"read_liberty {SAMPLE}\n"
                      "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n"
                      + "".join(f"report_lib_cell {name}/{kit.cell_name(base, 'R')}\n" for base in JOIN_GATES))
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    for base in JOIN_GATES:
        assert f"cell {kit.cell_name(base, 'R')}" in output
    assert re.search(r"^\s*B -> Y", output, re.M) and re.search(r"^\s*C -> Y", output, re.M), output


def test_yosys_reads_the_five_gates():
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {SAMPLE}; select -list =A:blackbox"],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "ERROR" not in output and not re.search(r"^Warning", output, re.M), output
    assert "Imported 5 cell types" in output, output
    for base in JOIN_GATES:
        assert re.search(rf"^{kit.cell_name(base, 'R')}$", output, re.M), output
