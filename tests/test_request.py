import shutil
import tomllib
from pathlib import Path

import pytest

from afmatch import cli, request

FIRST_CELLS = Path(__file__).resolve().parents[1] / "requests" / "first_cells.toml"
CI = Path(__file__).resolve().parents[1] / "requests" / "ci.toml"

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
    assert job.cells == ("NAND2xp5", "NOR2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5")
    assert job.points == (request.Point("tt", 0.70, 25.0),)
    assert job.points[0].label == "tt_0p70"
    assert job.cell_names() == [f"{cell}_ASAP7_75t_R" for cell in job.cells]


def test_ci_macro():
    job = request.load(CI)
    assert job.line == request.Line(20, "xp5", "A", "NAND2xp5")
    assert job.cells == ("NAND2xp5",)
    assert [point.label for point in job.points] == ["tt_0p70", "tt_0p50", "ss_0p63"]
    assert [point.temp for point in job.points] == [25.0, 25.0, 100.0]


def test_macro_cells_follow_the_named_cells(tmp_path):
    path = write_request(tmp_path, 'corners = ["tt"]', 'length = 3\ndrive = "xp33"\nchain_pin = "B"\n'
                                                      'join = "NOR2xp33"\ncorners = ["tt"]')
    assert request.load(path).cells == ("NAND2xp5", "NOR2xp33", "NAND2xp33")


MACRO = 'length = 20\ndrive = "xp5"\nchain_pin = "A"\njoin = "NAND2xp5"\ncorners'


@pytest.mark.parametrize("key, old, new, named", [
    ("length", "length = 20", "length = 0", "0"),
    ("length", "length = 20", "length = 2.5", "2.5"),
    ("length", "length = 20", "length = true", "True"),
    ("drive", 'drive = "xp5"', 'drive = "xp7"', "xp7"),
    ("drive", 'drive = "xp5"', 'drive = "5"', "'5'"),
    ("drive", 'drive = "xp5"', 'drive = "x3"', "'x3' is not a NAND2 drive of the kit in flavour R"),
    ("chain_pin", 'chain_pin = "A"', 'chain_pin = "Y"', "Y"),
    ("chain_pin", 'chain_pin = "A"', 'chain_pin = "a"', "'a'"),
    ("join", 'join = "NAND2xp5"', 'join = "XOR2xp5"', "XOR2xp5"),
    ("join", 'join = "NAND2xp5"', 'join = "NAND2xp5_ASAP7_75t_R"', "NAND2xp5_ASAP7_75t_R"),
    ("drive", 'drive = "xp5"\n', "", "missing; a macro needs"),
], ids=["length-0", "length-real", "length-bool", "drive", "drive-form", "drive-x3", "pin", "pin-case", "join", "join-suffix",
        "partial"])
def test_macro_refused(tmp_path, key, old, new, named):
    path = write_request(tmp_path, "corners", MACRO)
    path.write_text(path.read_text().replace(old, new, 1))
    assert_refused(path, key, named)


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_every_nand2_drive_is_accepted(tmp_path, flavour):
    for drive in ("xp33", "xp5", "xp67", "x1", "x1p5", "x2"):
        path = write_request(tmp_path, "corners", MACRO)
        path.write_text(path.read_text().replace('drive = "xp5"', f'drive = "{drive}"').replace('"R"', f'"{flavour}"'))
        job = request.load(path)
        assert (job.flavour, job.line.chain_cell) == (flavour, f"NAND2{drive}")


def assert_refused(path, key, named):
    with pytest.raises(request.RequestError) as refusal:
        request.load(path)
    message = str(refusal.value)
    assert message.startswith(f"{path}: {key}: ")
    assert named in message


def test_request_without_cells_or_macro_refused(tmp_path):
    path = write_request(tmp_path, 'cells = ["NAND2xp5", "NOR2xp33"]\n', "")
    with pytest.raises(request.RequestError, match=r": cells: missing; a request names kit cells, a macro, or both"):
        request.load(path)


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
    assert_refused(write_request(tmp_path, old, new), key, named)


def test_garbled_toml(tmp_path):
    path = write_request(tmp_path, 'name = "first_cells"', 'name = "first_cells')
    with pytest.raises(request.RequestError, match="not valid TOML"):
        request.load(path)


@pytest.mark.parametrize("voltage", [0.3, 1.0])
def test_voltage_limits_pass(tmp_path, voltage):
    job = request.load(write_request(tmp_path, "tt = [0.70]", f"tt = [{voltage}]"))
    assert [point.vdd for point in job.points] == [voltage]


# NOTHING WRITTEN

@pytest.mark.parametrize("command", ["run", "time"])
@pytest.mark.parametrize("argument, old, new", [
    ("BADFILE", "", ""),
    ("request.toml", 'flavour = "R"', 'flavour = "XL"'),
    ("request.toml", 'kit = "asap7"', 'kit = "nokit"'),
    ("request.toml", "corners", MACRO.replace("length = 20", "length = 0")),
    ("request.toml", "corners", MACRO.replace('"xp5"', '"xp9"', 1)),
    ("request.toml", "corners", MACRO.replace('join = "NAND2xp5"', 'join = "NAND3xp33"')),
    ("request.toml", "corners", MACRO.replace('chain_pin = "A"', 'chain_pin = "C"')),
], ids=["no-file", "flavour", "nokit", "length-0", "drive", "join", "chain-pin"])
def test_run_refused_writes_nothing(tmp_path, monkeypatch, capsys, command, argument, old, new):
    write_request(tmp_path, old, new)
    monkeypatch.chdir(tmp_path)
    assert cli.main([command, argument]) == 1
    assert capsys.readouterr().err.startswith(f"afmatch: {argument}: ")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["request.toml"]


# PARSE

def test_parse_matches_load():
    data = request.read(CI)
    assert request.parse(data, CI) == request.load(CI)


def test_parse_names_the_path_it_is_given(tmp_path):
    data = request.read(FIRST_CELLS)
    data["flavour"] = "XL"
    named = tmp_path / "elsewhere.toml"
    with pytest.raises(request.RequestError) as refusal:
        request.parse(data, named)
    assert str(refusal.value).startswith(f"{named}: flavour: ")
    assert not named.exists()




@pytest.mark.parametrize("key, line, named", [
    ("skew_window_ps", "skew_window_ps = [10, 40]", "[10, 40]"),
    ("skew_window_ps", "skew_window_ps = [-40]", "[-40]"),
    ("mis_gates", 'mis_gates = ["XOR2xp5"]', "XOR2xp5"),
    ("mis_gates", "mis_gates = []", "[]"),
    ("mis_reduced", 'mis_reduced = ["NOR2xp33"]', "NOR2xp33"),
    ("join_slew_limit_ps", "join_slew_limit_ps = 70", "70 is not a value of the slew index"),
    ("join_slew_limit_ps", "join_slew_limit_ps = 80.5", "80.5 is not a value of the slew index"),
    ("join_slew_limit_ps", 'join_slew_limit_ps = "80"', "'80' is not a value of the slew index"),
    ("join_slew_limit_ps", "", "missing; the late and early views of the NAND2xp5 join need it"),
    ("mis_reduced", 'mis_reduced = ["NAND2xp5"]', "whose late and early views need the full grid"),
    ("mis_points", 'mis_points = ["tt_0p60"]', "'tt_0p60' is not a point of the request (tt_0p70)"),
    ("mis_points", 'mis_points = ["tt_0p70", "tt_0p70"]', "'tt_0p70' is listed 2 times"),
    ("mis_points", "mis_points = []", "[] must list points of the request by label"),
    ("mis_points", 'mis_points = "tt_0p70"', "'tt_0p70' must list points of the request by label"),
    ("mis_points", "mis_points = [0.7]", "[0.7] must list points of the request by label"),
], ids=["window-sign", "window-short", "gate", "no-gates", "reduced", "limit-off-index", "limit-between",
        "limit-text", "limit-missing", "join-reduced", "point-unknown", "point-twice", "points-empty", "points-text",
        "point-number"])
def test_mis_keys_refused(tmp_path, key, line, named):
    keys = {"skew_window_ps": "skew_window_ps = [-40, 40]", "mis_gates": 'mis_gates = ["NAND2xp5"]',
            "mis_reduced": "mis_reduced = []", "join_slew_limit_ps": "join_slew_limit_ps = 80", "mis_points": ""}
    keys[key] = line
    path = write_request(tmp_path, "corners", "\n".join(keys.values()) + "\n" + MACRO)
    assert_refused(path, key, named)


def test_mis_needs_a_macro(tmp_path):
    path = write_request(tmp_path, "corners", 'skew_window_ps = [-40, 40]\nmis_gates = ["NAND2xp5"]\ncorners')
    assert_refused(path, "mis_gates", "needs the macro keys")


def test_limit_without_views_refused(tmp_path):
    """A limit for a request whose sweep leaves out the macro's join gate, so that no view is asked for."""
    keys = 'skew_window_ps = [-40, 40]\nmis_gates = ["NOR2xp33"]\njoin_slew_limit_ps = 80\n'
    path = write_request(tmp_path, "corners", keys + MACRO)
    assert_refused(path, "join_slew_limit_ps", "need the macro's join gate in mis_gates")


@pytest.mark.parametrize("limit", [5, 320])
def test_limit_at_the_ends_of_the_slew_index_read(tmp_path, limit):
    keys = f'skew_window_ps = [-40, 40]\nmis_gates = ["NAND2xp5"]\njoin_slew_limit_ps = {limit}\n'
    job = request.load(write_request(tmp_path, "corners", keys + MACRO))
    assert job.join_slew_limit == limit and job.views


def test_mis_keys_read():
    job = request.load(CI)
    assert job.skew_window == (-40.0, 40.0)
    assert job.mis_gates[0] == "NAND2xp5" and "NAND2xp5" not in job.mis_reduced
    assert job.join_slew_limit == 80.0 and job.views


def test_mis_points_default_to_the_first_point():
    job = request.load(CI)
    assert job.mis_points == (job.points[0],)


def test_mis_points_keep_the_request_order(tmp_path):
    """Listed in the other order, the points still run in the order of vdd."""
    keys = ('skew_window_ps = [-40, 40]\nmis_gates = ["NAND2xp5"]\njoin_slew_limit_ps = 80\n'
            'mis_points = ["tt_0p50", "tt_0p70"]\n')
    path = write_request(tmp_path, "corners", keys + MACRO)
    path.write_text(path.read_text().replace("tt = [0.70]", "tt = [0.70, 0.60, 0.50]"))
    job = request.load(path)
    assert [point.label for point in job.mis_points] == ["tt_0p70", "tt_0p50"]


def test_point_label_keeps_every_swept_digit():
    assert request.Point("tt", 0.70, 25.0).label == "tt_0p70"
    assert request.Point("tt", 0.475, 25.0).label == "tt_0p475"
    assert request.Point("tt", 0.47, 25.0).label != request.Point("tt", 0.475, 25.0).label


# LIMITS AND NUMBERS

FULL = """name = "limits"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]
skew_window_ps = [-40, 40]
mis_gates = ["NAND2xp5"]
join_slew_limit_ps = 80
seed = 1

[vdd]
tt = [0.70]

[vddfit]
sweep = [0.30, 1.00]
step = 0.05
fit = [0.50, 0.60, 0.70, 0.80]

[spread]
sigma_vthn = 0.015
sigma_abs_vthp = 0.015
sigma_l = 0.5e-9
corr_vthn_abs_vthp = 0.3
corr_vthn_l = 0.2
corr_abs_vthp_l = 0.2

[sigma]
slew_ps = 40
load_ff = 5.76

[srbdhf]
short = 5
long = 7
monte_carlo = "tt_0p70"
"""

# key -> (line of FULL, the same line with {} for the value)
NUMBERS = {
    "length": ("length = 20", "length = {}"),
    "vdd.tt": ("tt = [0.70]", "tt = [0.70, {}]"),
    "skew_window_ps": ("skew_window_ps = [-40, 40]", "skew_window_ps = [-40, {}]"),
    "join_slew_limit_ps": ("join_slew_limit_ps = 80", "join_slew_limit_ps = {}"),
    "seed": ("seed = 1", "seed = {}"),
    "vddfit.sweep": ("sweep = [0.30, 1.00]", "sweep = [{}, 1.00]"),
    "vddfit.step": ("step = 0.05", "step = {}"),
    "vddfit.fit": ("fit = [0.50, 0.60, 0.70, 0.80]", "fit = [0.50, 0.60, 0.70, {}]"),
    **{f"spread.{key}": (line, f"{key} = {{}}") for key, line in (
        (line.split(" = ")[0], line) for line in FULL.splitlines()
        if line.startswith(("sigma_vthn", "sigma_abs_vthp", "sigma_l", "corr_")))},
    "sigma.slew_ps": ("slew_ps = 40", "slew_ps = {}"),
    "sigma.load_ff": ("load_ff = 5.76", "load_ff = {}"),
    "srbdhf.short": ("short = 5", "short = {}"),
    "srbdhf.long": ("long = 7", "long = {}"),
}


def write_full(folder, key=None, value=None, text=FULL):
    if key is not None:
        line, form = NUMBERS[key]
        assert text.count(line + "\n") == 1
        text = text.replace(line + "\n", form.format(value) + "\n")
    path = folder / "limits.toml"
    path.write_text(text)
    return path


def test_full_request_read(tmp_path):
    job = request.load(write_full(tmp_path))
    assert job.line.length == 20 and job.srbdhf.long == 7 and job.spread.slew == 40.0


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", '"0.5"'], ids=["nan", "inf", "minus-inf", "text"])
@pytest.mark.parametrize("key", sorted(NUMBERS))
def test_every_numeric_key_refuses_what_is_not_a_finite_number(tmp_path, key, value):
    path = write_full(tmp_path, key, value)
    with pytest.raises(request.RequestError) as refusal:
        request.load(path)
    assert str(refusal.value).startswith(f"{path}: {key}: "), refusal.value


@pytest.mark.parametrize("key, inside, past, named", [
    ("length", 64, 65, "65 stages is more than 64"),
    ("srbdhf.long", 64, 65, "65 stages is more than 64"),
    ("skew_window_ps", 14285, 14286, "reaches past 14285.7 ps"),
    ("vddfit.step", 0.01, 0.0099, "0.0099 V is finer than 0.01 V"),
    ("seed", 2 ** 63 - 1, 2 ** 63, f"must be a whole number from 0 to {2 ** 63 - 1}"),
    ("vdd.tt", 1.0, 1.0001, "1.0001 V lies outside 0.3 to 1.0 V"),
    ("sigma.slew_ps", 320, 320.01, "320.01 must be a finite number within the macro's grid, 5 to 320"),
], ids=["length", "srbdhf-long", "skew-window", "vddfit-step", "seed", "vdd", "sigma-slew"])
def test_limit_just_inside_and_just_past(tmp_path, key, inside, past, named):
    request.load(write_full(tmp_path, key, inside))
    assert_refused(write_full(tmp_path, key, past), key, named)


@pytest.mark.parametrize("inside, past", [("[-14285, 40]", "[-14286, 40]"), ("[-40, 14285]", "[-40, 14286]")],
                         ids=["early-end", "late-end"])
def test_skew_window_limit_at_each_end(tmp_path, inside, past):
    text = FULL.replace("skew_window_ps = [-40, 40]", "skew_window_ps = {}")
    assert request.load(write_full(tmp_path, text=text.format(inside))).skew_window == tuple(
        float(value) for value in inside.strip("[]").split(","))
    assert_refused(write_full(tmp_path, text=text.format(past)), "skew_window_ps", "reaches past 14285.7 ps")


@pytest.mark.parametrize("length, named", [(64, None), (65, "has 65 characters; a name has at most 64")])
def test_name_length_limit(tmp_path, length, named):
    path = write_full(tmp_path, text=FULL.replace('name = "limits"', f'name = "{"n" * length}"'))
    if named is None:
        assert request.load(path).name == "n" * length
    else:
        assert_refused(path, "name", named)


@pytest.mark.parametrize("name", ["runs", "kit", "signoff", "Runs"])
def test_names_of_the_tools_own_folders_refused(tmp_path, name):
    path = write_full(tmp_path, text=FULL.replace('name = "limits"', f'name = "{name}"'))
    assert_refused(path, "name", "is a folder that afmatch or signoff writes in build/")


def test_name_that_only_starts_like_a_tool_folder_read(tmp_path):
    path = write_full(tmp_path, text=FULL.replace('name = "limits"', 'name = "runs_r"'))
    assert request.load(path).name == "runs_r"


# BAD REQUEST CASES

BAD = Path(__file__).resolve().parent / "cases" / "bad_requests"
FIRST_LINES = tomllib.loads((BAD / "expected.toml").read_text())["first_line"]


def test_every_bad_request_case_has_its_first_line():
    assert sorted(FIRST_LINES) == sorted(path.name for path in BAD.glob("*.toml") if path.name != "expected.toml")


@pytest.mark.parametrize("case", sorted(FIRST_LINES))
def test_bad_request_is_refused_in_its_one_line(tmp_path, monkeypatch, capsys, case):
    """Run from a folder laid out like the project's root, so the path in the line is the one a user sees."""
    folder = tmp_path / "tests" / "cases" / "bad_requests"
    folder.mkdir(parents=True)
    shutil.copy(BAD / case, folder / case)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["run", f"tests/cases/bad_requests/{case}"]) == 1
    said = capsys.readouterr()
    assert said.err.splitlines() == [FIRST_LINES[case]]
    assert said.out == ""
    assert [str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*")] == [
        "tests", "tests/cases", "tests/cases/bad_requests", f"tests/cases/bad_requests/{case}"]
