# ---------------------------------------------------------------------------
# check.py  own layout check of dummies, order and ring
# ---------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from macro_conveyor.blocks import moccii
from macro_conveyor.layout import rules as R

ROW_TOLERANCE    = 1000     # nm; gates closer than this in y share a row
FINGERS_PER_UNIT = 2

# Blocks of the top cell that hold every transistor outside the central cells
BLOCKS = {
    "moccii_pmos": ("p", "VDD"),    # polarity and ring net
    "moccii_nmos": ("n", "VSS"),
}
OUTER_RING_NET = "VSS"
RING_KINDS     = {"n": "p-tap", "p": "n-tap"}


class CheckError(Exception):
    """The layout cannot be read or extracted, so nothing can be judged."""


@dataclass
class Finger:
    x: int
    y: int
    gate: str
    channel: tuple          # the two diffusion nets, sorted, as source and drain are alike
    name: str = ""          # device name from the topology, or "dummy"
    kind: str = ""          # "n" or "p", the polarity of the transistor


# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

def _read(path, cell=None):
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
    if cell is None:
        return layout, tops[0]
    found = layout.cell(cell)
    if found is None:
        raise CheckError(f"{path}: no cell {cell}")
    return layout, found


def extract(path, cell=None):
    """Fingers with their nets, the typed tap regions and the gate region of CELL, the top cell by default."""
    layout, chosen = _read(path, cell)
    labels = ((layout.layer(*R.MET1_PIN), R.MET1), (layout.layer(*R.MET2_PIN), R.MET2))
    return _extract(path, layout, chosen, labels, substrate=True)


def extract_top(path, variant, features):
    """The top cell's extraction, its nets named by its met3 ports and the central cells' ports.

    A central cell labels its ports with its own net names, so each label is
    copied under the top-level net that moccii.port_nets gives it.
    """
    layout, top = _read(path)
    if top.name != moccii.TOP:
        raise CheckError(f"{path}: top cell {top.name}, expected {moccii.TOP}")
    instances = {}
    for instance in top.each_inst():
        instances.setdefault(instance.cell.name, []).append(instance.bbox())

    # Central port labels under top-level names
    copies = {pair: layout.layer(db.LayerInfo(f"central {pair[0]}/{pair[1]}"))
              for pair in (R.MET1_PIN, R.MET2_PIN)}
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in moccii.CELLS:
            continue
        nets = moccii.port_nets(variant, name, features)
        for pair, target in copies.items():
            for shape in instance.cell.shapes(layout.layer(*pair)).each(db.Shapes.STexts):
                text = shape.text.transformed(instance.cplx_trans)
                if text.string not in nets:
                    raise CheckError(f"{path}: label {text.string} of {name} names no port")
                text.string = nets[text.string]
                top.shapes(target).insert(text)
    labels = ((copies[R.MET1_PIN], R.MET1), (copies[R.MET2_PIN], R.MET2), (layout.layer(*R.MET3_PIN), R.MET3))

    # Each p-tap ring must reach its net by metal, so p-taps are not joined through the substrate here.
    extracted = _extract(path, layout, top, labels, substrate=False)
    extracted["instances"] = instances
    return extracted


def _extract(path, layout, top, labels, substrate):
    """Extraction of TOP, flattened, with LABELS as (text layer, conductor pair) naming its nets.

    With substrate, every p-tap joins one global substrate net.
    """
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
    via2, met3 = drawn(R.VIA2, "via2"), drawn(R.MET3, "met3")
    nsdm, psdm = drawn(R.NSDM, "nsdm"), drawn(R.PSDM, "psdm")
    conductors = {R.MET1: met1, R.MET2: met2, R.MET3: met3}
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
    stack = (licon, li, mcon, met1, via1, met2, via2, met3)
    for region in (n_source_drain, p_source_drain, p_tap, n_tap, poly, nwell, bulk) + stack:
        l2n.connect(region)
    for region in (n_source_drain, p_source_drain, p_tap, n_tap, poly):
        l2n.connect(region, licon)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(n_tap, nwell)
    for index, (layer, conductor) in enumerate(labels):
        l2n.connect(conductors[conductor], l2n.make_text_layer(layer, f"label{index}"))
    if substrate:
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
        kind = "p" if device.device_class().name == "PMOS" else "n"
        fingers.append(Finger(int(round(centre.x / layout.dbu)), int(round(centre.y / layout.dbu)),
                              names["G"], tuple(sorted((names["S"], names["D"]))), kind=kind))
    if not fingers:
        raise CheckError(f"{path}: no transistor found")

    # Tap shapes of each net, by the polarity of the devices they guard
    tap_shapes = {}
    for polarity, region in (("n", p_tap), ("p", n_tap)):
        tap_shapes[polarity] = []
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, region, True)
            if not shapes.is_empty():
                tap_shapes[polarity].append((net.expanded_name(), shapes))
    tap_nets = {polarity: {name for name, _ in shapes} for polarity, shapes in tap_shapes.items()}
    nets = [net.expanded_name() for net in circuit.each_net()]

    return dict(flat_regions, fingers=fingers, tap_nets=tap_nets, tap_shapes=tap_shapes, nets=nets)


# ---------------------------------------------------------------------------
# Naming
# ---------------------------------------------------------------------------

def tied(finger, net):
    """True when gate, source and drain of FINGER are all on NET."""
    return finger.gate == net and finger.channel == (net, net)


def name_fingers(fingers, topology):
    """Names each finger after its topology device; unlabelled nets are inferred."""
    for finger in fingers:
        if tied(finger, topology.ring_net):
            finger.name = "dummy"
    _infer(fingers, lambda finger: topology.devices, _internal(topology.devices, topology.ports))
    return fingers


def _internal(devices, labelled):
    return {net for device in devices for net in (device.drain, device.gate, device.source)
            if net not in labelled}


def _infer(fingers, candidates, internal):
    """Names the unnamed fingers that fit one candidate device only, binding unlabelled nets as it goes.

    Fingers with the same nets fit the same devices, so each set of nets is
    judged once.
    """
    bound = {}              # unlabelled layout net to internal topology net

    def fits(layout_net, topology_net):
        if not layout_net.startswith("$"):
            return layout_net == topology_net
        if layout_net in bound:
            return bound[layout_net] == topology_net
        return topology_net in internal and topology_net not in bound.values()

    def pairings(finger, device):
        """Layout net to topology net for each terminal, in each order of source and drain that fits."""
        first, second = finger.channel
        found = []
        for source, drain in ((first, second), (second, first)):
            pairs = ((finger.gate, device.gate), (source, device.source), (drain, device.drain))
            # One layout net may stand for one topology net only, and the reverse.
            one_to_one = len(set(pairs)) == len({layout for layout, _ in pairs}) == len({net for _, net in pairs})
            if one_to_one and all(fits(layout_net, topology_net) for layout_net, topology_net in pairs):
                found.append(set(pairs))
        return found

    # Fingers grouped by their nets
    groups = {}
    for finger in fingers:
        if not finger.name:
            groups.setdefault((finger.kind, finger.gate, finger.channel), []).append(finger)

    # Unique fits, until nothing changes
    chosen = {}             # group to its device
    changed = True
    while changed:
        changed = False
        for key, members in groups.items():
            if key in chosen:
                orders = pairings(members[0], chosen[key])
            else:
                found = [(device, orders) for device in candidates(members[0])
                         if (orders := pairings(members[0], device))]
                if len(found) != 1:
                    continue
                chosen[key], orders = found[0]
                for finger in members:
                    finger.name = chosen[key].name
                changed = True

            # Where source and drain fit either way round, a later binding may settle them.
            for layout_net, topology_net in set.intersection(*orders) if orders else ():
                if layout_net.startswith("$") and layout_net not in bound:
                    bound[layout_net] = topology_net
                    changed = True

    # Names that the final bindings bear out
    # A name is withdrawn where a net of its fingers is still unbound or a later binding contradicts it.
    for key, device in chosen.items():
        members = groups[key]
        nets = (members[0].gate,) + members[0].channel
        if not all(net in bound or not net.startswith("$") for net in nets) or not pairings(members[0], device):
            for finger in members:
                finger.name = ""
    return fingers


# ---------------------------------------------------------------------------
# Rows and rings
# ---------------------------------------------------------------------------

def _rows(fingers):
    rows = []
    for finger in sorted(fingers, key=lambda item: -item.y):
        if rows and abs(rows[-1][0].y - finger.y) <= ROW_TOLERANCE:
            rows[-1].append(finger)
        else:
            rows.append([finger])
    return [sorted(row, key=lambda item: item.x) for row in rows]


def _end_counts(flags):
    """Leading and trailing run lengths of true FLAGS."""
    left = next((index for index, flag in enumerate(flags) if not flag), len(flags))
    right = next((index for index, flag in enumerate(reversed(flags)) if not flag), len(flags))
    return left, right


def end_dummies(row, ring_net):
    """Tied-off fingers at the left and right ends of a row sorted by x."""
    return _end_counts([tied(finger, ring_net) for finger in row])


def _rings(extracted, polarity):
    return (extracted["taps"][polarity] & extracted["li"]).merged()


def ring_around(rings, gates):
    """The polygon of RINGS whose holes together hold every gate, or None.

    A block's tap strips cut its ring's inside into one hole a row, so the
    holes are judged together.
    """
    if gates.is_empty():
        return None
    for polygon in rings.each():
        holes = db.Region()
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
        if polygon.holes() and (gates - holes).is_empty():
            return polygon
    return None


def _ring_closed(extracted, polarity):
    return ring_around(_rings(extracted, polarity), extracted["gates"]) is not None


def _ring_nets(extracted, polarity, polygon):
    ring = db.Region(polygon)
    return {name for name, shapes in extracted["tap_shapes"][polarity] if not shapes.interacting(ring).is_empty()}


# ---------------------------------------------------------------------------
# Central cells
# ---------------------------------------------------------------------------

def check_cell(gds_path, sizing, cell, by_name=False):
    """Faults of CELL's GDS against the sizing's plan; an empty list is a pass.

    With by_name, CELL is read by its name from a GDS that holds it below
    another top cell.
    """
    topology = moccii.topology(cell, sizing.variant)
    placement = sizing.placements[cell]
    extracted = extract(gds_path, cell if by_name else None)
    faults = []

    # Guard ring
    if not _ring_closed(extracted, topology.polarity):
        kind = RING_KINDS[topology.polarity]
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
        left, right = _end_counts([name == "dummy" for name in names])
        for side, count in (("left", left), ("right", right)):
            if count < wanted:
                faults.append(f"{cell}: row {number} has {count} dummy fingers at its {side} end, "
                              f"the sizing asks for {wanted}")
        inner = names[left:len(names) - right]
        planned = [placement.devices[letter] for letter in plan for _ in range(FINGERS_PER_UNIT)]
        if inner != planned:
            faults.append(f"{cell}: row {number} order {' '.join(inner)}, planned {' '.join(planned)}")
    return faults


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

def check_top(gds_path, sizing):
    """Faults of the top cell's GDS against the sizing; an empty list is a pass."""
    top = moccii.TOP
    variant = sizing.variant
    features = moccii.features_of(sizing.devices)
    faults = []

    # Central cells as placed
    for cell in moccii.CELLS:
        faults += [f"{top}: {fault}" for fault in check_cell(gds_path, sizing, cell, by_name=True)]

    extracted = extract_top(gds_path, variant, features)
    fingers = extracted["fingers"]
    instances = extracted["instances"]

    # Labelled nets in one piece
    for net, count in sorted(Counter(extracted["nets"]).items()):
        if count > 1 and not net.startswith("$"):
            faults.append(f"{top}: net {net} falls into {count} unconnected pieces")

    # Outer guard ring
    ring = ring_around(_rings(extracted, "n"), extracted["gates"])
    if ring is None:
        faults.append(f"{top}: no closed p-tap ring of tap and li surrounds every device")
    else:
        nets = _ring_nets(extracted, "n", ring)
        if nets != {OUTER_RING_NET}:
            faults.append(f"{top}: the outer guard ring is on {', '.join(sorted(nets))}, "
                          f"not on net {OUTER_RING_NET} alone")

    # Blocks, each in its own ring with tied dummies at both ends of every row
    circuit = moccii.circuit(variant, features)
    central = {device.name for cell in moccii.CELLS for device in moccii.topology(cell, variant).devices}
    wanted = sizing.top_dummies * FINGERS_PER_UNIT
    dummy_areas = []        # (box, ring net) inside which a tied finger is a dummy
    for block, (polarity, ring_net) in BLOCKS.items():
        members = [name for name, device in circuit.items()
                   if name not in central and _kind(device) == polarity]
        boxes = instances.get(block, [])
        if not members and not boxes:
            continue
        if len(boxes) != 1:
            faults.append(f"{top}: {len(boxes)} instances of {block}, expected one")
            continue
        box = boxes[0]
        dummy_areas.append((box, ring_net))
        area = db.Region(box)
        ring = ring_around(_rings(extracted, polarity).inside(area), extracted["gates"] & area)
        if ring is None:
            faults.append(f"{top}: {block}: no closed {RING_KINDS[polarity]} ring of tap and li "
                          f"surrounds the devices")
        elif _ring_nets(extracted, polarity, ring) != {ring_net}:
            faults.append(f"{top}: {block}: the guard ring is not on net {ring_net} alone")

        inside = [finger for finger in fingers if box.contains(db.Point(finger.x, finger.y))]
        for number, row in enumerate(_rows(inside), start=1):
            for side, count in zip(("left", "right"), end_dummies(row, ring_net)):
                if count < wanted:
                    faults.append(f"{top}: {block} row {number} has {count} dummy fingers at its {side} end, "
                                  f"the sizing asks for {wanted}")

    # Dummies of the central cells, on their ring nets as wired in the top cell
    labelled = set(moccii.PORTS)
    for cell in moccii.CELLS:
        topology = moccii.topology(cell, variant)
        nets = moccii.port_nets(variant, cell, features)
        labelled |= {nets[port] for port in topology.ports}
        ring_net = nets[topology.ring_net]
        dummy_areas += [(box, ring_net) for box in instances.get(cell, [])]

    # Devices of the circuit and dummies
    for finger in fingers:
        point = db.Point(finger.x, finger.y)
        if any(box.contains(point) and tied(finger, net) for box, net in dummy_areas):
            finger.name = "dummy"
    by_kind = {kind: [device for device in circuit.values() if _kind(device) == kind] for kind in ("n", "p")}
    _infer(fingers, lambda finger: by_kind[finger.kind], _internal(circuit.values(), labelled))
    unnamed = [finger for finger in fingers if not finger.name]
    if unnamed:
        first = unnamed[0]
        faults.append(f"{top}: {len(unnamed)} transistors fit no device and are no tied-off dummy, "
                      f"the first at ({first.x / 1000:.3f}, {first.y / 1000:.3f}) um with gate {first.gate}")
    counts = Counter(finger.name for finger in fingers)
    for name in circuit:
        if name not in sizing.devices:
            faults.append(f"{top}: device {name} has no size")
        elif counts[name] != sizing.devices[name].fingers:
            faults.append(f"{top}: {name} has {counts[name]} fingers, "
                          f"the sizing asks for {sizing.devices[name].fingers}")
    return faults


def _kind(device):
    return "p" if device.type.startswith("pfet") else "n"
