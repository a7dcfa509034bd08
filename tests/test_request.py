from pathlib import Path

import pytest

from afmatch import cli, request

FIRST_CELLS = Path(__file__).resolve().parents[1] / "requests" / "first_cells.toml"

BASE = """name = "first_cells"
kit = "asap7"
flavour = "R"
cells = ["NAND2xp5", "NOR2xp33"]
corners = ["tt"]

[vdd]
tt = [0.70]
"""


def write_request(folder, old="", new=""):
    assert old in BASE
    path = folder / "request.toml"
    path.write_text(BASE.replace(old, new, 1))
    return path


def test_first_cells():
    job = request.load(FIRST_CELLS)
    assert job.name == "first_cells"
    assert job.flavour == "R"
    assert job.cells == ("NAND2xp5", "NOR2xp33")
    assert job.points == (request.Point("tt", 0.70, 25.0),)
    assert job.points[0].label == "tt_0p70"
    assert job.cell_names() == ["NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"]


# REFUSED REQUESTS

@pytest.mark.parametrize("key, old, new, named", [
    ("kit", 'kit = "asap7"', 'kit = "nokit"', "nokit"),
    ("flavour", 'flavour = "R"', 'flavour = "XL"', "XL"),
    ("cells", '"NOR2xp33"', '"NAND9xp5"', "NAND9xp5"),
    ("cells", '"NOR2xp33"', '"NOR2xp33_ASAP7_75t_R"', "NOR2xp33_ASAP7_75t_R"),
    ("corners", 'corners = ["tt"]', 'corners = ["tt", "tf"]', "tf"),
    ("vdd.tt", "tt = [0.70]", "tt = [0.29]", "0.29"),
    ("vdd.tt", "tt = [0.70]", "tt = [1.01]", "1.01"),
    ("vdd.ss", "tt = [0.70]", "tt = [0.70]\nss = [0.63]", "corners does not list"),
    ("speed", 'name = "first_cells"', 'name = "first_cells"\nspeed = 1', "unknown key"),
    ("corners", 'corners = ["tt"]\n', "", "missing"),
], ids=["kit", "flavour", "cell", "suffix", "corner", "vdd-low", "vdd-high", "vdd-corner", "unknown", "missing"])
def test_refused(tmp_path, key, old, new, named):
    path = write_request(tmp_path, old, new)
    with pytest.raises(request.RequestError) as refusal:
        request.load(path)
    message = str(refusal.value)
    assert message.startswith(f"{path}: {key}: ")
    assert named in message


def test_garbled_toml(tmp_path):
    path = write_request(tmp_path, 'name = "first_cells"', 'name = "first_cells')
    with pytest.raises(request.RequestError, match="not valid TOML"):
        request.load(path)


@pytest.mark.parametrize("voltage", [0.3, 1.0])
def test_voltage_limits_pass(tmp_path, voltage):
    job = request.load(write_request(tmp_path, "tt = [0.70]", f"tt = [{voltage}]"))
    assert [point.vdd for point in job.points] == [voltage]


# NOTHING WRITTEN

@pytest.mark.parametrize("argument", ["BADFILE", "request.toml"])
def test_run_refused_writes_nothing(tmp_path, monkeypatch, capsys, argument):
    write_request(tmp_path, 'flavour = "R"', 'flavour = "XL"')
    monkeypatch.chdir(tmp_path)
    assert cli.main(["run", argument]) == 1
    assert capsys.readouterr().err.startswith(f"afmatch: {argument}: ")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["request.toml"]
