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
    """A project folder holding the case prediction, limits and sign-off run."""
    (tmp_path / "build" / variant).mkdir(parents=True)
    shutil.copy(CASES / "predicted.csv", tmp_path / "build" / variant / "predicted.csv")
    (tmp_path / "signoff").mkdir()
    for name in report.LIMITS:
        shutil.copy(ROOT / name, tmp_path / name)
    spec = tmp_path / "build" / "signoff" / f"moccii-{variant}" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    shutil.copy(CASES / "report.json", spec.parent / "report.json")
    for corner in ("tt_1v80_27C", "ss_1v62_125C"):
        (spec / "ac" / corner).mkdir(parents=True)
        for name, _ in report.AC_FILES:
            shutil.copy(CASES / name, spec / "ac" / corner / name)
    (spec / "dc" / "tt_1v80_27C").mkdir(parents=True)
    shutil.copy(CASES / "dc.txt", spec / "dc" / "tt_1v80_27C" / "dc.txt")
    return tmp_path


def limits():
    return report.load_limits(ROOT)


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


def test_rows_carry_their_difference_and_verdict():
    rows = report.comparison(report.load_predicted(CASES / "predicted.csv"),
                             report.load_simulated(CASES / "values.csv"), limits())
    found = {(row["row"], row["where"]): row for row in rows}
    assert found[("gm_zp", "tt_1v80_27C")]["difference"] == pytest.approx((10.1757 - 10.18) / 10.18)
    assert found[("gm_zp", "tt_1v80_27C")]["holds"] is True
    assert found[("bw_zm1", "ss_1v62_125C")]["difference"] == pytest.approx(-0.4)
    assert found[("bw_zm1", "ss_1v62_125C")]["holds"] is False
    assert found[("bw_zp", "tt_1v80_27C")]["difference"] is None

    # The two ends of the offset's spread, -3.278 mV and 3.556 mV, give
    # 3 sigma = 3.417 mV about a mean of 0.139 mV.
    offset = found[("offset", "tt_1v80_27C, 3sigma of 40 samples")]
    assert offset["simulated"] == pytest.approx(3.417)
    assert offset["difference"] == pytest.approx((3.417 - 3.19) / 3.19)
    assert offset["holds"] is True


@pytest.mark.parametrize("ends", [("-6.1", "3.0"), ("-3.0", "6.1")], ids=["low_end", "high_end"])
def test_spread_with_either_end_past_the_limit_misses(ends):
    simulated = {"offset": [("tt_1v80_27C, 3sigma of 40 samples", float(end), "schematic") for end in ends]}
    rows = report.comparison({}, simulated, limits())
    assert len(rows) == 1 and rows[0]["holds"] is False


def test_spread_with_one_end_only_fails():
    simulated = {"offset": [("tt_1v80_27C, 3sigma of 40 samples", 3.5, "schematic")]}
    with pytest.raises(report.ReportError, match="not the two ends"):
        report.comparison({}, simulated, limits())


@pytest.mark.parametrize("name, value, expected", [
    ("nonlin_zp", 0.4999, True), ("nonlin_zp", 0.5001, False),
    ("gm_zp", 9.5001, True), ("gm_zp", 9.4999, False), ("gm_zp", 10.5001, False),
    ("bw_zp", math.nan, False),
])
def test_verdict_just_inside_and_just_past_each_limit(name, value, expected):
    assert report.holds(limits()[name], value) is expected


@pytest.mark.parametrize("first, second", [(48.0, 61.0), (61.0, 48.0)], ids=["low_first", "low_second"])
def test_worst_bandwidth_corner_in_both_orders(first, second):
    simulated = {"bw_zp": [("tt_1v80_27C", first, "schematic")],
                 "bw_zm2": [("ss_1v62_125C", second, "schematic")]}
    expected = "tt_1v80_27C" if first < second else "ss_1v62_125C"
    assert report.worst_bandwidth_corner(simulated, {}) == (expected, "simulated")


def test_worst_bandwidth_corner_falls_back_on_the_prediction():
    predicted = {("bw_zm1_mhz.middle", "ff_1v62_125C"): 59.0, ("bw_zm1_mhz.middle", "tt_1v80_27C"): 105.0,
                 ("bw_zp_mhz.middle", "tt_1v80_27C"): math.nan}
    assert report.worst_bandwidth_corner({}, predicted) == ("ff_1v62_125C", "predicted")


def test_report_lists_the_misses_and_names_the_run(tmp_path):
    path = report.write("wide", project(tmp_path), tmp_path / "reports")
    text = path.read_text()
    assert "signoff run signoff/moccii.toml -D variant=wide" in text
    assert "| gm_zp | tt_1v80_27C | schematic | 10.18 | 10.18 | -0.0 % | yes |" in text
    assert "| bw_zp | tt_1v80_27C | schematic | none found | 61 |  | yes |" in text
    assert "| nonlin_zp | tt_1v80_27C | schematic |  | 0.46 |  | yes |" in text
    assert "missed 1 items" in text
    assert "- nonlin_zp/schematic: 0.6 % (at most 0.5) at tt_1v80_27C" in text
    assert "- bw_zp_mhz.middle at tt_1v80_27C: nan against >= 50" in text
    assert "- bw_zm1 at ss_1v62_125C: predicted 80, simulated 48 (-40.0 %)" in text
    assert "at tt_1v80_27C and at ss_1v62_125C (the corner of the lowest simulated output bandwidth)" in text
    for kind in ("ac", "dc"):
        plot = tmp_path / "reports" / f"moccii-wide-{kind}.svg"
        assert plot.read_text().lstrip().startswith("<?xml")
        assert f"({plot.name})" in text


def test_garbled_verdict_of_a_prediction_fails(tmp_path):
    root = project(tmp_path)
    predicted = root / "build" / "wide" / "predicted.csv"
    predicted.write_text(predicted.read_text().replace(",no\n", ",perhaps\n"))
    with pytest.raises(report.ReportError, match="'perhaps', not yes or no"):
        report.write("wide", root, tmp_path / "reports")


@pytest.mark.parametrize("name", ["predicted.csv", "values.csv", "report.json", "moccii.limits.toml", "moccii.toml",
                                  "ac.txt", "ac_phase.txt", "dc.txt"])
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
