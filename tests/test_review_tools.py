import importlib.util
from pathlib import Path

import pytest

from afmatch import pin_load

REVIEW = Path(__file__).resolve().parent / "cases" / "review"


def load(name):
    spec = importlib.util.spec_from_file_location(name, REVIEW / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RUN SPLIT

def finished(runs, key, deck, seconds):
    folder = runs / key
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(f'{{"deck": "{deck}"}}')
    if seconds is not None:
        (folder / "cpu_seconds").write_text(seconds)
    return folder


def test_run_split_sums_by_stage(tmp_path, monkeypatch, capsys):
    """User plus system seconds, by hand: 1.5 + 0.5 and 2.25 + 0.25 for the pin-load decks, 3 for the grid."""
    runs = tmp_path / "runs"
    finished(runs, "a", "afm_n20/pin_load_segment/req_in/rise/join_b=1/tt_0p70", "1.5 0.5\n")
    finished(runs, "b", "afm_n20/pin_load_segment/join_b/fall/req_in=1/tt_0p70", "2.25 0.25\n")
    finished(runs, "c", "NAND2xp5_ASAP7_75t_R/A/rise/B=1/tt_0p70", "3 0\n")
    (runs / "d.x.running").mkdir()
    monkeypatch.setattr("sys.argv", ["run_split.py", str(runs)])
    load("run_split").main()
    text = capsys.readouterr().out
    assert "pin-load check" in text and "4.5" in text and "kit-cell grids" in text
    assert "all 3 runs: 7.5 s" in text


@pytest.mark.parametrize("seconds, said", [(None, "has no cpu_seconds"), ("1.5\n", "not user and system seconds"),
                                           ("1.5 x\n", "not user and system seconds")])
def test_run_split_refuses_an_untimed_or_garbled_run(tmp_path, monkeypatch, seconds, said):
    runs = tmp_path / "runs"
    finished(runs, "a", "NAND2xp5_ASAP7_75t_R/A/rise/B=1/tt_0p70", seconds)
    monkeypatch.setattr("sys.argv", ["run_split.py", str(runs)])
    with pytest.raises(SystemExit, match=said):
        load("run_split").main()


def test_run_split_refuses_an_empty_folder_and_an_unknown_deck(tmp_path, monkeypatch):
    runs = tmp_path / "runs"
    runs.mkdir()
    monkeypatch.setattr("sys.argv", ["run_split.py", str(runs)])
    with pytest.raises(SystemExit, match="holds no finished run"):
        load("run_split").main()
    finished(runs, "a", "somewhere/else", "1 0")
    with pytest.raises(SystemExit, match="no stage is known"):
        load("run_split").main()


# PIN-LOAD FORMS

def check(pin, edge, matched):
    return pin_load.judge("tt_0p70", pin, edge, "", 0.35, matched)


@pytest.mark.parametrize("whole, segment, past", [(0.3400, 0.34171, True), (0.3400, 0.34169, False),
                                                  (0.3400, 0.33829, True), (0.3400, 0.33831, False),
                                                  (0.34171, 0.3400, True), (0.34169, 0.3400, False)])
def test_forms_gap_is_segment_over_whole_in_both_orders(whole, segment, past):
    """The gap is taken over the whole macro's load: 0.34171 against 0.3400 is +0.503% one way and -0.500% the
    other, both past 0.5%, and 0.34169 is +0.497% and -0.495%, both inside."""
    forms = load("pin_load_forms")
    ((_, _, gap),) = forms.gaps([check("req_in", "rise", whole)], [check("req_in", "rise", segment)])
    assert gap == pytest.approx(100 * (segment - whole) / whole)
    assert (abs(gap) > forms.LIMIT_PCT) is past


def test_forms_refuse_unmatched_checks():
    forms = load("pin_load_forms")
    with pytest.raises(SystemExit, match="gave 2 checks and the segments 1"):
        forms.gaps([check("req_in", "rise", 0.35), check("req_in", "fall", 0.35)], [check("req_in", "rise", 0.35)])
    with pytest.raises(SystemExit, match="stands beside"):
        forms.gaps([check("req_in", "rise", 0.35)], [check("join_b", "rise", 0.35)])
