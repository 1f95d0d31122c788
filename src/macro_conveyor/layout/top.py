# ---------------------------------------------------------------------------
# top.py  floorplan and wiring of the MOCCII top cell
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import klayout.db as db

from macro_conveyor.blocks import moccii
from macro_conveyor.layout import assemble
from macro_conveyor.layout import devices as unit_devices
from macro_conveyor.layout import rules as R
from macro_conveyor.layout.assemble import Drawn, Group, LayoutError, Unit

PMOS_BLOCK = "moccii_pmos"
NMOS_BLOCK = "moccii_nmos"
CAPACITOR  = "moccii_ccomp"
RING_NETS  = {"p": "VDD", "n": "VSS"}

# Room that a block's ring, jogs and track ends take beside its units
ROW_ALLOWANCE = 20000


@dataclass
class Placed:
    name: str
    drawn: Drawn
    dx: int
    dy: int
    nets: dict              # the cell's own net to the top cell's

    def exits(self):
        return {self.nets.get(net, net): (y + self.dy, x + self.dx) for net, (y, x) in self.drawn.exits.items()}

    def bbox(self):
        return self.drawn.cell.bbox().moved(self.dx, self.dy)


@dataclass
class Floorplan:
    placed: list            # Placed, top to bottom
    trunks: dict            # net to (x, bottom, top) of its met3 trunk
    ring: object            # centre line of the outer guard ring


# ---------------------------------------------------------------------------
# Devices of the top cell
# ---------------------------------------------------------------------------

def natural(name):
    """Sort key that puts MPB2 before MPB10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def top_devices(sizing):
    """The transistors outside the two central cells, each checked against its sizing."""
    devices = moccii.circuit(sizing.variant, moccii.features_of(sizing.devices))
    unknown = sorted(set(sizing.devices) - set(devices), key=natural)
    if unknown:
        raise LayoutError(f"{sizing.path}: {', '.join(unknown)} are not devices of the {sizing.variant} circuit")
    central = {device.name for cell in moccii.CELLS for device in moccii.topology(cell, sizing.variant).devices}
    found = []
    for name in sorted(devices, key=natural):
        if name in central:
            continue
        device = devices[name]
        if name not in sizing.devices:
            raise LayoutError(f"{sizing.path}: device {name} has no size")
        polarity = "p" if device.type.startswith("pfet") else "n"
        if device.body != RING_NETS[polarity]:
            raise LayoutError(f"{name}: body on {device.body}; the top cell's {polarity}MOS block "
                              f"ties every body to {RING_NETS[polarity]}")
        found.append(device)
    return found


def interleave(counts):
    """Units of several devices spread evenly along one sequence."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = {name: index for index, name in enumerate(counts)}
    sequence = []
    for step in range(1, total + 1):
        # The device furthest behind its even share goes next.
        name = max(counts, key=lambda item: (counts[item] * step / total - placed[item], -order[item]))
        placed[name] += 1
        sequence.append(name)
    return sequence


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def block_group(canvas, unit_paths, sizing, name, polarity, transistors, width, short_first):
    """One ring of rows, a row for each unit size, wrapped at WIDTH."""
    ring_net = RING_NETS[polarity]
    dummy = Unit("", ring_net, ring_net, ring_net)
    dummies = sizing.top_dummies
    by_unit = {}
    for device in transistors:
        size = sizing.devices[device.name]
        by_unit.setdefault(unit_devices.unit_name(size), (size, []))[1].append(device)

    rows = []
    for unit, (size, members) in sorted(by_unit.items(), key=lambda item: (item[1][0].length,
                                                                            item[1][0].finger_width)):
        _, geometry = canvas.unit_cell(unit, unit_paths[unit])
        per_row = max(1, (width - ROW_ALLOWANCE) // geometry.pitch - 2 * dummies)
        by_name = {device.name: device for device in members}

        # Units on the short net go last in the row, nearest the channel.
        sequence = []
        for short in (False, True):
            chosen = [device for device in members if _touches_short(device) == short]
            sequence += interleave({device.name: sizing.devices[device.name].fingers // 2 for device in chosen})
        count = math.ceil(len(sequence) / per_row)
        share = math.ceil(len(sequence) / count)
        for start in range(0, len(sequence), share):
            units = [dummy] * dummies
            for device in (by_name[item] for item in sequence[start:start + share]):
                units.append(Unit(device.name, device.gate, device.source, device.drain))
            units += [dummy] * dummies
            short = any(_touches_short(unit) for unit in units)
            rows.append((short, size, units))

    # Rows on the short net face the central cells.
    rows.sort(key=lambda row: not row[0] if short_first else row[0])
    return Group(name, polarity, ring_net, (), tuple((size, units) for _, size, units in rows),
                 strips=True, short=(moccii.SHORT_NET,))


def _touches_short(device):
    return moccii.SHORT_NET in (device.gate, device.source, device.drain)


def draw_capacitor_block(canvas, path, top_net, bottom_net):
    """CCOMP with its bottom plate on a met3 tab and its top plate on a met4 strap."""
    drawing = canvas.drawing(CAPACITOR)
    capacitor = canvas.read_cell(f"{CAPACITOR}_mim", path)
    drawing.place(capacitor, 0, 0)
    plate = db.Region(capacitor.begin_shapes_rec(canvas.layout.layer(*R.MET3))).bbox()
    pieces = list(db.Region(capacitor.begin_shapes_rec(canvas.layout.layer(*R.MET4))).merged().each())
    if plate.empty() or not pieces:
        raise LayoutError(f"{path}: the MIM capacitor has no met3 plate or no met4")
    top_plate = max((piece.bbox() for piece in pieces), key=lambda box: box.area())

    # Bottom plate, by a met3 tab to a via2 on its right
    middle = plate.center().y
    tab = plate.right + 1000
    drawing.box(R.MET3, plate.right - 300, middle - 300, tab + R.VIA2_PAD // 2, middle + 300)
    drawing.via2(tab, middle)

    # Top plate, by a met4 strap up to a via3 and a via2 beside it
    strap = top_plate.center().x
    above = plate.top + 1500
    drawing.box(R.MET4, strap - 300, top_plate.top - 300, strap + 300, above)
    drawing.via3(strap, above)
    drawing.box(R.MET3, strap, above - R.VIA3_PAD // 2, strap + 800, above + R.VIA3_PAD // 2)
    drawing.via2(strap + 800, above)
    return Drawn(drawing.top, {bottom_net: (middle, tab), top_net: (above, strap + 800)}, None)


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

def draw_top(sizing, unit_paths, capacitor_path, out_path):
    """Draws the top cell moccii of the sizing; writes out_path and returns its floorplan."""
    canvas = assemble.Canvas()
    array = assemble.draw_group(canvas, assemble.cell_group(sizing, "moccii_mn_array"), unit_paths)
    pair = assemble.draw_group(canvas, assemble.cell_group(sizing, "moccii_oa_pair"), unit_paths)
    width = array.cell.bbox().width()

    # Blocks of the other transistors, a ring each
    transistors = top_devices(sizing)
    blocks = {}
    for name, polarity, short_first in ((PMOS_BLOCK, "p", False), (NMOS_BLOCK, "n", True)):
        members = [device for device in transistors if (device.type.startswith("pfet")) == (polarity == "p")]
        if members:
            group = block_group(canvas, unit_paths, sizing, name, polarity, members, width, short_first)
            blocks[name] = assemble.draw_group(canvas, group, unit_paths)

    top_plate, bottom_plate = moccii.ccomp_plates(sizing.compensation.get("placement"))
    capacitor = draw_capacitor_block(canvas, capacitor_path, top_plate, bottom_plate)

    # Stack, right-aligned on the channel; X's devices meet in the middle
    stack = [(PMOS_BLOCK, blocks.get(PMOS_BLOCK)), ("moccii_oa_pair", pair), (CAPACITOR, capacitor),
             ("moccii_mn_array", array), (NMOS_BLOCK, blocks.get(NMOS_BLOCK))]
    stack = [(name, drawn) for name, drawn in stack if drawn is not None]
    features = moccii.features_of(sizing.devices)
    right = max(drawn.cell.bbox().width() for _, drawn in stack)
    drawing = canvas.drawing(moccii.TOP)
    placed = []
    cursor = 0
    for name, drawn in stack:
        box = drawn.cell.bbox()
        dx = R.snap(right - box.right)
        dy = R.snap(cursor - box.top)
        drawing.place(drawn.cell, dx, dy)
        nets = moccii.port_nets(sizing.variant, name, features) if name in moccii.CELLS else {}
        placed.append(Placed(name, drawn, dx, dy, nets))
        cursor = box.bottom + dy - R.BLOCK_GAP

    trunks = _wire_trunks(drawing, placed, right + R.CHANNEL_CLEARANCE)
    extent = db.Box()
    for item in placed:
        extent += item.bbox()
    for x, bottom, top in trunks.values():
        extent += db.Box(x - R.TRUNK_WIDTH // 2, bottom, x + R.TRUNK_WIDTH // 2, top)

    # Outer guard ring on VSS
    inner = extent.enlarged(R.RING_CLEARANCE, R.RING_CLEARANCE)
    x0 = inner.left - R.TAP_WIDTH // 2
    x1 = inner.right + R.TAP_WIDTH // 2
    y0 = inner.bottom - R.TAP_WIDTH // 2
    y1 = inner.top + R.TAP_WIDTH // 2
    assemble.draw_ring(drawing, "n", x0, y0, x1, y1)
    if "VSS" not in trunks:
        raise LayoutError(f"{moccii.TOP}: no block reaches VSS")
    x, bottom, top = trunks["VSS"]
    drawing.box(R.MET3, x - R.TRUNK_WIDTH // 2, y0, x + R.TRUNK_WIDTH // 2, bottom)
    drawing.via2(x, y0)
    drawing.via1(x, y0, pad=False)
    trunks["VSS"] = (x, y0, top)

    # Port labels on the trunks
    for net in moccii.PORTS:
        x, bottom, top = trunks[net]
        half = R.TRUNK_WIDTH // 2
        drawing.box(R.MET3_PIN, x - half, top - 2 * half, x + half, top)
        drawing.label(R.MET3_PIN, net, x, top - half)

    # Origin at the ring's lower left corner
    corner = drawing.top.bbox().p1
    drawing.top.transform(db.Trans(-corner.x, -corner.y))
    for item in placed:
        item.dx -= corner.x
        item.dy -= corner.y
    trunks = {net: (x - corner.x, bottom - corner.y, top - corner.y) for net, (x, bottom, top) in trunks.items()}
    ring = db.Box(x0, y0, x1, y1).moved(-corner.x, -corner.y)
    canvas.write(out_path)
    return Floorplan(placed, trunks, ring)


def _wire_trunks(drawing, placed, channel):
    """A met3 trunk for each net that leaves a block, each exit joined to it in met2."""
    uses = {}
    for item in placed:
        for net, point in item.exits().items():
            uses.setdefault(net, []).append(point)
    missing = [net for net in moccii.PORTS if net not in uses]
    if missing:
        raise LayoutError(f"{moccii.TOP}: ports {', '.join(missing)} reach no block")
    nets = [net for net in uses if len(uses[net]) > 1 or net in moccii.PORTS]
    nets.sort(key=lambda net: (net != moccii.SHORT_NET, -max(y for y, _ in uses[net]), net))

    trunks = {}
    half_track = R.TRACK_WIDTH // 2
    half_pad = R.VIA2_PAD // 2
    for index, net in enumerate(nets):
        x = channel + index * R.TRUNK_PITCH + R.TRUNK_WIDTH // 2
        ys = [y for y, _ in uses[net]]
        for y, start in uses[net]:
            drawing.box(R.MET2, start - half_track, y - half_track, x + half_pad, y + half_track)
            drawing.via2(x, y)
        bottom, top = min(ys) - half_pad, max(ys) + half_pad
        drawing.box(R.MET3, x - R.TRUNK_WIDTH // 2, bottom, x + R.TRUNK_WIDTH // 2, top)
        trunks[net] = (x, bottom, top)
    return trunks
