import argparse
import re
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty

from afmatch import characterise, kit, spice, tables

CELL = "NAND2xp5_ASAP7_75t_R"
DECK = Path(__file__).resolve().parent / "stage_probe.sp"
LIBRARY = Path(__file__).resolve().parents[3] / "lib" / "samples" / "kitcells_R_tt_0p70.lib"
CHAIN_SLEW_PS = 25.0
CASES = ("chain, stage 6 as load", "chain, pin capacitance as load", "driver waveform, stage 6 as load",
         "driver waveform, pin capacitance as load")


def fall_capacitance():
    """NAND2xp5 pin A's fall_capacitance in our committed tt 0.70 V library: stage 5's output falls into it."""
    text = LIBRARY.read_text()
    cell = text[text.index(f"cell ({CELL})"):]
    pin = cell[cell.index("pin (A)"):]
    return float(re.search(r"fall_capacitance : ([\d.]+);", pin).group(1))


def table_delay(slew_ps, load):
    """cell_fall of A to Y in the same library, by Liberty's bilinear lookup."""
    library = parse_liberty(LIBRARY.read_text())
    cell = next(group for group in library.get_groups("cell") if group.args[0] == CELL)
    output = next(group for group in cell.get_groups("pin") if group.args[0] == "Y")
    timing = next(group for group in output.get_groups("timing") if group["related_pin"] == "A" and not group["when"])
    table = timing.get_groups("cell_fall")[0]
    return tables.bilinear(table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values"),
                          slew_ps, load)


def source(cell, slew_ps, start_ps=20.0):
    points = characterise.edge_points(cell.header, cell.waveform_rise, slew_ps, "rise", 0.7)
    return "pwl(0 0 " + " ".join(f"{start_ps * 1e-12 + time:.6g} {level:.6g}" for time, level in points) + ")"


def run(folder, stage_slew_ps, load):
    cell = kit.find_cell("NAND2xp5", "R", "tt")
    netlist = kit.write_simulation_copy(CELL, "R", Path(folder) / "kit")
    models = kit.model_path("tt")
    text = DECK.read_text().format(models=models, netlist=netlist, cell=CELL, load=f"{load:g}",
                                   chain_input=source(cell, CHAIN_SLEW_PS), stage_input=source(cell, stage_slew_ps))
    return spice.run(spice.Deck("review/stage_probe", text, [models, netlist], 4), Path(folder) / "runs")


def main():
    parser = argparse.ArgumentParser(description=f"Stage 5 of a {CELL} chain at tt, 0.70 V, 25 C, in four setups.")
    parser.add_argument("--runs", help="folder for the netlist copy and the ngspice runs, kept afterwards")
    arguments = parser.parse_args()

    load = fall_capacitance()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.runs or scratch)
        # The first run finds the chain's own slew at stage 5; the second drives the driver waveform at that slew.
        slew_ps = run(folder, CHAIN_SLEW_PS, load)[0][2] * 1e12
        rows = run(folder, round(slew_ps, 2), load)

    print(f"stage 5 input rising with a 10-90% slew of {rows[0][2] * 1e12:.2f} ps in the chain, output falling;")
    print(f"pin capacitance {load:g} fF from {LIBRARY.name}")
    print(f"{'setup':<42} {'delay ps':>9} {'input slew ps':>14}")
    for name, (_, delay, slew) in zip(CASES, rows):
        print(f"{name:<42} {delay * 1e12:>9.2f} {slew * 1e12:>14.2f}")
    print(f"{'cell_fall table at that slew and load':<42} {table_delay(rows[0][2] * 1e12, load):>9.2f}")


if __name__ == "__main__":
    main()
