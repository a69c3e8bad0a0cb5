# -----------------------------------------------------------------------------
# test_make.py: the Makefile's venv, run and release targets
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
OLD = Path(__file__).parent / "cases" / "make" / "python_old"


def make(*arguments, cwd=ROOT):
    if not shutil.which("make"):
        pytest.fail("make is not on PATH")
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=cwd,
                          capture_output=True, text=True, check=False, timeout=60)


def test_install_goes_into_the_venv(tmp_path):
    venv = tmp_path / "venv"
    run = make("-n", "install", f"VENV={venv}")
    assert run.returncode == 0, run.stderr
    assert f"python3 -m venv {venv}" in run.stdout
    assert f"{venv}/bin/python -m pip install" in run.stdout


def test_older_python_is_refused(tmp_path):
    venv = tmp_path / "venv"
    run = make("install", f"VENV={venv}", f"SYSTEM_PYTHON={OLD}")
    assert run.returncode != 0
    assert f"{OLD} is older than 3.11" in run.stdout
    assert not venv.exists()


def test_venv_of_an_older_python_is_refused(tmp_path):
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True)
    shutil.copy(OLD, venv / "bin" / "python")
    run = make("install", f"VENV={venv}")
    assert run.returncode != 0
    assert f"{venv} holds a Python older than 3.11" in run.stdout
    assert not (venv / ".installed").exists()


def test_run_takes_a_sample_count():
    chosen = make("-n", "-W", "pyproject.toml", "run", "SAMPLES=100").stdout
    default = make("-n", "-W", "pyproject.toml", "run").stdout
    assert "urvary.cli mc --corner tt_025C_1v80 --samples 100 " in chosen
    assert "--samples" not in default


def test_release_refuses_a_sample_count():
    run = make("-n", "release", "SAMPLES=100")
    assert run.returncode != 0
    assert "SAMPLES must be unset" in run.stderr
