# -----------------------------------------------------------------------------
# test_release.py: a release only from committed code
# -----------------------------------------------------------------------------

import subprocess

import pytest
from click.testing import CliRunner

from urvary import cli


def git(*arguments, folder):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path, monkeypatch):
    (tmp_path / "urvary").mkdir()
    (tmp_path / "urvary" / "stats.py").write_text("QUANTILE = 3.0\n")
    (tmp_path / "README.md").write_text("notes\n")
    git("init", "-q", folder=tmp_path)
    git("add", ".", folder=tmp_path)
    git("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-qm", "start",
        folder=tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def release():
    return CliRunner().invoke(cli.main, ["release"])


@pytest.mark.parametrize("change, named", [
    (lambda tree: (tree / "urvary" / "stats.py").write_text("QUANTILE = 2.0\n"),
     "urvary/stats.py"),
    (lambda tree: (tree / "urvary" / "extra.py").write_text("\n"), "urvary/extra.py"),
    (lambda tree: (tree / "urvary" / "stats.py").unlink(), "urvary/stats.py"),
])
def test_release_refuses_changes_under_urvary(tree, change, named):
    change(tree)
    result = release()
    assert result.exit_code == 1 and isinstance(result.exception, SystemExit)
    assert result.output == (f"Error: uncommitted changes under urvary/ ({named}): commit "
                             f"them, then run the release again\n")


def test_release_of_a_clean_tree_goes_on(tree):
    # changes outside urvary/ do not stop it; the missing build does
    (tree / "README.md").write_text("more notes\n")
    result = release()
    assert result.exit_code == 1
    assert "uncommitted" not in result.output and "run urvary liberty first" in result.output


def test_release_outside_a_checkout_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    result = release()
    assert result.exit_code == 1
    assert result.output.startswith("Error: cannot read the work tree's state with git")
