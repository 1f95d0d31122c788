# ---------------------------------------------------------------------------
# parasitics.py  wiring capacitance of nets in an extracted netlist
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from macro_conveyor import loop

# Nodes whose capacitance counts as to ground. The signoff extraction calls
# an untapped substrate untied_substrate and ties it to 0.
GROUNDS = ("0", "gnd", "VSS", "untied_substrate")
GROUND  = "ground"

# SPICE scale factors, read in either letter case
SCALES = {"t":   1e12,
          "g":   1e9,
          "meg": 1e6,
          "k":   1e3,
          "m":   1e-3,
          "u":   1e-6,
          "n":   1e-9,
          "p":   1e-12,
          "f":   1e-15}

# An F after the scale is the unit and ngspice ignores it, so 1pF is 1p.
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[tgkmunpf])f?)?", re.IGNORECASE)


class ParasiticsError(Exception):
    """The capacitance of a net cannot be measured."""


class MissingNetlist(ParasiticsError):
    """The netlist file does not exist."""


class MissingCell(ParasiticsError):
    """The netlist defines no subcircuit of that name."""


class MissingNet(ParasiticsError):
    """The net is on no element, or on no capacitor, of the subcircuit."""


class UnreadableNetlist(ParasiticsError):
    """A line or the structure of the netlist cannot be read."""


@dataclass
class Capacitance:
    """Capacitance of NET in CELL in fF, and its parts largest first.

    Each part of the breakdown is another net, by the name before its
    pieces' suffix, or GROUND, with its capacitance in fF.
    """
    net:       str
    cell:      str
    total_ff:  float
    breakdown: list

    @property
    def ground_ff(self):
        return dict(self.breakdown).get(GROUND, 0.0)

    @property
    def couplings(self):
        return [(name, value) for name, value in self.breakdown if name != GROUND]


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def number(word):
    """A SPICE number with its scale suffix, as 2.23k or 1.2e-15; None where it is none."""
    match = _VALUE.fullmatch(word)
    if match is None:
        return None
    digits, scale = match.groups()
    return float(digits) * (SCALES[scale.lower()] if scale else 1.0)


def femtofarads(word):
    """A capacitor's value written in SPICE, in fF."""
    farads = number(word)
    if farads is None:
        raise UnreadableNetlist(f"'{word}' is not a capacitance")
    return farads / SCALES["f"]


# ---------------------------------------------------------------------------
# Net capacitance
# ---------------------------------------------------------------------------

def _cell(path, cell):
    path = Path(path)
    if not path.is_file():
        raise MissingNetlist(f"{path} does not exist")
    try:
        cells = loop.read_cells(path.read_text())
    except loop.LoopError as error:
        raise UnreadableNetlist(f"{path}: {error}") from None
    found = cells.get(cell.lower())
    if found is None:
        raise MissingCell(f"{path} defines no subcircuit {cell}")
    return found


def _capacitor(path, cell, line):
    """Name, the two nodes and the value in fF of a capacitor line."""
    words = line.split()
    if len(words) != 4:
        raise UnreadableNetlist(f"{path}: {words[0]} in {cell} is not 'name node node value'")
    name, first, second, value = words
    try:
        return name, first, second, femtofarads(value)
    except UnreadableNetlist as error:
        raise UnreadableNetlist(f"{path}: {name} in {cell}: {error}") from None


def pair_capacitances(path, cell=loop.CELL, grounds=GROUNDS):
    """Capacitance in fF between each two nets of CELL in the extracted netlist at PATH.

    A net's pieces join under the name before their suffix, and every
    ground pools as GROUND. Each pair is keyed by its two names in sorted
    order. The netlist must be flat, since a subcircuit's own capacitors
    would be missed.
    """
    body = _cell(path, cell).body
    grounded = [loop._family(ground) for ground in grounds]
    names, pairs = {}, {}

    def net(node):
        if any(ground(node) for ground in grounded):
            return GROUND
        name = node.partition("__")[0]
        return names.setdefault(name.lower(), name)

    for line in filter(loop._is_element, body):
        element = loop._element(line)
        letter = element.name[0].lower()
        if letter == "x" and not element.model.lower().startswith(loop.KIT_PREFIX):
            raise UnreadableNetlist(f"{path}: {element.name} in {cell} places subcircuit {element.model}, "
                                    "whose capacitance is not counted, so the netlist must be flat")
        if letter != "c":
            continue
        _, first, second, capacitance = _capacitor(path, cell, line)
        ends = tuple(sorted((net(first), net(second)), key=str.lower))
        if ends[0] == ends[1]:
            continue
        pairs[ends] = pairs.get(ends, 0.0) + capacitance
    if not pairs:
        raise MissingNet(f"{path}: no capacitor of {cell} joins two nets")
    return pairs


def net_capacitance(path, net, cell=loop.CELL, grounds=GROUNDS):
    """The capacitance of NET in CELL of the extracted netlist at PATH.

    Every capacitor from NET or one of its pieces to another node counts.
    Those between two pieces of NET are inside the wire and do not.
    """
    body = _cell(path, cell).body
    on = loop._family(net)
    grounded = [loop._family(ground) for ground in grounds]

    # Capacitors by the other net
    parts, names, present = {}, {}, False
    for line in filter(loop._is_element, body):
        element = loop._element(line)
        touches = any(map(on, element.nodes))
        present = present or touches
        letter  = element.name[0].lower()
        if letter == "x" and touches and not element.model.lower().startswith(loop.KIT_PREFIX):
            raise UnreadableNetlist(f"{path}: {element.name} in {cell} places subcircuit {element.model} on {net}, "
                                    "whose capacitance is not counted, so the netlist must be flat")
        if letter != "c":
            continue

        # Every value is read, on the net or not, so that no garbled line passes.
        _, first, second, capacitance = _capacitor(path, cell, line)

        # Capacitors that leave the net
        if on(first) == on(second):
            continue
        other = second if on(first) else first
        if any(ground(other) for ground in grounded):
            other = GROUND
        else:
            other = other.partition("__")[0]
        key = other.lower()
        names.setdefault(key, other)
        parts[key] = parts.get(key, 0.0) + capacitance

    # Breakdown largest first
    if not present:
        raise MissingNet(f"{path}: no element of {cell} is on net {net}")
    if not parts:
        raise MissingNet(f"{path}: no capacitor of {cell} is on net {net}")
    breakdown = sorted(((names[key], value) for key, value in parts.items()), key=lambda part: (-part[1], part[0].lower()))
    return Capacitance(net, cell, sum(value for _, value in breakdown), breakdown)
