from afmatch import pending


def test_committed_list_passes():
    assert pending.main(["signoff/pending"]) == 0


def test_part_not_built_may_stand():
    assert pending.problems("afmatch:build:vddfit   the fit is not built yet\n") == []


def test_signoff_accuracy_rows_fail():
    for key in ("kitcells:arcs:NAND2xp5_ASAP7_75t_R/tt/delay/A-Y/fall", "kitcells:reference:tt/plain",
                "kitcells:goals:kit_median_error_tt_plain_pct"):
        assert pending.problems(f"{key}   off by 6.1% at one point\n")


def test_own_accuracy_miss_fails():
    assert pending.problems("afmatch:miss:vddfit   the line delay is 5.2% off at 0.45 V\n")
    assert pending.problems("afmatch:miss:own_path/tt_0p50   11% from the transistor run\n")
    assert pending.problems("afmatch:miss:srbdhf_paths/tt_0p80   the short path is 10.4% from its transistor run\n")


def test_other_miss_needs_its_measured_change():
    assert pending.problems("afmatch:miss:chain_one_short   the timing checks move too little\n")
    assert pending.problems("afmatch:miss:chain_one_short   the path delay moves by 4.7% only\n") == []


def test_left_out_cell_needs_its_error():
    assert pending.problems("kitcells:liberty:AOI22xp5_ASAP7_75t_R/tt/present   its model misses the arcs\n")
    assert pending.problems("kitcells:liberty:AOI22xp5_ASAP7_75t_R/tt/present   A1 rise is 2.6 ps over\n") == []


def test_left_out_part_needs_its_error():
    assert pending.problems("afmatch:left_out:vddfit/L   the fit misses at the top of the range\n")
    assert pending.problems("afmatch:left_out   the L fit is 5.17% low at 1.00 V\n")
    assert pending.problems("afmatch:left_out:vddfit/L   the L fit is 5.17% low at 1.00 V\n") == []


def test_tool_rows_pass():
    assert pending.problems("kitcells:reference:tt/plain   tool: the check reads the wrong file\n") == []


def test_garbled_rows_fail():
    assert pending.problems("nocolon   a reason of some words\n")
    assert pending.problems("afmatch:build:macro\n")
    assert pending.problems("afmatch:build:macro   short\n")
    assert pending.problems("afmatch:wish:macro   a reason of some words\n")


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "pending")]) == 1
