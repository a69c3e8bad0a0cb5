# -----------------------------------------------------------------------------
# spice.py: ngspice runs, output parser and result cache
# -----------------------------------------------------------------------------

import concurrent.futures
import fcntl
import gzip
import hashlib
import json
import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
import zlib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


class SpiceError(RuntimeError):
    """A run that crashed, printed an unknown error or left a line out."""


class Stopped(SpiceError):
    """Runs stopped by Ctrl-C or SIGTERM, with every finished result cached."""


SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^(\w+) = ({NUMBER})$")
FAILED = re.compile(r"^(\w+) failed$")
MEAS_ERROR = re.compile(r"Error: measure\s+(\w+)\s")
MEAS_FAILED = re.compile(r"^\s*meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!$")
CHECKVALID = re.compile(r"^Warning from checkvalid: vector (\w+) is not available")

# lines that name trouble anywhere in ngspice's output
TROUBLE = re.compile(r"error|timestep too small|aborted|singular matrix|"
                     r"no such vector|fatal|simulation interrupted", re.I)


@dataclass
class Deck:
    text: str
    expect: list[str]
    label: str = ""


@dataclass
class Result:
    values: dict[str, float]
    failed: list[str] = field(default_factory=list)
    key: str = ""
    cached: bool = False

    @property
    def ok(self) -> bool:
        return not self.failed


@dataclass
class Count:
    """Decks, transients and time steps (stop time over step, per transient)."""
    decks: int = 0
    transients: int = 0
    steps: int = 0

    def __add__(self, other: "Count") -> "Count":
        return Count(self.decks + other.decks, self.transients + other.transients,
                     self.steps + other.steps)


# --------------------------------------------------------------- version ---


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    binary = shutil.which("ngspice")
    if not binary:
        raise SpiceError("ngspice is not on PATH")
    run = subprocess.run([binary, "-v"], capture_output=True, text=True, check=False)
    match = re.search(r"ngspice-(\S+)", run.stdout + run.stderr)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from: {run.stdout[:200]}")
    return match.group(1)


# --------------------------------------------------------------- parser ---


def parse_output(text: str, expect: list[str]) -> tuple[dict[str, float], list[str]]:
    """Values and failed names of one run; anything unexplained stops the run."""
    values: dict[str, float] = {}
    failed: set[str] = set()
    measured_errors: set[str] = set()

    for raw in text.splitlines():
        line = raw.strip()
        match = RESULT.match(line)
        if match:
            name = match.group(1)
            if name in values or name in failed:
                raise SpiceError(f"result {name} printed twice")
            values[name] = float(match.group(2))
            continue
        match = FAILED.match(line)
        if match:
            if match.group(1) in values:
                raise SpiceError(f"result {match.group(1)} printed as value and failure")
            failed.add(match.group(1))
            continue

        # a measurement that found no crossing names itself, so it is tied to its marker
        for pattern in (MEAS_ERROR, MEAS_FAILED, CHECKVALID):
            match = pattern.search(line)
            if match:
                measured_errors.add(match.group(1))
                break
        else:
            if TROUBLE.search(line):
                raise SpiceError(f"ngspice reported: {line}")

    unmarked = measured_errors - failed
    if unmarked:
        raise SpiceError(f"measurement failed without a marker: {', '.join(sorted(unmarked))}")
    stale = measured_errors & set(values)
    if stale:
        raise SpiceError(f"failed measurement printed a value: {', '.join(sorted(stale))}")
    unknown = (set(values) | failed) - set(expect)
    if unknown:
        raise SpiceError(f"unexpected results: {', '.join(sorted(unknown))}")
    missing = [name for name in expect if name not in values and name not in failed]
    if missing:
        raise SpiceError(f"missing results: {', '.join(missing[:8])}"
                         f"{' ...' if len(missing) > 8 else ''}")
    return values, sorted(failed)


def check_title(deck: "Deck", output: str) -> None:
    """The output must come from this deck: ngspice echoes its title line."""
    title = " ".join(deck.text.split("\n", 1)[0].split()).lower()
    echoed = {" ".join(line.split()[1:]).lower() for line in output.splitlines()
              if line.startswith("Circuit:")}
    if echoed != {title}:
        shown = ", ".join(sorted(echoed)) or "none"
        raise SpiceError(f"output is not of this deck: title {title!r}, ngspice echoed {shown}")


# --------------------------------------------------------------- counting ---

TRAN = re.compile(rf"^\s*tran\s+({NUMBER})\s+({NUMBER})\s*$", re.M | re.I)


def count_decks(decks: list[Deck]) -> Count:
    """Transients and steps of decks as their tran lines give them."""
    total = Count()
    for deck in decks:
        lines = TRAN.findall(deck.text)
        if not lines:
            raise SpiceError(f"{deck.label or 'deck'} has no tran line to count")
        steps = sum(round(float(stop) / float(step)) for step, stop in lines)
        total += Count(1, len(lines), steps)
    return total


def count_run(decks: list[Deck], results: list[Result]) -> tuple[Count, Count]:
    """Counts of the decks that ran and of those read from the cache."""
    ran = count_decks([deck for deck, result in zip(decks, results) if not result.cached])
    cached = count_decks([deck for deck, result in zip(decks, results) if result.cached])
    return ran, cached


# ------------------------------------------------------------------ cache ---

INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+[\"']?([^\"'\s]+)", re.I | re.M)


@lru_cache(maxsize=None)
def _file_digest(path: str, stamp: tuple) -> str:
    digest = hashlib.sha256()
    text = Path(path).read_bytes()
    digest.update(text)
    for name in INCLUDE.findall(text.decode(errors="replace")):
        target = Path(name) if Path(name).is_absolute() else Path(path).parent / name
        digest.update(_digest_of(target).encode())
    return digest.hexdigest()


def _digest_of(path: Path) -> str:
    if not path.is_file():
        raise SpiceError(f"included file missing: {path}")
    status = path.stat()
    return _file_digest(str(path.resolve()), (status.st_mtime_ns, status.st_size))


# Bumped whenever an entry's layout changes, so that older entries are never read.
CACHE_FORMAT = "output-2"


def deck_key(text: str) -> str:
    digest = hashlib.sha256(text.encode())
    digest.update(SPICEINIT.encode())
    for name in INCLUDE.findall(text):
        digest.update(name.encode())
        digest.update(_digest_of(Path(name)).encode())
    digest.update(ngspice_version().encode())
    digest.update(CACHE_FORMAT.encode())
    return digest.hexdigest()


def _cache_path(cache: Path, key: str) -> Path:
    return cache / key[:2] / f"{key}.json.gz"


def _cache_read(cache: Path, key: str, deck: Deck) -> Result | None:
    """The stored ngspice output, checked against its hash, key and title and parsed again."""
    path = _cache_path(cache, key)
    if not path.is_file():
        return None
    try:
        data = json.loads(gzip.decompress(path.read_bytes()))
        output, stored = data["output"], data["sha256"]
        version, written_key = data["ngspice"], data["key"]
        matches = hashlib.sha256(output.encode()).hexdigest() == stored
    except (OSError, EOFError, zlib.error, UnicodeError, ValueError, KeyError, TypeError,
            AttributeError) as error:
        raise SpiceError(f"unreadable cache entry {path}: {error}") from error
    if not matches:
        raise SpiceError(f"cache entry {path} does not match its hash: "
                         f"remove it and run again")
    if written_key != key:
        raise SpiceError(f"cache entry {path} was written for another deck: "
                         f"remove it and run again")
    if version != ngspice_version():
        raise SpiceError(f"cache entry {path} was written by another ngspice")
    try:
        check_title(deck, output)
        values, failed = parse_output(output, deck.expect)
    except SpiceError as error:
        raise SpiceError(f"cache entry {path}: {error}") from error
    return Result(values, failed, key, cached=True)


def _cache_write(cache: Path, key: str, output: str) -> None:
    path = _cache_path(cache, key)
    data = {"ngspice": ngspice_version(), "key": key,
            "sha256": hashlib.sha256(output.encode()).hexdigest(), "output": output}
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_bytes(gzip.compress(json.dumps(data).encode(), 6, mtime=0))
        temporary.replace(path)
    except OSError as error:
        if temporary.is_file():
            temporary.unlink()
        raise SpiceError(f"cannot write cache entry {path}: {error.strerror}") from error


# --------------------------------------------------------------- progress ---


class Progress:
    """Runs done, failed (a measurement without a value) and cached, on stderr.

    On a terminal the line is redrawn as each run returns; in a log a line is
    written at every tenth of the runs.
    """

    WIDTH = 24

    def __init__(self, label: str, total: int, unit: str = "runs", stream=None):
        self.label, self.total, self.unit = label, total, unit
        self.stream = stream or sys.stderr
        self.live = self.stream.isatty()
        self.done = self.failed = self.cached = 0
        self.start = time.monotonic()
        self.shown = 0

    def add(self, result: "Result") -> None:
        self.done += 1
        self.failed += bool(result.failed)
        self.cached += result.cached
        tenth = 10 * self.done // max(self.total, 1)
        if self.live or tenth != self.shown or self.done == self.total:
            self.shown = tenth
            self._draw()

    def line(self) -> str:
        filled = self.WIDTH * self.done // max(self.total, 1)
        bar = "#" * filled + "." * (self.WIDTH - filled)
        text = (f"{self.label} [{bar}] {self.done}/{self.total} {self.unit}, "
                f"{self.failed} failed, {self.cached} cached")
        ran = self.done - self.cached
        elapsed = time.monotonic() - self.start
        if ran and self.done < self.total:
            left = elapsed / ran * (self.total - self.done)
            text += f", {left / 60:.0f} min left" if left >= 60 else f", {left:.0f} s left"
        return text

    def _draw(self) -> None:
        if self.live:
            end = "\n" if self.done == self.total else ""
            self.stream.write("\r\033[K" + self.line() + end)
        else:
            self.stream.write(self.line() + "\n")
        self.stream.flush()

    def close(self) -> None:
        if self.live and self.done < self.total:
            self.stream.write("\n")
            self.stream.flush()


# ------------------------------------------------------------------ runs ---

LEGACY = re.compile(r"^worker-(\d+)$")
LOCK = "lock"


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _lock(folder: Path, wait: bool = True):
    """An exclusive lock on a worker folder, held while the file stays open."""
    handle = open(folder / LOCK, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _clear_stale(run_root: Path) -> None:
    """Remove worker folders that no process holds.

    A folder is held by the lock on its lock file, so runs from other process
    namespaces, whose process numbers mean nothing here, are left alone.
    """
    if not run_root.is_dir():
        return
    for folder in run_root.iterdir():
        if not folder.is_dir() or folder.name == "failed" or folder.name.startswith("."):
            continue
        if (folder / LOCK).is_file():
            handle = _lock(folder, wait=False)
            if handle is None:
                continue
            shutil.rmtree(folder, ignore_errors=True)
            handle.close()
        else:
            legacy = LEGACY.match(folder.name)
            if legacy and not _alive(int(legacy.group(1))):
                shutil.rmtree(folder, ignore_errors=True)


def _prepare(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def _simulate(text: str, folder: Path, started=None) -> tuple[int, str]:
    """ngspice on one deck in folder; started(process) may record the process."""
    _prepare(folder)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # ngspice runs in a session of its own, so that Ctrl-C reaches urvary
    # alone and urvary decides what to keep and what to stop
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    if started:
        started(process)
    output, _ = process.communicate()
    (folder / "deck.log").write_text(output)
    return process.returncode, output


def _finish(deck: Deck, key: str, returncode: int, output: str) -> Result:
    if returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise SpiceError(f"ngspice exited {returncode} on {deck.label or key[:12]}:\n{tail}")
    try:
        check_title(deck, output)
        values, failed = parse_output(output, deck.expect)
    except SpiceError as error:
        raise SpiceError(f"{deck.label or key[:12]}: {error}") from error
    return Result(values, failed, key)


def default_jobs() -> int:
    if "URVARY_JOBS" in os.environ:
        try:
            jobs = int(os.environ["URVARY_JOBS"])
        except ValueError:
            raise SpiceError(f"URVARY_JOBS={os.environ['URVARY_JOBS']!r} is not a "
                             f"whole number") from None
        if jobs < 1:
            raise SpiceError(f"URVARY_JOBS={jobs} must be 1 or more")
        return jobs
    return max(1, len(os.sched_getaffinity(0)))


class _Pool:
    """ngspice runs, at most jobs at once, each in its own worker folder.

    Threads only wait on the ngspice processes, so a stop can kill every
    running process at once and cancel the decks not yet started.
    """

    def __init__(self, run_root: Path, jobs: int):
        self.folders: queue.SimpleQueue = queue.SimpleQueue()
        run_root.mkdir(parents=True, exist_ok=True)
        self.made, self.locks = [], []
        for number in range(jobs):
            # locked under a hidden name first, so that another run's clearing
            # never sees the folder before its lock is taken
            staging = Path(tempfile.mkdtemp(prefix=f".{os.getpid()}-{number}-", dir=run_root))
            self.locks.append(_lock(staging))
            folder = staging.rename(run_root / staging.name[1:])
            self.made.append(folder)
            self.folders.put(folder)
        self.processes: set = set()
        self.lock = threading.Lock()
        self.stopping = threading.Event()
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)

    def _started(self, process) -> None:
        with self.lock:
            self.processes.add(process)
            if self.stopping.is_set():
                process.kill()

    def _run(self, text: str):
        folder = self.folders.get()
        try:
            if self.stopping.is_set():
                return None
            try:
                return _simulate(text, folder, self._started)
            finally:
                with self.lock:
                    self.processes = {p for p in self.processes if p.poll() is None}
        finally:
            self.folders.put(folder)

    def submit(self, text: str):
        return self.executor.submit(self._run, text)

    def stop(self) -> None:
        """Cancel what has not started and kill what runs; waits for the threads."""
        self.stopping.set()
        self.executor.shutdown(wait=False, cancel_futures=True)
        with self.lock:
            for process in self.processes:
                if process.poll() is None:
                    process.kill()
        self.executor.shutdown(wait=True)

    def close(self) -> None:
        self.executor.shutdown(wait=True)
        for folder, handle in zip(self.made, self.locks):
            shutil.rmtree(folder, ignore_errors=True)
            handle.close()


def _keep_failed(run_root: Path, deck: Deck, key: str, output: str) -> Path:
    folder = run_root / "failed"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{key[:16]}.sp").write_text(deck.text)
    (folder / f"{key[:16]}.log").write_text(output)
    return folder / f"{key[:16]}.sp"


def _keep_finished(futures: dict, decks: list[Deck], results: list, cache: Path) -> None:
    """Cache the runs that ended cleanly before a stop and were not read yet."""
    for future, (number, key) in futures.items():
        if results[number] is not None or not future.done() or future.cancelled():
            continue
        if future.exception() is not None or future.result() is None:
            continue
        returncode, output = future.result()
        try:
            results[number] = _finish(decks[number], key, returncode, output)
        except SpiceError:
            continue
        _cache_write(cache, key, output)


class _first_signal_stops:
    """Ctrl-C or SIGTERM raises KeyboardInterrupt once; later ones are ignored.

    The handler ignores both signals before it raises, so that a second Ctrl-C
    cannot cut short the stop of the pool or the caching of finished runs.
    """

    NUMBERS = (signal.SIGINT, signal.SIGTERM)

    def __enter__(self):
        self.saved = None
        if threading.current_thread() is threading.main_thread():
            self.saved = [signal.signal(number, self._handler) for number in self.NUMBERS]

    def _handler(self, number, frame):
        for each in self.NUMBERS:
            signal.signal(each, signal.SIG_IGN)
        raise KeyboardInterrupt

    def __exit__(self, kind, value, trace):
        if self.saved:
            for number, handler in zip(self.NUMBERS, self.saved):
                signal.signal(number, handler)


def stop_on_sigterm() -> None:
    """Treat SIGTERM as Ctrl-C, so that a killed run stops its ngspice runs too."""
    def handler(number, frame):
        raise KeyboardInterrupt
    signal.signal(signal.SIGTERM, handler)


def run_decks(decks: list[Deck], build: Path, jobs: int | None = None,
              label: str | None = None, unit: str = "runs") -> list[Result]:
    """Run decks in a pool, one thread and one folder per worker; cache each result.

    Every result is cached as it returns. On Ctrl-C or SIGTERM the runs still
    going are killed, the decks not started are dropped, and the run stops with
    a SpiceError that says how many were kept, so the same command resumes.
    """
    cache = build / "cache"
    run_root = build / "run"
    results: list[Result | None] = [None] * len(decks)
    pending: list[tuple[int, str]] = []
    progress = Progress(label, len(decks), unit) if label else None

    for number, deck in enumerate(decks):
        key = deck_key(deck.text)
        cached = _cache_read(cache, key, deck)
        if cached:
            results[number] = cached
            if progress:
                progress.add(cached)
        else:
            pending.append((number, key))
    if not pending:
        return results  # type: ignore[return-value]

    _clear_stale(run_root)
    pool = None
    futures: dict = {}
    with _first_signal_stops():
        try:
            # Results are taken from a queue fed by done callbacks, because a
            # signal inside as_completed can leave a future's lock held.
            finished: queue.SimpleQueue = queue.SimpleQueue()
            pool = _Pool(run_root, min(jobs or default_jobs(), len(pending)))
            for number, key in pending:
                future = pool.submit(decks[number].text)
                futures[future] = (number, key)
                future.add_done_callback(finished.put)
            for _ in pending:
                future = finished.get()
                number, key = futures[future]
                returncode, output = future.result()
                try:
                    result = _finish(decks[number], key, returncode, output)
                except SpiceError as error:
                    kept = _keep_failed(run_root, decks[number], key, output)
                    raise SpiceError(f"{error}\n(deck and output kept as {kept} and .log)") \
                        from error
                _cache_write(cache, key, output)
                results[number] = result
                if progress:
                    progress.add(result)
        except KeyboardInterrupt:
            if pool:
                pool.stop()
            _keep_finished(futures, decks, results, cache)
            done = sum(result is not None for result in results)
            raise Stopped(f"stopped by a signal with {done} of {len(decks)} runs done and "
                          f"cached; the same command goes on from there") from None
        except BaseException:
            if pool:
                pool.stop()
            raise
        finally:
            if progress:
                progress.close()
            if pool:
                pool.close()
    return results  # type: ignore[return-value]


def run_deck(deck: Deck, build: Path) -> Result:
    return run_decks([deck], build, jobs=1)[0]
