# ---------------------------------------------------------------------------
# test_report.py  predicted beside simulated figures
# ---------------------------------------------------------------------------

import math
import re
import shutil

import numpy as np
import pytest

from conftest import ROOT
from macro_conveyor import report

CASES = ROOT / "tests" / "cases" / "report"


def project(tmp_path, variant="wide", layout=False):
    """A project folder holding the case prediction, limits and sign-off run.

    With LAYOUT, the sign-off run is on the extracted netlist, with its
    netlist and a schematic simulation beside it.
    """
    (tmp_path / "build" / variant).mkdir(parents=True)
    shutil.copy(CASES / "predicted.csv", tmp_path / "build" / variant / "predicted.csv")
    (tmp_path / "signoff").mkdir()
    for name in report.LIMITS:
        shutil.copy(ROOT / name, tmp_path / name)
    spec = tmp_path / "build" / "signoff" / f"moccii-{variant}" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / ("layout_values.csv" if layout else "values.csv"), spec / "values.csv")
    shutil.copy(CASES / ("layout_report.json" if layout else "report.json"), spec.parent / "report.json")
    if layout:
        (spec.parent / "netlists").mkdir()
        shutil.copy(CASES / "moccii.spice", spec.parent / report.TOP_NETLIST)
        schematic = tmp_path / "build" / "signoff" / report.SCHEMATIC_RUN.format(variant=variant) / "spec"
        schematic.mkdir(parents=True)
        shutil.copy(CASES / "schematic_values.csv", schematic / "values.csv")
    for corner in ("tt_1v80_27C", "ss_1v62_125C"):
        (spec / "ac" / corner).mkdir(parents=True)
        for name, _ in report.AC_FILES:
            shutil.copy(CASES / name, spec / "ac" / corner / name)
    (spec / "dc" / "tt_1v80_27C").mkdir(parents=True)
    shutil.copy(CASES / "dc.txt", spec / "dc" / "tt_1v80_27C" / "dc.txt")
    rx_run(tmp_path, variant)
    return tmp_path


# Poles in MHz of ZP, ZM1 and ZM2 in the run over Rx; None rises and never
# falls, and FLAT never leaves its band.
FLAT = "flat"
RX_POLES = {"50k": (40.0, None, None), "200k": (80.0, 80.0, 80.0)}
RX_SWEEP = np.logspace(3, 10, 141)


def rx_run(root, variant, poles=RX_POLES, scale=1.0):
    """Single-pole responses of the run over Rx, each carrying SCALE/Rx at 1 kHz."""
    for rx, outputs in poles.items():
        folder = root / "build" / "signoff" / report.RX_RUN.format(variant=variant) / "spec" / "ac" / \
            report.RX_FOLDER.format(rx=rx)
        folder.mkdir(parents=True, exist_ok=True)
        columns = []
        for pole in outputs:
            low = scale / report.ohms(rx)
            if pole == FLAT:
                columns.append(low * np.ones(len(RX_SWEEP)))
            elif pole is None:
                columns.append(low * (1 + (RX_SWEEP / 1e8) ** 2) ** 0.25)
            else:
                columns.append(low / np.sqrt(1 + (RX_SWEEP / (pole * 1e6)) ** 2))
        lines = ["frequency gm_zp gm_zm1 gm_zm2"]
        lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(RX_SWEEP, *columns)]
        (folder / "ac.txt").write_text("\n".join(lines) + "\n")


def limits():
    return report.load_limits(ROOT)


def test_simulated_values_sit_beside_their_predictions():
    rows = report.comparison(report.load_predicted(CASES / "predicted.csv"),
                             report.load_simulated(CASES / "values.csv"))
    found = {(row["row"], row["where"]): row for row in rows}
    assert found[("gm_zp", "tt_1v80_27C")]["predicted"] == pytest.approx(10.18)
    assert found[("gm_zp", "ss_1v62_m40C")]["predicted"] == pytest.approx(10.26)
    assert found[("gm_zp", "tt_1v80_27C")]["simulated"] == pytest.approx(10.1757)
    assert found[("gm_zp_mc", "tt_1v80_27C sample 1")]["predicted"] is None
    assert found[("offset", "tt_1v80_27C, 3sigma of 40 samples")]["predicted"] == pytest.approx(3.19)
    assert found[("nonlin_zp", "tt_1v80_27C")]["predicted"] is None
    assert math.isnan(found[("bw_zp", "tt_1v80_27C")]["predicted"])


def test_rows_carry_their_difference_and_verdict():
    rows = report.comparison(report.load_predicted(CASES / "predicted.csv"),
                             report.load_simulated(CASES / "values.csv"), limits())
    found = {(row["row"], row["where"]): row for row in rows}
    assert found[("gm_zp", "tt_1v80_27C")]["difference"] == pytest.approx((10.1757 - 10.18) / 10.18)
    assert found[("gm_zp", "tt_1v80_27C")]["holds"] is True
    assert found[("bw_zm1", "ss_1v62_125C")]["difference"] == pytest.approx(-0.4)
    assert found[("bw_zm1", "ss_1v62_125C")]["holds"] is False
    assert found[("bw_zp", "tt_1v80_27C")]["difference"] is None

    # The two ends of the offset's spread, -3.278 mV and 3.556 mV, give
    # 3 sigma = 3.417 mV about a mean of 0.139 mV.
    offset = found[("offset", "tt_1v80_27C, 3sigma of 40 samples")]
    assert offset["simulated"] == pytest.approx(3.417)
    assert offset["difference"] == pytest.approx((3.417 - 3.19) / 3.19)
    assert offset["holds"] is True


@pytest.mark.parametrize("ends", [("-6.1", "3.0"), ("-3.0", "6.1")], ids=["low_end", "high_end"])
def test_spread_with_either_end_past_the_limit_misses(ends):
    simulated = {"offset": [("tt_1v80_27C, 3sigma of 40 samples", float(end), "schematic") for end in ends]}
    rows = report.comparison({}, simulated, limits())
    assert len(rows) == 1 and rows[0]["holds"] is False


def test_spread_with_one_end_only_fails():
    simulated = {"offset": [("tt_1v80_27C, 3sigma of 40 samples", 3.5, "schematic")]}
    with pytest.raises(report.ReportError, match="not the two ends"):
        report.comparison({}, simulated, limits())


@pytest.mark.parametrize("name, value, expected", [
    ("nonlin_zp", 0.4999, True), ("nonlin_zp", 0.5001, False),
    ("gm_zp", 9.5001, True), ("gm_zp", 9.4999, False), ("gm_zp", 10.5001, False),
    ("bw_zp", math.nan, False),
])
def test_verdict_just_inside_and_just_past_each_limit(name, value, expected):
    assert report.holds(limits()[name], value) is expected


@pytest.mark.parametrize("first, second", [(48.0, 61.0), (61.0, 48.0)], ids=["low_first", "low_second"])
def test_worst_bandwidth_corner_in_both_orders(first, second):
    simulated = {"bw_zp": [("tt_1v80_27C", first, "schematic")],
                 "bw_zm2": [("ss_1v62_125C", second, "schematic")]}
    expected = "tt_1v80_27C" if first < second else "ss_1v62_125C"
    assert report.worst_bandwidth_corner(simulated, {}) == (expected, "simulated")


def test_worst_bandwidth_corner_falls_back_on_the_prediction():
    predicted = {("bw_zm1_mhz.middle", "ff_1v62_125C"): 59.0, ("bw_zm1_mhz.middle", "tt_1v80_27C"): 105.0,
                 ("bw_zp_mhz.middle", "tt_1v80_27C"): math.nan}
    assert report.worst_bandwidth_corner({}, predicted) == ("ff_1v62_125C", "predicted")


def test_report_lists_the_misses_and_names_the_run(tmp_path):
    path = report.write("wide", project(tmp_path), tmp_path / "reports")
    text = path.read_text()
    assert "signoff run signoff/moccii.toml -D variant=wide" in text
    assert "| gm_zp | tt_1v80_27C | 10.18 | 10.18 |  | -0.0 % | yes |" in text
    assert "| bw_zp | tt_1v80_27C | none found | 61 |  |  | yes |" in text
    assert "| nonlin_zp | tt_1v80_27C |  | 0.46 |  |  | yes |" in text
    assert "missed 1 items" in text
    assert "- nonlin_zp/schematic: 0.6 % (at most 0.5) at tt_1v80_27C" in text
    assert "- bw_zp_mhz.middle at tt_1v80_27C: nan against >= 50" in text
    assert "- bw_zm1 at ss_1v62_125C: predicted 80, simulated 48 (-40.0 %)" in text
    assert "at tt_1v80_27C and at ss_1v62_125C (the corner of the lowest simulated output bandwidth)" in text
    for kind in ("ac", "dc"):
        plot = tmp_path / "reports" / f"moccii-wide-{kind}.svg"
        assert plot.read_text().lstrip().startswith("<?xml")
        assert f"({plot.name})" in text


def test_garbled_verdict_of_a_prediction_fails(tmp_path):
    root = project(tmp_path)
    predicted = root / "build" / "wide" / "predicted.csv"
    predicted.write_text(predicted.read_text().replace(",no\n", ",perhaps\n"))
    with pytest.raises(report.ReportError, match="'perhaps', not yes or no"):
        report.write("wide", root, tmp_path / "reports")


@pytest.mark.parametrize("name", ["predicted.csv", "values.csv", "report.json", "moccii.limits.toml", "moccii.toml",
                                  "ac.txt", "ac_phase.txt", "dc.txt"])
def test_missing_input_fails(tmp_path, name):
    root = project(tmp_path)
    for path in root.rglob(name):
        path.unlink()
    with pytest.raises(report.ReportError, match="does not exist"):
        report.write("wide", root, tmp_path / "reports")


@pytest.mark.parametrize("old, new, message", [
    ("10.1757", "ten", "'ten' is not a number"),
    ("netlist", "other", "columns"),
], ids=["value", "column"])
def test_garbled_values_fail(tmp_path, old, new, message):
    root = project(tmp_path)
    values = root / "build" / "signoff" / "moccii-wide" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(report.ReportError, match=message):
        report.write("wide", root, tmp_path / "reports")


def test_run_without_a_spec_check_fails(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "moccii-wide" / "report.json").write_text('{"checks": {}}')
    with pytest.raises(report.ReportError, match="no spec check"):
        report.write("wide", root, tmp_path / "reports")


# Schematic and extracted values of the same rows, read in either order
ORDERS = {"extracted_first": lambda signoff, schematic: report.merge(signoff, schematic),
          "schematic_first": lambda signoff, schematic: report.merge(schematic, signoff)}


@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS.keys())
def test_extracted_and_schematic_values_pair_by_row_and_corner(order):
    signoff = report.load_simulated(CASES / "layout_values.csv")
    schematic = report.load_simulated(CASES / "schematic_values.csv", only=report.SCHEMATIC)
    rows = report.comparison(report.load_predicted(CASES / "predicted.csv"), order(signoff, schematic), limits())
    found = {(row["row"], row["where"]): row for row in rows}
    assert len(rows) == len(found) == 7

    # The extracted value is judged, the schematic one stands beside it.
    typical = found[("gm_zp", "tt_1v80_27C")]
    assert (typical["schematic"], typical["extracted"], typical["simulated"]) == pytest.approx((10.1757, 10.3, 10.3))
    assert typical["netlist"] == report.LAYOUT
    assert typical["difference"] == pytest.approx((10.3 - 10.18) / 10.18)
    cold = found[("gm_zp", "ss_1v62_m40C")]
    assert (cold["schematic"], cold["extracted"]) == pytest.approx((10.2, 10.6))
    assert cold["holds"] is False

    # Each netlist pairs its own two ends of the offset's spread.
    offset = found[("offset", "tt_1v80_27C, 3sigma of 40 samples")]
    assert offset["schematic"] == pytest.approx(3.417)
    assert offset["extracted"] == pytest.approx(5.25)
    assert offset["difference"] == pytest.approx((5.25 - 3.19) / 3.19)
    assert offset["holds"] is False


@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS.keys())
def test_row_on_one_netlist_only_leaves_the_other_empty(order):
    signoff = report.load_simulated(CASES / "layout_values.csv")
    schematic = report.load_simulated(CASES / "schematic_values.csv", only=report.SCHEMATIC)
    rows = report.comparison({}, order(signoff, schematic), limits())
    found = {(row["row"], row["where"]): row for row in rows}

    extracted_only = found[("phase_margin", "tt_1v80_27C")]
    assert extracted_only["schematic"] is None
    assert (extracted_only["extracted"], extracted_only["netlist"], extracted_only["holds"]) == (52.0, report.LAYOUT, True)
    schematic_only = found[("nonlin_zp", "tt_1v80_27C")]
    assert schematic_only["extracted"] is None
    assert (schematic_only["schematic"], schematic_only["netlist"], schematic_only["holds"]) == (0.46, report.SCHEMATIC, True)


def test_two_values_of_one_corner_on_one_netlist_fail():
    simulated = {"gm_zp": [("tt_1v80_27C", 10.1, "layout"), ("tt_1v80_27C", 10.2, "schematic"),
                           ("tt_1v80_27C", 10.3, "layout")]}
    with pytest.raises(report.ReportError, match="more than one value on the extracted netlist"):
        report.comparison({}, simulated, limits())


def test_schematic_value_from_both_runs_fails():
    signoff = {"gm_zp": [("tt_1v80_27C", 10.1, "schematic")], "gm_zm1": [("tt_1v80_27C", -10.1, "layout")]}
    schematic = {"gm_zp": [("tt_1v80_27C", 10.2, "schematic")]}
    with pytest.raises(report.ReportError, match="on the schematic in both"):
        report.merge(signoff, schematic)


@pytest.mark.parametrize("netlist, only", [("layout", report.SCHEMATIC), ("configured", None)],
                         ids=["extracted_in_the_schematic_run", "unknown_netlist"])
def test_value_on_the_wrong_netlist_fails(tmp_path, netlist, only):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "schematic_values.csv").read_text().replace(",schematic\n", f",{netlist}\n", 1))
    with pytest.raises(report.ReportError, match=f"netlist '{netlist}'"):
        report.load_simulated(values, only=only)


def test_signoff_misses_keep_the_schematic_item_of_a_row_without_layout():
    spec_check = {"items": [
        {"name": "gm_zp",            "status": "fail", "text": "moccii has no layout yet; met on the schematic"},
        {"name": "gm_zp/schematic",  "status": "pass", "text": "met"},
        {"name": "rx",               "status": "fail", "text": "233.7 ohm (at most 200) at ss_1v62_125C"},
        {"name": "offset/schematic", "status": "fail", "text": "17.7 mV (at most 6)"},
        {"name": "corners",          "status": "fail", "text": "the [[corner]] entries need ff"},
    ]}
    misses = report.signoff_misses(spec_check, limits(), on_layout=True)
    assert misses == [("rx", report.LAYOUT, "233.7 ohm (at most 200) at ss_1v62_125C"),
                      ("offset/schematic", report.SCHEMATIC, "17.7 mV (at most 6)")]


def test_report_sets_the_schematic_beside_the_extracted_figures(tmp_path):
    text = report.write("wide", project(tmp_path, layout=True), tmp_path / "reports").read_text()
    assert "signoff run signoff/moccii.toml -D variant=wide" in text
    assert ("`signoff sim signoff/moccii.toml dc offset startup ac zout noise loop --schematic -D variant=wide`, "
            "read from build/signoff/moccii-wide.sim.dc+offset+startup+ac+zout+noise+loop/spec/values.csv") in text
    assert "| row | corner | predicted | schematic | extracted | difference | holds |" in text
    assert "| gm_zp | tt_1v80_27C | 10.18 | 10.18 | 10.3 | +1.2 % | yes |" in text
    assert "| gm_zp | ss_1v62_m40C | 10.26 | 10.2 | 10.6 | +3.3 % | no |" in text
    assert "| offset | tt_1v80_27C, 3sigma of 40 samples | 3.19 | 3.417 | 5.25 | +64.6 % | no |" in text
    assert "| phase_margin | tt_1v80_27C |  |  | 52 |  | yes |" in text
    assert "| nonlin_zp | tt_1v80_27C |  | 0.46 |  |  | yes |" in text
    assert "The sign-off run missed 2 items on the extracted netlist." in text
    assert "- gm_zp: 10.6 uS (at least 9.5, at most 10.5) at ss_1v62_m40C" in text
    assert "- bw_zm1 at ss_1v62_125C: predicted 80, simulated 44 (-45.0 %)" in text
    assert "from the ac bench of the sign-off run on the extracted netlist" in text


def test_report_gives_the_capacitance_of_x_and_g_counted_by_hand(tmp_path):
    text = report.write("wide", project(tmp_path, layout=True), tmp_path / "reports").read_text()
    assert "build/signoff/moccii-wide/netlists/moccii.spice" in text
    assert "| X | 15.8 | 5 | G 4, Y 2.5, ZP 2, VDD 1.2, ZM1 0.8 |" in text
    assert "| G | 11 | 6 | X 4, VDD 1 |" in text
    assert "ZM2" not in text.split("## 7")[1].split("## 8")[0]


def test_report_without_layout_needs_no_schematic_run_or_netlist(tmp_path):
    text = report.write("wide", project(tmp_path), tmp_path / "reports").read_text()
    assert "ran every row on the schematic, as the top cell had no layout" in text
    assert "The sign-off run missed 1 items on the schematic." in text
    assert "the top cell was not extracted and no capacitance of X or G is given" in text
    assert "| X |" not in text


@pytest.mark.parametrize("part", [report.SCHEMATIC_RUN.format(variant="wide") + "/spec/values.csv",
                                  "moccii-wide/" + report.TOP_NETLIST], ids=["schematic_values", "netlist"])
def test_missing_input_of_an_extracted_run_fails(tmp_path, part):
    root = project(tmp_path, layout=True)
    (root / "build" / "signoff" / part).unlink()
    with pytest.raises(report.ReportError, match="does not exist"):
        report.write("wide", root, tmp_path / "reports")
    assert not (tmp_path / "reports" / "moccii-wide.md").exists()


def test_netlist_without_a_capacitor_on_g_fails(tmp_path):
    root = project(tmp_path, layout=True)
    shutil.copy(ROOT / "tests" / "cases" / "parasitics" / "hand.spice", root / "build" / "signoff" / "moccii-wide" /
                report.TOP_NETLIST)
    with pytest.raises(report.ReportError, match="no capacitor of moccii is on net G"):
        report.write("wide", root, tmp_path / "reports")


def test_misses_on_both_netlists_are_counted_apart(tmp_path):
    root = project(tmp_path, layout=True)
    verdict = root / "build" / "signoff" / "moccii-wide" / "report.json"
    verdict.write_text(verdict.read_text().replace('{"name": "phase_margin", "status": "pass", "text": "met"}',
                                                   '{"name": "phase_margin/schematic", "status": "fail", '
                                                   '"text": "41 deg (at least 45) at tt_1v80_27C"}'))
    text = report.write("wide", root, tmp_path / "reports").read_text()
    assert "The sign-off run missed 3 items, 2 on the extracted netlist and 1 on the schematic." in text
    assert "- phase_margin/schematic: 41 deg (at least 45) at tt_1v80_27C" in text


def test_item_of_a_row_on_an_unknown_netlist_fails():
    spec_check = {"items": [{"name": "gm_zp/configured", "status": "fail", "text": "10.6 uS"}]}
    with pytest.raises(report.ReportError, match="gm_zp/configured is on no netlist"):
        report.signoff_misses(spec_check, limits(), on_layout=True)


# ---------------------------------------------------------------------------
# Response over Rx
# ---------------------------------------------------------------------------

def test_response_over_rx_by_hand(tmp_path):
    responses = report.rx_responses(project(tmp_path), "wide")
    assert list(responses) == ["50k", "100k", "200k"]

    # A single pole at p falls 3 dB at p times the root of 10^0.3 - 1, and
    # the rise as the fourth root of 1 + (f/100 MHz)² reaches 3 dB at
    # 100 MHz times the root of 10^0.6 - 1.
    fifty = responses["50k"][1]["outputs"]
    assert fifty[0]["gm_us"] == pytest.approx(20.0)
    assert fifty[0]["bw_mhz"] == pytest.approx(40.0 * math.sqrt(10 ** 0.3 - 1), rel=0.005)
    assert fifty[0]["peak_db"] == 0
    assert fifty[1]["bw_mhz"] == pytest.approx(100.0 * math.sqrt(10 ** 0.6 - 1), rel=0.005)
    assert fifty[1]["peak_db"] == pytest.approx(20.0, abs=0.01)
    assert responses["200k"][1]["outputs"][2]["gm_us"] == pytest.approx(5.0)
    assert responses["200k"][1]["outputs"][2]["bw_mhz"] == pytest.approx(79.82, rel=0.005)


def test_report_gives_the_response_over_rx(tmp_path):
    text = report.write("wide", project(tmp_path, layout=True), tmp_path / "reports").read_text()
    section = text.split("## 8 Response over Rx")[1]
    assert "`signoff sim signoff/moccii.toml ac --corner tt_1v80_27C --at rx=50k,200k -D variant=wide`" in section
    assert "| 50k | ZM1 | 20 | 172.5 | 20 |" in section
    assert "| 200k | ZP | 5 | 79.79 | 0 |" in section
    assert section.index("| 50k |") < section.index("| 100k |") < section.index("| 200k |")
    assert (tmp_path / "reports" / "moccii-wide-rx.svg").read_text().lstrip().startswith("<?xml")


def test_output_that_never_leaves_its_band_reads_none_in_the_report(tmp_path):
    root = project(tmp_path, layout=True)
    rx_run(root, "wide", {"50k": (40.0, FLAT, None)})
    assert report.rx_responses(root, "wide")["50k"][1]["outputs"][1]["bw_mhz"] is None
    section = report.write("wide", root, tmp_path / "reports").read_text().split("## 8 Response over Rx")[1]
    assert "| 50k | ZM1 | 20 | none up to 10 GHz | 0 |" in section


@pytest.mark.parametrize("scale, holds", [(1.41, True), (1.42, False), (0.71, True), (0.70, False), (2.0, False)],
                         ids=["inside_high", "past_high", "inside_low", "past_low", "rx_not_taken"])
def test_transconductance_off_one_over_rx_fails(tmp_path, scale, holds):
    root = project(tmp_path)
    rx_run(root, "wide", {"50k": RX_POLES["50k"]}, scale=scale)
    if holds:
        report.rx_responses(root, "wide")
    else:
        with pytest.raises(report.ReportError, match="so the run is not at Rx = 50k"):
            report.rx_responses(root, "wide")


def test_missing_run_over_rx_fails(tmp_path):
    root = project(tmp_path)
    shutil.rmtree(root / "build" / "signoff" / report.RX_RUN.format(variant="wide"))
    with pytest.raises(report.ReportError, match="does not exist"):
        report.write("wide", root, tmp_path / "reports")


def test_garbled_resistance_fails():
    with pytest.raises(report.ReportError, match="'fifty' is not a resistance"):
        report.ohms("fifty")
    assert report.ohms("200k") == 200e3


def test_report_recipe_runs_the_command_that_the_report_names():
    recipe = (ROOT / "Makefile").read_text()
    command = report.RX_COMMAND.format(variant="$$variant")
    assert re.search(r"^\t\t" + re.escape(command) + ";", recipe, re.MULTILINE), command
