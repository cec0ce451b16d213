"""ngspice sessions in batch mode, a process pool with one run folder a worker, and the result cache."""

import concurrent.futures
import functools
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..rctree import is_number
from .decks import deck_hash

HANG_GUARD_S = 600
RESULT = re.compile(r"^osric\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Measure:
    delay_ps: float
    slew_ps: float


def cores():
    """The cores this process may run on."""
    return len(os.sched_getaffinity(0)) or 1


@functools.lru_cache(maxsize=1)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    lines = [line.strip("* ").strip() for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if result.returncode != 0 or not lines:
        raise SpiceError(f"'ngspice -v' failed (exit {result.returncode}): {result.stderr.strip()[:200]}")
    return lines[0]


def parse_output(text, points, outputs, derates):
    """Measures from a session's log; every point and output must be there, as numbers."""
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, flags=re.IGNORECASE) or "failed!" in line:
            raise SpiceError(f"ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        key, label, delay, slew = match.groups()
        if not NUMBER.match(delay) or not NUMBER.match(slew):
            raise SpiceError(f"unparsed measure for {label} at {key}: {line.strip()!r}")
        found[(key, label)] = (float(delay) * 1e12, float(slew) * 1e12)
    result = {}
    for point in points:
        for label in outputs:
            if (point.key, label) not in found:
                raise SpiceError(f"no measure for {label} at {point.key}")
            delay, slew = found[(point.key, label)]
            result[(point.key, label)] = Measure(delay, slew / derates[point.key])
    return result


def run_batch(text, folder, spiceinit="set num_threads=1\n", what=None):
    """Run one deck in batch mode in folder, beside its .spiceinit, and return its log."""
    prefix = f"{what}: " if what else ""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    deck = folder / "session.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{prefix}ngspice did not finish within {HANG_GUARD_S} s on {deck}") from None
    log = result.stdout + result.stderr
    (folder / "session.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-8:])
        raise SpiceError(f"{prefix}ngspice exited {result.returncode} on {deck}:\n{tail}")
    return log


def run_deck(text, points, outputs, folder):
    """Run one session deck in folder and return its measures."""
    log = run_batch(text, folder)
    derates = {point.key: point.slew_derate for point in points}
    return parse_output(log, points, outputs, derates)


class Cache:
    """Measured values per point, keyed by the point's deck text and the ngspice version."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key, outputs):
        """The stored measures of every output, or None when the point must run.

        The cache holds derived values only, so an entry that cannot be read is reported,
        removed and run again rather than stopping the bench.
        """
        path = self._path(key)
        try:
            text = path.read_text(encoding="utf-8")
        except FileNotFoundError:
            return None
        except (OSError, UnicodeDecodeError) as error:
            return self._drop(path, f"cannot be read ({error})")
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            return self._drop(path, f"is not JSON ({error})")
        if not isinstance(data, dict):
            return self._drop(path, "is not a JSON object")
        if set(data) != set(outputs):
            missing = sorted(set(outputs) - set(data))
            extra = sorted(set(data) - set(outputs))
            what = f"lacks output {missing[0]!r}" if missing else f"holds unknown output {extra[0]!r}"
            return self._drop(path, what)
        values = {}
        for label in outputs:
            item = data[label]
            if not (isinstance(item, list) and len(item) == 2 and all(is_number(value) for value in item)):
                return self._drop(path, f"holds {item!r} for {label!r}, not two finite numbers")
            values[label] = Measure(float(item[0]), float(item[1]))
        return values

    def _drop(self, path, reason):
        print(f"osric: cache entry {path} {reason}; removed, the point runs again", file=sys.stderr, flush=True)
        path.unlink(missing_ok=True)
        return None

    def _encode(self, values):
        return {label: [m.delay_ps, m.slew_ps] for label, m in values.items()}

    def put(self, key, values):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            json.dump(self._encode(values), stream)
        os.replace(temporary, path)


@dataclass
class Session:
    """One model's deck over several ramps; name is for progress and errors."""

    name: str
    deck: object          # FullDeck or ReducedDeck
    outputs: list
    points: list


def _worker(text, points, outputs, run_root):
    folder = Path(run_root) / f"worker-{os.getpid()}"
    return run_deck(text, points, outputs, folder)


def run_sessions(sessions, cache_folder="build/cache", run_root="build/run", jobs=None, progress=True):
    """Measures of every session, {session name: {(point key, output): Measure}}.

    Points found in the cache are not simulated again, and a failed run stores nothing.
    """
    version = ngspice_version()
    cache = Cache(cache_folder)
    results = {}
    pending = []
    for session in sessions:
        results[session.name] = {}
        missing = []
        for point in session.points:
            key = deck_hash(session.deck.render([point]), version)
            stored = cache.get(key, session.outputs)
            if stored is None:
                missing.append((point, key))
            else:
                for label, measure in stored.items():
                    results[session.name][(point.key, label)] = measure
        if missing:
            pending.append((session, missing))

    jobs = jobs or cores()
    done = 0
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=jobs)
    try:
        futures = {}
        for session, missing in pending:
            points = [point for point, _ in missing]
            text = session.deck.render(points)
            futures[pool.submit(_worker, text, points, session.outputs, str(run_root))] = (session, missing)
        for future in concurrent.futures.as_completed(futures):
            session, missing = futures[future]
            try:
                measures = future.result()
            except SpiceError as error:
                raise SpiceError(f"session {session.name}: {error}") from None
            except Exception as error:
                raise SpiceError(f"session {session.name}: {type(error).__name__}: {error}") from None
            for point, key in missing:
                values = {label: measures[(point.key, label)] for label in session.outputs}
                cache.put(key, values)
                for label, measure in values.items():
                    results[session.name][(point.key, label)] = measure
            done += 1
            if progress and (done % 50 == 0 or done == len(futures)):
                print(f"  ngspice sessions {done}/{len(futures)}", file=sys.stderr, flush=True)
    finally:
        # on a failure, queued sessions are dropped rather than run to the end
        pool.shutdown(wait=True, cancel_futures=True)

    # point order, whichever points came from the cache
    return {session.name: {(point.key, label): results[session.name][(point.key, label)]
                           for point in session.points for label in session.outputs}
            for session in sessions}
