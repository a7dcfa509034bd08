import os
import re
import subprocess
from pathlib import Path

import pytest

from afmatch import kit, spice, tools

CASES = Path(__file__).resolve().parent / "cases"
NAND2 = kit.cell_name("NAND2xp5", "R")
VDD = kit.CORNERS["tt"].vdd


def subcircuits(path):
    """Each subcircuit of a netlist as its port list and the words of its element lines."""
    found, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([port.lower() for port in words[2:]], [])
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and current:
            found[current][1].append(words)
    return found


def elements(body):
    return [words for words in body if words[0][0] in "RrCc"]


def nodes(body):
    found = set()
    for words in body:
        end = {"n": 5, "x": -1}.get(words[0][0].lower(), 3)
        found.update(node.lower() for node in words[1:end])
    return found


def write_path_deck(folder, cells):
    """Run write_path_spice on the rising path from req_in through the chain and return sta's exit code and log."""
    liberty, = kit.liberty_files("R", "tt", ("SIMPLE",))
    (folder / "deck").mkdir()
    script = folder / "path.tcl"
    script.write_text(
        f"read_liberty {{{liberty}}}\n"
        f"read_verilog {{{CASES / 'path_chain.v'}}}\n"
        "link_design path_chain\n"
        "set_input_transition 20 [all_inputs]\n"
        "set_load 2 [get_ports out]\n"
        "write_path_spice -path_args {-rise_from req_in -to out -unconstrained}"
        f" -spice_file {{{folder / 'deck' / 'path'}}} -lib_subckt_file {{{cells}}}"
        f" -model_file {{{kit.model_path('tt')}}} -power VDD -ground VSS -simulator ngspice\n")
    done = tools.call("sta", ["-no_init", "-exit", str(script)], cwd=folder, stdout=subprocess.PIPE,
                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
    return done.returncode, done.stdout


# FLATTENED COPY

def test_flat_copy_keeps_every_element(tmp_path):
    hierarchical = subcircuits(kit.write_simulation_copy(NAND2, "R", tmp_path / "kit"))
    parasitics = {name: value for name, value in hierarchical.items() if name.startswith("PM_")}
    path = kit.write_path_spice_copy([NAND2], "R", tmp_path / "cells.sp")
    text = path.read_text()
    flat = subcircuits(path)

    assert "PM_" not in text
    assert list(flat) == [NAND2]
    assert f".subckt {NAND2} VSS VDD A B Y" in text.splitlines()
    _, body = flat[NAND2]
    assert not [words for words in body if words[0][0] in "Xx"]
    assert len(parasitics) == 4

    devices = sorted(words for words in body if words[0][0] in "Nn")
    assert len(devices) == 4
    assert devices == sorted(words for words in hierarchical[NAND2][1] if words[0][0] in "Nn")

    # Every resistor and capacitor of the cell and its PM_ subcircuits, once each
    kept = elements(hierarchical[NAND2][1]) + [words for _, lines in parasitics.values() for words in elements(lines)]
    assert len(body) == len(devices) + len(kept)
    assert sorted((words[0][0].lower(), words[3]) for words in kept) == \
        sorted((words[0][0].lower(), words[3]) for words in elements(body))
    assert len({words[0].lower() for words in body}) == len(body)

    # Internal nodes stay apart per instance
    internal = sum(len(nodes(lines) - set(inner_ports)) for inner_ports, lines in parasitics.values())
    assert len(nodes(body)) == len(nodes(hierarchical[NAND2][1])) + internal


def test_flat_copy_written_once(tmp_path):
    path = kit.write_path_spice_copy([NAND2, kit.cell_name("INVx1", "R")], "R", tmp_path / "cells.sp")
    assert list(subcircuits(path)) == [NAND2, kit.cell_name("INVx1", "R")]
    stamp = path.stat().st_mtime_ns
    kit.write_path_spice_copy([NAND2, kit.cell_name("INVx1", "R")], "R", path)
    assert path.stat().st_mtime_ns == stamp


def test_flat_copy_unknown_cell(tmp_path):
    with pytest.raises(kit.KitError, match="NAND9xp5_ASAP7_75t_R"):
        kit.write_path_spice_copy([NAND2, "NAND9xp5_ASAP7_75t_R"], "R", tmp_path / "cells.sp")
    assert not (tmp_path / "cells.sp").exists()


# WRITE_PATH_SPICE

def test_path_deck_runs_in_ngspice(tmp_path):
    cells = kit.write_path_spice_copy([NAND2], "R", tmp_path / "cells.sp")
    returncode, log = write_path_deck(tmp_path, cells)
    assert returncode == 0 and "Error" not in log, log
    folder = tmp_path / "deck"
    assert sorted(path.name for path in folder.iterdir()) == ["path_1.sp", "path_1.subckt"]

    text = (folder / "path_1.sp").read_text()
    assert text.startswith("* Path from req_in ^ to out v\n")
    assert f'.include "{kit.model_path("tt")}"' in text
    assert '.include "path_1.subckt"' in text
    for pin in ("stage1/B", "stage2/B", "join_gate/B"):
        assert f" {pin} 0 {VDD:.3f}\n" in text
    # The port load from set_load is not written, only the short from join_gate/Y to out
    assert not re.search(r"^[Cc]\S* ", text, re.M)
    assert text.endswith("\n.end\n") and ".temp" not in text

    threshold = VDD / 2
    text = text[:-len(".end\n")] + (
        ".temp 25\n"
        f".meas tran path_delay trig v(req_in) val={threshold} rise=1 targ v(out) val={threshold} fall=1\n"
        ".end\n")
    (folder / "path_1.sp").write_text(text)
    deck = spice.Deck("path_1", text, [], 0)
    (folder / ".spiceinit").write_text(deck.init_text())
    done = tools.call("ngspice", ["-b", "path_1.sp"], cwd=folder, stdout=subprocess.PIPE,
                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                      env={**os.environ, "OMP_NUM_THREADS": "1"})
    spice.check_log(deck, done.returncode, done.stdout)

    assert "Doing analysis at TEMP = 25.000000" in done.stdout
    match = re.search(r"^path_delay\s*=\s*(\S+)", done.stdout, re.M)
    assert match, "ngspice printed no path_delay"
    assert 5e-12 < float(match.group(1)) < 60e-12


def test_path_deck_refuses_hierarchical_copy(tmp_path):
    cells = kit.write_simulation_copy(NAND2, "R", tmp_path / "kit")
    returncode, log = write_path_deck(tmp_path, cells)
    assert returncode != 0
    assert "Error: 1605" in log
