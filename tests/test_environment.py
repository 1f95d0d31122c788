# ---------------------------------------------------------------------------
# test_environment.py  the Makefile's interpreter is the environment's
# ---------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

from conftest import ROOT

ENVIRONMENT = ROOT / "build" / "venv"


def test_tests_run_on_the_environments_interpreter():
    assert Path(sys.prefix).resolve() == ENVIRONMENT.resolve()
    assert sys.prefix != sys.base_prefix


def test_every_python_step_of_the_makefile_uses_the_environment():
    # A dry run of every target, as if nothing were built, lists each recipe line.
    result = subprocess.run(["make", "-n", "-B", "all", "check", "tables", "tables-cut", "predict",
                             "search"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    steps = [line for line in result.stdout.splitlines() if "python" in line]
    made = [line for line in steps if " -m venv " in line]
    others = [line for line in steps if line not in made]
    assert len(made) == 1 and made[0].endswith("-m venv build/venv"), made
    assert len(others) >= 8
    for line in others:
        assert "build/venv/bin/python " in line, line
        assert line.count("python") == line.count("build/venv/bin/python"), line


def test_every_python_step_of_the_signoff_configuration_uses_the_environment():
    configuration = tomllib.loads((ROOT / "signoff" / "moccii.toml").read_text())
    steps = [bench[key] for bench in configuration["bench"] for key in ("post", "command") if key in bench]
    assert len(steps) == 4
    for step in steps:
        assert step.split()[0] == "build/venv/bin/python", step
