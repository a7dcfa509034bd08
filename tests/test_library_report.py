import json
from pathlib import Path

import pytest

from afmatch import library_report

REQUESTS = Path(__file__).resolve().parents[1] / "requests"
KIT_CELLS = ["NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R",
             "MAJIxp5_ASAP7_75t_R"]
POINTS = ("tt_0p70", "ss_0p63", "ff_0p77")
HEADER = "check,point,edge,sta_ps,ngspice_ps,error_pct,bound_pct,result,sta_run,ngspice_run,not_run\n"


def signoff_report(folder, items=None, medians=None):
    """The two reports of library_r: the macro's, with one failed item, and the kit cells'."""
    if items is None:
        items = [{"name": f"{cell}/{point}/delay/A-Y/rise", "status": "pass"} for cell in KIT_CELLS for point in POINTS]
    macro_items = [{"name": f"afm_n20_xp5_a_nand2xp5_r/{point}/delay/req_in-req_out/rise", "status": "pass"}
                   for point in POINTS]
    macro_items += [{"name": f"afm_n20_xp5_a_nand2xp5_r/{point}/slew/req_in-req_out/rise", "status": "fail"}
                    for point in POINTS]
    medians = {f"kit_median_error_{point}_plain_pct": value for point, value in zip(POINTS, (3.4, 4.5, 5.25))} \
        if medians is None else medians
    for name, verdict, found, figures in (("library_r", "OPEN", macro_items, {}),
                                          ("library_r_cells", "PASS", items, medians)):
        path = folder / "signoff" / name / "report.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"verdict": verdict, "figures": figures, "checks": {"arcs": {"items": found}}}))
    return folder / "signoff" / "library_r" / "report.json"


CAPACITANCE_HEADER = "check,point,pin,edge,state,written_ff,matched_ff,error_pct,bound_pct,result,ngspice_run\n"


def capacitance_table(folder, rows=None):
    if rows is None:
        rows = [f"pin_capacitance,{point},{pin},{edge},x,1,1,{error},4,pass,\n" for point in POINTS
                for pin, edge, error in (("req_in", "rise", "+0.50"), ("req_in", "fall", "-1.25"),
                                         ("join_b", "rise", "+0.75"), ("join_b", "fall", "-0.25"))]
    path = folder / "library_r" / "timing" / "pin_capacitance.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CAPACITANCE_HEADER + "".join(rows))


def path_table(folder, rows):
    path = folder / "library_r" / "timing" / "paths.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "".join(rows))
    if not path.with_name("pin_capacitance.csv").exists():
        capacitance_table(folder)
    summary = folder / "library_r" / "mis" / "summary.csv"
    if not summary.exists():
        summary.parent.mkdir(parents=True)
        summary.write_text(MIS_HEADER + "".join(mis_row(point) for point in POINTS))


def all_paths(ff_own_fall="+10.35,10,MISS"):
    rows = []
    for point in POINTS:
        for check in library_report.CHECKS:
            for edge, value in (("rise", "+1.25,10,pass"), ("fall", "-2.50,10,pass")):
                if (point, check, edge) == ("ff_0p77", "own_path", "fall"):
                    value = ff_own_fall
                rows.append(f"{check},{point},{edge},100,100,{value},,,\n")
    return rows


def test_rows_from_a_hand_built_run(tmp_path):
    signoff_report(tmp_path)
    path_table(tmp_path, all_paths())
    rows, run = library_report.request_rows("library_r", tmp_path, REQUESTS)
    assert [row["point"] for row in rows] == ["tt 0.70 V 25 C", "ss 0.63 V 100 C", "ff 0.77 V 0 C"]
    assert [row["kit median"] for row in rows] == ["3.40%", "4.50%", "5.25%"]
    assert rows[0]["arcs, kit cells"] == "5 of 5"
    assert rows[2]["arcs, macro"] == "1 of 2, slew/req_in-req_out/rise (fail)"
    assert rows[0]["our kit-cell libraries"] == "+1.25% / -2.50%"
    assert rows[2]["our kit-cell libraries"] == "+1.25% / +10.35% (miss: fall)"
    assert rows[1]["macro pin capacitance"] == "-1.25% (req_in fall)"
    assert rows[0]["signoff, macro / kit cells"] == "OPEN / PASS"
    assert rows[1]["MIS view entries within bound"] == "32 of 32, furthest -4.00 ps (bound 8.00)"
    assert "signoff run signoff/library_r.toml" in run and "signoff run signoff/library_r_cells.toml" in run
    assert run.startswith("`afmatch liberty` and `afmatch mis` on `requests/library/library_r.toml`")


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(library_report.ReportError, match="report.json is missing"):
        library_report.request_rows("library_r", tmp_path, REQUESTS)
    signoff_report(tmp_path, medians={"kit_median_error_tt_0p70_plain_pct": 3.4})
    path_table(tmp_path, all_paths())
    with pytest.raises(library_report.ReportError, match="no kit median at ss_0p63"):
        library_report.request_rows("library_r", tmp_path, REQUESTS)
    (tmp_path / "signoff" / "library_r" / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(library_report.ReportError, match="is not a signoff report"):
        library_report.request_rows("library_r", tmp_path, REQUESTS)


def test_a_point_without_its_checks_fails(tmp_path):
    signoff_report(tmp_path)
    path_table(tmp_path, [row for row in all_paths() if not row.startswith("macro_path,ff_0p77,rise")])
    with pytest.raises(library_report.ReportError, match="no macro_path rise and fall at ff_0p77"):
        library_report.request_rows("library_r", tmp_path, REQUESTS)


def test_a_point_without_arcs_items_fails(tmp_path):
    items = [{"name": f"{cell}/tt_0p70/delay/A-Y/rise", "status": "pass"} for cell in KIT_CELLS]
    signoff_report(tmp_path, items=items)
    path_table(tmp_path, all_paths())
    with pytest.raises(library_report.ReportError, match="no arcs items of AOI22xp5_ASAP7_75t_R, .* at ss_0p63"):
        library_report.request_rows("library_r", tmp_path, REQUESTS)


def test_requests_are_ordered_by_flavour_then_drive(tmp_path):
    folder = tmp_path / "library"
    folder.mkdir()
    with pytest.raises(library_report.ReportError, match="holds no library request"):
        library_report.library_names(tmp_path)
    for name in ("library_sl_xp33", "library_l_x2", "library_l_xp33", "library_r_x1p5", "library_r"):
        text = (REQUESTS / "library" / f"{name}.toml").read_text()
        (folder / f"{name}.toml").write_text(text)
    assert library_report.library_names(tmp_path) == ["library_r", "library_r_x1p5", "library_l_xp33", "library_l_x2",
                                                      "library_sl_xp33"]


def test_summary_takes_the_range_over_corners_and_edges(tmp_path):
    signoff_report(tmp_path)
    path_table(tmp_path, all_paths())
    rows, _ = library_report.request_rows("library_r", tmp_path, REQUESTS)
    table = library_report.read_paths(tmp_path / "library_r" / "timing" / "paths.csv")
    capacitance = library_report.read_capacitance(tmp_path / "library_r" / "timing" / "pin_capacitance.csv")
    row = library_report.summary_row("library_r", rows, table, capacitance)
    assert row["kit median"] == "3.40% to 5.25%"
    assert row["arcs, kit cells"] == "15 of 15"
    assert row["arcs, macro"] == ("3 of 6 (tt slew/req_in-req_out/rise (fail), ss slew/req_in-req_out/rise (fail), "
                                  "ff slew/req_in-req_out/rise (fail))")
    assert row["macro pin capacitance"] == "-1.25% (req_in fall)"
    assert row["our kit-cell libraries"] == "-2.50% to +10.35%, 1 miss"
    assert row["our macro library"] == "-2.50% to +1.25%"


def test_library_files_are_what_their_generator_writes():
    import runpy
    write = runpy.run_path(str(REQUESTS / "library" / "write.py"))
    root = REQUESTS.parent
    for flavour in write["FLAVOURS"]:
        for drive in (*write["DRIVES"], "dvs"):
            name = write["name"](flavour, drive)
            assert (REQUESTS / "library" / f"{name}.toml").read_text() == write["request_text"](flavour, drive), name
            assert (root / "signoff" / f"{name}.toml").read_text() == write["config_text"](flavour, drive), name
            cells = (root / "signoff" / f"{name}_cells.toml").read_text()
            assert cells == write["cells_config_text"](flavour, drive), name


@pytest.mark.parametrize("flip", [False, True])
def test_furthest_pin_capacitance_in_both_orders(tmp_path, flip):
    rows = ["pin_capacitance,tt_0p70,req_in,rise,x,1,1,+3.99,4,pass,\n",
            "pin_capacitance,tt_0p70,join_b,fall,x,1,1,-4.01,4,MISS,\n"]
    capacitance_table(tmp_path, rows[::-1] if flip else rows)
    table = library_report.read_capacitance(tmp_path / "library_r" / "timing" / "pin_capacitance.csv")
    assert library_report.capacitance_errors(table, "tt_0p70") == "-4.01% (join_b fall), 1 miss"
    with pytest.raises(library_report.ReportError, match="no entry at ss_0p63"):
        library_report.capacitance_errors(table, "ss_0p63")


def test_missing_or_garbled_capacitance_table_fails(tmp_path):
    with pytest.raises(library_report.ReportError, match="pin_capacitance.csv is missing"):
        library_report.read_capacitance(tmp_path / "pin_capacitance.csv")
    (tmp_path / "pin_capacitance.csv").write_text(CAPACITANCE_HEADER + "pin_capacitance,tt_0p70,req_in,rise,x,1,1,"
                                                  "lots,4,pass,\n")
    with pytest.raises(library_report.ReportError, match="is not a pin-capacitance table"):
        library_report.read_capacitance(tmp_path / "pin_capacitance.csv")


# DVS REQUESTS

DVS = ("tt_0p45", "tt_0p50", "tt_0p55", "tt_0p60", "tt_0p65")
MIS_HEADER = ("point,playback_passed,playback_points,view_passed,view_entries,view_furthest_ps,view_furthest_bound_ps,"
              "view_furthest_where,brackets_inside,brackets,sta_rise_early_ps,sta_rise_ngspice_ps,sta_rise_late_ps,"
              "sta_rise_warnings,sta_fall_early_ps,sta_fall_ngspice_ps,sta_fall_late_ps,sta_fall_warnings,result\n")


def mis_row(point, furthest=-4.0, bound=8.0, rise=(190.0, 200.0, 240.0), result="pass"):
    return (f"{point},8,8,32,32,{furthest},{bound},early join_b rise delay at 240 ps,320,320,{rise[0]},{rise[1]},"
            f"{rise[2]},0,210.0,226.0,233.0,0,{result}\n")


def dvs_run(folder, medians=None, mis=None):
    """The two signoff reports, the path and pin-capacitance tables and the mis summary of library_r_dvs."""
    name = "library_r_dvs"
    items = [{"name": f"{cell}/{point}/delay/A-Y/rise", "status": "pass"} for cell in KIT_CELLS for point in DVS]
    macro_items = [{"name": f"afm_n20_xp5_a_nand2xp5_r/{point}/delay/req_in-req_out/rise", "status": "pass"}
                   for point in DVS]
    for config, found, figures in ((name, macro_items, {}), (f"{name}_cells", items, medians or {})):
        path = folder / "signoff" / config / "report.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"verdict": "PASS", "figures": figures, "checks": {"arcs": {"items": found}}}))
    timing = folder / name / "timing"
    timing.mkdir(parents=True)
    (timing / "paths.csv").write_text(HEADER + "".join(
        f"{check},{point},{edge},100,100,+1.00,10,pass,,,\n" for point in DVS for check in library_report.CHECKS
        for edge in ("rise", "fall")))
    (timing / "pin_capacitance.csv").write_text(CAPACITANCE_HEADER + "".join(
        f"pin_capacitance,{point},req_in,rise,x,1,1,+0.50,4,pass,\n" for point in DVS))
    (folder / name / "mis").mkdir()
    (folder / name / "mis" / "summary.csv").write_text(MIS_HEADER + "".join(mis or [mis_row(point) for point in DVS]))


def test_dvs_rows_have_no_kit_median_and_the_mis_figures(tmp_path):
    dvs_run(tmp_path, mis=[mis_row(point, rise=(190.0, 205.5, 240.0) if point == "tt_0p55" else (190.0, 200.0, 240.0))
                           for point in DVS])
    rows, _ = library_report.request_rows("library_r_dvs", tmp_path, REQUESTS)
    assert [row["point"] for row in rows] == [f"tt 0.{volts} V 25 C" for volts in (45, 50, 55, 60, 65)]
    assert {row["kit median"] for row in rows} == {library_report.NO_KIT}
    assert rows[2]["MIS view entries within bound"] == "32 of 32, furthest -4.00 ps (bound 8.00)"
    assert rows[2]["MIS in OpenSTA, req_in early / ngspice / late (ps)"] == ("rise 190.0 / 205.5 / 240.0; "
                                                                            "fall 210.0 / 226.0 / 233.0")


def test_a_kit_median_at_a_dvs_point_fails(tmp_path):
    dvs_run(tmp_path, medians={"kit_median_error_tt_0p50_plain_pct": 3.0})
    with pytest.raises(library_report.ReportError, match="kit median at tt_0p50, where the kit ships no tables"):
        library_report.request_rows("library_r_dvs", tmp_path, REQUESTS)


def test_missing_or_garbled_mis_summary_fails(tmp_path):
    dvs_run(tmp_path, mis=[mis_row(point) for point in DVS[:-1]])
    with pytest.raises(library_report.ReportError, match="no row at tt_0p65"):
        library_report.request_rows("library_r_dvs", tmp_path, REQUESTS)
    path = tmp_path / "library_r_dvs" / "mis" / "summary.csv"
    path.write_text(MIS_HEADER + mis_row("tt_0p45").replace("-4.0", "lots"))
    with pytest.raises(library_report.ReportError, match="is not an afmatch mis summary"):
        library_report.request_rows("library_r_dvs", tmp_path, REQUESTS)
    path.unlink()
    with pytest.raises(library_report.ReportError, match="summary.csv is missing; afmatch mis writes it"):
        library_report.request_rows("library_r_dvs", tmp_path, REQUESTS)


@pytest.mark.parametrize("flip", [False, True])
def test_mis_summary_takes_the_furthest_over_bound_in_both_orders(tmp_path, flip):
    """-6 ps of a 7 ps bound lies further than -7 ps of a 10 ps bound; the 0.50 V rise lies outside its views."""
    rows = [mis_row(point) for point in DVS]
    rows[1] = mis_row("tt_0p50", furthest=-7.0, bound=10.0, rise=(190.0, 250.0, 240.0), result="miss")
    rows[3] = mis_row("tt_0p60", furthest=-6.0, bound=7.0)
    dvs_run(tmp_path, mis=rows[::-1] if flip else rows)
    table = library_report.read_mis(tmp_path / "library_r_dvs" / "mis" / "summary.csv")
    views, sta = library_report.mis_summary(table, DVS)
    assert views == "160 of 160, furthest -6.00 ps (bound 7.00) at tt_0p60, 1 point miss"
    assert sta == "9 of 10 req_in edges inside, ngspice -10.0 to 60.0 ps from a view"


def test_dvs_requests_follow_the_kit_corners():
    names = library_report.library_names(REQUESTS)
    for flavour in ("r", "l", "sl"):
        assert names.index(f"library_{flavour}_dvs") == names.index(f"library_{flavour}") + 1
