# ---------------------------------------------------------------------------
# test_faults.py  planted fault patches stay applicable
# ---------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_locked_fault_with_a_layout_has_a_patch():
    names = {path.stem for path in PATCHES}
    assert {"x_shorted_to_y", "zp_open", "cut_spacing"} <= names


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_deliberate(patch):
    assert "deliberate test bug" in "".join(patch.read_text().splitlines(True)[:5]).lower()


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_exactly_to_a_copy(patch, tmp_path):
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
