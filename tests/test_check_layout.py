# ---------------------------------------------------------------------------
# test_check_layout.py  own layout check on clean and damaged cells
# ---------------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from macro_conveyor import cli
from macro_conveyor.blocks import moccii
from macro_conveyor.layout import assemble, check, devices
from macro_conveyor.layout import rules as R


def gds(root, variant, cell):
    return root / "build" / variant / "gds" / f"{cell}.gds"


def sizing(root, variant):
    return moccii.load_sizing(moccii.sizing_path(root, variant))


def damaged(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cells()[0])
    layout.write(str(target))
    return target


def remove_left_dummy(layout, top):
    """Deletes the leftmost unit of the top row, which the plan makes a dummy."""
    instances = list(top.each_inst())
    highest = max(instance.bbox().center().y for instance in instances)
    row = [instance for instance in instances if abs(instance.bbox().center().y - highest) < 1000]
    top.erase(min(row, key=lambda instance: instance.bbox().left))


def cut_left_side(pair):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*pair))
        ring = db.Region(top.shapes(layout.layer(*R.TAP))).bbox()
        middle = ring.center().y
        cut = db.Box(ring.left - 100, middle - 500, ring.left + 1000, middle + 500)
        kept = db.Region(shapes) - db.Region(cut)
        shapes.clear()
        shapes.insert(kept)
    return change


# ---------------------------------------------------------------------------
# Clean cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("variant", moccii.VARIANTS)
@pytest.mark.parametrize("cell", moccii.CELLS)
def test_clean_cell_passes(built, variant, cell):
    assert check.check_cell(gds(built, variant, cell), sizing(built, variant), cell) == []


def test_wide_array_names_every_finger(built):
    extracted = check.extract(gds(built, "wide", "moccii_mn_array"))
    topology = moccii.topology("moccii_mn_array", "wide")
    names = {finger.name for finger in check.name_fingers(extracted["fingers"], topology)}
    assert names == {"dummy", "MN1", "MN2", "MN3", "MN4", "MC1", "MC2", "MC3", "MC4"}


# ---------------------------------------------------------------------------
# Damaged cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", moccii.CELLS)
def test_removed_dummy_fails(built, tmp_path, cell):
    path = damaged(gds(built, "paper", cell), tmp_path / f"{cell}.gds", remove_left_dummy)
    faults = check.check_cell(path, sizing(built, "paper"), cell)
    assert any("dummy fingers at its left end" in fault for fault in faults), faults


def test_one_dummy_more_than_drawn_fails(built):
    asked = sizing(built, "paper")
    asked.placements["moccii_oa_pair"].dummies = 3
    faults = check.check_cell(gds(built, "paper", "moccii_oa_pair"), asked, "moccii_oa_pair")
    assert any("4 dummy fingers at its left end, the sizing asks for 6" in fault for fault in faults), faults


@pytest.mark.parametrize("pair", [R.TAP, R.LI], ids=["tap", "li"])
@pytest.mark.parametrize("cell", moccii.CELLS)
def test_cut_ring_side_fails(built, tmp_path, cell, pair):
    path = damaged(gds(built, "wide", cell), tmp_path / f"{cell}.gds", cut_left_side(pair))
    faults = check.check_cell(path, sizing(built, "wide"), cell)
    assert any("no closed" in fault for fault in faults), faults


def test_ring_without_its_label_fails(built, tmp_path):
    def unlabel(layout, top):
        top.shapes(layout.layer(*R.MET1_PIN)).clear()

    path = damaged(gds(built, "paper", "moccii_mn_array"), tmp_path / "unlabelled.gds", unlabel)
    faults = check.check_cell(path, sizing(built, "paper"), "moccii_mn_array")
    assert "moccii_mn_array: the guard ring is not on net VSS" in faults


def test_pair_order_abab_fails(built, tmp_path):
    planned = sizing(built, "paper")
    swapped = copy.deepcopy(planned)
    rows = planned.placements["moccii_oa_pair"].rows
    assert rows[0].startswith("ABBA")
    swapped.placements["moccii_oa_pair"].rows = ["ABAB" + rows[0][4:]] + rows[1:]
    size = planned.devices["MOA1"]
    name = devices.unit_name(size)
    units = {name: built / "build" / "paper" / "units" / "moccii_oa_pair" / f"{name}.gds"}
    path = assemble.draw_cell(swapped, "moccii_oa_pair", units, tmp_path / "moccii_oa_pair.gds")
    faults = check.check_cell(path, planned, "moccii_oa_pair")

    def order(row):
        names = {"A": "MOA1", "B": "MOA2"}
        return " ".join(names[letter] for letter in row for _ in range(2))

    assert faults == [f"moccii_oa_pair: row 1 order {order('ABAB' + rows[0][4:])}, planned {order(rows[0])}"]


# ---------------------------------------------------------------------------
# Unreadable input
# ---------------------------------------------------------------------------

def test_missing_gds_fails(built, tmp_path):
    with pytest.raises(check.CheckError, match="does not exist"):
        check.check_cell(tmp_path / "absent.gds", sizing(built, "paper"), "moccii_oa_pair")


def test_garbled_gds_fails(built, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(gds(built, "paper", "moccii_oa_pair").read_bytes()[:700])
    with pytest.raises(check.CheckError, match="not a readable GDS"):
        check.check_cell(path, sizing(built, "paper"), "moccii_oa_pair")


def test_command_line_fails_on_garbled_gds(built, tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    status = cli.main(["check-layout", "moccii", "--variant", "paper", "--root", str(built),
                       "--cell", "moccii_oa_pair", "--gds", str(path)])
    assert status == 1
    assert "cannot be checked" in capsys.readouterr().out


def test_command_line_passes_clean_cells(built, capsys):
    status = cli.main(["check-layout", "moccii", "--variant", "wide", "--root", str(built)])
    assert status == 0
    assert capsys.readouterr().out.count("PASS") == 2


# ---------------------------------------------------------------------------
# Naming from nets
# ---------------------------------------------------------------------------

def wide_fingers():
    return [
        check.Finger(0, 0, "G", ("$7", "S")),
        check.Finger(1, 0, "G", ("$8", "S")),
        check.Finger(0, 9, "VC", ("$7", "X")),
        check.Finger(1, 9, "VC", ("$8", "ZP")),
        check.Finger(2, 9, "VSS", ("VSS", "VSS")),
    ]


@pytest.mark.parametrize("reverse", [False, True], ids=["mirror_first", "cascode_first"])
def test_unlabelled_nets_are_inferred_in_either_order(reverse):
    topology = moccii.topology("moccii_mn_array", "wide")
    fingers = wide_fingers()[::-1] if reverse else wide_fingers()
    names = {(finger.x, finger.y): finger.name for finger in check.name_fingers(fingers, topology)}
    assert names == {(0, 0): "MN1", (1, 0): "MN2", (0, 9): "MC1", (1, 9): "MC2", (2, 9): "dummy"}


def test_mirror_without_its_cascode_stays_unnamed():
    topology = moccii.topology("moccii_mn_array", "wide")
    fingers = [finger for finger in wide_fingers() if finger.gate != "VC"]
    names = [finger.name for finger in check.name_fingers(fingers, topology)]
    assert names == ["", "", "dummy"]


def test_dummy_with_its_gate_off_the_ring_is_no_dummy():
    topology = moccii.topology("moccii_oa_pair", "paper")
    fingers = check.name_fingers([check.Finger(0, 0, "$3", ("TAIL", "TAIL"))], topology)
    assert fingers[0].name == ""
