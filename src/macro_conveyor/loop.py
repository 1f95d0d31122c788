# ---------------------------------------------------------------------------
# loop.py  loop gain of the MOCCII through a Tian probe
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from macro_conveyor import post, spice

CELL   = "moccii"
NET    = "X"
SUFFIX = "_split"
GATES  = "_gates"

# AC sweep of both probe runs
START_HZ   = 1e3
STOP_HZ    = 10e9
PER_DECADE = 100

# The DC loop gain is taken at one point far under the OA's dominant pole.
LOW_HZ = 0.1

# Steps of Y about VDD/2 in V, their words and their run folders
Y_STEPS = ((-0.3, "VDD/2 - 0.3 V", "y_low"),
           ( 0.0, "VDD/2",         "y_middle"),
           ( 0.3, "VDD/2 + 0.3 V", "y_high"))

# Test conditions of every bench, and the bench's node on each port
IBIAS  = "25u"
RX     = "100k"
OUTPUT = 0.9
NODES  = {"vdd": "vdd", "vss": "0", "ibias": "ibias", "y": "y", "x": "x",
          "zp": "zp", "zm1": "zm1", "zm2": "zm2", "x_gates": "x_gates"}

SPLIT_FILE = "split.spice"
VECTORS    = ("gate_real", "gate_imag", "probe_real", "probe_imag")

KIT_PREFIX = "sky130_fd_pr__"
_FET       = re.compile(rf"{KIT_PREFIX}\w*fet", re.IGNORECASE)
_PARAMETER = re.compile(r"\s(?:params:|[A-Za-z_]\w*\s*=)", re.IGNORECASE)


class LoopError(Exception):
    """The netlist cannot be split, or the probe runs give no margin."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

@dataclass
class Cell:
    name:       str
    ports:      list
    parameters: str
    body:       list


@dataclass
class Element:
    name:       str
    nodes:      list
    model:      str
    parameters: str

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, self.parameters]).rstrip()


@dataclass
class Split:
    text:  str
    cell:  str
    ports: list
    gates: list


def _family(net):
    """Tells whether a node is NET or one of its extracted pieces NET__1, NET__2 ..."""
    pattern = re.compile(rf"{re.escape(net)}(?:__\w+)?", re.IGNORECASE)
    return lambda node: bool(pattern.fullmatch(node))


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def _head(line):
    """A line split where its first parameter starts."""
    match = _PARAMETER.search(line)
    if match is None:
        return line, ""
    return line[:match.start()], line[match.start():].strip()


def _element(line):
    head, parameters = _head(line)
    words = head.split()
    return Element(words[0], words[1:-1], words[-1], parameters)


def _is_element(line):
    stripped = line.strip()
    return bool(stripped) and stripped[0] not in "*.$;"


def read_cells(text):
    """Every subcircuit of TEXT by its name in lower case.

    ngspice keeps the first definition of a name, and so does this.
    """
    cells, current = {}, None
    for number, line in enumerate(_logical_lines(text), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"logical line {number}: a .subckt inside {current.name}, which is not read")
            head, parameters = _head(line)
            names = head.split()
            if len(names) < 2:
                raise LoopError(f"logical line {number}: .subckt without a name")
            current = Cell(names[1], names[2:], parameters, [])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(f"logical line {number}: .ends without .subckt")
            cells.setdefault(current.name.lower(), current)
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise LoopError(f".subckt {current.name} has no .ends")
    return cells


def _cell_text(name, ports, parameters, body):
    head = " ".join([".subckt", name, *ports, parameters]).rstrip()
    return "\n".join([head, *body, f".ends {name}", ""])


class _Splitter:
    """Moves the transistor gates on one net of a cell to a net of their own."""

    def __init__(self, cells):
        self.cells  = cells
        self.reach  = {}
        self.copies = {}
        self.texts  = []
        self.gates  = []

    def sort(self, element, cell):
        letter = element.name[0].lower()
        if letter == "m":
            return "transistor"
        if letter != "x":
            return "other"
        model = element.model.lower()
        if model in self.cells:
            return "cell"
        if _FET.match(model):
            return "transistor"
        if model.startswith(KIT_PREFIX):
            return "other"
        raise LoopError(f"{cell.name}: {element.name} instantiates {element.model}, "
                        "which is neither in the netlist nor a device of the kit")

    def child(self, element, cell):
        child = self.cells[element.model.lower()]
        if len(child.ports) != len(element.nodes):
            raise LoopError(f"{cell.name}: {element.name} has {len(element.nodes)} nodes, "
                            f"but {child.name} has {len(child.ports)} ports")
        return child

    def port_reach(self, cell, index):
        """The kinds of terminal, gate or other, that port INDEX of CELL reaches inside."""
        key = (cell.name.lower(), index)
        if key not in self.reach:
            self.reach[key] = frozenset()
            self.reach[key] = frozenset(self.net_reach(cell, _family(cell.ports[index])))
        return self.reach[key]

    def net_reach(self, cell, on):
        kinds = set()
        for line in filter(_is_element, cell.body):
            element = _element(line)
            sort = self.sort(element, cell)
            if sort == "transistor":
                kinds |= {"gate" if index == 1 else "other" for index, node in enumerate(element.nodes) if on(node)}
            elif sort == "cell":
                child = self.child(element, cell)
                for index, node in enumerate(element.nodes):
                    if on(node):
                        kinds |= self.port_reach(child, index)
            elif any(on(word) for word in [*element.nodes, element.model]):
                kinds.add("other")
        return kinds

    def split(self, cell, on, gate_net, path):
        """The body of CELL with every gate on the net ON moved to GATE_NET."""
        body = []
        for line in cell.body:
            if _is_element(line):
                element = _element(line)
                if self.split_element(element, cell, on, gate_net, path):
                    line = element.text()
            body.append(line)
        return body

    def split_element(self, element, cell, on, gate_net, path):
        """Moves the element's connections to gates on ON; tells whether any moved."""
        sort = self.sort(element, cell)
        if sort == "transistor" and len(element.nodes) > 1 and on(element.nodes[1]):
            self.gates.append(path + element.name)
            element.nodes[1] = gate_net
            return True
        if sort != "cell":
            return False

        child = self.child(element, cell)
        moved, mixed = False, []
        for index, node in enumerate(element.nodes):
            reach = self.port_reach(child, index) if on(node) else frozenset()
            if reach == {"gate"}:
                self.gates.append(f"{path}{element.name} (port {child.ports[index]} of {child.name})")
                element.nodes[index] = gate_net
                moved = True
            elif "gate" in reach:
                mixed.append(index)
        if mixed:
            element.model = self.copy(child, mixed, f"{path}{element.name}.")
            element.nodes += [gate_net] * len(mixed)
        return moved or bool(mixed)

    def copy(self, cell, indexes, path):
        """A copy of CELL whose ports INDEXES reach gates only through new ports."""
        key = (cell.name.lower(), tuple(indexes))
        if key not in self.copies:
            name = _fresh_cell(self.cells, self.copies.values(), cell.name)
            self.copies[key] = name
            body, ports = cell.body, list(cell.ports)
            for index in indexes:
                gate_port = _fresh_net(cell, f"{cell.ports[index]}{GATES}")
                body = self.split(Cell(cell.name, cell.ports, cell.parameters, body),
                                  _family(cell.ports[index]), gate_port, path)
                ports.append(gate_port)
            self.texts.append(_cell_text(name, ports, cell.parameters, body))
        return self.copies[key]


def _fresh_cell(cells, copies, name):
    fresh = f"{name}{SUFFIX}"
    if fresh.lower() in cells or fresh in copies:
        raise LoopError(f"the netlist already defines {fresh}")
    return fresh


def _fresh_net(cell, net):
    used = {port.lower() for port in cell.ports}
    for line in filter(_is_element, cell.body):
        element = _element(line)
        used.update(node.lower() for node in element.nodes)
    if net.lower() in used:
        raise LoopError(f"{cell.name} already has a net {net}")
    return net


def split_netlist(text, cell=CELL, net=NET):
    """TEXT with a copy of CELL whose gates on NET hang on a new last port, NET_gates.

    Where a subcircuit's port on NET reaches only gates, the instance's
    connection moves; where it reaches gates and other terminals, a copy of
    that subcircuit is split inside.
    """
    cells = read_cells(text)
    top = cells.get(cell.lower())
    if top is None:
        raise LoopError(f"the netlist defines no cell {cell}")
    if not any(port.lower() == net.lower() for port in top.ports):
        raise LoopError(f"{net} is not a port of {cell}")

    splitter = _Splitter(cells)
    gate_net = _fresh_net(top, f"{net}{GATES}")
    name = _fresh_cell(cells, (), top.name)
    body = splitter.split(top, _family(net), gate_net, "")
    if not splitter.gates:
        raise LoopError(f"no transistor gate is on net {net} in {cell} or below it")

    copies = [*splitter.texts, _cell_text(name, [*top.ports, gate_net], top.parameters, body)]
    header = f"* Copies split by the loop bench: the gates on {net} hang on {gate_net}"
    return Split("\n".join([text.rstrip("\n"), "", header, *copies]), name, [*top.ports, gate_net], splitter.gates)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bench_lines(ports, cell, vdd, y, y_ac=False):
    """Sources of the test conditions and the instance Xdut of CELL."""
    unknown = [port for port in ports if port.lower() not in NODES]
    if unknown:
        raise LoopError(f"{cell} has ports {', '.join(unknown)} that the test conditions do not feed")
    return [f"Vdd   vdd    0      dc {vdd:.6g}",
            f"Ibias vdd    ibias  dc {IBIAS}",
            f"Vy    y      0      dc {y:.6g}" + (" ac 1" if y_ac else ""),
            f"Rx    x      middle {RX}",
            f"Vmid  middle 0      dc {vdd / 2:.6g}",
            f"Vzp   zp     0      dc {OUTPUT:g}",
            f"Vzm1  zm1    0      dc {OUTPUT:g}",
            f"Vzm2  zm2    0      dc {OUTPUT:g}",
            "Xdut  " + " ".join(NODES[port.lower()] for port in ports) + f" {cell}"]


def probe_lines(driving, gates):
    """The Tian probe between the driving node and the split-off gate net.

    Both sources are 0 at DC, so the operating point is the unbroken one.
    Vprobe carries the voltage injection and Iprobe the current injection.
    """
    return [f"Vprobe {gates} {driving} dc 0 ac 1",
            f"Iprobe 0 {gates} dc 0 ac 0"]


def probe_control(gates, steps=(("", ()),)):
    """The control section of both probe runs at each step.

    A step is a prefix of its file names and the lines that set it up. Each
    run sweeps the band and takes one point at LOW_HZ for the DC loop gain.
    """
    sweeps = {"sweep": f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}", "low": f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}"}
    vectors = [f"let gate_real = real(v({gates}))",
               f"let gate_imag = imag(v({gates}))",
               "let probe_real = real(i(vprobe))",
               "let probe_imag = imag(i(vprobe))"]
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for prefix, setup in steps:
        lines += setup
        for injection, voltage, current in (("voltage", 1, 0), ("current", 0, 1)):
            lines += [f"alter @vprobe[acmag] = {voltage}", f"alter @iprobe[acmag] = {current}"]
            for part, sweep in sweeps.items():
                lines += [sweep, *vectors, f"wrdata {result_file(prefix, injection, part)} {' '.join(VECTORS)}"]
    return [*lines, ".endc"]


def probe_deck(header, netlist, split, vdd):
    """The deck of the probe in the split netlist at every step of Y."""
    gates = NODES[split.ports[-1].lower()]
    steps = [(f"{name}_", [f"alter @vy[dc] = {vdd / 2 + step:.6g}", "op",
                           f"let {name}_offset_mv = (v(x) - v(y)) * 1e3", f"print {name}_offset_mv"])
             for step, _, name in Y_STEPS]
    return "\n".join([f"* loop gain of {split.cell} with Y stepped about {vdd / 2:.4g} V",
                      f'.include "{header}"',
                      f'.include "{netlist}"',
                      *bench_lines(split.ports, split.cell, vdd, vdd / 2),
                      *probe_lines("x", gates),
                      *probe_control(gates, steps),
                      ".end", ""])


# ---------------------------------------------------------------------------
# Loop gain and margin
# ---------------------------------------------------------------------------

def result_file(prefix, injection, part):
    return f"{prefix}{injection}_{part}.txt"


def read_runs(folder, prefix="", part="sweep"):
    """Frequency, and complex gate voltage and probe current of both injections."""
    folder = Path(folder)
    runs = []
    for injection in ("voltage", "current"):
        frequency, columns = spice.read_columns(folder / result_file(prefix, injection, part), VECTORS)
        voltage = np.asarray(columns["gate_real"]) + 1j * np.asarray(columns["gate_imag"])
        current = np.asarray(columns["probe_real"]) + 1j * np.asarray(columns["probe_imag"])
        runs.append((np.asarray(frequency), voltage, current))
    (frequency, *_), (other, *_) = runs
    where = f"{folder}: the {part} runs of {prefix.rstrip('_') or 'the probe'}"
    if len(frequency) != len(other) or np.any(np.abs(frequency - other) > 1e-6 * frequency):
        raise LoopError(f"{where} do not share their frequencies")
    if part == "low":
        if len(frequency) != 1 or abs(frequency[0] / LOW_HZ - 1) > 1e-6:
            raise LoopError(f"{where} are not one point at {LOW_HZ:g} Hz")
    elif (abs(frequency[0] / START_HZ - 1) > 1e-6 or abs(frequency[-1] / STOP_HZ - 1) > 1e-6
            or len(frequency) < PER_DECADE * math.log10(STOP_HZ / START_HZ)
            or not (np.diff(frequency) > 0).all()):
        raise LoopError(f"{where} do not sweep {START_HZ:g} Hz to {STOP_HZ:g} Hz at {PER_DECADE} points a decade")
    return frequency, runs[0][1:], runs[1][1:]


def loop_gain(voltage_run, current_run):
    """Tian's loop gain from the gate voltage and probe current of both injections.

    Positive at low frequency for a negative feedback loop; the closed loop
    has its poles where the loop gain is -1.
    """
    voltage_1, current_1 = voltage_run
    voltage_2, current_2 = current_run
    cross = 2 * (current_1 * voltage_2 - voltage_1 * current_2) + voltage_1 + current_2
    return cross / (1 - cross)


def static_gain(gain):
    """The DC loop gain in dB, from the point at LOW_HZ."""
    value = complex(np.asarray(gain).ravel()[0])
    angle = math.degrees(math.atan2(value.imag, value.real))
    if abs(angle) > 10:
        raise LoopError(f"the loop gain at {LOW_HZ:g} Hz has {angle:.1f} degrees, where a negative "
                        "feedback loop under its dominant pole has about 0")
    return 20 * math.log10(abs(value))


def margins(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz over the sweep.

    Where the gain crosses unity more than once, the smallest margin counts.
    """
    frequency = np.asarray(frequency, dtype=float)
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if decibels[0] <= 0:
        raise LoopError(f"the loop gain is {decibels[0]:.3g} dB at {frequency[0]:g} Hz, below unity")
    if abs(phase[0]) > 135:
        raise LoopError(f"the loop gain has {phase[0]:.1f} degrees at {frequency[0]:g} Hz, "
                        "so the loop does not feed back negatively there")

    crossings = np.nonzero(np.sign(decibels[:-1]) != np.sign(decibels[1:]))[0]
    if not crossings.size:
        raise LoopError(f"the loop gain never crosses unity up to {frequency[-1]:g} Hz; "
                        f"it is {decibels[-1]:.3g} dB there")
    found = []
    for index in crossings:
        fraction = decibels[index] / (decibels[index] - decibels[index + 1])
        logarithm = np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((float(180 + angle), float(10 ** logarithm)))
    margin, unity = min(found)
    return {"pm_deg": margin, "ugf_hz": unity, "crossings": len(found)}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run_bench(folder, header, netlist, vdd, on_line=print):
    """Figures of the loop bench, at the step of Y with the smallest margin."""
    folder = Path(folder).resolve()
    split = split_netlist(Path(netlist).read_text())
    split_path = folder / SPLIT_FILE
    split_path.write_text(split.text)
    on_line(f"gates split from {NET}: {', '.join(split.gates)}")

    # Stale results of an earlier run must not stand in for a failed one.
    run_folder = folder / "probe"
    for _, _, name in Y_STEPS:
        for injection in ("voltage", "current"):
            for part in ("sweep", "low"):
                (run_folder / result_file(f"{name}_", injection, part)).unlink(missing_ok=True)
    log = spice.run(probe_deck(Path(header).resolve(), split_path, split, vdd), run_folder)
    values = spice.parse_values(log, str(run_folder / spice.LOG_NAME))
    if "Transient op finished" in log:
        on_line("note: an operating point converged only by ngspice's transient fallback")

    results = []
    for _, words, name in Y_STEPS:
        if f"{name}_offset_mv" not in values:
            raise LoopError(f"{run_folder}: the run printed no {name}_offset_mv")
        frequency, voltage_run, current_run = read_runs(run_folder, f"{name}_")
        figures = margins(frequency, loop_gain(voltage_run, current_run))
        _, voltage_run, current_run = read_runs(run_folder, f"{name}_", "low")
        figures["t0_db"] = static_gain(loop_gain(voltage_run, current_run))
        crossings = figures["crossings"]
        on_line(f"at Y {words:14s} margin {figures['pm_deg']:6.1f} deg, "
                f"unity gain {figures['ugf_hz'] / 1e6:8.3g} MHz, DC loop gain {figures['t0_db']:5.1f} dB, "
                f"X - Y {values[f'{name}_offset_mv']:6.2f} mV, {crossings} unity crossing{'s' * (crossings > 1)}")
        results.append((figures["pm_deg"], words, figures))

    margin, words, figures = min(results, key=lambda result: result[0])
    on_line(f"smallest margin at Y {words}")
    return {"pm_deg": margin, "ugf_mhz": figures["ugf_hz"] / 1e6, "t0_db": figures["t0_db"]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: loop.py, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set",
              file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print(f"error: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}", file=sys.stderr)
        return 2
    try:
        figures = run_bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                            os.environ["SIGNOFF_NETLIST"], vdd)
    except (spice.SpiceError, LoopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return post.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
