import hashlib
import json
import shutil

import pytest

from afmatch import characterise, kit, liberty, request, run_counts, spice
from test_spice import rc_deck

TT = request.Point("tt", 0.70, 25.0)
NAND2 = kit.cell_name("NAND2xp5", "R")
GRID_DECK = f"{NAND2}/A/rise/B=1/{TT.label}"


# DAMAGES

def one_digit_changed(data):
    """A digit in the middle of the points raised by one, or a 9 lowered to 8, so that the number stays a number."""
    text = data.decode()
    middle = (text.index('"points"') + text.index(f'"{spice.DIGEST}"')) // 2
    place = next(index for index in range(middle, len(text)) if text[index].isdigit())
    digit = "8" if text[place] == "9" else str(int(text[place]) + 1)
    return (text[:place] + digit + text[place + 1:]).encode()


def truncated(data):
    return data[:len(data) // 2]


def without_points(data):
    found = json.loads(data)
    found["points"] = []
    return json.dumps(found).encode()


def without_digest(data):
    found = json.loads(data)
    del found[spice.DIGEST]
    return json.dumps(found).encode()


def with_a_row_too_many(data):
    found = json.loads(data)
    return spice.result_text(found["deck"], found["key"], found["points"] + found["points"][:1]).encode()


def with_a_word_in_a_row(data):
    found = json.loads(data)
    found["points"][0][1] = "word"
    return json.dumps(found).encode()


def without_key(data):
    """A result as afmatch wrote it before results named their run key: its digest covers the deck and points."""
    found = json.loads(data)
    text = json.dumps({"deck": found["deck"], "points": found["points"]}, sort_keys=True, separators=(",", ":"))
    return json.dumps({"deck": found["deck"], "points": found["points"],
                       spice.DIGEST: hashlib.sha256(text.encode()).hexdigest()}).encode()


def with_a_key_changed(data):
    found = json.loads(data)
    found["key"] = "0" * len(found["key"])
    return json.dumps(found).encode()


def not_json(data):
    return b"POINT 0 1e-11 2e-11\n"


def not_utf8(data):
    return data.replace(b'"deck": "', b'"deck": "\xff', 1)


MISMATCH = "its digest does not match its points"
NO_DIGEST = "it has no digest; results written before afmatch kept digests have none"
DAMAGES = {
    "one_digit": (one_digit_changed, MISMATCH),
    "truncated": (truncated, "it is not valid JSON: "),
    "no_points": (without_points, MISMATCH),
    "no_digest": (without_digest, NO_DIGEST),
    "no_key": (without_key, "it has no run key; results written before afmatch kept run keys have none"),
    "key_changed": (with_a_key_changed, MISMATCH),
    "row_too_many": (with_a_row_too_many, "it holds 2 rows where deck rc_pulse prints 1"),
    "word_in_row": (with_a_word_in_a_row, "row 1 of its points is not a list of finite numbers"),
    "not_json": (not_json, "it is not valid JSON: "),
    "not_utf8": (not_utf8, "it is not UTF-8 text"),
}
LIBRARY_DAMAGES = {name: DAMAGES[name] for name in ("one_digit", "truncated", "no_points", "no_digest")}


def damage(folder, how):
    """Damage a run folder's result and give the bytes that it then holds."""
    path = folder / spice.RESULT
    data = how(path.read_bytes())
    path.write_bytes(data)
    return data


def said(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if line.startswith("afmatch:")]


def damage_line(folder, reason, aside, deck_name):
    return f"afmatch: {folder} holds a damaged result ({reason}); moved to {aside}, running deck {deck_name} again"


# ONE DECK

@pytest.mark.parametrize("how, reason", DAMAGES.values(), ids=DAMAGES.keys())
def test_damaged_result_is_moved_aside_and_run_again(how, reason, tmp_path, capsys):
    deck = rc_deck()
    rows = spice.run(deck, tmp_path)
    folder = tmp_path / spice.key(deck)
    damaged = damage(folder, how)
    capsys.readouterr()

    assert spice.run(deck, tmp_path) == rows
    aside = tmp_path / spice.DAMAGED / f"{folder.name}.1"
    (line,) = said(capsys)
    start, end = damage_line(folder, reason, aside, deck.name).split(reason)
    assert line.startswith(start + reason) and line.endswith(end), line
    assert (aside / spice.RESULT).read_bytes() == damaged
    assert (aside / "ngspice.log").is_file()
    assert spice.read_result(folder, deck) == rows


def test_next_damage_takes_the_next_number(tmp_path, capsys):
    deck = rc_deck()
    spice.run(deck, tmp_path)
    folder = tmp_path / spice.key(deck)
    for number in (1, 2):
        damage(folder, without_digest)
        spice.run(deck, tmp_path)
        aside = tmp_path / spice.DAMAGED / f"{folder.name}.{number}"
        assert said(capsys) == [damage_line(folder, NO_DIGEST, aside, deck.name)]
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted([folder.name, spice.DAMAGED])


def test_result_holds_its_digest_and_is_reused_without_ngspice(tmp_path, monkeypatch, capsys):
    deck = rc_deck()
    rows = spice.run(deck, tmp_path)
    found = json.loads((tmp_path / spice.key(deck) / spice.RESULT).read_text())
    assert found == {"deck": deck.name, "key": spice.key(deck), "points": rows,
                     spice.DIGEST: spice.result_digest(deck.name, spice.key(deck), rows)}

    def no_simulation(*arguments, **options):
        raise AssertionError("ngspice was started for a clean result")

    monkeypatch.setattr(spice, "_simulate", no_simulation)
    assert spice.run(deck, tmp_path) == rows
    assert said(capsys) == []


def test_run_counts_names_a_damaged_result(tmp_path):
    deck = rc_deck()
    spice.run(deck, tmp_path)
    assert run_counts._ran(tmp_path) == (1, 1)

    folder = tmp_path / spice.key(deck)
    damage(folder, one_digit_changed)
    with pytest.raises(spice.SimulationError) as failure:
        run_counts._ran(tmp_path)
    assert str(failure.value) == f"{folder} holds a damaged result ({MISMATCH})"

    spice.run(deck, tmp_path)
    assert run_counts._ran(tmp_path) == (1, 1)


# LIBRARY

def nand2_library(folder):
    nand2 = kit.find_cell("NAND2xp5", "R", "tt")
    models = characterise.characterise([nand2], TT, folder / "kit", folder / "runs")
    path = folder / liberty.file_name("kitcells", "R", TT)
    return liberty.write_library(path, liberty.library_name("kitcells", "R", TT), nand2.header, TT, models)


@pytest.fixture(scope="module")
def undamaged(tmp_path_factory):
    """NAND2xp5 R at tt 0.70 V. A pin's capacitance takes both of its edges, so the library needs all four jobs of
    the cell."""
    folder = tmp_path_factory.mktemp("undamaged")
    return folder / "runs", nand2_library(folder).read_bytes()


def rebuilt(folder, monkeypatch):
    """The library built again from folder/runs, and the decks that ngspice ran for it."""
    ran = []
    simulate = spice._simulate

    def recorded(deck, *arguments):
        ran.append(deck.name)
        return simulate(deck, *arguments)

    monkeypatch.setattr(spice, "_simulate", recorded)
    return nand2_library(folder).read_bytes(), ran


@pytest.mark.parametrize("how, reason", LIBRARY_DAMAGES.values(), ids=LIBRARY_DAMAGES.keys())
def test_library_from_a_damaged_result_equals_the_undamaged_one(undamaged, how, reason, tmp_path, monkeypatch,
                                                                capsys):
    runs, text = undamaged
    shutil.copytree(runs, tmp_path / "runs")
    (folder,) = [path.parent for path in (tmp_path / "runs").glob(f"*/{spice.RESULT}")
                 if json.loads(path.read_text())["deck"] == GRID_DECK]
    damaged = damage(folder, how)

    capsys.readouterr()
    assert rebuilt(tmp_path, monkeypatch) == (text, [GRID_DECK])
    aside = tmp_path / "runs" / spice.DAMAGED / f"{folder.name}.1"
    (line,) = said(capsys)
    start, end = damage_line(folder, reason, aside, GRID_DECK).split(reason)
    assert line.startswith(start + reason) and line.endswith(end), line
    assert (aside / spice.RESULT).read_bytes() == damaged
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == sorted(
        [path.name for path in runs.iterdir()] + [spice.DAMAGED])


# RESULTS OF OTHER DECKS

def foreign_line(folder, found_deck, found_key, deck, aside):
    return (f"afmatch: {folder} holds the result of deck {found_deck}, key {found_key}, not of deck {deck.name}, key "
            f"{spice.key(deck)}; moved to {aside}, running deck {deck.name} again")


def test_result_of_another_deck_is_moved_aside_and_run_again(tmp_path, capsys):
    deck, other = rc_deck(), rc_deck("rc_slow")
    rows = spice.run(deck, tmp_path)
    spice.run(other, tmp_path)
    folder = tmp_path / spice.key(deck)
    shutil.copy(tmp_path / spice.key(other) / spice.RESULT, folder / spice.RESULT)
    capsys.readouterr()

    assert spice.run(deck, tmp_path) == rows
    aside = tmp_path / spice.DAMAGED / f"{folder.name}.1"
    assert said(capsys) == [foreign_line(folder, other.name, spice.key(other), deck, aside)]
    assert spice.read_result(folder, deck) == rows


def test_result_whose_key_names_another_folder_is_moved_aside(tmp_path, capsys):
    """The deck's own name and points with a whole digest, but the run key of another folder, as a result renamed
    into the wrong folder would hold."""
    deck = rc_deck()
    rows = spice.run(deck, tmp_path)
    folder = tmp_path / spice.key(deck)
    stranger = "f" * len(folder.name)
    (folder / spice.RESULT).write_text(spice.result_text(deck.name, stranger, rows))
    capsys.readouterr()

    assert spice.run(deck, tmp_path) == rows
    aside = tmp_path / spice.DAMAGED / f"{folder.name}.1"
    assert said(capsys) == [foreign_line(folder, deck.name, stranger, deck, aside)]


def test_reader_without_a_deck_holds_the_key_to_the_folder(tmp_path):
    deck = rc_deck()
    rows = spice.run(deck, tmp_path)
    folder = tmp_path / spice.key(deck)
    assert spice.read_result(folder) == rows
    moved = tmp_path / ("e" * len(folder.name))
    folder.rename(moved)
    with pytest.raises(spice.ForeignResult, match=f"not of its folder's key {moved.name}$"):
        spice.read_result(moved)


FALL_DECK = f"{NAND2}/A/fall/B=1/{TT.label}"
FOREIGN = {
    "another_deck": lambda folders: folders[FALL_DECK].joinpath(spice.RESULT).read_bytes(),
    "another_key": lambda folders: spice.result_text(
        GRID_DECK, "0" * 20, json.loads(folders[GRID_DECK].joinpath(spice.RESULT).read_text())["points"]).encode(),
}


@pytest.mark.parametrize("case", sorted(FOREIGN))
def test_library_from_another_decks_result_equals_the_clean_one(undamaged, case, tmp_path, monkeypatch, capsys):
    """The result of pin A falling copied over pin A rising, whose row count is the same, and the rising result
    under another run key: each is moved aside, only the rising deck runs again, and the library is the clean
    one."""
    runs, text = undamaged
    shutil.copytree(runs, tmp_path / "runs")
    folders = {json.loads(path.read_text())["deck"]: path.parent
               for path in (tmp_path / "runs").glob(f"*/{spice.RESULT}")}
    assert len(json.loads(folders[FALL_DECK].joinpath(spice.RESULT).read_text())["points"]) == len(
        json.loads(folders[GRID_DECK].joinpath(spice.RESULT).read_text())["points"])
    planted = FOREIGN[case](folders)
    folders[GRID_DECK].joinpath(spice.RESULT).write_bytes(planted)

    capsys.readouterr()
    assert rebuilt(tmp_path, monkeypatch) == (text, [GRID_DECK])
    (line,) = said(capsys)
    assert line.startswith(f"afmatch: {folders[GRID_DECK]} holds the result of deck ")
    assert f"not of deck {GRID_DECK}, key {folders[GRID_DECK].name}; moved to " in line
    aside = tmp_path / "runs" / spice.DAMAGED / f"{folders[GRID_DECK].name}.1"
    assert (aside / spice.RESULT).read_bytes() == planted
