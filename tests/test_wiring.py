# ---------------------------------------------------------------------------
# test_wiring.py  extracted wiring for the loop model
# ---------------------------------------------------------------------------

import shutil

import pytest

from conftest import ROOT
from macro_conveyor import cli
from macro_conveyor.blocks import moccii, moccii_size, moccii_wiring
from macro_conveyor.blocks.moccii import SizingError

CASES = ROOT / "tests" / "cases" / "wiring"
TOP   = CASES / "top.spice"

# Pairs of top.spice in fF, counted by hand in its comments
HAND = {("0", "X"): 4.0, ("D1", "G"): 0.8, ("FN2", "G"): 1.5}


# ---------------------------------------------------------------------------
# Names and pairs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net, node", [("X", "X"), ("fn2", "FN2"), ("x1_d1", "D1"), ("VDD", "0"), ("vss", "0"),
                                       ("ground", "0")])
def test_extracted_net_takes_its_circuit_name(net, node):
    assert moccii_wiring.circuit_node(net, moccii_wiring.circuit_nodes("wide")) == node


@pytest.mark.parametrize("net", ["stray", "x1_q9", "d1_x1"])
def test_net_of_no_circuit_node_fails(net):
    with pytest.raises(SizingError, match=f"net {net} of the extraction is no node"):
        moccii_wiring.circuit_node(net, moccii_wiring.circuit_nodes("wide"))


def test_pairs_of_the_case_are_those_counted_by_hand():
    pairs = moccii_wiring.extracted_pairs(TOP, "wide")
    assert pairs == {key: pytest.approx(value) for key, value in HAND.items()}


def test_stray_net_in_the_extraction_fails(tmp_path):
    path = tmp_path / "stray.spice"
    path.write_text(TOP.read_text().replace("Cw3 x1_d1 g", "Cw3 stray g"))
    with pytest.raises(SizingError, match="net stray"):
        moccii_wiring.extracted_pairs(path, "wide")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(SizingError, match="does not exist"):
        moccii_wiring.extracted_pairs(tmp_path / "absent.spice", "wide")


@pytest.mark.parametrize("committed, fresh", [(1.0, 1.0011), (1.0011, 1.0)], ids=["fresh_higher", "fresh_lower"])
def test_capacitor_just_past_the_rounding_differs_in_either_order(committed, fresh):
    found = moccii_wiring.differences({("0", "X"): committed, ("G", "X"): 2.0}, {("0", "X"): fresh, ("G", "X"): 2.0})
    assert found == [(("0", "X"), committed, fresh)]


def test_capacitor_inside_the_rounding_is_the_same():
    assert moccii_wiring.differences({("0", "X"): 1.0}, {("0", "X"): 1.0009}) == []


@pytest.mark.parametrize("committed, fresh", [({("0", "X"): 1.0}, {}), ({}, {("0", "X"): 1.0})],
                         ids=["gone_from_the_layout", "new_in_the_layout"])
def test_capacitor_on_one_side_only_differs(committed, fresh):
    assert moccii_wiring.differences(committed, fresh) == [(("0", "X"), committed.get(("0", "X"), 0.0),
                                                            fresh.get(("0", "X"), 0.0))]


# ---------------------------------------------------------------------------
# File
# ---------------------------------------------------------------------------

def written(tmp_path, pairs=None):
    path = tmp_path / "moccii-wide.wiring.toml"
    moccii_wiring.write_wiring(path, "wide", pairs or HAND, "top.spice", "test")
    return path


def test_written_file_reads_back_in_farads(tmp_path):
    capacitors = moccii_wiring.load_wiring(written(tmp_path), "wide")
    assert [(first, second) for first, second, _ in capacitors] == list(HAND)
    assert [value for _, _, value in capacitors] == pytest.approx([value * 1e-15 for value in HAND.values()])


def test_pair_under_the_last_decimal_is_left_out_and_the_file_still_reads(tmp_path):
    path = written(tmp_path, {**HAND, ("D2", "G"): 0.00004, ("D3", "G"): 0.00006})
    capacitors = moccii_wiring.load_wiring(path, "wide")
    assert [(first, second) for first, second, _ in capacitors] == [*HAND, ("D3", "G")]
    fresh = {**HAND, ("D2", "G"): 0.00004, ("D3", "G"): 0.00006}
    committed = {(first, second): value * 1e15 for first, second, value in capacitors}
    assert moccii_wiring.differences(committed, fresh) == []


@pytest.mark.parametrize("old, new, message", [
    ('["D1",', '["Q9",', "Q9 is no node"),
    ('["D1",', '["G",', "joins G to itself"),
    ("0.8000", "-0.8000", "not a positive capacitance"),
    ('["D1",     "X",', '["D1",     "G",', "D1 to G is given twice"),
    ('["D1",     "X",', '["G",      "D1",', "G to D1 is given twice"),
    ('"G",          0.8000]', '"G"]', "is not \\[node, node, fF\\]"),
    ('variant = "wide"', 'variant = "paper"', "variant is not wide"),
], ids=["unknown_node", "self", "negative", "twice_same_order", "twice_other_order", "not_a_triple", "variant"])
def test_garbled_file_fails(tmp_path, old, new, message):
    path = written(tmp_path, {("0", "X"): 4.0, ("D1", "G"): 0.8, ("FN2", "G"): 1.5, ("D1", "X"): 0.2})
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match=message):
        moccii_wiring.load_wiring(path, "wide")


def test_file_without_capacitors_fails(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text().split("capacitors")[0] + "capacitors = []\n")
    with pytest.raises(SizingError, match="missing or empty"):
        moccii_wiring.load_wiring(path, "wide")


# ---------------------------------------------------------------------------
# Sizing choice
# ---------------------------------------------------------------------------

def sizing_copy(tmp_path, variant="wide"):
    path = tmp_path / f"moccii-{variant}.toml"
    shutil.copy(moccii.sizing_path(ROOT, variant), path)
    shutil.copy(moccii_wiring.wiring_path(ROOT, "wide"), tmp_path)
    return path


def test_committed_sizing_takes_the_extracted_wiring():
    _, choices = moccii_size.load_choices(moccii.sizing_path(ROOT, "wide"), "wide")
    assert choices.wiring == 0
    assert choices.wiring_file == moccii_wiring.WIRING_NAME.format(variant="wide")
    assert len(choices.extracted) > 100


def test_allowance_beside_the_extracted_wiring_fails(tmp_path):
    path = sizing_copy(tmp_path)
    path.write_text(path.read_text().replace("x_wiring_ff      = 0 ", "x_wiring_ff      = 10"))
    with pytest.raises(SizingError, match="counts its wiring twice"):
        moccii_size.load_choices(path, "wide")


def test_extracted_wiring_of_the_paper_variant_fails(tmp_path):
    path = sizing_copy(tmp_path, "paper")
    text = path.read_text().replace("x_wiring_ff ", 'extracted_wiring = "moccii-wide.wiring.toml"\nx_wiring_ff ', 1)
    path.write_text(text)
    with pytest.raises(SizingError, match="needs the wide variant"):
        moccii_size.load_choices(path, "paper")


def test_missing_wiring_file_fails(tmp_path):
    path = sizing_copy(tmp_path)
    (tmp_path / moccii_wiring.WIRING_NAME.format(variant="wide")).unlink()
    with pytest.raises(SizingError, match="wiring file does not exist"):
        moccii_size.load_choices(path, "wide")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def project(tmp_path, pairs=None):
    """A project folder with the committed sizing, a wiring file and the case's extraction."""
    (tmp_path / "sizing").mkdir()
    shutil.copy(moccii.sizing_path(ROOT, "wide"), tmp_path / "sizing")
    moccii_wiring.write_wiring(moccii_wiring.wiring_path(tmp_path, "wide"), "wide", pairs or HAND, "top.spice", "test")
    extracted = tmp_path / moccii_wiring.EXTRACTED.format(variant="wide")
    extracted.parent.mkdir(parents=True)
    shutil.copy(TOP, extracted)
    return tmp_path


def test_check_passes_on_the_file_of_the_same_extraction(tmp_path, capsys):
    assert cli.main(["wiring", "moccii", "--variant", "wide", "--check", "--root", str(project(tmp_path))]) == 0
    assert "PASS wiring (wide)" in capsys.readouterr().out


def test_check_names_a_capacitor_that_moved(tmp_path, capsys):
    root = project(tmp_path, {**HAND, ("D1", "G"): 0.9})
    assert cli.main(["wiring", "moccii", "--variant", "wide", "--check", "--root", str(root)]) == 1
    output = capsys.readouterr().out
    assert "FAIL D1 to G: 0.9000 fF" in output and "0.8000 fF extracted" in output
    assert "1 capacitors differ" in output


def test_check_without_an_extraction_fails(tmp_path, capsys):
    root = project(tmp_path)
    (root / moccii_wiring.EXTRACTED.format(variant="wide")).unlink()
    assert cli.main(["wiring", "moccii", "--variant", "wide", "--check", "--root", str(root)]) == 1
    assert "does not exist" in capsys.readouterr().err
