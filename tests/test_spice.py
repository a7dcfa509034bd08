import re
import subprocess
from pathlib import Path

import pytest

from afmatch import characterise, cli, kit, spice

CASES = Path(__file__).resolve().parent / "cases"
NAND2 = kit.cell_name("NAND2xp5", "R")


def rc_deck(case="rc_pulse", expected=1, name=None):
    return spice.Deck(name or case, (CASES / f"{case}.sp").read_text(), [], expected)


def nand2_deck(folder, spiceinit=None):
    netlist = kit.write_simulation_copy(NAND2, "R", folder)
    text = (CASES / "nand2xp5_b_rise.sp").read_text().format(models=kit.model_path("tt"), netlist=netlist)
    return spice.Deck("nand2xp5_b_rise", text, [kit.model_path("tt"), netlist], 1, spiceinit=spiceinit)


def assert_fails(deck, root):
    with pytest.raises(spice.SimulationError, match=re.escape(f"deck {deck.name}:")):
        spice.run(deck, root)
    folder = Path(root) / spice.key(deck)
    assert (folder / "ngspice.log").is_file()
    assert not (folder / spice.RESULT).exists()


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
    assert not (tmp_path / spice.key(rc_deck(expected=2)) / spice.RESULT).exists()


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
    monkeypatch.setattr(subprocess, "run", no_ngspice)
    assert spice.run(deck, tmp_path) == rows
    assert (folder / "ngspice.log").stat().st_mtime_ns == stamp


def test_key_follows_included_file(tmp_path):
    included = tmp_path / "load.sp"
    included.write_text("c1 out 0 1f\n")
    deck = spice.Deck("included", '.include "load.sp"\n', [included], 0)
    before = spice.key(deck)
    assert spice.key(deck) == before

    included.write_text("c1 out 0 2.2f\n")
    assert spice.key(deck) != before


def test_run_all_stops_on_one_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("AFMATCH_WORKERS", "2")
    good = [spice.Deck(f"rc_pulse_{index}", rc_deck().text + f"* copy {index}\n", [], 1) for index in range(3)]
    bad = rc_deck("rc_meas_never")
    with pytest.raises(spice.SimulationError, match="deck rc_meas_never:"):
        spice.run_all(good[:2] + [bad] + good[2:], tmp_path)
    assert not (tmp_path / spice.key(bad) / spice.RESULT).exists()


# COMMAND LINE

def test_cli_exits_naming_the_failed_deck(tmp_path, monkeypatch, capsys):
    (tmp_path / "short.toml").write_text(
        'name = "short"\nkit = "asap7"\nflavour = "R"\ncells = ["NAND2xp5"]\ncorners = ["tt"]\n\n[vdd]\ntt = [0.70]\n')
    monkeypatch.chdir(tmp_path)
    # The input edge starts at 10 ps, so a 5 ps run never reaches it and every measurement fails.
    monkeypatch.setattr(characterise, "LIMIT_NS", 0.005)

    assert cli.main(["characterise", "short.toml"]) == 1
    error = capsys.readouterr().err
    assert re.search(rf"afmatch: deck {NAND2}/[AB]/(rise|fall)/[AB]=1/tt_0p70: ", error), error
    assert not list(tmp_path.rglob("*.lib"))
    assert not list(tmp_path.rglob(spice.RESULT))
