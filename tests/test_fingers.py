# ---------------------------------------------------------------------------
# test_fingers.py  parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

import pytest

from conftest import ROOT
from macro_conveyor import fingers, spice

CASES = ROOT / "tests" / "cases" / "fingers"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def test_parallel_fingers_become_one_device_with_their_sum():
    text, before, after = fingers.merge_fingers((CASES / "parallel.spice").read_text())
    assert (before, after) == (6, 3)
    found = {tuple(words[1:5]) + (words[-2],): words for words in devices(text)}

    # Three fingers of L = 0.5 um, one written with source and drain swapped
    short = found[("VSS", "Y", "X", "VSS", "l=0.5")]
    assert "w=6" in short and "nf=3" in short
    assert "ad=1.74" in short and "as=0.87" in short and "pd=13.74" in short and "ps=6.87" in short

    # A finger of another length stays apart
    assert "nf=1" in found[("VSS", "Y", "X", "VSS", "l=1")]
    assert "nf=2" in found[("VDD", "IBIAS", "ZP", "VDD", "l=1")]
    assert "Cw0 X VSS 1.2f" in text


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_merge_does_not_depend_on_the_order_of_fingers(order):
    lines = (CASES / "parallel.spice").read_text().splitlines()
    head, body, tail = lines[:4], lines[4:-2], lines[-2:]
    if order == "reversed":
        body = body[:4][::-1] + body[4:]
    text, _, _ = fingers.merge_fingers("\n".join(head + body + tail) + "\n")
    short = [words for words in devices(text) if words[-2] == "l=0.5"][0]
    assert "w=6" in short and "ad=1.74" in short


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

def test_merged_netlist_draws_the_same_currents(header, tmp_path):
    source = (CASES / "parallel.spice").read_text()
    merged, _, _ = fingers.merge_fingers(source)
    currents = []
    for name, netlist in (("fingers", source), ("merged", merged)):
        (tmp_path / f"{name}.spice").write_text(netlist)
        deck = "\n".join([f"* {name}", f".include {header}", f".include {tmp_path / name}.spice",
                          "Vdd vdd 0 1.8", "Vx x 0 0.9", "Vy y 0 0.9", "Vb ibias 0 0.8", "Vz zp 0 0.9",
                          "Xdut vdd 0 ibias y x zp zm1 zm2 moccii", ".control", "op",
                          "let ix_ua = -i(vx) * 1e6", "let iz_ua = i(vz) * 1e6", "print ix_ua iz_ua",
                          ".endc", ".end", ""])
        currents.append(spice.parse_values(spice.run(deck, tmp_path / name)))
    assert currents[0]["ix_ua"] > 10
    for key in ("ix_ua", "iz_ua"):
        assert currents[1][key] == pytest.approx(currents[0][key], rel=1e-5)


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_garbled_width_fails():
    with pytest.raises(fingers.MergeError, match="w=2l is not a number"):
        fingers.merge_fingers((CASES / "garbled.spice").read_text())


def test_missing_cell_fails():
    with pytest.raises(fingers.MergeError, match="no subcircuit moccii"):
        fingers.merge_fingers(".subckt other A\n.ends other\n")


def test_other_cell_beside_fails():
    text = (CASES / "parallel.spice").read_text() + ".subckt other A\n.ends other\n"
    with pytest.raises(fingers.MergeError, match="not flat"):
        fingers.merge_fingers(text)


def test_own_subcircuit_instance_fails():
    text = ".subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2\nX0 X Y VSS VSS own_cell w=1 l=1\n.ends moccii\n"
    with pytest.raises(fingers.MergeError, match="not a kit device"):
        fingers.merge_fingers(text)


def test_missing_length_fails():
    text = ".subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2\nX0 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=1\n.ends moccii\n"
    with pytest.raises(fingers.MergeError, match="has no l"):
        fingers.merge_fingers(text)


def test_unknown_parameter_fails():
    text = (".subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2\n"
            "X0 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2\n.ends moccii\n")
    with pytest.raises(fingers.MergeError, match="mult is none of"):
        fingers.merge_fingers(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(fingers.MergeError, match="does not exist"):
        fingers.write_merged(tmp_path / "absent.spice", tmp_path / "out.spice", "test")
