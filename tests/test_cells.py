# ---------------------------------------------------------------------------
# test_cells.py  schematic netlists and variant separation
# ---------------------------------------------------------------------------

import re

from conftest import ROOT
from macro_conveyor import netlist
from macro_conveyor.blocks import moccii
from macro_conveyor.layout import check


def devices_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def test_committed_netlists_equal_generated_ones():
    for variant in moccii.VARIANTS:
        sizing = moccii.load_sizing(moccii.sizing_path(ROOT, variant))
        for cell in moccii.CELLS:
            committed = (ROOT / "cells" / variant / f"{cell}.spice").read_text()
            assert committed == netlist.cell_netlist(sizing, cell), f"{variant} {cell} is stale"


def test_netlist_widths_and_ports():
    sizing = moccii.load_sizing(moccii.sizing_path(ROOT, "wide"))
    text = netlist.cell_netlist(sizing, "moccii_mn_array")
    assert ".subckt moccii_mn_array X ZP ZM1 ZM2 G VB VC S VSS" in text
    found = devices_of(text)
    assert found["XMC1"][:5] == ["XMC1", "X", "VC", "D1", "VSS"]
    assert found["XMN1"][:5] == ["XMN1", "D1", "G", "S", "VSS"]
    size = sizing.devices["MN1"]
    assert f"W={size.width:g}" in found["XMN1"] and f"L={size.length:g}" in found["XMN1"]
    assert f"nf={size.fingers}" in found["XMN1"]


def test_netlist_has_no_multiplier_and_says_it_is_generated():
    for variant in moccii.VARIANTS:
        sizing = moccii.load_sizing(moccii.sizing_path(ROOT, variant))
        for cell in moccii.CELLS:
            text = netlist.cell_netlist(sizing, cell)
            assert not re.search(r"\bm\s*=", text)
            assert "written by macro-conveyor" in text.splitlines()[1]


# ---------------------------------------------------------------------------
# Variant separation, design review finding 2.3
# ---------------------------------------------------------------------------

def test_variants_build_into_separate_paths(built):
    for kind, pattern in (("netlist", "cells/{variant}/{cell}.spice"), ("layout", "build/{variant}/gds/{cell}.gds")):
        for cell in moccii.CELLS:
            paths = {built / pattern.format(variant=variant, cell=cell) for variant in moccii.VARIANTS}
            assert len(paths) == 2, kind
            assert all(path.is_file() for path in paths), kind


def test_paper_array_holds_no_cascode(built):
    text = (built / "cells" / "paper" / "moccii_mn_array.spice").read_text()
    assert not any(name.startswith("XMC") for name in devices_of(text))
    extracted = check.extract(built / "build" / "paper" / "gds" / "moccii_mn_array.gds")
    topology = moccii.topology("moccii_mn_array", "paper")
    names = {finger.name for finger in check.name_fingers(extracted["fingers"], topology)}
    assert names == {"dummy", "MN1", "MN2", "MN3", "MN4"}


def test_wide_array_holds_its_cascodes(built):
    text = (built / "cells" / "wide" / "moccii_mn_array.spice").read_text()
    assert {"XMC1", "XMC2", "XMC3", "XMC4"} <= set(devices_of(text))
