import concurrent.futures
import dataclasses
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import kit

DECKS = Path(__file__).resolve().parent.parent / "decks"
RESULT = "result.json"
# ngspice prints these for a bad netlist, a missing model and a failed measurement, often with exit code 0.
# A malformed instance line is dropped with only a warning, and the run goes on without that element.
ERROR = re.compile(r"^\s*error\b|\berror:|failed!|could not find|no such vector|simulation interrupted due to error"
                   r"|is not a valid \w+ instance line", re.I | re.M)


class SimulationError(Exception):
    pass


@dataclasses.dataclass
class Deck:
    name: str
    text: str
    includes: list
    expected: int                   # POINT lines that a clean run prints
    spiceinit: str = None

    def init_text(self):
        if self.spiceinit is not None:
            return self.spiceinit
        return f"osdi {kit.osdi_path()}\nset num_threads=1\n"


def template(name):
    return (DECKS / name).read_text()


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def key(deck):
    """The run folder's name: a hash of the deck, its .spiceinit and every file that either loads."""
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    digest.update(deck.init_text().encode())
    loaded = [kit.osdi_path()] if deck.spiceinit is None else []
    for path in [*deck.includes, *loaded]:
        if not Path(path).is_file():
            raise SimulationError(f"deck {deck.name}: included file {path} is missing")
        digest.update(file_digest(path).encode())
    return digest.hexdigest()[:20]


def parse_points(log_text):
    """The POINT lines that a deck's .control block echoes: numbers after the word POINT."""
    rows = []
    for line in log_text.splitlines():
        if line.startswith("POINT"):
            try:
                rows.append([float(word) for word in line.split()[1:]])
            except ValueError:
                raise SimulationError(f"unreadable result line: {line.strip()}")
    return rows


def check_log(deck, returncode, text):
    if returncode != 0:
        raise SimulationError(f"deck {deck.name}: ngspice exited with code {returncode}")
    if match := ERROR.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())].strip()
        raise SimulationError(f"deck {deck.name}: ngspice said: {line}")
    rows = parse_points(text)
    if len(rows) != deck.expected:
        raise SimulationError(f"deck {deck.name}: {len(rows)} of {deck.expected} result lines were printed")
    return rows


def run(deck, root):
    """Run one deck in its own folder, or reuse the folder's result from an earlier clean run."""
    folder = Path(root) / key(deck)
    result = folder / RESULT
    if result.is_file():
        return json.loads(result.read_text())["points"]
    # A folder with no result file is left from an interrupted or failed run.
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck.text)
    (folder / ".spiceinit").write_text(deck.init_text())
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    rows = check_log(deck, done.returncode, (folder / "ngspice.log").read_text(errors="replace"))
    partial = folder / (RESULT + ".part")
    partial.write_text(json.dumps({"deck": deck.name, "points": rows}))
    partial.rename(result)
    return rows


def workers():
    return int(os.environ.get("AFMATCH_WORKERS") or len(os.sched_getaffinity(0)))


def run_all(decks, root, label="ngspice runs"):
    """Run decks on a pool, one ngspice process per worker. The first failure stops the stage."""
    results, done = [None] * len(decks), 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {pool.submit(run, deck, root): index for index, deck in enumerate(decks)}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
                done += 1
                _progress(label, done, len(decks))
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def _progress(label, done, total):
    width = 30
    filled = width * done // total
    end = "\n" if done == total or not sys.stderr.isatty() else "\r"
    if sys.stderr.isatty() or done == total or done % max(1, total // 10) == 0:
        print(f"{label} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}", end=end, file=sys.stderr, flush=True)
