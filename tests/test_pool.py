# -----------------------------------------------------------------------------
# test_pool.py: run pool, stop on a signal, cache checks and progress
# -----------------------------------------------------------------------------

import gzip
import hashlib
import io
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from urvary import spice

FAKE = Path(__file__).parent / "cases" / "spice"
ROOT = Path(__file__).parent.parent

RUN = """\
import sys
from pathlib import Path
from urvary import spice

spice.stop_on_sigterm()
decks = [spice.Deck(f"* deck {k}\\n* fake result v{k} {k}.5\\n",
                    [f"v{k}"], f"deck {k}") for k in range(int(sys.argv[3]))]
try:
    results = spice.run_decks(decks, Path(sys.argv[1]), jobs=2, label="test", unit="samples")
except spice.Stopped as error:
    print(error)
    sys.exit(130)
print(" ".join(f"{name}={value!r}" for result in results for name, value in result.values.items()))
"""


def _deck(number: int, exit_code: int = 0) -> spice.Deck:
    text = f"* deck {number}\n* fake result v{number} {number}.5\n"
    if exit_code:
        text += f"* fake exit {exit_code}\n"
    return spice.Deck(text, [f"v{number}"], f"deck {number}")


@pytest.fixture
def fake(monkeypatch, tmp_path):
    """The stand-in ngspice first on PATH; its process numbers land in a folder
    and its run tickets in tmp_path/runs."""
    pids = tmp_path / "pids"
    pids.mkdir()
    (tmp_path / "runs").mkdir()
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_PIDS", str(pids))
    monkeypatch.setenv("FAKE_NGSPICE_RUNS", str(tmp_path / "runs"))
    spice.ngspice_version.cache_clear()
    yield pids
    spice.ngspice_version.cache_clear()

    # held runs of a failed test
    for pid in pids.iterdir():
        if _alive(int(pid.name)):
            os.kill(int(pid.name), signal.SIGKILL)


def _entries(build: Path) -> list[Path]:
    return sorted((build / "cache").glob("*/*.json.gz"))


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    # a zombie is gone for every purpose here
    status = Path(f"/proc/{pid}/stat")
    return status.is_file() and status.read_text().split()[2] != "Z"


def _start(build: Path, count: int, free: int | None = None) -> subprocess.Popen:
    """count decks on two workers; runs from ticket free on are held."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if free is not None:
        environment["FAKE_NGSPICE_FREE"] = str(free)
    return subprocess.Popen([sys.executable, "-c", RUN, str(build), "", str(count)],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, start_new_session=True, env=environment)


def _tickets(runs: Path) -> int:
    return len(list(runs.glob("run-*")))


def _hold(process: subprocess.Popen, build: Path, runs: Path, finished: int) -> None:
    """Wait until finished runs are cached and both workers are held.

    The limit keeps a broken pool from hanging the test and is no measure of
    speed.
    """
    deadline = time.monotonic() + 300
    while len(_entries(build)) < finished or _tickets(runs) < finished + 2:
        if process.poll() is not None:
            pytest.fail(f"run ended before the signal: {process.communicate()}")
        if time.monotonic() > deadline:
            process.kill()
            pytest.fail(f"{len(_entries(build))} runs cached and {_tickets(runs)} started "
                        f"after 300 s")
        time.sleep(0.05)
    assert len(_entries(build)) == finished and _tickets(runs) == finished + 2


def _finish(process: subprocess.Popen, timeout: float) -> tuple[str, str]:
    try:
        return process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        pytest.fail(f"still running {timeout:g} s after the signal")


# ------------------------------------------------------------------- stop ---


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_signal_stops_at_once_and_keeps_what_finished(fake, tmp_path, number):
    build = tmp_path / "build"
    process = _start(build, 20, free=5)
    _hold(process, build, tmp_path / "runs", 5)

    # as a terminal does: the signal goes to urvary's process group
    if number == signal.SIGINT:
        os.killpg(process.pid, signal.SIGINT)
    else:
        process.terminate()

    # The two held runs would not end for ten minutes, so a stop that waited
    # for them instead of killing them runs into the time-out.
    stdout, stderr = _finish(process, 60)

    assert process.returncode == 130, stderr
    assert "stopped by a signal with 5 of 20 runs done and cached" in stdout
    assert len(_entries(build)) == 5
    assert not [pid for pid in fake.iterdir() if _alive(int(pid.name))]
    assert not [folder for folder in (build / "run").iterdir() if folder.name != "failed"]

    # the same command goes on and gives what an unbroken run gives
    again = _start(build, 20)
    stdout, stderr = again.communicate(timeout=300)
    assert again.returncode == 0, stderr
    assert stdout.split() == [f"v{k}={k}.5" for k in range(20)]
    assert "20/20 samples, 0 failed, 5 cached" in stderr


def test_two_quick_signals_stop_once(fake, tmp_path):
    build = tmp_path / "build"
    process = _start(build, 20, free=5)
    _hold(process, build, tmp_path / "runs", 5)
    os.killpg(process.pid, signal.SIGINT)
    time.sleep(0.001)
    os.killpg(process.pid, signal.SIGINT)
    stdout, stderr = _finish(process, 60)
    assert process.returncode == 130, stderr
    assert "stopped by a signal" in stdout
    assert not list((build / "run").iterdir())
    assert not list((build / "cache").glob("*/*.tmp"))


def test_signal_while_decks_are_handed_out(fake, tmp_path, monkeypatch):
    calls = []
    submit = spice._Pool.submit

    def interrupted(pool, text):
        calls.append(text)
        if len(calls) == 4:
            raise KeyboardInterrupt
        return submit(pool, text)

    # every run is held, so none ends and frees a worker for a third
    monkeypatch.setenv("FAKE_NGSPICE_FREE", "0")
    monkeypatch.setattr(spice._Pool, "submit", interrupted)
    with pytest.raises(spice.Stopped, match="with 0 of 10 runs done"):
        spice.run_decks([_deck(k) for k in range(10)], tmp_path, jobs=2)
    started = len(list(fake.iterdir()))
    time.sleep(1.0)
    assert len(list(fake.iterdir())) == started <= 2
    assert not [pid for pid in fake.iterdir() if _alive(int(pid.name))]
    assert not list((tmp_path / "run").iterdir())


def test_killed_run_resumes_to_the_same_values(fake, tmp_path):
    """SIGKILL leaves no chance to clean up; the next run clears the folders."""
    build = tmp_path / "build"
    process = _start(build, 12, free=4)
    _hold(process, build, tmp_path / "runs", 4)
    process.kill()
    process.communicate(timeout=60)
    assert len(_entries(build)) == 4

    # the killed run's ngspice processes finish on their own once released
    (tmp_path / "runs" / "release").write_text("")
    deadline = time.monotonic() + 300
    while [pid for pid in fake.iterdir() if _alive(int(pid.name))]:
        assert time.monotonic() < deadline, "held runs still alive 300 s after release"
        time.sleep(0.05)
    again = _start(build, 12)
    stdout, stderr = again.communicate(timeout=300)
    assert again.returncode == 0, stderr
    assert stdout.split() == [f"v{k}={k}.5" for k in range(12)]
    assert "12/12 samples, 0 failed, 4 cached" in stderr
    assert not list((build / "run").iterdir())


def test_results_are_cached_as_they_return(fake, tmp_path):
    build = tmp_path / "build"
    decks = [_deck(k) for k in range(3)] + [_deck(3, exit_code=1)]
    with pytest.raises(spice.SpiceError, match="ngspice exited 1 on deck 3"):
        spice.run_decks(decks, build, jobs=1)
    assert len(_entries(build)) == 3


# ------------------------------------------------------------------ cache ---


def _rewrite(path: Path, change) -> None:
    data = json.loads(gzip.decompress(path.read_bytes()))
    change(data)
    path.write_bytes(gzip.compress(json.dumps(data).encode()))


def test_edited_output_fails_its_hash(fake, tmp_path):
    """A delay changed in the stored output would move a sigma silently."""
    spice.run_decks([_deck(0)], tmp_path, jobs=1)
    [path] = _entries(tmp_path)
    _rewrite(path, lambda data: data.update(output=data["output"].replace("0.5", "9.5")))
    with pytest.raises(spice.SpiceError, match="does not match its hash"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)


def test_entry_with_its_hash_is_parsed_again(fake, tmp_path):
    spice.run_decks([_deck(0)], tmp_path, jobs=1)
    [path] = _entries(tmp_path)

    def drop(data):
        data["output"] = "Circuit: * deck 0\n"
        data["sha256"] = hashlib.sha256(data["output"].encode()).hexdigest()
    _rewrite(path, drop)
    with pytest.raises(spice.SpiceError, match="cache entry .*missing results: v0"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)


@pytest.mark.parametrize("content", [b"", b"not gzip", gzip.compress(b"{not json"),
                                     gzip.compress(b'{"output": "v0 = 0.5"}')])
def test_unreadable_entry_stops(fake, tmp_path, content):
    spice.run_decks([_deck(0)], tmp_path, jobs=1)
    [path] = _entries(tmp_path)
    path.write_bytes(content)
    with pytest.raises(spice.SpiceError, match="unreadable cache entry"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)


def test_entry_of_another_ngspice_stops(fake, tmp_path):
    spice.run_decks([_deck(0)], tmp_path, jobs=1)
    [path] = _entries(tmp_path)
    _rewrite(path, lambda data: data.update(ngspice="44"))
    with pytest.raises(spice.SpiceError, match="written by another ngspice"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)


def test_cache_that_cannot_be_written_stops(fake, tmp_path):
    (tmp_path / "cache").write_text("a file where the folder should be")
    with pytest.raises(spice.SpiceError, match="cannot write cache entry"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)


def test_entry_under_another_key_stops(fake, tmp_path):
    """A copied entry would count one die twice in the sigma."""
    spice.run_decks([_deck(0), _deck(1)], tmp_path, jobs=1)
    source = spice._cache_path(tmp_path / "cache", spice.deck_key(_deck(1).text))
    target = spice._cache_path(tmp_path / "cache", spice.deck_key(_deck(0).text))
    target.write_bytes(source.read_bytes())
    with pytest.raises(spice.SpiceError, match="written for another deck"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)


def test_entry_of_another_deck_with_its_key_fails_the_title(fake, tmp_path):
    spice.run_decks([_deck(0), _deck(1)], tmp_path, jobs=1)
    source = spice._cache_path(tmp_path / "cache", spice.deck_key(_deck(1).text))
    key = spice.deck_key(_deck(0).text)
    _rewrite(source, lambda data: data.update(key=key))
    spice._cache_path(tmp_path / "cache", key).write_bytes(source.read_bytes())
    with pytest.raises(spice.SpiceError, match="output is not of this deck"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)


def test_output_of_another_deck_fails(fake, tmp_path):
    deck = _deck(0)
    with pytest.raises(spice.SpiceError, match="output is not of this deck"):
        spice._finish(deck, "key", 0, "Circuit: * deck 1\nv0 = 0.5\n")
    with pytest.raises(spice.SpiceError, match="ngspice echoed none"):
        spice._finish(deck, "key", 0, "v0 = 0.5\n")
    assert spice._finish(deck, "key", 0, "Circuit: * DECK  0\nv0 = 0.5\n").values == \
        {"v0": 0.5}


def test_flipped_byte_and_bad_text_are_unreadable(fake, tmp_path):
    spice.run_decks([_deck(0)], tmp_path, jobs=1)
    [path] = _entries(tmp_path)
    content = bytearray(path.read_bytes())
    content[len(content) // 2] ^= 0xFF
    path.write_bytes(bytes(content))
    with pytest.raises(spice.SpiceError, match="unreadable cache entry"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)

    path.write_bytes(gzip.compress(json.dumps({"ngspice": "45", "key": "", "sha256": "",
                                               "output": "\udc80"}).encode()))
    with pytest.raises(spice.SpiceError, match="unreadable cache entry"):
        spice.run_decks([_deck(0)], tmp_path, jobs=1)


def test_cached_values_are_the_run_values(fake, tmp_path):
    first = spice.run_decks([_deck(k) for k in range(4)], tmp_path, jobs=2)
    again = spice.run_decks([_deck(k) for k in range(4)], tmp_path, jobs=2)
    assert [r.values for r in again] == [r.values for r in first]
    assert all(r.cached for r in again) and not any(r.cached for r in first)


# ---------------------------------------------------------------- folders ---


def test_worker_folders_are_removed(fake, tmp_path):
    run_root = tmp_path / "run"
    for name in ("worker-999999999", "999999999-0-free", "999999999-1-held",
                 ".999999999-2-starting"):
        (run_root / name).mkdir(parents=True)
    (run_root / "999999999-0-free" / "lock").write_text("")

    # a folder still under its hidden name is being locked by a run starting now
    (run_root / ".999999999-2-starting" / "lock").write_text("")

    # a run in another process namespace holds its folder's lock
    holder = subprocess.Popen([sys.executable, "-c",
                               "import fcntl, sys, time\n"
                               "handle = open(sys.argv[1], 'a')\n"
                               "fcntl.flock(handle, fcntl.LOCK_EX)\n"
                               "print('held', flush=True)\n"
                               "time.sleep(60)\n",
                               str(run_root / "999999999-1-held" / "lock")],
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        spice.run_decks([_deck(k) for k in range(6)], tmp_path, jobs=3)
        assert sorted(folder.name for folder in run_root.iterdir()) == \
            [".999999999-2-starting", "999999999-1-held"]
    finally:
        holder.kill()
        holder.wait()


def test_two_pools_in_one_process_take_their_own_folders(tmp_path):
    first = spice._Pool(tmp_path, 2)
    second = spice._Pool(tmp_path, 2)
    try:
        assert len(set(first.made) | set(second.made)) == 4
    finally:
        first.close()
        second.close()
    assert not list(tmp_path.iterdir())


def test_failed_deck_is_kept(fake, tmp_path):
    with pytest.raises(spice.SpiceError, match=r"kept as .*run/failed/\w+\.sp"):
        spice.run_decks([_deck(0, exit_code=2)], tmp_path, jobs=1)
    [kept] = (tmp_path / "run" / "failed").glob("*.sp")
    assert "fake exit 2" in kept.read_text()
    assert [folder.name for folder in (tmp_path / "run").iterdir()] == ["failed"]


@pytest.mark.parametrize("value, message", [("abc", "not a whole number"),
                                            ("0", "must be 1 or more"),
                                            ("-2", "must be 1 or more")])
def test_garbled_worker_count_fails(monkeypatch, value, message):
    monkeypatch.setenv("URVARY_JOBS", value)
    with pytest.raises(spice.SpiceError, match=message):
        spice.default_jobs()


def test_worker_count_is_read(monkeypatch):
    monkeypatch.setenv("URVARY_JOBS", "3")
    assert spice.default_jobs() == 3


# --------------------------------------------------------------- progress ---


def test_progress_in_a_log_writes_each_tenth():
    stream = io.StringIO()
    progress = spice.Progress("dfrtp_4 mc", 20, "samples", stream)
    for k in range(20):
        progress.add(spice.Result({}, ["p0_cr"] if k in (3, 7) else [], cached=k < 5))
    lines = stream.getvalue().splitlines()
    assert len(lines) == 10
    assert lines[1].startswith("dfrtp_4 mc [####")
    assert "4/20 samples, 1 failed, 4 cached" in lines[1]
    assert lines[-1].endswith("20/20 samples, 2 failed, 5 cached")


def test_run_prints_progress(fake, tmp_path, capsys):
    spice.run_decks([_deck(k) for k in range(4)], tmp_path, jobs=2, label="cell", unit="samples")
    assert "cell [" in capsys.readouterr().err


def test_signal_outside_the_pool_exits_130(monkeypatch, tmp_path):
    from click.testing import CliRunner
    from urvary import cli, kit

    def interrupted(build):
        raise KeyboardInterrupt
    monkeypatch.setattr(kit, "setup", interrupted)
    result = CliRunner().invoke(cli.main, ["--build", str(tmp_path), "kit"])
    assert result.exit_code == 130
    assert result.output.strip() == "Error: stopped by a signal"
