# ---------------------------------------------------------------------------
# test_sizing.py  sizing files and placement plans
# ---------------------------------------------------------------------------

import pytest

from conftest import ROOT
from macro_conveyor.blocks import moccii


CASE = ROOT / "tests" / "cases" / "sizing" / "moccii-paper.toml"


def sizing_text():
    return CASE.read_text()


def load_text(tmp_path, text):
    path = tmp_path / "moccii-test.toml"
    path.write_text(text)
    return moccii.load_sizing(path)


# ---------------------------------------------------------------------------
# Committed files
# ---------------------------------------------------------------------------

def test_both_variants_load():
    for variant in moccii.VARIANTS:
        sizing = moccii.load_sizing(moccii.sizing_path(ROOT, variant))
        assert sizing.variant == variant


def test_variants_differ_in_a_device_size():
    paper = moccii.load_sizing(moccii.sizing_path(ROOT, "paper"))
    wide = moccii.load_sizing(moccii.sizing_path(ROOT, "wide"))
    shared = set(paper.devices) & set(wide.devices)
    assert any(paper.devices[name] != wide.devices[name] for name in shared)


def test_width_is_fingers_times_finger_width():
    sizing = moccii.load_sizing(CASE)
    assert sizing.devices["MOA1"].width == pytest.approx(8 * 2.0)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(moccii.SizingError, match="does not exist"):
        moccii.load_sizing(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(moccii.SizingError, match="not readable"):
        load_text(tmp_path, sizing_text()[:400] + "\n[device.MN1\nlength = ")


def test_width_that_is_no_number_fails(tmp_path):
    text = sizing_text().replace("finger_width = 2.0", 'finger_width = "wide"', 1)
    with pytest.raises(moccii.SizingError, match="not a number"):
        load_text(tmp_path, text)


def test_odd_finger_count_fails(tmp_path):
    text = sizing_text().replace("fingers      = 4", "fingers      = 3", 1)
    with pytest.raises(moccii.SizingError, match="not an even count"):
        load_text(tmp_path, text)


def test_length_just_below_the_kit_minimum_fails(tmp_path):
    text = sizing_text().replace("length       = 1.0", "length       = 0.149", 1)
    with pytest.raises(moccii.SizingError, match="smallest width or length"):
        load_text(tmp_path, text)


def test_length_at_the_kit_minimum_passes(tmp_path):
    text = sizing_text().replace("length       = 1.0", "length       = 0.15", 4)
    assert load_text(tmp_path, text).devices["MN4"].length == 0.15


@pytest.mark.parametrize("line, wrong, message", [
    ("finger_width = 2.0", "finger_width = 2.5", "finger width 2.5 um is not one the layout generator draws"),
    ("length       = 1.0", "length       = 0.75", "L = 0.75 um is not a length of the gm/ID tables"),
], ids=["finger_width", "length"])
def test_size_off_the_grid_fails(tmp_path, line, wrong, message):
    with pytest.raises(moccii.SizingError, match=message):
        load_text(tmp_path, sizing_text().replace(line, wrong, 1))


def test_device_type_outside_the_flow_fails(tmp_path):
    text = sizing_text().replace('type         = "nfet_01v8"', 'type         = "nokit_nfet"', 1)
    with pytest.raises(moccii.SizingError, match="not a device this flow uses"):
        load_text(tmp_path, text)


def test_plan_that_is_not_common_centroid_fails(tmp_path):
    text = sizing_text().replace('rows    = ["ABBA", "BAAB"]', 'rows    = ["ABAB", "BAAB"]')
    with pytest.raises(moccii.SizingError, match="not common-centroid"):
        load_text(tmp_path, text)


def test_plan_with_too_few_units_fails(tmp_path):
    text = sizing_text().replace('rows    = ["ABCDDCBA"]', 'rows    = ["ABCDCBA"]')
    with pytest.raises(moccii.SizingError, match="units of two fingers"):
        load_text(tmp_path, text)


def test_plan_without_dummies_fails(tmp_path):
    text = sizing_text().replace("dummies = 2", "dummies = 0")
    with pytest.raises(moccii.SizingError, match="at least one dummy"):
        load_text(tmp_path, text)


# ---------------------------------------------------------------------------
# Common centroid
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rows, expected", [
    (["ABBA", "BAAB"], True),
    (["ABCDDCBA"], True),
    (["EFGHHGFE", "ABCDDCBA"], True),
    (["ABAB", "BAAB"], False),
    (["ABAB", "ABAB"], False),
    (["AABB"], False),
    (["BBAA"], False),
])
def test_common_centroid(rows, expected):
    assert moccii.is_common_centroid(rows) is expected
