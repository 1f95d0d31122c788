# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the tests
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COPIED = ("Makefile", "src", "sizing", "cells")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A copy of the project after 'make cells'."""
    copy = tmp_path_factory.mktemp("project")
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    result = subprocess.run(["make", "cells"], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy
