# ---------------------------------------------------------------------------
# devices.py  runs Magic's generators for the unit devices
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

from macro_conveyor import kit
from macro_conveyor.kit import FINGER_WIDTHS, SHORTEST_LENGTH

SCRIPT = Path(__file__).with_name("devices.tcl")
CAPACITOR_SCRIPT = Path(__file__).with_name("capacitor.tcl")
UNIT_FINGERS = 2


class DeviceError(Exception):
    """Magic did not draw a unit device."""


def unit_name(size):
    width = f"{size.finger_width:.2f}".replace(".", "p")
    length = f"{size.length:.2f}".replace(".", "p")
    return f"unit_{size.type}_w{width}_l{length}"


def draw_units(sizes, out_dir):
    """Draws one two-finger unit for each distinct size; returns name to GDS path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    units = {unit_name(size): size for size in sizes}
    for size in units.values():
        if size.length < SHORTEST_LENGTH:
            raise DeviceError(f"L = {size.length:g} um is under the {SHORTEST_LENGTH:g} um at which the "
                              "generator's units keep their gate contacts on top")
        if size.finger_width not in FINGER_WIDTHS:
            raise DeviceError(f"finger width {size.finger_width:g} um is not one the generator draws "
                              f"({', '.join(f'{width:g}' for width in FINGER_WIDTHS)})")
    entries = " ".join(f"{{{name} {size.type} {size.finger_width} {size.length} {UNIT_FINGERS}}}"
                       for name, size in sorted(units.items()))
    driver = f"set out_dir {{{out_dir.resolve()}}}\nset devices {{{entries}}}\nsource {{{SCRIPT}}}\n"

    # One Magic run draws every unit of the cell.
    result = _magic(driver, out_dir)
    paths = {}
    for name in units:
        path = out_dir / f"{name}.gds"
        if f"drawn {name}" not in result.stdout or not path.is_file():
            raise DeviceError(f"Magic did not draw {name}; see {out_dir / 'magic.log'}")
        paths[name] = path
    return paths


def draw_capacitor(name, side, out_dir):
    """Draws a square cap_mim_m3_1 of SIDE um; returns its GDS path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    if side <= 0:
        raise DeviceError(f"{name}: side {side:g} um is not positive")
    driver = (f"set out_dir {{{out_dir.resolve()}}}\nset name {name}\nset side {side:g}\n"
              f"source {{{CAPACITOR_SCRIPT}}}\n")
    result = _magic(driver, out_dir)
    path = out_dir / f"{name}.gds"
    if f"drawn {name}" not in result.stdout or not path.is_file():
        raise DeviceError(f"Magic did not draw {name}; see {out_dir / 'magic.log'}")
    return path


def _magic(driver, out_dir):
    magic = shutil.which("magic")
    if magic is None:
        raise DeviceError("magic is not on PATH")
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc())],
                            input=driver, capture_output=True, text=True, cwd=out_dir, timeout=600)
    (out_dir / "magic.log").write_text(result.stdout + result.stderr)
    return result
