# ---------------------------------------------------------------------------
# test_parasitics.py  net capacitance read from extracted netlists
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from macro_conveyor import loop, parasitics, spice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitics"
HAND  = CASES / "hand.spice"

# Capacitance of X in hand.spice in fF, counted by hand
HAND_GROUND = 7.0
HAND_Y      = 2.0
HAND_ZP     = 0.6
HAND_TOTAL  = 9.6

# The AC cross-check reads the drive current at one frequency.
FREQUENCY = 1e6
AGREEMENT = 0.01


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("word", ["1.2e-15", "12e-16", "1.2f", "1.2F", "1.2fF", "0.0012p", "1.2E-15"])
def test_value_in_any_spice_notation_is_read_in_femtofarads(word):
    assert parasitics.femtofarads(word) == pytest.approx(1.2)


# ---------------------------------------------------------------------------
# Hand calculation and simulation
# ---------------------------------------------------------------------------

def test_hand_netlist_gives_the_sum_and_breakdown_counted_by_hand():
    capacitance = parasitics.net_capacitance(HAND, "X")

    assert capacitance.total_ff == pytest.approx(HAND_TOTAL)
    assert [name for name, _ in capacitance.breakdown] == [parasitics.GROUND, "Y", "ZP"]
    assert [value for _, value in capacitance.breakdown] == pytest.approx([HAND_GROUND, HAND_Y, HAND_ZP])
    assert capacitance.ground_ff == pytest.approx(HAND_GROUND)
    assert capacitance.couplings == [("Y", pytest.approx(HAND_Y)), ("ZP", pytest.approx(HAND_ZP))]


def cross_check_deck(path, net):
    """The R and C elements of PATH's moccii, driven on NET with 1 V AC.

    Every node off the net sits on a 0 V source, so the drive current is
    the net's capacitance to all of them.
    """
    body = loop.read_cells(path.read_text())[loop.CELL].body
    wires = [line for line in filter(loop._is_element, body) if line[0].lower() in "rc"]
    on = loop._family(net)
    nodes = sorted({node for line in wires for node in line.split()[1:3]})
    ties = [node for node in nodes if not on(node) and node != "0"]

    return "\n".join([f"* capacitance of {net} in {path.name}",
                      *wires,
                      f"Vdrive {net} 0 dc 0 ac 1",
                      *(f"Vtie{index} {node} 0 dc 0" for index, node in enumerate(ties)),
                      ".control",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let capacitance = -imag(i(vdrive)) / (2 * pi * {FREQUENCY:g})",
                      "print capacitance",
                      ".endc",
                      ".end", ""])


def test_hand_netlist_agrees_with_its_ngspice_simulation(tmp_path):
    log = spice.run(cross_check_deck(HAND, "X"), tmp_path)
    simulated = spice.parse_values(log, "cross-check log")["capacitance"] * 1e15

    measured = parasitics.net_capacitance(HAND, "X").total_ff
    assert simulated == pytest.approx(HAND_TOTAL, rel=AGREEMENT)
    assert measured == pytest.approx(simulated, rel=AGREEMENT)


# ---------------------------------------------------------------------------
# Order of the breakdown
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("net, largest, smallest", [("X", "ZP", "ZM1"), ("Y", "ZM1", "ZP")])
def test_largest_coupling_comes_first_whatever_the_order_of_lines(net, largest, smallest):
    capacitance = parasitics.net_capacitance(CASES / "order.spice", net)

    assert capacitance.breakdown == [(largest, pytest.approx(3.0)), (smallest, pytest.approx(1.0))]
    assert capacitance.total_ff == pytest.approx(4.0)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path, net, cell, error", [
    (CASES / "absent.spice",   "X", "moccii",         parasitics.MissingNetlist),
    (HAND,                     "X", "moccii_oa_pair", parasitics.MissingCell),
    (HAND,                     "W", "moccii",         parasitics.MissingNet),
    (HAND,                     "G", "moccii",         parasitics.MissingNet),
    (CASES / "garbled.spice",  "X", "moccii",         parasitics.UnreadableNetlist),
    (CASES / "not_flat.spice", "X", "moccii",         parasitics.UnreadableNetlist),
], ids=["no file", "no subcircuit", "net absent", "net without capacitor", "garbled value", "not flat"])
def test_netlist_that_gives_no_figure_raises(path, net, cell, error):
    with pytest.raises(error):
        parasitics.net_capacitance(path, net, cell)


def test_netlist_still_being_written_raises(tmp_path):
    path = tmp_path / "truncated.spice"
    path.write_text(HAND.read_text().split(".ends")[0])

    with pytest.raises(parasitics.UnreadableNetlist):
        parasitics.net_capacitance(path, "X")


# ---------------------------------------------------------------------------
# Capacitance between each two nets
# ---------------------------------------------------------------------------

def test_pairs_of_the_hand_netlist_are_those_counted_by_hand():
    pairs = parasitics.pair_capacitances(HAND)

    # Cw7 puts 9 fF from Y to VSS, which hand.spice leaves out of X's count.
    assert pairs == {(parasitics.GROUND, "X"): pytest.approx(HAND_GROUND),
                     ("X", "Y"):               pytest.approx(HAND_Y),
                     ("X", "ZP"):              pytest.approx(HAND_ZP),
                     (parasitics.GROUND, "Y"): pytest.approx(9.0)}


def test_pairs_agree_with_the_capacitance_of_their_net():
    pairs = parasitics.pair_capacitances(HAND)
    on_x = sum(value for ends, value in pairs.items() if "X" in ends)
    assert on_x == pytest.approx(parasitics.net_capacitance(HAND, "X").total_ff)


@pytest.mark.parametrize("path, cell, error", [
    (CASES / "absent.spice",   "moccii",         parasitics.MissingNetlist),
    (HAND,                     "moccii_oa_pair", parasitics.MissingCell),
    (CASES / "garbled.spice",  "moccii",         parasitics.UnreadableNetlist),
    (CASES / "not_flat.spice", "moccii",         parasitics.UnreadableNetlist),
], ids=["no file", "no subcircuit", "garbled value", "not flat"])
def test_netlist_that_gives_no_pairs_raises(path, cell, error):
    with pytest.raises(error):
        parasitics.pair_capacitances(path, cell)


def test_netlist_without_capacitors_gives_no_pairs(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in HAND.read_text().splitlines() if not line.startswith("Cw")) + "\n")
    with pytest.raises(parasitics.MissingNet, match="no capacitor"):
        parasitics.pair_capacitances(path)
