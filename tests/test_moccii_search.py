# ---------------------------------------------------------------------------
# test_moccii_search.py  search over the sizing choices
# ---------------------------------------------------------------------------

import csv
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from macro_conveyor import gmid, spec
from macro_conveyor.blocks import moccii, moccii_loop, moccii_search, moccii_size, moccii_wiring
from macro_conveyor.blocks.moccii import SizingError
from macro_conveyor.blocks.moccii_predict import NO_LIMIT, Figure, Limit
from macro_conveyor.blocks.moccii_search import Bound, Result, Search

ROOT      = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "signoff" / "moccii.limits.toml"
TABLES    = ROOT / gmid.DEFAULT_ROOT
CORNERS   = ("tt_1v80_27C", "ss_1v62_m40C")

SUPPLY    = Limit(None, 160)
BANDWIDTH = Limit(50, None)


def figures(supply, bandwidth, corners=CORNERS):
    """A stand-in prediction: one held row and one open row at each corner."""
    found = []
    for corner in corners:
        found.append(Figure("supply_ua", corner, supply, SUPPLY))
        found.append(Figure("bw_zp_mhz", corner, bandwidth, BANDWIDTH))
        found.append(Figure("bw_zp_mhz.middle", corner, bandwidth, BANDWIDTH))
    return found


def result(index, supply, bandwidth):
    return Result(index, {}, figures=figures(supply, bandwidth))


REFERENCE = (150, 10)


# ---------------------------------------------------------------------------
# Ranking
# ---------------------------------------------------------------------------

def test_best_set_known_by_hand_is_kept():
    # Normalised margins of bw_zp by hand: (30 - 50)/50 = -0.4, (45 - 50)/50 = -0.1.
    candidates = [result(1, 155, 30), result(2, 158, 45), result(3, 159, 40)]
    kept, held, open_rows = moccii_search.rank(result(0, *REFERENCE), candidates)
    assert (held, open_rows) == (["supply_ua"], ["bw_zp_mhz"])
    assert kept.index == 2
    assert kept.score == pytest.approx(-0.1)
    assert [item.score for item in candidates] == pytest.approx([-0.4, -0.1, -0.2])


@pytest.mark.parametrize("order", [(1, 2), (2, 1)], ids=["earlier_first", "earlier_last"])
def test_equal_sets_keep_the_earlier_in_either_order(order):
    candidates = [result(index, 155, 30) for index in order]
    kept, _, _ = moccii_search.rank(result(0, *REFERENCE), candidates)
    assert kept.index == 1


def test_set_that_wins_on_bandwidth_but_loses_a_dc_row_loses():
    winner, loser = result(1, 155, 30), result(2, 161, 80)
    kept, _, _ = moccii_search.rank(result(0, *REFERENCE), [winner, loser])
    assert kept.index == 1
    assert loser.status == "rejected" and loser.lost == ("supply_ua",)


@pytest.mark.parametrize("numbered", [1, 2], ids=["number_first", "number_last"])
def test_figure_with_no_value_ranks_below_every_number(numbered):
    candidates = [result(1, 155, math.nan if numbered == 2 else 20.0),
                  result(2, 155, math.nan if numbered == 1 else 20.0)]
    kept, _, _ = moccii_search.rank(result(0, *REFERENCE), candidates)
    assert kept.index == numbered
    assert min(item.score for item in candidates) == -math.inf


PEAK = Limit(None, 3)


def without_bandwidth(index, peak):
    """A set whose output never leaves its 3 dB band at either corner, peaking by PEAK."""
    found = figures(155, math.nan) + [Figure("peak_db", corner, peak, PEAK) for corner in CORNERS]
    return Result(index, {}, figures=found)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)], ids=["lower_peak_first", "lower_peak_last"])
def test_sets_without_a_figure_rank_by_their_other_rows_in_either_order(order):
    # Margins of peak_db by hand: (3 - 9)/3 = -2 and (3 - 21)/3 = -6.
    candidates = [without_bandwidth(order[0], 9.0), without_bandwidth(order[1], 21.0)]
    kept, _, open_rows = moccii_search.rank(without_bandwidth(0, 30.0), candidates)
    assert open_rows == ["bw_zp_mhz", "peak_db"]
    assert kept.index == order[0]
    assert kept.key == pytest.approx((-1, -2.0))
    assert all(item.score == -math.inf for item in candidates)


def test_set_with_fewer_rows_without_a_figure_ranks_first():
    numbered = Result(1, {}, figures=figures(155, 5.0) + [Figure("peak_db", corner, 90.0, PEAK)
                                                         for corner in CORNERS])
    kept, _, _ = moccii_search.rank(without_bandwidth(0, 30.0), [without_bandwidth(2, 0.0), numbered])
    assert kept.index == 1


def test_rows_without_a_figure_keep_their_worst_figure_and_count():
    found = [Figure("bw_zp_mhz", "tt_1v80_27C", 40.0, BANDWIDTH), Figure("bw_zp_mhz", "ss_1v62_m40C", math.nan,
                                                                      BANDWIDTH),
             Figure("bw_zp_mhz", "ff_1v98_m40C", 25.0, BANDWIDTH), Figure("supply_ua", "tt_1v80_27C", 150, SUPPLY)]
    for order in (found, found[::-1]):
        assert moccii_search.figureless(order) == {"bw_zp_mhz": (25.0, 1)}
    assert math.isnan(moccii_search.figureless(found[1:2])["bw_zp_mhz"][0])


@pytest.mark.parametrize("placement, side", [("miller", 29.0), ("ground", 12.0)], ids=["miller", "ground"])
def test_ccomp_figure_takes_the_chosen_placement(placement, side):
    sizing = SimpleNamespace(compensation={"placement": placement, "sides": {"miller": 29.0, "ground": 12.0}})
    figure = moccii_search.ccomp_figure(sizing)
    # Hand figure: 2 fF/um2 of cap_mim_m3_1 over the side squared, perimeter left out.
    assert figure.value == pytest.approx(2.0 * side * side, rel=0.03)
    assert figure.note.startswith(placement) and figure.limit == NO_LIMIT


def test_charging_time_column_takes_the_slowest_corner_in_either_order():
    startup = Limit(None, 10)
    found = [Figure("charge_us.VB", "tt_1v80_27C", 1.5, startup), Figure("charge_us.VB", "ss_1v62_m40C", 2.0, startup),
             Figure("charge_us.VC", "tt_1v80_27C", 0.5, NO_LIMIT)]
    for order in (found, found[::-1]):
        columns = moccii_search._columns(order)
        assert columns["charge_us.VB"].value == 2.0 and columns["charge_us.VB"].corner == "ss_1v62_m40C"
        assert "charge_us.VC" not in columns


def test_bounds_that_no_set_can_meet_fail_by_name():
    candidates = [result(1, 161, 60), result(2, 170, 70), Result(3, {}, error="no diode fits")]
    with pytest.raises(SizingError, match="no set of 3 .* supply_ua lost in 2; 1 sets gave no prediction"):
        moccii_search.rank(result(0, *REFERENCE), candidates)


def test_set_no_better_than_the_committed_choices_is_not_kept():
    kept, _, _ = moccii_search.rank(result(0, *REFERENCE), [result(1, 159, 10), result(2, 150, 5)])
    assert kept is None


def test_committed_choices_without_a_prediction_fail():
    with pytest.raises(SizingError, match="the committed choices give no prediction: tables missing"):
        moccii_search.rank(Result(0, {}, error="tables missing"), [result(1, 155, 30)])


def test_row_missing_from_a_set_loses_it():
    missing = Result(1, {}, figures=[figure for figure in figures(155, 30) if figure.name != "supply_ua"])
    with pytest.raises(SizingError, match="supply_ua lost in 1"):
        moccii_search.rank(result(0, *REFERENCE), [missing])


@pytest.mark.parametrize("limit, value, expected", [
    (Limit(9.5, 10.5), 10.4, 0.1),
    (Limit(9.5, 10.5), 10.51, -0.01),
    (Limit(None, 160), 150, 10 / 160),
    (Limit(None, 160), 160.5, -0.5 / 160),
    (Limit(50, None), 40, -0.2),
    (Limit(0, None), 0.4, 0.4),
    (Limit(-10.5, -9.5), -10.2, 0.3),
], ids=["window", "window_just_past", "maximum", "maximum_just_past", "minimum", "zero_limit", "negative_window"])
def test_normalised_margin(limit, value, expected):
    assert moccii_search.normalised_margin(Figure("row", "tt", value, limit)) == pytest.approx(expected)


def test_worst_corner_of_a_row_is_taken_in_either_order():
    for order in (CORNERS, CORNERS[::-1]):
        rows = [Figure("bw_zp_mhz", order[0], 40, BANDWIDTH), Figure("bw_zp_mhz", order[1], 20, BANDWIDTH)]
        assert moccii_search.rows(rows)["bw_zp_mhz"].value == 20


def test_point_and_placement_figures_are_not_rows():
    found = figures(150, 10) + [Figure("ground/bw_zp_mhz", "tt_1v80_27C", 1, BANDWIDTH)]
    assert set(moccii_search.rows(found)) == {"supply_ua", "bw_zp_mhz"}


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

def with_search(tmp_path, text):
    """A copy of the committed wide sizing file with its [search] table replaced by TEXT."""
    committed = moccii.sizing_path(ROOT, "wide").read_text()
    start = committed.index("# Bounds of 'size --search N'.")
    end = committed.index("# Bias voltages aimed for")
    path = tmp_path / "moccii-wide.toml"
    path.write_text(committed[:start] + text + "\n" + committed[end:])
    return path


def test_committed_bounds_read_and_write_back_unchanged(tmp_path):
    search = moccii_search.load_search(moccii.sizing_path(ROOT, "wide"), "wide")
    assert search.seed == 1 and len(search.bounds) >= 8
    path = with_search(tmp_path, "\n".join(moccii_search.search_text(search)[1:]) + "\n")
    assert moccii_search.load_search(path, "wide") == search


def test_sizing_file_without_bounds_has_no_search():
    assert moccii_search.load_search(moccii.sizing_path(ROOT, "paper"), "paper") is None


@pytest.mark.parametrize("text, message", [
    ("[search]\ntail_current_ua = { low = 1, high = 2 }", "seed is missing"),
    ("[search]\nseed = 1.5\ntail_current_ua = { low = 1, high = 2 }", "seed = 1.5 is not a whole number"),
    ("[search]\nseed = 1", "gives no bound"),
    ("[search]\nseed = 1\ntail_current_ua = { low = 2, high = 1 }", "low = 2 is not under high = 1"),
    ("[search]\nseed = 1\ntail_current_ua = [1, 2]", "is not a range"),
    ("[search]\nseed = 1\ntail_current_ua = { low = 1 }", "is not a range"),
    ("[search]\nseed = 1\nx_wiring_ff = { low = 1, high = 2 }", "x_wiring_ff is not a choice that the search draws"),
    ("[search]\nseed = 1\nccomp_placement = [\"sideways\"]", "'sideways' is not one of"),
    ("[search]\nseed = 1\n[search.mn]\nlength = [0.7]", "0.7"),
    ("[search]\nseed = 1\n[search.mn]\nlength = [0.25]", "under the 0.26 um"),
    ("[search]\nseed = 1\n[search.mn]\nlength = { low = 1, high = 2 }", "is not a list of values"),
    ("[search]\nseed = 1\n[search.mn]\nfinger_width = [3]", "finger width 3 um is not one"),
    ("[search]\nseed = 1\n[search.mn]\ncolour = [1]", "colour is not one of gm_id, length, finger_width"),
    ("[search]\nseed = 1\n[search.diode_vc]\ngm_id = { low = 10, high = 20 }", "diode_vc is not sized by gm/ID"),
    ("[search]\nseed = 1\n[search.mn]\ngm_id = { low = \"a\", high = 20 }", "low = 'a' is not a number"),
    ("[search\nseed = 1", "not readable TOML"),
], ids=["no_seed", "seed_not_whole", "no_bound", "range_reversed", "range_as_list", "range_half",
        "unknown_choice", "unknown_placement", "length_off_grid", "length_under_generator", "length_as_range",
        "finger_width_off_grid", "unknown_group_key", "gm_id_of_a_diode", "garbled_number", "garbled_toml"])
def test_garbled_bounds_fail(tmp_path, text, message):
    with pytest.raises(SizingError, match=message):
        moccii_search.load_search(with_search(tmp_path, text), "wide")


SEARCH = Search(7, (Bound("tail_current_ua", 0.5, 3.0), Bound("mn.length", options=(1.0, 2.0)),
                    Bound("ccomp_placement", options=("miller", "ground"))))


def test_draws_repeat_from_the_seed_and_stay_inside_the_bounds():
    first, again = moccii_search.draw(SEARCH, 40), moccii_search.draw(SEARCH, 40)
    assert first == again
    assert first != moccii_search.draw(replace(SEARCH, seed=8), 40)
    assert all(0.5 <= drawn["tail_current_ua"] <= 3.0 for drawn in first)
    assert {drawn["mn.length"] for drawn in first} == {1.0, 2.0}
    assert {drawn["ccomp_placement"] for drawn in first} == {"miller", "ground"}
    assert all(float(f"{drawn['tail_current_ua']:.3g}") == drawn["tail_current_ua"] for drawn in first)


def test_drawn_values_reach_the_choices():
    _, choices = moccii_size.load_choices(moccii.sizing_path(ROOT, "wide"), "wide")
    applied = moccii_search.apply(choices, {"tail_current_ua": 1.25, "mn.length": 2.0, "ccomp_placement": "ground"})
    assert applied.tail_current == pytest.approx(1.25e-6)
    assert applied.groups["mn"].length == 2.0 and applied.groups["mc"] == choices.groups["mc"]
    assert applied.placement == "ground"


def test_drawn_fold_under_the_tail_fails():
    _, choices = moccii_size.load_choices(moccii.sizing_path(ROOT, "wide"), "wide")
    with pytest.raises(SizingError, match="fold_current_ua must exceed the tail current"):
        moccii_search.apply(choices, {"tail_current_ua": 2.5, "fold_current_ua": 2.0})


# ---------------------------------------------------------------------------
# Search with a stand-in prediction
# ---------------------------------------------------------------------------

def stand_in(choices):
    """Supply rises past its row above a tail of 2 uA while the bandwidth rises with the tail."""
    tail = choices.tail_current * 1e6
    spread = Figure("gm_a_spread", moccii_loop.EVERY_CORNER, 1 + tail, NO_LIMIT)
    return None, figures(140 + 10 * tail, 20 * tail) + [spread]


def test_search_with_a_stand_in_keeps_the_set_known_by_hand(tmp_path):
    _, choices = moccii_size.load_choices(moccii.sizing_path(ROOT, "wide"), "wide")
    choices = replace(choices, tail_current=1.0e-6, fold_current=4.0e-6)
    search = Search(3, (Bound("tail_current_ua", 0.5, 3.0),))
    specification = spec.load(SPEC_PATH)
    out = tmp_path / "search.csv"
    lines = []
    kept, _, _, results = moccii_search.run(tmp_path / "moccii-wide.toml", "wide", None, choices, search, 6,
                                            specification, TABLES, "sky130A", out, lines.append, stand_in)

    tails = [drawn["tail_current_ua"] for drawn in moccii_search.draw(search, 6)]
    allowed = [tail for tail in tails if 140 + 10 * tail <= 160]
    assert allowed and len(allowed) < len(tails)
    assert kept.index == tails.index(max(allowed)) + 1
    assert kept.choices.tail_current == pytest.approx(max(allowed) * 1e-6)

    with out.open() as handle:
        table = list(csv.DictReader(handle))
    assert [row["set"] for row in table] == [str(index) for index in range(7)]
    assert table[0]["status"] == "committed"
    assert sum(row["status"] == "kept" for row in table) == 1
    assert sum(row["status"] == "rejected" for row in table) == len(tails) - len(allowed)
    assert sum(line.startswith("search ") for line in lines) == 8
    assert float(table[0]["gm_a_spread"]) == pytest.approx(2.0)
    assert float(table[0]["supply_ua"]) == pytest.approx(150)
    assert table[0]["rows_without_figure"] == "0"
    assert table[0]["supply_ua:corner"] == CORNERS[0] and table[0]["gm_a_spread:corner"] == moccii_loop.EVERY_CORNER


def test_candidate_search_ranks_the_candidates_own_choices_last(tmp_path):
    _, choices = moccii_size.load_choices(moccii.sizing_path(ROOT, "wide"), "wide")
    choices = replace(choices, tail_current=1.0e-6, fold_current=4.0e-6)
    base = replace(choices, tail_current=1.9e-6)
    search = Search(3, (Bound("tail_current_ua", 0.5, 1.5),))
    out = tmp_path / "search.csv"
    lines = []
    kept, _, _, results = moccii_search.run(tmp_path / "moccii-wide.toml", "wide", None, choices, search, 4,
                                            spec.load(SPEC_PATH), TABLES, "sky130A", out, lines.append, stand_in,
                                            base=base)

    # A tail of 1.9 uA gives 38 MHz by the stand-in, above every drawn set.
    assert [result.index for result in results] == [0, 1, 2, 3, 4, 5]
    assert results[-1].drawn == {} and results[-1].choices is base
    assert kept is results[-1]
    assert "set 5 is the candidate's own choices" in lines[0]
    with out.open() as handle:
        table = list(csv.DictReader(handle))
    assert table[-1]["set"] == "5" and table[-1]["status"] == "kept" and table[-1]["tail_current_ua"] == ""


def test_search_of_no_sets_fails(tmp_path):
    _, choices = moccii_size.load_choices(moccii.sizing_path(ROOT, "wide"), "wide")
    with pytest.raises(SizingError, match="at least one set"):
        moccii_search.run(tmp_path / "s.toml", "wide", None, choices, SEARCH, 0, spec.load(SPEC_PATH), TABLES,
                          "sky130A", tmp_path / "search.csv", print, stand_in)


# ---------------------------------------------------------------------------
# Search of the wide variant
# ---------------------------------------------------------------------------

def project_copy(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "sizing").mkdir()
    (tmp_path / "signoff" / "moccii.limits.toml").write_text(SPEC_PATH.read_text())
    for variant in moccii.VARIANTS:
        path = moccii.sizing_path(ROOT, variant)
        (tmp_path / "sizing" / path.name).write_text(path.read_text())
    wiring = moccii_wiring.wiring_path(ROOT, "wide")
    (tmp_path / "sizing" / wiring.name).write_text(wiring.read_text())
    return tmp_path


def size_command(root, *extra):
    command = [sys.executable, "-m", "macro_conveyor", "size", "moccii", "--root", str(root),
               "--tables", str(TABLES), *extra]
    environment = {"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/local/bin:/usr/bin:/bin",
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "")}
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def test_search_of_eight_sets_on_the_wide_variant(tmp_path):
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the search reads the full gm/ID tables; 'make check' builds them first")
    root = project_copy(tmp_path)
    before = (root / "sizing" / "moccii-wide.toml").read_text()
    result = size_command(root, "--variant", "wide", "--search", "8")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("search ") >= 9
    with (root / "build" / "wide" / "search.csv").open() as handle:
        table = list(csv.DictReader(handle))
    assert len(table) == 9 and table[0]["status"] == "committed"
    assert all(row["status"] in ("kept", "valid", "rejected") for row in table[1:])
    after = (root / "sizing" / "moccii-wide.toml").read_text()
    kept = [row for row in table if row["status"] == "kept"]
    if kept:
        assert "with the kept set" in result.stdout and after != before
        assert "--search 8" in after
    else:
        assert "is left as it is" in result.stdout and after == before


def test_search_without_bounds_fails_by_name(tmp_path):
    root = project_copy(tmp_path)
    result = size_command(root, "--variant", "paper", "--search", "8")
    assert result.returncode == 1
    assert "[search] is missing, so the search has no bounds" in result.stderr
