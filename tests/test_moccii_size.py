# ---------------------------------------------------------------------------
# test_moccii_size.py  sizing and DC predictions of the MOCCII
# ---------------------------------------------------------------------------

import dataclasses
import math
import statistics
import tomllib
from pathlib import Path

import pytest

import direct
from macro_conveyor import gmid, kit, loop, spec, spice
from macro_conveyor.blocks import moccii, moccii_predict, moccii_size
from macro_conveyor.blocks.moccii import DeviceSize, SizingError
from macro_conveyor.blocks.moccii_predict import Figure, Limit

ROOT      = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "signoff" / "moccii.limits.toml"
TABLES    = ROOT / gmid.DEFAULT_ROOT


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def tables():
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the sizing tests read the full gm/ID tables; 'make check' builds them first")
    return gmid.Tables(TABLES)


@pytest.fixture(scope="session")
def specification():
    return spec.load(SPEC_PATH)


def corner(specification, name):
    return next(item for item in specification.corners if item.name == name)


def inputs(variant):
    path = moccii.sizing_path(ROOT, variant)
    conditions, choices = moccii_size.load_choices(path, variant)
    return path, conditions, choices


@pytest.fixture(scope="session")
def predictions(tables, specification):
    """Figures of both committed sizings at every corner."""
    result = {}
    for variant in moccii.VARIANTS:
        path, conditions, choices = inputs(variant)
        sizing = moccii.load_sizing(path)
        figures, branches, _ = moccii_predict.predict(sizing, specification, conditions, choices, tables)
        result[variant] = {"sizing": sizing, "figures": figures, "branches": branches,
                           "conditions": conditions, "choices": choices}
    return result


def figure(figures, name, corner_name):
    return next(item for item in figures if item.name == name and item.corner == corner_name)


def typical_point(tables, specification, sizing, conditions, y=None):
    typical = corner(specification, "tt_1v80_27C")
    model = moccii_predict.CornerModel(tables, sizing, typical, moccii_predict.load_resistance(specification))
    currents = moccii_predict.branch_currents(sizing, conditions, sizing.variant)
    level = typical.vdd / 2 if y is None else y
    return moccii_predict.operating_point(model, sizing.variant, conditions, currents, typical.vdd, level), model


def edited(tmp_path, variant, old, new):
    """A copy of a committed sizing file with one text replaced."""
    text = moccii.sizing_path(ROOT, variant).read_text()
    assert old in text
    path = tmp_path / f"moccii-{variant}.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_committed_sizing_is_what_size_writes(tables, specification):
    for variant in moccii.VARIANTS:
        path, conditions, choices = inputs(variant)
        design = moccii_size.size(variant, conditions, choices, tables, corner(specification, "tt_1v80_27C").vdd)
        moccii_size.compensate(design, path, specification, conditions, choices, tables)
        text = moccii_size.sizing_text(path, variant, conditions, choices, design,
                                       f"macro-conveyor size moccii --variant {variant}")
        assert text == path.read_text(), f"{path.name} differs from what 'make size' writes"


def test_missing_table_fails(tmp_path, specification):
    _, conditions, choices = inputs("wide")
    with pytest.raises(gmid.TableError, match="does not exist; 'make tables' builds the tables"):
        moccii_size.size("wide", conditions, choices, gmid.Tables(tmp_path), 1.8)


@pytest.mark.parametrize("old, new, message", [
    ("margin_v         = ", "margin_x         = ", "margin_v is missing"),
    ("tail_current_ua  = ", 'tail_current_ua  = "two" #', "tail_current_ua = 'two' is not a number"),
    ("[choices.mc]", "[choices.other]", r"\[choices.mc\] is missing"),
    ("bias_fraction    = 0.125", "bias_fraction    = 0.3", "bias_fraction = 0.3 is not one over a whole number"),
], ids=["key_missing", "not_a_number", "group_missing", "fraction"])
def test_garbled_choices_fail(tmp_path, old, new, message):
    path = edited(tmp_path, "wide", old, new)
    with pytest.raises(SizingError, match=message):
        moccii_size.load_choices(path, "wide")


def test_unknown_variant_fails():
    with pytest.raises(SizingError, match="unknown variant narrow"):
        moccii_size.load_choices(moccii.sizing_path(ROOT, "wide"), "narrow")


@pytest.mark.parametrize("old, new, error, message", [
    ('kit = "sky130"', 'kit = "nokit"', spec.SpecError, "kit 'nokit' is not one this flow uses"),
    ("temp = 27", "temp = 60", kit.KitError, "no corner has process tt at 60 C"),
    ("vdd = 1.80", "supply = 1.80", spec.SpecError, "corner 1: vdd is missing"),
], ids=["kit", "corner_pair", "corner_supply"])
def test_garbled_specification_fails(tmp_path, old, new, error, message):
    path = tmp_path / "limits.toml"
    path.write_text(SPEC_PATH.read_text().replace(old, new, 1))
    with pytest.raises(error, match=message):
        spec.load(path)


def test_missing_specification_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="does not exist"):
        spec.load(tmp_path / "limits.toml")


def test_tables_of_an_unknown_kit_fail():
    with pytest.raises(kit.KitError, match="kit nokit is not one this flow uses"):
        gmid.Tables(TABLES, kit_name="nokit")


def test_missing_specification_row_fails(tmp_path, tables, predictions):
    path = tmp_path / "limits.toml"
    path.write_text(SPEC_PATH.read_text().replace('name = "gain_yx"', 'name = "gain_other"', 1))
    entry = predictions["paper"]
    with pytest.raises(spec.SpecError, match="no row gain_yx"):
        moccii_predict.predict(entry["sizing"], spec.load(path), entry["conditions"], entry["choices"], tables)


def test_central_cell_length_under_the_generator_limit_fails(tmp_path):
    text = moccii.sizing_path(ROOT, "wide").read_text()
    start = text.index("[choices.pair_p]")
    stop = text.index("\n\n", start)
    block = text[start:stop].replace("length       = 0.3", "length       = 0.25")
    assert block != text[start:stop]
    path = tmp_path / "moccii-wide.toml"
    path.write_text(text[:start] + block + text[stop:])
    with pytest.raises(SizingError, match="L = 0.25 um is under the 0.26 um"):
        moccii_size.load_choices(path, "wide")


def test_paper_variant_keeps_the_miller_placement(tmp_path):
    path = edited(tmp_path, "paper", 'ccomp_placement  = "miller" ', 'ccomp_placement  = "ground" ')
    with pytest.raises(SizingError, match="keeps the paper's Miller placement"):
        moccii_size.load_choices(path, "paper")


def test_every_device_lands_on_the_generator_grid(predictions):
    for variant in moccii.VARIANTS:
        sizing = predictions[variant]["sizing"]
        assert set(sizing.devices) >= set(moccii.circuit(variant))
        for size in sizing.devices.values():
            assert size.finger_width in (0.5, 1.0, 2.0, 5.0)
            assert size.length in gmid.LENGTHS
            assert size.fingers % 2 == 0


# ---------------------------------------------------------------------------
# Limits and the worst corner
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("limit, value, holds", [
    (Limit(199, None),    198.99, False),
    (Limit(199, None),    199.01, True),
    (Limit(None, 6),      6.01,   False),
    (Limit(None, 6),      5.99,   True),
    (Limit(9.5, 10.5),    10.51,  False),
    (Limit(9.5, 10.5),    10.49,  True),
    (Limit(9.5, 10.5),    9.49,   False),
    (Limit(9.5, 10.5),    9.51,   True),
])
def test_limit_just_past_and_just_inside(limit, value, holds):
    assert limit.holds(value) is holds


# Each figure's limit as the specification and the choices give it, at
# tt_1v80_27C (VDD 1.8 V) and at ff_1v98_125C (the highest VDD).
EXPECTED_LIMITS = {
    "t0":                   (Limit(199, None),       Limit(199, None)),
    "gain_yx":              (Limit(0.995, None),     Limit(0.995, None)),
    "rx_ohm":               (Limit(None, 200),       Limit(None, 200)),
    "gm_zp_us":             (Limit(9.5, 10.5),       Limit(9.5, 10.5)),
    "gm_zm1_us":            (Limit(-10.5, -9.5),     Limit(-10.5, -9.5)),
    "gm_zm2_us":            (Limit(-10.5, -9.5),     Limit(-10.5, -9.5)),
    "input_top_v":          (Limit(1.2, None),       Limit(1.29, None)),
    "input_bottom_v":       (Limit(None, 0.6),       Limit(None, 0.69)),
    "headroom_mv":          (Limit(50, None),        Limit(50, None)),
    "offset_3sigma_mv":     (Limit(None, 6),         Limit(None, 6)),
    "offset_systematic_mv": (Limit(-2, 2),           Limit(-2, 2)),
    "match_zp_pct":         (Limit(None, 5),         Limit(None, 5)),
    "match_zm_pct":         (Limit(None, 5),         Limit(None, 5)),
    "crossover_3sigma_mv":  (Limit(None, 1.5),       Limit(None, 1.5)),
    "supply_ua":            (Limit(None, 160),       Limit(None, 150)),
}


@pytest.mark.parametrize("name", sorted(EXPECTED_LIMITS))
def test_each_inequality_takes_its_limit_and_judges_its_edges(predictions, name):
    figures = predictions["wide"]["figures"]
    for corner_name, expected in zip(("tt_1v80_27C", "ff_1v98_125C"), EXPECTED_LIMITS[name]):
        limit = figure(figures, name, corner_name).limit
        assert limit.low == pytest.approx(expected.low) if expected.low is not None else limit.low is None
        assert limit.high == pytest.approx(expected.high) if expected.high is not None else limit.high is None
        for edge, outward in ((limit.low, -1), (limit.high, 1)):
            if edge is None:
                continue
            step = 1e-6 * max(1.0, abs(edge))
            assert limit.holds(edge + outward * step) is False
            assert limit.holds(edge - outward * step) is True


def test_fold_margin_is_judged_at_every_corner_of_the_wide_variant(predictions):
    figures = predictions["wide"]["figures"]
    rows = [item for item in figures if item.name == "fold_margin_ua"]
    assert len(rows) == 9
    assert all(item.limit == Limit(0, None) and item.holds for item in rows)
    assert not any(item.name == "fold_margin_ua" for item in predictions["paper"]["figures"])


def test_fold_narrower_than_the_tail_has_a_negative_margin(predictions):
    entry = predictions["wide"]
    devices = dict(entry["sizing"].devices)
    for name in ("MOA9", "MOA10"):
        size = devices[name]
        devices[name] = DeviceSize(size.type, size.finger_width, size.length, 2)
    narrow = dataclasses.replace(entry["sizing"], devices=devices)
    currents = moccii_predict.branch_currents(narrow, entry["conditions"], "wide")
    assert currents["MOA9"] < currents["MOA8"]
    assert moccii_predict.fold_margin(currents) < 0
    assert Limit(0, None).holds(moccii_predict.fold_margin(currents) * 1e6) is False


def test_overlap_limit_is_the_choice(predictions):
    choices = predictions["wide"]["choices"]
    limit = figure(predictions["wide"]["figures"], "pair_overlap_mv", "tt_1v80_27C").limit
    assert limit.low == pytest.approx(choices.overlap * 1e3)


@pytest.mark.parametrize("limit", [Limit(199, None), Limit(None, 6), Limit(9.5, 10.5)], ids=["min", "max", "window"])
def test_worst_corner_is_picked_in_either_order(limit):
    inside = {Limit(199, None): 250.0, Limit(None, 6): 2.0, Limit(9.5, 10.5): 10.0}[limit]
    outside = {Limit(199, None): 150.0, Limit(None, 6): 7.0, Limit(9.5, 10.5): 10.7}[limit]
    first = Figure("x", "first", inside, limit)
    second = Figure("x", "second", outside, limit)
    assert moccii_predict.worst([first, second]).corner == "second"
    assert moccii_predict.worst([second, first]).corner == "second"


def test_worst_of_nothing_fails():
    with pytest.raises(moccii_predict.PredictError, match="no figure"):
        moccii_predict.worst([])


# ---------------------------------------------------------------------------
# Review cases
# ---------------------------------------------------------------------------

def _input_limits(tables, specification, sizing, variant, conditions, corner_name):
    item = corner(specification, corner_name)
    model = moccii_predict.CornerModel(tables, sizing, item, moccii_predict.load_resistance(specification))
    currents = moccii_predict.branch_currents(sizing, conditions, variant)
    return moccii_predict.input_limits(model, variant, currents, item.vdd)


def test_paper_pair_of_one_micron_misses_the_input_range(tables, specification, predictions):
    # Design review, finding 2.1
    entry = predictions["paper"]
    sizing = dataclasses.replace(entry["sizing"], devices=dict(entry["sizing"].devices))
    for name in ("MOA1", "MOA2"):
        size = sizing.devices[name]
        sizing.devices[name] = DeviceSize(size.type, size.finger_width, 1.0, size.fingers)
    limits = _input_limits(tables, specification, sizing, "paper", entry["conditions"], "ss_1v62_m40C")
    assert limits["pmos_top"] < 1.62 / 2 + 0.3


def test_diode_stack_across_the_supply_is_dead(tables, specification):
    # Design review, finding 2.2: one nMOS and two pMOS diodes of 10/1.
    stack = [("nfet_01v8", 10.0, 1.0, 5.0), ("pfet_01v8", 10.0, 1.0, 5.0), ("pfet_01v8", 10.0, 1.0, 5.0)]
    cold = corner(specification, "ss_1v62_m40C")
    current, below_table = moccii_predict.stack_current(tables, cold, stack, cold.vdd)
    assert current < 0.01 * 25e-6
    typical = corner(specification, "tt_1v80_27C")
    current, _ = moccii_predict.stack_current(tables, typical, stack, typical.vdd)
    assert current < 0.01 * 25e-6


def test_stack_current_rises_with_the_supply(tables, specification):
    stack = [("nfet_01v8", 10.0, 1.0, 5.0), ("pfet_01v8", 10.0, 1.0, 5.0)]
    typical = corner(specification, "tt_1v80_27C")
    low, _ = moccii_predict.stack_current(tables, typical, stack, 1.62)
    high, _ = moccii_predict.stack_current(tables, typical, stack, 1.98)
    assert high > low > 0


def test_paper_variant_at_four_microns_is_above_the_zp_window(predictions):
    # Design review, finding 2.6: MN1 to MN4 of the committed paper sizing are 4 um long.
    entry = predictions["paper"]
    assert entry["sizing"].devices["MN1"].length == 4.0
    assert figure(entry["figures"], "gm_zp_us", "tt_1v80_27C").value > 10.5


@pytest.mark.parametrize("variant, device", [("paper", "MN1"), ("wide", "MC1")])
def test_headroom_is_judged_with_x_at_0v51_at_every_1v62_corner(tables, specification, predictions, variant, device):
    # Design review, finding 2.8
    entry = predictions[variant]
    for item in specification.corners:
        if item.vdd != 1.62:
            continue
        assert figure(entry["figures"], f"headroom_mv.{device}.bottom", item.name)
        model = moccii_predict.CornerModel(tables, entry["sizing"], item, moccii_predict.load_resistance(specification))
        currents = moccii_predict.branch_currents(entry["sizing"], entry["conditions"], variant)
        op = moccii_predict.operating_point(model, variant, entry["conditions"], currents, item.vdd, 0.51)
        assert op["nodes"]["X"] == pytest.approx(0.51)
        assert op["points"][device]["vds"] < 0.51


def _with_pairs(sizing, pfet, nfet):
    devices = dict(sizing.devices)
    for name in ("MOA1", "MOA2"):
        devices[name] = pfet
    for name in ("MOA6", "MOA7"):
        devices[name] = nfet
    return dataclasses.replace(sizing, devices=devices)


def test_wide_union_fails_with_long_narrow_pairs_and_holds_with_short_wide_ones(tables, specification, predictions):
    # Design review, finding 4.2
    entry = predictions["wide"]
    narrow = _with_pairs(entry["sizing"], DeviceSize("pfet_01v8", 0.5, 8.0, 10), DeviceSize("nfet_01v8", 0.5, 8.0, 10))
    limits = _input_limits(tables, specification, narrow, "wide", entry["conditions"], "ss_1v62_m40C")
    assert limits["pmos_top"] - limits["nmos_bottom"] < 0
    wide = _with_pairs(entry["sizing"], DeviceSize("pfet_01v8", 5.0, 0.15, 20), DeviceSize("nfet_01v8", 5.0, 0.5, 20))
    limits = _input_limits(tables, specification, wide, "wide", entry["conditions"], "ss_1v62_m40C")
    assert limits["pmos_top"] - limits["nmos_bottom"] > 0


def test_x_resistance_of_the_review_case():
    # Design review, finding 4.4: r_X = 10 MOhm, A_OA = 100, gm1 = 410 uS.
    load = moccii_predict.parallel(100e3, 10e6)
    t0 = moccii_predict.loop_gain(100, 410e-6 / 2, load)
    assert moccii_predict.x_resistance(load, t0) == pytest.approx(49, abs=0.5)


# ---------------------------------------------------------------------------
# Second calculations
# ---------------------------------------------------------------------------

def test_paper_loop_gain_and_transconductances_by_hand(tables, specification, predictions):
    entry = predictions["paper"]
    op, _ = typical_point(tables, specification, entry["sizing"], entry["conditions"])
    points = op["points"]
    rx = 100e3

    # Hand values from the printed operating point
    gm_a, gds_pair, gds_load = points["MOA2"]["gm"], points["MOA2"]["gds"], points["MOA4"]["gds"]
    gain_oa = gm_a / (gds_pair + gds_load)
    gm1, gds1 = points["MN1"]["gm"], points["MN1"]["gds"]
    r_x = (1 / gds1) * 4 / 3
    t0 = gain_oa * gm1 / 2 * (rx * r_x / (rx + r_x))
    gm_zp = 1 / rx + gds1
    gm_zm = -(1 / rx + gds1 / 2)

    assert figure(entry["figures"], "t0", "tt_1v80_27C").value == pytest.approx(t0, rel=0.15)
    assert figure(entry["figures"], "gm_zp_us", "tt_1v80_27C").value == pytest.approx(gm_zp * 1e6, rel=0.01)
    assert figure(entry["figures"], "gm_zm1_us", "tt_1v80_27C").value == pytest.approx(gm_zm * 1e6, rel=0.01)


def test_wide_transconductances_by_hand(tables, specification, predictions):
    entry = predictions["wide"]
    op, _ = typical_point(tables, specification, entry["sizing"], entry["conditions"])
    points = op["points"]
    rx = 100e3

    # The cascode divides MN1's output conductance by its own gain.
    mn1, mc1 = points["MN1"], points["MC1"]
    g_stack = mn1["gds"] * mc1["gds"] / (mc1["gm"] + mc1["gmb"])
    bottom, cascode = points["MPB1"], points["MPB2"]
    g_source = bottom["gds"] * cascode["gds"] / (cascode["gm"] + cascode["gmb"])
    gm_zp = 1 / rx + g_source + g_stack
    assert figure(entry["figures"], "gm_zp_us", "tt_1v80_27C").value == pytest.approx(gm_zp * 1e6, rel=0.005)


def test_supply_sum_by_hand(predictions):
    entry = predictions["paper"]
    sizing = entry["sizing"]
    fingers = {name: size.width for name, size in sizing.devices.items()}
    branch = 25e-6 * fingers["MNB6"] / fingers["MNB3"]
    tail = branch * fingers["MOA5"] / fingers["MPB9"]

    # The latch guard's source is longer than its reference.
    aspect = {name: fingers[name] / sizing.devices[name].length for name in ("MGB", "MPB9")}
    guard = branch * aspect["MGB"] / aspect["MPB9"]
    hand = 25e-6 + 4 * 25e-6 + 4 * branch + tail + guard
    assert figure(entry["figures"], "supply_ua", "tt_1v80_27C").value == pytest.approx(hand * 1e6, rel=1e-6)
    assert hand == pytest.approx(139.6e-6, rel=0.01)


def test_mirror_matching_against_a_mismatch_run(tables, specification, predictions, tmp_path):
    entry = predictions["wide"]
    sizing = entry["sizing"]
    op, _ = typical_point(tables, specification, sizing, entry["conditions"])
    size = sizing.devices["MN1"]
    predicted = op["points"]["MN1"]["gm_id"] * math.sqrt(2) * moccii_predict.mismatch_sigma(size.type, size)

    # The pair alone, at MN1's gate and drain voltages at tt
    point = op["points"]["MN1"]
    pairs = direct.mismatch_pairs(tmp_path, size, point["vgs"], point["vds"])
    measured = statistics.pstdev([second / first for first, second in pairs])
    assert measured == pytest.approx(predicted, rel=0.30)


def test_pair_offset_against_a_mismatch_run(tables, specification, predictions, tmp_path):
    entry = predictions["wide"]
    sizing = entry["sizing"]
    op, _ = typical_point(tables, specification, sizing, entry["conditions"])
    size = sizing.devices["MOA1"]
    predicted = math.sqrt(2) * moccii_predict.mismatch_sigma(size.type, size)

    # Offset of each pair as its current difference over its gm
    point = op["points"]["MOA1"]
    pairs = direct.mismatch_pairs(tmp_path, size, point["vgs"], point["vds"])
    offsets = [(second - first) / ((first + second) / 2 * point["gm_id"]) for first, second in pairs]
    assert statistics.pstdev(offsets) == pytest.approx(predicted, rel=0.30)


def test_paper_systematic_offset_against_an_operating_point(predictions, header, tmp_path):
    # The paper OA's drains differ by about 0.43 V, and the pair's own g_ds at
    # L = 0.3 um carries most of the unbalance. Leaving it out gave 1.3 mV
    # against 11 mV simulated.
    entry = predictions["paper"]
    predicted = figure(entry["figures"], "offset_systematic_mv", "tt_1v80_27C").value
    deck = "\n".join([
        "* systematic offset of the paper variant",
        f'.include "{header}"',
        f'.include "{ROOT / "cells" / "paper" / "moccii.spice"}"',
        *loop.bench_lines(moccii.PORTS, "moccii", 1.8, 0.9),
        ".control",
        "op",
        "let offset_mv = (v(x) - v(y)) * 1e3",
        "print offset_mv",
        ".endc",
        ".end",
    ]) + "\n"
    simulated = spice.parse_values(spice.run(deck, tmp_path))["offset_mv"]
    assert simulated == pytest.approx(11.0, rel=0.1)
    assert predicted == pytest.approx(simulated, rel=0.15)


def test_bias_fraction_of_one_sixth_reads_back_as_one_over_six():
    line = moccii_size._line("bias_fraction", 1 / 6)
    value = tomllib.loads(line)["bias_fraction"]
    assert abs(1 / value - 6) < 1e-9


# ---------------------------------------------------------------------------
# VB stack of the wide variant
# ---------------------------------------------------------------------------

def test_vb_stack_against_an_operating_point(tables, specification, predictions, header, tmp_path):
    entry = predictions["wide"]
    op, _ = typical_point(tables, specification, entry["sizing"], entry["conditions"])
    deck = "\n".join([
        "* VB stack of the wide variant",
        f'.include "{header}"',
        f'.include "{ROOT / "cells" / "wide" / "moccii.spice"}"',
        *loop.bench_lines(moccii.PORTS, "moccii", 1.8, 0.9),
        ".control",
        "op",
        "let foot = v(xdut.sb)",
        "let gate = v(xdut.vb)",
        "let node = v(xdut.s)",
        "print foot gate node",
        ".endc",
        ".end",
    ]) + "\n"
    simulated = spice.parse_values(spice.run(deck, tmp_path))
    assert op["nodes"]["SB"] == pytest.approx(simulated["foot"], abs=0.01)
    assert op["nodes"]["VB"] == pytest.approx(simulated["gate"], abs=0.01)
    assert op["nodes"]["S"] == pytest.approx(simulated["node"], abs=0.01)


def test_node_s_rises_less_than_mn3_falls_from_cold_to_hot(tables, specification, predictions):
    # A lone strong-inversion diode held VB within 10 mV over temperature,
    # so S rose by the 100 mV that V_GS of MN3 fell. The foot's drop rises
    # too, as the sink's V_DS,sat does, but by well under that.
    entry = predictions["wide"]
    sizing, conditions = entry["sizing"], entry["conditions"]
    currents = moccii_predict.branch_currents(sizing, conditions, "wide")
    rx = moccii_predict.load_resistance(specification)
    nodes = {}
    for name in ("ss_1v62_m40C", "ss_1v62_125C"):
        case = corner(specification, name)
        model = moccii_predict.CornerModel(tables, sizing, case, rx)
        op = moccii_predict.operating_point(model, "wide", conditions, currents, case.vdd, case.vdd / 2)
        nodes[name] = op["nodes"]
    cold, hot = nodes["ss_1v62_m40C"], nodes["ss_1v62_125C"]
    gate_fall = (cold["VB"] - cold["S"]) - (hot["VB"] - hot["S"])
    rise = hot["S"] - cold["S"]
    assert gate_fall > 0.08
    assert rise < 0.7 * gate_fall


def test_vb_foot_without_a_crossing_fails(tmp_path, tables, specification):
    text = moccii.sizing_path(ROOT, "wide").read_text()
    start = text.index("[device.MNB11]")
    stop = text.index("\n\n", start)
    block = text[start:stop].replace("length       = 8", "length       = 0.5").replace(
        "fingers      = 10", "fingers      = 200")
    assert block != text[start:stop]
    path = tmp_path / "moccii-wide.toml"
    path.write_text(text[:start] + block + text[stop:])
    sizing = moccii.load_sizing(path)
    _, conditions, _ = inputs("wide")
    model = moccii_predict.CornerModel(tables, sizing, corner(specification, "tt_1v80_27C"),
                                       moccii_predict.load_resistance(specification))
    with pytest.raises(moccii_predict.PredictError, match="the VB foot finds no drain voltage"):
        moccii_predict.vb_foot(model, conditions.bias_current / 8)


def test_vb_foot_too_narrow_for_the_grid_fails(tmp_path, tables, specification):
    path = edited(tmp_path, "wide", "[choices.vb_foot]\nlength       = 8", "[choices.vb_foot]\nlength       = 0.5")
    conditions, choices = moccii_size.load_choices(path, "wide")
    with pytest.raises(SizingError, match="the VB foot of L = 0.5 um needs W = "):
        moccii_size.size("wide", conditions, choices, tables, corner(specification, "tt_1v80_27C").vdd)


class LinearFoot:
    """A stand-in corner model: the foot needs 1.2 V - drop, the replica 0.6 V."""

    def __init__(self, foot_top=1.2, replica=0.6):
        self.corner = spec.Corner("tt_1v80_27C", "tt", 1.8, 27)
        self.foot_top, self.replica = foot_top, replica

    def point(self, name, current, vds, vsb):
        assert name == "MNB11"
        return {"vgs": self.foot_top - vds}

    def diode(self, name, current, vsb=0.0):
        assert name == "MNB9"
        return self.replica


def test_vb_foot_finds_the_crossing_by_hand():
    # 1.2 - drop = drop + 0.6 at drop = 0.3 V
    assert moccii_predict.vb_foot(LinearFoot(), 1e-6) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("foot_top", [0.79, 1.61], ids=["under_the_range", "over_the_range"])
def test_vb_foot_past_either_end_of_its_range_fails(foot_top):
    # The crossing (foot_top - 0.6) / 2 lies just under 0.10 V or just over 0.50 V.
    with pytest.raises(moccii_predict.PredictError, match="the VB foot finds no drain voltage"):
        moccii_predict.vb_foot(LinearFoot(foot_top), 1e-6)
