import concurrent.futures
import dataclasses
import errno
import fcntl
import functools
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

from . import kit, tools

DECKS = Path(__file__).resolve().parent.parent / "decks"
RESULT = "result.json"
DIGEST = "sha256"
DAMAGED = "damaged"
LOCK = "live.lock"
RUNNING = ".running"
SIMULATOR = "ngspice"
# ngspice prints these for a bad netlist, a missing model and a failed measurement, often with exit code 0.
# A malformed instance line is dropped with only a warning, and the run goes on without that element.
ERROR = re.compile(r"^\s*error\b|\berror:|failed!|could not find|no such vector|simulation interrupted due to error"
                   r"|is not a valid \w+ instance line", re.I | re.M)


_started = 0                # ngspice runs that this process has started


def started():
    return _started


class SimulationError(Exception):
    pass


class DamagedResult(SimulationError):
    """A result.json that does not hold what its run wrote, or not what its deck prints."""

    def __init__(self, folder, reason):
        super().__init__(f"{folder} holds a damaged result ({reason})")
        self.folder, self.reason = Path(folder), reason


class ForeignResult(DamagedResult):
    """A result.json that its run wrote whole, but for another deck: its deck name or run key is not the one
    asked for."""

    def __init__(self, folder, found_deck, found_key, deck_name, run_key):
        self.folder = Path(folder)
        asked = f"deck {deck_name}, key {run_key}" if deck_name else f"its folder's key {run_key}"
        self.reason = f"the result of deck {found_deck}, key {found_key}, not of {asked}"
        SimulationError.__init__(self, f"{folder} holds {self.reason}")


class Stop:
    """The ngspice processes of one run_all. Once stopped, each live process is killed and none is started."""

    def __init__(self):
        self.lock, self.live, self.stopped = threading.Lock(), set(), False

    def start(self, arguments, **options):
        global _started
        with self.lock:
            if self.stopped:
                raise SimulationError("the stage was stopped before this run started")
            process = tools.start(SIMULATOR, arguments, **options)
            self.live.add(process)
            _started += 1
        return process

    def finish(self, process):
        with self.lock:
            self.live.discard(process)

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.live:
                process.kill()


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


@functools.cache
def simulator_version():
    """The line of `ngspice -v` that names the release, so that results of another ngspice are never reused."""
    done = tools.call(SIMULATOR, ["-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"^\W*(ngspice-\S+.*?)\s*$", done.stdout, re.M)
    if done.returncode != 0 or found is None:
        raise SimulationError(f"{SIMULATOR} -v printed no version line (exit code {done.returncode})")
    return found.group(1)


def key(deck):
    """The run folder's name: a hash of the deck, its .spiceinit, every file that either loads and ngspice's
    version line."""
    digest = hashlib.sha256()
    digest.update(simulator_version().encode())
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


def _signal_text(number):
    try:
        return f"{number} ({signal.Signals(number).name})"
    except ValueError:
        return str(number)


def check_log(deck, returncode, text):
    if returncode < 0:
        raise SimulationError(f"deck {deck.name}: ngspice was killed by signal {_signal_text(-returncode)}")
    if returncode != 0:
        raise SimulationError(f"deck {deck.name}: ngspice exited with code {returncode}")
    if match := ERROR.search(text):
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())].strip()
        raise SimulationError(f"deck {deck.name}: ngspice said: {line}")
    rows = parse_points(text)
    if len(rows) != deck.expected:
        raise SimulationError(f"deck {deck.name}: {len(rows)} of {deck.expected} result lines were printed")
    # A kept result must hold finite numbers only, or every later reader would take it for damaged and run it again.
    for number, row in enumerate(rows, 1):
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"deck {deck.name}: result line {number} holds a value that is not a finite number")
    return rows


# RESULTS

def result_digest(name, run_key, points):
    """sha256 of the deck name, run key and points as compact JSON with sorted keys. json writes each float so that
    it reads back as the same float, so a reader can recompute the digest from the values it parsed."""
    text = json.dumps({"deck": name, "key": run_key, "points": points}, sort_keys=True, separators=(",", ":"),
                      allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


def result_text(name, run_key, points):
    return json.dumps({"deck": name, "key": run_key, "points": points,
                       DIGEST: result_digest(name, run_key, points)})


def _damage(found):
    """What is wrong with a parsed result, or None."""
    if not isinstance(found, dict):
        return "it holds no JSON object"
    if DIGEST not in found:
        return "it has no digest; results written before afmatch kept digests have none"
    if "key" not in found:
        return "it has no run key; results written before afmatch kept run keys have none"
    for name, kind, text in (("deck", str, "a name"), ("key", str, "a run key"), ("points", list, "a list"),
                             (DIGEST, str, "a string")):
        if not isinstance(found.get(name), kind):
            return f"its {name} entry is missing or not {text}"

    for number, row in enumerate(found["points"], 1):
        if not isinstance(row, list) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                for value in row):
            return f"row {number} of its points is not a list of finite numbers"

    if found[DIGEST] != result_digest(found["deck"], found["key"], found["points"]):
        return "its digest does not match its points"
    return None


def read_result(folder, deck=None):
    """The points of the finished run in folder, which is named by the run key. A result whose digest, form or,
    given the deck, number of rows is not as its run wrote it raises DamagedResult, and one whose run key is not
    the folder's name, or whose deck is not the one given, raises ForeignResult; a missing one raises
    FileNotFoundError."""
    folder = Path(folder)
    data = (folder / RESULT).read_bytes()
    try:
        found = json.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        raise DamagedResult(folder, "it is not UTF-8 text") from None
    except json.JSONDecodeError as error:
        raise DamagedResult(folder, f"it is not valid JSON: {error.msg} at character {error.pos}") from None
    except RecursionError:
        raise DamagedResult(folder, "it nests too deep to read") from None
    reason = _damage(found)
    if reason is not None:
        raise DamagedResult(folder, reason)
    if found["key"] != folder.name or deck is not None and found["deck"] != deck.name:
        raise ForeignResult(folder, found["deck"], found["key"], deck and deck.name, folder.name)
    if deck is not None and len(found["points"]) != deck.expected:
        raise DamagedResult(folder, f"it holds {len(found['points'])} rows where deck {deck.name} prints "
                                    f"{deck.expected}")
    return found["points"]


def _put_aside(damage, then):
    """Move a damaged run folder to root/damaged/KEY.N, N the first free number, and say so on one line. Another
    process may move it first; then that process says so."""
    place = damage.folder.parent / DAMAGED
    place.mkdir(exist_ok=True)
    for number in itertools.count(1):
        target = place / f"{damage.folder.name}.{number}"
        if target.exists():
            continue
        try:
            os.rename(damage.folder, target)
        except FileNotFoundError:
            return
        except OSError as error:
            if error.errno in (errno.EEXIST, errno.ENOTEMPTY):
                continue
            raise
        print(f"afmatch: {damage}; moved to {target}, {then}", file=sys.stderr, flush=True)
        return


def _finished(deck, final):
    """The points of the deck's finished run, or None when there is none. A damaged result is put aside."""
    try:
        return read_result(final, deck)
    except FileNotFoundError:
        return None
    except DamagedResult as damage:
        _put_aside(damage, f"running deck {deck.name} again")
        return None


def _lock(folder):
    """Take the lock that marks a run folder as live. The lock file appears only once it is held, and the kernel
    drops the lock when the process ends, however it ends."""
    stream = open(folder / (LOCK + ".new"), "w")
    fcntl.flock(stream, fcntl.LOCK_EX)
    os.rename(folder / (LOCK + ".new"), folder / LOCK)
    return stream


def _clean(root, name):
    """Remove the folders of earlier runs of this deck that ended without a result (killed, interrupted or failed).
    A folder whose lock is held belongs to a live run and is left alone; so is one whose lock is not written yet."""
    for folder in Path(root).glob(f"{name}.*{RUNNING}"):
        try:
            stream = open(folder / LOCK)
        except FileNotFoundError:
            continue
        with stream:
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                continue
            shutil.rmtree(folder, ignore_errors=True)


def _simulate(deck, folder, stop):
    (folder / "deck.sp").write_text(deck.text)
    (folder / ".spiceinit").write_text(deck.init_text())
    with open(folder / "ngspice.log", "w") as log:
        process = stop.start(["-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
        try:
            returncode = process.wait()
        except BaseException:
            # an interrupt in the thread that waits, when a deck is run outside run_all
            process.kill()
            process.wait()
            raise
        finally:
            stop.finish(process)
    try:
        return check_log(deck, returncode, (folder / "ngspice.log").read_text(errors="replace"))
    except SimulationError as error:
        raise SimulationError(f"{error} (log: {folder / 'ngspice.log'})") from None


def run(deck, root, stop=None):
    """Run one deck, or reuse the result of an earlier clean run of the same deck. stop, a Stop, lets run_all end
    the run from another thread.

    The result folder root/KEY appears only by renaming a finished run's folder, so it always holds result.json.
    Each run writes into a folder of its own, root/KEY.SUFFIX.running, locked while the run is live. When two
    processes run one deck at once, the first to finish renames its folder into place; the other keeps that result
    and removes its own folder. A result that read_result finds damaged is moved to root/damaged/KEY.N, one line
    on stderr says so, and the deck runs as if it had no result."""
    name = key(deck)
    final = Path(root) / name
    rows = _finished(deck, final)
    if rows is not None:
        return rows
    final.parent.mkdir(parents=True, exist_ok=True)
    _clean(root, name)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}.", suffix=RUNNING, dir=root))
    with _lock(folder):
        rows = _simulate(deck, folder, stop or Stop())
        tools.write_atomic(folder / RESULT, result_text(deck.name, name, rows))
        for attempt in range(2):
            try:
                os.rename(folder, final)
                return rows
            except OSError:
                pass
            try:
                found = read_result(final, deck)
            except FileNotFoundError:
                # A result folder with no result.json was left by an earlier version of this stage.
                shutil.rmtree(final, ignore_errors=True)
                continue
            except DamagedResult as damage:
                _put_aside(damage, f"keeping this run of deck {deck.name}")
                continue
            shutil.rmtree(folder)
            return found
        raise SimulationError(f"deck {deck.name}: could not move {folder} to {final}")


def workers():
    return int(os.environ.get("AFMATCH_WORKERS") or len(os.sched_getaffinity(0)))


def run_all(decks, root, label="ngspice runs"):
    """Run decks on a pool, one ngspice process per worker. The first failure stops the stage: the runs not started
    are dropped, and the live ones finish and keep their results. An interrupt also kills the live runs."""
    results, done, stop = [None] * len(decks), 0, Stop()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {pool.submit(run, deck, root, stop): index for index, deck in enumerate(decks)}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
                done += 1
                _progress(label, done, len(decks))
        except BaseException as error:
            for future in futures:
                future.cancel()
            if not isinstance(error, Exception):
                stop.stop()
            raise
    return results


def _progress(label, done, total):
    width = 30
    filled = width * done // total
    end = "\n" if done == total or not sys.stderr.isatty() else "\r"
    if sys.stderr.isatty() or done == total or done % max(1, total // 10) == 0:
        print(f"{label} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}", end=end, file=sys.stderr, flush=True)
