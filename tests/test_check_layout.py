# ---------------------------------------------------------------------------
# test_check_layout.py  own layout check on clean and damaged cells
# ---------------------------------------------------------------------------

import copy
import dataclasses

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


def in_cell(name, change):
    """CHANGE applied to the cell NAME below the top cell."""
    def apply(layout, top):
        change(layout, layout.cell(name))
    return apply


def remove_via2(net, cell):
    """Deletes the via2 that joins CELL's exit to the met3 trunk labelled NET."""
    def change(layout, top):
        labels = [shape.text for shape in top.shapes(layout.layer(*R.MET3_PIN)).each(db.Shapes.STexts)]
        x = next(label.x for label in labels if label.string == net)
        placed = next(instance.bbox() for instance in top.each_inst() if instance.cell.name == cell)
        shapes = top.shapes(layout.layer(*R.VIA2))
        found = [shape for shape in shapes.each()
                 if shape.bbox().center().x == x and placed.bottom <= shape.bbox().center().y <= placed.top]
        assert len(found) == 1, found
        shapes.erase(found[0])
    return change


def copy_unit_outside(layout, cell):
    """Adds a copy of the cell's leftmost unit 2 um left of the cell's ring."""
    instance = min(cell.each_inst(), key=lambda item: item.bbox().left)
    shift = cell.bbox().left - 2000 - instance.bbox().right
    cell.insert(db.CellInstArray(instance.cell_index, db.Trans(shift, 0) * instance.trans))


def remove_top_via1(layout, top):
    """Deletes the via1 that ties the outer ring to the VSS trunk."""
    shapes = top.shapes(layout.layer(*R.VIA1))
    assert shapes.size() == 1
    shapes.clear()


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
# Top cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("variant", moccii.VARIANTS)
def test_clean_top_passes(built, variant):
    assert check.check_top(gds(built, variant, moccii.TOP), sizing(built, variant)) == []


@pytest.mark.parametrize("cell", moccii.CELLS)
def test_central_cell_inside_top_passes(built, cell):
    path = gds(built, "wide", moccii.TOP)
    assert check.check_cell(path, sizing(built, "wide"), cell, by_name=True) == []


def test_central_cell_missing_from_file_fails(built):
    with pytest.raises(check.CheckError, match="no cell moccii_mn_array"):
        check.check_cell(gds(built, "paper", "moccii_oa_pair"), sizing(built, "paper"), "moccii_mn_array",
                         by_name=True)


def test_removed_dummy_of_central_cell_inside_top_fails(built, tmp_path):
    change = in_cell("moccii_oa_pair", remove_left_dummy)
    path = damaged(gds(built, "paper", moccii.TOP), tmp_path / "moccii.gds", change)
    faults = check.check_top(path, sizing(built, "paper"))
    assert any(fault.startswith("moccii: moccii_oa_pair: row 1 has 2 dummy fingers at its left end")
               for fault in faults), faults


@pytest.mark.parametrize("pair", [R.TAP, R.LI], ids=["tap", "li"])
def test_cut_outer_ring_side_fails(built, tmp_path, pair):
    path = damaged(gds(built, "wide", moccii.TOP), tmp_path / "moccii.gds", cut_left_side(pair))
    faults = check.check_top(path, sizing(built, "wide"))
    assert "moccii: no closed p-tap ring of tap and li surrounds every device" in faults


def test_outer_ring_off_vss_fails(built, tmp_path):
    path = damaged(gds(built, "paper", moccii.TOP), tmp_path / "moccii.gds", remove_top_via1)
    faults = check.check_top(path, sizing(built, "paper"))
    assert any(fault.startswith("moccii: the outer guard ring is on $") for fault in faults), faults


@pytest.mark.parametrize("block, kind", [("moccii_pmos", "n-tap"), ("moccii_nmos", "p-tap")])
def test_cut_block_ring_side_fails(built, tmp_path, block, kind):
    change = in_cell(block, cut_left_side(R.TAP))
    path = damaged(gds(built, "paper", moccii.TOP), tmp_path / "moccii.gds", change)
    faults = check.check_top(path, sizing(built, "paper"))
    assert f"moccii: {block}: no closed {kind} ring of tap and li surrounds the devices" in faults


def test_unit_outside_block_ring_fails(built, tmp_path):
    change = in_cell("moccii_nmos", copy_unit_outside)
    path = damaged(gds(built, "paper", moccii.TOP), tmp_path / "moccii.gds", change)
    faults = check.check_top(path, sizing(built, "paper"))
    assert "moccii: moccii_nmos: no closed p-tap ring of tap and li surrounds the devices" in faults


def test_block_ring_off_its_net_fails(built, tmp_path):
    change = remove_via2("VDD", "moccii_pmos")
    path = damaged(gds(built, "paper", moccii.TOP), tmp_path / "moccii.gds", change)
    faults = check.check_top(path, sizing(built, "paper"))
    assert "moccii: moccii_pmos: the guard ring is not on net VDD alone" in faults


@pytest.mark.parametrize("block", ["moccii_pmos", "moccii_nmos"])
def test_removed_block_dummy_fails(built, tmp_path, block):
    change = in_cell(block, remove_left_dummy)
    path = damaged(gds(built, "paper", moccii.TOP), tmp_path / "moccii.gds", change)
    faults = check.check_top(path, sizing(built, "paper"))
    assert f"moccii: {block} row 1 has 0 dummy fingers at its left end, the sizing asks for 2" in faults


def test_one_top_dummy_more_than_drawn_fails(built):
    asked = sizing(built, "wide")
    asked.top_dummies += 1
    faults = check.check_top(gds(built, "wide", moccii.TOP), asked)
    for block in ("moccii_pmos", "moccii_nmos"):
        assert f"moccii: {block} row 1 has 2 dummy fingers at its right end, the sizing asks for 4" in faults


def test_one_unit_more_than_drawn_fails(built):
    asked = sizing(built, "paper")
    size = asked.devices["MPB9"]
    asked.devices["MPB9"] = dataclasses.replace(size, fingers=size.fingers + 2)
    faults = check.check_top(gds(built, "paper", moccii.TOP), asked)
    assert faults == [f"moccii: MPB9 has {size.fingers} fingers, the sizing asks for {size.fingers + 2}"]


def test_split_net_fails(built, tmp_path):
    change = remove_via2("X", "moccii_mn_array")
    path = damaged(gds(built, "paper", moccii.TOP), tmp_path / "moccii.gds", change)
    faults = check.check_top(path, sizing(built, "paper"))
    assert "moccii: net X falls into 2 unconnected pieces" in faults


def test_block_cut_from_its_input_fails(built, tmp_path):
    change = remove_via2("IBIAS", "moccii_nmos")
    path = damaged(gds(built, "paper", moccii.TOP), tmp_path / "moccii.gds", change)
    faults = check.check_top(path, sizing(built, "paper"))
    assert any("transistors fit no device and are no tied-off dummy" in fault for fault in faults), faults


def test_missing_top_gds_fails(built, tmp_path):
    with pytest.raises(check.CheckError, match="does not exist"):
        check.check_top(tmp_path / "absent.gds", sizing(built, "paper"))


def test_garbled_top_gds_fails(built, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(gds(built, "paper", moccii.TOP).read_bytes()[:5000])
    with pytest.raises(check.CheckError, match="not a readable GDS"):
        check.check_top(path, sizing(built, "paper"))


def test_command_line_fails_on_garbled_top_gds(built, tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    status = cli.main(["check-layout", "moccii", "--variant", "paper", "--root", str(built),
                       "--cell", "moccii", "--gds", str(path)])
    assert status == 1
    assert "FAIL moccii: cannot be checked" in capsys.readouterr().out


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
    out = capsys.readouterr().out
    assert out.count("PASS") == 3
    assert "PASS moccii (wide)" in out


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


def test_dummy_with_its_gate_off_the_ring_is_not_counted():
    def finger(x, gate, channel):
        return check.Finger(x, 0, gate, channel)

    row = [finger(0, "VDD", ("VDD", "VDD")), finger(1, "VDD", ("VDD", "VDD")),
           finger(2, "PB", ("P1", "VDD")), finger(3, "PB", ("P1", "VDD")),
           finger(4, "$3", ("VDD", "VDD")), finger(5, "VDD", ("VDD", "VDD"))]
    assert check.end_dummies(row, "VDD") == (2, 1)


# ---------------------------------------------------------------------------
# Rings with several holes
# ---------------------------------------------------------------------------

def strip_ring():
    """A ring of 100 by 100 with a strip across its middle, so two holes."""
    holes = db.Region(db.Box(10, 10, 90, 45)) + db.Region(db.Box(10, 55, 90, 90))
    return db.Region(db.Box(0, 0, 100, 100)) - holes


def test_ring_holds_gates_in_either_hole():
    gates = db.Region(db.Box(20, 20, 30, 30)) + db.Region(db.Box(20, 70, 30, 80))
    assert check.ring_around(strip_ring().merged(), gates) is not None


def test_gate_under_the_strip_is_outside_the_ring():
    gates = db.Region(db.Box(20, 20, 30, 30)) + db.Region(db.Box(20, 44, 30, 56))
    assert check.ring_around(strip_ring().merged(), gates) is None
