# ---------------------------------------------------------------------------
# test_rc_check.py  wire resistance check of the extractions
# ---------------------------------------------------------------------------

import math

import pytest

from macro_conveyor import rc_check


def figures(**changed):
    values = {name: 10.0 for name in rc_check.TOLERANCES}
    values.update(changed)
    return values


def by_name(comparisons):
    return {item.name: item for item in comparisons}


# ---------------------------------------------------------------------------
# Tolerances
# ---------------------------------------------------------------------------

def test_equal_figures_hold():
    assert all(item.holds for item in rc_check.compare(figures(), figures()))


@pytest.mark.parametrize("name", [name for name, (kind, _) in rc_check.TOLERANCES.items() if kind == "relative"])
def test_relative_change_just_inside_and_just_past(name):
    tolerance = rc_check.TOLERANCES[name][1]
    inside = by_name(rc_check.compare(figures(), figures(**{name: 10.0 * (1 + tolerance * 0.99)})))[name]
    past = by_name(rc_check.compare(figures(), figures(**{name: 10.0 * (1 + tolerance * 1.01)})))[name]
    assert inside.holds and not past.holds


@pytest.mark.parametrize("name", [name for name, (kind, _) in rc_check.TOLERANCES.items() if kind == "absolute"])
def test_absolute_change_just_inside_and_just_past(name):
    tolerance = rc_check.TOLERANCES[name][1]
    inside = by_name(rc_check.compare(figures(), figures(**{name: 10.0 - tolerance * 0.99})))[name]
    past = by_name(rc_check.compare(figures(), figures(**{name: 10.0 - tolerance * 1.01})))[name]
    assert inside.holds and not past.holds


@pytest.mark.parametrize("first, second", [(20.0, 20.5), (20.5, 20.0)], ids=["rises", "falls"])
def test_change_is_the_same_in_both_orders(first, second):
    forward = by_name(rc_check.compare(figures(bw_zp_mhz=first), figures(bw_zp_mhz=second)))["bw_zp_mhz"]
    backward = by_name(rc_check.compare(figures(bw_zp_mhz=second), figures(bw_zp_mhz=first)))["bw_zp_mhz"]
    assert forward.change == pytest.approx(0.5 / first)
    assert backward.change == pytest.approx(0.5 / second)


def test_hand_calculation_of_a_relative_change():
    # 140.28 uA against 141.77 uA is 1.062 % of the first
    item = by_name(rc_check.compare(figures(idd_ua=140.28), figures(idd_ua=141.77)))["idd_ua"]
    assert item.change == pytest.approx(1.49 / 140.28)
    assert not item.holds


# ---------------------------------------------------------------------------
# Bandwidths that are not there
# ---------------------------------------------------------------------------

def test_bandwidth_missing_on_both_netlists_holds():
    item = by_name(rc_check.compare(figures(bw_zp_mhz=math.nan), figures(bw_zp_mhz=math.nan)))["bw_zp_mhz"]
    assert item.holds


@pytest.mark.parametrize("side", ["capacitance", "resistance"])
def test_bandwidth_on_one_netlist_only_fails(side):
    values = {"capacitance": figures(), "resistance": figures()}
    values[side]["bw_zm1_mhz"] = math.nan
    item = by_name(rc_check.compare(values["capacitance"], values["resistance"]))["bw_zm1_mhz"]
    assert not item.holds


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["capacitance", "resistance"])
def test_missing_figure_fails(side):
    values = {"capacitance": figures(), "resistance": figures()}
    del values[side]["gm_zp_us"]
    with pytest.raises(rc_check.CheckError, match="no figure gm_zp_us"):
        rc_check.compare(values["capacitance"], values["resistance"])


def test_infinite_figure_fails():
    with pytest.raises(rc_check.CheckError, match="gain_yx"):
        rc_check.compare(figures(), figures(gain_yx=math.inf))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rc_check.CheckError, match="does not exist"):
        rc_check.figures(tmp_path / "absent.spice", {"dc": tmp_path / "dc.sp"}, tmp_path / "run")


def test_missing_bench_fails(tmp_path):
    netlist = tmp_path / "moccii.spice"
    netlist.write_text(".subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2\n.ends moccii\n")
    with pytest.raises(rc_check.CheckError, match="does not exist"):
        rc_check.figures(netlist, {"dc": tmp_path / "absent.sp"}, tmp_path / "run")


# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------

def test_listed_miss_does_not_fail_and_a_listed_figure_that_holds_does():
    comparisons = rc_check.compare(figures(), figures(idd_ua=11.0, vos_mv=10.5))
    failures, misses = rc_check.verdicts(comparisons, {"idd_ua": "known", "gain_yx": "held now"})
    assert misses == ["idd_ua"]
    assert failures == ["gain_yx"]


def test_unlisted_miss_fails():
    failures, misses = rc_check.verdicts(rc_check.compare(figures(), figures(idd_ua=11.0)), {})
    assert failures == ["idd_ua"] and misses == []


def test_list_reads_its_variant_only(tmp_path):
    path = tmp_path / "misses"
    path.write_text("# comment\npaper idd_ua supply IR drop\nwide gm_zp_us other variant\n")
    assert rc_check.read_listed(path, "paper") == {"idd_ua": "supply IR drop"}


@pytest.mark.parametrize("text", ["paper idd_ua\n", "paper noise_figure reason given\n"], ids=["no reason", "unknown"])
def test_garbled_list_fails(tmp_path, text):
    path = tmp_path / "misses"
    path.write_text(text)
    with pytest.raises(rc_check.CheckError, match="line 1"):
        rc_check.read_listed(path, "paper")


def test_missing_list_fails(tmp_path):
    with pytest.raises(rc_check.CheckError, match="does not exist"):
        rc_check.read_listed(tmp_path / "absent", "paper")
