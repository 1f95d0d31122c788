# ---------------------------------------------------------------------------
# test_budgets.py  budget figures of the wide loop, and their second calculation
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from macro_conveyor import ac, gmid, kit, loop, spec, spice
from macro_conveyor.blocks import moccii, moccii_loop, moccii_predict, moccii_size
from macro_conveyor.blocks.moccii_loop import Capacitor, LoopModel, LoopPoint, Network, SmallSignal
from macro_conveyor.blocks.moccii_predict import Figure, PredictError

ROOT      = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "signoff" / "moccii.limits.toml"
TABLES    = ROOT / gmid.DEFAULT_ROOT
WIDE      = ROOT / "cells" / "wide" / "moccii.spice"
TWO_PI    = 2 * math.pi


def two_node(gm_a, ccomp, gm_half=0.25e-3, c_g=650e-15, c_x=40e-15):
    """The two-node model of architecture 2.6 in the project's loop model.

    gm_a drives G with C_G, MN1 gives gm1/2 into X with C_X and Rx, and a
    Miller capacitor joins G and X. S is held, so MN1 stands for gm1/2.
    """
    return LoopModel(gm_a=gm_a, g_oa=1e-12, gm1=gm_half, gms1=gm_half, g_stack=0.0, gms3=1e3, g_x=1e-5,
                     c_g=c_g, c_gx=0.0, c_out=c_x, c_tail=0.0, c_s=1e-18, ccomp=ccomp, placement="miller")


# ---------------------------------------------------------------------------
# Spreads and capacitances
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[(1.0, "a"), (1.31, "b")], [(1.31, "b"), (1.0, "a")]],
                         ids=["rising", "falling"])
def test_spread_takes_largest_over_smallest_in_either_order(values):
    value, note = moccii_loop.spread(values)
    assert value == pytest.approx(1.31)
    assert note == "b over a"


@pytest.mark.parametrize("largest, holds", [(1.31, False), (1.29, True)], ids=["just_past", "just_inside"])
def test_spread_just_past_its_budget_is_a_miss(largest, holds):
    value, _ = moccii_loop.spread([(1.0, "a"), (largest, "b")])
    figure = Figure("fu_spread", moccii_loop.EVERY_CORNER, value, moccii_loop.Limit(None, moccii_loop.SPREAD_BUDGET))
    assert figure.holds is holds


@pytest.mark.parametrize("values", [[(1.0, "a"), (math.nan, "b")], [(0.0, "a"), (1.0, "b")], []],
                         ids=["no_value", "zero", "empty"])
def test_spread_without_a_value_at_every_point_has_none(values):
    assert math.isnan(moccii_loop.spread(values)[0])


def test_capacitance_at_x_counts_a_miller_capacitor_whole():
    model = replace(two_node(7e-6, 20e-15), c_gx=3e-15)
    assert moccii_loop.x_capacitance(model) == pytest.approx(63e-15)
    assert moccii_loop.x_capacitance(replace(model, placement="ground")) == pytest.approx(43e-15)


def test_capacitance_at_g_leaves_out_ccomp_and_counts_the_network():
    model = replace(two_node(7e-6, 20e-15), c_gs=100e-15, placement="ground")
    assert moccii_loop.g_capacitance(model) == pytest.approx(750e-15)
    network = Network(("N",), (), (Capacitor("G", "N", 5e-15), Capacitor("N", "0", 1e-15)))
    assert moccii_loop.g_capacitance(replace(model, network=network)) == pytest.approx(755e-15)


def budget_points(specification, c_out):
    corners = specification.corners[:2]
    return [LoopPoint(corner, label, replace(two_node(7e-6, 0.0), c_out=c_out), 1e5, 0.25e-3)
            for corner in corners for label in moccii_loop.Y_POINTS]


@pytest.mark.parametrize("total, holds", [(60.5e-15, False), (59.5e-15, True)], ids=["just_past", "just_inside"])
def test_capacitance_at_x_just_past_its_budget_is_a_miss(total, holds):
    specification = spec.load(SPEC_PATH)
    side = moccii_loop.CAP_SIDES[0]
    points = budget_points(specification, 0.0)
    ccomp = kit.mim_capacitance(side, points[0].corner.cap)
    points = budget_points(specification, total - ccomp)
    found = moccii_loop.loop_figures(points, side, "miller", specification, budgets=True)
    row = [figure for figure in found if figure.name == "c_out_ff" and figure.corner == points[0].corner.name]
    assert len(row) == 1 and row[0].holds is holds
    spreads = {figure.name: figure for figure in found if figure.corner == moccii_loop.EVERY_CORNER}
    assert set(spreads) == {"fu_spread", "gm_a_spread", "gm_half_spread", "fu_low_mhz", "fu_high_mhz"}
    assert spreads["gm_half_spread"].value == pytest.approx(1.0)


def typical_wide_points(extracted=()):
    """The specification cut to tt, the committed wide sizing and its loop points at three values of Y.

    The benches of these tests run on the schematic, so the model takes
    EXTRACTED wiring, none by default, in place of the sizing's.
    """
    specification = spec.load(SPEC_PATH)
    specification = replace(specification, corners=(specification.typical(),))
    path = moccii.sizing_path(ROOT, "wide")
    conditions, choices = moccii_size.load_choices(path, "wide")
    choices = replace(choices, extracted=tuple(extracted))
    sizing = moccii.load_sizing(path)
    points = moccii_loop.loop_points(sizing, specification, conditions, choices, gmid.Tables(TABLES))
    return specification, sizing, points


@pytest.fixture(scope="module")
def wide_budgets():
    """Budget figures of the committed wide sizing at tt, three values of Y."""
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the loop model reads the full gm/ID tables; 'make check' builds them first")
    specification, sizing, points = typical_wide_points()
    placement = sizing.compensation["placement"]
    found = moccii_loop.loop_figures(points, sizing.compensation["sides"][placement], placement, specification,
                                     budgets=True)
    return {figure.name: figure for figure in found if figure.corner == specification.typical().name}


@pytest.mark.parametrize("name, just_past, just_inside", [
    ("c_g_ff", 700.5, 699.5), ("oa_pole_ratio", 7.95, 8.05), ("c_out_ff", 60.5, 59.5),
], ids=["c_g", "oa_pole_ratio", "c_out"])
def test_budget_limits_of_the_wide_prediction_just_past_and_inside(wide_budgets, name, just_past, just_inside):
    figure = wide_budgets[name]
    assert Figure(name, figure.corner, just_past, figure.limit).holds is False
    assert Figure(name, figure.corner, just_inside, figure.limit).holds is True


def test_oa_pole_ratio_is_the_lowest_pole_over_f_u_at_each_y(wide_budgets):
    for label in moccii_loop.Y_POINTS:
        pole = wide_budgets[f"oa_pole_mhz.{label}"].value
        unity = wide_budgets[f"ugf_mhz.{label}"].value
        assert wide_budgets[f"oa_pole_ratio.{label}"].value == pytest.approx(pole / unity)
    worst = min(wide_budgets[f"oa_pole_ratio.{label}"].value for label in moccii_loop.Y_POINTS)
    assert wide_budgets["oa_pole_ratio"].value == pytest.approx(worst)


def test_budget_table_names_every_corner_and_y():
    specification = spec.load(SPEC_PATH)
    found = moccii_loop.loop_figures(budget_points(specification, 40e-15), moccii_loop.CAP_SIDES[0], "miller",
                                     specification, budgets=True)
    table = moccii_loop.budget_table(found)
    for corner in specification.corners[:2]:
        for label in moccii_loop.Y_POINTS:
            assert f"{corner.name:<14} {label}" in table
    assert "fu_spread" in table and "budget 1.3 or less" in table


# ---------------------------------------------------------------------------
# Poles inside the OA
# ---------------------------------------------------------------------------

def oa_model(devices, capacitors, nodes):
    return replace(two_node(7e-6, 0.0), network=Network(tuple(nodes), tuple(devices), tuple(capacitors)))


def test_pole_of_a_diode_node_by_hand():
    diode = SmallSignal("MOA3", "N1", "N1", "0", "0", 10e-6, 0.0, 0.0)
    poles = moccii_loop.oa_poles(oa_model([diode], [Capacitor("N1", "0", 1e-12)], ["N1"]))
    assert len(poles) == 1
    assert poles[0][0] == pytest.approx(10e-6 / (TWO_PI * 1e-12), rel=1e-9)
    assert poles[0][1] == "N1"


def test_poles_of_two_nodes_by_hand_lowest_first():
    # N1 is a diode of 40 uS on 1 pF; N2 hangs on 2 uS and 1 pF, driven from N1.
    diode = SmallSignal("MOA3", "N1", "N1", "0", "0", 40e-6, 0.0, 0.0)
    mirror = SmallSignal("MOA4", "N2", "N1", "0", "0", 40e-6, 0.0, 2e-6)
    capacitors = [Capacitor("N1", "0", 1e-12), Capacitor("N2", "0", 1e-12)]
    poles = moccii_loop.oa_poles(oa_model([diode, mirror], capacitors, ["N1", "N2"]))
    assert [pole for pole, _ in poles] == pytest.approx([2e-6 / (TWO_PI * 1e-12), 40e-6 / (TWO_PI * 1e-12)])
    assert [node for _, node in poles] == ["N2", "N1"]


def test_nodes_outside_the_oa_are_held():
    diode = SmallSignal("MOA3", "N1", "N1", "0", "0", 10e-6, 0.0, 0.0)
    bias = SmallSignal("MNB9", "VB", "VB", "0", "0", 1e-6, 0.0, 0.0)
    capacitors = [Capacitor("N1", "0", 1e-12), Capacitor("VB", "0", 1e-12)]
    poles = moccii_loop.oa_poles(oa_model([diode, bias], capacitors, ["N1", "VB"]))
    assert [node for _, node in poles] == ["N1"]


def test_pole_in_the_right_half_plane_fails():
    grower = SmallSignal("MOA3", "N1", "N1", "0", "0", -10e-6, 0.0, 0.0)
    with pytest.raises(PredictError, match="right half plane"):
        moccii_loop.oa_poles(oa_model([grower], [Capacitor("N1", "0", 1e-12)], ["N1"]))


# ---------------------------------------------------------------------------
# Second calculation: the two-node model of architecture 2.6
# ---------------------------------------------------------------------------

def worst_bandwidth(gm_a, ccomp, spread, **changes):
    """Worst output bandwidth and largest peaking of the two-node model over a spread of gm_a."""
    freqs = moccii_loop.frequencies()
    found = []
    for factor in np.linspace(*spread, 7):
        zp, _, _ = moccii_loop.outputs(two_node(gm_a * factor, ccomp, **changes), freqs)
        found.append(moccii_loop.bandwidth(freqs, zp, "ZP"))
    return min(bandwidth for bandwidth, _ in found), max(peak for _, peak in found)


# Rows of the table of architecture 2.6: spread, worst-case bandwidth, Cc, gm_a.
ROWS = {"none": ((1.0, 1.0), 69e6, 10e-15, 7e-6), "0.85 to 1.15": ((0.85, 1.15), 52e6, 20e-15, 7e-6)}


@pytest.mark.parametrize("row", sorted(ROWS))
def test_two_node_model_reproduces_the_architecture_table(row):
    spread, expected, ccomp, gm_a = ROWS[row]
    bandwidth, peak = worst_bandwidth(gm_a, ccomp, spread)
    assert bandwidth == pytest.approx(expected, rel=0.10)
    assert peak < 3.0


@pytest.mark.parametrize("changes", [{"gm_half": 0.5e-3}, {"c_x": 80e-15}, {"c_g": 325e-15}],
                         ids=["gm1_doubled", "c_x_doubled", "c_g_halved"])
def test_factor_of_two_in_the_model_leaves_the_table(changes):
    spread, expected, ccomp, gm_a = ROWS["none"]
    bandwidth, peak = worst_bandwidth(gm_a, ccomp, spread, **changes)
    assert abs(bandwidth / expected - 1) > 0.10 or peak > 3.0


def test_swapped_sign_of_the_oa_leaves_the_table():
    spread, expected, ccomp, gm_a = ROWS["none"]
    try:
        bandwidth, peak = worst_bandwidth(-gm_a, ccomp, spread)
    except PredictError:
        return
    assert abs(bandwidth / expected - 1) > 0.10 or peak > 3.0


# ---------------------------------------------------------------------------
# Second calculation: the full loop model against the loop bench at tt
# ---------------------------------------------------------------------------

def model_at_typical(ccomp_scale=1.0, extracted=()):
    """Unity-gain frequency and margin of the full model at tt, at the Y of the smallest margin."""
    _, sizing, points = typical_wide_points(extracted)
    placement = sizing.compensation["placement"]
    ccomp = kit.mim_capacitance(sizing.compensation["sides"][placement]) * ccomp_scale
    freqs = moccii_loop.frequencies()
    found = []
    for point in points:
        model = moccii_loop.with_ccomp(point.model, ccomp, placement)
        unity, margin = moccii_loop.margin(freqs, moccii_loop.loop_gain(model, freqs))
        found.append((margin, unity, point.label))
    return min(found)


@pytest.fixture(scope="module")
def bench_at_typical(header, tmp_path_factory):
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the loop model reads the full gm/ID tables; 'make check' builds them first")
    lines = []
    figures = loop.run_bench(tmp_path_factory.mktemp("loop"), header, WIDE, 1.8, lines.append)
    return figures, lines


def test_full_loop_model_matches_the_loop_bench_at_tt(bench_at_typical):
    figures, lines = bench_at_typical
    margin, unity, label = model_at_typical()
    assert margin == pytest.approx(figures["pm_deg"], rel=0.20), (label, lines)
    assert unity / 1e6 == pytest.approx(figures["ugf_mhz"], rel=0.20), (label, lines)


def test_factor_of_two_in_ccomp_leaves_the_loop_bench(bench_at_typical):
    figures, _ = bench_at_typical
    _, unity, _ = model_at_typical(ccomp_scale=2.0)
    assert abs(unity / 1e6 / figures["ugf_mhz"] - 1) > 0.20


# ---------------------------------------------------------------------------
# The model with the extracted wiring against the loop bench at tt
# ---------------------------------------------------------------------------

# The wiring's capacitors go into the schematic as C lines, in the top cell or,
# for a drain of the central array, in that cell. A node of neither is left
# out of both the bench and the model.
ARRAY_NODES = {"X", "ZP", "ZM1", "ZM2", "G", "VB", "VC", "S", "0"}
INNER_NODES = {"D1", "D2", "D3", "D4"}
MARGIN_GAP  = 3.0       # degrees between the model and the bench


def placed_wiring(scale=1.0):
    """The committed wiring as top-cell and array-cell capacitors, each as (node, node, F)."""
    _, choices = moccii_size.load_choices(moccii.sizing_path(ROOT, "wide"), "wide")
    top, array = [], []
    for first, second, value in choices.extracted:
        inner = {first, second} & INNER_NODES
        if not inner:
            top.append((first, second, value * scale))
        elif {first, second} <= ARRAY_NODES | INNER_NODES:
            array.append((first, second, value * scale))
    return top, array


def with_wiring(text, top, array):
    """The wide netlist with the wiring's C lines before the end of each cell."""
    def node(name):
        return "VSS" if name == "0" else name

    def lines(capacitors, prefix):
        return [f"C{prefix}{index} {node(first)} {node(second)} {value:.6e}"
                for index, (first, second, value) in enumerate(capacitors)]

    out, cell = [], None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            cell = line.split()[1].lower()
        if line.lower().startswith(".ends") and cell in ("moccii", "moccii_mn_array"):
            out += lines(top, "wtop") if cell == "moccii" else lines(array, "warray")
            cell = None
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def wired_bench_at_typical(header, tmp_path_factory):
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the loop model reads the full gm/ID tables; 'make check' builds them first")
    folder = tmp_path_factory.mktemp("wired")
    top, array = placed_wiring()
    netlist = folder / "moccii.spice"
    netlist.write_text(with_wiring(WIDE.read_text(), top, array))
    lines = []
    return loop.run_bench(folder, header, netlist, 1.8, lines.append), lines, top + array


def test_wiring_to_a_node_the_model_leaves_out_goes_to_ground():
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the loop model reads the full gm/ID tables; 'make check' builds them first")
    _, _, points = typical_wide_points([("K", "G", 1e-15), ("G", "X", 2e-15)])
    capacitors = points[0].model.network.capacitors
    assert "K" not in points[0].model.network.nodes
    assert Capacitor("0", "G", 1e-15) in capacitors and Capacitor("G", "X", 2e-15) in capacitors
    assert points[0].model.c_out == pytest.approx(typical_wide_points()[2][0].model.c_out + 2e-15)


def test_model_with_wiring_matches_the_loop_bench_with_it(wired_bench_at_typical):
    figures, lines, capacitors = wired_bench_at_typical
    assert len(capacitors) > 100
    margin, unity, label = model_at_typical(extracted=capacitors)
    assert margin == pytest.approx(figures["pm_deg"], abs=MARGIN_GAP), (label, lines)
    assert unity / 1e6 == pytest.approx(figures["ugf_mhz"], rel=0.10), (label, lines)


def test_wiring_taken_twice_leaves_the_loop_bench(wired_bench_at_typical):
    figures, _, _ = wired_bench_at_typical
    top, array = placed_wiring(scale=2.0)
    margin, _, _ = model_at_typical(extracted=top + array)
    assert abs(margin - figures["pm_deg"]) > MARGIN_GAP


# ---------------------------------------------------------------------------
# Comparison of architecture 2.6: the model against the ac bench at tt
# ---------------------------------------------------------------------------

AC_BENCH   = ROOT / "benches" / "ac.sp"
BELOW_HZ   = 1e9        # the two agree within AGREE_DB below this frequency
AGREE_DB   = 2.0
CORNER_GAP = 0.10       # first 3 dB points within this fraction, or both absent


@pytest.fixture(scope="module")
def ac_at_typical(header, tmp_path_factory):
    """Frequencies and output magnitudes of the project's ac bench on the wide netlist at tt."""
    deck = "\n".join(["* ac bench at tt_1v80_27C", f".include {header}", f".include {WIDE}",
                      AC_BENCH.read_text()])
    folder = tmp_path_factory.mktemp("ac")
    spice.run(deck, folder)
    names = [vector for _, vector in ac.OUTPUTS]
    scale, vectors = spice.read_columns(folder / "ac.txt", names)
    return np.asarray(scale), [np.asarray(vectors[name]) for name in names]


def model_outputs_at_typical(freqs, ccomp_scale=1.0):
    """The corrected model's three outputs at tt_1v80_27C with Y at VDD/2."""
    _, sizing, points = typical_wide_points()
    point = next(item for item in points if item.label == "middle")
    placement = sizing.compensation["placement"]
    ccomp = kit.mim_capacitance(sizing.compensation["sides"][placement]) * ccomp_scale
    return moccii_loop.outputs(moccii_loop.with_ccomp(point.model, ccomp, placement), freqs)


def level_gaps(freqs, bench, model):
    """Largest gap in dB below BELOW_HZ between the two responses, each against its 1 kHz value."""
    below = freqs < BELOW_HZ
    bench_db = 20 * np.log10(bench / bench[0])
    model_db = 20 * np.log10(np.abs(model) / np.abs(model[0]))
    return float(np.max(np.abs(bench_db - model_db)[below]))


def test_model_agrees_with_the_ac_bench_at_tt(ac_at_typical):
    freqs, bench = ac_at_typical
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the loop model reads the full gm/ID tables; 'make check' builds them first")
    model = model_outputs_at_typical(freqs)
    for (name, _), measured, predicted in zip(ac.OUTPUTS, bench, model):
        assert level_gaps(freqs, measured, predicted) <= AGREE_DB, name
        simulated, found = ac.passband(freqs, measured, name), ac.passband(freqs, np.abs(predicted), name)
        if simulated is None or found is None:
            assert simulated is None and found is None, (name, simulated, found)
        else:
            assert found == pytest.approx(simulated, rel=CORNER_GAP), name


def test_factor_of_two_in_ccomp_leaves_the_ac_agreement(ac_at_typical):
    freqs, bench = ac_at_typical
    model = model_outputs_at_typical(freqs, ccomp_scale=2.0)
    assert max(level_gaps(freqs, measured, predicted) for measured, predicted in zip(bench, model)) > AGREE_DB


# ---------------------------------------------------------------------------
# p2,max, the placement row and the Miller pole with the Rx term
# ---------------------------------------------------------------------------

def test_miller_pole_from_the_determinant_against_the_hand_figures():
    # Architecture 6.2: 46.8 MHz with the Rx term, 20 MHz without it.
    assert moccii_loop.miller_second_pole(0.25e-3, 20e-15, 650e-15, 40e-15, 1e5) == pytest.approx(46.8e6, rel=0.01)
    assert moccii_loop.miller_second_pole(0.25e-3, 20e-15, 650e-15, 40e-15) == pytest.approx(19.99e6, rel=0.01)


def test_p2_ceiling_against_a_hand_calculation():
    # 0.25 mS over 2π·(650 fF + 40 fF) is 57.66 MHz.
    model = two_node(7e-6, 20e-15)
    assert moccii_loop.p2_ceiling(model, 0.25e-3) == pytest.approx(57.66e6, rel=0.005)


@pytest.mark.parametrize("ratio, holds", [(1.19, False), (1.21, True)], ids=["just_past", "just_inside"])
def test_placement_ratio_just_past_its_budget_is_a_miss(ratio, holds):
    limit = moccii_loop.Limit(moccii_loop.PLACEMENT_BUDGET, None)
    assert Figure("placement_ratio", "tt", ratio, limit).holds is holds


# ---------------------------------------------------------------------------
# Excess phase of the nodes beyond G and X
# ---------------------------------------------------------------------------

def one_pole_model(pole_hz, node_capacitance=100e-15):
    """Two-node loop whose OA drives G through one inner node N with a pole at POLE_HZ.

    N is a transconductor of 10 uS into a conductance chosen for the pole.
    S is tied to ground through 1 S.
    """
    conductance = TWO_PI * pole_hz * node_capacitance
    devices = (SmallSignal("MOA1", "N", moccii_loop.OA_INPUT, "0", "0", 10e-6, 0.0, conductance),
               SmallSignal("MOA2", "G", "N", "0", "0", -7e-6 * conductance / 10e-6, 0.0, 1e-12),
               SmallSignal("MN1", "X", "G", "0", "0", 0.25e-3, 0.0, 0.0),
               SmallSignal("R", "S", "0", "0", "0", 0.0, 0.0, 1.0))
    capacitors = (Capacitor("N", "0", node_capacitance), Capacitor("G", "0", 650e-15), Capacitor("X", "0", 40e-15))
    network = Network(("N",), devices, capacitors)
    return LoopModel(gm_a=7e-6, g_oa=1e-12, gm1=0.25e-3, gms1=0.25e-3, g_stack=0.0, gms3=1.0, g_x=1e-5,
                     c_g=650e-15, c_gx=0.0, c_out=40e-15, c_tail=0.0, c_s=1e-18, ccomp=20e-15,
                     placement="miller", network=network, complete=True)


@pytest.mark.parametrize("pole_hz", [20e6, 80e6])
def test_excess_phase_of_one_inner_pole_against_a_hand_calculation(pole_hz):
    model = one_pole_model(pole_hz)
    freqs = moccii_loop.frequencies()
    unity, _ = moccii_loop.margin(freqs, moccii_loop.loop_gain(model, freqs))
    expected = math.degrees(math.atan(unity / pole_hz) - math.atan(unity / (100 * pole_hz)))
    assert moccii_loop.excess_phase(model, unity) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("excess, holds", [(3.51, False), (3.49, True)], ids=["just_past", "just_inside"])
def test_excess_phase_just_past_its_budget_is_a_miss(excess, holds):
    limit = moccii_loop.Limit(None, moccii_loop.EXCESS_BUDGET)
    assert Figure("excess_phase_deg", "tt", excess, limit).holds is holds


def test_scaling_keeps_a_coupled_node_its_capacitance_to_ground():
    capacitance = np.array([[3.0, -1.0, -2.0], [-1.0, 1.5, 0.0], [-2.0, 0.0, 2.5]])
    scaled, charge = moccii_loop.scale_beyond(capacitance, np.array([0.0, 0.0, 1.0]), share=0.5)
    assert scaled[0].sum() == pytest.approx(capacitance[0].sum())
    assert scaled[2] == pytest.approx(capacitance[2] * 0.5)
    assert charge[2] == pytest.approx(0.5)


# ---------------------------------------------------------------------------
# Current budget of architecture 2.8
# ---------------------------------------------------------------------------

def budget_branches(bias=(1.5e-6,) * 7, oa=15e-6, sources=25e-6):
    named = [("IBIAS input", 25e-6)] + [(f"{name} source", sources) for name in ("X", "ZP", "ZM1", "ZM2")]
    named += [(f"branch {index}", current) for index, current in enumerate(bias)]
    return named + [("OA", oa)]


def budget_figures(branches):
    conditions = moccii_size.Conditions(bias_current=25e-6, sweep=0.3, output=0.9)
    return {name: Figure(name, "tt", value, limit) for name, value, limit, *_ in
            moccii_predict.current_budget(branches, conditions)}


@pytest.mark.parametrize("current, holds", [(1.57e-6, False), (1.55e-6, True)], ids=["just_past", "just_inside"])
def test_bias_branch_just_past_a_sixteenth_of_ibias_is_a_miss(current, holds):
    figures = budget_figures(budget_branches(bias=(1.0e-6, current)))
    assert figures["branch_ua"].holds is holds


@pytest.mark.parametrize("bias", [(1.2e-6, 1.5e-6), (1.5e-6, 1.2e-6)], ids=["rising", "falling"])
def test_largest_bias_branch_is_taken_in_either_order(bias):
    figures = moccii_predict.current_budget(budget_branches(bias=bias), moccii_size.Conditions(25e-6, 0.3, 0.9))
    largest = next(figure for figure in figures if figure[0] == "branch_ua")
    assert largest[1] == pytest.approx(1.5)


@pytest.mark.parametrize("name, branches, holds", [
    ("bias_ua", budget_branches(bias=(1.5e-6,) * 7 + (0.51e-6,)), False),
    ("bias_ua", budget_branches(bias=(1.5e-6,) * 7 + (0.49e-6,)), True),
    ("oa_ua", budget_branches(oa=20.01e-6), False),
    ("oa_ua", budget_branches(oa=19.99e-6), True),
    ("supply_schematic_ua", budget_branches(bias=(1.0e-6,) * 10, oa=20e-6, sources=25.2525e-6), False),
    ("supply_schematic_ua", budget_branches(bias=(1.0e-6,) * 10, oa=20e-6, sources=25.2475e-6), True),
], ids=["bias_past", "bias_inside", "oa_past", "oa_inside", "schematic_past", "schematic_inside"])
def test_current_budget_rows_just_past_and_inside(name, branches, holds):
    assert budget_figures(branches)[name].holds is holds


def test_budget_without_an_oa_branch_fails():
    with pytest.raises(PredictError, match="no single OA branch"):
        moccii_predict.current_budget(budget_branches()[:-1], moccii_size.Conditions(25e-6, 0.3, 0.9))


def test_budget_without_a_bias_branch_fails():
    branches = [(name, current) for name, current in budget_branches()
                if name in moccii_predict.FIXED_BRANCHES or name == "OA"]
    with pytest.raises(PredictError, match="no bias branch"):
        moccii_predict.current_budget(branches, moccii_size.Conditions(25e-6, 0.3, 0.9))


def test_budget_with_a_current_that_is_no_number_is_a_miss():
    figures = budget_figures(budget_branches(oa=math.nan))
    assert figures["oa_ua"].holds is False
    assert figures["supply_schematic_ua"].holds is False


@pytest.mark.parametrize("values", [[2e6, 5e6, 3e6], [5e6, 3e6, 2e6]], ids=["first_low", "first_high"])
def test_crossing_range_in_either_order(values):
    assert moccii_loop.crossing_range(values) == (2e6, 5e6)


@pytest.mark.parametrize("values", [[2e6, math.nan], [], [0.0, 1e6]], ids=["no_value", "empty", "zero"])
def test_crossing_range_without_a_value_at_every_point_has_none(values):
    assert all(math.isnan(value) for value in moccii_loop.crossing_range(values))
