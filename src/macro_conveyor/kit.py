# ---------------------------------------------------------------------------
# kit.py  sky130A paths, devices and their limits
# ---------------------------------------------------------------------------

import os
from pathlib import Path

KIT_NAME = "sky130A"

# Devices a block may use, with the kit's smallest drawn sizes in um.
DEVICES = {
    "nfet_01v8": {"polarity": "n", "min_width": 0.42, "min_length": 0.15},
    "pfet_01v8": {"polarity": "p", "min_width": 0.42, "min_length": 0.15},
}


class KitError(Exception):
    """The kit or one of its files is not where the flow expects it."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def magic_rc():
    path = pdk_root() / "libs.tech" / "magic" / f"{KIT_NAME}.magicrc"
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    return path


def model_name(device_type):
    if device_type not in DEVICES:
        raise KitError(f"device {device_type} is not one this flow uses")
    return f"sky130_fd_pr__{device_type}"
