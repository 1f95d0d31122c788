# ---------------------------------------------------------------------------
# test_candidates.py  nulling resistor, decoupling and their choices
# ---------------------------------------------------------------------------

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import direct
from macro_conveyor import gmid, spec
from macro_conveyor.blocks import moccii, moccii_loop, moccii_predict, moccii_search, moccii_size, moccii_wiring
from macro_conveyor.blocks.moccii import DeviceSize, SizingError
from macro_conveyor.blocks.moccii_loop import Capacitor, LoopModel, LoopPoint, Network, SmallSignal
from macro_conveyor.blocks.moccii_predict import Figure, Limit, PredictError

ROOT      = Path(__file__).resolve().parents[1]
SPEC_PATH = ROOT / "signoff" / "moccii.limits.toml"
TABLES    = ROOT / gmid.DEFAULT_ROOT
TWO_PI    = 2 * math.pi


# ---------------------------------------------------------------------------
# Triode resistance against a direct operating point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gate, body", [(0.88, 0.77), (0.70, 0.50)], ids=["strong", "moderate"])
def test_triode_conductance_against_a_direct_operating_point(tmp_path, gate, body):
    if not (TABLES / gmid.SUMMARY_NAME).is_file():
        pytest.fail("the triode test reads the full gm/ID tables; 'make check' builds them first")
    size = DeviceSize("nfet_01v8", 1.0, 1.0, 6)
    sizing = SimpleNamespace(devices={"MRZ": size})
    corner = SimpleNamespace(process="tt", temperature=27, name="tt_1v80_27C")
    model = moccii_predict.CornerModel(gmid.Tables(TABLES), sizing, corner, 1e5)
    point = moccii_predict.triode_point(model, "MRZ", gate, body)
    [measured] = direct.operating_points(tmp_path, "tt", 27, [("nfet_01v8", 1.0, size.width, size.fingers,
                                                                gate, 0.0, body)])
    assert point["gds"] == pytest.approx(measured["gds"], rel=0.10)


# ---------------------------------------------------------------------------
# The resistor's law and the pole pair it leaves
# ---------------------------------------------------------------------------

def two_node(ccomp=20e-15, c_g=650e-15, c_x=40e-15, gm_half=0.25e-3):
    return LoopModel(gm_a=7e-6, g_oa=1e-12, gm1=2 * gm_half, gms1=2 * gm_half, g_stack=0.0, gms3=1e3, g_x=1e-5,
                     c_g=c_g, c_gx=0.0, c_out=c_x, c_tail=0.0, c_s=1e-18, ccomp=ccomp, placement="miller")


def test_nulling_law_against_the_architecture_figure():
    # Architecture 2.6: about 174 kOhm for CCOMP of 20 fF, C_G 650 fF and C_X 40 fF.
    point = LoopPoint(None, "middle", two_node(), 1e5, 0.25e-3)
    assert moccii_size.nulling_resistance(point, 20e-15) == pytest.approx(174e3, rel=0.02)


def three_node(resistance, ccomp=20e-15, c_g=650e-15, c_x=40e-15, gm_half=0.25e-3, load=1e5):
    """G, X and the resistor's node RZ, the OA as a transconductor from its held input."""
    devices = (SmallSignal("MOA", "G", moccii_loop.OA_INPUT, "0", "0", 7e-6, 0.0, 1e-12),
               SmallSignal("MN1", "X", "G", "0", "0", gm_half, 0.0, 0.0),
               SmallSignal("MRZ", "RZ", "0", "G", "0", 0.0, 0.0, 1 / resistance),
               SmallSignal("RS", "S", "0", "0", "0", 0.0, 0.0, 1.0))
    capacitors = (Capacitor("G", "0", c_g), Capacitor("X", "0", c_x))
    return LoopModel(gm_a=7e-6, g_oa=1e-12, gm1=2 * gm_half, gms1=2 * gm_half, g_stack=0.0, gms3=1.0,
                     g_x=1 / load, c_g=c_g, c_gx=0.0, c_out=c_x, c_tail=0.0, c_s=1e-18, ccomp=ccomp,
                     placement="miller", network=Network(("RZ",), devices, capacitors), complete=True)


def hand_poles(resistance, ccomp=20e-15, c_g=650e-15, c_x=40e-15, gm_half=0.25e-3, load=1e5):
    """Roots of the determinant of the three nodes, expanded along G's row, in rad/s."""
    poly = np.polynomial.polynomial
    g_r, g_x = 1 / resistance, 1 / load
    first = [g_r, c_g]                                    # s·C_G + 1/R
    x_node = [g_x, c_x + ccomp]                           # 1/Rx + s·(C_X + CCOMP)
    minor = poly.polysub(poly.polymul(x_node, [g_r, ccomp]), [0, 0, ccomp ** 2])
    coupled = poly.polyadd([0, -gm_half * ccomp], poly.polymul(x_node, [g_r]))
    determinant = poly.polyadd(poly.polymul(first, minor), poly.polymul([-g_r], coupled))
    return poly.polyroots(determinant)


def test_pole_pair_against_a_hand_calculation():
    resistance = 174e3
    expected = [root for root in hand_poles(resistance) if root.imag > 0]
    assert len(expected) == 1, "the hand determinant should leave one complex pair"
    frequency, quality = moccii_loop.complex_pair(three_node(resistance))
    assert frequency == pytest.approx(abs(expected[0]) / TWO_PI, rel=0.01)
    assert quality == pytest.approx(abs(expected[0]) / (2 * abs(expected[0].real)), rel=0.01)


def test_pair_of_a_resistor_twice_as_large_leaves_the_hand_figure():
    expected = [root for root in hand_poles(174e3) if root.imag > 0][0]
    found = moccii_loop.complex_pair(three_node(348e3))
    assert found is None or abs(found[0] / (abs(expected) / TWO_PI) - 1) > 0.05


def test_model_without_a_complex_pair_gives_none():
    assert moccii_loop.complex_pair(three_node(1.0)) is None


# ---------------------------------------------------------------------------
# Charging time of a decoupling capacitor
# ---------------------------------------------------------------------------

def test_charging_time_against_the_architecture_figure():
    # Architecture 2.8: 6.5 pF charged to 0.85 V by IBIAS/16 takes 3.5 us.
    assert moccii_predict.charging_time(6.5e-12, 0.85, 25e-6 / 16) == pytest.approx(3.54e-6, rel=0.01)


@pytest.mark.parametrize("capacitance, holds", [(18.4e-12, False), (18.3e-12, True)], ids=["just_past", "just_inside"])
def test_charging_time_just_past_the_startup_row_is_a_miss(capacitance, holds):
    limit = Limit(None, spec.load(SPEC_PATH).limit("startup", "maximum"))
    value = moccii_predict.charging_time(capacitance, 0.85, 25e-6 / 16) * 1e6
    assert Figure("charge_us.VB", "ss_1v62_m40C", value, limit).holds is holds


@pytest.mark.parametrize("current", [0.0, math.nan], ids=["zero", "no_number"])
def test_charging_time_without_a_current_fails(current):
    with pytest.raises(PredictError, match="no charging current"):
        moccii_predict.charging_time(1e-12, 0.85, current)


# ---------------------------------------------------------------------------
# Choices of the candidates
# ---------------------------------------------------------------------------

NULLING = ('supply_margin_ua = 10                # kept under the supply row at the highest VDD\n',
           'supply_margin_ua = 10                # kept under the supply row at the highest VDD\n'
           'nulling_resistor = true\n'
           'decoupling       = { VB = 40 }\n')
GROUPS = ('[choices.diode_vc]\n',
          '[choices.nulling_diode]\ngm_id        = 20\nlength       = 2\nfinger_width = 1\n\n'
          '[choices.nulling]\nlength       = 1\nfinger_width = 1\n\n[choices.diode_vc]\n')


def candidate(tmp_path, *edits):
    text = moccii.sizing_path(ROOT, "wide").read_text()
    text = text.replace('ccomp_placement  = "either"', 'ccomp_placement  = "miller"')
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "moccii-wide.toml"
    path.write_text(text)
    wiring = moccii_wiring.wiring_path(ROOT, "wide")
    (tmp_path / wiring.name).write_text(wiring.read_text())
    return path


def test_candidate_choices_are_read(tmp_path):
    _, choices = moccii_size.load_choices(candidate(tmp_path, NULLING, GROUPS), "wide")
    assert choices.nulling and choices.features == ("nulling",)
    assert choices.decoupling == {"VB": 40.0}
    assert choices.groups["nulling_diode"].gm_id == 20


@pytest.mark.parametrize("edits, message", [
    ((NULLING,), r"\[choices.nulling_diode\] is missing"),
    (((NULLING[0], NULLING[1].replace("= true", '= "yes"')), GROUPS), "is not true or false"),
    (((NULLING[0], NULLING[1].replace("VB = 40", "VX = 40")), GROUPS), "decoupling names VX"),
    (((NULLING[0], NULLING[1].replace("VB = 40", 'VB = "big"')), GROUPS), "VB = 'big' is not a number"),
    ((NULLING, GROUPS, ('ccomp_placement  = "miller"', 'ccomp_placement  = "ground"')),
     "needs the wide variant and the miller placement"),
], ids=["group_missing", "not_a_flag", "unknown_node", "side_garbled", "ground_placement"])
def test_garbled_candidate_choices_fail(tmp_path, edits, message):
    with pytest.raises(SizingError, match=message):
        moccii_size.load_choices(candidate(tmp_path, *edits), "wide")


def test_features_apply_to_the_wide_variant_alone():
    with pytest.raises(SizingError, match="do not apply to the paper variant"):
        moccii.circuit("paper", ("nulling",))
    assert {"MRZ", "MPR", "MRR", "MNR"} <= set(moccii.circuit("wide", ("nulling",)))
    assert not {"MRZ", "MPR", "MRR", "MNR"} & set(moccii.circuit("wide"))


# ---------------------------------------------------------------------------
# The complementary OA
# ---------------------------------------------------------------------------

def test_complementary_oa_drops_the_fold_and_its_reference():
    devices = moccii.circuit("wide", ("complementary",))
    assert not {"MOA11", "MOA12", "MOA13", "MOA14", "MNB12", "MPB15"} & set(devices)
    assert devices["MOA4"].drain == "G" and devices["MOA10"].drain == "G"
    assert devices["MOA1"].gate == "X" and devices["MOA1"].drain == devices["MOA3"].gate
    assert devices["MOA6"].gate == "X" and devices["MOA6"].drain == devices["MOA9"].gate
    assert moccii.features_of(devices) == ("complementary",)


def test_unknown_oa_stage_fails(tmp_path):
    edit = ('supply_margin_ua = 10                # kept under the supply row at the highest VDD\n',
            'supply_margin_ua = 10                # kept under the supply row at the highest VDD\n'
            'oa_stage         = "telescopic"\n')
    with pytest.raises(SizingError, match="oa_stage = 'telescopic' is not one of folded, complementary"):
        moccii_size.load_choices(candidate(tmp_path, edit), "wide")


@pytest.mark.parametrize("name", ["miller", "nulling", "complementary"])
def test_committed_candidates_read_with_their_bounds(name):
    path = ROOT / "sizing" / "candidates" / f"moccii-wide-{name}.toml"
    _, choices = moccii_size.load_choices(path, "wide")
    search = moccii_search.load_search(path, "wide")
    assert search.seed == 1 and search.bounds
    assert choices.placement == "miller"
    assert choices.features == {"miller": (), "nulling": ("nulling",), "complementary": ("complementary",)}[name]


def test_complementary_draw_ignores_the_fold_current():
    path = ROOT / "sizing" / "candidates" / "moccii-wide-complementary.toml"
    _, choices = moccii_size.load_choices(path, "wide")
    drawn = moccii_search.apply(choices, {"tail_current_ua": 2.9})
    assert drawn.tail_current == pytest.approx(2.9e-6)


def test_folded_draw_with_a_dry_fold_fails():
    path = ROOT / "sizing" / "candidates" / "moccii-wide-miller.toml"
    _, choices = moccii_size.load_choices(path, "wide")
    with pytest.raises(SizingError, match="fold_current_ua must exceed"):
        moccii_search.apply(choices, {"tail_current_ua": 2.9})


@pytest.mark.parametrize("key, value, message", [
    ("bias_fraction", "[0.3]", "bias_fraction 0.3 is not one over a whole number"),
    ("decoupling", "{ VX = { low = 1, high = 2 } }", "names VX, not a bias node"),
], ids=["fraction", "node"])
def test_garbled_candidate_bounds_fail(tmp_path, key, value, message):
    text = (ROOT / "sizing" / "candidates" / "moccii-wide-miller.toml").read_text()
    text = text.replace("[search]\nseed             = 1\n", f"[search]\nseed             = 1\n{key} = {value}\n")
    text = text.replace("\n[search.decoupling]\nVB           = { low = 20, high = 60 }\n", "\n")
    text = text.replace("bias_fraction    = [0.0625, 0.05]\n", "") if key == "bias_fraction" else text
    path = tmp_path / "candidate.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        moccii_search.load_search(path, "wide")


def test_excess_phase_keeps_the_resistor_node_with_ccomp():
    # The three nodes hold no node beyond G and X but RZ, which carries
    # CCOMP, so the nodes beyond take no phase.
    model = three_node(174e3)
    freqs = moccii_loop.frequencies()
    unity, _ = moccii_loop.margin(freqs, moccii_loop.loop_gain(model, freqs))
    assert moccii_loop.excess_phase(model, unity) == pytest.approx(0.0, abs=0.01)
