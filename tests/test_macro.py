import collections
import re

import pytest

from afmatch import characterise, kit, macro, request

def built(length=20, chain_pin="A", join="NAND2xp5"):
    return macro.build(request.Line(length, "xp5", chain_pin, join), "R")


# NAMES

def test_name_follows_the_pattern():
    assert built().name == "afm_n20_xp5_a_nand2xp5_r"
    assert kit.SUFFIX not in built().name


def test_chain_pin_gives_other_names():
    first, second = built(chain_pin="A"), built(chain_pin="B")
    assert first.name != second.name
    for text in (macro.verilog_text, macro.subcircuit_text):
        names = [re.search(r"^(?:module|\.subckt) (\S+)", text(model), re.M).group(1) for model in (first, second)]
        assert names == [first.name, second.name]


# STRUCTURE

@pytest.mark.parametrize("chain_pin", ["A", "B"])
def test_every_internal_net_has_fan_out_one(chain_pin):
    model = built(chain_pin=chain_pin)
    loads = collections.Counter(net for instance in model.instances
                                for pin, net in instance.pins.items() if pin != "Y")
    assert loads["1'b1"] == 20
    assert all(loads[f"stage{stage}"] == 1 for stage in range(1, 21))
    assert loads[macro.REQUEST_IN] == 1
    tied = {pin for instance in model.instances[:-1] for pin, net in instance.pins.items() if net == "1'b1"}
    assert tied == {"AB".replace(chain_pin, "")}


def test_subcircuit_follows_each_cell_port_order():
    model = built(length=2, join="OAI21xp5")
    lines = macro.subcircuit_text(model).splitlines()
    assert lines[0] == ".subckt afm_n2_xp5_a_oai21xp5_r req_in join_a2 join_b req_out VDD VSS"
    # NAND2xp5 is VSS VDD A B Y; OAI21xp5 is A1 VSS VDD A2 B Y
    assert lines[1] == "Xchain1 VSS VDD req_in VDD stage1 NAND2xp5_ASAP7_75t_R"
    assert lines[3] == "Xjoin_gate stage2 VSS VDD join_a2 join_b req_out OAI21xp5_ASAP7_75t_R"


def test_area_is_the_sum_of_kit_cells():
    nand2 = kit.find_cell("NAND2xp5", "R", "tt").area
    nor2 = kit.find_cell("NOR2xp33", "R", "tt").area
    assert built(length=7, join="NOR2xp33").area == pytest.approx(7 * nand2 + nor2)


# LOGIC

@pytest.mark.parametrize("length, function, sense", [
    (1, "(req_in) + (!join_b)", "positive_unate"),
    (2, "(!req_in) + (!join_b)", "negative_unate"),
    (19, "(req_in) + (!join_b)", "positive_unate"),
    (20, "(!req_in) + (!join_b)", "negative_unate"),
    (40, "(!req_in) + (!join_b)", "negative_unate"),
])
def test_function_and_sense_from_length(length, function, sense):
    model = built(length=length)
    assert model.function == function
    assert model.sense("req_in") == sense
    assert model.sense("join_b") == "negative_unate"


def test_function_matches_a_chain_evaluated_stage_by_stage():
    for length in (1, 4, 7):
        model = built(length=length, join="MAJIxp5")
        for levels in [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]:
            state = dict(zip(model.inputs, map(bool, levels)))
            chain = state["req_in"]
            for _ in range(length):
                chain = not chain
            expected = not ((chain and state["join_b"]) or (chain and state["join_c"]) or
                            (state["join_b"] and state["join_c"]))
            assert characterise.evaluate(model.function, state) == expected, (length, levels)


def test_unateness_of_a_pin_the_function_ignores_fails():
    with pytest.raises(macro.MacroError, match="does not depend on C"):
        macro.unateness("!(A * B)", ["A", "B", "C"], "C")


def test_xor_is_non_unate():
    assert macro.unateness("(A * !B) + (!A * B)", ["A", "B"], "A") == "non_unate"


# FILES

def test_write_gives_verilog_and_netlist(tmp_path):
    model = built(length=40)
    verilog, netlist = macro.write(model, tmp_path, tmp_path / "kit")
    assert verilog == tmp_path / "verilog" / "afm_n40_xp5_a_nand2xp5_r.v"
    assert netlist == tmp_path / "kit" / "macros" / "afm_n40_xp5_a_nand2xp5_r.sp"
    assert (tmp_path / "netlist" / "afm_n40_xp5_a_nand2xp5_r.sp").read_text() == netlist.read_text()
    assert verilog.read_text().count("NAND2xp5_ASAP7_75t_R ") == 41
    text = netlist.read_text()
    body = text[:text.index(".ends")]
    assert body.count("\nX") == 41
    assert text.count(".subckt NAND2xp5_ASAP7_75t_R ") == 1
    assert "PM_NAND2xp5_ASAP7_75t_R" in text[text.index(".ends"):]


# LOGIC PATHS

def test_logic_path_ends_in_a_capture_gate_off_the_path(tmp_path):
    path = macro.build_path(5, "xp5", "B", "R")
    assert path.name == "afm_path_n5_xp5_b_r"
    assert [stage for stage, _, _ in path.stages()] == [f"chain{stage}" for stage in range(1, 6)]
    capture = path.instances[-1]
    assert capture.name == "capture" and capture.pins["B"] == macro.PATH_OUT and capture.pins["A"] == "1'b1"
    verilog, netlist = macro.write(path, tmp_path, tmp_path / "kit")
    assert verilog.read_text().count("NAND2xp5_ASAP7_75t_R ") == 6
    assert f"Xcapture VSS VDD VDD {macro.PATH_OUT} {macro.CAPTURE_OUT} NAND2xp5_ASAP7_75t_R" in netlist.read_text()


@pytest.mark.parametrize("length, pin", [(0, "A"), (5, "C")])
def test_logic_path_refusals(length, pin):
    with pytest.raises(macro.MacroError):
        macro.build_path(length, "xp5", pin, "R")


def test_requests_share_the_netlist_that_decks_include(tmp_path):
    model = built()
    _, first = macro.write(model, tmp_path / "one", tmp_path / "kit")
    _, second = macro.write(model, tmp_path / "two", tmp_path / "kit")
    assert first == second and (tmp_path / "one" / "netlist" / f"{model.name}.sp").is_file()
