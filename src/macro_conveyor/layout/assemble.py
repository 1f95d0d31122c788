# ---------------------------------------------------------------------------
# assemble.py  placement, wiring and rings with klayout.db
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from macro_conveyor.blocks import moccii
from macro_conveyor.layout import devices as unit_devices
from macro_conveyor.layout import rules as R


class LayoutError(Exception):
    """A cell cannot be placed or wired from its plan."""


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    device: str             # device name, or "" for a dummy
    gate: str
    source: str
    drain: str


@dataclass(frozen=True)
class Group:
    name: str
    polarity: str           # "n" for a p-tap ring, "p" for an n-well and n-tap ring
    ring_net: str
    ports: tuple            # nets labelled in the cell
    rows: tuple             # (size, units) a row, top to bottom
    strips: bool = False    # a tap strip between each two rows
    short: tuple = ()       # nets whose tracks come first, an empty slot beside them


@dataclass
class Drawn:
    cell: object
    exits: dict             # net to (y, x) of the right end of one of its met2 tracks
    ring: object            # centre line of the ring


def plan_rows(sizing, cell):
    """Rows of units from the placement plan, dummies at both ends."""
    topology = moccii.topology(cell, sizing.variant)
    placement = sizing.placements[cell]
    by_name = {device.name: device for device in topology.devices}
    ring = topology.ring_net
    dummy = Unit("", ring, ring, ring)
    rows = []
    for letters in placement.rows:
        units = [dummy] * placement.dummies
        for letter in letters:
            device = by_name[placement.devices[letter]]
            units.append(Unit(device.name, device.gate, device.source, device.drain))
        units += [dummy] * placement.dummies
        size = sizing.devices[placement.devices[letters[0]]]
        rows.append((size, units))
    return topology, rows


def cell_group(sizing, cell):
    """The group of one central cell, labelled on its ports."""
    topology, rows = plan_rows(sizing, cell)
    return Group(cell, topology.polarity, topology.ring_net, topology.ports, tuple(rows),
                 short=(moccii.SHORT_NET,))


def unit_sizes(sizing, cell):
    """The distinct unit sizes that CELL's rows need."""
    placement = sizing.placements[cell]
    return {sizing.devices[placement.devices[letters[0]]] for letters in placement.rows}


# ---------------------------------------------------------------------------
# Unit geometry
# ---------------------------------------------------------------------------

class UnitGeometry:
    """Where a generated unit keeps its diffusion, source-drain strips and gate pads."""

    def __init__(self, layout, cell):
        diff = db.Region(cell.begin_shapes_rec(layout.layer(*R.DIFF)))
        if diff.is_empty():
            raise LayoutError(f"{cell.name}: no diffusion")
        self.diff = diff.bbox()
        boxes = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*R.MET1))).merged().each()]
        self.strips = sorted((box for box in boxes
                              if box.bottom <= self.diff.bottom + 50 and box.top >= self.diff.top - 50),
                             key=lambda box: box.left)
        self.pads = sorted((box for box in boxes if box.bottom >= self.diff.top), key=lambda box: box.left)
        if len(self.strips) != 3 or not self.pads:
            raise LayoutError(f"{cell.name}: expected three source-drain strips and gate pads, "
                              f"found {len(self.strips)} strips and {len(self.pads)} pads")
        self.bbox = cell.bbox()
        self.pad_top = max(box.top for box in self.pads)
        self.pad_bottom = min(box.bottom for box in self.pads)
        span = self.strips[-1].right - self.strips[0].left + R.VIA_PAD - self.strips[0].width()
        self.pitch = _even(max(self.diff.width() + R.DIFF_SPACING, span + 2 * R.TRACK_WIDTH))


def _even(value):
    step = 2 * R.GRID
    return -(-int(value) // step) * step


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Canvas:
    """One layout, with the unit cells that its groups share."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.units = {}

    def drawing(self, name):
        return Drawing(self, self.layout.create_cell(name))

    def read_cell(self, name, path):
        """Copies the single top cell of a GDS file in as NAME."""
        source = db.Layout()
        source.read(str(path))
        if abs(source.dbu - self.layout.dbu) > 1e-12:
            raise LayoutError(f"{path}: database unit {source.dbu}, expected {self.layout.dbu}")
        tops = source.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
        cell = self.layout.create_cell(name)
        cell.copy_tree(tops[0])
        return cell

    def unit_cell(self, name, path):
        if name not in self.units:
            cell = self.read_cell(name, path)
            self.units[name] = (cell, UnitGeometry(self.layout, cell))
        return self.units[name]

    def write(self, out_path):
        out_path = Path(out_path)
        out_path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out_path))
        return out_path


class Drawing:
    def __init__(self, canvas, cell):
        self.canvas = canvas
        self.layout = canvas.layout
        self.top = cell

    def layer(self, pair):
        return self.layout.layer(*pair)

    def box(self, pair, left, bottom, right, top):
        self.top.shapes(self.layer(pair)).insert(db.Box(R.snap(left), R.snap(bottom), R.snap(right), R.snap(top)))

    def label(self, pair, text, x, y):
        self.top.shapes(self.layer(pair)).insert(db.Text(text, db.Trans(R.snap(x), R.snap(y))))

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(R.snap(x), R.snap(y))))

    def via1(self, x, y, pad=True):
        half = R.VIA1_SIZE // 2
        self.box(R.VIA1, x - half, y - half, x + half, y + half)
        if pad:
            half = R.VIA_PAD // 2
            self.box(R.MET1, x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        self._stacked(R.VIA2, R.VIA2_SIZE, R.VIA2_PAD, (R.MET2, R.MET3), x, y)

    def via3(self, x, y):
        self._stacked(R.VIA3, R.VIA3_SIZE, R.VIA3_PAD, (R.MET3, R.MET4), x, y)

    def _stacked(self, cut, size, pad, metals, x, y):
        """A square cut with a square pad on the metal below and above it."""
        self.box(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        for metal in metals:
            self.box(metal, x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)


def _slots(nets, short):
    """Track slot of each net, a short net first with an empty slot after it."""
    ordered = [net for net in nets if net in short] + [net for net in nets if net not in short]
    slots = {}
    index = 0
    for net in ordered:
        slots[net] = index
        index += 2 if net in short else 1
    return slots


def _unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def draw_cell(sizing, cell, unit_paths, out_path):
    """Draws CELL of the sizing from the unit GDS files; writes out_path."""
    canvas = Canvas()
    draw_group(canvas, cell_group(sizing, cell), unit_paths)
    return canvas.write(out_path)


def draw_group(canvas, group, unit_paths):
    """Draws GROUP as a cell of CANVAS, its ring's lower left corner at the origin."""
    drawing = canvas.drawing(group.name)
    ring_net = group.ring_net
    half_track = R.TRACK_WIDTH // 2
    tracks = []             # (net, y, x list of vias)
    strips = []             # y of each tap strip
    extent = db.Box()
    cursor = 0

    # Rows, top to bottom
    for size, units in group.rows:
        name = unit_devices.unit_name(size)
        unit_cell, geometry = canvas.unit_cell(name, unit_paths[name])
        gate_nets = _unique(unit.gate for unit in units)
        sd_nets = _unique(net for unit in units for net in (unit.source, unit.drain))
        gate_slots = _slots(gate_nets, group.short)
        sd_slots = _slots(sd_nets, group.short)
        gate_y = {net: cursor - slot * R.TRACK_PITCH for net, slot in gate_slots.items()}
        pad_top = cursor - max(gate_slots.values()) * R.TRACK_PITCH - R.STUB_CLEARANCE
        dy = pad_top - geometry.pad_top
        diff_bottom = geometry.diff.bottom + dy
        sd_y = {net: diff_bottom - R.STUB_CLEARANCE - slot * R.TRACK_PITCH for net, slot in sd_slots.items()}
        cursor = diff_bottom - R.STUB_CLEARANCE - max(sd_slots.values()) * R.TRACK_PITCH - R.ROW_GAP
        if group.strips:
            strips.append(cursor + R.ROW_GAP // 2)
        row_vias = {("gate", net): [] for net in gate_nets}
        row_vias.update({("sd", net): [] for net in sd_nets})

        for index, unit in enumerate(units):
            centre = index * geometry.pitch
            dx = centre - geometry.diff.center().x
            drawing.top.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(dx, dy)))
            extent += geometry.bbox.moved(dx, dy)

            # Gate strap and stub
            left = min(box.left for box in geometry.pads) + dx
            right = max(box.right for box in geometry.pads) + dx
            drawing.box(R.MET1, left, geometry.pad_bottom + dy, right, geometry.pad_top + dy)
            y = gate_y[unit.gate]
            drawing.box(R.MET1, centre - 115, geometry.pad_bottom + dy, centre + 115, y)
            drawing.via1(centre, y)
            row_vias[("gate", unit.gate)].append(centre)

            # Source and drain stubs
            for strip, net in zip(geometry.strips, (unit.source, unit.drain, unit.source)):
                x = strip.center().x + dx
                y = sd_y[net]
                drawing.box(R.MET1, strip.left + dx, y, strip.right + dx, strip.bottom + dy + 50)
                drawing.via1(x, y)
                row_vias[("sd", net)].append(x)

        for (side, net), xs in row_vias.items():
            tracks.append([net, gate_y[net] if side == "gate" else sd_y[net], xs])

    # Jogs join the tracks of one net on the right
    right = extent.right + R.RING_CLEARANCE
    jog_nets = [net for net in _unique(track[0] for track in tracks)
                if net != ring_net and sum(track[0] == net for track in tracks) > 1]
    jog_x = {net: right + index * R.JOG_PITCH for index, net in enumerate(jog_nets)}
    for net, x in jog_x.items():
        ys = [track[1] for track in tracks if track[0] == net]
        drawing.box(R.MET1, x - half_track, min(ys) - half_track, x + half_track, max(ys) + half_track)
        for y in ys:
            drawing.via1(x, y, pad=False)
        for track in tracks:
            if track[0] == net:
                track[2].append(x)

    # Ring outline
    for net, y, xs in tracks:
        extent += db.Box(min(xs) - R.TRACK_PITCH, y - half_track, max(xs) + R.TRACK_PITCH, y + half_track)
    inner = extent.enlarged(R.RING_CLEARANCE, R.RING_CLEARANCE)
    x0 = inner.left - R.TAP_WIDTH // 2
    x1 = inner.right + R.TAP_WIDTH // 2
    y0 = inner.bottom - R.TAP_WIDTH // 2
    y1 = inner.top + R.TAP_WIDTH // 2

    # Tracks, joined to the ring where they carry its net
    for net, y, xs in tracks:
        left = min(xs) - R.TRACK_PITCH // 2
        if net == ring_net:
            left = x0 - half_track
            drawing.via1(x0, y, pad=False)
        drawing.box(R.MET2, left, y - half_track, max(xs) + R.TRACK_PITCH // 2, y + half_track)

    draw_ring(drawing, group.polarity, x0, y0, x1, y1)
    for y in strips[:-1]:
        draw_strip(drawing, group.polarity, x0, x1, y)

    # Port labels
    for net in group.ports:
        if net == ring_net:
            x = (x0 + x1) // 2
            drawing.box(R.MET1_PIN, x - 160, y0 - 160, x + 160, y0 + 160)
            drawing.label(R.MET1_PIN, net, x, y0)
            continue
        found = [track for track in tracks if track[0] == net]
        if not found:
            raise LayoutError(f"{group.name}: port {net} has no track")
        net, y, xs = found[0]
        x = min(xs) - R.TRACK_PITCH // 2 + half_track
        drawing.box(R.MET2_PIN, x - half_track, y - half_track, x + half_track, y + half_track)
        drawing.label(R.MET2_PIN, net, x, y)

    # Origin at the ring's lower left corner
    corner = drawing.top.bbox().p1
    drawing.top.transform(db.Trans(-corner.x, -corner.y))
    exits = {}
    for net, y, xs in tracks:
        exits.setdefault(net, (y - corner.y, max(xs) + R.TRACK_PITCH // 2 - corner.x))
    ring = db.Box(x0, y0, x1, y1).moved(-corner.x, -corner.y)
    return Drawn(drawing.top, exits, ring)


def draw_strip(drawing, polarity, x0, x1, y):
    """A tap strip of tap and li across the ring from side to side, for latch-up."""
    implant = R.PSDM if polarity == "n" else R.NSDM
    for pair, width in ((R.TAP, R.TAP_WIDTH), (R.LI, R.LI_WIDTH), (implant, R.TAP_WIDTH + 2 * R.IMPLANT_ENCLOSURE)):
        drawing.box(pair, x0, y - width // 2, x1, y + width // 2)
    half = R.LICON_SIZE // 2
    first = x0 + 2 * R.LICON_PITCH
    for index in range((x1 - 2 * R.LICON_PITCH - first) // R.RING_CONTACT_STEP + 1):
        x = first + index * R.RING_CONTACT_STEP
        drawing.box(R.LICON, x - half, y - half, x + half, y + half)


def draw_ring(drawing, polarity, x0, y0, x1, y1):
    """A closed tap ring with li and met1 over contacts along each side."""
    implant = R.PSDM if polarity == "n" else R.NSDM
    layers = ((R.TAP, R.TAP_WIDTH), (R.LI, R.LI_WIDTH), (R.MET1, R.MET1_RING_WIDTH),
              (implant, R.TAP_WIDTH + 2 * R.IMPLANT_ENCLOSURE))
    for pair, width in layers:
        half = width // 2
        drawing.box(pair, x0 - half, y0 - half, x0 + half, y1 + half)
        drawing.box(pair, x1 - half, y0 - half, x1 + half, y1 + half)
        drawing.box(pair, x0 - half, y0 - half, x1 + half, y0 + half)
        drawing.box(pair, x0 - half, y1 - half, x1 + half, y1 + half)
    if polarity == "p":
        grow = R.TAP_WIDTH // 2 + R.NWELL_ENCLOSURE
        drawing.box(R.NWELL, x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    # Contacts stop short of the corners. They are sparse, because each one
    # adds nodes to the extracted resistance of the ring's net.
    pitch = R.RING_CONTACT_STEP
    for pair, size, corner in ((R.LICON, R.LICON_SIZE, 2 * R.LICON_PITCH), (R.MCON, R.MCON_SIZE, 2 * R.MCON_PITCH)):
        half = size // 2
        for start, stop, fixed, vertical in ((y0, y1, x0, True), (y0, y1, x1, True),
                                             (x0, x1, y0, False), (x0, x1, y1, False)):
            first = start + corner
            count = (stop - corner - first) // pitch + 1
            offset = R.snap(((stop - corner) - (first + (count - 1) * pitch)) / 2)
            for index in range(count):
                along = first + offset + index * pitch
                x, y = (fixed, along) if vertical else (along, fixed)
                drawing.box(pair, x - half, y - half, x + half, y + half)
