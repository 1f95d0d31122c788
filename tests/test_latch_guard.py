# ---------------------------------------------------------------------------
# test_latch_guard.py  the wide conveyor leaves its latched state
# ---------------------------------------------------------------------------

from pathlib import Path

from macro_conveyor import loop, spice
from macro_conveyor.blocks import moccii

ROOT = Path(__file__).resolve().parents[1]
WIDE = ROOT / "cells" / "wide" / "moccii.spice"

# The latched state that the dc sweep found at Y = 0.61 V, tt_1v80_27C
Y_LOW    = 0.61
LATCHED  = {"xdut.g": 1.8, "xdut.s": 0.84, "x": 0.857}
SETTLED  = 5e-3
STUCK    = 0.2


def settle_from_latch(folder, header, netlist):
    """V(X) - V(Y) at 20 us after a start from the latched state."""
    conditions = " ".join(f"v({node})={value}" for node, value in LATCHED.items())
    deck = "\n".join([
        "* start from the latched state",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *loop.bench_lines(moccii.PORTS, "moccii", 1.8, Y_LOW),

        # .ic without uic holds these nodes for the operating point only.
        f".ic {conditions}",
        ".control",
        "tran 10n 20u",
        "let error_v = v(x)[length(v(x)) - 1] - v(y)[length(v(y)) - 1]",
        "print error_v",
        ".endc",
        ".end",
    ]) + "\n"
    return spice.parse_values(spice.run(deck, folder))["error_v"]


def test_guard_pulls_the_wide_conveyor_out_of_the_latch(tmp_path, header):
    assert abs(settle_from_latch(tmp_path, header, WIDE)) < SETTLED


def test_without_the_guard_the_latch_holds(tmp_path, header):
    # The guard's pull-down is left out of a copy, so the state it removes
    # is shown to exist in the same deck.
    lines = WIDE.read_text().splitlines()
    kept, inside = [], False
    for line in lines:
        if not line.startswith("+"):
            inside = line.upper().startswith("XMGP ")
        if not inside:
            kept.append(line)
    assert len(kept) < len(lines), "the wide netlist has no MGP"
    copy = tmp_path / "moccii.spice"
    copy.write_text("\n".join(kept) + "\n")
    assert settle_from_latch(tmp_path / "run", header, copy) > STUCK
