import argparse
import tempfile
from pathlib import Path

from afmatch import macro, request, sigma, spice, sta, srbdhf

BENCH = Path(__file__).resolve().parents[1] / "srbdhf" / "request.toml"


def main():
    parser = argparse.ArgumentParser(description="The benchmark's logic paths at tt 0.70 V, OpenSTA on a kit-cell "
                                                 "library against one nominal ngspice run of each.")
    parser.add_argument("library", type=Path, help="an R NAND2xp5 kit-cell library at tt 0.70 V")
    parser.add_argument("--runs", help="folder for the build and the ngspice runs, kept afterwards")
    arguments = parser.parse_args()

    job = request.load(BENCH)
    point = job.srbdhf.monte_carlo
    with tempfile.TemporaryDirectory() as scratch:
        build = Path(arguments.runs or scratch)
        bench = srbdhf.write_bench(job, point, build)
        print(f"{'path':<6} {'input':<5} {'OpenSTA ps':>10} {'ngspice ps':>10} {'error':>8}")
        for path in ("short", "long"):
            circuit = getattr(bench, path)
            verilog, top = bench.verilog[path]
            report = sta.time_macro([arguments.library.resolve()], verilog.resolve(), top, srbdhf.INPUT_SLEW_PS, 0.0,
                                    [list(stage) for stage in circuit.stages()], build / "sta" / path,
                                    ports=(macro.PATH_IN, macro.PATH_OUT))
            window = (srbdhf.WINDOW_DELAYS * max(found.arrival for found in report.paths.values())
                      + 2 * srbdhf.INPUT_SLEW_PS) * 1e-12
            deck = srbdhf.path_deck(bench, path, [(0.0, 0.0, 0.0)], window, "probe", build)
            (rise, fall), = sigma.read_delays(deck, spice.run(deck, build / "runs"),
                                              srbdhf.expected_output(bench, path, "rise"), point.vdd)
            for edge, measured in (("rise", rise), ("fall", fall)):
                timed = report.paths[edge].arrival
                print(f"{path:<6} {edge:<5} {timed:>10.2f} {measured:>10.2f} {100 * (timed - measured) / measured:>+7.2f}%")


if __name__ == "__main__":
    main()
