# ---------------------------------------------------------------------------
# test_loop.py  Tian probe, margin and netlist split of the loop bench
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from macro_conveyor import loop, spice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
WIDE  = ROOT / "cells" / "wide" / "moccii.spice"
PORTS = ["VDD", "VSS", "IBIAS", "Y", "X", "ZP", "ZM1", "ZM2"]
VDD   = 1.8

# A two-stage linear loop of an inverting and a non-inverting transconductor,
# each into an RC node, with the gate capacitance on the split-off net.
GM_FIRST  = 10e-6
R_FIRST   = 1e6
C_FIRST   = 1e-12
GM_SECOND = 100e-6
R_SECOND  = 100e3
C_SECOND  = 20e-15
C_GATES   = 30e-15


def write_split(folder):
    """The wide schematic split by the bench, written into FOLDER."""
    split = loop.split_netlist(WIDE.read_text())
    path = folder / "split.spice"
    path.write_text(split.text)
    return split, path


def probe_gain(folder, deck):
    spice.run(deck, folder)
    frequency, voltage_run, current_run = loop.read_runs(folder)
    _, voltage_low, current_low = loop.read_runs(folder, part="low")
    return frequency, loop.loop_gain(voltage_run, current_run), loop.loop_gain(voltage_low, current_low)


# ---------------------------------------------------------------------------
# Probe and margin on a linear loop
# ---------------------------------------------------------------------------

def two_stage_deck():
    return "\n".join(["* two-stage linear loop",
                      f"Gfirst  g       0  x_gates 0  {GM_FIRST:g}",
                      f"Rfirst  g       0  {R_FIRST:g}",
                      f"Cfirst  g       0  {C_FIRST:g}",
                      f"Gsecond 0       x  g       0  {GM_SECOND:g}",
                      f"Rsecond x       0  {R_SECOND:g}",
                      f"Csecond x       0  {C_SECOND:g}",
                      f"Cgates  x_gates 0  {C_GATES:g}",
                      *loop.probe_lines("x", "x_gates"),
                      *loop.probe_control("x_gates"),
                      ".end", ""])


def two_stage_by_hand():
    """Margin, unity-gain frequency and DC gain of the loop, in closed form.

    Closed, the gate capacitance sits on x, so the second pole has
    R_SECOND·(C_SECOND + C_GATES).
    """
    gain = GM_FIRST * R_FIRST * GM_SECOND * R_SECOND
    first, second = R_FIRST * C_FIRST, R_SECOND * (C_SECOND + C_GATES)
    # |T| = 1 is a quadratic in ω²
    a, b, c = (first * second) ** 2, first ** 2 + second ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega * first) + math.atan(omega * second))
    return margin, omega / (2 * math.pi), 20 * math.log10(gain)


def test_probe_gives_the_margin_of_a_two_stage_loop_by_hand(tmp_path):
    frequency, gain, low = probe_gain(tmp_path / "run", two_stage_deck())
    margin, unity, static = two_stage_by_hand()
    figures = loop.margins(frequency, gain)
    assert figures["pm_deg"] == pytest.approx(margin, abs=2)
    assert figures["ugf_hz"] == pytest.approx(unity, rel=0.02)
    assert loop.static_gain(low) == pytest.approx(static, abs=0.01)

    # Voltage injection alone misses the gate load, so this loop tells the two apart.
    _, (gate_voltage, _), _ = loop.read_runs(tmp_path / "run")
    voltage_only = loop.margins(frequency, (1 - gate_voltage) / gate_voltage)["pm_deg"]
    assert abs(voltage_only - margin) > 2


def test_loop_that_never_crosses_unity_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(loop.LoopError, match="never crosses unity"):
        loop.margins(frequency, 100 / (1 + 1j * frequency / 1e15))


def twice_crossing(first_phase, second_phase):
    """A loop gain that falls through unity, rises over it and falls again.

    The phase turns from 0 at 1 kHz to FIRST_PHASE at 10 kHz, is held there
    up to the rise and at SECOND_PHASE after. No point sits at 0 dB exactly.
    """
    frequency = np.logspace(3, 10, 701)
    decade = np.log10(frequency)
    decibels = np.interp(decade, [3, 5, 6, 7, 10], [40, -9, 11, -20, -60])
    phase = np.where(decade < 6, first_phase, second_phase) * np.clip(decade - 3, 0, 1)
    return frequency, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)], ids=["worse_last", "worse_first"])
def test_smallest_margin_of_several_crossings_counts(first, second):
    figures = loop.margins(*twice_crossing(first, second))
    assert figures["crossings"] == 3
    assert figures["pm_deg"] == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize("margins", [(62.0, 41.0, 55.0), (41.0, 62.0, 55.0)], ids=["middle_worst", "low_worst"])
def test_bench_takes_the_step_of_y_with_the_smallest_margin(tmp_path, monkeypatch, margins):
    # The probe runs are stood in for: each step of Y gets a loop gain that
    # falls 20 dB a decade to unity at 1 MHz, its phase turning from 0 there
    # to the margin asked for.
    steps = {name: margin for (_, _, name), margin in zip(loop.Y_STEPS, margins)}
    frequency = np.logspace(3, 10, 701)

    def runs(folder, prefix="", part="sweep"):
        return frequency if part == "sweep" else np.array([loop.LOW_HZ]), (prefix, part), None

    def gain(tagged, _):
        prefix, part = tagged
        if part == "low":
            return np.array([1000.0 + 0j])
        turn = np.clip(np.log10(frequency) - 3, 0, 3) / 3
        phase = -(180 - steps[prefix.rstrip("_")]) * turn
        return 1e6 / frequency * np.exp(1j * np.radians(phase))

    log = "\n".join(f"{name}_offset_mv = 0.2" for _, _, name in loop.Y_STEPS)
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder: log)
    monkeypatch.setattr(loop, "read_runs", runs)
    monkeypatch.setattr(loop, "loop_gain", gain)
    figures = loop.run_bench(tmp_path, tmp_path / "header.spice", WIDE, VDD, on_line=lambda line: None)
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["t0_db"] == pytest.approx(60.0)


# ---------------------------------------------------------------------------
# Netlist split
# ---------------------------------------------------------------------------

def test_netlist_without_a_gate_on_x_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(loop.LoopError, match="no transistor gate is on net X"):
        loop.split_netlist((CASES / "no_gate_on_x.spice").read_text())

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "no_gate_on_x.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert loop.main([]) == 1
    assert "no transistor gate" in capsys.readouterr().err


def test_pieces_of_x_and_mixed_ports_are_split():
    split = loop.split_netlist((CASES / "extracted.spice").read_text())
    assert split.cell == "moccii_split"
    assert split.ports == [*PORTS, "X_gates"]
    assert split.gates == ["X1.XM1", "X2 (port IN of gates_only)", "XM4"]
    cells = loop.read_cells(split.text)
    assert cells["mixed_split"].ports == ["A", "B", "VSS", "A_gates"]
    assert "XM1 B A_gates VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1" in cells["mixed_split"].body
    body = cells["moccii_split"].body
    assert "X1 X__1 ZP VSS X_gates mixed_split" in body
    assert "X2 X_gates ZM1 VSS gates_only" in body
    assert "XM4 ZM2 X_gates VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1" in body
    assert "XM5 X Y VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1" in body
    assert "R2 X__1 X__2 10" in body


def test_split_operating_point_equals_the_unsplit_one(tmp_path, header):
    split, split_path = write_split(tmp_path)
    control = [".control", "op", "let node_x = v(x)", "let node_g = v(xdut.g)", "print node_x node_g",
               ".endc", ".end", ""]
    unsplit = ["* unsplit", f'.include "{header}"', f'.include "{WIDE}"',
               *loop.bench_lines(PORTS, "moccii", VDD, VDD / 2), *control]
    probed = ["* split", f'.include "{header}"', f'.include "{split_path}"',
              *loop.bench_lines(split.ports, split.cell, VDD, VDD / 2),
              *loop.probe_lines("x", "x_gates"), *control]
    before = spice.parse_values(spice.run("\n".join(unsplit), tmp_path / "unsplit"))
    after = spice.parse_values(spice.run("\n".join(probed), tmp_path / "split"))
    assert after["node_x"] == pytest.approx(before["node_x"], abs=10e-6)
    assert after["node_g"] == pytest.approx(before["node_g"], abs=10e-6)


# ---------------------------------------------------------------------------
# Result files
# ---------------------------------------------------------------------------

def write_runs(folder, rows=None):
    frequency = np.logspace(3, 10, 701)
    for injection in ("voltage", "current"):
        lines = [" ".join(["frequency", *loop.VECTORS])]
        lines += [f"{value:.8e} 1.0e+00 0.0e+00 -1.0e-03 0.0e+00" for value in frequency]
        (folder / loop.result_file("", injection, "sweep")).write_text("\n".join(rows or lines) + "\n")


@pytest.mark.parametrize("damage", ["missing", "not_a_number", "short_row", "no_rows", "short_sweep"])
def test_garbled_or_missing_result_file_fails(tmp_path, damage):
    write_runs(tmp_path)
    path = tmp_path / loop.result_file("", "current", "sweep")
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "not_a_number":
        lines[5] = lines[5].replace("1.0e+00", "1.0e+0x", 1)
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "no_rows":
        lines = lines[:1]
    else:
        lines = lines[:400]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises((spice.SpiceError, loop.LoopError)):
        loop.read_runs(tmp_path)


# ---------------------------------------------------------------------------
# Cross-check against the closed loop
# ---------------------------------------------------------------------------

def test_probe_agrees_with_the_closed_loop_on_the_wide_schematic(tmp_path, header):
    split, split_path = write_split(tmp_path)
    deck = ["* probe", f'.include "{header}"', f'.include "{split_path}"',
            *loop.bench_lines(split.ports, split.cell, VDD, VDD / 2),
            *loop.probe_lines("x", "x_gates"), *loop.probe_control("x_gates"), ".end", ""]
    frequency, gain, _ = probe_gain(tmp_path / "probe", "\n".join(deck))

    sweep = f"ac dec {loop.PER_DECADE} {loop.START_HZ:g} {loop.STOP_HZ:g}"
    closed = ["* closed loop", f'.include "{header}"', f'.include "{WIDE}"',
              *loop.bench_lines(PORTS, "moccii", VDD, VDD / 2, y_ac=True),
              ".control", "set wr_singlescale", "set wr_vecnames", sweep,
              "let h_real = real(v(x))", "let h_imag = imag(v(x))", "wrdata closed.txt h_real h_imag",
              ".endc", ".end", ""]
    spice.run("\n".join(closed), tmp_path / "closed")
    closed_frequency, columns = spice.read_columns(tmp_path / "closed" / "closed.txt", ("h_real", "h_imag"))
    assert np.allclose(closed_frequency, frequency, rtol=1e-6)
    response = np.asarray(columns["h_real"]) + 1j * np.asarray(columns["h_imag"])
    from_closed = response / (1 - response)

    # H/(1 - H) is (T + A)/(1 - A), where A is the OA's common-mode gain to X
    # with the loop open, so it differs from T by A·(1 + T)/(1 - A). On this
    # schematic A lies between -30 dB and -32 dB from 30 kHz to 3 MHz, which
    # allows about 0.3 dB and 1.8 degrees, hence 0.5 dB and 2 degrees at
    # 100 kHz. Below 10 kHz A climbs to -7 dB at 1 kHz, so the check starts
    # no lower. Near crossover |1 + T| is well under 1 and shrinks the
    # difference, and the margins are held to the 2 degrees of the linear case.
    index = int(np.argmin(np.abs(frequency - 1e5)))
    ratio = from_closed[index] / gain[index]
    assert 20 * math.log10(abs(ratio)) == pytest.approx(0, abs=0.5)
    assert math.degrees(np.angle(ratio)) == pytest.approx(0, abs=2)

    probe = loop.margins(frequency, gain)
    check = loop.margins(frequency, from_closed)
    assert check["pm_deg"] == pytest.approx(probe["pm_deg"], abs=2)
    assert check["ugf_hz"] == pytest.approx(probe["ugf_hz"], rel=0.05)
