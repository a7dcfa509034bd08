import argparse
import json
from pathlib import Path

import pandas as pd


STAGES = {"front": "macro segments and whole runs", "back": "macro segments and whole runs",
          "whole": "macro segments and whole runs", "driven": "macro req_in slews", "pin_load": "pin-load check",
          "pin_load_segment": "pin-load check"}


def stage(deck):
    """The stage that ran a deck, from the deck's name."""
    parts = deck.split("/")
    if parts[0].startswith("afm_"):
        return STAGES.get(parts[1], "macro path checks")
    if parts[0].startswith("write_path_spice"):
        return "shipped-table path checks"
    if parts[0] in ("driven", "chain_edge"):
        return "kit-cell pin capacitance"
    if parts[0] == "kit_check":
        return "machine check"
    if "_ASAP7_75t_" in parts[0]:
        return "kit-cell grids"
    raise SystemExit(f"no stage is known for the deck {deck}")


def main():
    parser = argparse.ArgumentParser(description="CPU seconds of the ngspice runs in a build's run folder, summed "
                                                 "by stage. The runs must have been made with the wrapper in "
                                                 "tests/cases/review/timed first on PATH.")
    parser.add_argument("runs", type=Path)
    arguments = parser.parse_args()

    rows = []
    for folder in sorted(arguments.runs.iterdir()):
        result = folder / "result.json"
        if not result.is_file():
            continue
        deck = json.loads(result.read_text())["deck"]
        timed = folder / "cpu_seconds"
        if not timed.is_file():
            raise SystemExit(f"{folder} has no cpu_seconds; was it run through tests/cases/review/timed/ngspice?")
        try:
            user, system = (float(value) for value in timed.read_text().split())
        except ValueError:
            raise SystemExit(f"{timed} holds {timed.read_text()!r}, not user and system seconds") from None
        seconds = user + system
        rows.append({"stage": stage(deck), "deck": deck, "seconds": seconds})
    if not rows:
        raise SystemExit(f"{arguments.runs} holds no finished run")
    table = pd.DataFrame(rows).groupby("stage")["seconds"].agg(["count", "sum"]).sort_values("sum", ascending=False)
    print(table.round(1).to_string())
    print(f"\nall {len(rows)} runs: {sum(row['seconds'] for row in rows):.1f} s")


if __name__ == "__main__":
    main()
