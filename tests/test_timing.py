import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from afmatch import kit, macro, pin_load, request, spice, sta, timing, tools

TT = request.Point("tt", 0.70, 25.0)
BASE = """name = "{name}"
kit = "asap7"
flavour = "R"
length = {length}
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.70]
"""


def request_for(folder, length, name="path"):
    path = Path(folder) / f"{name}.toml"
    path.write_text(BASE.format(name=name, length=length))
    return request.load(path)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Macros of 1, 4, 20 and 40 stages, timed on the kit's tt tables."""
    build = tmp_path_factory.mktemp("timing")
    found = {}
    for length in (1, 4, 20, 40):
        job = request_for(build, length, f"n{length}")
        model = macro.build(job.line, "R", "tt")
        verilog, netlist = macro.write(model, build / job.name)
        report = sta.time_macro(timing.kit_libraries(model, TT), verilog.resolve(), model.name, timing.INPUT_SLEW_PS,
                                timing.LOAD_FF, model.stages(), build / job.name / "sta")
        found[length] = job, model, verilog, netlist, report
    return build, found


# BOUNDS

@pytest.mark.parametrize("sta_ps, passed", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_bound(sta_ps, passed):
    check = timing.judge("own_path", "tt_0p70", "rise", sta_ps, 100.0)
    assert check.passed is passed
    assert check.error_pct == pytest.approx(sta_ps - 100.0)


@pytest.mark.parametrize("sta_ps, spice_ps", [(None, 100.0), (100.0, 0.0), (math.nan, 100.0), (100.0, math.inf), (100.0, -5.0), (100, 100.0)])
def test_unreadable_delay_fails(sta_ps, spice_ps):
    with pytest.raises(timing.TimingError, match="is not a positive number"):
        timing.judge("shipped_path", "tt_0p70", "fall", sta_ps, spice_ps)


def test_not_run_check_never_passes():
    check = timing.Check("shipped_path", "tt_0p50", "rise", not_run="not a kit corner")
    assert not check.passed


# OPENSTA REPORT

def test_hand_sum_of_stage_lookups(built):
    """The path delay against the sum of report_dcalc's lookups, each taken at the edge that parity gives."""
    _, found = built
    _, model, _, _, report = found[20]
    for edge in ("rise", "fall"):
        other = "fall" if edge == "rise" else "rise"
        by_arc = {(lookup.instance, lookup.from_edge): lookup.delay for lookup in report.lookups}
        hand = sum(by_arc[(instance, edge if index % 2 == 0 else other)]
                   for index, (instance, _, _) in enumerate(model.stages()))
        swapped = sum(by_arc[(instance, other if index % 2 == 0 else edge)]
                      for index, (instance, _, _) in enumerate(model.stages()))
        assert report.paths[edge].arrival == pytest.approx(hand, abs=0.05)
        assert report.stage_sum(edge) == pytest.approx(hand, abs=0.01)
        assert abs(swapped - hand) > 1.0
        assert 150 < hand < 350


@pytest.mark.parametrize("length", [1, 4, 20, 40])
def test_odd_and_even_lengths_give_opposite_senses(built, length):
    _, found = built
    _, model, _, _, report = found[length]
    expected = "positive_unate" if length % 2 else "negative_unate"
    assert model.sense("req_in") == expected
    for edge in ("rise", "fall"):
        same = edge if length % 2 else ("fall" if edge == "rise" else "rise")
        assert report.paths[edge].output_edge == same
    assert len(report.paths["rise"].points) == 2 * (length + 1) + 2


def read_report(built):
    _, found = built
    _, model, _, _, report = found[4]
    return model, (report.script.parent / "sta.log").read_text()


@pytest.mark.parametrize("old, new, named", [
    ("afmatch: checks fall\n", "", "no checks fall section"),
    ("afmatch: end\n", "", "stops before its end"),
    ("afmatch: dcalc chain2 A Y\n", "", "no dcalc chain2 A Y section"),
    ("data arrival time", "data arrival", "cannot read the row"),
    ("^ chain1/A (NAND2xp5_ASAP7_75t_R)", "^ chain1/A NAND2xp5_ASAP7_75t_R", "cannot read the pin"),
    ("Delay = ", "Delay: ", "cannot read the arc"),
    ("Startpoint: req_in", "Startpoint: join_b", "no path from req_in to req_out"),
], ids=["section", "end", "dcalc", "arrival", "pin", "delay", "start"])
def test_garbled_report_fails(built, old, new, named):
    model, text = read_report(built)
    assert old in text
    with pytest.raises(sta.StaError, match=named):
        sta.parse_report(text.replace(old, new, 1), model.stages())


def test_garbled_number_fails(built):
    model, text = read_report(built)
    row = next(line for line in text.splitlines() if line.endswith("v chain1/Y (NAND2xp5_ASAP7_75t_R)"))
    with pytest.raises(sta.StaError, match="cannot read the row"):
        sta.parse_report(text.replace(row, row.replace(".", ",", 1)), model.stages())


def test_sta_error_line_fails(tmp_path):
    with pytest.raises(sta.StaError, match=r"sta said: Error"):
        sta.run("read_liberty nokit.lib\nputs {afmatch: end}\n", tmp_path)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.ToolError, match="^sta is not on the PATH$"):
        sta.run("puts {afmatch: end}\n", tmp_path)


# NGSPICE

def test_path_deck_and_direct_run_agree(built):
    """Two simulations of one path: OpenSTA's write_path_spice deck on the flattened netlist, and our deck of the
    macro's subcircuit."""
    build, found = built
    job, model, verilog, netlist, _ = found[4]
    shipped = timing.shipped_path(job, model, verilog, TT, build)
    report = sta.time_macro(timing.kit_libraries(model, TT), verilog.resolve(), model.name, timing.INPUT_SLEW_PS,
                            timing.LOAD_FF, model.stages(), build / "again")
    direct = timing.direct_run(model, netlist, TT, report.paths["rise"].arrival, build / "runs")
    for check in shipped:
        assert check.passed, check
        assert check.spice_ps == pytest.approx(direct[check.edge][0], rel=0.02)
        assert check.sta_ps == pytest.approx(report.paths[check.edge].arrival)
    assert direct["rise"][0] != pytest.approx(direct["fall"][0], abs=0.5)


def test_length_1_is_timed_in_ngspice(built):
    build, found = built
    job, model, verilog, _, _ = found[1]
    for check in timing.shipped_path(job, model, verilog, TT, build):
        assert check.passed, check


def test_short_window_fails_its_measurement(built):
    build, found = built
    _, model, _, netlist, _ = found[20]
    with pytest.raises(spice.SimulationError, match=r"measure\s+out_first .*out of interval"):
        timing.direct_run(model, netlist, TT, 1.0, build / "runs")


def test_output_before_its_input_fails():
    deck = spice.Deck("macro", "", [], 1)
    with pytest.raises(timing.TimingError, match="do not follow the input edges"):
        timing.path_delays(deck, [0, 10e-12, 5e-12, 100e-12, 120e-12])
    with pytest.raises(timing.TimingError, match="do not follow the input edges"):
        timing.path_delays(deck, [0, 10e-12, 200e-12, 100e-12, 220e-12])
    assert timing.path_delays(deck, [0, 10e-12, 50e-12, 100e-12, 160e-12]) == \
        pytest.approx({"rise": 40.0, "fall": 60.0})


def test_missing_write_path_spice_deck_fails(tmp_path):
    header = kit.find_cell("NAND2xp5", "R", "tt").header
    with pytest.raises(timing.TimingError, match="write_path_spice did not write it"):
        timing.playback_deck(tmp_path / "path_1.sp", header, TT, "rise", "fall", 100.0, tmp_path / "runs")


# COMMAND LINE

def test_time_without_ngspice_is_one_line(tmp_path):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "sta").symlink_to(tools.shutil.which("sta"))
    (tmp_path / "short.toml").write_text(BASE.format(name="short", length=2))
    done = subprocess.run([sys.executable, "-m", "afmatch", "time", "short.toml"], cwd=tmp_path, capture_output=True,
                          text=True, env={**os.environ, "PATH": str(tmp_path / "bin")})
    assert done.returncode == 1
    assert done.stderr.splitlines() == ["afmatch: ngspice is not on the PATH"], done.stderr


def test_time_without_own_library_names_it(tmp_path, monkeypatch, capsys):
    from afmatch import cli
    monkeypatch.chdir(tmp_path)
    (tmp_path / "short.toml").write_text(BASE.format(name="short", length=2))
    assert cli.main(["time", "short.toml"]) == 1
    assert "kitcells_R_tt_0p70.lib is missing; afmatch characterise short.toml writes it" in capsys.readouterr().err


def test_time_exits_1_on_a_miss(tmp_path, monkeypatch, capsys):
    from afmatch import cli
    monkeypatch.chdir(tmp_path)
    (tmp_path / "short.toml").write_text(BASE.format(name="short", length=2))
    checks = [timing.judge("own_path", "tt_0p70", "rise", 110.01, 100.0),
              timing.judge("own_path", "tt_0p70", "fall", 109.99, 100.0)]
    monkeypatch.setattr(timing, "time_request", lambda job, build: checks)
    (tmp_path / "build" / "short" / "lib").mkdir(parents=True)
    (tmp_path / "build" / "short" / "lib" / "kitcells_R_tt_0p70.lib").write_text("library")
    assert cli.main(["time", "short.toml"]) == 1
    error = capsys.readouterr().err.splitlines()
    assert error == ["afmatch: own_path tt_0p70 req_in rise: OpenSTA 110.01 ps against ngspice 100.00 ps is "
                     "+10.01%, past the 10% bound",
                     "afmatch: left out kitcells_R_tt_0p70.lib, moved to build/short/left_out, because it misses a "
                     "check (own_path req_in rise +10.01%)"]
    assert not (tmp_path / "build" / "short" / "lib" / "kitcells_R_tt_0p70.lib").exists()


def test_path_deck_at_another_supply_fails(built, tmp_path):
    """A write_path_spice deck whose library was at 0.70 V, played back at 0.50 V, is refused."""
    build, found = built
    job, model, verilog, _, _ = found[1]
    timing.shipped_path(job, model, verilog, TT, build)
    written = build / job.name / "timing" / TT.label / "shipped" / "rise" / "path_1.sp"
    header = kit.find_cell("NAND2xp5", "R", "tt").header
    low = request.Point("tt", 0.50, 25.0)
    with pytest.raises(timing.TimingError, match=r"supplies its stages at \[0\.7\] V, not at 0\.5 V"):
        timing.playback_deck(written, header, low, "rise", "rise", 100.0, build / "runs")
    assert timing.playback_deck(written, header, TT, "rise", "rise", 100.0, build / "runs").expected == 1


# THE FF CORNER

FF_REQUEST = BASE.replace('corners = ["tt"]', 'corners = ["ff"]').replace("tt = [0.70]", "ff = [0.77]")


def test_ff_header_reaches_both_path_decks(tmp_path, monkeypatch):
    """The ff point as the request gives it, from the kit's ff header: the write_path_spice deck and our direct
    deck both run at 0 C on 0.77 V with the FF models, and the path comes out faster than at tt."""
    (tmp_path / "ff.toml").write_text(FF_REQUEST.format(name="ff", length=1))
    job = request.load(tmp_path / "ff.toml")
    point, = job.points
    assert (point.corner, point.vdd, point.temp) == ("ff", 0.77, 0.0)
    header = kit.find_cell("NAND2xp5", "R", "ff").header
    assert header.operating_conditions["voltage"] == 0.77
    assert header.operating_conditions["temperature"] == 0.0

    decks, run_all = [], spice.run_all
    monkeypatch.setattr(spice, "run_all", lambda found, *rest: decks.extend(found) or run_all(found, *rest))
    model = macro.build(job.line, "R", "ff")
    verilog, netlist = macro.write(model, tmp_path / job.name)
    shipped = timing.shipped_path(job, model, verilog, point, tmp_path)
    direct = timing.direct_run(model, netlist, point, max(check.sta_ps for check in shipped), tmp_path / "runs")
    assert [deck.name.split()[0].split("/")[0] for deck in decks] == ["write_path_spice"] * 2 + [model.name]
    for deck in decks:
        lines = deck.text.splitlines()
        assert ".temp 0" in lines, deck.name
        assert "7nm_FF.pm" in deck.text and "7nm_TT.pm" not in deck.text, deck.name
        supplies = [line.split()[-1] for line in lines if line.lower().startswith("v") and "vdd 0" in line.lower()]
        assert supplies and {float(value) for value in supplies} == {0.77}, (deck.name, supplies)

    (tmp_path / "tt.toml").write_text(BASE.format(name="tt", length=1))
    typical = request.load(tmp_path / "tt.toml")
    model_tt = macro.build(typical.line, "R", "tt")
    verilog_tt, _ = macro.write(model_tt, tmp_path / typical.name)
    for fast, slow in zip(shipped, timing.shipped_path(typical, model_tt, verilog_tt, TT, tmp_path)):
        assert fast.spice_ps < slow.spice_ps, (fast, slow)
        assert fast.spice_ps == pytest.approx(direct[fast.edge][0], rel=0.05)


# LEFT OUT

def left_out_job(folder):
    (folder / "two.toml").write_text(BASE.replace('corners = ["tt"]', 'corners = ["tt", "ff"]')
                                     .replace("tt = [0.70]", "tt = [0.70]\nff = [0.77]").format(name="two", length=2))
    job = request.load(folder / "two.toml")
    for file in ("kitcells_R_tt_0p70.lib", "kitcells_R_ff_0p77.lib", "afmatch_R_tt_0p70.lib",
                 "afmatch_R_ff_0p77.lib"):
        (folder / "build" / "two" / "lib").mkdir(parents=True, exist_ok=True)
        (folder / "build" / "two" / "lib" / file).write_text(file)
    return job


def test_only_a_library_past_the_bound_is_left_out(tmp_path):
    job = left_out_job(tmp_path)
    checks = [timing.judge("own_path", "ff_0p77", "fall", 110.01, 100.0),
              timing.judge("own_path", "ff_0p77", "rise", 109.99, 100.0),
              timing.judge("own_path", "tt_0p70", "fall", 109.99, 100.0),
              timing.judge("macro_path", "ff_0p77", "rise", 90.01, 100.0),
              timing.judge("macro_path", "tt_0p70", "rise", 89.99, 100.0),
              timing.judge("shipped_path", "tt_0p70", "rise", 150.0, 100.0)]
    moved = timing.leave_out(job, checks, tmp_path / "build")
    assert [(target.name, [check.edge for check in found]) for target, found in moved] == \
        [("afmatch_R_tt_0p70.lib", ["rise"]), ("kitcells_R_ff_0p77.lib", ["fall"])]
    assert sorted(path.name for path in (tmp_path / "build" / "two" / "lib").iterdir()) == \
        ["afmatch_R_ff_0p77.lib", "kitcells_R_tt_0p70.lib"]
    assert (tmp_path / "build" / "two" / "left_out" / "kitcells_R_ff_0p77.lib").read_text() == "kitcells_R_ff_0p77.lib"

    # the next run passes at ff, so the copy left out before goes
    (tmp_path / "build" / "two" / "lib" / "kitcells_R_ff_0p77.lib").write_text("again")
    again = [timing.judge("own_path", "ff_0p77", "fall", 109.99, 100.0)]
    assert timing.leave_out(job, again, tmp_path / "build") == []
    assert not (tmp_path / "build" / "two" / "left_out" / "kitcells_R_ff_0p77.lib").exists()
    assert (tmp_path / "build" / "two" / "lib" / "kitcells_R_ff_0p77.lib").read_text() == "again"


def test_a_library_left_out_is_named_as_such(tmp_path, monkeypatch, capsys):
    """After afmatch time has left the kit-cell library out, the next run says so instead of asking for it to be
    characterised."""
    from afmatch import cli
    monkeypatch.chdir(tmp_path)
    (tmp_path / "short.toml").write_text(BASE.format(name="short", length=2))
    (tmp_path / "build" / "short" / "left_out").mkdir(parents=True)
    (tmp_path / "build" / "short" / "left_out" / "kitcells_R_tt_0p70.lib").write_text("library")
    assert cli.main(["time", "short.toml"]) == 1
    error = capsys.readouterr().err
    assert "kitcells_R_tt_0p70.lib was left out by afmatch time short.toml, because it missed a path or " \
           "pin-capacitance check" in error, error
    assert "afmatch characterise" not in error


def test_leaving_out_a_missing_library_fails(tmp_path):
    job = left_out_job(tmp_path)
    (tmp_path / "build" / "two" / "lib" / "kitcells_R_ff_0p77.lib").unlink()
    with pytest.raises(timing.TimingError, match="kitcells_R_ff_0p77.lib is missing"):
        timing.leave_out(job, [timing.judge("own_path", "ff_0p77", "fall", 111.0, 100.0)], tmp_path / "build")
    with pytest.raises(timing.TimingError, match="ss_0p63, which is not a point of the request"):
        timing.leave_out(job, [timing.judge("own_path", "ss_0p63", "fall", 111.0, 100.0)], tmp_path / "build")


# OPENSTA REPORT OF THE MIS VIEWS

VIEWS_REPORT = Path(__file__).resolve().parent / "cases" / "sta_views_report.txt"


def test_views_report_reads():
    """OpenSTA 3.1.0's report of the plain macro sample read as -max and as -min, both inputs rising, join_b at
    150 ps: the max path comes from req_in and the min path from join_b."""
    timed = sta.parse_arrivals(VIEWS_REPORT.read_text(), "rise", ["req_in", "join_b"])
    assert (timed.late_from, timed.early_from) == ("req_in", "join_b")
    assert timed.late.arrival == pytest.approx(219.2579)
    assert timed.early.arrival == pytest.approx(197.3206)
    assert timed.late.output_edge == timed.early.output_edge == "fall"


def test_views_report_with_the_join_pin_on_the_other_edge():
    """At an odd length the join pin falls while req_in rises; each start is read at its own edge."""
    text = VIEWS_REPORT.read_text()
    for old in (" ^ input external delay\n  80.0000", " ^ join_b (in)", " ^ macro/join_b"):
        assert old in text
        text = text.replace(old, old.replace("^", "v"))
    timed = sta.parse_arrivals(text, {"req_in": "rise", "join_b": "fall"}, ["req_in", "join_b"])
    assert (timed.late_from, timed.early_from) == ("req_in", "join_b")
    assert timed.early.arrival == pytest.approx(197.3206)
    with pytest.raises(sta.StaError, match="does not run from join_b rise"):
        sta.parse_arrivals(text, "rise", ["req_in", "join_b"])


@pytest.mark.parametrize("old, new, named", [
    ("afmatch: min\n", "afmatch: mid\n", "no min section"),
    ("afmatch: end\n", "", "stops before its end"),
    ("Startpoint: join_b (input port)", "Startpoint: join_c (input port)", "starts at no input"),
    ("Path Type: min", "Path Type: max", "is not a min path"),
    ("  41.6070   47.3206  197.3206 v macro/req_out", "  41.6070   47.32x6  197.3206 v macro/req_out",
     "cannot read the row"),
    ("                     219.2579   data arrival time", "", "no data arrival time"),
], ids=["section", "end", "start", "kind", "row", "arrival"])
def test_garbled_views_report_fails(old, new, named):
    text = VIEWS_REPORT.read_text()
    assert old in text
    with pytest.raises(sta.StaError, match=named):
        sta.parse_arrivals(text.replace(old, new, 1), "rise", ["req_in", "join_b"])


# PIN CAPACITANCE OF THE MACRO

def test_a_macro_pin_past_the_capacitance_bound_leaves_the_macro_library_out(tmp_path):
    job = left_out_job(tmp_path)
    checks = [timing.judge("own_path", "ff_0p77", "fall", 101.0, 100.0),
              timing.judge("macro_path", "ff_0p77", "fall", 101.0, 100.0),
              pin_load.judge("ff_0p77", "join_b", "rise", "req_in=1", 0.7, 0.35),
              pin_load.judge("tt_0p70", "join_b", "rise", "req_in=1", 0.3639, 0.35)]
    moved = timing.leave_out(job, checks, tmp_path / "build")
    assert [(target.name, [check.label for check in found]) for target, found in moved] == \
        [("afmatch_R_ff_0p77.lib", ["join_b rise"])]
    assert sorted(path.name for path in (tmp_path / "build" / "two" / "lib").iterdir()) == \
        ["afmatch_R_tt_0p70.lib", "kitcells_R_ff_0p77.lib", "kitcells_R_tt_0p70.lib"]


def test_pin_capacitance_miss_is_one_line_and_exit_1(tmp_path, monkeypatch, capsys):
    from afmatch import cli
    monkeypatch.chdir(tmp_path)
    (tmp_path / "short.toml").write_text(BASE.format(name="short", length=2))
    checks = [timing.judge("own_path", "tt_0p70", "rise", 101.0, 100.0),
              pin_load.judge("tt_0p70", "join_b", "fall", "req_in=1", 0.7, 0.35)]
    monkeypatch.setattr(timing, "time_request", lambda job, build: checks)
    (tmp_path / "build" / "short" / "lib").mkdir(parents=True)
    (tmp_path / "build" / "short" / "lib" / "afmatch_R_tt_0p70.lib").write_text("library")
    assert cli.main(["time", "short.toml"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "afmatch: pin_capacitance tt_0p70 join_b fall: written 0.7000 fF against the delay-matched 0.3500 fF "
        "(req_in=1) is +100.00%, past the 4% bound",
        "afmatch: left out afmatch_R_tt_0p70.lib, moved to build/short/left_out, because it misses a check "
        "(pin_capacitance join_b fall +100.00%)"]


def test_report_gives_the_pin_capacitance_table(tmp_path):
    (tmp_path / "short.toml").write_text(BASE.format(name="short", length=2))
    job = request.load(tmp_path / "short.toml")
    checks = [timing.judge("own_path", "tt_0p70", "rise", 101.0, 100.0),
              pin_load.judge("tt_0p70", "req_in", "rise", "join_b=1", 0.3428, 0.3429, "build/runs/abc")]
    timing.write_report(tmp_path / "report.md", job, "afm_made_up", checks)
    text = (tmp_path / "report.md").read_text()
    assert "| tt_0p70 | req_in | rise | join_b=1 | 0.3428 | 0.3429 | -0.03% | pass | `build/runs/abc` |" in text
    timing.write_csv(tmp_path / "pin_capacitance.csv", checks[1:])
    assert (tmp_path / "pin_capacitance.csv").read_text().splitlines()[1] == \
        "pin_capacitance,tt_0p70,req_in,rise,join_b=1,0.3428,0.3429,-0.03,4,pass,build/runs/abc"
    with pytest.raises(timing.TimingError, match="no check ran"):
        timing.write_csv(tmp_path / "empty.csv", [])


@pytest.mark.parametrize("length, rising_gives", [(20, "fall"), (19, "rise")])
def test_output_edges_must_follow_the_request_before_any_deck(tmp_path, length, rising_gives):
    """The check that own_path and shipped_path make on OpenSTA's paths, at every point: through a NAND2xp5 join
    req_in rising gives req_out falling at an even length and rising at an odd one; a Verilog one stage short or
    long turns both edges round and stops the command."""
    from types import SimpleNamespace
    model = macro.build(request.Line(length, "xp5", "A", "NAND2xp5"), "R", "tt")
    falling_gives = "rise" if rising_gives == "fall" else "fall"
    right = SimpleNamespace(paths={"rise": SimpleNamespace(output_edge=rising_gives),
                                   "fall": SimpleNamespace(output_edge=falling_gives)})
    assert timing.check_output_edges(model, right, tmp_path) == {"rise": rising_gives, "fall": falling_gives}
    wrong = SimpleNamespace(paths={"rise": SimpleNamespace(output_edge=falling_gives),
                                   "fall": SimpleNamespace(output_edge=rising_gives)})
    with pytest.raises(timing.TimingError, match=f"req_in rise reaches req_out {falling_gives}, but the request's "
                                                 f"length and join gate give {rising_gives}"):
        timing.check_output_edges(model, wrong, tmp_path)
