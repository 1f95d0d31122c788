# ---------------------------------------------------------------------------
# moccii_size.py  devices of the MOCCII from the gm/ID tables
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from macro_conveyor import gmid, kit
from macro_conveyor.blocks import moccii, moccii_loop, moccii_predict, moccii_wiring
from macro_conveyor.blocks.moccii import DeviceSize, Placement, SizingError
from macro_conveyor.kit import FINGER_WIDTHS, SHORTEST_LENGTH

# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

# Placements of CCOMP that a sizing file may ask for.
PLACEMENTS = ("miller", "ground", "either")

# Groups sized by gm/ID, and diodes sized by the voltage they must give.
GM_ID_GROUPS = {
    "paper": ("mn", "pair_p", "load", "sink", "sink_cascode", "source", "source_cascode"),
    "wide":  ("mn", "mc", "pair_p", "pair_n", "oa_source", "oa_sink", "sink", "sink_cascode", "source",
              "source_cascode"),
}
DIODE_GROUPS = {
    "paper": ("diode_vcn", "diode_vcp", "diode_vb"),
    "wide":  ("diode_vcn", "diode_vcp", "vb_foot", "diode_vc"),
}

# OA stages of the wide variant.
STAGES = ("folded", "complementary")

# Groups of the nulling resistor's candidate, the first with a gm/ID.
NULLING_GROUPS = ("nulling_diode", "nulling")

# Bias nodes that may carry a decoupling cap_mim_m3_1.
DECOUPLED_NODES = tuple(moccii_predict.DECOUPLED)

# Drain and body voltages, in V, at which a group's width is found. The
# predictions look every device up again at its own node voltages.
GROUP_BIAS = {
    "mn":             (0.30, 0.30),
    "mc":             (0.40, 0.50),
    "pair_p":         (0.50, 0.00),
    "pair_n":         (0.50, 0.30),
    "load":           (0.50, 0.00),
    "oa_source":      (0.25, 0.00),
    "oa_sink":        (0.20, 0.00),
    "sink":           (0.20, 0.00),
    "sink_cascode":   (0.20, 0.20),
    "source":         (0.25, 0.00),
    "source_cascode": (0.30, 0.25),
    "nulling_diode":  (0.30, 0.70),
}

NOMINAL = ("tt", 27)
NOMINAL_CORNER = "tt_1v80_27C"


@dataclass(frozen=True)
class Group:
    gm_id: float | None
    length: float
    finger_width: float


@dataclass(frozen=True)
class Conditions:
    bias_current: float     # A, into IBIAS
    sweep: float            # V, half the Y sweep around VDD/2
    output: float           # V, at ZP, ZM1 and ZM2


@dataclass(frozen=True)
class Choices:
    groups: dict
    tail_current: float     # A, each OA pair
    fold_current: float     # A, each folded-cascode source (wide)
    bias_fraction: float    # of IBIAS, in each bias branch
    margin: float           # V, VDS - VDSsat aimed for at tt on MN, and on the paper sink cascode
    bias_margin: float      # V, the same on the bottom device of each low-voltage cascode
    sink_margin: float      # V, the same on both devices of the 4·IBIAS sink at tt (wide)
    overlap: float          # V, least overlap of the two pairs (wide)
    phase_margin: float     # degrees, aimed for at every corner and Y
    placement: str          # "miller" (G to X), "ground" (G to VSS) or "either"
    wiring: float           # F, wiring allowance at X
    supply_margin: float    # A, kept under the supply row at the highest VDD
    nulling: bool = False   # a triode resistor in series with a Miller CCOMP (wide)
    decoupling: dict = field(default_factory=dict)     # bias node to the side of its cap_mim_m3_1, um
    stage: str = "folded"   # the wide OA: "folded" cascode or two "complementary" five-transistor stages
    wiring_file: str = ""   # extracted wiring of the top cell, beside the sizing file (wide)
    extracted: tuple = ()   # its capacitors as (node, node, F)

    @property
    def features(self):
        return (("nulling",) if self.nulling else ()) + (("complementary",) if self.stage == "complementary" else ())


def _number(table, key, where, positive=True):
    return moccii.number(table, key, where, float, positive)


def check_length(group, length, where):
    """Fails unless LENGTH is a length of the tables that the generator draws for GROUP."""
    try:
        gmid.check_length(length)
    except gmid.TableError as error:
        raise SizingError(f"{where}: {error}") from error
    if group in FINGER_STEP and length < SHORTEST_LENGTH:
        raise SizingError(f"{where}: L = {length:g} um is under the {SHORTEST_LENGTH:g} um that the "
                          "layout generator draws for a central cell")


def check_finger_width(finger_width, where):
    """Fails unless FINGER_WIDTH is one that the layout generator draws."""
    if not any(abs(finger_width - width) < gmid.TOLERANCE for width in FINGER_WIDTHS):
        raise SizingError(f"{where}: finger width {finger_width:g} um is not one the layout "
                          f"generator draws ({', '.join(f'{width:g}' for width in FINGER_WIDTHS)} um)")


def check_bias_fraction(fraction, where):
    """Fails unless FRACTION of IBIAS is one over a whole number above one."""
    if isinstance(fraction, bool) or not isinstance(fraction, (int, float)) or not 0 < fraction < 1 \
            or abs(1 / fraction - round(1 / fraction)) > 1e-9:
        raise SizingError(f"{where} is not one over a whole number")


def load_choices(path, variant):
    """Conditions and choices of a sizing file; a missing or garbled key fails."""
    if variant not in moccii.VARIANTS:
        raise SizingError(f"unknown variant {variant}; expected one of {', '.join(moccii.VARIANTS)}")
    data = moccii.read_toml(path)
    if data.get("block", {}).get("variant") != variant:
        raise SizingError(f"{path}: [block] variant is not {variant}")

    where = f"{path}: [conditions]"
    table = data.get("conditions")
    if not isinstance(table, dict):
        raise SizingError(f"{where} is missing")
    conditions = Conditions(_number(table, "bias_current_ua", where) * 1e-6,
                            _number(table, "sweep_v", where),
                            _number(table, "output_v", where))

    where = f"{path}: [choices]"
    table = data.get("choices")
    if not isinstance(table, dict):
        raise SizingError(f"{where} is missing")
    groups = {}
    for name in GM_ID_GROUPS[variant] + DIODE_GROUPS[variant]:
        group_where = f"{path}: [choices.{name}]"
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise SizingError(f"{group_where} is missing")
        gm_id = _number(entry, "gm_id", group_where) if name in GM_ID_GROUPS[variant] else None
        length = _number(entry, "length", group_where)
        finger_width = _number(entry, "finger_width", group_where)
        check_length(name, length, group_where)
        check_finger_width(finger_width, group_where)
        groups[name] = Group(gm_id, length, finger_width)

    placement = table.get("ccomp_placement")
    if placement not in PLACEMENTS:
        raise SizingError(f"{where}: ccomp_placement = {placement!r} is not one of {', '.join(PLACEMENTS)}")
    if variant == "paper" and placement != "miller":
        raise SizingError(f"{where}: the paper variant keeps the paper's Miller placement")
    wide = variant == "wide"
    choices = Choices(
        groups        = groups,
        tail_current  = _number(table, "tail_current_ua", where) * 1e-6,
        fold_current  = _number(table, "fold_current_ua", where) * 1e-6 if wide else 0.0,
        bias_fraction = _number(table, "bias_fraction", where),
        margin        = _number(table, "margin_v", where),
        bias_margin   = _number(table, "bias_margin_v", where),
        sink_margin   = _number(table, "sink_margin_v", where) if wide else 0.0,
        overlap       = _number(table, "overlap_v", where, positive=False) if wide else 0.0,
        phase_margin  = _number(table, "phase_margin_deg", where),
        placement     = placement,
        wiring        = _number(table, "x_wiring_ff", where, positive=False) * 1e-15,
        supply_margin = _number(table, "supply_margin_ua", where, positive=False) * 1e-6,
    )
    nulling = table.get("nulling_resistor", False)
    if not isinstance(nulling, bool):
        raise SizingError(f"{where}: nulling_resistor = {nulling!r} is not true or false")
    if nulling and (not wide or placement != "miller"):
        raise SizingError(f"{where}: a nulling resistor needs the wide variant and the miller placement")
    if nulling:
        for name in NULLING_GROUPS:
            group_where = f"{path}: [choices.{name}]"
            entry = table.get(name)
            if not isinstance(entry, dict):
                raise SizingError(f"{group_where} is missing")
            gm_id = _number(entry, "gm_id", group_where) if name == "nulling_diode" else None
            length = _number(entry, "length", group_where)
            finger_width = _number(entry, "finger_width", group_where)
            check_length(name, length, group_where)
            check_finger_width(finger_width, group_where)
            groups[name] = Group(gm_id, length, finger_width)
    decoupling = table.get("decoupling", {})
    if not isinstance(decoupling, dict):
        raise SizingError(f"{where}: decoupling must map bias nodes to cap sides in um")
    for node in decoupling:
        if node not in DECOUPLED_NODES or not wide:
            raise SizingError(f"{where}: decoupling names {node}, not a bias node of the wide variant "
                              f"({', '.join(DECOUPLED_NODES)})")
        _number(decoupling, node, f"{path}: [choices.decoupling]")
    stage = table.get("oa_stage", "folded")
    if stage not in STAGES or (stage != "folded" and not wide):
        raise SizingError(f"{where}: oa_stage = {stage!r} is not one of {', '.join(STAGES)} of the wide variant")
    choices = replace(choices, nulling=nulling, decoupling={node: float(side) for node, side in decoupling.items()},
                      stage=stage)

    # Extracted wiring replaces the allowance at X, which would count X twice.
    wiring_file = table.get("extracted_wiring", "")
    if not isinstance(wiring_file, str):
        raise SizingError(f"{where}: extracted_wiring = {wiring_file!r} is not a file name")
    if wiring_file:
        if not wide:
            raise SizingError(f"{where}: extracted_wiring needs the wide variant, whose loop model solves every node")
        if choices.wiring:
            raise SizingError(f"{where}: x_wiring_ff must be 0 with extracted_wiring, or X counts its wiring twice")
        extracted = moccii_wiring.load_wiring(Path(path).parent / wiring_file, variant, choices.features)
        choices = replace(choices, wiring_file=wiring_file, extracted=extracted)
    check_bias_fraction(choices.bias_fraction, f"{where}: bias_fraction = {choices.bias_fraction}")
    if wide and choices.stage == "folded" and choices.fold_current <= choices.tail_current:
        raise SizingError(f"{where}: fold_current_ua must exceed the tail current, or a folded cascode "
                          "runs dry when the nMOS pair steers its whole tail to one side")
    return conditions, choices


# ---------------------------------------------------------------------------
# Design currents
# ---------------------------------------------------------------------------

def design_currents(variant, conditions, choices):
    """The current each device is sized for, in A."""
    bias = conditions.bias_current
    branch = choices.bias_fraction * bias
    tail = choices.tail_current
    currents = {}
    for device in moccii.circuit(variant).values():
        if device.group in ("mn", "mc"):
            currents[device.name] = bias
    currents.update({
        "MNB3": bias, "MNB4": bias, "MNB1": 4 * bias, "MNB2": 4 * bias,
        "MNB6": branch, "MNB7": branch, "MPB9": branch, "MPB10": branch,
        "MPB12": branch, "MNB5": branch, "MNB8": branch, "MPB11": branch,
        "MPB13": branch, "MNB9": branch,
    })
    for index in range(1, 9):
        currents[f"MPB{index}"] = bias
    if variant == "paper":
        currents.update({"MOA1": tail / 2, "MOA2": tail / 2, "MOA3": tail / 2, "MOA4": tail / 2,
                         "MOA5": tail})
    elif choices.stage == "complementary":
        currents["MNB1"] = currents["MNB2"] = 4 * bias + branch
        currents.update({name: tail / 2 for name in ("MOA1", "MOA2", "MOA3", "MOA4", "MOA6", "MOA7", "MOA9",
                                                      "MOA10")})
        currents.update({"MOA5": tail, "MOA8": tail, "MPB14": branch, "MNB10": branch, "MNB11": branch})
    else:
        fold = choices.fold_current
        currents["MNB1"] = currents["MNB2"] = 4 * bias + branch
        currents.update({
            "MOA1": tail / 2, "MOA2": tail / 2, "MOA5": tail,
            "MOA6": tail / 2, "MOA7": tail / 2, "MOA8": tail,
            "MOA9": fold, "MOA10": fold, "MOA11": fold - tail / 2, "MOA12": fold - tail / 2,
            "MOA13": fold - tail / 2, "MOA14": fold - tail / 2, "MOA3": fold, "MOA4": fold,
            "MPB14": branch, "MNB10": branch, "MNB12": branch, "MPB15": branch, "MNB11": branch,
        })
    if choices.nulling:
        currents.update({"MPR": branch, "MRR": branch, "MNR": branch})
    return currents


# Groups whose devices are mirrored from one reference.
MIRROR_FAMILIES = ("sink", "sink_cascode", "source", "source_cascode")

# A mirror family takes the widest finger, up to its chosen one, at which
# every member's current comes within this fraction of its design current.
RATIO_ERROR = 0.1

# Fingers of a central-cell device come in these steps, so that the rows
# of the placement repeat whole.
FINGER_STEP = {"mn": 4, "mc": 4, "pair_p": 8}

# Length of the latch guard's pull-down, in um.
GUARD_PULL_LENGTH = 0.5


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

@dataclass
class Design:
    variant: str
    devices: dict           # name to DeviceSize
    placements: dict        # cell to Placement
    targets: dict           # bias voltage name to its target at tt, V
    compensation: dict = field(default_factory=dict)
    resistance: float = 0.0     # ohms, the nulling resistor's law at tt


def _finger_widths(name, group):
    """Finger widths to try for a group, the chosen one first."""
    if name not in MIRROR_FAMILIES and name != "oa_source":
        return [group.finger_width]
    return sorted((width for width in FINGER_WIDTHS if width <= group.finger_width + 1e-9), reverse=True)


def _even(value, step=2):
    return max(step, step * int(round(value / step)))


def _fit(width, preferred):
    """Finger width and even finger count closest to a total WIDTH in um."""
    best = None
    for finger_width in sorted(FINGER_WIDTHS, key=lambda candidate: candidate != preferred):
        fingers = _even(width / finger_width)
        error = abs(finger_width * fingers - width) / width
        if best is None or error < best[0] - 1e-9:
            best = (error, finger_width, fingers)
    return best[1], best[2]


def _diode(tables, device_type, group, current, voltage, body=0.0):
    """Size of a diode that gives VOLTAGE at CURRENT at tt, its source BODY above its body.

    A diode that would need less than the smallest width at its chosen
    length takes the next longer length of the grid, which carries less
    current at the same voltage.
    """
    smallest = 2 * min(FINGER_WIDTHS)
    for length in (length for length in gmid.LENGTHS if length >= group.length - gmid.TOLERANCE):
        point = tables.lookup(device_type, *NOMINAL, length, group.finger_width, voltage, body, vgs=voltage)
        width = current / point["id_w"]
        if width >= smallest:
            finger_width, fingers = _fit(width, group.finger_width)
            return DeviceSize(device_type, finger_width, length, fingers)
    raise SizingError(f"a {device_type} diode needs under the smallest W of {smallest:g} um for {voltage:.3f} V "
                      f"at {current * 1e6:.3g} uA even at L = {gmid.LENGTHS[-1]:g} um")


def _vb_stack(tables, mirror, foot, current, bias, targets):
    """Replica of MN3 at MN3's density on a foot in triode that drops S at tt."""
    fingers = _even(mirror.fingers * current / bias)
    replica = DeviceSize(mirror.type, mirror.finger_width, mirror.length, fingers)
    point = tables.lookup("nfet_01v8", *NOMINAL, foot.length, foot.finger_width, targets["S"], 0.0,
                          vgs=targets["VB"])
    width = current / point["id_w"]
    smallest = 2 * min(FINGER_WIDTHS)
    if width < smallest:
        raise SizingError(f"the VB foot of L = {foot.length:g} um needs W = {width:.3g} um, under the "
                          f"smallest {smallest:g} um; choose a longer L")
    finger_width, count = _fit(width, foot.finger_width)
    return replica, DeviceSize("nfet_01v8", finger_width, foot.length, count)


def _operating(tables, size, current, vds, vsb):
    """Table point of a sized device at tt."""
    return tables.lookup(size.type, *NOMINAL, size.length, size.finger_width, vds, vsb,
                         id_w=current / size.width)


def size(variant, conditions, choices, tables, vdd):
    """Every device of the conveyor, its placements and its bias targets.

    VDD is the supply of the typical corner, to which VCP is referred.
    """
    circuit = moccii.circuit(variant, choices.features)
    currents = design_currents(variant, conditions, choices)
    groups = choices.groups
    devices = {}

    # Groups sized by gm/ID
    for name in GM_ID_GROUPS[variant]:
        group = groups[name]
        members = [device for device in circuit.values() if device.group == name]
        step = FINGER_STEP.get(name, 2)
        for finger_width in _finger_widths(name, group):
            drain, body = GROUP_BIAS[name]
            point = tables.lookup(members[0].type, *NOMINAL, group.length, finger_width, drain, body,
                                  gm_id=group.gm_id)
            per_finger = point["id_w"] * finger_width
            if name in MIRROR_FAMILIES or (name == "oa_source" and "MPB15" in circuit):
                # The bias branch sets the unit, so that IBIAS and 4·IBIAS
                # are whole multiples of it and those ratios come out exact.
                branch = choices.bias_fraction * conditions.bias_current
                per_ampere = _even(branch / per_finger, step) / branch
            else:
                per_ampere = 1 / per_finger
            fingers = {device.name: _even(currents[device.name] * per_ampere, step) for device in members}
            error = max(abs(fingers[device.name] / per_ampere / currents[device.name] - 1) for device in members)
            if error <= RATIO_ERROR:
                break
        for device in members:
            devices[device.name] = DeviceSize(device.type, finger_width, group.length, fingers[device.name])

    # The cascode row repeats the mirror row, so MC takes MN's finger count
    # and the finger width that comes closest to its own gm/ID.
    if variant == "wide":
        fingers = devices["MN1"].fingers
        for device in circuit.values():
            if device.group == "mc":
                wanted = devices[device.name].width
                finger_width = min(FINGER_WIDTHS, key=lambda width: abs(width * fingers - wanted))
                devices[device.name] = DeviceSize(device.type, finger_width, groups["mc"].length, fingers)

    # Bias targets at tt
    margin = choices.margin
    bias = conditions.bias_current
    branch = choices.bias_fraction * bias
    targets = {}
    # The wide sink is aimed low at tt. S follows the VB foot, whose drop
    # rises with temperature as the sink's V_DS,sat does, so the margin
    # grows back at 125 C, where MN1 and MC1 need the room.
    wide = variant == "wide"
    sink_margin = choices.sink_margin if wide else choices.bias_margin
    sink = _operating(tables, devices["MNB3"], bias, 0.2, 0.0)
    targets["NR"] = sink["vdsat"] + sink_margin
    cascode = _operating(tables, devices["MNB4"], bias, 0.4, targets["NR"])
    targets["VCN"] = targets["NR"] + cascode["vgs"]

    source = _operating(tables, devices["MPB1"], bias, 0.25, 0.0)
    drop = source["vdsat"] + choices.bias_margin
    source_cascode = _operating(tables, devices["MPB2"], bias, 0.3, drop)
    source_gate = drop + source_cascode["vgs"]
    targets["VCP"] = vdd - source_gate

    tail = _operating(tables, devices["MNB2"], 4 * bias, 0.2, targets["NR"])
    targets["S"] = targets["NR"] + tail["vdsat"] + (choices.sink_margin if wide else margin)
    mirror = _operating(tables, devices["MN3"], bias, conditions.output - targets["S"], targets["S"])
    targets["VB"] = targets["S"] + mirror["vgs"]

    devices["MNB5"] = _diode(tables, "nfet_01v8", groups["diode_vcn"], branch, targets["VCN"])
    devices["MPB11"] = _diode(tables, "pfet_01v8", groups["diode_vcp"], branch, source_gate)
    devices["MPB12"] = devices["MPB11"]
    if not wide:
        devices["MNB9"] = _diode(tables, "nfet_01v8", groups["diode_vb"], branch, targets["VB"])
    else:
        devices["MNB9"], devices["MNB11"] = _vb_stack(tables, devices["MN3"], groups["vb_foot"], branch, bias,
                                                      targets)

    if wide:
        # VC sits a diode's VGS above S and keeps MN1 its margin at tt. MN1's
        # current follows its V_DS through g_ds, which MN2 does not copy, so
        # MN1 is served first; MC1 takes what is left of X's room.
        stack = _operating(tables, devices["MN1"], bias, 0.2, targets["S"])
        drain = targets["S"] + stack["vdsat"] + margin
        cascode = _operating(tables, devices["MC1"], bias, 0.4, drain)
        targets["VC"] = drain + cascode["vgs"]
        devices["MNB10"] = _diode(tables, "nfet_01v8", groups["diode_vc"], branch, targets["VC"] - targets["S"],
                                  targets["S"])

    # Latch guard. MGS is two fingers of MN3 at MN3's density, so it sinks
    # 2/N of MN3's current; MGB, the weakest source the tables allow, gives
    # under a tenth of that, and K rises only when MN3 has nearly stopped.
    mn = devices["MN3"]
    devices["MGS"] = DeviceSize("nfet_01v8", mn.finger_width, mn.length, 2)
    devices["MGB"] = DeviceSize("pfet_01v8", min(FINGER_WIDTHS), max(gmid.LENGTHS), 2)
    devices["MGP"] = DeviceSize("nfet_01v8", min(FINGER_WIDTHS), GUARD_PULL_LENGTH, 2)

    if choices.nulling:
        devices.update(_nulling_devices(tables, devices, groups, branch, bias))

    missing = sorted(set(circuit) - set(devices))
    if missing:
        raise SizingError(f"no size for {', '.join(missing)}")
    return Design(variant, devices, placements(variant, devices), targets)


def _nulling_devices(tables, devices, groups, branch, bias):
    """The replica of the nulling resistor, and the resistor at its narrowest until CCOMP sizes it."""
    mn = devices["MN1"]
    replica = DeviceSize("nfet_01v8", mn.finger_width, mn.length, max(2, _even(mn.fingers * branch / bias)))
    group = groups["nulling_diode"]
    point = tables.lookup("nfet_01v8", *NOMINAL, group.length, group.finger_width, *GROUP_BIAS["nulling_diode"],
                          gm_id=group.gm_id)
    diode = DeviceSize("nfet_01v8", group.finger_width, group.length,
                       max(2, _even(branch / (point["id_w"] * group.finger_width))))
    resistor = DeviceSize("nfet_01v8", groups["nulling"].finger_width, groups["nulling"].length, 2)
    return {"MNR": replica, "MRR": diode, "MPR": devices["MPB13"], "MRZ": resistor}


def nulling_resistance(point, ccomp):
    """Resistance of the law of architecture 2.6 that places the zero on p2, in ohms."""
    model = moccii_loop.with_ccomp(point.model, ccomp, "miller")
    second = moccii_loop.hand_figures(model, point.load)["p2"]
    return 2 / point.model.gm1 + 1 / (2 * math.pi * second * ccomp)


def _size_resistor(design, points, side, choices):
    """MRZ's fingers for the law at tt with Y at VDD/2, from its conductance per um there."""
    point = next(item for item in points if item.corner.name == NOMINAL_CORNER and item.label == "middle")
    wanted = nulling_resistance(point, kit.mim_capacitance(side))
    device = next(item for item in point.model.network.devices if item.name == "MRZ")
    per_um = device.gds / design.devices["MRZ"].width
    group = choices.groups["nulling"]
    fingers = max(2, _even(1 / (wanted * per_um * group.finger_width)))
    design.devices["MRZ"] = DeviceSize("nfet_01v8", group.finger_width, group.length, fingers)
    return wanted


def compensate(design, path, specification, conditions, choices, tables):
    """CCOMP of each allowed placement, and the placement the predictions favour.

    Returns the sizing in memory and its loop points, which the
    predictions take again.
    """
    sizing = moccii.Sizing(Path(path), design.variant, dict(design.devices), dict(design.placements))
    points = moccii_loop.loop_points(sizing, specification, conditions, choices, tables)
    allowed = ("miller", "ground") if choices.placement == "either" else (choices.placement,)
    chosen, sides = moccii_loop.choose_placement(points, allowed, choices.phase_margin, specification)

    # The resistor's law needs CCOMP and CCOMP the resistor, so CCOMP is
    # sized once with the narrowest resistor, the resistor is sized for the
    # law at that CCOMP, and CCOMP is sized again.
    if choices.nulling:
        design.resistance = _size_resistor(design, points, sides["miller"], choices)
        sizing = moccii.Sizing(Path(path), design.variant, dict(design.devices), dict(design.placements))
        points = moccii_loop.loop_points(sizing, specification, conditions, choices, tables)
        chosen, sides = moccii_loop.choose_placement(points, allowed, choices.phase_margin, specification)
    design.compensation = {"placement": chosen, "sides": sides}
    sizing.compensation = design.compensation
    return sizing, points


# Dummy units at each end of every row of the top cell's blocks
TOP_DUMMIES = 1


def placements(variant, devices):
    """Common-centroid rows of the two central cells for the sized devices."""
    repeats = devices["MN1"].fingers // 4
    mirror_row = "ABCDDCBA" * repeats
    if variant == "paper":
        array = Placement([mirror_row], {"A": "MN1", "B": "MN2", "C": "MN3", "D": "MN4"}, 1)
    else:
        array = Placement(["EFGHHGFE" * repeats, mirror_row],
                          {"A": "MN1", "B": "MN2", "C": "MN3", "D": "MN4",
                           "E": "MC1", "F": "MC2", "G": "MC3", "H": "MC4"}, 1)
    repeats = devices["MOA1"].fingers // 8
    pair = Placement(["ABBA" * repeats, "BAAB" * repeats], {"A": "MOA1", "B": "MOA2"}, 2)
    return {"moccii_mn_array": array, "moccii_oa_pair": pair}


# ---------------------------------------------------------------------------
# Sizing file
# ---------------------------------------------------------------------------

CONDITION_NOTES = {
    "bias_current_ua": "IBIAS of the specification's test conditions",
    "sweep_v":         "half the Y sweep around VDD/2",
    "output_v":        "voltage of the ZP, ZM1 and ZM2 sources",
}

CHOICE_NOTES = {
    "tail_current_ua": "tail of each OA input pair",
    "fold_current_ua": "each folded-cascode source of the OA",
    "bias_fraction":   "current of each bias branch, of IBIAS",
    "margin_v":        "VDS - VDSsat aimed for at tt on MN, and on the paper sink cascode",
    "bias_margin_v":   "the same on the bottom device of each low-voltage cascode",
    "sink_margin_v":   "the same on both devices of the 4·IBIAS sink",
    "overlap_v":       "least overlap of the two input pairs",
    "phase_margin_deg": "aimed for at every corner and Y when CCOMP is sized",
    "ccomp_placement": "miller (G to X), ground (G to VSS) or either",
    "x_wiring_ff":     "wiring allowance at X, until extraction replaces it",
    "extracted_wiring": "extracted wiring of the top cell, in place of x_wiring_ff",
    "supply_margin_ua": "kept under the supply row at the highest VDD",
}


def _line(key, value, note=None, width=16):
    # Fifteen digits, so that a choice such as 1/6 reads back as one.
    text = f'"{value}"' if isinstance(value, str) else f"{value:.15g}"
    line = f"{key:<{width}} = {text}"
    return f"{line:<36} # {note}" if note else line


def sizing_text(path, variant, conditions, choices, design, generator, search_lines=()):
    rule = "# " + "-" * 75
    wide = variant == "wide"
    lines = [
        rule,
        f"# {Path(path).name}  sizing of the MOCCII, {variant} variant",
        rule,
        f"# Generated by '{generator}' from the [conditions] and",
        "# [choices] below, the gm/ID tables and the specification. Edit the choices",
        "# and rerun; every other table is rewritten.",
        "",
        "[block]",
        'name    = "moccii"',
        f'variant = "{variant}"',
        'origin  = "size"',
        "",
        "[conditions]",
        _line("bias_current_ua", conditions.bias_current * 1e6, CONDITION_NOTES["bias_current_ua"]),
        _line("sweep_v", conditions.sweep, CONDITION_NOTES["sweep_v"]),
        _line("output_v", conditions.output, CONDITION_NOTES["output_v"]),
        "",
        "[choices]",
        _line("tail_current_ua", round(choices.tail_current * 1e6, 6), CHOICE_NOTES["tail_current_ua"]),
    ]
    if wide:
        lines.append(_line("fold_current_ua", round(choices.fold_current * 1e6, 6), CHOICE_NOTES["fold_current_ua"]))
    lines += [
        _line("bias_fraction", choices.bias_fraction, CHOICE_NOTES["bias_fraction"]),
        _line("margin_v", choices.margin, CHOICE_NOTES["margin_v"]),
        _line("bias_margin_v", choices.bias_margin, CHOICE_NOTES["bias_margin_v"]),
    ]
    if wide:
        lines.append(_line("sink_margin_v", choices.sink_margin, CHOICE_NOTES["sink_margin_v"]))
    if wide:
        lines.append(_line("overlap_v", choices.overlap, CHOICE_NOTES["overlap_v"]))
    lines += [
        _line("phase_margin_deg", choices.phase_margin, CHOICE_NOTES["phase_margin_deg"]),
        _line("ccomp_placement", choices.placement, CHOICE_NOTES["ccomp_placement"]),
        _line("x_wiring_ff", round(choices.wiring * 1e15, 6), CHOICE_NOTES["x_wiring_ff"]),
    ]
    if choices.wiring_file:
        lines.append(_line("extracted_wiring", choices.wiring_file, CHOICE_NOTES["extracted_wiring"]))
    lines += [
        _line("supply_margin_ua", round(choices.supply_margin * 1e6, 6), CHOICE_NOTES["supply_margin_ua"]),
    ]
    if choices.nulling:
        lines.append("nulling_resistor = true")
    if choices.stage != "folded":
        lines.append(_line("oa_stage", choices.stage))
    names = GM_ID_GROUPS[variant] + DIODE_GROUPS[variant] + (NULLING_GROUPS if choices.nulling else ())
    for name in names:
        group = choices.groups[name]
        lines += ["", f"[choices.{name}]"]
        if group.gm_id is not None:
            lines.append(_line("gm_id", group.gm_id, width=12))
        lines += [_line("length", group.length, width=12), _line("finger_width", group.finger_width, width=12)]

    if choices.decoupling:
        lines += ["", "[choices.decoupling]"]
        lines += [_line(node, side, width=6) for node, side in choices.decoupling.items()]

    lines += list(search_lines)

    lines += ["", "# Bias voltages aimed for at tt_1v80_27C, in V.", "", "[targets]"]
    lines += [_line(name, round(value, 4), width=6) for name, value in design.targets.items()]

    if design.compensation:
        chosen = design.compensation["placement"]
        sides = design.compensation["sides"]
        lines += ["", "# CCOMP, a square cap_mim_m3_1, sized for each allowed placement.", "",
                  "[compensation]",
                  _line("placement", chosen, width=10),
                  _line("ccomp_ff", round(kit.mim_capacitance(sides[chosen]) * 1e15, 2),
                        "at the typical capacitance corner", width=10)]
        lines += [_line(f"{placement}_side_um", side, width=10) for placement, side in sides.items()]

    lines += ["", "# Devices. Width is per finger in um; every unit of a row has two fingers."]
    circuit = moccii.circuit(variant, choices.features)
    for name, device in circuit.items():
        size = design.devices[name]
        lines += [
            "",
            f"[device.{name}]",
            f'type         = "{size.type}"',
            f'group        = "{device.group}"',
            f"finger_width = {size.finger_width:g}",
            f"length       = {size.length:g}",
            f"fingers      = {size.fingers}",
        ]

    lines += ["", "# Placement plans. Each letter is one two-finger unit of the named device."]
    for cell, placement in design.placements.items():
        rows = ", ".join(f'"{row}"' for row in placement.rows)
        letters = ", ".join(f'{letter} = "{name}"' for letter, name in placement.devices.items())
        lines += ["", f"[layout.{cell}]", f"rows    = [{rows}]", f"devices = {{ {letters} }}",
                  f"dummies = {placement.dummies}"]
    lines += ["", "# The top cell's blocks take a row for each unit size.", "",
              f"[layout.{moccii.TOP}]", f"dummies = {TOP_DUMMIES}"]
    return "\n".join(lines) + "\n"


def write_sizing(path, variant, conditions, choices, design, generator, search_lines=()):
    text = sizing_text(path, variant, conditions, choices, design, generator, search_lines)
    Path(path).write_text(text)
    moccii.load_sizing(path)
    return Path(path)
