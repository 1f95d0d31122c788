# ---------------------------------------------------------------------------
# test_gmid.py  gm/ID tables, their lookup and second simulations
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

import direct
from macro_conveyor import gmid, gmid_report, kit

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"

NFET_TT   = ("nfet_01v8", "tt",  27, 8.0)
PFET_SS   = ("pfet_01v8", "ss", -40, 0.15)
NFET_FF   = ("nfet_01v8", "ff", 125, 0.5)


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(CASES)


def cut_path(device, process, temperature, length):
    return gmid.table_path(CASES, device, process, temperature, length)


def copy_cut(tmp_path, case, edit):
    """A copy of one cut table under tmp_path with EDIT applied to its lines."""
    source = cut_path(*case)
    target = gmid.table_path(tmp_path, *case)
    target.parent.mkdir(parents=True)
    target.write_text("\n".join(edit(source.read_text().splitlines())) + "\n")
    return gmid.Tables(tmp_path)


# ---------------------------------------------------------------------------
# Direct operating points
# ---------------------------------------------------------------------------

# Device, process, temperature, L, finger width, fingers, VDS, VSB and the
# lookup key. The first point is the one of finding 2.7 of the design review.
DIRECT_POINTS = (
    ("nfet_01v8", "tt",  27, 8.0,  2.0, 1, 1.00, 0.25, {"gm_id": 12.0}),
    ("pfet_01v8", "ss", -40, 0.15, 5.0, 1, 0.45, 0.10, {"id_w": 1e-6}),
    ("nfet_01v8", "ff", 125, 0.5,  1.0, 1, 0.27, 0.50, {"gm_id": 15.0}),
)


def compare_direct(tables, tmp_path, points):
    """Relative differences of ID, gm and gds, lookup against ngspice."""
    differences = []
    for device, process, temperature, length, finger_width, fingers, vds, vsb, key in points:
        point = tables.lookup(device, process, temperature, length, finger_width, vds, vsb, **key)
        width = finger_width * fingers
        [measured] = direct.operating_points(tmp_path, process, temperature,
                                             [(device, length, width, fingers, point["vgs"], vds, vsb)])
        current = point["id_w"] * width
        gm = point["gm_id"] * current
        gds = gm / point["gm_gds"]
        differences.append({"id": current / measured["id"] - 1, "gm": gm / measured["gm"] - 1,
                            "gds": gds / measured["gds"] - 1})
    return differences


@pytest.mark.parametrize("point", DIRECT_POINTS, ids=lambda point: f"{point[0]}_{point[1]}_{point[3]:g}")
def test_lookup_agrees_with_a_direct_operating_point(tables, tmp_path, point):
    [difference] = compare_direct(tables, tmp_path, [point])
    for name, value in difference.items():
        assert abs(value) < 0.02, f"{name} differs by {value * 100:.2f} %"


def test_multi_finger_device_at_tt_agrees_with_the_table(tables, tmp_path):
    # At tt the kit's width-dependent threshold term is zero, and wnflag=1
    # picks the bin by finger width, so eight fingers match one.
    point = ("nfet_01v8", "tt", 27, 8.0, 2.0, 8, 1.00, 0.25, {"gm_id": 12.0})
    [difference] = compare_direct(tables, tmp_path, [point])
    for name, value in difference.items():
        assert abs(value) < 0.02, f"{name} differs by {value * 100:.2f} %"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the kit's ff threshold term falls with total width, so eight "
                          "1 um fingers sit about 9 % below the single-finger table on ID")
def test_multi_finger_device_at_ff_agrees_with_the_table(tables, tmp_path):
    point = ("nfet_01v8", "ff", 125, 0.5, 1.0, 8, 0.27, 0.50, {"gm_id": 15.0})
    [difference] = compare_direct(tables, tmp_path, [point])
    for name, value in difference.items():
        assert abs(value) < 0.02, f"{name} differs by {value * 100:.2f} %"


# ---------------------------------------------------------------------------
# Capacitances against an AC run
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, finger_width, vds, vsb, gm_id", [
    (NFET_TT, 2.0, 1.0, 0.2, 12.0),
    (PFET_SS, 5.0, 0.4, 0.0, 15.0),
], ids=["nfet", "pfet"])
def test_capacitances_agree_with_an_ac_run(tables, tmp_path, case, finger_width, vds, vsb, gm_id):
    point = tables.lookup(*case, finger_width, vds, vsb, gm_id=gm_id)
    measured = direct.ac_capacitances(tmp_path, *case, finger_width, point["vgs"], vds, vsb)
    for name in ("cgg", "cgd", "cdd"):
        table_value = point[f"{name}_w"] * finger_width
        assert table_value == pytest.approx(measured[name], rel=0.10), name


# ---------------------------------------------------------------------------
# Weak inversion
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", [NFET_TT, NFET_FF, PFET_SS], ids=["27C", "125C", "m40C"])
def test_weak_inversion_gm_id_lies_within_the_slope_factor_range(tables, case):
    temperature = case[2]
    peak = tables.table(*case).values["gm_id"].max()
    thermal = gmid_report.thermal_voltage(temperature)
    assert 1 / (1.6 * thermal) <= peak <= 1 / (1.2 * thermal)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def test_lookup_on_a_grid_point_returns_the_stored_row(tables):
    table = tables.table(*NFET_TT)
    frame = pd.read_csv(table.path, comment="#")
    row = frame[(frame.finger_width == 2.0) & np.isclose(frame.vsb, 0.2) & np.isclose(frame.vds, 1.0) &
                np.isclose(frame.vgs, 0.6)].iloc[0]
    point = tables.lookup(*NFET_TT, 2.0, 1.0, 0.2, id_w=float(row.id_w))
    assert point["vgs"] == pytest.approx(0.6, abs=1e-9)
    for name in gmid.QUANTITIES:
        assert point[name] == pytest.approx(row[name], rel=1e-9), name


def test_gm_id_and_current_density_lookups_agree(tables):
    by_gm_id = tables.lookup(*PFET_SS, 5.0, 0.45, 0.1, gm_id=12.0)
    by_current = tables.lookup(*PFET_SS, 5.0, 0.45, 0.1, id_w=by_gm_id["id_w"])
    assert by_current["gm_id"] == pytest.approx(12.0, rel=0.01)
    assert by_current["vgs"] == pytest.approx(by_gm_id["vgs"], abs=2e-3)


def test_lookup_on_the_grid_edge_passes(tables):
    assert tables.lookup(*NFET_TT, 2.0, 1.1, 0.4, gm_id=10.0)["vgs"] > 0


@pytest.mark.parametrize("vds, vsb, key, message", [
    (1.11, 0.3,  {"gm_id": 10.0}, "VDS = 1.11 V is outside"),
    (0.89, 0.3,  {"gm_id": 10.0}, "VDS = 0.89 V is outside"),
    (1.0,  0.41, {"gm_id": 10.0}, "VSB = 0.41 V is outside"),
    (1.0,  -0.01, {"gm_id": 10.0}, "VSB = -0.01 V is outside"),
    (1.0,  0.3,  {"gm_id": 40.0}, "gm_id = 40 1/V is outside"),
    (1.0,  0.3,  {"gm_id": 0.5},  "gm_id = 0.5 1/V is outside"),
    (1.0,  0.3,  {"id_w": 1.0},   "id_w = 1 A/um is outside"),
    (1.0,  0.3,  {"id_w": 1e-25}, "id_w = 1e-25 A/um is outside"),
], ids=["vds_high", "vds_low", "vsb_high", "vsb_low", "gm_id_high", "gm_id_low", "id_w_high", "id_w_low"])
def test_lookup_outside_the_grid_names_axis_and_value(tables, vds, vsb, key, message):
    with pytest.raises(gmid.TableError, match=message):
        tables.lookup(*NFET_TT, 2.0, vds, vsb, **key)


def test_length_between_grid_lengths_fails(tables):
    with pytest.raises(gmid.TableError, match="L = 6 um is not a length of the tables"):
        tables.lookup("nfet_01v8", "tt", 27, 6.0, 2.0, 1.0, 0.3, gm_id=10.0)


def test_length_past_the_longest_fails(tables):
    with pytest.raises(gmid.TableError, match="L = 8.5 um is not a length"):
        tables.lookup("nfet_01v8", "tt", 27, 8.5, 2.0, 1.0, 0.3, gm_id=10.0)


def test_finger_width_off_the_grid_fails(tables):
    with pytest.raises(gmid.TableError, match="finger width 2.5 um is not in the table"):
        tables.lookup(*NFET_TT, 2.5, 1.0, 0.3, gm_id=10.0)


def test_lookup_with_both_keys_fails(tables):
    with pytest.raises(gmid.TableError, match="exactly one of gm_id, id_w and vgs"):
        tables.lookup(*NFET_TT, 2.0, 1.0, 0.3, gm_id=10.0, id_w=1e-6)


# ---------------------------------------------------------------------------
# Missing and garbled tables
# ---------------------------------------------------------------------------

def test_missing_table_file_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="does not exist"):
        gmid.Tables(tmp_path).table(*NFET_TT)


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="kit nokit is not one this flow uses"):
        gmid.Tables(CASES, kit_name="nokit")


@pytest.mark.parametrize("line, wrong, message", [
    ("# kit = sky130A", "# kit = nokit",  "kit = nokit, expected sky130A"),
    ("# length = 8",    "# length = 4",   "length = 4, expected 8"),
    ("# process = tt",  "# process = ff", "process = ff, expected tt"),
], ids=["kit", "length", "process"])
def test_header_of_another_table_fails(tmp_path, line, wrong, message):
    tables = copy_cut(tmp_path, NFET_TT, lambda lines: [text.replace(line, wrong) for text in lines])
    with pytest.raises(gmid.TableError, match=message):
        tables.table(*NFET_TT)


def test_unknown_device_fails(tables):
    with pytest.raises(kit.KitError, match="device nfet_03v3 is not one"):
        tables.table("nfet_03v3", "tt", 27, 8.0)


def test_unknown_process_and_temperature_pair_fails(tables):
    with pytest.raises(kit.KitError, match="no corner has process tt at 125 C"):
        tables.table("nfet_01v8", "tt", 125, 8.0)


def test_missing_column_fails(tmp_path):
    def drop_last_column(lines):
        return [line if line.startswith("#") else line.rsplit(",", 1)[0] for line in lines]
    with pytest.raises(gmid.TableError, match="column cjs_w is missing"):
        copy_cut(tmp_path, NFET_TT, drop_last_column).table(*NFET_TT)


def test_value_that_is_no_number_fails(tmp_path):
    def garble(lines):
        index = next(number for number, line in enumerate(lines) if not line.startswith("#")) + 5
        fields = lines[index].split(",")
        fields[gmid.COLUMNS.index("gm_gds")] = "1.2.3"
        return lines[:index] + [",".join(fields)] + lines[index + 1:]
    with pytest.raises(gmid.TableError, match="gm_gds holds a value that is not a number"):
        copy_cut(tmp_path, NFET_TT, garble).table(*NFET_TT)


def test_missing_row_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="do not form a full grid"):
        copy_cut(tmp_path, NFET_TT, lambda lines: lines[:-1]).table(*NFET_TT)


def test_empty_table_fails(tmp_path):
    with pytest.raises(gmid.TableError):
        copy_cut(tmp_path, NFET_TT, lambda lines: [line for line in lines if line.startswith("#")]).table(*NFET_TT)


# ---------------------------------------------------------------------------
# Sweeps and the table command
# ---------------------------------------------------------------------------

def test_plan_covers_every_device_pair_and_length():
    jobs = gmid.plan()
    assert len(jobs) == len(kit.DEVICES) * len(kit.PROCESS_TEMPERATURES) * len(gmid.LENGTHS) == 80
    assert len(set(job.name for job in jobs)) == len(jobs)


def test_sweep_deck_draws_one_finger_of_every_width():
    deck = gmid.sweep_deck("pfet_01v8", "ss", -40, 0.15)
    assert kit.SIMULATOR_OPTIONS in deck
    assert ".temp -40" in deck
    for width in kit.FINGER_WIDTHS:
        assert f"W={width:g} L=0.15 nf=1 " in deck
    assert "dc Vgate 0 -1.98 -0.02" in deck
    assert "foreach vds 0.05 " in deck and " 1.98\n" in deck


def test_table_command_rebuilds_a_slice_of_the_cut(tmp_path):
    command = [sys.executable, "-m", "macro_conveyor", "tables", "--device", "nfet_01v8",
               "--pair", "tt_27C", "--length", "8", "--jobs", "1",
               "--out", str(tmp_path / "gmid"), "--root", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"),
                                 "PDK_ROOT": str(kit.pdk_root().parent), "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    sweeps = len(gmid.BODY_VOLTAGES)
    points = sweeps * len(kit.FINGER_WIDTHS) * len(gmid.DRAIN_VOLTAGES) * len(gmid.GATE_VOLTAGES)
    assert sum(line.startswith("swept nfet_01v8 tt_27C L = 8 um") for line in lines) == sweeps
    assert lines[-1].startswith(f"built 1 tables: 1 ngspice runs, {sweeps} sweeps, {points} points")

    built = pd.read_csv(gmid.table_path(tmp_path / "gmid", *NFET_TT), comment="#")
    cut = pd.read_csv(cut_path(*NFET_TT), comment="#")
    for frame in (built, cut):
        frame[list(gmid.AXES)] = frame[list(gmid.AXES)].astype(float).round(6)
    merged = cut.merge(built, on=list(gmid.AXES), suffixes=("_cut", "_built"))
    assert len(merged) == len(cut)
    for name in gmid.QUANTITIES:
        assert np.allclose(merged[f"{name}_cut"], merged[f"{name}_built"], rtol=1e-6, atol=0), name


def test_unknown_pair_on_the_command_line_fails(tmp_path):
    command = [sys.executable, "-m", "macro_conveyor", "tables", "--pair", "tt_125C",
               "--out", str(tmp_path), "--root", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src")})
    assert result.returncode == 1
    assert "unknown process and temperature pair tt_125C" in result.stderr


def test_table_from_a_truncated_sweep_fails(tmp_path):
    names = gmid.saved_vectors("nfet_01v8", kit.FINGER_WIDTHS)
    path = tmp_path / gmid.WRDATA_NAME
    path.write_text(" v-sweep " + " ".join(names) + "\n 0 " + " ".join(["1"] * (len(names) - 1)) + "\n")
    with pytest.raises(gmid.TableError, match="line 2 has"):
        gmid.table_from_sweep(path, "nfet_01v8")


# ---------------------------------------------------------------------------
# Branch of a gm/ID lookup
# ---------------------------------------------------------------------------

def synthetic_table(curve):
    """A one-slice table whose gm/ID over VGS is CURVE."""
    size = len(curve)
    gate = np.linspace(0.0, 0.1 * (size - 1), size)
    values = {name: np.ones((1, 1, 1, size)) for name in gmid.QUANTITIES}
    values["gm_id"][0, 0, 0] = curve
    values["id_w"][0, 0, 0] = np.logspace(-12, -4, size)
    return gmid.Table(Path("synthetic"), "pfet_01v8", "tt", 27, 1.0, np.array([1.0]), np.array([0.0]),
                      np.array([0.5]), gate, values)


@pytest.mark.parametrize("curve, vgs", [
    ([30.0, 20.0, 18.0, 19.5, 10.0, 5.0], 0.3 + 0.1 * 0.5 / 9.5),
    ([30.0, 19.5, 10.0, 12.0, 21.0, 5.0], 0.4 + 0.1 * 2.0 / 16.0),
], ids=["low_hump", "high_hump"])
def test_gm_id_lookup_takes_the_crossing_nearest_strong_inversion(curve, vgs):
    point = synthetic_table(curve).lookup(1.0, 0.5, 0.0, gm_id=19.0)
    assert point["vgs"] == pytest.approx(vgs, abs=1e-6)


def test_gm_id_below_every_falling_stretch_fails():
    with pytest.raises(gmid.TableError, match="gm_id = 4 1/V is outside the table's range 5 to 30"):
        synthetic_table([30.0, 20.0, 18.0, 19.5, 10.0, 5.0]).lookup(1.0, 0.5, 0.0, gm_id=4.0)
