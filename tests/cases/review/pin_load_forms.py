import argparse
from pathlib import Path

from afmatch import liberty, macro, pin_load, request

LIMIT_PCT = 0.5


def gaps(whole, segment):
    """(whole check, segment check, segment − whole in % of whole) for each pin and edge of one point."""
    if len(whole) != len(segment):
        raise SystemExit(f"the whole macro gave {len(whole)} checks and the segments {len(segment)}")
    found = []
    for one, other in zip(whole, segment):
        if (one.point, one.pin, one.edge) != (other.point, other.pin, other.edge):
            raise SystemExit(f"{one.point} {one.label} stands beside {other.point} {other.label}")
        found.append((one, other, 100.0 * (other.matched_ff - one.matched_ff) / one.matched_ff))
    return found


def main():
    parser = argparse.ArgumentParser(description="The macro's delay-matched pin loads with the driver on the whole "
                                                 "macro and on its front or back segment, side by side, at every "
                                                 "point of a request whose macro library is written.")
    parser.add_argument("requests", type=Path, nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    arguments = parser.parse_args()

    print(f"Written by `python3 tests/cases/review/pin_load_forms.py {' '.join(map(str, arguments.requests))}`. "
          f"The delay-matched load of each macro pin with the driver on the whole macro subcircuit and on the segment "
          f"that the pin-capacitance check runs, at the written capacitance of `build/NAME/lib`.\n")
    print("| request | point | pin | edge | other inputs | written (fF) | whole macro (fF) | segment (fF) | "
          "segment − whole |")
    print("|---|---|---|---|---|---|---|---|---|")
    worst = 0.0
    for path in arguments.requests:
        job = request.load(path)
        if job.line is None:
            raise SystemExit(f"{path} names no macro")
        for point in job.points:
            model = macro.build(job.line, job.flavour, point.corner)
            _, netlist = macro.write(model, arguments.build / job.name)
            library = arguments.build / job.name / "lib" / liberty.macro_file_name(job.flavour, point)
            whole, segment = (pin_load.check_macro(model, library, netlist, point, arguments.build, shape)
                              for shape in ("whole", "segment"))
            for one, other, gap in gaps(whole, segment):
                worst = max(worst, abs(gap))
                print(f"| {job.name} | {point.label} | {one.pin} | {one.edge} | {one.state} | {one.written_ff:.4f} | "
                      f"{one.matched_ff:.4f} | {other.matched_ff:.4f} | {gap:+.3f}% |")
    print(f"\nThe furthest segment lies {worst:.3f}% from the whole macro, and the limit is {LIMIT_PCT}%.")
    if worst > LIMIT_PCT:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
