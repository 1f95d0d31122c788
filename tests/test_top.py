# ---------------------------------------------------------------------------
# test_top.py  floorplan rules of the top cell
# ---------------------------------------------------------------------------

import copy

import pytest

from conftest import ROOT
from macro_conveyor.blocks import moccii
from macro_conveyor.layout import top
from macro_conveyor.layout.assemble import LayoutError


def sizing(variant):
    return moccii.load_sizing(moccii.sizing_path(ROOT, variant))


# ---------------------------------------------------------------------------
# Interleaving
# ---------------------------------------------------------------------------

def test_equal_devices_alternate():
    assert top.interleave({"A": 2, "B": 2}) == ["A", "B", "A", "B"]


@pytest.mark.parametrize("counts", [{"A": 6, "B": 2}, {"B": 2, "A": 6}], ids=["large first", "small first"])
def test_small_device_spreads_along_the_large_one(counts):
    sequence = top.interleave(counts)
    assert sorted(sequence) == ["A"] * 6 + ["B"] * 2
    positions = [index for index, name in enumerate(sequence) if name == "B"]
    assert positions[1] - positions[0] >= 3


def test_natural_order_of_device_names():
    assert sorted(["MPB10", "MPB2", "MPB1"], key=top.natural) == ["MPB1", "MPB2", "MPB10"]


# ---------------------------------------------------------------------------
# Devices of the top cell
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("variant", moccii.VARIANTS)
def test_top_devices_are_the_circuit_less_the_central_cells(variant):
    found = {device.name for device in top.top_devices(sizing(variant))}
    central = {device.name for cell in moccii.CELLS for device in moccii.topology(cell, variant).devices}
    assert found | central == set(moccii.circuit(variant))
    assert not found & central


def test_device_unknown_to_the_circuit_fails():
    extra = copy.deepcopy(sizing("paper"))
    extra.devices["MXX1"] = extra.devices["MGP"]
    with pytest.raises(LayoutError, match="MXX1 are not devices of the paper circuit"):
        top.top_devices(extra)


def test_device_without_size_fails():
    lacking = copy.deepcopy(sizing("paper"))
    del lacking.devices["MGP"]
    with pytest.raises(LayoutError, match="device MGP has no size"):
        top.top_devices(lacking)
