import json
import multiprocessing
import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from afmatch import characterise, cli, kit, spice, tools

CASES = Path(__file__).resolve().parent / "cases"
NAND2 = kit.cell_name("NAND2xp5", "R")


def rc_deck(case="rc_pulse", expected=1, name=None):
    return spice.Deck(name or case, (CASES / f"{case}.sp").read_text(), [], expected)


def nand2_deck(folder, spiceinit=None):
    netlist = kit.write_simulation_copy(NAND2, "R", folder)
    text = (CASES / "nand2xp5_b_rise.sp").read_text().format(models=kit.model_path("tt"), netlist=netlist)
    return spice.Deck("nand2xp5_b_rise", text, [kit.model_path("tt"), netlist], 1, spiceinit=spiceinit)


def assert_fails(deck, root):
    with pytest.raises(spice.SimulationError, match=re.escape(f"deck {deck.name}:")) as failure:
        spice.run(deck, root)
    log = Path(re.search(r"\(log: (.*)\)$", str(failure.value)).group(1))
    assert log.is_file() and log.parent.name.startswith(spice.key(deck) + ".")
    assert not (Path(root) / spice.key(deck)).exists()


# FAILED RUNS

@pytest.mark.parametrize("case", ["rc_syntax_error", "rc_cap_no_value", "rc_meas_never"])
def test_bad_deck_raises_and_leaves_no_result(case, tmp_path):
    assert_fails(rc_deck(case), tmp_path)


def test_clean_rc_deck_gives_its_point(tmp_path):
    (row,) = spice.run(rc_deck(), tmp_path)
    assert row[0] == 0
    assert row[1] == pytest.approx(15e-12, rel=1e-3)
    assert row[1] < row[2] < row[1] + 5e-12


def test_deck_without_osdi_fails(tmp_path):
    ((index, output),) = spice.run(nand2_deck(tmp_path), tmp_path / "runs")
    assert index == 0 and 10e-12 < output < 60e-12

    assert_fails(nand2_deck(tmp_path, spiceinit="set num_threads=1\n"), tmp_path / "runs")


def test_missing_point_lines_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match=r"deck rc_pulse: 1 of 2 result lines"):
        spice.run(rc_deck(expected=2), tmp_path)
    assert not (tmp_path / spice.key(rc_deck(expected=2))).exists()


def test_exit_code_and_signal_are_told_apart():
    deck = rc_deck()
    with pytest.raises(spice.SimulationError, match=r"^deck rc_pulse: ngspice exited with code 1$"):
        spice.check_log(deck, 1, "")
    with pytest.raises(spice.SimulationError, match=r"^deck rc_pulse: ngspice was killed by signal 9 \(SIGKILL\)$"):
        spice.check_log(deck, -9, "")


def test_killed_ngspice_is_named_by_its_signal(tmp_path):
    """rc_slow takes about a second in ngspice; the run's Stop kills it once it is live."""
    deck, stop = rc_deck("rc_slow"), spice.Stop()

    def stop_once_live():
        for _ in range(1000):
            if stop.live:
                break
            time.sleep(0.01)
        stop.stop()

    killer = threading.Thread(target=stop_once_live)
    killer.start()
    try:
        with pytest.raises(spice.SimulationError, match=r"^deck rc_slow: ngspice was killed by signal 9 \(SIGKILL\) "):
            spice.run(deck, tmp_path, stop)
    finally:
        killer.join()
    assert not (tmp_path / spice.key(deck)).exists()


def test_result_line_that_is_not_finite_fails():
    with pytest.raises(spice.SimulationError, match=r"^deck rc_pulse: result line 1 holds a value that is not a"):
        spice.check_log(rc_deck(), 0, "POINT 0 nan 1e-11\n")


# RUN FOLDERS

def test_interrupted_run_is_simulated_again_then_reused(tmp_path, monkeypatch):
    deck = rc_deck()
    folder = tmp_path / spice.key(deck)
    folder.mkdir()
    (folder / "deck.sp").write_text(deck.text)
    partial = "Note: No compatibility mode selected!\n\nCircuit: * resistor and capacitor driven by a 0.7 V pulse\n"
    (folder / "ngspice.log").write_text(partial)

    rows = spice.run(deck, tmp_path)
    log = (folder / "ngspice.log").read_text()
    assert log != partial
    assert re.search(r"^POINT 0 ", log, re.M) and re.search(r"^ngspice-\d+ done", log, re.M), log
    assert (folder / spice.RESULT).is_file()

    def no_ngspice(*arguments, **options):
        raise AssertionError("ngspice was started for a finished run folder")

    stamp = (folder / "ngspice.log").stat().st_mtime_ns
    monkeypatch.setattr(tools, "start", no_ngspice)
    monkeypatch.setattr(subprocess, "Popen", no_ngspice)
    assert spice.run(deck, tmp_path) == rows
    assert (folder / "ngspice.log").stat().st_mtime_ns == stamp


def _run_after_barrier(deck, root, barrier, results):
    barrier.wait()
    results.put(spice.run(deck, root))


def test_two_processes_run_one_deck_at_once(tmp_path):
    """rc_slow takes about a second in ngspice, so both processes are inside their runs at once."""
    deck = rc_deck("rc_slow")
    context = multiprocessing.get_context("fork")
    barrier, results = context.Barrier(2), context.Queue()
    processes = [context.Process(target=_run_after_barrier, args=(deck, tmp_path, barrier, results)) for _ in "ab"]
    for process in processes:
        process.start()
    rows = [results.get(timeout=120) for _ in processes]
    for process in processes:
        process.join()
        assert process.exitcode == 0
    assert rows[0] == rows[1] and len(rows[0]) == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == [spice.key(deck)]
    assert (tmp_path / spice.key(deck) / spice.RESULT).is_file()


def _running(root):
    return [path for path in Path(root).glob(f"*{spice.RUNNING}") if (path / spice.LOCK).is_file()]


def test_folder_of_a_killed_run_is_cleaned_and_the_deck_runs_again(tmp_path):
    deck = rc_deck("rc_slow")
    code = ("import sys; from pathlib import Path; from afmatch import spice; "
            "spice.run(spice.Deck('rc_slow', Path(sys.argv[1]).read_text(), [], 1), sys.argv[2])")
    child = subprocess.Popen([sys.executable, "-c", code, str(CASES / "rc_slow.sp"), str(tmp_path)],
                             start_new_session=True)
    for _ in range(400):
        if _running(tmp_path) or child.poll() is not None:
            break
        time.sleep(0.05)
    (left,) = _running(tmp_path)
    os.killpg(child.pid, signal.SIGKILL)
    child.wait()
    assert left.is_dir() and not (tmp_path / spice.key(deck)).exists()

    (row,) = spice.run(deck, tmp_path)
    assert row[1] == pytest.approx(15e-12, rel=1e-3)
    assert not left.exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == [spice.key(deck)]


def test_folder_of_a_live_run_is_left_alone(tmp_path):
    deck = rc_deck()
    live = tmp_path / f"{spice.key(deck)}.other{spice.RUNNING}"
    live.mkdir()
    with spice._lock(live):
        spice.run(deck, tmp_path)
        assert (live / spice.LOCK).is_file()
    assert (tmp_path / spice.key(deck) / spice.RESULT).is_file()


def test_folder_without_its_lock_yet_is_left_alone(tmp_path):
    deck = rc_deck()
    young = tmp_path / f"{spice.key(deck)}.young{spice.RUNNING}"
    young.mkdir()
    spice.run(deck, tmp_path)
    assert young.is_dir()


def test_key_follows_included_file(tmp_path):
    included = tmp_path / "load.sp"
    included.write_text("c1 out 0 1f\n")
    deck = spice.Deck("included", '.include "load.sp"\n', [included], 0)
    before = spice.key(deck)
    assert spice.key(deck) == before

    included.write_text("c1 out 0 2.2f\n")
    assert spice.key(deck) != before


def test_another_ngspice_version_gets_its_own_run_folder(tmp_path, monkeypatch):
    deck = rc_deck()
    found = {}
    for line in ("ngspice-45 : Circuit level simulation program", "ngspice-46 : Circuit level simulation program"):
        monkeypatch.setattr(spice, "simulator_version", lambda line=line: line)
        found[line] = spice.run(deck, tmp_path)
    assert len({path.name for path in tmp_path.iterdir()}) == 2
    assert all((folder / spice.RESULT).is_file() for folder in tmp_path.iterdir())
    first, second = found.values()
    assert first == second


def test_version_line_is_read_from_ngspice():
    assert re.fullmatch(r"ngspice-\S+ : .+", spice.simulator_version())


def test_run_all_stops_on_one_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("AFMATCH_WORKERS", "2")
    good = [spice.Deck(f"rc_pulse_{index}", rc_deck().text + f"* copy {index}\n", [], 1) for index in range(3)]
    bad = rc_deck("rc_meas_never")
    with pytest.raises(spice.SimulationError, match="deck rc_meas_never:"):
        spice.run_all(good[:2] + [bad] + good[2:], tmp_path)
    assert not (tmp_path / spice.key(bad) / spice.RESULT).exists()


def test_failure_lets_live_runs_finish_and_an_interrupt_kills_them(tmp_path, monkeypatch):
    """Two workers: rc_slow (about a second) beside a deck that ends at once. When that deck fails, rc_slow finishes
    and keeps its result; when an interrupt comes as that deck finishes, rc_slow is killed and leaves none."""
    monkeypatch.setenv("AFMATCH_WORKERS", "2")
    slow = rc_deck("rc_slow")
    with pytest.raises(spice.SimulationError, match="deck rc_meas_never:"):
        spice.run_all([slow, rc_deck("rc_meas_never")], tmp_path / "failed")
    assert (tmp_path / "failed" / spice.key(slow) / spice.RESULT).is_file()

    def interrupt(*arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(spice, "_progress", interrupt)
    with pytest.raises(KeyboardInterrupt):
        spice.run_all([slow, rc_deck()], tmp_path / "interrupted")
    assert (tmp_path / "interrupted" / spice.key(rc_deck()) / spice.RESULT).is_file()
    assert not (tmp_path / "interrupted" / spice.key(slow)).exists()


# COMMAND LINE

def test_missing_simulator_is_one_line_and_exit_1(tmp_path):
    (tmp_path / "short.toml").write_text(
        'name = "short"\nkit = "asap7"\nflavour = "R"\ncells = ["NAND2xp5"]\ncorners = ["tt"]\n\n[vdd]\ntt = [0.70]\n')
    (tmp_path / "bin").mkdir()
    done = subprocess.run([sys.executable, "-m", "afmatch", "run", "short.toml"], cwd=tmp_path, capture_output=True,
                          text=True, env={**os.environ, "PATH": str(tmp_path / "bin")})
    assert done.returncode == 1
    assert done.stderr.splitlines() == [f"afmatch: ngspice is not on the PATH"], done.stderr
    assert not list(tmp_path.rglob(spice.RESULT))


def test_tool_that_cannot_start_is_named(tmp_path):
    (tmp_path / "sta").write_text("not a program\n")
    (tmp_path / "sta").chmod(0o755)
    with pytest.raises(tools.ToolError, match=r"^sta could not be started: "):
        tools.call("sta", ["-version"], env={"PATH": str(tmp_path)}, capture_output=True)


def test_cli_exits_naming_the_failed_deck(tmp_path, monkeypatch, capsys):
    (tmp_path / "short.toml").write_text(
        'name = "short"\nkit = "asap7"\nflavour = "R"\ncells = ["NAND2xp5"]\ncorners = ["tt"]\n\n[vdd]\ntt = [0.70]\n')
    monkeypatch.chdir(tmp_path)
    # The input edge starts at 10 ps, so a 5 ps run never reaches it and every measurement fails.
    monkeypatch.setattr(characterise, "LIMIT_NS", 0.005)

    assert cli.main(["characterise", "short.toml"]) == 1
    error = capsys.readouterr().err
    assert re.search(rf"afmatch: deck ({NAND2}/[AB]/(rise|fall)/[AB]=1|chain_edge/R)/tt_0p70: ", error), error
    assert not list(tmp_path.rglob("*.lib"))
    assert [json.loads(path.read_text())["deck"] for path in tmp_path.rglob(spice.RESULT)] == ["kit_check/R/tt"]


# INTERRUPTS

def _session_ngspice(session, batch=False):
    """The ngspice processes of a session, from /proc; with batch, only those running a deck (-b), not the short
    ngspice -v that the run key reads first."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name, fields = text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()
        # a killed ngspice whose parent is gone may wait as a zombie until init reaps it, and runs no more
        if name == "ngspice" and int(fields[3]) == session and fields[0] != "Z":
            try:
                arguments = (stat.parent / "cmdline").read_bytes().split(b"\0")
            except OSError:
                continue
            if not batch or b"-b" in arguments:
                found.append(int(stat.parent.name))
    return found


@pytest.mark.parametrize("target", ["group", "process"])
def test_interrupt_is_one_line_exit_130_and_leaves_no_ngspice(tmp_path, target):
    """afmatch characterise on NAND2xp5 at tt 0.70 V, two workers, interrupted with SIGINT once one run has
    finished and ngspice is live: to the process group, as Ctrl-C sends it, or to the afmatch process alone, when
    afmatch must kill its ngspice itself."""
    (tmp_path / "short.toml").write_text(
        'name = "short"\nkit = "asap7"\nflavour = "R"\ncells = ["NAND2xp5"]\ncorners = ["tt"]\n\n[vdd]\ntt = [0.70]\n')
    # A shell starts a background command with SIGINT ignored, and a child keeps that; a terminal's Ctrl-C reaches
    # a command whose SIGINT is at its default, so the child starts with the default.
    child = subprocess.Popen([sys.executable, "-m", "afmatch", "characterise", "short.toml"], cwd=tmp_path,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                             env={**os.environ, "AFMATCH_WORKERS": "2"},
                             preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    runs = tmp_path / "build" / "runs"
    for _ in range(1200):
        finished = list(runs.glob(f"*/{spice.RESULT}")) if runs.is_dir() else []
        if (finished and _session_ngspice(child.pid, batch=True)) or child.poll() is not None:
            break
        time.sleep(0.05)
    assert child.poll() is None and finished, "the run ended or did not start ngspice before the interrupt"
    if target == "group":
        os.killpg(child.pid, signal.SIGINT)
    else:
        os.kill(child.pid, signal.SIGINT)
    try:
        _, stderr = child.communicate(timeout=30)
    except subprocess.TimeoutExpired:
        os.killpg(child.pid, signal.SIGKILL)
        child.communicate()
        pytest.fail("afmatch did not end within 30 s of the interrupt")
    assert child.returncode == 130, stderr
    assert "Traceback" not in stderr and "KeyboardInterrupt" not in stderr, stderr
    said = [line for line in stderr.splitlines() if line.startswith("afmatch:")]
    assert said == ["afmatch: interrupted; the finished runs are kept in build/runs, and a rerun resumes from them"]
    assert stderr.splitlines()[-1] == said[0]
    assert _session_ngspice(child.pid) == []
    assert all(path.is_file() for path in finished)


# KILLED

SHORT = 'name = "short"\nkit = "asap7"\nflavour = "R"\ncells = ["NAND2xp5"]\ncorners = ["tt"]\n\n[vdd]\ntt = [0.70]\n'
SHORT_LIBRARY = Path("build") / "short" / "lib" / "kitcells_R_tt_0p70.lib"


def _characterise(folder):
    return subprocess.run([sys.executable, "-m", "afmatch", "characterise", "short.toml"], cwd=folder,
                          capture_output=True, text=True, env={**os.environ, "AFMATCH_WORKERS": "2"})


@pytest.fixture(scope="module")
def clean_short_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    (folder / "short.toml").write_text(SHORT)
    done = _characterise(folder)
    assert done.returncode == 0, done.stderr
    return (folder / SHORT_LIBRARY).read_bytes()


def _gone(session, tries):
    """Wait tries times 50 ms for the session's ngspice to end; kill and name what is left."""
    for _ in range(tries):
        if not _session_ngspice(session):
            break
        time.sleep(0.05)
    left = _session_ngspice(session)
    for pid in left:
        os.kill(pid, signal.SIGKILL)
    return left


def test_ngspice_dies_with_the_process_that_started_it(tmp_path):
    """rc_minute runs about half a minute, started from a pool thread as run_all starts every deck; its starter
    is killed with SIGKILL, and the ngspice must be gone within a second."""
    code = ("import sys; from pathlib import Path; from afmatch import spice; "
            "spice.run_all([spice.Deck('rc_minute', Path(sys.argv[1]).read_text(), [], 1)], sys.argv[2])")
    child = subprocess.Popen([sys.executable, "-c", code, str(CASES / "rc_minute.sp"), str(tmp_path)],
                             start_new_session=True, stderr=subprocess.DEVNULL)
    for _ in range(400):
        if _session_ngspice(child.pid, batch=True) or child.poll() is not None:
            break
        time.sleep(0.05)
    assert child.poll() is None and _session_ngspice(child.pid, batch=True), "ngspice did not start"
    os.kill(child.pid, signal.SIGKILL)
    child.wait()
    assert _gone(child.pid, 20) == [], "ngspice outlived the process that started it"


def test_killed_afmatch_leaves_no_ngspice_and_the_rerun_is_byte_equal(clean_short_library, tmp_path):
    """SIGKILL to the afmatch process alone, which can clean up nothing, once a grid run has finished and ngspice
    is live: the kernel kills its ngspice, and a rerun resumes to the library of a clean run."""
    (tmp_path / "short.toml").write_text(SHORT)
    child = subprocess.Popen([sys.executable, "-m", "afmatch", "characterise", "short.toml"], cwd=tmp_path,
                             stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, start_new_session=True,
                             env={**os.environ, "AFMATCH_WORKERS": "2"})
    runs = tmp_path / "build" / "runs"
    for _ in range(1200):
        finished = [path for path in runs.glob(f"*/{spice.RESULT}") if "/A/" in path.read_text()] \
            if runs.is_dir() else []
        if (finished and _session_ngspice(child.pid, batch=True)) or child.poll() is not None:
            break
        time.sleep(0.05)
    assert child.poll() is None and finished, "the run ended or did not start ngspice before the kill"
    os.kill(child.pid, signal.SIGKILL)
    child.wait()
    assert _gone(child.pid, 20) == [], "ngspice outlived the afmatch that started it"
    assert not (tmp_path / SHORT_LIBRARY).exists()

    done = _characterise(tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / SHORT_LIBRARY).read_bytes() == clean_short_library
    assert not list(runs.glob(f"*{spice.RUNNING}"))
