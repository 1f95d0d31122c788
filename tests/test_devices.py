# ---------------------------------------------------------------------------
# test_devices.py  unit device generation and kit paths
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest

from macro_conveyor import kit
from macro_conveyor.blocks.moccii import DeviceSize
from macro_conveyor.layout import devices

SIZE = DeviceSize("nfet_01v8", 2.0, 0.5, 4)


def test_unit_name_carries_type_width_and_length():
    assert devices.unit_name(SIZE) == "unit_nfet_01v8_w2p00_l0p50"


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(devices.DeviceError, match="not on PATH"):
        devices.draw_units([SIZE], tmp_path / "units")


def test_finger_width_off_the_grid_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="finger width 2.5 um is not one the generator draws"):
        devices.draw_units([DeviceSize("nfet_01v8", 2.5, 0.5, 4)], tmp_path / "units")


def test_unit_shorter_than_the_generator_limit_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="L = 0.25 um is under the 0.26 um"):
        devices.draw_units([DeviceSize("pfet_01v8", 5.0, 0.25, 4)], tmp_path / "units")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="not set"):
        kit.magic_rc()


def test_kit_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.magic_rc()


def test_unknown_device_has_no_model():
    with pytest.raises(kit.KitError):
        kit.model_name("nokit_nfet")


def test_drawn_unit_has_two_fingers(tmp_path):
    paths = devices.draw_units([SIZE], tmp_path)
    layout = db.Layout()
    layout.read(str(paths[devices.unit_name(SIZE)]))
    gates = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(65, 20))) & \
        db.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(66, 20)))
    assert gates.count() == 2
    assert {round(box.width() / 1000, 3) for box in (polygon.bbox() for polygon in gates.each())} == {0.5}
