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
    if items is None:
        items = [{"name": f"{cell}/{point}/delay/A-Y/rise", "status": "pass"} for cell in KIT_CELLS for point in POINTS]
        items += [{"name": f"afm_n20_xp5_a_nand2xp5_r/{point}/delay/req_in-req_out/rise", "status": "pass"}
                  for point in POINTS]
        items += [{"name": f"afm_n20_xp5_a_nand2xp5_r/{point}/capacitance/req_in", "status": "fail"}
                  for point in POINTS]
    medians = {f"kit_median_error_{point}_plain_pct": value for point, value in zip(POINTS, (3.4, 4.5, 5.25))} \
        if medians is None else medians
    path = folder / "signoff" / "library_r" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"verdict": "OPEN", "figures": medians, "checks": {"arcs": {"items": items}}}))
    return path


def path_table(folder, rows):
    path = folder / "library_r" / "timing" / "paths.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + "".join(rows))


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
    assert rows[2]["arcs, macro"] == "1 of 2, capacitance/req_in (fail)"
    assert rows[0]["our kit-cell libraries"] == "+1.25% / -2.50%"
    assert rows[2]["our kit-cell libraries"] == "+1.25% / +10.35% (miss: fall)"
    assert "signoff run signoff/library_r.toml" in run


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
    with pytest.raises(library_report.ReportError, match="no arcs items of afm_n20_xp5_a_nand2xp5_r at tt_0p70"):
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
    row = library_report.summary_row("library_r", rows, table)
    assert row["kit median"] == "3.40% to 5.25%"
    assert row["arcs, kit cells"] == "15 of 15"
    assert row["arcs, macro"] == ("3 of 6 (tt capacitance/req_in (fail), ss capacitance/req_in (fail), "
                                  "ff capacitance/req_in (fail))")
    assert row["our kit-cell libraries"] == "-2.50% to +10.35%, 1 miss"
    assert row["our macro library"] == "-2.50% to +1.25%"


def test_library_files_are_what_their_generator_writes():
    import runpy
    write = runpy.run_path(str(REQUESTS / "library" / "write.py"))
    root = REQUESTS.parent
    for flavour in write["FLAVOURS"]:
        for drive in write["DRIVES"]:
            name = write["name"](flavour, drive)
            assert (REQUESTS / "library" / f"{name}.toml").read_text() == write["request_text"](flavour, drive), name
            assert (root / "signoff" / f"{name}.toml").read_text() == write["config_text"](flavour, drive), name
