# ---------------------------------------------------------------------------
# moccii_predict.py  DC predictions of the MOCCII at every corner
# ---------------------------------------------------------------------------

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from macro_conveyor import gmid, kit
from macro_conveyor.blocks import moccii

# V_DS - V_DS,sat that every stacked device keeps (architecture, section 6.2).
HEADROOM = 0.05

# Node voltages are solved by repeated substitution; this many passes
# settle them to well under a millivolt.
PASSES = 6

# Bounds of a lookup's drain and body voltages. A device driven past them
# is looked up at the bound; its headroom figure is then a miss anyway.
DRAIN_BOUNDS = (gmid.DRAIN_VOLTAGES[0], gmid.DRAIN_VOLTAGES[-1])
BODY_BOUNDS  = (gmid.BODY_VOLTAGES[0], gmid.BODY_VOLTAGES[-1])

# Range in which the drain of the VB foot is sought, in V.
FOOT_RANGE = (0.10, 0.50)


class PredictError(Exception):
    """A prediction cannot be made from the sizing and the tables."""


# ---------------------------------------------------------------------------
# Limits and figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None

    def holds(self, value):
        return bool((self.low is None or value >= self.low) and
                    (self.high is None or value <= self.high))

    def margin(self, value):
        """Distance inside the limit; negative outside."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides) if sides else math.inf

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return ""


NO_LIMIT = Limit(None, None)


@dataclass(frozen=True)
class Figure:
    name: str
    corner: str
    value: float
    limit: Limit
    note: str = ""

    @property
    def holds(self):
        return None if self.limit == NO_LIMIT else self.limit.holds(self.value)


def worst(figures):
    """The figure with the least margin to its limit; the first of equals.

    A figure that could not be found (NaN) is the worst of all.
    """
    if not figures:
        raise PredictError("no figure to pick the worst of")

    def margin(figure):
        value = figure.limit.margin(figure.value)
        return -math.inf if math.isnan(value) else value

    return min(figures, key=margin)


# ---------------------------------------------------------------------------
# Currents
# ---------------------------------------------------------------------------

def branch_currents(sizing, conditions, variant):
    """Current of every device from the mirror ratios of the sizing, in A."""
    devices = sizing.devices
    bias = conditions.bias_current

    def ratio(name, reference):
        return devices[name].width / devices[reference].width

    reference_p = bias * ratio("MNB6", "MNB3")
    sink = {name: bias * ratio(name, "MNB3") for name in ("MNB1", "MNB3", "MNB6", "MNB8")}
    source = {name: reference_p * ratio(name, "MPB9")
              for name in ("MPB1", "MPB3", "MPB5", "MPB7", "MPB9", "MPB13", "MOA5")}
    currents = dict(sink)
    currents.update(source)
    currents.update({
        "MNB4": bias, "MNB2": sink["MNB1"], "MNB7": reference_p, "MPB10": reference_p,
        "MPB11": sink["MNB8"], "MNB9": source["MPB13"],
    })
    currents["MPB12"] = currents["MNB5"] = sink["MNB8"] * ratio("MPB12", "MPB11")
    for index in range(1, 5):
        currents[f"MPB{2 * index}"] = source[f"MPB{2 * index - 1}"]

    # The guard's source is longer than its reference, so it scales by W/L.
    def aspect(name):
        return devices[name].width / devices[name].length

    currents["MGB"] = reference_p * aspect("MGB") / aspect("MPB9")
    if variant == "wide":
        for name in ("MOA8", "MNB12"):
            if name in devices:
                currents[name] = bias * ratio(name, "MNB3")
        currents["MPB14"] = reference_p * ratio("MPB14", "MPB9")
        currents["MNB10"] = currents["MPB14"]
        currents["MNB11"] = currents["MNB9"]
        if "MPB15" in devices:
            currents["MPB15"] = currents["MNB12"]
            for name in ("MOA9", "MOA10"):
                currents[name] = currents["MPB15"] * ratio(name, "MPB15")
        else:
            _complementary_loads(currents)
        if "MPR" in devices:
            currents["MPR"] = currents["MRR"] = currents["MNR"] = reference_p * ratio("MPR", "MPB9")
    return currents


def _complementary_loads(currents):
    """Each mirror of the complementary OA carries half of its stage's tail."""
    currents["MOA3"] = currents["MOA4"] = currents["MOA5"] / 2
    currents["MOA9"] = currents["MOA10"] = currents["MOA8"] / 2


def folded(devices):
    """True for a wide sizing whose OA is the folded cascode."""
    return "complementary" not in moccii.features_of(devices)


def _mirrored(model, name, gate, drain, body=0.0):
    """Current of one device at a gate voltage and its own drain voltage, magnitudes, in A."""
    size = model.sizing.devices[name]
    point = model.tables.lookup(size.type, model.corner.process, model.corner.temperature, size.length,
                                size.finger_width, _clamp(drain, DRAIN_BOUNDS), _clamp(body, BODY_BOUNDS), vgs=gate)
    return point["id_w"] * size.width


def mirror_currents(model, op, currents, vdd, variant):
    """Branch currents with each mirror output at its reference's gate voltage and its own drain voltage.

    The width ratios of branch_currents hold only where every drain sits
    where its reference's does. The references of the 4·IBIAS sink and of
    the pMOS sources sit 0.1 V to 0.3 V lower, so the outputs with a long
    drain run 10 % to 16 % over their ratio.
    """
    nodes, found = op["nodes"], dict(currents)

    # nMOS mirrors of IBIAS
    gate = nodes["IBIAS"]
    drains = {"MNB1": nodes["SN"], "MNB6": nodes["NP"], "MNB8": nodes["VCP"]}
    if variant == "wide":
        if "PBO" in nodes:
            drains["MNB12"] = nodes["PBO"]
        if "TAILN" in nodes:
            drains["MOA8"] = nodes["TAILN"]
    for name, drain in drains.items():
        found[name] = _mirrored(model, name, gate, drain)
    found["MNB2"] = found["MNB1"]
    found["MNB7"] = found["MPB10"] = found["MPB9"] = found["MNB6"]
    found["MPB11"] = found["MNB8"]

    # pMOS mirrors of PB, with MPB9 at its new current
    gate = vdd - nodes["PB"]
    sources = {f"MPB{2 * index - 1}": vdd - nodes[f"P{index}"] for index in range(1, 5)}
    sources["MPB13"] = vdd - nodes["VB"]
    if "TAILP" in nodes:
        sources["MOA5"] = vdd - nodes["TAILP"]
    if variant == "wide":
        sources["MPB14"] = vdd - nodes["VC"]
    if "RB" in nodes:
        sources["MPR"] = vdd - nodes["RB"]
    scale = found["MPB9"] / _mirrored(model, "MPB9", gate, vdd - nodes["PR"])
    for name, drain in sources.items():
        found[name] = scale * _mirrored(model, name, gate, drain)
    for index in range(1, 5):
        found[f"MPB{2 * index}"] = found[f"MPB{2 * index - 1}"]
    found["MNB9"] = found["MPB13"]
    if "RB" in nodes:
        found["MRR"] = found["MNR"] = found["MPR"]

    # VCN from the VCP diode, and the OA sources from theirs
    gate = vdd - nodes["VCP"]
    found["MPB12"] = found["MNB5"] = found["MPB11"] * (_mirrored(model, "MPB12", gate, vdd - nodes["VCN"])
                                                       / _mirrored(model, "MPB11", gate, gate))
    if variant == "wide":
        found["MNB11"] = found["MNB9"]
        found["MNB10"] = found["MPB14"]
    if variant == "wide" and "PBO" not in nodes:
        _complementary_loads(found)
    elif variant == "wide":
        found["MPB15"] = found["MNB12"]
        gate = vdd - nodes["PBO"]
        reference = _mirrored(model, "MPB15", gate, gate)
        for side, name in ((1, "MOA9"), (2, "MOA10")):
            found[name] = found["MPB15"] * _mirrored(model, name, gate, vdd - nodes[f"FP{side}"]) / reference
    return found


def fold_margin(currents):
    """Current left in a folded-cascode branch when the nMOS pair steers its whole tail there.

    A negative margin lets the fold run dry, and the wide OA then latches
    with G at VDD, as a full-circuit run of the first wide sizing showed.
    """
    if "MPB15" not in currents:
        # The complementary OA has no fold. Its loads run dry only with
        # their tail, so the least load current stands in.
        return min(currents["MOA3"], currents["MOA9"])
    return currents["MOA9"] - currents["MOA8"]


def supply_branches(currents, conditions, variant):
    """Current from VDD by named branch, IBIAS included, in A."""
    branches = [
        ("IBIAS input",    conditions.bias_current),
        ("X source",       currents["MPB1"]),
        ("ZP source",      currents["MPB3"]),
        ("ZM1 source",     currents["MPB5"]),
        ("ZM2 source",     currents["MPB7"]),
        ("pMOS reference", currents["MPB9"]),
        ("VCN branch",     currents["MPB12"]),
        ("VCP branch",     currents["MPB11"]),
        ("VB branch",      currents["MPB13"]),
        ("latch guard",    currents["MGB"]),
    ]
    if variant == "paper":
        branches.append(("OA", currents["MOA5"]))
    else:
        branches.append(("VC branch", currents["MPB14"]))
        if "MPB15" in currents:
            branches.append(("OA source reference", currents["MPB15"]))
        if "MPR" in currents:
            branches.append(("nulling replica", currents["MPR"]))
        branches.append(("OA", currents["MOA5"] + currents["MOA9"] + currents["MOA10"]))
    return branches


# Current budget of architecture 2.8: the fixed branches, and a share of
# IBIAS for each bias branch.
FIXED_BRANCHES   = ("IBIAS input", "X source", "ZP source", "ZM1 source", "ZM2 source")
BRANCH_SHARE     = 1 / 16
BIAS_BUDGET      = 11e-6        # A, every bias branch together
OA_BUDGET        = 20e-6        # A, tails, folds and mirrors
SCHEMATIC_BUDGET = 156e-6       # A, the whole block on the schematic


# Bias nodes that a candidate may decouple: the rail of each cap_mim_m3_1
# and the device whose branch charges it.
DECOUPLED = {
    "VB":  ("VSS", "MPB13"),
    "VC":  ("VSS", "MPB14"),
    "VCN": ("VSS", "MPB12"),
    "VCP": ("VDD", "MNB8"),
    "PB":  ("VDD", "MNB7"),
    "PBO": ("VDD", "MNB12"),
}


def charging_time(capacitance, voltage, current):
    """Time for CURRENT to charge CAPACITANCE to VOLTAGE, C·V/I, in s."""
    if not current > 0:
        raise PredictError(f"a decoupling capacitor has no charging current ({current!r} A)")
    return capacitance * voltage / current


def current_budget(branches, conditions):
    """Figures of the current budget, each as (name, value in uA, limit, note), from named branches."""
    bias = [(name, current) for name, current in branches if name not in FIXED_BRANCHES and name != "OA"]
    oa = [current for name, current in branches if name == "OA"]
    if len(oa) != 1:
        raise PredictError("the supply branches name no single OA branch")
    if not bias:
        raise PredictError("the supply branches name no bias branch")
    each = BRANCH_SHARE * conditions.bias_current * 1e6
    figures = [(f"branch_ua.{name.replace(' ', '_')}", current * 1e6, Limit(None, each)) for name, current in bias]
    largest = max(bias, key=lambda item: item[1])
    figures.append(("branch_ua", largest[1] * 1e6, Limit(None, each), largest[0]))
    figures.append(("bias_ua", sum(current for _, current in bias) * 1e6, Limit(None, BIAS_BUDGET * 1e6)))
    figures.append(("oa_ua", oa[0] * 1e6, Limit(None, OA_BUDGET * 1e6)))
    figures.append(("supply_schematic_ua", sum(current for _, current in branches) * 1e6,
                    Limit(None, SCHEMATIC_BUDGET * 1e6)))
    return figures


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def _clamp(value, bounds):
    return min(max(value, bounds[0]), bounds[1])


class CornerModel:
    """Table lookups of the sized devices at one corner."""

    def __init__(self, tables, sizing, corner, rx):
        self.tables = tables
        self.sizing = sizing
        self.corner = corner
        self.rx = rx
        self.clamped = 0

    def point(self, name, current, vds, vsb):
        size = self.sizing.devices[name]
        drain, body = _clamp(vds, DRAIN_BOUNDS), _clamp(vsb, BODY_BOUNDS)
        if abs(drain - vds) > 1e-9 or abs(body - vsb) > 1e-9:
            self.clamped += 1
        point = self.tables.lookup(size.type, self.corner.process, self.corner.temperature, size.length,
                                   size.finger_width, drain, body, id_w=current / size.width)
        point = dict(point)
        point["id"] = current
        point["gm"] = point["gm_id"] * current
        point["gds"] = point["gm"] / point["gm_gds"]
        point["gmb"] = point["gmb_gm"] * point["gm"]
        point["vds"] = vds
        return point

    def diode(self, name, current, vsb=0.0):
        """Gate voltage of a diode-connected device, drain at gate."""
        voltage = 0.6
        for _ in range(PASSES):
            voltage = self.point(name, current, voltage, vsb)["vgs"]
        return voltage


def vb_foot(model, current):
    """Drain voltage of the VB foot, whose gate is VB above MN3's replica.

    The foot needs less V_GS as its drain rises while VB rises with it, so
    the one crossing is found by bisection.
    """
    def excess(drop):
        foot = model.point("MNB11", current, drop, 0.0)["vgs"]
        return foot - drop - model.diode("MNB9", current, drop)

    low, high = FOOT_RANGE
    if excess(low) < 0 or excess(high) > 0:
        raise PredictError(f"the VB foot finds no drain voltage between {low:g} V and {high:g} V at "
                           f"{model.corner.name}")
    for _ in range(40):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def operating_point(model, variant, conditions, currents, vdd, y):
    """Node voltages and device points with Y at the given voltage."""
    middle = vdd / 2
    out = conditions.output
    rx = model.rx
    i_x = (y - middle) / rx
    nodes = {"Y": y, "X": y, "VDD": vdd}
    points = {}

    # Currents of the current amplifier
    source_x = currents["MPB1"]
    first = source_x - i_x
    sink = currents["MNB1"]
    into_s = currents["MNB10"] + currents.get("MNR", 0.0) if variant == "wide" else 0.0
    third = (sink - into_s - 2 * first) / 2
    amplifier = {"MN1": first, "MN2": first, "MN3": third, "MN4": third}

    # nMOS reference and sink
    vcn = model.diode("MNB5", currents["MNB5"])
    nr, node_s, sn = 0.2, 0.3, 0.2
    for _ in range(PASSES):
        v_ibias = model.point("MNB3", currents["MNB3"], nr, 0.0)["vgs"]
        nr = vcn - model.point("MNB4", currents["MNB4"], v_ibias - nr, nr)["vgs"]
    nodes.update(VCN=vcn, NR=nr, IBIAS=v_ibias)

    # Bias of MN3, MN4 and the cascodes
    if variant == "paper":
        vb = model.diode("MNB9", currents["MNB9"])
    else:
        nodes["SB"] = vb_foot(model, currents["MNB9"])
        vb = nodes["SB"] + model.diode("MNB9", currents["MNB9"], nodes["SB"])
    vcp = vdd - model.diode("MPB11", currents["MPB11"])
    nodes.update(VB=vb, VCP=vcp)
    # Node S, VC, the MN drains and G
    drains = {"MN1": y, "MN2": out, "MN3": out, "MN4": out}
    vc = node_s + 0.9
    for _ in range(PASSES):
        if variant == "wide":
            vc = node_s + model.diode("MNB10", currents["MNB10"], node_s)
            for index, name in enumerate(("MN1", "MN2", "MN3", "MN4"), start=1):
                top = y if index == 1 else out
                cascode = f"MC{index}"
                drains[name] = vc - model.point(cascode, amplifier[name], top - drains[name], drains[name])["vgs"]
        node_s = vb - model.point("MN3", third, drains["MN3"] - node_s, node_s)["vgs"]
        sn = vcn - model.point("MNB2", sink, node_s - sn, sn)["vgs"]
    gate = node_s + model.point("MN1", first, drains["MN1"] - node_s, node_s)["vgs"]
    nodes.update(S=node_s, SN=sn, G=gate)
    if variant == "wide":
        nodes["VC"] = vc
        if "MPB15" in currents:
            pbo = vdd - model.diode("MPB15", currents["MPB15"])
            nodes["PBO"] = pbo
            points["MNB12"] = model.point("MNB12", currents["MNB12"], pbo, 0.0)
    for index, name in enumerate(("MN1", "MN2", "MN3", "MN4"), start=1):
        nodes[f"D{index}"] = drains[name]
        points[name] = model.point(name, amplifier[name], drains[name] - node_s, node_s)
        if variant == "wide":
            top = y if index == 1 else out
            points[f"MC{index}"] = model.point(f"MC{index}", amplifier[name], top - drains[name], drains[name])
    points["MNB1"] = model.point("MNB1", sink, sn, 0.0)
    points["MNB2"] = model.point("MNB2", sink, node_s - sn, sn)
    points["MNB3"] = model.point("MNB3", currents["MNB3"], nr, 0.0)
    points["MNB4"] = model.point("MNB4", currents["MNB4"], v_ibias - nr, nr)

    # pMOS reference and the four sources
    pr, pb = vdd - 0.3, vdd - 1.0
    for _ in range(PASSES):
        pb = vdd - model.point("MPB9", currents["MPB9"], vdd - pr, 0.0)["vgs"]
        pr = vcp + model.point("MPB10", currents["MPB10"], pr - pb, vdd - pr)["vgs"]
    nodes.update(PB=pb, PR=pr)
    points["MPB9"] = model.point("MPB9", currents["MPB9"], vdd - pr, 0.0)
    points["MPB10"] = model.point("MPB10", currents["MPB10"], pr - pb, vdd - pr)
    np_node = 0.2
    for _ in range(PASSES):
        np_node = vcn - model.point("MNB7", currents["MNB7"], pb - np_node, np_node)["vgs"]
    points["MNB6"] = model.point("MNB6", currents["MNB6"], np_node, 0.0)
    points["MNB7"] = model.point("MNB7", currents["MNB7"], pb - np_node, np_node)
    nodes["NP"] = np_node
    for index, output in enumerate(("X", "ZP", "ZM1", "ZM2"), start=1):
        bottom, cascode = f"MPB{2 * index - 1}", f"MPB{2 * index}"
        level = y if output == "X" else out
        inner = vdd - 0.3
        for _ in range(PASSES):
            inner = vcp + model.point(cascode, currents[cascode], inner - level, vdd - inner)["vgs"]
        nodes[f"P{index}"] = inner
        points[bottom] = model.point(bottom, currents[bottom], vdd - inner, 0.0)
        points[cascode] = model.point(cascode, currents[cascode], inner - level, vdd - inner)

    if "MNR" in currents:
        points.update(_nulling_points(model, currents, nodes))

    # OA
    oa = _oa_point(model, variant, currents, nodes, vdd, y)
    points.update(oa["points"])
    nodes.update(oa["nodes"])
    return {"nodes": nodes, "points": points, "oa": oa, "currents": dict(currents, **amplifier)}


# Drain voltage at which the nulling resistor is looked up, the lowest of
# the tables. It carries no DC current, and the conductance at 0 V follows
# from the square law, 2·ID/VDS - gds at this drain voltage.
TRIODE_DRAIN = gmid.DRAIN_VOLTAGES[0]


def triode_point(model, name, gate, body):
    """Table point of a device in triode with no DC current, gds its conductance at V_DS = 0."""
    size = model.sizing.devices[name]
    point = dict(model.tables.lookup(size.type, model.corner.process, model.corner.temperature, size.length,
                                     size.finger_width, TRIODE_DRAIN, _clamp(body, BODY_BOUNDS), vgs=gate))
    current = point["id_w"] * size.width
    slope = point["gm_id"] * current / point["gm_gds"]
    point.update(id=0.0, gm=0.0, gmb=0.0, gds=2 * current / TRIODE_DRAIN - slope, vds=0.0)
    return point


def _nulling_points(model, currents, nodes):
    """Points of the nulling resistor and its replica, with nodes RG and RB added to NODES."""
    node_s = nodes["S"]
    replica = model.diode("MNR", currents["MNR"], node_s)
    nodes["RG"] = node_s + replica
    diode = model.diode("MRR", currents["MRR"], nodes["RG"])
    nodes["RB"] = nodes["RG"] + diode
    vdd = nodes["VDD"]
    return {
        "MNR": model.point("MNR", currents["MNR"], replica, node_s),
        "MRR": model.point("MRR", currents["MRR"], diode, nodes["RG"]),
        "MPR": model.point("MPR", currents["MPR"], vdd - nodes["RB"], 0.0),
        "MRZ": triode_point(model, "MRZ", nodes["RB"] - nodes["G"], nodes["G"]),
    }


def _pmos_stage(model, tail, mirror, gate, vdd, y, top):
    """Points of the pMOS five-transistor stage and its tail node, from a first guess TOP."""
    half = tail / 2
    for _ in range(PASSES):
        top = y + model.point("MOA2", half, top - gate, 0.0)["vgs"]
    points = {"MOA1": model.point("MOA1", half, top - mirror, 0.0),
              "MOA2": model.point("MOA2", half, top - gate, 0.0),
              "MOA3": model.point("MOA3", half, mirror, 0.0),
              "MOA4": model.point("MOA4", half, gate, 0.0),
              "MOA5": model.point("MOA5", tail, vdd - top, 0.0)}
    return points, top


def _oa_point(model, variant, currents, nodes, vdd, y):
    gate = nodes["G"]
    points, found = {}, {}
    tail = currents["MOA5"]
    if variant == "paper":
        mirror = model.diode("MOA3", tail / 2)
        points, top = _pmos_stage(model, tail, mirror, gate, vdd, y, y + 0.7)
        found = {"MIRROR": mirror, "TAIL": top}
        return {"points": points, "nodes": found, "pmos": True, "nmos": False}

    # Wide: which pairs conduct at this Y
    limits = input_limits(model, variant, currents, vdd)
    pmos = y <= limits["pmos_top"]
    nmos = y >= limits["nmos_bottom"]
    if not folded(model.sizing.devices):
        return _complementary_point(model, currents, nodes, vdd, y, limits, pmos, nmos)
    tail_n = currents["MOA8"]
    into_bottom = tail / 2 if pmos else 0.0
    from_top = tail_n / 2 if nmos else 0.0
    cascode = currents["MOA9"] - from_top
    bottom = cascode + into_bottom
    if cascode <= 0:
        raise PredictError(f"the OA's folded cascode runs dry: MOA9 gives {currents['MOA9'] * 1e6:.3g} uA "
                           f"and the nMOS pair takes {from_top * 1e6:.3g} uA of it")
    fp = {1: vdd - 0.3, 2: vdd - 0.3}
    fn = {1: 0.2, 2: 0.2}
    mirror = 0.6
    for _ in range(PASSES):
        mirror = model.point("MOA3", bottom, fn[1], 0.0)["vgs"]
        for side, drain in ((1, mirror), (2, gate)):
            fp[side] = nodes["VCP"] + model.point(f"MOA{10 + side}", cascode, fp[side] - drain, vdd - fp[side])["vgs"]
            fn[side] = nodes["VCN"] - model.point(f"MOA{12 + side}", cascode, drain - fn[side], fn[side])["vgs"]
    for side, drain in ((1, mirror), (2, gate)):
        points[f"MOA{8 + side}"] = model.point(f"MOA{8 + side}", currents["MOA9"], vdd - fp[side], 0.0)
        points[f"MOA{10 + side}"] = model.point(f"MOA{10 + side}", cascode, fp[side] - drain, vdd - fp[side])
        points[f"MOA{12 + side}"] = model.point(f"MOA{12 + side}", cascode, drain - fn[side], fn[side])
        points[f"MOA{2 + side}"] = model.point(f"MOA{2 + side}", bottom, fn[side], 0.0)
        found[f"FP{side}"], found[f"FN{side}"] = fp[side], fn[side]
    found["MIRROR"] = mirror
    if pmos:
        top = y + model.point("MOA2", tail / 2, 0.5, 0.0)["vgs"]
        points["MOA1"] = model.point("MOA1", tail / 2, top - fn[1], 0.0)
        points["MOA2"] = model.point("MOA2", tail / 2, top - fn[2], 0.0)
        points["MOA5"] = model.point("MOA5", tail, vdd - top, 0.0)
        found["TAILP"] = top
    if nmos:
        low = y - 0.5
        for _ in range(PASSES):
            low = y - model.point("MOA7", tail_n / 2, fp[2] - low, max(low, 0.0))["vgs"]
        points["MOA6"] = model.point("MOA6", tail_n / 2, fp[1] - low, max(low, 0.0))
        points["MOA7"] = model.point("MOA7", tail_n / 2, fp[2] - low, max(low, 0.0))
        points["MOA8"] = model.point("MOA8", tail_n, low, 0.0)
        found["TAILN"] = low
    return {"points": points, "nodes": found, "pmos": pmos, "nmos": nmos, "limits": limits}


def _complementary_point(model, currents, nodes, vdd, y, limits, pmos, nmos):
    """Points of the two five-transistor stages; a stage whose pair does not conduct is left out whole."""
    gate = nodes["G"]
    points = {}

    # The mirrors' diode voltages, which the input limits read even where a stage is off
    found = {"MIRROR": model.diode("MOA3", currents["MOA5"] / 2),
             "MIRRORP": vdd - model.diode("MOA9", currents["MOA8"] / 2)}
    if pmos:
        start = y + model.point("MOA2", currents["MOA5"] / 2, 0.5, 0.0)["vgs"]
        stage, found["TAILP"] = _pmos_stage(model, currents["MOA5"], found["MIRROR"], gate, vdd, y, start)
        points.update(stage)
    if nmos:
        half = currents["MOA8"] / 2
        mirror = found["MIRRORP"]
        low = y - 0.5
        for _ in range(PASSES):
            low = y - model.point("MOA7", half, gate - low, max(low, 0.0))["vgs"]
        points["MOA6"] = model.point("MOA6", half, mirror - low, max(low, 0.0))
        points["MOA7"] = model.point("MOA7", half, gate - low, max(low, 0.0))
        points["MOA8"] = model.point("MOA8", currents["MOA8"], low, 0.0)
        points["MOA9"] = model.point("MOA9", half, vdd - mirror, 0.0)
        points["MOA10"] = model.point("MOA10", half, vdd - gate, 0.0)
        found["TAILN"] = low
    return {"points": points, "nodes": found, "pmos": pmos, "nmos": nmos, "limits": limits}


def input_limits(model, variant, currents, vdd):
    """Highest and lowest Y at which each input pair keeps its tail and itself saturated."""
    tail = currents["MOA5"]
    pair_p = model.point("MOA2", tail / 2, 0.5, 0.0)
    tail_p = model.point("MOA5", tail, 0.3, 0.0)
    limits = {"pmos_top": vdd - pair_p["vgs"] - tail_p["vdsat"]}
    if variant == "paper":
        return limits
    tail_n = currents["MOA8"]
    sink = model.point("MOA8", tail_n, 0.3, 0.0)
    bottom = sink["vdsat"]
    pair_n = model.point("MOA7", tail_n / 2, 0.5, bottom)
    limits["nmos_bottom"] = bottom + pair_n["vgs"]
    return limits


# ---------------------------------------------------------------------------
# Figures of one corner
# ---------------------------------------------------------------------------

def mismatch_sigma(device_type, size):
    """σ of one device's threshold in V, from the kit's matching constant."""
    return kit.mismatch_vth(device_type) / math.sqrt(size.width * size.length)


def _gms(point):
    return point["gm"] + point["gmb"]


def parallel(first, second):
    return 1 / (1 / first + 1 / second)


def loop_gain(gain_oa, gm_loop, load):
    """T0 of the X loop: OA gain, MN1's share of gm, and the load at X."""
    return gain_oa * gm_loop * load


def x_resistance(load, t0):
    """Resistance into X with Rx connected, as the zout bench measures it."""
    return load / (1 + t0)


def small_signal(op, variant, rx):
    """Loop gain, X resistance and the three transconductances at one Y."""
    points = op["points"]
    mn1, mn3 = points["MN1"], points["MN3"]
    gm_loop = mn1["gm"] * _gms(mn3) / (_gms(mn1) + _gms(mn3))
    node_s = 1 / (_gms(points["MN2"]) + _gms(mn3) + _gms(points["MN4"]))
    r_mn = 1 / mn1["gds"] + node_s * (1 + _gms(mn1) / mn1["gds"])
    if variant == "paper":
        g_stack = mn1["gds"]
        r_down = r_mn
    else:
        mc1 = points["MC1"]
        g_stack = mn1["gds"] * mc1["gds"] / (_gms(mc1) + mc1["gds"] + mn1["gds"])
        r_down = r_mn + (1 + _gms(mc1) * r_mn) / mc1["gds"]
    bottom, cascode = points["MPB1"], points["MPB2"]
    r_source = 1 / bottom["gds"] + (1 + _gms(cascode) / bottom["gds"]) / cascode["gds"]
    r_x = parallel(r_down, r_source)
    load = parallel(rx, r_x)

    oa = op["oa"]
    if variant == "paper":
        pair, mirror = points["MOA2"], points["MOA4"]
        gm_a = pair["gm"]
        gain_oa = gm_a / (pair["gds"] + mirror["gds"])
    elif "MOA12" not in points:
        gm_a = (points["MOA2"]["gm"] if oa["pmos"] else 0.0) + (points["MOA7"]["gm"] if oa["nmos"] else 0.0)
        conductance = sum(points[name]["gds"] for name in ("MOA2", "MOA4", "MOA7", "MOA10") if name in points)
        gain_oa = gm_a / conductance
    else:
        gm_a = (points["MOA2"]["gm"] if oa["pmos"] else 0.0) + (points["MOA7"]["gm"] if oa["nmos"] else 0.0)
        below_up = points["MOA10"]["gds"] + (points["MOA7"]["gds"] if oa["nmos"] else 0.0)
        below_down = points["MOA4"]["gds"] + (points["MOA2"]["gds"] if oa["pmos"] else 0.0)
        up = (1 + _gms(points["MOA12"]) / below_up) / points["MOA12"]["gds"] + 1 / below_up
        down = (1 + _gms(points["MOA14"]) / below_down) / points["MOA14"]["gds"] + 1 / below_down
        gain_oa = gm_a / (1 / up + 1 / down)

    loop = loop_gain(gain_oa, gm_loop, load)
    closed = loop / (1 + loop)
    conductance = 1 / rx + 1 / r_source
    return {
        "gm_a": gm_a, "gain_oa": gain_oa, "gm_loop": gm_loop, "r_x": r_x, "load": load,
        "t0": loop, "gain_yx": closed, "rx_ohm": x_resistance(load, loop), "g_stack": g_stack,
        "r_source": r_source,
        "gm_zp": closed * (conductance + g_stack),
        "gm_zm": -closed * (conductance + g_stack / 2),
    }


def offsets(op, variant, sizing):
    """σ of the OA's input offset and of the two pairs' offset difference, in V."""
    devices, points, oa = sizing.devices, op["points"], op["oa"]

    def pair(name):
        return 2 * mismatch_sigma(devices[name].type, devices[name]) ** 2

    if variant == "paper":
        gm_a = points["MOA2"]["gm"]
        variance = pair("MOA1") + (points["MOA4"]["gm"] / gm_a) ** 2 * pair("MOA3")
        return math.sqrt(variance), None
    gm_p = points["MOA2"]["gm"] if oa["pmos"] else 0.0
    gm_n = points["MOA7"]["gm"] if oa["nmos"] else 0.0
    gm_a = gm_p + gm_n
    loads = sum(points[name]["gm"] ** 2 * pair(reference) for name, reference in (("MOA10", "MOA9"), ("MOA4", "MOA3"))
                if name in points)
    variance = (gm_p ** 2 * pair("MOA1") + gm_n ** 2 * pair("MOA6") + loads) / gm_a ** 2
    crossover = math.sqrt(pair("MOA1") + pair("MOA6"))
    return math.sqrt(variance), crossover


def systematic_offset(op, variant, signal):
    """V(X) - V(Y) without mismatch, from the OA load's unequal drains."""
    points, nodes = op["points"], op["nodes"]
    if variant == "paper":
        # The pair's own g_ds counts as the load's does: the drains of MOA1
        # and MOA2 differ by the same step, and at L = 0.3 um the pair's g_ds
        # is several times the load's.
        conductance = points["MOA4"]["gds"] + points["MOA2"]["gds"]
        unbalance = conductance * (nodes["G"] - nodes["MIRROR"])
        return unbalance / signal["gm_a"]
    if "FN1" not in nodes:
        # Each stage of the complementary OA as the paper's stage, the nMOS
        # twin's drains against its own mirror.
        unbalance = 0.0
        for load, pair, mirror in (("MOA4", "MOA2", "MIRROR"), ("MOA10", "MOA7", "MIRRORP")):
            if load in points:
                unbalance += (points[load]["gds"] + points[pair]["gds"]) * (nodes["G"] - nodes[mirror])
        return unbalance / signal["gm_a"]
    return (nodes["G"] - nodes["MIRROR"]) / signal["gain_oa"]


def matching(op, sizing, signal, rx):
    """Mirror matching of ZP and ZM, 3σ plus the systematic error, as fractions."""
    devices, points = sizing.devices, op["points"]

    def ratio_sigma(name):
        size = devices[name]
        return points[name]["gm_id"] * math.sqrt(2) * mismatch_sigma(size.type, size)

    first, third = ratio_sigma("MN1"), ratio_sigma("MN3")
    zp = 3 * first + abs(signal["gm_zp"] * rx - 1)
    zm = 3 * math.sqrt(first ** 2 + third ** 2) / 2 + abs(signal["gm_zm"] * rx + 1)
    return zp, zm, first


# Diodes keep V_DS = V_GS and need no check, nor does the nulling resistor,
# which is in triode by design. In the wide OA each pair and its tail are
# checked only at the end of the sweep that the pair covers.
DIODES = ("MNB5", "MNB9", "MPB11", "MNB10", "MPB15", "MRR", "MNR", "MRZ")
PAIR_ENDS = {"MOA1": "bottom", "MOA2": "bottom", "MOA5": "bottom",
             "MOA6": "top", "MOA7": "top", "MOA8": "top"}


def headrooms(op, end, variant):
    """V_DS - V_DS,sat of every device with a drain to check, by name."""
    result = {}
    for name, point in op["points"].items():
        if name in DIODES:
            continue
        if variant == "wide" and PAIR_ENDS.get(name, end) != end:
            continue
        result[f"{name}.{end}"] = point["vds"] - point["vdsat"]
    return result


# ---------------------------------------------------------------------------
# Every corner
# ---------------------------------------------------------------------------

def load_resistance(spec):
    """Rx of the test conditions: the inverse of the middle of the ZP window."""
    window = spec.row("gm_zp")
    if window.minimum is None or window.maximum is None:
        raise PredictError(f"{spec.path}: row gm_zp needs both a min and a max")
    return 1 / ((window.minimum + window.maximum) / 2 * 1e-6)


def predict(sizing, spec, conditions, choices, tables):
    """Every DC figure at every corner of the specification."""
    variant = sizing.variant
    window = spec.row("gm_zp")
    rx = load_resistance(spec)
    gain_min = spec.limit("gain_yx", "minimum")
    currents = branch_currents(sizing, conditions, variant)
    branches = supply_branches(currents, conditions, variant)
    supply = sum(current for _, current in branches)
    highest_vdd = max(corner.vdd for corner in spec.corners)
    half_window = (window.maximum - window.minimum) / (window.maximum + window.minimum)

    figures = []
    clamped = 0
    for corner in spec.corners:
        model = CornerModel(tables, sizing, corner, rx)
        middle = corner.vdd / 2
        ends = {"bottom": middle - conditions.sweep, "top": middle + conditions.sweep}
        centre_op = operating_point(model, variant, conditions, currents, corner.vdd, middle)
        signal = small_signal(centre_op, variant, rx)
        name = corner.name

        def add(figure, value, limit=NO_LIMIT, note=""):
            figures.append(Figure(figure, name, value, limit, note))

        add("t0", signal["t0"], Limit(gain_min / (1 - gain_min), None))
        add("gain_yx", signal["gain_yx"], Limit(gain_min, None))
        row = spec.row("rx")
        add("rx_ohm", signal["rx_ohm"], Limit(None, row.maximum))
        for figure, key, row_name in (("gm_zp_us", "gm_zp", "gm_zp"), ("gm_zm1_us", "gm_zm", "gm_zm1"),
                                      ("gm_zm2_us", "gm_zm", "gm_zm2")):
            row = spec.row(row_name)
            add(figure, signal[key] * 1e6, Limit(row.minimum, row.maximum))
        add("node_s_v", centre_op["nodes"]["S"])

        # Input range
        limits = input_limits(model, variant, currents, corner.vdd)
        if variant == "paper":
            top = limits["pmos_top"]
            bottom = _pair_bottom(model, variant, currents, centre_op)
        else:
            top = max(limits["pmos_top"], _nmos_top(centre_op))
            bottom = min(_pair_bottom(model, variant, currents, centre_op), limits["nmos_bottom"])
            add("pair_overlap_mv", (limits["pmos_top"] - limits["nmos_bottom"]) * 1e3,
                Limit(choices.overlap * 1e3, None))
            add("fold_margin_ua", fold_margin(currents) * 1e6, Limit(0, None))
        add("input_top_v", top, Limit(ends["top"], None))
        add("input_bottom_v", bottom, Limit(None, ends["bottom"]))

        # Headroom at both ends of the sweep
        rooms = {}
        for end, y in ends.items():
            op = operating_point(model, variant, conditions, currents, corner.vdd, y)
            rooms.update(headrooms(op, end, variant))
        for key, value in rooms.items():
            add(f"headroom_mv.{key}", value * 1e3, Limit(HEADROOM * 1e3, None))
        least = min(rooms, key=rooms.get)
        add("headroom_mv", rooms[least] * 1e3, Limit(HEADROOM * 1e3, None), least)

        # Offsets and matching
        sigma, crossover = offsets(centre_op, variant, sizing)
        add("offset_3sigma_mv", 3 * sigma * 1e3, Limit(None, spec.limit("offset", "maximum")))
        row = spec.row("offset_systematic")
        add("offset_systematic_mv", systematic_offset(centre_op, variant, signal) * 1e3,
            Limit(row.minimum, row.maximum))
        zp, zm, first = matching(centre_op, sizing, signal, rx)
        add("match_zp_pct", zp * 100, Limit(None, half_window * 100))
        add("match_zm_pct", zm * 100, Limit(None, half_window * 100))
        add("mn_sigma_pct", first * 100, NO_LIMIT, "σ of the MN2 to MN1 current ratio")
        add("mc_margin_zp_pct", (half_window - zp) * 100, NO_LIMIT, "margin of the _mc rows of ZP")
        add("mc_margin_zm_pct", (half_window - zm) * 100, NO_LIMIT, "margin of the _mc rows of ZM")
        if crossover is not None:
            allowed = spec.limit("nonlin_zp", "maximum") / 100 * conditions.sweep
            add("crossover_3sigma_mv", 3 * crossover * 1e3, Limit(None, allowed * 1e3))

        # Supply
        ceiling = spec.limit("supply_current", "maximum")
        if corner.vdd >= highest_vdd:
            ceiling -= choices.supply_margin * 1e6
        add("supply_ua", supply * 1e6, Limit(None, ceiling))
        if variant == "wide":
            mirrored = mirror_currents(model, centre_op, currents, corner.vdd, variant)
            for figure in current_budget(supply_branches(mirrored, conditions, variant), conditions):
                add(*figure)
            for node, (rail, device) in DECOUPLED.items():
                if node in getattr(choices, "decoupling", {}):
                    capacitance = kit.mim_capacitance(choices.decoupling[node], getattr(corner, "cap", "typical"))
                    level = centre_op["nodes"][node] if rail == "VSS" else corner.vdd - centre_op["nodes"][node]
                    add(f"charge_us.{node}", charging_time(capacitance, level, mirrored[device]) * 1e6,
                        Limit(None, spec.limit("startup", "maximum")), f"from {device}")
        clamped += model.clamped
    return figures, branches, clamped


def _pair_bottom(model, variant, currents, op):
    """Lowest Y at which the pMOS pair stays saturated."""
    points, nodes = op["points"], op["nodes"]
    tail = currents["MOA5"]
    pair = model.point("MOA2", tail / 2, 0.5, 0.0)
    drains = (nodes["FN1"], nodes["FN2"]) if "FN1" in nodes else (nodes["MIRROR"], nodes["G"])
    return max(drains) + pair["vdsat"] - pair["vgs"]


def _nmos_top(op):
    """Highest Y at which the nMOS pair stays saturated."""
    nodes, points = op["nodes"], op["points"]
    if "MOA7" not in points:
        return -math.inf
    pair = points["MOA7"]
    drains = (nodes["FP1"], nodes["FP2"]) if "FP1" in nodes else (nodes["MIRRORP"], nodes["G"])
    return min(drains) - pair["vdsat"] + pair["vgs"]


# ---------------------------------------------------------------------------
# Diode stack across the supply
# ---------------------------------------------------------------------------


def stack_current(tables, corner, stack, vdd):
    """Current of diodes stacked across VDD, each a (type, W, L, finger width).

    The stack's voltage rises with its current, so the current is found by
    bisection in its logarithm. Body effect is left out, which only lowers
    the current further. A stack that needs more than VDD even at the
    table's lowest current carries less than that current, which is then
    returned with the second value True.
    """
    def voltage(current):
        total = 0.0
        for device_type, width, length, finger_width in stack:
            table = tables.table(device_type, corner.process, corner.temperature, length)
            gate = 0.6
            for _ in range(PASSES):
                point = table.lookup(finger_width, _clamp(gate, DRAIN_BOUNDS), 0.0, id_w=current / width)
                gate = point["vgs"]
            total += gate
        return total

    floors, ceilings = [], []
    for device_type, width, length, finger_width in stack:
        table = tables.table(device_type, corner.process, corner.temperature, length)
        index = table._width_index(finger_width)
        floors.append(float(table.values["id_w"][index, 0, :, 0].max()) * width)
        ceilings.append(float(table.values["id_w"][index, 0, :, -1].min()) * width)
    low, high = max(floors) * 1.01, min(ceilings) * 0.99
    if voltage(low) > vdd:
        return low, True
    if voltage(high) < vdd:
        raise PredictError(f"the stack carries more than the tables reach, {high * 1e3:.3g} mA")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if voltage(middle) > vdd:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), False


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

COLUMNS = ("figure", "corner", "predicted", "limit", "holds")


def write_csv(figures, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for figure in figures:
            holds = "" if figure.holds is None else ("yes" if figure.holds else "no")
            writer.writerow([figure.name, figure.corner, f"{figure.value:.6g}", figure.limit.text(), holds])
    return path


def summary(figures, variant, typical):
    """Text table of one variant: typical value, worst corner, misses."""
    # Rows of one point of the Y sweep or of one device stay in the CSV.
    names = []
    for figure in figures:
        if figure.name not in names and "." not in figure.name:
            names.append(figure.name)
    lines = [f"Predicted figures of the {variant} variant", ""]
    header = f"{'figure':<22} {'limit':>14} {typical:>14} {'worst corner':>14} {'worst':>10}  misses"
    lines += [header, "-" * len(header)]
    for name in names:
        rows = [figure for figure in figures if figure.name == name]
        # A figure over every corner and Y, such as a spread, has no typical value.
        at_typical = next((figure for figure in rows if figure.corner == typical), None)
        typical_text = f"{at_typical.value:>14.4g}" if at_typical else f"{'':>14}"
        if rows[0].limit == NO_LIMIT:
            worst_text = f"{rows[0].corner:>14} {rows[0].value:>10.4g}" if not at_typical else f"{'':>14} {'':>10}"
            lines.append(f"{name:<22} {'':>14} {typical_text} {worst_text}")
            continue
        bad = worst(rows)
        misses = sum(1 for figure in rows if figure.holds is False)
        lines.append(f"{name:<22} {rows[0].limit.text():>14} {typical_text} "
                     f"{bad.corner:>14} {bad.value:>10.4g}  {misses}")
    missed = [figure for figure in figures if figure.holds is False and "." not in figure.name]
    lines += ["", f"{len(missed)} predicted misses, each the worst of its corner" + (":" if missed else ".")]
    for figure in missed:
        note = f" ({figure.note})" if figure.note else ""
        lines.append(f"  {figure.corner:<14} {figure.name:<34} {figure.value:.4g} against {figure.limit.text()}{note}")
    return "\n".join(lines)


def operating_table(op):
    """Text table of every device's point, as the hand calculations read it."""
    header = (f"{'device':<7} {'ID uA':>8} {'VGS V':>7} {'VDS V':>7} {'VDSAT V':>8} {'gm uS':>9} "
              f"{'gds uS':>10} {'gmb uS':>9} {'gm/ID':>6}")
    lines = [header, "-" * len(header)]
    for name, point in op["points"].items():
        lines.append(f"{name:<7} {point['id'] * 1e6:>8.3f} {point['vgs']:>7.3f} {point['vds']:>7.3f} "
                     f"{point['vdsat']:>8.3f} {point['gm'] * 1e6:>9.3f} {point['gds'] * 1e6:>10.5f} "
                     f"{point['gmb'] * 1e6:>9.3f} {point['gm_id']:>6.2f}")
    return "\n".join(lines)
