# ---------------------------------------------------------------------------
# test_budgets.py  budget figures of the wide loop, and their second calculation
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from macro_conveyor import gmid, kit, loop, spec
from macro_conveyor.blocks import moccii, moccii_loop, moccii_size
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
    assert set(spreads) == {"fu_spread", "gm_a_spread", "gm_half_spread"}
    assert spreads["gm_half_spread"].value == pytest.approx(1.0)


@pytest.fixture(scope="module")
def wide_budgets():
    """Budget figures of the committed wide sizing at tt, three values of Y."""
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the loop model reads the full gm/ID tables; 'make check' builds them first")
    specification = spec.load(SPEC_PATH)
    specification = replace(specification, corners=(specification.typical(),))
    path = moccii.sizing_path(ROOT, "wide")
    conditions, choices = moccii_size.load_choices(path, "wide")
    sizing = moccii.load_sizing(path)
    points = moccii_loop.loop_points(sizing, specification, conditions, choices, gmid.Tables(TABLES))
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
        zp, _ = moccii_loop.outputs(two_node(gm_a * factor, ccomp, **changes), freqs)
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

def model_at_typical(ccomp_scale=1.0):
    """Unity-gain frequency and margin of the full model at tt, at the Y of the smallest margin."""
    specification = spec.load(SPEC_PATH)
    typical = specification.typical()
    specification = replace(specification, corners=(typical,))
    path = moccii.sizing_path(ROOT, "wide")
    conditions, choices = moccii_size.load_choices(path, "wide")
    sizing = moccii.load_sizing(path)
    points = moccii_loop.loop_points(sizing, specification, conditions, choices, gmid.Tables(TABLES))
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
