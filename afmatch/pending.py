import re
import sys
from pathlib import Path

# Checks whose miss can never be listed: signoff's table checks, its goals (today only the kit median's 10%),
# and the project's own accuracy checks.
ACCURACY = {"arcs", "reference", "goals", "kit_median", "shipped_path", "own_path", "macro_path", "mis_playback",
            "mis_views", "vddfit", "sigma", "srbdhf_paths", "pin_capacitance"}
MEASURED = re.compile(r"[-+]?\d+(\.\d+)?\s*(%|ps|fF)")


def rows(text):
    """(line number, key, reason) of each row. A row is a key, white space and a reason."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        found.append((number, parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return found


def problems(text):
    """Every row that may not stand: an accuracy check, a left-out part with no measured error, or an unreadable row."""
    found = []
    for number, key, reason in rows(text):
        fields = key.split(":")
        where = f"line {number}: {key}"
        if len(fields) < 2 or not all(fields[:2]):
            found.append(f"{where}: the key is not NAME:CHECK[:ITEM]")
            continue
        if len(reason.split()) < 3:
            found.append(f"{where}: the reason needs three words or more")
            continue
        if reason.startswith("tool:"):
            continue
        name, check, item = fields[0], fields[1], ":".join(fields[2:])
        if name == "afmatch":
            if check == "build":
                if not item:
                    found.append(f"{where}: a build row names its part")
            elif check == "miss":
                if item.split("/")[0] in ACCURACY:
                    found.append(f"{where}: {item} is an accuracy check, which must pass and can't be listed")
                elif not MEASURED.search(reason):
                    found.append(f"{where}: a miss gives its measured change")
            elif check == "left_out":
                if not item:
                    found.append(f"{where}: a left-out row names its part")
                elif not MEASURED.search(reason):
                    found.append(f"{where}: a part left out gives its measured error")
            else:
                found.append(f"{where}: the project's rows are afmatch:build:PART, afmatch:miss:CHECK or "
                             f"afmatch:left_out:PART")
            continue
        if check in ACCURACY:
            found.append(f"{where}: {check} is an accuracy check, which must pass and can't be listed")
        elif check == "liberty" and item.endswith("/present") and not MEASURED.search(reason):
            found.append(f"{where}: a part left out of the library gives its measured error")
        elif check == "faults" and not MEASURED.search(reason):
            found.append(f"{where}: a fault that is not caught gives its measured change")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "signoff/pending")
    if not path.is_file():
        print(f"pending: {path} is missing", file=sys.stderr)
        return 1
    text = path.read_text()
    print(f"Open items in {path}:")
    for _, key, reason in rows(text):
        print(f"  {key:40s} {reason}")
    found = problems(text)
    for problem in found:
        print(f"pending: {path}: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
