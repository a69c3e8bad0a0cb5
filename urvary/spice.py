# -----------------------------------------------------------------------------
# spice.py: ngspice runs, output parser and result cache
# -----------------------------------------------------------------------------

import concurrent.futures
import hashlib
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


class SpiceError(RuntimeError):
    """A run that crashed, printed an unknown error or left a line out."""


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


def deck_key(text: str) -> str:
    digest = hashlib.sha256(text.encode())
    digest.update(SPICEINIT.encode())
    for name in INCLUDE.findall(text):
        digest.update(name.encode())
        digest.update(_digest_of(Path(name)).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def _cache_path(cache: Path, key: str) -> Path:
    return cache / key[:2] / f"{key}.json"


def _cache_read(cache: Path, key: str, expect: list[str]) -> Result | None:
    path = _cache_path(cache, key)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        values = {name: float(value) for name, value in data["values"].items()}
        failed = list(data["failed"])
    except (ValueError, KeyError, TypeError) as error:
        raise SpiceError(f"unreadable cache entry {path}: {error}") from error
    if data.get("ngspice") != ngspice_version():
        raise SpiceError(f"cache entry {path} was written by another ngspice")
    if sorted(set(values) | set(failed)) != sorted(expect):
        raise SpiceError(f"cache entry {path} does not hold the deck's results")
    return Result(values, failed, key, cached=True)


def _cache_write(cache: Path, result: Result) -> None:
    path = _cache_path(cache, result.key)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"ngspice": ngspice_version(), "values": result.values, "failed": result.failed}
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data))
    temporary.replace(path)


# ------------------------------------------------------------------ runs ---


def _worker_folder(root: Path) -> Path:
    folder = root / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def _simulate(text: str, run_root: str) -> tuple[int, str]:
    folder = _worker_folder(Path(run_root))
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         check=False)
    output = run.stdout
    (folder / "deck.log").write_text(output)
    return run.returncode, output


def _finish(deck: Deck, key: str, returncode: int, output: str) -> Result:
    if returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise SpiceError(f"ngspice exited {returncode} on {deck.label or key[:12]}:\n{tail}")
    try:
        values, failed = parse_output(output, deck.expect)
    except SpiceError as error:
        raise SpiceError(f"{deck.label or key[:12]}: {error}") from error
    return Result(values, failed, key)


def default_jobs() -> int:
    if "URVARY_JOBS" in os.environ:
        return max(1, int(os.environ["URVARY_JOBS"]))
    return max(1, len(os.sched_getaffinity(0)))


def run_decks(decks: list[Deck], build: Path, jobs: int | None = None) -> list[Result]:
    """Run decks in a process pool, one thread and one folder per worker."""
    cache = build / "cache"
    run_root = build / "run"
    results: list[Result | None] = [None] * len(decks)
    pending: list[tuple[int, str]] = []

    for number, deck in enumerate(decks):
        key = deck_key(deck.text)
        cached = _cache_read(cache, key, deck.expect)
        if cached:
            results[number] = cached
        else:
            pending.append((number, key))

    if pending:
        jobs = jobs or default_jobs()
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(_simulate, decks[number].text, str(run_root)): (number, key)
                       for number, key in pending}
            for future in concurrent.futures.as_completed(futures):
                number, key = futures[future]
                returncode, output = future.result()
                result = _finish(decks[number], key, returncode, output)
                _cache_write(cache, result)
                results[number] = result
    return results  # type: ignore[return-value]


def run_deck(deck: Deck, build: Path) -> Result:
    return run_decks([deck], build, jobs=1)[0]
