# ---------------------------------------------------------------------------
# test_report.py  predicted beside simulated figures
# ---------------------------------------------------------------------------

import math
import shutil

import pytest

from conftest import ROOT
from macro_conveyor import report

CASES = ROOT / "tests" / "cases" / "report"


def project(tmp_path, variant="wide"):
    """A project folder holding the case prediction and sign-off run."""
    (tmp_path / "build" / variant).mkdir(parents=True)
    shutil.copy(CASES / "predicted.csv", tmp_path / "build" / variant / "predicted.csv")
    spec = tmp_path / "build" / "signoff" / f"moccii-{variant}" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    shutil.copy(CASES / "report.json", spec.parent / "report.json")
    return tmp_path


def test_simulated_values_sit_beside_their_predictions():
    rows = report.comparison(report.load_predicted(CASES / "predicted.csv"),
                             report.load_simulated(CASES / "values.csv"))
    found = {(row["row"], row["where"]): row for row in rows}
    assert found[("gm_zp", "tt_1v80_27C")]["predicted"] == pytest.approx(10.18)
    assert found[("gm_zp", "ss_1v62_m40C")]["predicted"] == pytest.approx(10.26)
    assert found[("gm_zp", "tt_1v80_27C")]["simulated"] == pytest.approx(10.1757)
    assert found[("gm_zp_mc", "tt_1v80_27C sample 1")]["predicted"] is None
    assert found[("offset", "tt_1v80_27C, 3sigma of 40 samples")]["predicted"] == pytest.approx(3.19)
    assert found[("nonlin_zp", "tt_1v80_27C")]["predicted"] is None
    assert math.isnan(found[("bw_zp", "tt_1v80_27C")]["predicted"])


def test_report_lists_the_misses_and_names_the_run(tmp_path):
    path = report.write("wide", project(tmp_path), tmp_path / "reports")
    text = path.read_text()
    assert "signoff run signoff/moccii.toml -D variant=wide" in text
    assert "| gm_zp | tt_1v80_27C | schematic | 10.18 | 10.18 |" in text
    assert "| bw_zp | tt_1v80_27C | schematic | none found | 61 |" in text
    assert "missed 1 items" in text
    assert "- nonlin_zp/schematic: 0.6 % (at most 0.5) at tt_1v80_27C" in text


@pytest.mark.parametrize("name", ["predicted.csv", "values.csv", "report.json"])
def test_missing_input_fails(tmp_path, name):
    root = project(tmp_path)
    for path in root.rglob(name):
        path.unlink()
    with pytest.raises(report.ReportError, match="does not exist"):
        report.write("wide", root, tmp_path / "reports")


@pytest.mark.parametrize("old, new, message", [
    ("10.1757", "ten", "'ten' is not a number"),
    ("netlist", "other", "columns"),
], ids=["value", "column"])
def test_garbled_values_fail(tmp_path, old, new, message):
    root = project(tmp_path)
    values = root / "build" / "signoff" / "moccii-wide" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(report.ReportError, match=message):
        report.write("wide", root, tmp_path / "reports")


def test_run_without_a_spec_check_fails(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "moccii-wide" / "report.json").write_text('{"checks": {}}')
    with pytest.raises(report.ReportError, match="no spec check"):
        report.write("wide", root, tmp_path / "reports")
