# ---------------------------------------------------------------------------
# check.py  own layout check of dummies, order and ring
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from macro_conveyor.blocks import moccii
from macro_conveyor.layout import rules as R

ROW_TOLERANCE = 1000        # nm; gates closer than this in y share a row
FINGERS_PER_UNIT = 2


class CheckError(Exception):
    """The layout cannot be read or extracted, so nothing can be judged."""


@dataclass
class Finger:
    x: int
    y: int
    gate: str
    channel: tuple          # the two diffusion nets, sorted, as source and drain are alike
    name: str = ""          # device name from the topology, or "dummy"


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: GDS does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def extract(path):
    """Fingers with their nets, the typed tap regions and the gate region."""
    layout, top = _read(path)
    top.flatten(True)

    # Flat copies, which must not refer back to the layout
    def flat(pair):
        region = db.Region()
        region.insert(top.begin_shapes_rec(layout.layer(*pair)))
        return region

    flat_nwell = flat(R.NWELL)
    flat_regions = {
        "taps": {"n": (flat(R.TAP) & flat(R.PSDM)) - flat_nwell, "p": flat(R.TAP) & flat(R.NSDM) & flat_nwell},
        "li": flat(R.LI),
        "gates": flat(R.DIFF) & flat(R.POLY),
    }

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def drawn(pair, name):
        return l2n.make_layer(layout.layer(*pair), name)

    def derived(region, name):
        l2n.register(region, name)
        return region

    nwell, diff, tap, poly = drawn(R.NWELL, "nwell"), drawn(R.DIFF, "diff"), drawn(R.TAP, "tap"), drawn(R.POLY, "poly")
    licon, li, mcon = drawn(R.LICON, "licon"), drawn(R.LI, "li"), drawn(R.MCON, "mcon")
    met1, via1, met2 = drawn(R.MET1, "met1"), drawn(R.VIA1, "via1"), drawn(R.MET2, "met2")
    nsdm, psdm = drawn(R.NSDM, "nsdm"), drawn(R.PSDM, "psdm")
    met1_text = l2n.make_text_layer(layout.layer(*R.MET1_PIN), "met1_text")
    met2_text = l2n.make_text_layer(layout.layer(*R.MET2_PIN), "met2_text")
    bulk = l2n.make_layer("bulk")

    # Device layers
    gate = derived(diff & poly, "gate")
    source_drain = derived(diff - poly, "source_drain")
    n_source_drain = derived((source_drain & nsdm) - nwell, "n_source_drain")
    p_source_drain = derived((source_drain & psdm) & nwell, "p_source_drain")
    n_gate = derived(gate - nwell, "n_gate")
    p_gate = derived(gate & nwell, "p_gate")
    p_tap = derived((tap & psdm) - nwell, "p_tap")
    n_tap = derived((tap & nsdm) & nwell, "n_tap")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": n_source_drain, "G": n_gate, "P": poly, "W": bulk})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": p_source_drain, "G": p_gate, "P": poly, "W": nwell})

    # Connectivity
    for region in (n_source_drain, p_source_drain, p_tap, n_tap, poly, licon, li, mcon, met1, via1, met2, nwell, bulk):
        l2n.connect(region)
    for region in (n_source_drain, p_source_drain, p_tap, n_tap, poly):
        l2n.connect(region, licon)
    for lower, upper in ((licon, li), (li, mcon), (mcon, met1), (met1, via1), (via1, met2), (n_tap, nwell)):
        l2n.connect(lower, upper)
    l2n.connect(met1, met1_text)
    l2n.connect(met2, met2_text)
    l2n.connect_global(p_tap, "SUBSTRATE")
    l2n.connect_global(bulk, "SUBSTRATE")
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"{path}: extraction gave no circuit for {top.name}")
    fingers = []
    for device in circuit.each_device():
        terminals = {terminal.name: device.net_for_terminal(terminal.id())
                     for terminal in device.device_class().terminal_definitions()}
        names = {key: net.expanded_name() if net is not None else "" for key, net in terminals.items()}
        centre = device.trans.disp
        fingers.append(Finger(int(round(centre.x / layout.dbu)), int(round(centre.y / layout.dbu)),
                              names["G"], tuple(sorted((names["S"], names["D"])))))
    if not fingers:
        raise CheckError(f"{path}: no transistor found")

    tap_nets = {}
    for polarity, region in (("n", p_tap), ("p", n_tap)):
        tap_nets[polarity] = {net.expanded_name() for net in circuit.each_net()
                              if not l2n.shapes_of_net(net, region, True).is_empty()}

    return dict(flat_regions, fingers=fingers, tap_nets=tap_nets)


# ---------------------------------------------------------------------------
# Naming
# ---------------------------------------------------------------------------

def name_fingers(fingers, topology):
    """Names each finger after its topology device; unlabelled nets are inferred."""
    internal = {net for device in topology.devices for net in (device.drain, device.gate, device.source)
                if net not in topology.ports}
    bound = {}              # unlabelled layout net to internal topology net

    def fits(layout_net, topology_net):
        if not layout_net.startswith("$"):
            return layout_net == topology_net
        if layout_net in bound:
            return bound[layout_net] == topology_net
        return topology_net in internal and topology_net not in bound.values()

    def pairing(finger, device):
        """Layout net to topology net for each terminal, or None where they differ."""
        first, second = finger.channel
        for source, drain in ((first, second), (second, first)):
            pairs = ((finger.gate, device.gate), (source, device.source), (drain, device.drain))
            if all(fits(layout_net, topology_net) for layout_net, topology_net in pairs):
                return pairs
        return None

    ring = topology.ring_net
    for finger in fingers:
        if finger.gate == ring and finger.channel == (ring, ring):
            finger.name = "dummy"

    # Name fingers that fit one device only, then bind their unlabelled nets
    changed = True
    while changed:
        changed = False
        for finger in fingers:
            if finger.name:
                continue
            found = [(device, pairs) for device in topology.devices
                     if (pairs := pairing(finger, device)) is not None]
            if len(found) != 1:
                continue
            device, pairs = found[0]
            finger.name = device.name
            for layout_net, topology_net in pairs:
                if layout_net.startswith("$"):
                    bound.setdefault(layout_net, topology_net)
            changed = True
    return fingers


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def _rows(fingers):
    rows = []
    for finger in sorted(fingers, key=lambda item: -item.y):
        if rows and abs(rows[-1][0].y - finger.y) <= ROW_TOLERANCE:
            rows[-1].append(finger)
        else:
            rows.append([finger])
    return [sorted(row, key=lambda item: item.x) for row in rows]


def _ring_closed(extracted, polarity):
    ring = (extracted["taps"][polarity] & extracted["li"]).merged()
    gates = extracted["gates"]
    if gates.is_empty():
        return False
    for polygon in ring.each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (gates - hole).is_empty():
                return True
    return False


def check_cell(gds_path, sizing, cell):
    """Faults of CELL's GDS against the sizing's plan; an empty list is a pass."""
    topology = moccii.topology(cell, sizing.variant)
    placement = sizing.placements[cell]
    extracted = extract(gds_path)
    faults = []

    # Guard ring
    if not _ring_closed(extracted, topology.polarity):
        kind = "p-tap" if topology.polarity == "n" else "n-tap"
        faults.append(f"{cell}: no closed {kind} ring of tap and li surrounds the devices")
    elif topology.ring_net not in extracted["tap_nets"][topology.polarity]:
        faults.append(f"{cell}: the guard ring is not on net {topology.ring_net}")

    # Devices and dummies
    fingers = name_fingers(extracted["fingers"], topology)
    for finger in fingers:
        if not finger.name:
            faults.append(f"{cell}: transistor at ({finger.x / 1000:.3f}, {finger.y / 1000:.3f}) um "
                          f"with gate {finger.gate} fits no device and is no tied-off dummy")
    rows = _rows(fingers)
    if len(rows) != len(placement.rows):
        faults.append(f"{cell}: {len(rows)} rows of transistors, the plan has {len(placement.rows)}")
        return faults

    wanted = placement.dummies * FINGERS_PER_UNIT
    for number, (row, plan) in enumerate(zip(rows, placement.rows), start=1):
        names = [finger.name for finger in row]
        left = next((index for index, name in enumerate(names) if name != "dummy"), len(names))
        right = next((index for index, name in enumerate(reversed(names)) if name != "dummy"), len(names))
        for side, count in (("left", left), ("right", right)):
            if count < wanted:
                faults.append(f"{cell}: row {number} has {count} dummy fingers at its {side} end, "
                              f"the sizing asks for {wanted}")
        inner = names[left:len(names) - right]
        planned = [placement.devices[letter] for letter in plan for _ in range(FINGERS_PER_UNIT)]
        if inner != planned:
            faults.append(f"{cell}: row {number} order {' '.join(inner)}, planned {' '.join(planned)}")
    return faults
