# ---------------------------------------------------------------------------
# moccii_loop.py  X loop, compensation and output bandwidth of the MOCCII
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg

from macro_conveyor import ac, kit, loop as probe
from macro_conveyor.blocks import moccii, moccii_predict
from macro_conveyor.blocks.moccii_predict import NO_LIMIT, Figure, Limit, PredictError
from macro_conveyor.post import PostError

TWO_PI = 2 * math.pi

# Frequencies of the numerical solution, as the ac bench sweeps them.
START_HZ   = 1e3
STOP_HZ    = 10e9
PER_DECADE = 200


# ---------------------------------------------------------------------------
# Hand equations, all in Hz
# ---------------------------------------------------------------------------

def miller_unity(gm_a, ccomp):
    """Unity-gain frequency with CCOMP from G to X."""
    return gm_a / (TWO_PI * ccomp)


def miller_second_pole(gm2, ccomp, c_g, c_loop, load=math.inf):
    """Second pole with CCOMP from G to X, from the determinant with LOAD ohms at X."""
    return (gm2 * ccomp + (c_g + ccomp) / load) / (TWO_PI * (c_g * c_loop + ccomp * (c_g + c_loop)))


def miller_simple_pole(gm2, c_g, c_loop):
    """Second pole of the simple estimate, gm over the sum of both nodes."""
    return gm2 / (TWO_PI * (c_g + c_loop))


def miller_zero(gm2, ccomp):
    """Right-half-plane zero with CCOMP from G to X."""
    return gm2 / (TWO_PI * ccomp)


def ground_unity(gm_a, gm2, load, c_g, ccomp):
    """Unity-gain frequency with CCOMP from G to VSS."""
    return gm_a * gm2 * load / (TWO_PI * (c_g + ccomp))


def ground_second_pole(load, c_loop):
    """Second pole with CCOMP from G to VSS: the load at X."""
    return 1 / (TWO_PI * load * c_loop)


def two_pole_margin(unity, second, zero=math.inf):
    """Phase margin in degrees of a dominant pole, a second pole and a right-half-plane zero."""
    return 90 - math.degrees(math.atan(unity / second)) - math.degrees(math.atan(unity / zero))


# ---------------------------------------------------------------------------
# Small-signal model
# ---------------------------------------------------------------------------

# Nodes that a complete network holds at AC ground.
SUPPLIES = ("VDD", "VSS")

# The gate net of each pair's X device, which the loop bench splits from X.
OA_INPUT = "input"

# Outputs that the ac bench holds at a fixed voltage.
OUTPUT_NODES = ("ZP", "ZM1", "ZM2")


@dataclass(frozen=True)
class SmallSignal:
    """One transistor of a network, between named nodes."""
    name: str
    drain: str
    gate: str
    source: str
    body: str
    gm: float
    gmb: float
    gds: float
    lag: float = 0.0        # F, the drain's transcapacitance from the gate beyond cgd
    charges: tuple = ()     # F, dQ/dV over gate, drain, source and body, rows the charges


@dataclass(frozen=True)
class Capacitor:
    first: str
    second: str
    value: float


@dataclass(frozen=True)
class Network:
    """Devices and capacitances beyond nodes G, X and S, with the nodes to solve for."""
    nodes: tuple
    devices: tuple
    capacitors: tuple


@dataclass(frozen=True)
class LoopModel:
    """Nodes G, X and S of the conveyor with Y as the input, and those of a network."""
    gm_a: float             # OA transconductance, into G as X rises
    g_oa: float             # OA output conductance at G
    gm1: float              # MN1 and MN2 gate transconductance
    gms1: float             # MN1 and MN2 source transconductance, gm + gmb
    g_stack: float          # drain conductance of MN1 and of MN2, cascode included
    gms3: float             # MN3 and MN4 source transconductance, gm + gmb + gds
    g_x: float              # conductance to ground at X: Rx and the X source
    c_g: float              # G to ground, CCOMP excluded
    c_gx: float             # G to X, CCOMP excluded
    c_out: float            # X to ground
    c_tail: float           # X to Y: the input pairs' gate capacitance to their tails, halved
    c_s: float              # S to ground
    ccomp: float = 0.0
    placement: str = "ground"
    c_gs: float = 0.0       # G to S, MN1 and MN2
    gm3: float = 0.0        # MN3 and MN4 gate transconductance, where the network solves VB
    network: Network | None = None      # the OA's own nodes and VB; None takes the OA as gm_a and g_oa
    complete: bool = False  # the network holds every device, and G, X and S take only Rx and CCOMP besides

    @property
    def c_loop(self):
        return self.c_out + self.c_tail

    @property
    def c_gate(self):
        """All capacitance at G but CCOMP, as the hand equations take it."""
        return self.c_g + self.c_gs


def frequencies(start=START_HZ, stop=STOP_HZ, per_decade=PER_DECADE):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def _stamp_device(device, matrix, source, where, s):
    """Current from drain to source of one transistor, (gm - s·lag)·vgs + gmb·vbs + gds·vds.

    A device with a charge matrix adds s·dQ/dV at each of its terminals.
    """
    terminals = (device.gate, device.drain, device.source, device.body)
    for row_terminal, charges in zip(terminals, device.charges):
        row = where[row_terminal][0]
        if row is None:
            continue
        for node, value in zip(terminals, charges):
            column, known = where[node]
            if column is not None:
                matrix[:, row, column] += s * value
            source[:, row] -= s * value * known

    gate = device.gm - s * device.lag
    terms = {}
    for node, value in ((device.gate, gate), (device.body, device.gmb), (device.drain, device.gds),
                        (device.source, -(gate + device.gmb + device.gds))):
        terms[node] = terms.get(node, 0.0) + value
    for end, sign in ((device.drain, 1.0), (device.source, -1.0)):
        row = where[end][0]
        if row is None:
            continue
        for node, value in terms.items():
            column, known = where[node]
            if column is not None:
                matrix[:, row, column] += sign * value
            source[:, row] -= sign * value * known


def _stamp_capacitor(capacitor, matrix, source, where, s):
    admittance = s * capacitor.value
    for end, other in ((capacitor.first, capacitor.second), (capacitor.second, capacitor.first)):
        row = where[end][0]
        if row is None:
            continue
        for node, sign in ((end, 1.0), (other, -1.0)):
            column, known = where[node]
            if column is not None:
                matrix[:, row, column] += sign * admittance
            source[:, row] -= sign * admittance * known


def _places(model, control, y):
    """Each node a network names, as its column in the solution or None, and a known voltage.

    The OA's input gates are solved with X, CONTROL volts above it.
    """
    where = {"0": (None, 0.0), "Y": (None, y), "G": (0, 0.0), "X": (1, 0.0), "S": (2, 0.0),
             OA_INPUT: (1, 0.0 if control is None else control)}
    where.update({name: (None, 0.0) for name in OUTPUT_NODES})
    for number, name in enumerate(model.network.nodes, start=3):
        where[name] = (number, 0.0)
    return where


def _stamp_lumped(model, matrix, source, where, s, c_g, c_gx, control, y):
    """Nodes G, X and S from the model's lumped figures."""
    g, x, n = 0, 1, 2

    # G: OA output, its load, and the capacitances
    matrix[:, g, g] = s * (c_g + c_gx + model.c_gs)
    matrix[:, g, x] = -s * c_gx
    matrix[:, g, n] = -s * model.c_gs
    if model.network is None:
        matrix[:, g, g] += model.g_oa
        if control is None:
            matrix[:, g, x] -= model.gm_a
            source[:, g] -= model.gm_a * y
        else:
            source[:, g] += model.gm_a * control

    # X: Rx and the source, capacitances, and MN1 down to S
    matrix[:, x, x] += model.g_x + s * (model.c_out + model.c_tail + c_gx) + model.g_stack
    matrix[:, x, g] += model.gm1 - s * c_gx
    matrix[:, x, n] -= model.gms1 + model.g_stack
    source[:, x] += s * model.c_tail * y

    # S: MN1 to MN4 in, the sink's capacitance out
    matrix[:, n, n] += 2 * (model.gms1 + model.g_stack) + 2 * model.gms3 + s * (model.c_s + model.c_gs)
    matrix[:, n, g] -= 2 * model.gm1 + s * model.c_gs
    matrix[:, n, x] -= model.g_stack
    if model.gm3:
        matrix[:, n, where["VB"][0]] -= 2 * model.gm3


# Capacitances of the nodes beyond G and X are taken to this share for the
# excess phase (architecture, section 2.6).
SCALED_SHARE = 0.01


def _assemble(model, control=None, current=0.0, broken=False):
    """Conductance and capacitance matrices of nodes G, X and S, then those of the network.

    Without CONTROL, Y is 1 V and the loop is closed. With it, Y is at 0 and
    the loop is broken at the OA's input. The ideal OA then takes CONTROL as
    its input. A network has its OA input gates split from X, as the loop
    bench's probe splits them, CONTROL volts above X and with CURRENT
    amperes injected into them. Every stamp is linear in s, so the two
    parts come from stamps at s = 0 and s = 1.
    """
    s = np.array([0.0, 1.0])
    c_gx = model.c_gx + (model.ccomp if model.placement == "miller" else 0.0)
    c_g = model.c_g + (model.ccomp if model.placement == "ground" else 0.0)
    size = 3 + (len(model.network.nodes) if model.network else 0)
    matrix = np.zeros((2, size, size), dtype=complex)
    source = np.zeros((2, size), dtype=complex)
    g, x = 0, 1
    y = 0.0 if control is not None else 1.0
    where = _places(model, control, y) if model.network else None
    if broken:
        where[OA_INPUT] = (None, control)

    # A complete network holds every device capacitance, so G and X add CCOMP
    # and Rx alone. A nulling resistor's node RZ takes CCOMP's end from G.
    if model.complete:
        miller = model.ccomp if model.placement == "miller" else 0.0
        grounded = model.ccomp if model.placement == "ground" else 0.0
        end = where["RZ"][0] if "RZ" in model.network.nodes else g
        matrix[:, g, g] += s * grounded
        matrix[:, end, end] += s * miller
        matrix[:, end, x] -= s * miller
        matrix[:, x, end] -= s * miller
        matrix[:, x, x] += model.g_x + s * miller
    else:
        _stamp_lumped(model, matrix, source, where, s, c_g, c_gx, control, y)

    # The network, and the probe's current into the OA's input gates
    if model.network is not None:
        for device in model.network.devices:
            _stamp_device(device, matrix, source, where, s)
        for capacitor in model.network.capacitors:
            _stamp_capacitor(capacitor, matrix, source, where, s)
        source[:, x] += current
    conductance, capacitance = matrix[0].real, (matrix[1] - matrix[0]).real
    return conductance, capacitance, source[0], source[1] - source[0]


def scale_beyond(capacitance, charge, share=SCALED_SHARE, kept=()):
    """Capacitances of every node beyond G and X taken to SHARE.

    A scaled node's row shrinks whole. Another node's coupling to it shrinks
    and the rest moves to that node's capacitance to ground, as when the
    capacitors between them shrink. The rows in KEPT, nodes of the
    compensation itself, keep their capacitances as G and X do.
    """
    scaled = capacitance.copy()
    size = len(capacitance)
    beyond = np.zeros(size, dtype=bool)
    beyond[2:] = True
    beyond[list(kept)] = False
    for row in range(size):
        if beyond[row]:
            scaled[row, :] = share * capacitance[row, :]
            continue
        for column in np.nonzero(beyond)[0]:
            scaled[row, column] = share * capacitance[row, column]
            scaled[row, row] += (1 - share) * capacitance[row, column]
    moved = charge.copy()
    moved[beyond] = share * charge[beyond]
    return scaled, moved


def _solve(model, freqs, control=None, current=0.0, scaled=False):
    """Node voltages G, X and S over FREQS, then those of the network, as _assemble poses them.

    SCALED takes the capacitances beyond G and X to their share.
    """
    conductance, capacitance, steady, charge = _assemble(model, control, current)
    if scaled:
        # A nulling resistor's node carries CCOMP, so it is kept as G and X are.
        kept = [3 + model.network.nodes.index("RZ")] if model.network and "RZ" in model.network.nodes else []
        capacitance, charge = scale_beyond(capacitance, charge, kept=kept)
    s = 1j * TWO_PI * np.asarray(freqs, dtype=float)
    matrix = conductance[None, :, :] + s[:, None, None] * capacitance[None, :, :]
    source = steady[None, :] + s[:, None] * charge[None, :]
    return np.linalg.solve(matrix, source[:, :, None])[:, :, 0]


def _voltages(model, freqs, voltages, control, y):
    """Voltage of any node a network names over FREQS, from a solution."""
    where = _places(model, control, y)

    def voltage(node):
        column, known = where[node]
        return known + (voltages[:, column] if column is not None else 0.0)

    return voltage


def _into_terminals(device, voltage, s):
    """Currents into the gate, drain, source and body of one device."""
    gate = device.gm - s * device.lag
    flowing = (gate * (voltage(device.gate) - voltage(device.source))
               + device.gmb * (voltage(device.body) - voltage(device.source))
               + device.gds * (voltage(device.drain) - voltage(device.source)))
    terminals = (device.gate, device.drain, device.source, device.body)
    currents = [np.zeros(len(s), dtype=complex), flowing, -flowing, np.zeros(len(s), dtype=complex)]
    for index, charges in enumerate(device.charges):
        for node, value in zip(terminals, charges):
            currents[index] = currents[index] + s * value * voltage(node)
    return dict(zip(("gate", "drain", "source", "body"), currents)), terminals


def _probe_current(model, freqs, voltages, control, current):
    """Current through the probe from the OA's input gates to X.

    It is the injected current less what the gates draw.
    """
    s = 1j * TWO_PI * np.asarray(freqs, dtype=float)
    voltage = _voltages(model, freqs, voltages, control, 0.0)
    flowing = np.full(len(s), complex(current))
    for capacitor in model.network.capacitors:
        for end, other in ((capacitor.first, capacitor.second), (capacitor.second, capacitor.first)):
            if end == OA_INPUT:
                flowing -= s * capacitor.value * (voltage(end) - voltage(other))
    for device in model.network.devices:
        if device.gate == OA_INPUT and device.charges:
            flowing -= _into_terminals(device, voltage, s)[0]["gate"]
    return flowing


def loop_gain(model, freqs):
    """T(f) of the X loop broken at the OA's input, positive at low frequency.

    The ideal OA is driven straight. A network is broken as the loop bench
    breaks it: the OA's input gates, with their capacitances, are split from
    X, and Tian's gain comes from one voltage and one current injection.
    """
    if model.network is None:
        return -_solve(model, freqs, control=1.0)[:, 1]
    runs = []
    for control, current in ((1.0, 0.0), (0.0, 1.0)):
        voltages = _solve(model, freqs, control, current)
        runs.append((voltages[:, 1] + control, _probe_current(model, freqs, voltages, control, current)))
    return probe.loop_gain(*runs)


def _output_currents(model, freqs, voltages):
    """Current from the conveyor into each held output, channel and capacitive currents both."""
    s = 1j * TWO_PI * np.asarray(freqs, dtype=float)
    voltage = _voltages(model, freqs, voltages, None, 1.0)
    currents = {name: np.zeros(len(s), dtype=complex) for name in OUTPUT_NODES}
    for device in model.network.devices:
        into, terminals = _into_terminals(device, voltage, s)
        for node, flowing in zip(terminals, into.values()):
            if node in currents:
                currents[node] -= flowing
    for capacitor in model.network.capacitors:
        for end, other in ((capacitor.first, capacitor.second), (capacitor.second, capacitor.first)):
            if end in currents:
                currents[end] += s * capacitor.value * voltage(other)
    return currents


def outputs(model, freqs):
    """Transconductances from Y to ZP, ZM1 and ZM2 over FREQS, as the ac bench's sources carry them."""
    nodes = _solve(model, freqs)
    if model.complete:
        currents = _output_currents(model, freqs, nodes)
        return currents["ZP"], currents["ZM1"], currents["ZM2"]
    v_g, v_s = nodes[:, 0], nodes[:, 2]
    zp = -(model.gm1 * v_g - (model.gms1 + model.g_stack) * v_s)
    zm = model.gms3 * v_s
    if model.gm3:
        zm -= model.gm3 * nodes[:, _places(model, None, 1.0)["VB"][0]]
    return zp, zm, zm


def oa_nodes(model):
    """The OA's own nodes of a network, in the order met."""
    nodes = []
    for device in model.network.devices:
        if device.name.startswith("MOA"):
            for node in (device.drain, device.source, device.body):
                if node in model.network.nodes and node not in nodes:
                    nodes.append(node)
    return nodes


def oa_poles(model):
    """Poles of the OA's own nodes in Hz, lowest first, each with the node that takes part most.

    X, Y, G, S and the bias nodes are held at AC ground, so the poles are
    those of the OA's inner nodes alone. A doublet shows as its pole. A
    node's part in a pole is its participation factor, the product of the
    pole's right and left eigenvectors there.
    """
    nodes = oa_nodes(model)
    where = {name: (None, 0.0) for name in ("0", "X", "Y", "G", "S", OA_INPUT, *OUTPUT_NODES, *model.network.nodes)}
    for number, name in enumerate(nodes):
        where[name] = (number, 0.0)
    stamped = []
    for s in (0.0, 1.0):
        matrix = np.zeros((1, len(nodes), len(nodes)), dtype=complex)
        source = np.zeros((1, len(nodes)), dtype=complex)
        for device in model.network.devices:
            _stamp_device(device, matrix, source, where, np.array([s]))
        for capacitor in model.network.capacitors:
            _stamp_capacitor(capacitor, matrix, source, where, np.array([s]))
        stamped.append(matrix[0])
    conductance, capacitance = stamped[0], stamped[1] - stamped[0]
    values, right = np.linalg.eig(np.linalg.solve(capacitance, -conductance))
    if (values.real >= 0).any():
        raise PredictError("the OA's inner nodes have a pole in the right half plane")
    participation = np.abs(right * np.linalg.inv(right).T)
    poles = []
    for index in np.argsort(np.abs(values)):
        leading = nodes[int(np.argmax(participation[:, index]))]
        poles.append((float(np.abs(values[index])) / TWO_PI, leading))
    return poles


# ---------------------------------------------------------------------------
# Figures of a response
# ---------------------------------------------------------------------------

def margin(freqs, gain):
    """Unity-gain frequency and phase margin of a loop gain."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not below.size:
        raise PredictError("the loop gain does not cross unity inside the frequency range")
    index = int(below[0])
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    unity = math.exp(math.log(freqs[index - 1]) + fraction * (math.log(freqs[index]) - math.log(freqs[index - 1])))
    phase = np.unwrap(np.angle(gain))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return unity, 180 + math.degrees(crossing)


def bandwidth(freqs, response, name="response"):
    """End of the 3 dB passband of a response, and its peaking in dB over the 1 kHz value.

    The passband is read as the ac bench reads it (architecture, section 3),
    so a rise of 3 dB before any fall ends it.
    """
    try:
        end = ac.passband(freqs, np.abs(response), name)
        peaking = ac.peaking(freqs, np.abs(response), name)
    except PostError as error:
        raise PredictError(str(error)) from error
    if end is None:
        raise PredictError(f"{name} never leaves {ac.BAND_DB:g} dB of its 1 kHz value inside "
                           f"{freqs[0]:.3g} Hz to {freqs[-1]:.3g} Hz")
    return end, peaking


def response_figures(model, freqs=None):
    """Margin, unity-gain frequency, output bandwidths and peaking of one model.

    A figure that the response does not give is NaN, with the reason in
    the returned notes, so that it is judged a miss and never a pass.
    """
    freqs = frequencies() if freqs is None else freqs
    found, notes = {}, {}
    try:
        found["ugf"], found["pm"] = margin(freqs, loop_gain(model, freqs))
    except PredictError as error:
        found["ugf"] = found["pm"] = math.nan
        notes["ugf"] = notes["pm"] = str(error)
    peaks = []
    for key, response in zip(("bw_zp", "bw_zm1", "bw_zm2"), outputs(model, freqs)):
        name = f"the {key[3:].upper()} transconductance"
        try:
            found[key], peak = bandwidth(freqs, response, name)
            peaks.append(peak)
        except PredictError as error:
            found[key] = math.nan
            notes[key] = str(error)
            peaks.append(20 * math.log10(np.abs(response).max() / np.abs(response[0])))
    found["peak"] = max(peaks)
    found["notes"] = notes
    return found


def with_ccomp(model, ccomp, placement):
    return replace(model, ccomp=ccomp, placement=placement)


# ---------------------------------------------------------------------------
# Model of a sized conveyor at one corner and one Y
# ---------------------------------------------------------------------------

def _capacitance(point, size, name):
    return point[name] * size.width


def _gate_source(point, width):
    """Gate capacitance other than to the drain, all taken to the source."""
    return (point["cgg_w"] - point["cgd_w"]) * width


def charge_matrix(point, width, fingers=1):
    """dQ/dV of one device in F, rows and columns gate, drain, source and body.

    The tables store each coupling negated. The body's row and column
    follow, since every row and every column sums to zero. The tables'
    single finger has a junction of its own at each end, while FINGERS
    fingers share their diffusions, so the junctions shrink to that share.
    """
    rows = [[point["cgg_w"], -point["cgd_w"], -point["cgs_w"]],
            [-point["cdg_w"], point["cdd_w"], -point["cds_w"]],
            [-point["csg_w"], -point["csd_w"], point["css_w"]]]
    matrix = np.zeros((4, 4))
    matrix[:3, :3] = np.array(rows) * width
    matrix[:3, 3] = -matrix[:3, :3].sum(axis=1)
    matrix[3, :] = -matrix[:3, :].sum(axis=0)
    for terminal, name, share in ((1, "cjd_w", (fingers + 1) // 2 / fingers),
                                  (2, "cjs_w", (fingers + 2) // 2 / fingers)):
        saved = (1 - share) * point[name] * width
        matrix[terminal, terminal] -= saved
        matrix[terminal, 3] += saved
        matrix[3, terminal] += saved
        matrix[3, 3] -= saved
    return tuple(tuple(float(value) for value in row) for row in matrix)


def complete_network(points, devices, variant, wiring, decoupling=None, extracted=()):
    """Every device of the conveyor as devices and capacitances between named nodes.

    Only the supplies are held. The outputs are held as the ac bench holds
    them, and the OA's input gates are split from X for the loop probe. A
    pair that does not conduct at this Y is left out with its tail device.
    EXTRACTED adds the wiring of the top cell as (node, node, F).
    """
    elements = []
    capacitors = [Capacitor("X", "0", wiring)]
    capacitors += [Capacitor(node, "0", value) for node, value in (decoupling or {}).items()]
    for name, device in moccii.circuit(variant, moccii.features_of(devices)).items():
        if name not in points:
            continue
        point, width = points[name], devices[name].width
        terminals = (device.drain, device.gate, device.source, device.body)
        drain, gate, source, body = ("0" if terminal in SUPPLIES else terminal for terminal in terminals)
        gate = OA_INPUT if gate == "X" and name.startswith("MOA") else gate
        elements.append(SmallSignal(name, drain, gate, source, body, point["gm"], point["gmb"], point["gds"],
                                    charges=charge_matrix(point, width, devices[name].fingers)))

    # The latch guard carries next to no current. Its sense device's gate on
    # VB is kept, at MN3's density, and its other devices are left out.
    guard = points["MN3"]["cgg_w"] * devices["MGS"].width
    capacitors.append(Capacitor("VB", "S", guard))

    # Capacitors between two held nodes, or across one node, change nothing.
    held = ("0", "Y", *OUTPUT_NODES)
    capacitors = [capacitor for capacitor in capacitors if capacitor.first != capacitor.second
                  and not (capacitor.first in held and capacitor.second in held)]

    # Nodes to solve for, in the order met
    nodes = []
    for element in elements:
        for node in (element.drain, element.gate, element.source, element.body):
            if node not in ("0", "X", "Y", "G", "S", OA_INPUT, *OUTPUT_NODES) and node not in nodes:
                nodes.append(node)

    # Wiring to a node that this point leaves out, such as the tail of a
    # pair that does not conduct or the latch guard's node, goes to ground.
    present = {"0", "X", "Y", "G", "S", *OUTPUT_NODES, *nodes}
    for first, second, value in extracted:
        first, second = (end if end in present else "0" for end in (first, second))
        if first != second:
            capacitors.append(Capacitor(first, second, value))
    return Network(tuple(nodes), tuple(elements), tuple(capacitors))


def decoupling_capacitors(choices, corner):
    """Capacitance of each decoupled bias node at a corner, in F."""
    return {node: kit.mim_capacitance(side, getattr(corner, "cap", "typical"))
            for node, side in getattr(choices, "decoupling", {}).items()}


def build_model(op, signal, sizing, variant, rx, wiring, decoupling=None, extracted=()):
    """Loop model from the table points of one operating point."""
    devices, points, oa = sizing.devices, op["points"], op["oa"]

    def cap(device, name):
        return _capacitance(points[device], devices[device], name)

    mn1, mn3 = points["MN1"], points["MN3"]
    source_drain = cap("MPB2", "cdd_w")
    if variant == "paper":
        # The OA is taken as gm_a alone. The X device of its pair has its
        # gate to drain to ground, and its gate to tail sees half of X,
        # since the tail follows both gates.
        pair_drain = cap("MOA1", "cgd_w") if oa["pmos"] else 0.0
        pair_tail = (cap("MOA1", "cgg_w") - cap("MOA1", "cgd_w")) / 2 if oa["pmos"] else 0.0
        c_gx = cap("MN1", "cgd_w")
        drain = cap("MN1", "cdd_w") - c_gx
        outputs_g = cap("MOA2", "cdd_w") + cap("MOA4", "cdd_w")
        c_g = cap("MN1", "cgg_w") + cap("MN2", "cgg_w") - c_gx + outputs_g
        c_gs = gm3 = 0.0
        solved = None

        # Node S: the sources of MN1 to MN4, taken as their drains' junction
        # and overlap, and the sink cascode's drain.
        c_s = sum(cap(name, "cjd_w") + cap(name, "cgd_w") for name in ("MN1", "MN2", "MN3", "MN4"))
    else:
        # The OA and VB are solved node by node, and the network holds the
        # pair gates at X and the OA's drains at G.
        pair_drain = pair_tail = c_gx = 0.0
        drain = cap("MC1", "cdd_w")
        solved = complete_network(points, devices, variant, wiring, decoupling, extracted)
        wiring += sum(value for first, second, value in extracted if "X" in (first, second))
        gm3 = mn3["gm"]

        # MN1 and MN2 take their gate capacitance other than to the drain
        # whole to S. S follows G by about half, so grounding that share
        # would put twice its effect on G.
        c_g = cap("MN1", "cgd_w") + cap("MN2", "cgd_w")
        c_gs = sum(_gate_source(points[name], devices[name].width) for name in ("MN1", "MN2"))

        # Node S: the sources' junctions, taken as their drains'
        c_s = sum(cap(name, "cjd_w") for name in ("MN1", "MN2", "MN3", "MN4"))
    c_s += cap("MNB2", "cdd_w")

    return LoopModel(
        gm_a    = signal["gm_a"],
        g_oa    = signal["gm_a"] / signal["gain_oa"],
        gm1     = mn1["gm"],
        gms1    = mn1["gm"] + mn1["gmb"],
        g_stack = signal["g_stack"],
        gms3    = mn3["gm"] + mn3["gmb"] + mn3["gds"],
        g_x     = 1 / rx if variant == "wide" else 1 / rx + 1 / signal["r_source"],
        c_g     = c_g,
        c_gx    = c_gx,
        c_out   = drain + source_drain + pair_drain + wiring,
        c_tail  = pair_tail,
        c_s     = c_s,
        c_gs    = c_gs,
        gm3     = gm3,
        network = solved,
        complete = variant == "wide",
    )


def hand_figures(model, load):
    """Hand equations of architecture 6.2 for the model's placement, in Hz and degrees."""
    gm2 = model.gm1 / 2
    if model.placement == "miller":
        ccomp = model.ccomp + model.c_gx
        unity = miller_unity(model.gm_a, ccomp)
        second = miller_second_pole(gm2, ccomp, model.c_gate, model.c_loop, load)
        zero = miller_zero(gm2, ccomp)
    else:
        unity = ground_unity(model.gm_a, gm2, load, model.c_gate, model.ccomp)
        second = ground_second_pole(load, model.c_loop)
        zero = math.inf
    return {"ugf": unity, "p2": second, "zero": zero, "pm": two_pole_margin(unity, second, zero)}


# ---------------------------------------------------------------------------
# Every corner and every Y
# ---------------------------------------------------------------------------

# Sides of a square cap_mim_m3_1 that the sizing may pick, in um. The grid
# runs to 60 um, since the extracted wiring of the wide top cell asks for
# more than 40 um.
CAP_SIDES = tuple(round(2.0 + 0.5 * step, 1) for step in range(117))

Y_POINTS = ("bottom", "middle", "top")

# Budgets of the wide variant (architecture, section 2.6).
SPREAD_BUDGET = 1.3         # f_u, largest over smallest over the corners and Y
C_OUT_BUDGET  = 60e-15      # F, at X to ground, compensation at X included
C_G_BUDGET    = 700e-15     # F, at G, CCOMP excluded
POLE_BUDGET   = 8           # every pole inside the OA over f_u
EXCESS_BUDGET = 3.5         # degrees at f_u, every node beyond G and X together
PLACEMENT_BUDGET = 1.2      # p2,max over the loop's crossing, Miller placement

# Corner of a figure taken over every corner and Y.
EVERY_CORNER = "all"


@dataclass
class LoopPoint:
    corner: object
    label: str              # bottom, middle or top of the Y sweep
    model: LoopModel
    load: float             # Rx in parallel with r_X
    gm_half: float = math.nan   # MN1's share of its gm with node S, gm1/2 of architecture 2.6


def _bias_points(model, op, currents, vdd):
    """Table points of the bias devices that the DC prediction does not keep."""
    nodes = op["nodes"]
    vb, foot, node_s = nodes["VB"], nodes["SB"], nodes["S"]
    found = {
        "MNB9":  model.point("MNB9", currents["MNB9"], vb - foot, foot),
        "MNB11": model.point("MNB11", currents["MNB11"], foot, 0.0),
        "MPB13": model.point("MPB13", currents["MPB13"], vdd - vb, 0.0),
        "MNB5":  model.point("MNB5", currents["MNB5"], nodes["VCN"], 0.0),
        "MNB8":  model.point("MNB8", currents["MNB8"], nodes["VCP"], 0.0),
        "MPB11": model.point("MPB11", currents["MPB11"], vdd - nodes["VCP"], 0.0),
        "MPB12": model.point("MPB12", currents["MPB12"], vdd - nodes["VCN"], 0.0),
        "MPB14": model.point("MPB14", currents["MPB14"], vdd - nodes["VC"], 0.0),
        "MNB10": model.point("MNB10", currents["MNB10"], nodes["VC"] - node_s, node_s),
    }
    if "PBO" in nodes:
        found["MPB15"] = model.point("MPB15", currents["MPB15"], vdd - nodes["PBO"], 0.0)
    return found


def loop_points(sizing, specification, conditions, choices, tables):
    """Loop models of a sizing at every corner and at three values of Y."""
    variant = sizing.variant
    rx = moccii_predict.load_resistance(specification)
    currents = moccii_predict.branch_currents(sizing, conditions, variant)
    points = []
    for corner in specification.corners:
        model = moccii_predict.CornerModel(tables, sizing, corner, rx)
        middle = corner.vdd / 2
        levels = {"bottom": middle - conditions.sweep, "middle": middle, "top": middle + conditions.sweep}
        for label in Y_POINTS:
            op = moccii_predict.operating_point(model, variant, conditions, currents, corner.vdd, levels[label])
            if variant == "wide":
                mirrored = moccii_predict.mirror_currents(model, op, currents, corner.vdd, variant)
                op = moccii_predict.operating_point(model, variant, conditions, mirrored, corner.vdd, levels[label])
                op["points"].update(_bias_points(model, op, mirrored, corner.vdd))
            signal = moccii_predict.small_signal(op, variant, rx)
            model_point = build_model(op, signal, sizing, variant, rx, choices.wiring,
                                      decoupling_capacitors(choices, corner), choices.extracted)
            points.append(LoopPoint(corner, label, model_point, signal["load"], signal["gm_loop"]))
    return points


def _ccomp(side, corner):
    return kit.mim_capacitance(side, getattr(corner, "cap", "typical"))


def least_margin(points, side, placement, freqs):
    """The smallest phase margin over every point for a CCOMP of SIDE um.

    A point whose loop gain is under 1 even at 1 kHz has no margin to size
    for: its loop is open there, which its own figures report as a miss.
    A loop gain that never falls under 1 counts as no margin at all.
    """
    least = math.inf
    for point in points:
        model = with_ccomp(point.model, _ccomp(side, point.corner), placement)
        gain = loop_gain(model, freqs)
        if abs(gain[0]) <= 1:
            continue
        try:
            least = min(least, margin(freqs, gain)[1])
        except PredictError:
            return -math.inf
    return least


def size_ccomp(points, placement, target):
    """The smallest CCOMP side on the grid that keeps TARGET degrees at every point.

    The margin rises with CCOMP in both placements, so the side is found by
    bisection over the grid. No side on the grid reaching TARGET gives the
    largest side, and its margin is then a predicted miss.
    """
    freqs = frequencies()
    low, high = 0, len(CAP_SIDES) - 1
    if least_margin(points, CAP_SIDES[high], placement, freqs) < target:
        return CAP_SIDES[high]
    if least_margin(points, CAP_SIDES[low], placement, freqs) >= target:
        return CAP_SIDES[low]
    while high - low > 1:
        middle = (low + high) // 2
        if least_margin(points, CAP_SIDES[middle], placement, freqs) >= target:
            high = middle
        else:
            low = middle
    return CAP_SIDES[high]


def x_capacitance(model):
    """C_out of architecture 2.6: X to ground, a capacitor from G to X counted whole."""
    return model.c_out + model.c_gx + (model.ccomp if model.placement == "miller" else 0.0)


def g_capacitance(model):
    """C_G of architecture 2.6: every capacitance on G but CCOMP and those to X."""
    if model.complete:
        _, capacitance, _, _ = _assemble(model)
        grounded = model.ccomp if model.placement == "ground" else 0.0
        return float(capacitance[0, 0] + capacitance[0, 1] - grounded)
    total = model.c_g + model.c_gs
    if model.network is not None:
        for capacitor in model.network.capacitors:
            if "G" in (capacitor.first, capacitor.second):
                total += capacitor.value
    return total


def loop_poles(model):
    """Poles of the open loop in rad/s, the OA's input gates held, lowest first."""
    conductance, capacitance, _, _ = _assemble(model, control=0.0, broken=True)
    values = scipy.linalg.eigvals(conductance, -capacitance)
    values = values[np.isfinite(values)]
    return values[np.argsort(np.abs(values))]


def complex_pair(model):
    """Frequency in Hz and Q of the lowest complex pair of the open loop, or None without one."""
    for pole in loop_poles(model):
        if abs(pole.imag) > 1e-6 * abs(pole) and pole.imag > 0:
            return abs(pole) / TWO_PI, abs(pole) / (2 * abs(pole.real))
    return None


def pair_gates(model):
    """Gate capacitance of the input pairs' devices at X, C_loop of architecture 2.6."""
    if model.network is None:
        return model.c_tail
    return sum(device.charges[0][0] for device in model.network.devices
               if device.gate == OA_INPUT and device.charges)


def p2_ceiling(model, gm_half):
    """p2,max of architecture 2.6 in Hz: gm1/2 over C_G, C_X and C_loop together."""
    return gm_half / (TWO_PI * (g_capacitance(model) + model.c_out + pair_gates(model)))


def _voltage_loop(model, freqs, scaled):
    """Loop gain with the OA's input gates driven alone, -V(X) over their voltage."""
    voltages = _solve(model, freqs, control=1.0, current=0.0, scaled=scaled)
    return -voltages[:, 1] / (voltages[:, 1] + 1.0)


def excess_phase(model, unity):
    """Phase in degrees that the nodes beyond G and X take from the loop at UNITY Hz.

    Every node is solved at once, with the capacitances of all of them
    together taken to SCALED_SHARE against the full model.
    """
    freqs = np.array([unity])
    full = _voltage_loop(model, freqs, scaled=False)[0]
    small = _voltage_loop(model, freqs, scaled=True)[0]
    return math.degrees(np.angle(small / full))


def spread(values):
    """Largest over smallest of VALUES, each a (value, where); NaN where any is not a positive number."""
    numbers = [value for value, _ in values]
    if not numbers or any(not value > 0 for value in numbers):
        return math.nan, "a point has no value"
    largest = max(values, key=lambda item: item[0])
    smallest = min(values, key=lambda item: item[0])
    return largest[0] / smallest[0], f"{largest[1]} over {smallest[1]}"


def crossing_range(values):
    """Lowest and highest of VALUES; NaN for both where any is not a positive number."""
    if not values or any(not value > 0 for value in values):
        return math.nan, math.nan
    return min(values), max(values)


def loop_figures(points, side, placement, specification, prefix="", budgets=False):
    """Margin, bandwidth and peaking at every point, and the worst of each corner.

    With BUDGETS the figures of architecture 2.6 are judged against their
    budgets, and the spreads over every corner and Y are added.
    """
    freqs = frequencies()
    pm_row = specification.row("phase_margin")
    limits = {
        "pm_deg":        Limit(pm_row.minimum, None),
        "bw_zp_mhz":     Limit(specification.row("bw_zp").minimum, None),
        "bw_zm1_mhz":    Limit(specification.row("bw_zm1").minimum, None),
        "bw_zm2_mhz":    Limit(specification.row("bw_zm2").minimum, None),
        "peak_db":       Limit(None, specification.row("peaking").maximum),
        "c_out_ff":      Limit(None, C_OUT_BUDGET * 1e15) if budgets else NO_LIMIT,
        "c_g_ff":        Limit(None, C_G_BUDGET * 1e15) if budgets else NO_LIMIT,
        "oa_pole_ratio": Limit(POLE_BUDGET, None),
        "excess_phase_deg": Limit(None, EXCESS_BUDGET),
        "placement_ratio": Limit(PLACEMENT_BUDGET, None),
    }
    figures = []
    by_corner = {}
    spreads = {"fu_spread": [], "gm_a_spread": [], "gm_half_spread": []}
    for point in points:
        ccomp = _ccomp(side, point.corner)
        model = with_ccomp(point.model, ccomp, placement)
        found = response_figures(model, freqs)
        hand = hand_figures(model, point.load)
        values = {
            "pm_deg": found["pm"], "bw_zp_mhz": found["bw_zp"] / 1e6, "bw_zm1_mhz": found["bw_zm1"] / 1e6,
            "bw_zm2_mhz": found["bw_zm2"] / 1e6, "peak_db": found["peak"],
            "c_out_ff": x_capacitance(model) * 1e15, "c_g_ff": g_capacitance(model) * 1e15,
        }
        notes = {"pm_deg": "pm", "bw_zp_mhz": "bw_zp", "bw_zm1_mhz": "bw_zm1", "bw_zm2_mhz": "bw_zm2",
                 "peak_db": "peak"}
        name = point.corner.name
        where = f"{name} {point.label}"
        if budgets and model.network is not None:
            lowest, leading = oa_poles(model)[0]
            values["oa_pole_ratio"] = lowest / found["ugf"]
            figures.append(Figure(f"{prefix}oa_pole_mhz.{point.label}", name, lowest / 1e6, NO_LIMIT, leading))
            pair = complex_pair(model) if "RZ" in model.network.nodes else None
            if pair is not None:
                figures.append(Figure(f"{prefix}pair_mhz.{point.label}", name, pair[0] / 1e6, NO_LIMIT))
                figures.append(Figure(f"{prefix}pair_q.{point.label}", name, pair[1], NO_LIMIT))
            ceiling = p2_ceiling(model, point.gm_half)
            figures.append(Figure(f"{prefix}p2_max_mhz.{point.label}", name, ceiling / 1e6, NO_LIMIT))
            values["excess_phase_deg"] = excess_phase(model, found["ugf"]) if found["ugf"] > 0 else math.nan
            if placement == "miller":
                values["placement_ratio"] = ceiling / found["ugf"]
        for key, value in values.items():
            note = found["notes"].get(notes.get(key), "")
            figures.append(Figure(f"{prefix}{key}.{point.label}", name, value, limits[key], note))
            if limits[key] != NO_LIMIT:
                by_corner.setdefault((key, name), []).append(
                    Figure(key, name, value, limits[key], f"{point.label} {note}".strip()))
        figures.append(Figure(f"{prefix}ugf_mhz.{point.label}", name, found["ugf"] / 1e6, NO_LIMIT,
                              found["notes"].get("ugf", "")))
        figures.append(Figure(f"{prefix}hand_ugf_mhz.{point.label}", name, hand["ugf"] / 1e6, NO_LIMIT))
        figures.append(Figure(f"{prefix}hand_p2_mhz.{point.label}", name, hand["p2"] / 1e6, NO_LIMIT))
        if placement == "miller":
            figures.append(Figure(f"{prefix}hand_zero_mhz.{point.label}", name, hand["zero"] / 1e6, NO_LIMIT))
        figures.append(Figure(f"{prefix}c_loop_ff.{point.label}", name, model.c_loop * 1e15, NO_LIMIT))
        if budgets:
            figures.append(Figure(f"{prefix}gm_a_us.{point.label}", name, model.gm_a * 1e6, NO_LIMIT))
            figures.append(Figure(f"{prefix}gm_half_us.{point.label}", name, point.gm_half * 1e6, NO_LIMIT))
            spreads["fu_spread"].append((found["ugf"], where))
            spreads["gm_a_spread"].append((model.gm_a, where))
            spreads["gm_half_spread"].append((point.gm_half, where))
    for (key, name), rows in by_corner.items():
        least = moccii_predict.worst(rows)
        figures.append(Figure(f"{prefix}{key}", name, least.value, least.limit, least.note))
    if budgets:
        for key, values in spreads.items():
            value, note = spread(values)
            limit = Limit(None, SPREAD_BUDGET) if key == "fu_spread" else NO_LIMIT
            figures.append(Figure(f"{prefix}{key}", EVERY_CORNER, value, limit, note))
        low, high = crossing_range([value for value, _ in spreads["fu_spread"]])
        figures.append(Figure(f"{prefix}fu_low_mhz", EVERY_CORNER, low / 1e6, NO_LIMIT, "the loop's crossing"))
        figures.append(Figure(f"{prefix}fu_high_mhz", EVERY_CORNER, high / 1e6, NO_LIMIT, "the loop's crossing"))
    return figures


def predicted_figures(sizing, specification, conditions, choices, tables, points=None):
    """Every predicted figure of a sizing: the DC figures, then the loop of each placement.

    POINTS are the sizing's loop points where they are already at hand.
    """
    figures, branches, clamped = moccii_predict.predict(sizing, specification, conditions, choices, tables)
    if sizing.compensation:
        if points is None:
            points = loop_points(sizing, specification, conditions, choices, tables)
        chosen = sizing.compensation["placement"]
        for placement, side in sizing.compensation["sides"].items():
            prefix = "" if placement == chosen else f"{placement}/"
            figures += loop_figures(points, side, placement, specification, prefix,
                                    budgets=sizing.variant == "wide")
    return figures, branches, clamped


# Columns of the budget table, each a figure of one point and its heading.
BUDGET_COLUMNS = (("ugf_mhz", "f_u MHz"), ("gm_a_us", "gm_a uS"), ("gm_half_us", "gm1/2 uS"),
                  ("c_out_ff", "C_out fF"), ("c_g_ff", "C_G fF"), ("oa_pole_mhz", "OA pole MHz"),
                  ("oa_pole_ratio", "pole/f_u"), ("p2_max_mhz", "p2,max MHz"), ("placement_ratio", "p2,max/f_u"),
                  ("excess_phase_deg", "excess deg"))


def budget_table(figures):
    """Text table of the budget figures of architecture 2.6 at every corner and Y."""
    values = {(figure.name, figure.corner): figure for figure in figures}
    corners = []
    for figure in figures:
        if figure.name.startswith("ugf_mhz.") and figure.corner not in corners:
            corners.append(figure.corner)
    header = f"{'corner':<14} {'Y':<7}" + "".join(f" {heading:>12}" for _, heading in BUDGET_COLUMNS)
    lines = [header, "-" * len(header)]
    for corner in corners:
        for label in Y_POINTS:
            cells = []
            for key, _ in BUDGET_COLUMNS:
                figure = values.get((f"{key}.{label}", corner))
                cells.append(f" {figure.value:>12.4g}" if figure else f" {'':>12}")
            lines.append(f"{corner:<14} {label:<7}" + "".join(cells))
    budgets = (("C_out", f"{C_OUT_BUDGET * 1e15:g} fF or less"), ("C_G", f"{C_G_BUDGET * 1e15:g} fF or less"),
               ("OA poles", f"{POLE_BUDGET:g}·f_u or more"), ("p2,max", f"{PLACEMENT_BUDGET:g}·f_u or more"),
               ("excess phase", f"{EXCESS_BUDGET:g} degrees or less"))
    lines.append("")
    lines.append("Budgets: " + ", ".join(f"{name} {text}" for name, text in budgets) + ".")
    for key, text in (("fu_spread", f"budget {SPREAD_BUDGET:g} or less"), ("gm_a_spread", "no budget"),
                      ("gm_half_spread", "no budget")):
        figure = values.get((key, EVERY_CORNER))
        if figure is not None:
            lines.append(f"{key:<15} {figure.value:8.4g}  {text}, {figure.note}")
    return "\n".join(lines)


def binding_misses(figures):
    """Predicted misses of the worst-of-corner margin and bandwidth rows."""
    return sum(1 for figure in figures
               if figure.holds is False and figure.name in ("pm_deg", "bw_zp_mhz", "bw_zm1_mhz", "bw_zm2_mhz"))


def choose_placement(points, placements, target, specification):
    """CCOMP side of each allowed placement, and the placement with fewer predicted misses.

    Equal counts go to the placement whose slowest output is faster.
    """
    sides, scores = {}, {}
    for placement in placements:
        sides[placement] = size_ccomp(points, placement, target)
        figures = loop_figures(points, sides[placement], placement, specification)
        slowest = min((figure.value for figure in figures if figure.name == "bw_zp_mhz"),
                      key=lambda value: -math.inf if math.isnan(value) else value)
        slowest = -math.inf if math.isnan(slowest) else slowest
        scores[placement] = (binding_misses(figures), -slowest)
    chosen = min(placements, key=lambda placement: scores[placement])
    return chosen, sides
