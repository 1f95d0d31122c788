# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the tests
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from macro_conveyor import kit

ROOT = Path(__file__).resolve().parents[1]
COPIED = ("Makefile", "requirements.txt", "src", "sizing", "cells")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A copy of the project after 'make schematic layout'; extraction needs signoff's configuration."""
    copy = tmp_path_factory.mktemp("project")
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    # The copy runs on the project's own environment, so that no second one is made.
    result = subprocess.run(["make", "schematic", "layout", f"VENV={ROOT / 'build' / 'venv'}"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


@pytest.fixture(scope="session")
def header(tmp_path_factory):
    """The tt models as signoff includes them, at 1.8 V and 27 C."""
    library = kit.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    section = re.search(r"^\.lib tt[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    assert section, f"{library} has no tt section"
    lines = []
    for line in section[1].splitlines():
        if line.startswith(".include"):
            lines.append(f".include {library.parent / line.split()[1]}")
        elif line.startswith(".param"):
            lines.append(line)
    lines += [".option seed=1 wnflag=1", ".temp 27", ".param vdd=1.8"]
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
