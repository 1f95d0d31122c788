# ---------------------------------------------------------------------------
# test_gmid_report.py  figures of the gm/ID report
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

import direct
from macro_conveyor import gmid, gmid_report

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(CASES)


# ---------------------------------------------------------------------------
# Second simulations of the reported figures
# ---------------------------------------------------------------------------

def test_mirror_figure_agrees_with_a_direct_operating_point(tables, tmp_path):
    # The cut holds VDS = 1.0 V and VSB = 0.2 V, not the report's bias, so
    # the same arithmetic is checked at a point the cut has.
    figure = gmid_report.mirror_point(tables, "tt", 27, 8.0, drain=1.0, body=0.2)
    fingers = figure["width"] / gmid_report.MIRROR_FINGER_WIDTH
    [measured] = direct.operating_points(tmp_path, "tt", 27, [
        ("nfet_01v8", 8.0, gmid_report.MIRROR_FINGER_WIDTH, 1, figure["vgs"], 1.0, 0.2)])
    assert measured["id"] * fingers == pytest.approx(gmid_report.MIRROR_CURRENT, rel=0.02)
    assert measured["gds"] * fingers == pytest.approx(figure["gds"], rel=0.02)

    capacitances = direct.ac_capacitances(tmp_path, "nfet_01v8", "tt", 27, 8.0,
                                          gmid_report.MIRROR_FINGER_WIDTH, figure["vgs"], 1.0, 0.2)
    assert capacitances["cgg"] * fingers == pytest.approx(figure["cgg"], rel=0.10)


def test_pair_figure_agrees_with_a_direct_operating_point(tables, tmp_path):
    case = next(case for case in gmid_report.PAIR_CASES if case[0] == "pfet 20/0.15")
    _, device, width, length, finger_width, current, _ = case
    source_gate = gmid_report.pair_point(tables, case, "ss", -40, drain=0.45)
    fingers = round(width / finger_width)
    [measured] = direct.operating_points(tmp_path, "ss", -40, [
        (device, length, finger_width, 1, source_gate, 0.45, 0.0)])
    assert measured["id"] * fingers == pytest.approx(current, rel=0.02)


def test_slope_factor_of_a_peak_by_hand():
    # A peak of 1/(1.4 kT/q) at 27 C gives n = 1.4 and about 27.6 /V.
    peak = 1 / (1.4 * gmid_report.thermal_voltage(27))
    assert peak == pytest.approx(27.62, abs=0.01)


def test_thermal_voltage_at_room_temperature():
    assert gmid_report.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


# ---------------------------------------------------------------------------
# Flags against the hand figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, hand, flagged", [
    (1.105, 1.0, True),
    (1.095, 1.0, False),
    (0.895, 1.0, True),
    (0.905, 1.0, False),
    (1.0,   None, False),
], ids=["just_over_high", "just_within_high", "just_over_low", "just_within_low", "no_hand_figure"])
def test_flag_marks_a_difference_past_ten_percent(value, hand, flagged):
    assert gmid_report.flag(value, hand) is flagged


def test_deviation_keeps_its_sense():
    assert gmid_report.deviation(1.2, 1.0) == pytest.approx(0.2)
    assert gmid_report.deviation(1.0, 1.2) == pytest.approx(-1 / 6)


# ---------------------------------------------------------------------------
# Build summary
# ---------------------------------------------------------------------------

SUMMARY = {"runs": 70, "sweeps": 280, "points": 2576000, "seconds": 55.0, "workers": 8}


def test_summary_is_read_back(tmp_path):
    gmid.write_summary(tmp_path, SUMMARY)
    assert gmid_report.read_summary(tmp_path) == SUMMARY


def test_missing_summary_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="does not exist"):
        gmid_report.read_summary(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("{runs: 70", "not readable"),
    (json.dumps({key: value for key, value in SUMMARY.items() if key != "seconds"}), "seconds is missing"),
    (json.dumps(dict(SUMMARY, sweeps="many")), "sweeps is missing or not a number"),
], ids=["garbled", "key_missing", "not_a_number"])
def test_garbled_summary_fails(tmp_path, text, message):
    (tmp_path / gmid.SUMMARY_NAME).write_text(text)
    with pytest.raises(gmid.TableError, match=message):
        gmid_report.read_summary(tmp_path)
