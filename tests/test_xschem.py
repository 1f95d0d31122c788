# ---------------------------------------------------------------------------
# test_xschem.py  schematics of the MOCCII and their xschem netlists
# ---------------------------------------------------------------------------

import re

import pytest

from conftest import ROOT
from macro_conveyor import kit, xschem
from macro_conveyor.blocks import moccii


def subcircuits(text):
    """Each .subckt of a netlist: its ports and its instance lines, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(words)
    return found


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


@pytest.mark.parametrize("variant", moccii.VARIANTS)
def test_committed_schematics_and_netlist_equal_generated_ones(built, variant):
    for path in sorted((ROOT / "xschem" / variant).iterdir()):
        assert (built / "xschem" / variant / path.name).read_text() == path.read_text(), f"{path} is stale"
    committed = (ROOT / "cells" / variant / "moccii.spice").read_text()
    assert (built / "cells" / variant / "moccii.spice").read_text() == committed


@pytest.mark.parametrize("variant", moccii.VARIANTS)
def test_netlist_holds_every_sized_device_once(variant):
    sizing = moccii.load_sizing(moccii.sizing_path(ROOT, variant))
    cells = subcircuits((ROOT / "cells" / variant / "moccii.spice").read_text())
    assert cells["moccii"]["ports"] == list(moccii.PORTS)

    # Every transistor of the circuit, at its sized W, L and finger count
    seen = {}
    for cell in cells.values():
        for words in cell["lines"]:
            if words[0].startswith("XM"):
                seen.setdefault(words[0][1:], []).append(parameters(words))
    assert sorted(seen) == sorted(moccii.circuit(variant))
    for name, found in seen.items():
        size = sizing.devices[name]
        assert len(found) == 1, name
        assert float(found[0]["W"]) == pytest.approx(size.width)
        assert float(found[0]["L"]) == pytest.approx(size.length)
        assert int(found[0]["nf"]) == size.fingers

    # CCOMP at its placement and side, top plate first
    placement = sizing.compensation["placement"]
    [capacitor] = [words for words in cells["moccii"]["lines"] if words[0] == "XCCOMP"]
    assert capacitor[1:3] == (["X", "G"] if placement == "miller" else ["G", "VSS"])
    assert float(parameters(capacitor)["W"]) == pytest.approx(sizing.compensation["sides"][placement])


@pytest.mark.parametrize("variant", moccii.VARIANTS)
def test_own_cells_carry_no_multiplier_and_only_kit_devices(variant):
    cells = subcircuits((ROOT / "cells" / variant / "moccii.spice").read_text())
    models = {f"sky130_fd_pr__{name}" for name in ("nfet_01v8", "pfet_01v8", "cap_mim_m3_1")}
    for cell in cells.values():
        for words in cell["lines"]:
            if words[-1] in cells:
                assert not any(re.match(r"m=", word, re.IGNORECASE) for word in words), words[0]
            else:
                assert any(word in models for word in words), words[0]


def test_miller_ccomp_keeps_its_bottom_plate_off_x():
    assert moccii.ccomp_plates("miller") == ("X", "G")
    assert moccii.ccomp_plates("ground") == ("G", "VSS")
    with pytest.raises(moccii.SizingError, match="neither miller nor ground"):
        moccii.ccomp_plates("floating")


def test_central_cell_ports_map_to_the_circuit_nets():
    assert moccii.port_nets("wide", "moccii_oa_pair") == {"MIRROR": "FN1", "X": "X", "TAIL": "TAILP",
                                                           "G": "FN2", "Y": "Y"}
    assert moccii.port_nets("paper", "moccii_oa_pair")["MIRROR"] == "MIRROR"


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(xschem.SchematicError, match="xschem is not on PATH"):
        xschem.netlist(ROOT, "wide")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(xschem.SchematicError, match="does not exist"):
        xschem.netlist(tmp_path, "wide")


def test_sizing_without_compensation_fails():
    sizing = moccii.load_sizing(moccii.sizing_path(ROOT, "wide"))
    sizing.compensation = {}
    with pytest.raises(xschem.SchematicError, match="no \\[compensation\\]"):
        xschem.top_text(sizing, "test")
