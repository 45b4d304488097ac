import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def tree(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "fbdac.toml", tmp_path / "signoff" / "fbdac.toml")
    return tmp_path


def dry_run(folder: Path, *arguments: str) -> str:
    # make test exports PYTHON, which would stand for a given interpreter here
    environment = {key: value for key, value in os.environ.items() if key not in ("PYTHON", "MAKEFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_missing_venv_is_made_first(tree):
    text = dry_run(tree, "setup")
    assert "-m venv build/venv" in text
    assert "pip install -q -e '.[test]'" in text


def test_venv_older_than_pyproject_is_made_again_and_a_newer_one_is_kept(tree):
    stamp = tree / "build" / "venv" / "installed"
    stamp.parent.mkdir(parents=True)
    stamp.touch()
    os.utime(tree / "pyproject.toml", (1_000_000_000, 1_000_000_000))
    os.utime(stamp, (1_000_000_100, 1_000_000_100))
    assert "-m venv" not in dry_run(tree, "setup")

    os.utime(stamp, (999_999_900, 999_999_900))
    assert "-m venv" in dry_run(tree, "setup")


def test_given_python_makes_no_venv(tree):
    text = dry_run(tree, "setup", "PYTHON=python3")
    assert "venv" not in text
