import argparse
import sys
import tempfile
from pathlib import Path

from afmatch import characterise, kit, request, spice

SLEWS_PS = (5, 8, 10, 12, 13, 15, 20, 25)
LOADS_FF = (0.1, 0.2, 0.36, 0.5, 0.72)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The charge to the input threshold of each NAND2xp5 input, over its "
                                                 "swing, against the input slew and the output load, with the chain's "
                                                 "own slew of each edge.")
    parser.add_argument("--flavour", default="R")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.70)
    arguments = parser.parse_args(argv)
    point = request.Point(arguments.corner, arguments.vdd, kit.CORNERS[arguments.corner].temp)
    cell = kit.find_cell("NAND2xp5", arguments.flavour, arguments.corner)
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        netlist = kit.write_simulation_copy(cell.name, cell.flavour, folder / "kit")
        chain = characterise.chain_slews(cell.flavour, point, folder / "kit", folder / "runs")
        print(f"{cell.name} at {point.label}: chain slew rise {chain['rise']:.2f} ps, fall {chain['fall']:.2f} ps")
        for pin in cell.inputs:
            side = {other: True for other in cell.inputs if other != pin}
            for edge in ("rise", "fall"):
                arc = cell.arc(pin)
                job = characterise.Job(cell, pin, side, edge, point.vdd, point.temp, arc.slews, arc.loads)
                points = [(i, j, float(slew), float(load)) for i, slew in enumerate(SLEWS_PS)
                          for j, load in enumerate(LOADS_FF)]
                deck = characterise.build_deck(job, netlist, point.corner, f"sweep/{pin}/{edge}", folder / "runs",
                                               points)
                found = characterise.measures(job, points, spice.run(deck, folder / "runs"))
                swing = characterise.threshold_swing(cell.header, edge, point.vdd)
                print(f"\npin {pin} {edge}, fF by slew (ps) down and load (fF) across")
                print("slew " + " ".join(f"{load:7.2f}" for load in LOADS_FF))
                for slew in SLEWS_PS:
                    values = [abs(found[float(slew), float(load)]["charge"]) / swing / 1e-15 for load in LOADS_FF]
                    print(f"{slew:4d} " + " ".join(f"{value:7.4f}" for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
