import pandas
import pytest

from afmatch import srbdhf_faults


def frame(rows):
    return pandas.DataFrame(rows, columns=["corner", "vdd_v", "source", "setup_ps", "hold_ps"])


CLEAN = [("tt", 0.7, "ngspice", 132.0, 50.0), ("tt", 0.6, "ngspice", 175.0, 66.0), ("tt", 0.7, "model", 133.0, 47.0)]


# MOVES

def test_move_is_fault_less_clean_and_its_share():
    faulty = frame([("tt", 0.7, "ngspice", 122.0, 50.0), ("tt", 0.6, "ngspice", 175.0, 66.0),
                    ("tt", 0.7, "model", 133.0, 47.0)])
    found = srbdhf_faults.moves(frame(CLEAN), faulty)
    row = found[(found["vdd_v"] == 0.7) & (found["source"] == "ngspice")].iloc[0]
    assert row["setup_move_ps"] == pytest.approx(-10.0)
    assert row["setup_move_pct"] == pytest.approx(-100 * 10 / 132)
    assert row["hold_move_ps"] == 0.0


@pytest.mark.parametrize("moved", [(-12.0, 5.0), (5.0, -12.0)])
def test_largest_move_by_magnitude_in_both_orders(moved):
    faulty = frame([("tt", 0.7, "ngspice", 132.0 + moved[0], 50.0), ("tt", 0.6, "ngspice", 175.0 + moved[1], 66.0),
                    ("tt", 0.7, "model", 133.0, 47.0)])
    row = srbdhf_faults.largest(srbdhf_faults.moves(frame(CLEAN), faulty), "ngspice")
    assert row["setup_move_ps"] == pytest.approx(-12.0)
    assert row["vdd_v"] == (0.7 if moved[0] == -12.0 else 0.6)


def test_source_without_margins_has_no_move():
    found = srbdhf_faults.moves(frame(CLEAN), frame(CLEAN))
    assert srbdhf_faults.largest(found, "OpenSTA") is None


def test_point_in_one_run_only_fails():
    with pytest.raises(srbdhf_faults.FaultError, match="in one run only"):
        srbdhf_faults.moves(frame(CLEAN), frame(CLEAN[:2]))


# MARGIN FILES

def test_missing_margin_file_fails(tmp_path):
    with pytest.raises(srbdhf_faults.FaultError, match="is missing"):
        srbdhf_faults.read_margins(tmp_path / "margins.csv")


def test_margin_file_without_a_column_fails(tmp_path):
    path = tmp_path / "margins.csv"
    frame(CLEAN).drop(columns="hold_ps").to_csv(path, index=False)
    with pytest.raises(srbdhf_faults.FaultError, match="hold_ps"):
        srbdhf_faults.read_margins(path)


def test_margin_file_reads_back(tmp_path):
    path = tmp_path / "margins.csv"
    frame(CLEAN).to_csv(path, index=False)
    assert srbdhf_faults.read_margins(path)["setup_ps"].tolist() == [132.0, 175.0, 133.0]


# COPIES

def test_last_word_of_afmatch_is_the_catch():
    text = "progress\nafmatch: first\nother\nafmatch: srbdhf short tt_0p70 input rise: past the 10% bound\n"
    assert srbdhf_faults.caught_by(text) == "afmatch: srbdhf short tt_0p70 input rise: past the 10% bound"
    assert srbdhf_faults.caught_by("Traceback (most recent call last):\n") == ""
