# ---------------------------------------------------------------------------
# moccii.py  topology and sizing file of the MOCCII
# ---------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from macro_conveyor import kit
from macro_conveyor.gmid import LENGTHS, TOLERANCE
from macro_conveyor.kit import FINGER_WIDTHS

VARIANTS = ("paper", "wide")
CELLS = ("moccii_mn_array", "moccii_oa_pair")
TOP = "moccii"

# Every femtofarad on X costs output bandwidth (architecture, section 2.6).
SHORT_NET = "X"


def ccomp_plates(placement):
    """Top and bottom plate nets of CCOMP for a placement, miller or ground."""
    # A Miller CCOMP keeps its bottom plate on G, so that the plate's
    # capacitance to the substrate stays off X.
    plates = {"miller": ("X", "G"), "ground": ("G", "VSS")}
    if placement not in plates:
        raise SizingError(f"CCOMP placement {placement!r} is neither miller nor ground")
    return plates[placement]


class SizingError(Exception):
    """A sizing file is missing, unreadable or does not fit the topology."""


# ---------------------------------------------------------------------------
# Topology
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class CellTopology:
    name: str
    polarity: str           # "n" for a p-tap ring, "p" for an n-well and n-tap ring
    ring_net: str           # net of the guard ring, the bodies and every dummy
    ports: tuple
    devices: tuple


def _current_amplifier(variant):
    outputs = ("X", "ZP", "ZM1", "ZM2")
    gates = ("G", "G", "VB", "VB")
    devices = []
    for index, (output, gate) in enumerate(zip(outputs, gates), start=1):
        if variant == "paper":
            devices.append(Device(f"MN{index}", output, gate, "S", "VSS"))
        else:
            inner = f"D{index}"
            devices.append(Device(f"MN{index}", inner, gate, "S", "VSS"))
            devices.append(Device(f"MC{index}", output, "VC", inner, "VSS"))
    ports = ("X", "ZP", "ZM1", "ZM2", "G", "VB") + (("VC",) if variant == "wide" else ()) + ("S", "VSS")
    return CellTopology("moccii_mn_array", "n", "VSS", ports, tuple(devices))


def _oa_pair(variant):
    devices = (
        Device("MOA1", "MIRROR", "X", "TAIL", "TAIL"),
        Device("MOA2", "G", "Y", "TAIL", "TAIL"),
    )
    return CellTopology("moccii_oa_pair", "p", "TAIL", ("X", "Y", "MIRROR", "G", "TAIL"), devices)


def topology(cell, variant):
    if variant not in VARIANTS:
        raise SizingError(f"unknown variant {variant}; expected one of {', '.join(VARIANTS)}")
    if cell == "moccii_mn_array":
        return _current_amplifier(variant)
    if cell == "moccii_oa_pair":
        return _oa_pair(variant)
    raise SizingError(f"unknown cell {cell}; expected one of {', '.join(CELLS)}")


# ---------------------------------------------------------------------------
# Full circuit
# ---------------------------------------------------------------------------

PORTS = ("VDD", "VSS", "IBIAS", "Y", "X", "ZP", "ZM1", "ZM2")


@dataclass(frozen=True)
class Transistor:
    name: str
    type: str
    group: str              # devices of one group share gm/ID, L and finger width
    drain: str
    gate: str
    source: str
    body: str


def _nfet(name, group, drain, gate, source, body="VSS"):
    return Transistor(name, "nfet_01v8", group, drain, gate, source, body)


def _pfet(name, group, drain, gate, source, body="VDD"):
    return Transistor(name, "pfet_01v8", group, drain, gate, source, body)


def _bias():
    """IBIAS reference, the 4·IBIAS sink, the four sources and the bias diodes."""
    devices = [
        # nMOS reference and the 4·IBIAS sink, low-voltage cascodes
        _nfet("MNB3",  "sink",         "NR",    "IBIAS", "VSS"),
        _nfet("MNB4",  "sink_cascode", "IBIAS", "VCN",   "NR"),
        _nfet("MNB1",  "sink",         "SN",    "IBIAS", "VSS"),
        _nfet("MNB2",  "sink_cascode", "S",     "VCN",   "SN"),

        # pMOS reference, fed by an nMOS mirror
        _nfet("MNB6",  "sink",         "NP",    "IBIAS", "VSS"),
        _nfet("MNB7",  "sink_cascode", "PB",    "VCN",   "NP"),
        _pfet("MPB9",  "source",       "PR",    "PB",    "VDD"),
        _pfet("MPB10", "source_cascode", "PB",  "VCP",   "PR"),

        # Cascode gate diodes, each fed by a mirror. VCN is fed from VCP, not
        # from PB: PB's branch is cascoded by VCN, and that loop has a second
        # state with VCN near 0.35 V and the IBIAS pin far above VDD.
        _nfet("MNB8",  "sink",         "VCP",   "IBIAS", "VSS"),
        _pfet("MPB11", "diode_vcp",    "VCP",   "VCP",   "VDD"),
        _pfet("MPB12", "vcn_source",   "VCN",   "VCP",   "VDD"),
        _nfet("MNB5",  "diode_vcn",    "VCN",   "VCN",   "VSS"),
        _pfet("MPB13", "source",       "VB",    "PB",    "VDD"),
        _nfet("MNB9",  "diode_vb",     "VB",    "VB",    "VSS"),
    ]

    # Four IBIAS sources into X, ZP, ZM1 and ZM2
    for index, output in enumerate(("X", "ZP", "ZM1", "ZM2")):
        inner = f"P{index + 1}"
        devices.append(_pfet(f"MPB{2 * index + 1}", "source", inner, "PB", "VDD"))
        devices.append(_pfet(f"MPB{2 * index + 2}", "source_cascode", output, "VCP", inner))
    return devices


def _oa(variant):
    if variant == "paper":
        return [
            _pfet("MOA1", "pair_p", "MIRROR", "X",      "TAIL", "TAIL"),
            _pfet("MOA2", "pair_p", "G",      "Y",      "TAIL", "TAIL"),
            _nfet("MOA3", "load",   "MIRROR", "MIRROR", "VSS"),
            _nfet("MOA4", "load",   "G",      "MIRROR", "VSS"),
            _pfet("MOA5", "source", "TAIL",   "PB",     "VDD"),
        ]

    # Both pairs fold into one cascode branch a side. The X device of each
    # pair sits on the diode side, so that G rises with X.
    return [
        _pfet("MOA1",  "pair_p",         "FN1",    "X",      "TAILP", "TAILP"),
        _pfet("MOA2",  "pair_p",         "FN2",    "Y",      "TAILP", "TAILP"),
        _pfet("MOA5",  "source",         "TAILP",  "PB",     "VDD"),
        _nfet("MOA6",  "pair_n",         "FP1",    "X",      "TAILN"),
        _nfet("MOA7",  "pair_n",         "FP2",    "Y",      "TAILN"),
        _nfet("MOA8",  "sink",           "TAILN",  "IBIAS",  "VSS"),
        _pfet("MOA9",  "oa_source",      "FP1",    "PBO",    "VDD"),
        _pfet("MOA10", "oa_source",      "FP2",    "PBO",    "VDD"),
        _pfet("MOA11", "source_cascode", "MIRROR", "VCP",    "FP1"),
        _pfet("MOA12", "source_cascode", "G",      "VCP",    "FP2"),
        _nfet("MOA13", "sink_cascode",   "MIRROR", "VCN",    "FN1"),
        _nfet("MOA14", "sink_cascode",   "G",      "VCN",    "FN2"),
        _nfet("MOA3",  "oa_sink",        "FN1",    "MIRROR", "VSS"),
        _nfet("MOA4",  "oa_sink",        "FN2",    "MIRROR", "VSS"),
    ]


def _wide_bias():
    """VB from a replica of MN3, VC of the MC cascodes, and the OA sources' gate."""
    return [
        # VB is a copy of MN3 at MN3's current density standing on a foot
        # in triode, so that S sits near the foot's drop at every corner. A
        # lone diode in strong inversion moves VB by about 10 mV from -40 C
        # to 125 C while V_GS of MN3 falls by 100 mV, and S rose with it.
        _nfet("MNB9",  "vb_replica", "VB",  "VB",  "SB"),
        _nfet("MNB11", "vb_foot",    "SB",  "VB",  "VSS"),

        # A diode of reduced W/L from VC to node S keeps MN's drains a
        # fixed step above S over the corners.
        _pfet("MPB14", "source",    "VC",  "PB",  "VDD"),
        _nfet("MNB10", "diode_vc",  "VC",  "VC",  "S"),

        # The OA sources run at their own length, so they get a reference of it.
        _nfet("MNB12", "sink",      "PBO", "IBIAS", "VSS"),
        _pfet("MPB15", "oa_source", "PBO", "PBO", "VDD"),
    ]


def _latch_guard():
    """Pulls G down to S whenever MN3 has let go of node S."""
    # With G at VDD, MN2 and MC2 tie node S to the 0.9 V ZP source, S rises
    # above VB, and MN1 holds X a little above S. Below Y of about 0.85 V the
    # OA then keeps G at VDD: a second stable state, found by the dc sweep.
    # MGS copies MN3's current density into node K against a small source,
    # so K rises only when MN3 has all but stopped, and MGP then shorts G to S.
    return [
        _nfet("MGS", "guard_sense",  "K", "VB", "S"),
        _pfet("MGB", "guard_source", "K", "PB", "VDD"),
        _nfet("MGP", "guard_pull",   "G", "K",  "S"),
    ]


def _nulling_resistor():
    """A triode resistor in series with CCOMP, and the replica that biases it."""
    # MRZ joins CCOMP to G, whose DC level is S plus MN1's V_GS at every Y.
    # MNR copies that V_GS at MN1's density on node S, and MRR stands on it,
    # so MRZ sees MRR's V_GS and its resistance tracks 1/gm of MN1.
    return [
        _nfet("MRZ", "nulling",         "RZ", "RB", "G"),
        _pfet("MPR", "source",          "RB", "PB", "VDD"),
        _nfet("MRR", "nulling_diode",   "RB", "RB", "RG"),
        _nfet("MNR", "nulling_replica", "RG", "RG", "S"),
    ]


def _complementary_oa():
    """The paper's pMOS stage and its nMOS twin, both driving G."""
    # The X device of each pair sits on its mirror's diode side, so that G
    # rises with X through both stages.
    return [
        _pfet("MOA1",  "pair_p",    "MIRROR",  "X",       "TAILP", "TAILP"),
        _pfet("MOA2",  "pair_p",    "G",       "Y",       "TAILP", "TAILP"),
        _pfet("MOA5",  "source",    "TAILP",   "PB",      "VDD"),
        _nfet("MOA3",  "oa_sink",   "MIRROR",  "MIRROR",  "VSS"),
        _nfet("MOA4",  "oa_sink",   "G",       "MIRROR",  "VSS"),
        _nfet("MOA6",  "pair_n",    "MIRRORP", "X",       "TAILN"),
        _nfet("MOA7",  "pair_n",    "G",       "Y",       "TAILN"),
        _nfet("MOA8",  "sink",      "TAILN",   "IBIAS",   "VSS"),
        _pfet("MOA9",  "oa_source", "MIRRORP", "MIRRORP", "VDD"),
        _pfet("MOA10", "oa_source", "G",       "MIRRORP", "VDD"),
    ]


# Candidates of the bandwidth study that change the wide variant.
FEATURES = ("nulling", "complementary")

# Devices of the folded OA's own reference, which the complementary OA drops.
FOLD_REFERENCE = ("MNB12", "MPB15")


def features_of(devices):
    """Candidate features that a sizing's devices show."""
    found = []
    if "MRZ" in devices:
        found.append("nulling")
    if "MOA9" in devices and "MOA11" not in devices:
        found.append("complementary")
    return tuple(found)


def circuit(variant, features=()):
    """Every transistor of the conveyor, by name, with the devices of any candidate FEATURES."""
    if variant not in VARIANTS:
        raise SizingError(f"unknown variant {variant}; expected one of {', '.join(VARIANTS)}")
    unknown = [name for name in features if name not in FEATURES]
    if unknown or (features and variant != "wide"):
        raise SizingError(f"features {', '.join(features)} do not apply to the {variant} variant")
    devices = [Transistor(device.name, "nfet_01v8", "mc" if device.name.startswith("MC") else "mn",
                          device.drain, device.gate, device.source, device.body)
               for device in _current_amplifier(variant).devices]
    devices += _oa(variant) + _bias() + _latch_guard()
    if variant == "wide":
        replaced = {device.name for device in _wide_bias()}
        devices = [device for device in devices if device.name not in replaced] + _wide_bias()
    if "complementary" in features:
        devices = [device for device in devices
                   if not device.name.startswith("MOA") and device.name not in FOLD_REFERENCE]
        devices += _complementary_oa()
    if "nulling" in features:
        devices += _nulling_resistor()
    return {device.name: device for device in devices}


def port_nets(variant, cell, features=()):
    """The top-level net on each port of a central cell, from the full circuit."""
    full = circuit(variant, features)
    cell_topology = topology(cell, variant)
    nets = {}
    for device in cell_topology.devices:
        outer = full[device.name]
        for local, net in ((device.drain, outer.drain), (device.gate, outer.gate),
                           (device.source, outer.source), (device.body, outer.body)):
            if nets.setdefault(local, net) != net:
                raise SizingError(f"{cell}: port {local} meets both {nets[local]} and {net}")
    missing = [port for port in cell_topology.ports if port not in nets]
    if missing:
        raise SizingError(f"{cell}: ports {', '.join(missing)} reach no device")
    return nets


# ---------------------------------------------------------------------------
# Sizing file
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceSize:
    type: str
    finger_width: float
    length: float
    fingers: int

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 6)


@dataclass
class Placement:
    rows: list              # one string a row, one letter a two-finger unit
    devices: dict           # letter to device name
    dummies: int            # dummy units at each end of every row


@dataclass
class Sizing:
    path: Path
    variant: str
    devices: dict = field(default_factory=dict)
    placements: dict = field(default_factory=dict)
    compensation: dict = field(default_factory=dict)     # placement to CCOMP side in um, and the chosen one
    top_dummies: int = 0    # dummy units at each end of every row of the top cell's blocks


def sizing_path(root, variant):
    return Path(root) / "sizing" / f"moccii-{variant}.toml"


def number(table, key, where, kind=float, positive=False):
    """TABLE[KEY] as a finite number; a missing or garbled value fails."""
    if key not in table:
        raise SizingError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a number")
    if kind is int and value != int(value):
        raise SizingError(f"{where}: {key} = {value} is not a whole number")
    if positive and value <= 0:
        raise SizingError(f"{where}: {key} = {value} is not positive")
    return kind(value)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not readable TOML ({error})") from error


def load_sizing(path):
    path = Path(path)
    data = read_toml(path)

    block = data.get("block", {})
    if block.get("name") != "moccii":
        raise SizingError(f"{path}: [block] name is not moccii")
    variant = block.get("variant")
    if variant not in VARIANTS:
        raise SizingError(f"{path}: unknown variant {variant!r}")
    sizing = Sizing(path, variant)

    # Devices
    for name, table in data.get("device", {}).items():
        where = f"{path}: device {name}"
        device_type = table.get("type")
        if device_type not in kit.DEVICES:
            raise SizingError(f"{where}: type {device_type!r} is not a device this flow uses")
        size = DeviceSize(device_type,
                          number(table, "finger_width", where),
                          number(table, "length", where),
                          number(table, "fingers", where, int))
        limits = kit.DEVICES[device_type]
        if size.finger_width < limits["min_width"] or size.length < limits["min_length"]:
            raise SizingError(f"{where}: below the kit's smallest width or length")
        if not any(abs(size.finger_width - width) < TOLERANCE for width in FINGER_WIDTHS):
            raise SizingError(f"{where}: finger width {size.finger_width:g} um is not one the layout "
                              f"generator draws ({', '.join(f'{width:g}' for width in FINGER_WIDTHS)} um)")
        if not any(abs(size.length - length) < TOLERANCE for length in LENGTHS):
            raise SizingError(f"{where}: L = {size.length:g} um is not a length of the gm/ID tables "
                              f"({', '.join(f'{length:g}' for length in LENGTHS)} um)")
        if size.fingers < 2 or size.fingers % 2:
            raise SizingError(f"{where}: fingers = {size.fingers} is not an even count of 2 or more")
        sizing.devices[name] = size

    # Placements; the top cell's rows follow from its devices
    for cell, table in data.get("layout", {}).items():
        where = f"{path}: layout {cell}"
        if cell == TOP:
            sizing.top_dummies = number(table, "dummies", where, int)
            continue
        rows = table.get("rows")
        letters = table.get("devices")
        if not isinstance(rows, list) or not rows or not all(isinstance(r, str) and r for r in rows):
            raise SizingError(f"{where}: rows must be a list of strings")
        if not isinstance(letters, dict):
            raise SizingError(f"{where}: devices must map letters to device names")
        placement = Placement(rows, dict(letters), number(table, "dummies", where, int))
        for row in rows:
            for letter in row:
                if letter not in letters:
                    raise SizingError(f"{where}: letter {letter} names no device")
        sizing.placements[cell] = placement

    # Compensation
    table = data.get("compensation")
    if table is not None:
        where = f"{path}: [compensation]"
        placement = table.get("placement")
        sides = {name[:-len("_side_um")]: number(table, name, where, positive=True)
                 for name in table if name.endswith("_side_um")}
        if placement not in sides:
            raise SizingError(f"{where}: placement {placement!r} has no side")
        sizing.compensation = {"placement": placement, "sides": sides}

    _check_against_topology(sizing)
    return sizing


def _check_against_topology(sizing):
    if sizing.top_dummies < 1:
        raise SizingError(f"{sizing.path}: layout {TOP} needs at least one dummy at each end")
    for cell in CELLS:
        where = f"{sizing.path}: layout {cell}"
        if cell not in sizing.placements:
            raise SizingError(f"{where} is missing")
        cell_topology = topology(cell, sizing.variant)
        placement = sizing.placements[cell]
        names = {device.name for device in cell_topology.devices}
        placed = set(placement.devices.values())
        if placed != names:
            raise SizingError(f"{where}: places {sorted(placed)}, the topology has {sorted(names)}")
        if placement.dummies < 1:
            raise SizingError(f"{where}: needs at least one dummy at each end")
        for name in names:
            if name not in sizing.devices:
                raise SizingError(f"{sizing.path}: device {name} has no size")
            units = sum(row.count(letter) for row in placement.rows
                        for letter, device in placement.devices.items() if device == name)
            if units * 2 != sizing.devices[name].fingers:
                raise SizingError(f"{where}: {name} has {units} units of two fingers, "
                                  f"the sizing asks for {sizing.devices[name].fingers} fingers")
        if not is_common_centroid(placement.rows):
            raise SizingError(f"{where}: rows {placement.rows} are not common-centroid")
        for row in placement.rows:
            sizes = {sizing.devices[placement.devices[letter]] for letter in row}
            if len(sizes) != 1:
                raise SizingError(f"{where}: row {row} mixes device sizes")


def is_common_centroid(rows):
    """True when the units of each matched group share one centroid.

    Letters that occupy the same set of rows form a matched group, so that a
    row of cascodes above a row of mirror devices is judged row by row.
    """
    groups = {}
    for letter in sorted(set("".join(rows))):
        occupied = frozenset(index for index, row in enumerate(rows) if letter in row)
        groups.setdefault(occupied, []).append(letter)
    for occupied, letters in groups.items():
        centroids = set()
        for letter in letters:
            points = [(column - (len(rows[index]) - 1) / 2, index)
                      for index in occupied for column, item in enumerate(rows[index]) if item == letter]
            x = sum(point[0] for point in points) / len(points)
            y = sum(point[1] for point in points) / len(points)
            centroids.add((round(x, 6), round(y, 6)))
        if len(centroids) != 1:
            return False
    return True
