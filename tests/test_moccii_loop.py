# ---------------------------------------------------------------------------
# test_moccii_loop.py  compensation, X node and output bandwidth
# ---------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from macro_conveyor import gmid, kit, loop, spec, spice
from macro_conveyor.blocks import moccii, moccii_loop, moccii_predict, moccii_size
from macro_conveyor.blocks.moccii_loop import LoopModel
from macro_conveyor.blocks.moccii_predict import Figure, Limit, PredictError

ROOT      = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "signoff" / "moccii.limits.toml"
TABLES    = ROOT / gmid.DEFAULT_ROOT
TWO_PI    = 2 * math.pi


def architecture_model(**changes):
    """The two-node model of architecture 2.6: OA gm 20 uS, gm1 375 uS, C_X 40 fF, Rx 100 kOhm."""
    model = LoopModel(gm_a=20e-6, g_oa=20e-6 / 1000, gm1=375e-6, gms1=375e-6, g_stack=0.0, gms3=375e-6,
                      g_x=1e-5, c_g=20e-15, c_gx=0.0, c_out=40e-15, c_tail=0.0, c_s=1e-18)
    return replace(model, **changes)


# ---------------------------------------------------------------------------
# Hand equations
# ---------------------------------------------------------------------------

def equation_cases_hold(module):
    """The hand equations of design review findings 2.5 and 4.3, in Hz."""
    full = module.miller_second_pole(181e-6, 51e-15, 35e-15, 135e-15)
    simple = module.miller_simple_pole(181e-6, 35e-15, 135e-15)
    unity = module.miller_unity(20e-6, 100e-15)
    zero = module.miller_zero(181e-6, 51e-15)
    return (abs(full - 110e6) < 2e6 and abs(simple - 169e6) < 2e6 and
            abs(unity - 20e-6 / (TWO_PI * 100e-15)) < 1e3 and abs(zero - 181e-6 / (TWO_PI * 51e-15)) < 1e3)


def test_full_second_pole_is_110_mhz_where_the_simple_one_says_169():
    assert moccii_loop.miller_second_pole(181e-6, 51e-15, 35e-15, 135e-15) == pytest.approx(110e6, rel=0.01)
    assert moccii_loop.miller_simple_pole(181e-6, 35e-15, 135e-15) == pytest.approx(169e6, rel=0.01)
    assert equation_cases_hold(moccii_loop)


def test_equation_without_its_two_pi_fails_its_test(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "compensation_two_pi.patch"
    result = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = copy / "src" / "macro_conveyor" / "blocks" / "moccii_loop.py"
    module_spec = importlib.util.spec_from_file_location("patched_moccii_loop", path)
    patched = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(patched)
    assert not equation_cases_hold(patched)


def test_ground_placement_margin_by_hand():
    assert moccii_loop.two_pole_margin(1.0, 1.0) == pytest.approx(45.0)
    assert moccii_loop.two_pole_margin(1.0, 2.4) == pytest.approx(90 - math.degrees(math.atan(1 / 2.4)))


# ---------------------------------------------------------------------------
# Output bandwidth of the model
# ---------------------------------------------------------------------------

def test_miller_capacitor_of_100_ff_peaks_more_than_3_db():
    # Design review finding 2.6, with the model of architecture 2.6
    figures = moccii_loop.response_figures(moccii_loop.with_ccomp(architecture_model(), 100e-15, "miller"))
    assert figures["peak"] > 3


@pytest.mark.parametrize("ratio, expected", [(1.0, 0.70), (1 / 2.4, 0.73)], ids=["unity_at_p2", "unity_at_p2_over_2.4"])
def test_ground_placement_bandwidth_against_the_second_pole(ratio, expected):
    model = architecture_model()
    load = 1 / model.g_x
    second = moccii_loop.ground_second_pole(load, model.c_loop)
    gm2 = model.gm1 / 2

    # CCOMP that puts the hand unity-gain frequency at RATIO times p2
    ccomp = model.gm_a * gm2 * load / (TWO_PI * ratio * second) - model.c_g
    assert moccii_loop.ground_unity(model.gm_a, gm2, load, model.c_g, ccomp) == pytest.approx(ratio * second)
    figures = moccii_loop.response_figures(moccii_loop.with_ccomp(model, ccomp, "ground"))
    assert figures["bw_zp"] == pytest.approx(expected * second, rel=0.05)


def single_pole(corner):
    freqs = moccii_loop.frequencies()
    return freqs, 1 / (1 + 1j * freqs / corner)


@pytest.mark.parametrize("end, holds", [(50.5e6, True), (49.5e6, False)], ids=["just_over", "just_under"])
def test_bandwidth_just_past_and_just_under_50_mhz(end, holds):
    # A single pole lies 3 dB down at sqrt(10^0.3 - 1) times its frequency.
    freqs, response = single_pole(end / math.sqrt(10 ** 0.3 - 1))
    found, peaking = moccii_loop.bandwidth(freqs, response)
    assert found == pytest.approx(end, rel=0.002)
    assert peaking == pytest.approx(0.0, abs=1e-6)
    assert Limit(50, None).holds(found / 1e6) is holds


def test_rise_of_3_db_ends_the_passband_before_the_fall():
    # A zero at 2 MHz under a pole pair at 200 MHz: the response reaches
    # 3 dB over its 1 kHz value at 2 MHz·sqrt(10^0.3 - 1) and falls far later.
    freqs = moccii_loop.frequencies()
    s = 1j * freqs
    response = (1 + s / 2e6) / (1 + s / 200e6) ** 2
    found, peaking = moccii_loop.bandwidth(freqs, response)
    assert found == pytest.approx(2e6 * math.sqrt(10 ** 0.3 - 1), rel=0.002)
    assert peaking > 30


def test_response_that_never_leaves_its_band_fails_by_name():
    freqs = moccii_loop.frequencies()
    with pytest.raises(PredictError, match="the ZP transconductance never leaves 3 dB"):
        moccii_loop.bandwidth(freqs, np.ones(len(freqs)), "the ZP transconductance")


def test_loop_that_never_reaches_unity_fails():
    freqs = moccii_loop.frequencies()
    with pytest.raises(PredictError, match="does not cross unity"):
        moccii_loop.margin(freqs, np.full(len(freqs), 10.0 + 0j))


def test_slower_output_is_the_worst_in_either_order():
    limit = Limit(50, None)
    zp = Figure("bw", "zp", 80.0, limit)
    zm = Figure("bw", "zm", 60.0, limit)
    assert moccii_predict.worst([zp, zm]).corner == "zm"
    assert moccii_predict.worst([zm, zp]).corner == "zm"


def test_output_that_gave_no_bandwidth_is_the_worst():
    limit = Limit(50, None)
    found = Figure("bw", "found", 20.0, limit)
    missing = Figure("bw", "missing", math.nan, limit)
    assert moccii_predict.worst([found, missing]).corner == "missing"
    assert moccii_predict.worst([missing, found]).corner == "missing"
    assert missing.holds is False


# ---------------------------------------------------------------------------
# Second simulations
# ---------------------------------------------------------------------------

def network_lines(model, gate_net):
    """Linear elements of the model's network, with the OA's input gates on GATE_NET."""
    names = {"0": "0", "Y": "y", "G": "g", "X": "x", "S": "s", moccii_loop.OA_INPUT: gate_net,
             "ZP": "zp", "ZM1": "zm", "ZM2": "zm2"}
    names.update({node: f"n_{node.lower()}" for node in model.network.nodes})
    lines = []
    for device in model.network.devices:
        drain, gate, source, body = (names[node] for node in
                                     (device.drain, device.gate, device.source, device.body))
        name = device.name
        lines += [f"G{name} {drain} {source} {gate} {source} {device.gm:.6g}",
                  f"G{name}b {drain} {source} {body} {source} {device.gmb:.6g}",
                  f"R{name} {drain} {source} {1 / device.gds:.6g}"]

        # Each charge runs a copy of one terminal's voltage across a
        # capacitor and draws that current out of the charge's terminal.
        terminals = (gate, drain, source, body)
        for row, charges in enumerate(device.charges):
            for column, value in enumerate(charges):
                if value == 0 or terminals[column] == "0":
                    continue
                tag = f"{name}q{row}{column}"
                lines += [f"E{tag} l_{tag} 0 {terminals[column]} 0 1",
                          f"V{tag} l_{tag} c_{tag} 0",
                          f"C{tag} c_{tag} 0 {abs(value):.6g}",
                          f"F{tag} {terminals[row]} 0 V{tag} {1 if value > 0 else -1}"]

        # The lag runs a copy of vgs across a capacitor and feeds its current from source to drain.
        if device.lag > 0:
            lines += [f"E{name}l l_{name} 0 {gate} {source} 1",
                      f"V{name}l l_{name} c_{name} 0",
                      f"C{name}l c_{name} 0 {device.lag:.6g}",
                      f"F{name}l {source} {drain} V{name}l 1"]
    for number, capacitor in enumerate(model.network.capacitors):
        lines.append(f"Cn{number} {names[capacitor.first]} {names[capacitor.second]} {capacitor.value:.6g}")
    return lines


def linear_deck(model, analysis):
    """ngspice deck of the loop model from linear elements.

    A model with a network is probed in the loop as the loop bench probes
    the conveyor: one voltage and one current injection at the OA's input.
    """
    c_gx = model.c_gx + (model.ccomp if model.placement == "miller" else 0.0)
    c_g = model.c_g + (model.ccomp if model.placement == "ground" else 0.0)
    lines = ["* loop model from linear elements"]
    sweep = f"ac dec {moccii_loop.PER_DECADE} {moccii_loop.START_HZ:g} {moccii_loop.STOP_HZ:g}"
    if model.network is None:
        if analysis == "loop":
            lines += ["Vc c 0 dc 0 ac 1", "Vy y 0 0", "Ga 0 g c 0 {:.6g}".format(model.gm_a)]
        else:
            lines += ["Vy y 0 dc 0 ac 1", "Ga 0 g x y {:.6g}".format(model.gm_a)]
        lines.append(f"Roa g 0 {1 / model.g_oa:.6g}")
        control = [sweep, "wrdata result.txt v(x) i(vzp) i(vzm)"]
    elif analysis == "loop":
        lines += ["Vy y 0 0", "Vprobe xg x dc 0 ac 1", "Iprobe 0 xg dc 0 ac 0", *network_lines(model, "xg")]
        control = []
        for name, voltage, current in (("voltage", 1, 0), ("current", 0, 1)):
            control += [f"alter @vprobe[acmag] = {voltage}", f"alter @iprobe[acmag] = {current}",
                        sweep, f"wrdata {name}.txt v(xg) i(vprobe)"]
    else:
        lines += ["Vy y 0 dc 0 ac 1", *network_lines(model, "x")]
        control = [sweep, "wrdata result.txt v(x) i(vzp) i(vzm)"]
    if model.complete:
        grounded = model.ccomp if model.placement == "ground" else 0.0
        miller = model.ccomp if model.placement == "miller" else 0.0
        lines += [f"Cg g 0 {grounded if grounded > 0 else 1e-21:.6g}",
                  f"Cgx g x {miller if miller > 0 else 1e-21:.6g}",
                  f"Rx x 0 {1 / model.g_x:.6g}",
                  "Vzp zp 0 0", "Vzm zm 0 0", "Vzm2 zm2 0 0",
                  ".control", *control, ".endc", ".end", ""]
        return "\n".join(lines)
    lines += [
        f"Cg g 0 {c_g:.6g}",
        f"Cgx g x {c_gx if c_gx > 0 else 1e-21:.6g}",
        f"Cgs g s {model.c_gs if model.c_gs > 0 else 1e-21:.6g}",
        f"Rx x 0 {1 / model.g_x:.6g}",
        f"Cout x 0 {model.c_out:.6g}",
        f"Ctail x y {model.c_tail if model.c_tail > 0 else 1e-21:.6g}",
        # MN1: gm1 from G, source and drain terms to S
        f"G1 x s g 0 {model.gm1:.6g}",
        f"G1s x s 0 s {model.gms1:.6g}",
        f"R1 x s {1 / model.g_stack if model.g_stack > 0 else 1e15:.6g}",
        # MN2 into a 0 V output source, MN3 and MN4 from S and from VB
        "Vzp zp 0 0",
        f"G2 zp s g 0 {model.gm1:.6g}",
        f"G2s zp s 0 s {model.gms1:.6g}",
        f"R2 zp s {1 / model.g_stack if model.g_stack > 0 else 1e15:.6g}",
        "Vzm zm 0 0",
        f"G3 zm s 0 s {2 * model.gms3:.6g}",
        *([f"G3v zm s n_vb 0 {2 * model.gm3:.6g}"] if model.gm3 else []),
        f"Cs s 0 {model.c_s:.6g}",
        ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def _complex(rows, column):
    return rows[:, column] + 1j * rows[:, column + 1]


def simulate_loop(model, folder):
    """Frequencies and loop gain of the linear deck."""
    spice.run(linear_deck(model, "loop"), folder)
    if model.network is None:
        rows = np.loadtxt(folder / "result.txt")
        return rows[:, 0], -_complex(rows, 1)
    runs = []
    for name in ("voltage", "current"):
        rows = np.loadtxt(folder / f"{name}.txt")
        runs.append((_complex(rows, 1), _complex(rows, 4)))
    return rows[:, 0], loop.loop_gain(*runs)


def simulate_closed(model, folder):
    """Frequencies and the ZP and ZM currents of the linear deck, Y driven."""
    spice.run(linear_deck(model, "closed"), folder)
    rows = np.loadtxt(folder / "result.txt")
    return rows[:, 0], _complex(rows, 4), _complex(rows, 7)


@pytest.fixture(scope="module")
def wide_model():
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the loop tests read the full gm/ID tables; 'make check' builds them first")
    specification = spec.load(SPEC_PATH)
    path = moccii.sizing_path(ROOT, "wide")
    conditions, choices = moccii_size.load_choices(path, "wide")
    sizing = moccii.load_sizing(path)
    points = moccii_loop.loop_points(sizing, specification, conditions, choices, gmid.Tables(TABLES))
    point = next(item for item in points if item.corner.name == "tt_1v80_27C" and item.label == "middle")
    return point, sizing, conditions


@pytest.mark.parametrize("placement", ["ground", "miller"])
def test_model_against_an_ac_run_of_linear_elements(wide_model, tmp_path, placement):
    point, sizing, _ = wide_model
    side = sizing.compensation["sides"][placement]
    model = moccii_loop.with_ccomp(point.model, kit.mim_capacitance(side), placement)
    freqs, gain = simulate_loop(model, tmp_path / "loop")
    unity, phase = moccii_loop.margin(freqs, gain)
    found = moccii_loop.response_figures(model, freqs)
    assert found["pm"] == pytest.approx(phase, abs=2)
    assert found["ugf"] == pytest.approx(unity, rel=0.05)

    # A response that never leaves its 3 dB band is NaN in the model.
    freqs, zp, zm = simulate_closed(model, tmp_path / "closed")
    for key, response in (("bw_zp", zp), ("bw_zm1", zm)):
        try:
            expected = moccii_loop.bandwidth(freqs, response)[0]
        except PredictError:
            assert math.isnan(found[key])
        else:
            assert found[key] == pytest.approx(expected, rel=0.05)


def test_pair_capacitance_at_x_against_an_ac_run(wide_model, tmp_path):
    point, sizing, conditions = wide_model
    specification = spec.load(SPEC_PATH)
    typical = next(item for item in specification.corners if item.name == "tt_1v80_27C")
    model = moccii_predict.CornerModel(gmid.Tables(TABLES), sizing, typical,
                                       moccii_predict.load_resistance(specification))
    currents = moccii_predict.branch_currents(sizing, conditions, "wide")
    op = moccii_predict.operating_point(model, "wide", conditions, currents, typical.vdd, typical.vdd / 2)
    nodes, points = op["nodes"], op["points"]

    # Predicted share of the pairs in C_loop
    predicted = 0.0
    for name in ("MOA1", "MOA6"):
        size = sizing.devices[name]
        predicted += points[name]["cgd_w"] * size.width + (points[name]["cgg_w"] - points[name]["cgd_w"]) * size.width / 2

    # Both real pairs with ideal tails, their drains held, X driven, Y held
    pfet, nfet = sizing.devices["MOA1"], sizing.devices["MOA6"]
    middle = typical.vdd / 2
    deck = "\n".join([
        "* input pairs driven at X",
        kit.model_library("tt"), kit.SIMULATOR_OPTIONS, ".temp 27",
        f"Vdd vdd 0 {typical.vdd}",
        f"Vx x 0 dc {middle} ac 1",
        f"Vy y 0 {middle}",
        f"Vfn fn 0 {nodes['FN1']:.4f}",
        f"Vfp fp 0 {nodes['FP1']:.4f}",
        f"Itp vdd tailp {currents['MOA5']:.6g}",
        f"Itn tailn 0 {currents['MOA8']:.6g}",
        f"X1 fn x tailp tailp {kit.model_name('pfet_01v8')} W={pfet.width:g} L={pfet.length:g} nf={pfet.fingers}",
        f"X2 fn y tailp tailp {kit.model_name('pfet_01v8')} W={pfet.width:g} L={pfet.length:g} nf={pfet.fingers}",
        f"X6 fp x tailn 0 {kit.model_name('nfet_01v8')} W={nfet.width:g} L={nfet.length:g} nf={nfet.fingers}",
        f"X7 fp y tailn 0 {kit.model_name('nfet_01v8')} W={nfet.width:g} L={nfet.length:g} nf={nfet.fingers}",
        ".control",
        "ac lin 1 1e6 1e6",
        "let capacitance = -imag(i(vx)) / (2 * pi * 1e6)",
        "print capacitance",
        ".endc", ".end", ""])
    measured = spice.parse_values(spice.run(deck, tmp_path / "pairs"))["capacitance"]
    assert predicted == pytest.approx(measured, rel=0.20)


@pytest.mark.parametrize("side", [4.5, 13.5])
def test_mim_capacitance_against_an_ac_run(tmp_path, side):
    deck = "\n".join([
        "* cap_mim_m3_1 driven at 1 MHz",
        kit.model_library("tt"),
        "Vc top 0 dc 0 ac 1",
        f"Xc top 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}",
        ".control",
        "ac lin 1 1e6 1e6",
        "let capacitance = -imag(i(vc)) / (2 * pi * 1e6)",
        "print capacitance",
        ".endc", ".end", ""])
    measured = spice.parse_values(spice.run(deck, tmp_path / "mim"))["capacitance"]
    assert kit.mim_capacitance(side) == pytest.approx(measured, rel=0.02)


def test_unknown_capacitance_corner_fails():
    with pytest.raises(kit.KitError, match="capacitance corner nokit"):
        kit.mim_capacitance(5.0, "nokit")
