import argparse
import tempfile
from pathlib import Path

from afmatch import kit, spice

CELL = "NAND2xp5_ASAP7_75t_R"
FLAVOUR = "R"
CORNER = "tt"
DECK = Path(__file__).resolve().parent / "mis_probe.sp"
POINTS = 2 * 5 + 2 * 5 * 2
PS = 1e-12


def build_deck(folder):
    netlist = kit.write_simulation_copy(CELL, FLAVOUR, Path(folder) / "kit")
    models = kit.model_path(CORNER)
    text = DECK.read_text().format(models=models, netlist=netlist)
    return spice.Deck("review/mis_probe", text, [models, netlist], POINTS)


def direction_name(rising):
    return "A and B rising, Y falls" if rising else "A and B falling, Y rises"


def skew_table(rows):
    lines = []
    for rising in (1, 0):
        # The later input decides a falling NAND output and the earlier one a rising output.
        deciding, pick = ("later", max) if rising else ("earlier", min)
        lines.append(f"{direction_name(rising)}, load 1.44 fF, delays in ps")
        lines.append(f"{'skew B-A':>9} {'from A':>8} {'from ' + deciding:>13} {'deciding pin':>13}")
        for _, direction, skew, t_a, t_b, t_y in rows:
            if direction != rising:
                continue
            t_decide = pick(t_a, t_b)
            pin = "A and B" if t_a == t_b else ("A" if t_decide == t_a else "B")
            lines.append(f"{skew:>9.0f} {(t_y - t_a) / PS:>8.2f} {(t_y - t_decide) / PS:>13.2f} {pin:>13}")
        lines.append("")
    return lines


def load_table(rows):
    delays = {(direction, load, alone): (t_y - t_a) / PS for _, direction, load, alone, t_a, t_y in rows}
    lines = []
    for rising in (1, 0):
        alone_text = "A rising, B high" if rising else "A falling, B high"
        lines.append(f"{direction_name(rising)} at zero skew against {alone_text}, from A, slew 20 ps")
        lines.append(f"{'load fF':>8} {'both ps':>8} {'A alone ps':>11} {'diff ps':>8} {'diff %':>7}")
        for load in sorted({key[1] for key in delays}):
            both, alone = delays[(rising, load, 0)], delays[(rising, load, 1)]
            lines.append(f"{load:>8.2f} {both:>8.2f} {alone:>11.2f} {both - alone:>8.2f} "
                         f"{100 * (both - alone) / alone:>7.1f}")
        lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description=f"Skew and multiple-input switching probes of {CELL} at tt, 0.70 V, 25 C.")
    parser.add_argument("--runs", help="folder for the netlist copy and the ngspice run, kept afterwards")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.runs or scratch)
        rows = spice.run(build_deck(folder), folder / "runs")

    skews = [row for row in rows if row[0] == 1]
    loads = [row for row in rows if row[0] == 2]
    print("\n".join(skew_table(skews) + load_table(loads)))


if __name__ == "__main__":
    main()
