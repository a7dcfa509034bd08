import argparse
import sys
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty

from afmatch import characterise, kit, spice, tables

BASE = "NAND2xp5"
DECK = Path(__file__).resolve().parent / "stage_probe.sp"
LIBRARY = Path(__file__).resolve().parents[3] / "lib" / "samples" / "kitcells_R_tt_0p70.lib"
CHAIN_SLEW_PS = 25.0
CASES = ("chain, stage 6 as load", "chain, pin capacitance as load", "driver waveform, stage 6 as load",
         "driver waveform, pin capacitance as load")


def library_cell(path, name):
    library = parse_liberty(Path(path).read_text())
    found = [group for group in library.get_groups("cell") if group.args[0] == name]
    if not found:
        raise SystemExit(f"{path} has no cell {name}")
    return library, found[0]


def fall_capacitance(cell):
    """Pin A's fall_capacitance in the given library: stage 5's output falls into it."""
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == "A")
    return float(pin["fall_capacitance"])


def table_delay(cell, slew_ps, load):
    """cell_fall of A to Y in the same library, by Liberty's bilinear lookup."""
    output = next(group for group in cell.get_groups("pin") if group.args[0] == "Y")
    timing = next(group for group in output.get_groups("timing") if group["related_pin"] == "A" and not group["when"])
    table = timing.get_groups("cell_fall")[0]
    return tables.bilinear(table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values"),
                          slew_ps, load)


def levels(cell, vdd):
    """Volts at which stage 5's rising input and falling output are measured."""
    thresholds = cell.header.thresholds
    return {"input_mid": thresholds["input"]["rise"] * vdd, "output_mid": thresholds["output"]["fall"] * vdd,
            "low": thresholds["lower"]["rise"] * vdd, "high": thresholds["upper"]["rise"] * vdd}


def source(cell, slew_ps, vdd, start_ps=20.0):
    points = characterise.edge_points(cell.header, cell.waveform_rise, slew_ps, "rise", vdd)
    return "pwl(0 0 " + " ".join(f"{start_ps * 1e-12 + time:.6g} {level:.6g}" for time, level in points) + ")"


def run(folder, cell, corner, vdd, stage_slew_ps, load):
    netlist = kit.write_simulation_copy(cell.name, cell.flavour, Path(folder) / "kit")
    models = kit.model_path(corner)
    measured = {key: f"{value:.6g}" for key, value in levels(cell, vdd).items()}
    text = DECK.read_text().format(models=models, netlist=netlist, cell=cell.name, load=f"{load:g}",
                                   temp=f"{kit.CORNERS[corner].temp:g}", vdd=f"{vdd:g}", **measured,
                                   chain_input=source(cell, CHAIN_SLEW_PS, vdd),
                                   stage_input=source(cell, stage_slew_ps, vdd))
    return spice.run(spice.Deck("review/stage_probe", text, [models, netlist], 4), Path(folder) / "runs")


def main():
    parser = argparse.ArgumentParser(description=f"Stage 5 of a {BASE} chain, input rising, in four setups.")
    parser.add_argument("--flavour", default="R", choices=sorted(kit.FLAVOURS))
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--vdd", type=float, default=0.70, help="supply in volts")
    parser.add_argument("--library", type=Path, default=LIBRARY,
                        help=f"Liberty file for the pin capacitance and the table lookup, by default {LIBRARY.name}")
    parser.add_argument("--runs", help="folder for the netlist copy and the ngspice runs, kept afterwards")
    arguments = parser.parse_args()

    # kit cell and library cell
    cell = kit.find_cell(BASE, arguments.flavour, arguments.corner)
    temp = kit.CORNERS[arguments.corner].temp
    library, library_view = library_cell(arguments.library, cell.name)
    load = fall_capacitance(library_view)
    if (float(library["nom_voltage"]), float(library["nom_temperature"])) != (arguments.vdd, temp):
        print(f"note: {arguments.library.name} is at {float(library['nom_voltage']):g} V, "
              f"{float(library['nom_temperature']):g} C, not {arguments.vdd:g} V, {temp:g} C", file=sys.stderr)

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.runs or scratch)
        # The first run finds the chain's own slew at stage 5; the second drives the driver waveform at that slew.
        slew_ps = run(folder, cell, arguments.corner, arguments.vdd, CHAIN_SLEW_PS, load)[0][2] * 1e12
        rows = run(folder, cell, arguments.corner, arguments.vdd, round(slew_ps, 2), load)

    # report
    thresholds = cell.header.thresholds
    span = f"{thresholds['lower']['rise'] * 100:g}-{thresholds['upper']['rise'] * 100:g}%"
    print(f"{cell.name} at {arguments.flavour} {arguments.corner} {arguments.vdd:.2f} V {temp:g} C:")
    print(f"stage 5 input rising with a {span} slew of {rows[0][2] * 1e12:.2f} ps in the chain, output falling;")
    print(f"pin capacitance {load:g} fF from {arguments.library.name}")
    print(f"{'setup':<42} {'delay ps':>9} {'input slew ps':>14}")
    for name, (_, delay, slew) in zip(CASES, rows):
        print(f"{name:<42} {delay * 1e12:>9.2f} {slew * 1e12:>14.2f}")
    print(f"{'cell_fall table at that slew and load':<42} {table_delay(library_view, rows[0][2] * 1e12, load):>9.2f}")


if __name__ == "__main__":
    main()
