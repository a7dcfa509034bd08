import math
import re
import tomllib
import types
from pathlib import Path

import pytest

from afmatch import macro, request, srbdhf, sta, tools, vddfit

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(__file__).parent / "cases" / "srbdhf" / "request.toml"
LIBRARY = ROOT / "lib" / "samples" / "kitcells_R_tt_0p70.lib"
TT = request.Point("tt", 0.70, 25.0)
PORTS = (macro.PATH_IN, macro.PATH_OUT)


def path_delays(line=(300.0, 320.0), long=(200.0, 230.0), short=(80.0, 95.0)):
    """{path: {edge: ps}} from (rise, fall) of each path."""
    return {path: dict(zip(srbdhf.EDGES, values)) for path, values in (("line", line), ("long", long),
                                                                         ("short", short))}


def other(edge):
    return "fall" if edge == "rise" else "rise"


# MARGINS

@pytest.mark.parametrize("line, long, setup, edges", [
    ((300.0, 320.0), (200.0, 230.0), 70.0, ("rise", "fall")),
    ((320.0, 300.0), (230.0, 200.0), 70.0, ("fall", "rise")),
    ((300.0, 320.0), (230.0, 200.0), 70.0, ("rise", "rise")),
    ((320.0, 300.0), (200.0, 230.0), 70.0, ("fall", "fall")),
])
def test_setup_takes_faster_line_edge_and_slower_long_edge(line, long, setup, edges):
    found = srbdhf.margins(path_delays(line=line, long=long))
    assert found.setup == pytest.approx(setup)
    assert (found.edges["line"], found.edges["long"]) == edges


def test_line_shorter_than_long_path_gives_negative_setup():
    assert srbdhf.margins(path_delays(line=(200.0, 210.0), long=(230.0, 220.0))).setup == pytest.approx(-30.0)
    assert srbdhf.margins(path_delays(line=(230.0, 220.0), long=(200.0, 210.0))).setup == pytest.approx(10.0)


@pytest.mark.parametrize("short, hold, edge", [((80.0, 95.0), 80.0, "rise"), ((95.0, 80.0), 80.0, "fall")])
def test_hold_is_short_paths_faster_edge(short, hold, edge):
    found = srbdhf.margins(path_delays(short=short))
    assert found.hold == hold
    assert found.edges["short"] == edge


def test_hold_comes_from_path_named_short_when_it_is_the_longer():
    found = srbdhf.margins(path_delays(long=(90.0, 100.0), short=(260.0, 250.0)))
    assert found.hold == 250.0 and found.edges["short"] == "fall"
    assert found.setup == pytest.approx(200.0)


def test_setup_margin_alone():
    assert srbdhf.setup_margin({"rise": 300.0, "fall": 320.0}, {"rise": 230.0, "fall": 200.0}) == \
        (pytest.approx(70.0), "rise", "rise")
    assert srbdhf.setup_margin({"rise": 320.0, "fall": 300.0}, {"rise": 200.0, "fall": 230.0}) == \
        (pytest.approx(70.0), "fall", "fall")
    with pytest.raises(srbdhf.SrbdhfError):
        srbdhf.setup_margin({"rise": math.nan, "fall": 300.0}, {"rise": 200.0, "fall": 230.0})
    with pytest.raises(srbdhf.SrbdhfError):
        srbdhf.setup_margin({"rise": 300.0, "fall": 320.0}, {"rise": 200.0})


@pytest.mark.parametrize("path", srbdhf.PATHS)
@pytest.mark.parametrize("garble", [
    lambda delays, path: delays.pop(path),
    lambda delays, path: delays[path].pop("fall"),
    lambda delays, path: delays[path].update(rise=math.nan),
    lambda delays, path: delays[path].update(fall=math.inf),
    lambda delays, path: delays[path].update(rise=300),
], ids=["missing path", "missing edge", "nan", "inf", "int"])
def test_missing_or_garbled_delay_fails(path, garble):
    delays = path_delays()
    garble(delays, path)
    with pytest.raises(srbdhf.SrbdhfError, match=f"the {path} path"):
        srbdhf.margins(delays)


# YIELD

def test_yield_against_normal_table():
    # mu / sigma = 2, Phi(2) from a normal table
    assert srbdhf.timing_yield(10.0, 5.0) == pytest.approx(0.977249868, abs=1e-9)
    assert srbdhf.yield_loss(10.0, 5.0) == pytest.approx(0.022750132, abs=1e-9)


def test_yield_at_zero_mean_is_one_half():
    assert srbdhf.timing_yield(0.0, 5.0) == 0.5
    assert srbdhf.timing_yield(-0.0, 0.1) == 0.5


@pytest.mark.parametrize("mean", [0.5, 3.0, 10.0, 17.5])
def test_yield_is_symmetric(mean):
    assert srbdhf.timing_yield(-mean, 5.0) == pytest.approx(1 - srbdhf.timing_yield(mean, 5.0), abs=1e-15)


def test_yield_loss_keeps_digits_past_rounding():
    # mu / sigma = 10: Y rounds to 1 in double precision, the loss from a table is 7.6198530241605e-24
    assert srbdhf.yield_loss(50.0, 5.0) == pytest.approx(7.6198530241605e-24, rel=1e-6, abs=0)
    assert 1 - srbdhf.timing_yield(50.0, 5.0) == 0.0
    assert srbdhf.yield_loss(-50.0, 5.0) == pytest.approx(1.0)


def test_combined_yield_is_the_product():
    assert srbdhf.combined_yield(0.9, 0.8) == pytest.approx(0.72)
    assert srbdhf.combined_yield(0.8, 0.9) == pytest.approx(0.72)
    stats = srbdhf.Statistics(5.0, 10.0, 2.0)
    setup, hold, both = stats.yields(10.0, 4.0)
    assert setup == pytest.approx(0.977249868, abs=1e-9) and hold == pytest.approx(0.977249868, abs=1e-9)
    assert both == pytest.approx(0.977249868 ** 2, abs=1e-9)
    # mu / sigma = 1 on the independent-paths sigma: Phi(1) from a normal table
    assert stats.yields(10.0, 4.0, paths=True)[0] == pytest.approx(0.841344746, abs=1e-9)


@pytest.mark.parametrize("mean, spread", [(10.0, 0.0), (10.0, -5.0), (math.nan, 5.0), (10.0, math.nan),
                                          (math.inf, 5.0), (10.0, math.inf)])
def test_yield_without_a_spread_fails(mean, spread):
    with pytest.raises(srbdhf.SrbdhfError):
        srbdhf.timing_yield(mean, spread)
    with pytest.raises(srbdhf.SrbdhfError):
        srbdhf.yield_loss(mean, spread)


def test_combined_loss_is_one_less_the_product():
    first, second = srbdhf.yield_loss(10.0, 5.0), srbdhf.yield_loss(5.0, 5.0)
    expected = 1 - srbdhf.combined_yield(srbdhf.timing_yield(10.0, 5.0), srbdhf.timing_yield(5.0, 5.0))
    assert srbdhf._combined_loss(first, second) == pytest.approx(expected, rel=1e-12)
    assert srbdhf._combined_loss(1e-30, 2e-30) == pytest.approx(3e-30, rel=1e-12, abs=0)


# STATISTICS

SIGMAS = (0.01, 0.02, 0.0)
CORRELATIONS = (0.5, 0.0, 0.0)
SENSITIVITY = {
    "line": {"rise": [100.0, 40.0, 0.0], "fall": [300.0, -200.0, 0.0]},
    "long": {"rise": [10.0, 80.0, 0.0], "fall": [60.0, 10.0, 0.0]},
    "short": {"rise": [50.0, 20.0, 0.0], "fall": [-30.0, 90.0, 0.0]},
}


@pytest.mark.parametrize("line, long", [((300.0, 320.0), (200.0, 230.0)), ((320.0, 300.0), (230.0, 200.0))])
def test_setup_sigma_of_equal_sensitivities(line, long):
    chosen = srbdhf.margins(path_delays(line=line, long=long))
    one, other_edge = [100.0, 0.0, 0.0], [400.0, 0.0, 0.0]
    sensitivity = {"line": {chosen.edges["line"]: one, other(chosen.edges["line"]): other_edge},
                   "long": {chosen.edges["long"]: one, other(chosen.edges["long"]): other_edge},
                   "short": SENSITIVITY["short"]}
    found = srbdhf.statistics(sensitivity, chosen, (0.02, 0.01, 0.0), (0.0, 0.0, 0.0))

    # 100 ps/V * 20 mV = 2 ps on each path
    assert found.setup_sigma == pytest.approx(0.0, abs=1e-12)
    assert found.setup_sigma_paths == pytest.approx(2.0 * math.sqrt(2))


@pytest.mark.parametrize("line, long, short, setup_sigma, paths_sigma, hold_sigma", [
    # line rise - long fall = (40, 30): 0.4^2 + 0.6^2 + 2 * 0.5 * 0.4 * 0.6 = 0.76
    # line rise (1.0, 0.8): 2.44, long fall (0.6, 0.2): 0.52; short rise (0.5, 0.4): 0.61
    ((300.0, 320.0), (200.0, 230.0), (80.0, 95.0), 0.871780, math.sqrt(2.44 + 0.52), 0.781025),
    # line fall - long rise = (290, -280): 2.9^2 + 5.6^2 - 2 * 0.5 * 2.9 * 5.6 = 23.53
    # line fall (3.0, -4.0): 13.0, long rise (0.1, 1.6): 2.73; short fall (-0.3, 1.8): 2.79
    ((320.0, 300.0), (230.0, 200.0), (95.0, 80.0), 4.850773, math.sqrt(13.0 + 2.73), 1.670329),
])
def test_sigmas_against_hand_calculation(line, long, short, setup_sigma, paths_sigma, hold_sigma):
    chosen = srbdhf.margins(path_delays(line=line, long=long, short=short))
    found = srbdhf.statistics(SENSITIVITY, chosen, SIGMAS, CORRELATIONS)
    assert found.setup_sigma == pytest.approx(setup_sigma, rel=1e-6)
    assert found.setup_sigma_paths == pytest.approx(paths_sigma, rel=1e-9)
    assert found.hold_sigma == pytest.approx(hold_sigma, rel=1e-6)


# PATH CHECK

MEASURED = {"line": {"rise": 300.0, "fall": 320.0}, "long": {"rise": 200.0, "fall": 230.0},
            "short": {"rise": 80.0, "fall": 95.0}}


def timed_paths():
    return {name: dict(MEASURED["line" if name.startswith("line") else name]) for name in srbdhf.STA_CHECKS}


def measured_paths():
    return {path: dict(delays) for path, delays in MEASURED.items()}


def test_every_check_and_edge_is_judged():
    runs = {"long": ("long/run.tcl", "runs/long")}
    checks = srbdhf.check_paths(TT, timed_paths(), measured_paths(), runs)
    assert [(check.check, check.edge) for check in checks] == [
        (f"srbdhf_{name}", edge) for name in srbdhf.STA_CHECKS for edge in srbdhf.EDGES]
    assert all(check.passed and check.point == "tt_0p70" and check.bound_pct == 10.0 for check in checks)
    assert {(check.sta_run, check.spice_run) for check in checks if check.check == "srbdhf_long"} == \
        {("long/run.tcl", "runs/long")}


@pytest.mark.parametrize("name", list(srbdhf.STA_CHECKS))
@pytest.mark.parametrize("edge", srbdhf.EDGES)
@pytest.mark.parametrize("factor, passed", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_path_bound(name, edge, factor, passed):
    timed = timed_paths()
    timed[name][edge] *= factor
    checks = srbdhf.check_paths(TT, timed, measured_paths(), {})
    judged = {(check.check, check.edge): check for check in checks}
    assert judged.pop((f"srbdhf_{name}", edge)).passed is passed
    assert all(check.passed for check in judged.values())


def missing_check(timed, measured):
    timed.pop("line_macro")


def missing_path(timed, measured):
    measured.pop("line")


def missing_edge(timed, measured):
    timed["short"].pop("fall")


def none_delay(timed, measured):
    timed["long"]["rise"] = None


def nan_sta_delay(timed, measured):
    timed["line_cells"]["fall"] = math.nan


def nan_spice_delay(timed, measured):
    measured["short"]["rise"] = math.nan


@pytest.mark.parametrize("garble", [missing_check, missing_path, missing_edge, none_delay, nan_sta_delay,
                                    nan_spice_delay])
def test_missing_or_garbled_path_fails(garble):
    timed, measured = timed_paths(), measured_paths()
    garble(timed, measured)
    with pytest.raises(srbdhf.SrbdhfError, match="tt_0p70"):
        srbdhf.check_paths(TT, timed, measured, {})


# OPENSTA

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """The five-stage logic path of xp5 cells on pin A, timed on the sample kit-cell library at tt, 0.70 V."""
    folder = tmp_path_factory.mktemp("srbdhf")
    path = macro.build_path(5, "xp5", "A", "R")
    verilog, _ = macro.write(path, folder / "bench", folder / "kit")
    stages = [list(stage) for stage in path.stages()]
    report = sta.time_macro([LIBRARY.resolve()], verilog.resolve(), path.name, 25.0, 0.0, stages, folder / "sta",
                            ports=PORTS)
    return path, verilog, stages, report, (folder / "sta" / "sta.log").read_text()


@pytest.mark.parametrize("edge", srbdhf.EDGES)
def test_path_delay_is_the_sum_of_stage_lookups(timed, edge):
    path, _, stages, report, _ = timed
    arrival = report.paths[edge].arrival
    assert report.stage_sum(edge) == pytest.approx(arrival, abs=0.01)

    # every NAND2 stage inverts, so the input edge of each stage alternates along the chain
    by_arc = {(lookup.instance, lookup.from_edge): lookup.delay for lookup in report.lookups}
    hand = sum(by_arc[(instance, edge if index % 2 == 0 else other(edge))]
               for index, (instance, _, _) in enumerate(stages))
    swapped = sum(by_arc[(instance, other(edge) if index % 2 == 0 else edge)]
                  for index, (instance, _, _) in enumerate(stages))
    assert hand == pytest.approx(arrival, abs=0.01)
    assert abs(swapped - hand) > 0.1
    assert report.paths[edge].output_edge == other(edge)
    assert [point.pin for point in report.paths[edge].points if point.pin.endswith("/Y")] == \
        [f"chain{stage}/Y" for stage in range(1, path.length + 1)]


def test_garbled_number_in_path_row_fails(timed):
    _, _, stages, _, text = timed
    row = next(line for line in text.splitlines() if line.endswith("chain3/Y (NAND2xp5_ASAP7_75t_R)"))
    delay = row.split()[-5]
    garbled = row.replace(f" {delay} ", " slow ", 1)
    assert garbled != row
    sta.parse_report(text, stages, ports=PORTS)
    with pytest.raises(sta.StaError, match="cannot read the row"):
        sta.parse_report(text.replace(row, garbled, 1), stages, ports=PORTS)


def test_report_without_checks_fall_fails(timed):
    _, _, stages, _, text = timed
    assert "afmatch: checks fall\n" in text
    with pytest.raises(sta.StaError, match="no checks fall section"):
        sta.parse_report(text.replace("afmatch: checks fall\n", ""), stages, ports=PORTS)


def test_missing_sta_fails(timed, tmp_path, monkeypatch):
    path, verilog, stages, _, _ = timed
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(tools.ToolError, match="^sta is not on the PATH$"):
        sta.time_macro([LIBRARY.resolve()], verilog.resolve(), path.name, 25.0, 0.0, stages, tmp_path / "sta",
                       ports=PORTS)


# MODEL

# end-stage fits far from the middle one, so that a path model that took them would show
FIT = vddfit.Fit("R", (0.5, 0.6, 0.7, 0.8), {"k1": 2.0, "k2": 2.5, "vthn": 0.25, "abs_vthp": 0.22, "esat_l": 1.0},
                 {}, 0.0,
                 first=vddfit.Fit("R", (), {"k1": 6.0, "k2": 7.5, "vthn": 0.15, "abs_vthp": 0.12, "esat_l": 9.0}, {},
                                  0),
                 last=vddfit.Fit("R", (), {"k1": 4.0, "k2": 5.0, "vthn": 0.25, "abs_vthp": 0.22, "esat_l": 1.0}, {}, 0))


def model_bench(point=TT, join="NAND2xp5"):
    line = macro.build(request.Line(20, "xp5", "A", join), "R", point.corner)
    paths = {role: macro.build_path(stages, "xp5", "A", "R", point.corner) for role, stages in (("short", 5),
                                                                                                 ("long", 7))}
    return types.SimpleNamespace(point=point, line=line, **paths)


def test_model_counts_the_join_gate_as_a_line_stage():
    found = srbdhf.model_delays(FIT, model_bench())
    for edge in srbdhf.EDGES:
        assert found["line"][edge] == pytest.approx(vddfit.predict(FIT, 0.70, 21, edge))
        assert found["long"][edge] == pytest.approx(vddfit.predict(FIT, 0.70, 7, edge))
        assert found["short"][edge] == pytest.approx(vddfit.predict(FIT, 0.70, 5, edge))
    assert found["line"]["rise"] != pytest.approx(found["line"]["fall"])


def test_model_gives_nothing_off_tt_or_with_another_join_gate():
    assert srbdhf.model_delays(FIT, model_bench(request.Point("ss", 0.63, 100.0))) == {}
    assert srbdhf.model_delays(FIT, model_bench(join="NOR2xp33")) == {}


# OUTPUT EDGES

def edges_report(rise, fall):
    paths = {"rise": types.SimpleNamespace(output_edge=rise), "fall": types.SimpleNamespace(output_edge=fall)}
    return types.SimpleNamespace(script="run.tcl", paths=paths)


def test_output_edges_follow_the_lengths():
    bench = model_bench()
    srbdhf.check_senses(bench, {"short": edges_report("fall", "rise"), "long": edges_report("fall", "rise"),
                                "line_cells": edges_report("fall", "rise"), "line_macro": edges_report("fall", "rise")})


@pytest.mark.parametrize("name, rise, fall", [("short", "rise", "fall"), ("long", "rise", "fall"),
                                              ("line_cells", "rise", "fall"), ("line_macro", "rise", "fall")])
def test_output_edge_against_the_lengths_fails(name, rise, fall):
    with pytest.raises(srbdhf.SrbdhfError, match="but the request's lengths and join gate give"):
        srbdhf.check_senses(model_bench(), {name: edges_report(rise, fall)})


# COMMITTED VERILOG

def test_committed_verilog_is_what_macro_writes():
    job = request.load(BENCH)
    assert (BENCH.parent / "paths.v").read_text() == srbdhf.verilog_text(job, "tt")


def test_committed_line_is_timed_through_its_kit_cells(tmp_path):
    line = macro.build(request.Line(20, "xp5", "A", "NAND2xp5"), "R", "tt")
    stages = [[f"line/{cell}", pin, out] for cell, pin, out in line.stages()]
    report = sta.time_macro([LIBRARY], BENCH.parent / "paths.v", f"{line.name}_fo1", 25.0, 0.0, stages, tmp_path)
    for edge in srbdhf.EDGES:
        assert report.paths[edge].arrival == pytest.approx(report.stage_sum(edge), abs=0.01)
        assert report.paths[edge].output_edge == srbdhf.expected_output(model_bench(), "line_cells", edge)


# REQUEST

def bench_data():
    return tomllib.loads(BENCH.read_text())


def test_benchmark_request_reads():
    job = request.parse(bench_data(), BENCH)
    assert job.srbdhf == request.Srbdhf(5, 7, TT)
    assert job.spread.seed == 1 and job.spread.slew is None
    assert not job.sigma_study


def test_ci_request_has_the_sigma_study():
    assert request.load(ROOT / "requests" / "ci.toml").sigma_study


def test_equal_path_lengths_are_accepted():
    data = bench_data()
    data["srbdhf"].update(short=5, long=5)
    assert request.parse(data, BENCH).srbdhf == request.Srbdhf(5, 5, TT)


@pytest.mark.parametrize("change, key, message", [
    (lambda data: data["srbdhf"].update(stages=9), "srbdhf.stages", "unknown key"),
    (lambda data: data["srbdhf"].pop("long"), "srbdhf.long", "missing"),
    (lambda data: data["srbdhf"].pop("monte_carlo"), "srbdhf.monte_carlo", "missing"),
    (lambda data: data["srbdhf"].update(short=6, long=5), "srbdhf.short", "6 stages is longer than the long path's 5"),
    (lambda data: data["srbdhf"].update(short=0), "srbdhf.short", "0 must be a whole number"),
    (lambda data: data["srbdhf"].update(long=0), "srbdhf.long", "0 must be a whole number"),
    (lambda data: data["srbdhf"].update(long=True), "srbdhf.long", "True must be a whole number"),
    (lambda data: data["srbdhf"].update(short=5.0), "srbdhf.short", "5.0 must be a whole number"),
    (lambda data: data["srbdhf"].update(monte_carlo="tt_0p63"), "srbdhf.monte_carlo", "is not a point"),
    (lambda data: data["srbdhf"].update(monte_carlo=0.7), "srbdhf.monte_carlo", "is not a point"),
    (lambda data: data.update(srbdhf=5), "srbdhf", "must be a table"),
    (lambda data: data.pop("vddfit"), "srbdhf", "need a [vddfit] table"),
    (lambda data: (data.pop("spread"), data.pop("seed")), "srbdhf", "need spread and seed"),
    (lambda data: data.pop("spread"), "spread", "missing; spread and seed come together"),
    (lambda data: data.pop("srbdhf"), "sigma", "missing; spread and seed serve the sigma study"),
], ids=["unknown", "no long", "no monte_carlo", "short longer", "short 0", "long 0", "bool", "float",
        "other point", "number point", "not a table", "no vddfit", "no spread", "spread without seed",
        "spread without sigma or srbdhf"])
def test_request_refuses(change, key, message):
    data = bench_data()
    change(data)
    with pytest.raises(request.RequestError, match=re.escape(f": {key}: ") + ".*" + re.escape(message)):
        request.parse(data, BENCH)


@pytest.mark.parametrize("label", [["tt_0p70"], {"corner": "tt"}], ids=["list", "table"])
def test_request_refuses_a_garbled_monte_carlo_label(label):
    data = bench_data()
    data["srbdhf"]["monte_carlo"] = label
    with pytest.raises(request.RequestError, match="srbdhf.monte_carlo"):
        request.parse(data, BENCH)
