import argparse
import resource
import tempfile
import time
from pathlib import Path

from afmatch import kit, macro, request, segments, spice


def main():
    parser = argparse.ArgumentParser(description="One whole-macro transient of an R NAND2xp5 line on pin A with the "
                                                 "NAND2xp5 join, req_in rising at the middle grid slew and the "
                                                 "lightest load: its CPU time, peak memory and delay.")
    parser.add_argument("length", type=int)
    parser.add_argument("vdd", type=float)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    arguments = parser.parse_args()

    point = request.Point(arguments.corner, arguments.vdd, kit.CORNERS[arguments.corner].temp)
    model = macro.build(request.Line(arguments.length, "xp5", "A", "NAND2xp5"), "R", arguments.corner)
    with tempfile.TemporaryDirectory() as scratch:
        build = Path(scratch)
        _, netlist = macro.write(model, build / "macro", build / "kit")
        state = segments.join_states(model, point)[0][1]
        _, slews, loads = segments.grid(model, point)
        deck = segments.whole_deck(model, netlist, point, "rise", state, [(0, 0, slews[len(slews) // 2], loads[0])],
                                   build)
        start = time.time()
        (row,) = spice.run(deck, build / "runs")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{arguments.length} stages at {arguments.corner} {arguments.vdd:g} V: {time.time() - start:.1f} s wall, "
          f"{used.ru_utime + used.ru_stime:.1f} CPU-s, {used.ru_maxrss / 1024:.0f} MB peak, delay "
          f"{(row[3] - row[2]) * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
