import os
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest

from afmatch import characterise, cli, kit, liberty, pin_load, preflight, reports, request, segments, spice, timing
from test_timing import BASE as MACRO

BASE = """name = "{name}"
kit = "asap7"
flavour = "R"
cells = ["NAND2xp5"]
corners = {corners}

[vdd]
{voltages}
"""


def macro_text(name, length=2):
    return MACRO.format(name=name, length=length)


def write_request(folder, name="samev", corners='["tt"]', voltages="tt = [0.55]", file=None):
    path = Path(folder) / (file or f"{name}.toml")
    path.write_text(BASE.format(name=name, corners=corners, voltages=voltages))
    return path


def written_files(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file()
                  and path.suffix != ".toml")


# REQUESTS REFUSED IN ONE LINE

REFUSED = {
    "latin1": (b"# r\xe9glage\n", r"byte 0xe9 at offset 3 is not UTF-8; a request is UTF-8 "
                                               r"text"),
    "flavour_list": ('flavour = ["SL"]', r"flavour: \['SL'\] must be one flavour name, one of R, L, SL"),
    "corner_list": ('corners = [["tt"]]', r"corners: \['tt'\] must be a corner name, one of tt, ff, ss"),
    "corner_twice": ('corners = ["tt", "tt"]', r"corners: 'tt' is listed 2 times; list each corner once"),
    "voltage_twice": ("tt = [0.55, 0.55]", r"vdd\.tt: 0\.55 V is listed twice; list each voltage once"),
    "voltage_twice_rounded": ("tt = [0.55, 0.55000001]", r"vdd\.tt: 0\.55 V is listed twice; list each voltage once"),
    "voltage_text": ('tt = ["0.55"]', r"vdd\.tt: '0\.55' is not a finite number; a voltage must be a number of volts"),
    "vddfit_flavour_list": ("vddfit", r"vddfit\.flavours: \[\['R'\]\] must list flavour names, each once"),
}


def refused_text(case):
    text, _ = REFUSED[case]
    if isinstance(text, bytes):
        return text + BASE.format(name="bad", corners='["tt"]', voltages="tt = [0.55]").split("\n", 1)[1].encode()
    if case == "vddfit_flavour_list":
        return (macro_text("bad", length=20)
                + '\n[vddfit]\nsweep = [0.30, 1.00]\nstep = 0.05\nfit = [0.5, 0.6, 0.7]\nflavours = [["R"]]\n')
    lines = BASE.format(name="bad", corners='["tt"]', voltages="tt = [0.55]").splitlines()
    key = text.split(" = ")[0]
    lines = [text if line.split(" = ")[0] == key else line for line in lines]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_wrong_request_is_one_line_and_writes_nothing(case, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    text = refused_text(case)
    (tmp_path / "bad.toml").write_bytes(text if isinstance(text, bytes) else text.encode())
    assert cli.main(["run", "bad.toml"]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and re.fullmatch(r"afmatch: bad\.toml: " + REFUSED[case][1], error[0]), error
    assert written_files(tmp_path) == []


def test_folder_given_as_the_request(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "ci.toml").mkdir()
    assert cli.main(["characterise", "ci.toml"]) == 1
    assert capsys.readouterr().err.splitlines() == ["afmatch: ci.toml: is a folder; give the request file"]
    assert written_files(tmp_path) == []


@pytest.mark.parametrize("missing", ["netlist", "models"])
def test_pdk_root_without_the_kit(missing, tmp_path, monkeypatch, capsys):
    root = tmp_path / "pdk"
    if missing == "models":
        (root / "asap7" / "netlist").mkdir(parents=True)
        for flavour in kit.FLAVOURS:
            (root / "asap7" / "netlist" / kit.netlist_path(flavour).name).symlink_to(kit.netlist_path(flavour))
    (tmp_path / "work").mkdir()
    write_request(tmp_path / "work", voltages="tt = [0.70]")
    monkeypatch.chdir(tmp_path / "work")
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert cli.main(["characterise", "samev.toml"]) == 1
    lost = "netlist/asap7sc7p5t_28_R.sp" if missing == "netlist" else "models/ngspice/7nm_TT.pm"
    assert capsys.readouterr().err.splitlines() == [
        f"afmatch: PDK_ROOT is {root}, which holds no ASAP7 kit: {root}/asap7/{lost} is missing"]
    assert written_files(tmp_path / "work") == []


# LIBRARIES OF EARLIER RUNS

@pytest.fixture
def stub_library(monkeypatch):
    """characterise writes a one-line library per point and fails at the point named in failing."""
    failing = set()

    def fake_characterise(cells, point, netlist_folder, run_folder):
        if point.label in failing:
            raise spice.SimulationError(f"deck stub/{point.label}: ngspice exited with code 1")
        return point

    def fake_write(target, name, header, point, models):
        Path(target).parent.mkdir(parents=True, exist_ok=True)
        Path(target).write_text(f"library ({name}) {{ }}\n")
        return target

    monkeypatch.setattr(characterise, "characterise", fake_characterise)
    monkeypatch.setattr(liberty, "write_library", fake_write)
    return failing


def test_narrower_request_moves_the_old_points_aside(tmp_path, monkeypatch, capsys, stub_library):
    monkeypatch.chdir(tmp_path)
    write_request(tmp_path, corners='["tt"]', voltages="tt = [0.55]")
    assert cli.main(["characterise", "samev.toml"]) == 0
    old = (tmp_path / "build/samev/lib/kitcells_R_tt_0p55.lib").read_text()
    capsys.readouterr()

    write_request(tmp_path, corners='["ss"]', voltages="ss = [0.63]")
    assert cli.main(["characterise", "samev.toml"]) == 0
    assert [path.name for path in (tmp_path / "build/samev/lib").iterdir()] == ["kitcells_R_ss_0p63.lib"]
    assert (tmp_path / "build/samev/previous/kitcells_R_tt_0p55.lib").read_text() == old
    assert capsys.readouterr().err.splitlines() == [
        "afmatch: moved kitcells_R_tt_0p55.lib from build/samev/lib to build/samev/previous, because this request "
        "does not write them"]


def test_failed_run_moves_what_it_did_not_write_again(tmp_path, monkeypatch, capsys, stub_library):
    monkeypatch.chdir(tmp_path)
    write_request(tmp_path, corners='["tt", "ss"]', voltages="tt = [0.55]\nss = [0.63]")
    assert cli.main(["characterise", "samev.toml"]) == 0
    capsys.readouterr()

    stub_library.add("ss_0p63")
    assert cli.main(["characterise", "samev.toml"]) == 1
    assert [path.name for path in (tmp_path / "build/samev/lib").iterdir()] == ["kitcells_R_tt_0p55.lib"]
    assert (tmp_path / "build/samev/previous/kitcells_R_ss_0p63.lib").is_file()
    assert capsys.readouterr().err.splitlines() == [
        "afmatch: moved kitcells_R_ss_0p63.lib from build/samev/lib to build/samev/previous, because this run did "
        "not write them again",
        "afmatch: deck stub/ss_0p63: ngspice exited with code 1"]


def test_an_older_library_aside_is_kept_under_a_number(tmp_path, monkeypatch, capsys, stub_library):
    monkeypatch.chdir(tmp_path)
    previous = tmp_path / "build/samev/previous"
    previous.mkdir(parents=True)
    (previous / "kitcells_R_tt_0p55.lib").write_text("oldest\n")
    write_request(tmp_path)
    assert cli.main(["characterise", "samev.toml"]) == 0
    newer = (tmp_path / "build/samev/lib/kitcells_R_tt_0p55.lib").read_text()

    stub_library.add("tt_0p55")
    assert cli.main(["characterise", "samev.toml"]) == 1
    assert (previous / "kitcells_R_tt_0p55.lib").read_text() == newer
    assert (previous / "kitcells_R_tt_0p55.1.lib").read_text() == "oldest\n"
    assert not (tmp_path / "build/samev/lib/kitcells_R_tt_0p55.lib").exists()

    # the same bytes again need no second copy
    stub_library.clear()
    assert cli.main(["characterise", "samev.toml"]) == 0
    stub_library.add("tt_0p55")
    assert cli.main(["characterise", "samev.toml"]) == 1
    assert sorted(path.name for path in previous.iterdir()) == ["kitcells_R_tt_0p55.1.lib", "kitcells_R_tt_0p55.lib"]


def test_views_of_earlier_tables_move_aside(tmp_path, monkeypatch, capsys, stub_library):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "views.toml"
    text = macro_text("views").replace("corners", 'skew_window_ps = [-40, 40]\nmis_gates = ["NAND2xp5"]\n'
                                                         'join_slew_limit_ps = 80\ncorners')
    path.write_text(text)
    tables = types.SimpleNamespace(header=types.SimpleNamespace(time_unit=1e-12))
    monkeypatch.setattr(segments, "characterise_macro", lambda model, netlist, point, build: tables)
    monkeypatch.setattr(cli.dataclasses, "replace", lambda tables, **changes: tables)
    monkeypatch.setattr(liberty, "write_macro_library",
                        lambda target, tables: Path(target).write_text("library (macro) { }\n"))
    lib = tmp_path / "build/views/lib"
    lib.mkdir(parents=True)
    for view in ("late", "early"):
        (lib / f"afmatch_R_tt_0p70_{view}.lib").write_text(view)
    assert cli.main(["characterise", "views.toml"]) == 0
    assert sorted(path.name for path in lib.iterdir()) == ["afmatch_R_tt_0p70.lib", "kitcells_R_tt_0p70.lib"]
    assert sorted(path.name for path in (tmp_path / "build/views/previous").iterdir()) == [
        "afmatch_R_tt_0p70_early.lib", "afmatch_R_tt_0p70_late.lib"]
    assert "afmatch mis writes them anew" in capsys.readouterr().err


# MACHINE FAULTS BEFORE ANYTHING MOVES

def _kit_with_half_a_model(root):
    """A PDK_ROOT whose tt model file holds only its first half; the rest links to the kit."""
    (root / "asap7" / "models" / "ngspice").mkdir(parents=True)
    (root / "asap7" / "netlist").symlink_to(kit.netlist_path("R").parent)
    (root / "asap7" / "models" / "osdi").symlink_to(kit.osdi_path().parent)
    for corner in ("ss", "ff"):
        (root / "asap7" / "models" / "ngspice" / kit.model_path(corner).name).symlink_to(kit.model_path(corner))
    whole = kit.model_path("tt").read_bytes()
    (root / "asap7" / "models" / "ngspice" / kit.model_path("tt").name).write_bytes(whole[:len(whole) // 2])


def _earlier_libraries(work):
    """A library that the request writes again and one that it does not, as an earlier run left them."""
    lib = work / "build" / "samev" / "lib"
    lib.mkdir(parents=True)
    (lib / "kitcells_R_tt_0p70.lib").write_text("library (earlier) { }\n")
    (lib / "kitcells_R_ss_0p63.lib").write_text("library (other point) { }\n")
    return {path.name: path.read_text() for path in lib.iterdir()}


@pytest.mark.parametrize("fault", ["half_model", "no_ngspice"])
def test_machine_fault_is_named_first_and_moves_nothing(fault, tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    write_request(work, voltages="tt = [0.70]")
    before = _earlier_libraries(work)
    environment = dict(os.environ)
    if fault == "half_model":
        _kit_with_half_a_model(tmp_path / "pdk")
        environment["PDK_ROOT"] = str(tmp_path / "pdk")
    else:
        (tmp_path / "bin").mkdir()
        environment["PATH"] = str(tmp_path / "bin")
    done = subprocess.run([sys.executable, "-m", "afmatch", "characterise", "samev.toml"], cwd=work,
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    if fault == "half_model":
        assert len(lines) == 1 and lines[0].startswith(
            f"afmatch: the kit check of R at tt failed, so {tmp_path}/pdk/asap7/models/ngspice/7nm_TT.pm, "), lines
        assert "Unable to find definition of model" in (work / "build" / "runs").joinpath(
            re.search(r"\(log: build/runs/(.*)\)$", lines[0]).group(1)).read_text()
    else:
        assert lines == ["afmatch: ngspice is not on the PATH"]
    lib = work / "build" / "samev" / "lib"
    assert {path.name: path.read_text() for path in lib.iterdir()} == before
    assert not (work / "build" / "samev" / "previous").exists()


@pytest.mark.parametrize("command", ["characterise", "macro", "time"])
def test_build_folder_that_cannot_be_written_is_one_line(command, tmp_path, monkeypatch, capsys):
    """build/NAME is a file here, which no user can write into; chattr +i on the folder gives the same line with
    'Operation not permitted', even for root."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "samev.toml").write_text(macro_text("samev"))
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "samev").write_text("not a folder\n")
    assert cli.main([command, "samev.toml"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "afmatch: build/samev cannot be written (File exists); afmatch writes its runs, libraries and reports there"]


def test_folder_that_refuses_a_file_is_named(tmp_path, monkeypatch):
    def refused(*arguments, **options):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(preflight.tempfile, "mkstemp", refused)
    with pytest.raises(preflight.PreflightError, match=rf"^{tmp_path}/build cannot be written \(Permission denied\)"):
        preflight.writable(tmp_path / "build")


def test_interrupted_macro_speaks_of_no_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "samev.toml").write_text(macro_text("samev"))

    def interrupted(*arguments, **options):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli.macro, "write", interrupted)
    monkeypatch.setattr(spice, "_started", 0)
    assert cli.main(["macro", "samev.toml"]) == cli.INTERRUPTED
    assert capsys.readouterr().err.splitlines() == ["afmatch: interrupted before any ngspice run had started"]


# REPORTS OF OTHER REQUEST FILES

def timed(monkeypatch):
    checks = [timing.judge("own_path", "tt_0p70", "rise", 101.0, 100.0),
              timing.judge("macro_path", "tt_0p70", "rise", 100.5, 100.0)]

    def fake_time(job, build):
        timing.write_report(Path("reports") / f"{job.name}_timing.md", job, "macro", checks)
        return checks

    monkeypatch.setattr(timing, "time_request", fake_time)


def test_report_of_another_request_file_is_not_overwritten(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    timed(monkeypatch)
    (tmp_path / "requests").mkdir()
    (tmp_path / "requests/ci.toml").write_text(macro_text("ci"))
    (tmp_path / "mine.toml").write_text(macro_text("ci"))
    assert cli.main(["time", "requests/ci.toml"]) == 0
    report = (tmp_path / "reports/ci_timing.md").read_text()
    assert "Written by `afmatch time requests/ci.toml`" in report
    before = written_files(tmp_path)
    capsys.readouterr()

    assert cli.main(["run", "mine.toml"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "afmatch: reports/ci_timing.md was written by requests/ci.toml, so mine.toml, which has the same name 'ci', "
        "does not overwrite it; give the request another name"]
    assert (tmp_path / "reports/ci_timing.md").read_text() == report
    assert written_files(tmp_path) == before


def test_same_request_file_rewrites_its_own_report(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    timed(monkeypatch)
    (tmp_path / "requests").mkdir()
    (tmp_path / "requests/ci.toml").write_text(macro_text("ci"))
    report = tmp_path / "reports/ci_timing.md"
    report.parent.mkdir()
    report.write_text("# old\n\nWritten by `afmatch time ./requests/../requests/ci.toml` (afmatch/timing.py).\n")
    assert cli.main(["time", str(tmp_path / "requests/ci.toml")]) == 0
    assert f"Written by `afmatch time {tmp_path / 'requests/ci.toml'}`" in report.read_text()


def test_report_without_its_writer_is_not_overwritten(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "ci.toml").write_text(macro_text("ci"))
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports/ci_timing.md").write_text("# notes of our own\n")
    assert cli.main(["time", "ci.toml"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "afmatch: reports/ci_timing.md names no request file that wrote it, so ci.toml does not overwrite it; give "
        "the request another name or move the report"]


def test_writer_is_read_from_each_report_kind(tmp_path):
    job = request.Request("ci", "R", (), (), tmp_path / "ci.toml")
    for line in ("Written by `afmatch mis ci.toml` (afmatch/mis.py) at tt 0.70 V",
                 "Written by `python3 -m afmatch.srbdhf_faults ci.toml` (afmatch/srbdhf_faults.py) on 2026-12-22."):
        report = tmp_path / "report.md"
        report.write_text(f"# title\n\n{line}\n")
        assert reports.writer(report) == "ci.toml"


# WHAT A RUN PRINTS

def checks_at(shipped_error=3.0, own_error=-1.0, capacitance_error=-0.5):
    checks = []
    for edge in ("rise", "fall"):
        checks += [timing.judge("shipped_path", "tt_0p70", edge, 100.0 + shipped_error, 100.0),
                   timing.judge("own_path", "tt_0p70", edge, 100.0 + own_error, 100.0),
                   timing.judge("macro_path", "tt_0p70", edge, 100.2, 100.0)]
    checks += [timing.Check("shipped_path", "tt_0p50", edge, not_run="not a kit corner") for edge in ("rise", "fall")]
    checks.append(pin_load.judge("tt_0p70", "req_in", "rise", "join_b=1", 1.0 + capacitance_error / 100, 1.0))
    return checks


def summary_of(capsys, checks, status, **options):
    job = request.Request("ci", "R", (), (), Path("ci.toml"))
    cli.summary(job, checks, status, **options)
    return capsys.readouterr()


def test_passing_run_prints_the_path_table(capsys):
    out = summary_of(capsys, checks_at(), 0)
    lines = out.out.splitlines()
    assert lines[1] == "path checks of ci (reports/ci_timing.md), bound 10%:"
    assert re.fullmatch(r"tt_0p70 +kit's shipped tables +rise +103\.00 +100\.00 +\+3\.00% +pass", lines[3])
    assert re.fullmatch(r"tt_0p70 +our kit-cell libraries +fall +99\.00 +100\.00 +-1\.00% +pass", lines[7])
    assert re.fullmatch(r"tt_0p50 +kit's shipped tables +fall +not run", lines[-3])
    assert lines[-2] == ("pin capacitance against the delay-matched load: 1 of 1 within 4%, the furthest -0.50% "
                         "(tt_0p70 req_in rise)")
    assert lines[-1] == "every check passed; our libraries are in build/ci/lib"
    assert out.err == ""


def test_only_the_shipped_tables_missing_says_ours_passed(capsys):
    out = summary_of(capsys, checks_at(shipped_error=10.5), 1)
    assert "MISS" in out.out
    assert out.err.splitlines()[-1] == (
        "afmatch: only the kit's shipped tables missed their path check; our libraries were written and passed every "
        "path and pin-capacitance check, and are in build/ci/lib")


@pytest.mark.parametrize("missed", ["own", "capacitance", "study"])
def test_our_miss_gets_no_passed_line(missed, capsys):
    checks = checks_at(shipped_error=10.5, own_error=-10.5 if missed == "own" else -1.0,
                       capacitance_error=4.5 if missed == "capacitance" else -0.5)
    out = summary_of(capsys, checks, 1, studies_missed=missed == "study")
    assert "passed" not in out.err and "every check passed" not in out.out


def test_furthest_capacitance_in_either_order(capsys):
    first = pin_load.judge("tt_0p70", "req_in", "rise", "join_b=1", 1.02, 1.0)
    second = pin_load.judge("tt_0p70", "join_b", "fall", "req_in=1", 0.97, 1.0)
    for found in ([first, second], [second, first]):
        out = summary_of(capsys, checks_at()[:-1] + found, 0)
        assert "the furthest -3.00% (tt_0p70 join_b fall)" in out.out


# MIS AT EVERY POINT OF mis_points

@pytest.mark.parametrize("missed", [0, 1], ids=["first point misses", "second point misses"])
def test_mis_runs_at_every_listed_point(tmp_path, monkeypatch, capsys, missed):
    from afmatch import mis
    from test_mis import point_run
    monkeypatch.chdir(tmp_path)
    (tmp_path / "reports").mkdir()
    text = macro_text("dvs").replace("corners", 'skew_window_ps = [-40, 40]\nmis_gates = ["NAND2xp5"]\n'
                                                'join_slew_limit_ps = 80\nmis_points = ["tt_0p60", "tt_0p50"]\ncorners')
    (tmp_path / "dvs.toml").write_text(text.replace("tt = [0.70]", "tt = [0.70, 0.60, 0.50]"))
    runs = {"tt_0p60": point_run("tt_0p60", played_ok=missed != 0),
            "tt_0p50": point_run("tt_0p50", played_ok=missed != 1)}
    for label, run in runs.items():
        run.results[0].played[1].key = f"made-up pair at {label}"
        run.results[0].played[1].__dict__.update(slew=20.0, load=2.88, skew=12.5, measured=10.0, predicted=13.0,
                                                 error=-3.0, allowed=2.0)
    asked = []
    monkeypatch.setattr(mis, "run_request", lambda job, point, build: asked.append(point.label) or
                        runs[point.label].results)
    monkeypatch.setattr(mis, "run_views", lambda job, point, results, build: runs[point.label].views)
    monkeypatch.setattr(mis, "plot", lambda path, results: Path(path))
    monkeypatch.setattr(mis, "write_report", lambda path, job, found: Path(path).write_text(
        " ".join(run.point.label for run in found)))
    monkeypatch.setattr(mis, "write_summary", lambda path, found: path)
    assert cli.main(["mis", "dvs.toml"]) == 1
    assert asked == ["tt_0p60", "tt_0p50"]
    assert (tmp_path / "reports/dvs_mis.md").read_text() == "tt_0p60 tt_0p50"
    missed_label = ["tt_0p60", "tt_0p50"][missed]
    assert re.findall(r"afmatch: mis playback at (\S+): made-up pair at (\S+)", capsys.readouterr().err) == [
        (missed_label, missed_label)]


def test_left_out_views_are_named_on_stderr(capsys):
    from test_mis import point_run
    run = point_run("tt_0p55", entry_ok=False)
    run.left_out = [Path("build/made_up/left_out/afmatch_R_tt_0p55_late.lib")]
    cli.mis_misses(run)
    err = capsys.readouterr().err
    assert "afmatch: left out build/made_up/left_out/afmatch_R_tt_0p55_late.lib: the late and early views at " \
           "tt_0p55 missed their check" in err
    assert "afmatch: mis late view at tt_0p55: req_in fall delay" in err
