# ---------------------------------------------------------------------------
# kit.py  sky130A paths, devices, corners and simulator options
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

KIT_NAME = "sky130A"

# Process and temperature pairs of the nine corners. Supply voltage changes
# no device, so the tables need these five pairs only.
PROCESS_TEMPERATURES = (
    ("tt",   27),
    ("ss",  -40),
    ("ss",  125),
    ("ff",  -40),
    ("ff",  125),
)

# Every deck sets wnflag=1. Without it ngspice picks the model bin by the
# total width while BSIM4 evaluates each finger at W/nf, so a multi-finger
# device runs on a bin that was never fitted for its finger width.
SIMULATOR_OPTIONS = ".option wnflag=1"

# Lines of the run folder's .spiceinit, as the kit's spinit asks.
SIMULATOR_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

# Devices a block may use, with the kit's smallest drawn sizes in um.
DEVICES = {
    "nfet_01v8": {"polarity": "n", "min_width": 0.42, "min_length": 0.15},
    "pfet_01v8": {"polarity": "p", "min_width": 0.42, "min_length": 0.15},
}

# Finger widths in um that the layout generator draws; the gm/ID tables hold each.
FINGER_WIDTHS = (0.5, 1.0, 2.0, 5.0)

# Below this length Magic interleaves the gate contacts of a two-finger unit,
# top and bottom, and the bottom ones would meet the source and drain wires.
SHORTEST_LENGTH = 0.26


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


def check_kit(name):
    """Fails unless NAME is the kit this flow uses and it is installed."""
    if name != KIT_NAME:
        raise KitError(f"kit {name} is not one this flow uses; expected {KIT_NAME}")
    return pdk_root()


def pair_name(process, temperature):
    """Name of a process and temperature pair, as tt_27C or ss_m40C."""
    if (process, temperature) not in PROCESS_TEMPERATURES:
        raise KitError(f"no corner has process {process} at {temperature} C")
    sign = "m" if temperature < 0 else ""
    return f"{process}_{sign}{abs(temperature)}C"


def parse_pair(name):
    """Process and temperature of a pair name such as ss_m40C."""
    for process, temperature in PROCESS_TEMPERATURES:
        if pair_name(process, temperature) == name:
            return process, temperature
    known = ", ".join(pair_name(*pair) for pair in PROCESS_TEMPERATURES)
    raise KitError(f"unknown process and temperature pair {name}; expected one of {known}")


def model_library(process, mismatch=False):
    """The .lib line that loads the kit's models at PROCESS.

    With MISMATCH the typical models draw each device's own threshold shift.
    """
    if process not in {pair[0] for pair in PROCESS_TEMPERATURES}:
        raise KitError(f"process {process} is not one of the corners")
    if mismatch and process != "tt":
        raise KitError("the kit draws mismatch on its typical models only")
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    return f".lib {path} {process}{'_mm' if mismatch else ''}"


def mismatch_vth(device_type):
    """The kit's threshold matching constant of one device, in V·um.

    The kit draws each device's threshold shift with σ = constant / sqrt(W·L),
    W and L in um, so a pair's difference has √2 times that.
    """
    name = model_name(device_type)
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    pattern = re.compile(rf"sw_mm_vth0_{re.escape(name)}\s*=\s*([0-9.eE+-]+)")
    match = pattern.search(path.read_text())
    if not match:
        raise KitError(f"{path} gives no threshold matching constant of {name}")
    return float(match.group(1))


# Rescap files of the kit by the capacitance corner of the specification.
CAP_CORNERS = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def _parameter(path, name):
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)(u?)", path.read_text())
    if not match:
        raise KitError(f"{path} gives no {name}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def mim_capacitance(side, cap="typical"):
    """Capacitance in F of a square cap_mim_m3_1 of SIDE um at a capacitance corner."""
    if cap not in CAP_CORNERS:
        raise KitError(f"capacitance corner {cap} is not one of {', '.join(CAP_CORNERS)}")
    rescap = pdk_root() / "libs.tech" / "combined" / "rescap"
    area = _parameter(rescap / f"{CAP_CORNERS[cap]}__lin.spice", "camimc")
    perimeter = _parameter(rescap / f"{CAP_CORNERS[cap]}__lin.spice", "cpmimc")
    shrink = (_parameter(pdk_root() / "libs.tech" / "combined" / "continuous" / "models_resistors.spice", "m3_dw") +
              _parameter(rescap / f"{CAP_CORNERS[cap]}.spice", "tol_m3")) * 1e6
    drawn = side + shrink
    return area * drawn * drawn + perimeter * 4 * drawn
