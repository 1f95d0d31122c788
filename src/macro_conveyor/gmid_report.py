# ---------------------------------------------------------------------------
# gmid_report.py  report and plots of the gm/ID tables
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

from macro_conveyor import gmid, kit

REPORT_NAME = "gmid.md"
PLOT_FOLDER = "gmid"

# Hand figures are flagged when a table figure differs by more than this.
FLAG_FRACTION = 0.10

# Bias of the plots.
PLOT_LENGTHS      = (0.15, 0.5, 2.0, 8.0)
PLOT_DRAIN        = 0.9
PLOT_BODY         = 0.0
PLOT_FINGER_WIDTH = 2.0
PLOT_FLOOR        = 1e-9    # A/um

# Bias of the g_ds and C_gg figures of MN1.
MIRROR_CURRENT      = 25e-6
MIRROR_GM_ID        = 10.0
MIRROR_DRAIN        = 0.45
MIRROR_LENGTHS      = (0.5, 4.0, 8.0)
MIRROR_FINGER_WIDTH = 2.0

# Bias of the V_SG and V_GS figures of the OA pairs.
PAIR_DRAIN = 0.9

# Hand figures of the architecture, section 6.3, and of the design review,
# findings 2.1, 2.6 and 4.2, keyed by pair name.
HAND_GDS = {0.5: {"tt_27C": 3.5e-6}, 4.0: {"tt_27C": 1.1e-6}, 8.0: {"tt_27C": 0.65e-6}}
HAND_CGG = {0.5: {"tt_27C": 20e-15}, 4.0: {"tt_27C": 1.25e-12}}

# Each OA pair case: label, device, width, length, finger width, current and
# hand figures of V_SG or V_GS.
PAIR_CASES = (
    ("pfet 5/0.15",   "pfet_01v8",   5.0, 0.15, 5.0, 2e-6, {"ss_m40C": 0.89}),
    ("pfet 20/0.15",  "pfet_01v8",  20.0, 0.15, 5.0, 2e-6, {"tt_27C": 0.59}),
    ("pfet 100/0.15", "pfet_01v8", 100.0, 0.15, 5.0, 2e-6, {"ss_m40C": 0.76}),
    ("pfet 100/1",    "pfet_01v8", 100.0, 1.0,  5.0, 2e-6, {"ss_m40C": 1.07}),
    ("nfet 40/1",     "nfet_01v8",  40.0, 1.0,  2.0, 1e-6, {"tt_27C": 0.48, "ss_m40C": 0.56}),
    ("nfet 40/0.15",  "nfet_01v8",  40.0, 0.15, 2.0, 2e-6, {"ss_m40C": 0.65}),
)

# Weak-inversion slope factor: the peak of gm/ID at this length.
SLOPE_LENGTH = 2.0

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def pairs():
    return [(process, temperature, kit.pair_name(process, temperature))
            for process, temperature in kit.PROCESS_TEMPERATURES]


def mirror_point(tables, process, temperature, length, drain=MIRROR_DRAIN, body=0.0):
    """Width, VGS, g_ds and C_gg of nfet_01v8 carrying 25 uA at the mirror's gm/ID."""
    point = tables.lookup("nfet_01v8", process, temperature, length, MIRROR_FINGER_WIDTH,
                          drain, body, gm_id=MIRROR_GM_ID)
    width = MIRROR_CURRENT / point["id_w"]
    return {"width": width, "vgs": point["vgs"],
            "gds": MIRROR_CURRENT * MIRROR_GM_ID / point["gm_gds"],
            "cgg": point["cgg_w"] * width}


def mirror_figures(tables):
    """g_ds and C_gg of nfet_01v8 at 25 uA, by length and pair."""
    rows = []
    for length in MIRROR_LENGTHS:
        for process, temperature, name in pairs():
            row = {"length": length, "pair": name,
                   "hand_gds": HAND_GDS.get(length, {}).get(name),
                   "hand_cgg": HAND_CGG.get(length, {}).get(name)}
            row.update(mirror_point(tables, process, temperature, length))
            rows.append(row)
    return rows


def pair_point(tables, case, process, temperature, drain=PAIR_DRAIN):
    """V_GS or V_SG of one OA pair case, well or body at the source."""
    _, device, width, length, finger_width, current, _ = case
    point = tables.lookup(device, process, temperature, length, finger_width, drain, 0.0,
                          id_w=current / width)
    return point["vgs"]


def pair_figures(tables):
    """V_SG and V_GS of the OA pair devices at their currents, well at source."""
    rows = []
    for case in PAIR_CASES:
        for process, temperature, name in pairs():
            rows.append({"case": case[0], "pair": name, "current": case[5],
                         "vgs": pair_point(tables, case, process, temperature),
                         "hand": case[6].get(name)})
    return rows


def flag(value, hand):
    """True when VALUE differs from its HAND figure by more than 10 %."""
    return hand is not None and abs(deviation(value, hand)) > FLAG_FRACTION


def slope_figures(tables):
    """Peak gm/ID in weak inversion and the slope factor n it implies."""
    rows = []
    for device in kit.DEVICES:
        for process, temperature, name in pairs():
            table = tables.table(device, process, temperature, SLOPE_LENGTH)
            curve = _curve(table, "gm_id", PLOT_FINGER_WIDTH, PLOT_DRAIN, PLOT_BODY)
            peak = float(curve.max())
            rows.append({"device": device, "pair": name, "peak": peak,
                         "slope": 1.0 / (peak * thermal_voltage(temperature))})
    return rows


def _curve(table, name, finger_width, vds, vsb):
    width = table._width_index(finger_width)
    drain = _grid_index(table.drain_voltages, vds, "VDS")
    body = _grid_index(table.body_voltages, vsb, "VSB")
    return table.values[name][width, body, drain]


def _grid_index(grid, value, axis):
    matches = np.nonzero(np.abs(grid - value) < gmid.TOLERANCE)[0]
    if not matches.size:
        raise gmid.TableError(f"{axis} = {value:g} is not a grid point of the table")
    return int(matches[0])


def deviation(value, hand):
    return None if hand is None else (value - hand) / hand


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def plot_device(tables, device, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = pairs()
    figure, axes = pyplot.subplots(len(rows), 3, figsize=(11, 2.6 * len(rows)), squeeze=False)
    for row, (process, temperature, name) in enumerate(rows):
        for length in PLOT_LENGTHS:
            table = tables.table(device, process, temperature, length)
            gm_id = _curve(table, "gm_id", PLOT_FINGER_WIDTH, PLOT_DRAIN, PLOT_BODY)
            id_w = _curve(table, "id_w", PLOT_FINGER_WIDTH, PLOT_DRAIN, PLOT_BODY)
            gm_gds = _curve(table, "gm_gds", PLOT_FINGER_WIDTH, PLOT_DRAIN, PLOT_BODY)
            ft = _curve(table, "ft", PLOT_FINGER_WIDTH, PLOT_DRAIN, PLOT_BODY)

            # Above the plotted floor of ID/W only, where a sizing reads.
            keep = id_w >= PLOT_FLOOR
            label = f"L = {length:g} um"
            axes[row][0].semilogx(id_w[keep] * 1e6, gm_id[keep], label=label)
            axes[row][1].plot(gm_id[keep], gm_gds[keep], label=label)
            axes[row][2].semilogy(gm_id[keep], ft[keep], label=label)
        axes[row][0].set_ylabel(f"{name}\ngm/ID (1/V)")
        axes[row][1].set_ylabel("gm/gds")
        axes[row][2].set_ylabel("fT (Hz)")
        for column in range(3):
            axes[row][column].grid(True, which="both", linewidth=0.3)
    axes[-1][0].set_xlabel("ID/W (uA/um)")
    axes[-1][1].set_xlabel("gm/ID (1/V)")
    axes[-1][2].set_xlabel("gm/ID (1/V)")
    axes[0][2].legend(fontsize=7)
    figure.suptitle(f"{device}, |VDS| = {PLOT_DRAIN:g} V, VSB = {PLOT_BODY:g} V, "
                    f"finger width {PLOT_FINGER_WIDTH:g} um")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=60)
    pyplot.close(figure)
    return path


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def _hand_cell(value, hand, scale, digits):
    if hand is None:
        return "", ""
    mark = "over 10 %" if flag(value, hand) else "within 10 %"
    return f"{hand * scale:.{digits}f}", f"{deviation(value, hand) * 100:+.1f} %, {mark}"


def read_summary(root):
    path = Path(root) / gmid.SUMMARY_NAME
    if not path.is_file():
        raise gmid.TableError(f"{path} does not exist; the report needs the build that made the tables")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise gmid.TableError(f"{path}: not readable ({error})") from error
    for key in ("runs", "sweeps", "points", "seconds", "workers"):
        if not isinstance(summary.get(key), (int, float)):
            raise gmid.TableError(f"{path}: {key} is missing or not a number")
    return summary


def write(tables, out):
    """Writes reports/gmid.md and its plots; returns their paths."""
    out = Path(out)
    summary = read_summary(tables.root)
    plots = [plot_device(tables, device, out / PLOT_FOLDER / f"{device}.png") for device in kit.DEVICES]
    mirror = mirror_figures(tables)
    pair = pair_figures(tables)
    slope = slope_figures(tables)

    lines = [
        "# gm/ID tables of nfet_01v8 and pfet_01v8",
        "",
        "Generated by 'macro-conveyor tables' (`make tables`); rerun it to change this file.",
        "",
        "## 1 Build",
        "",
        f"The tables were built by `make tables` in {summary['runs']} ngspice runs of "
        f"{summary['sweeps']} nested sweeps, {summary['points']:,} points in all, in "
        f"{summary['seconds']:.0f} s on {summary['workers']} workers. Each run holds one device at "
        "one process and temperature pair and one length, with one instance a finger width. Every "
        "run has its own folder under build/runs and one ngspice thread.",
        "",
        "The grid of every table is given below. Voltages are magnitudes, so that a pMOS table "
        "reads like an nMOS one.",
        "",
    ]
    lines += _table(["axis", "points"], [
        ["process and temperature", ", ".join(name for _, _, name in pairs())],
        ["L (um)", ", ".join(f"{value:g}" for value in gmid.LENGTHS)],
        ["finger width (um)", ", ".join(f"{value:g}" for value in kit.FINGER_WIDTHS)],
        ["VSB (V)", ", ".join(f"{value:g}" for value in gmid.BODY_VOLTAGES)],
        ["VDS (V)", ", ".join(f"{value:g}" for value in gmid.DRAIN_VOLTAGES)],
        ["VGS (V)", f"0 to {gmid.GATE_TOP:g} in steps of {gmid.GATE_STEP:g}"],
    ])
    lines += [
        "",
        "Each point stores the quantities below, per um of finger width where a width enters.",
        "",
    ]
    lines += _table(["column", "unit", "quantity"], [
        [name, gmid.UNITS[name], text] for name, text in (
            ("id_w", "ID per um of width"), ("gm_id", "gm/ID"), ("gm_gds", "intrinsic gain gm/gds"),
            ("gmb_gm", "body transconductance over gm"), ("ft", "gm / (2π·C_gg)"),
            ("vth", "threshold voltage"), ("vdsat", "saturation voltage"),
            ("cgg_w", "gate capacitance, overlaps included"),
            ("cgd_w", "gate to drain capacitance, overlap included"),
            ("cgs_w", "gate charge against source voltage, negated, overlap included"),
            ("cdg_w", "drain charge against gate voltage, negated, overlap included"),
            ("cdd_w", "drain capacitance, junction and overlap included"),
            ("cds_w", "drain charge against source voltage, negated"),
            ("csg_w", "source charge against gate voltage, negated, overlap included"),
            ("csd_w", "source charge against drain voltage, negated"),
            ("css_w", "source capacitance, junction and overlap included"),
            ("cjd_w", "drain junction capacitance"),
            ("cjs_w", "source junction capacitance"))
    ])
    lines += [
        "",
        "## 2 Curves",
        "",
        f"The plots give gm/ID against ID/W, and gm/gds and fT against gm/ID, for L of "
        f"{', '.join(f'{value:g}' for value in PLOT_LENGTHS)} um at every process and temperature "
        f"pair, at |VDS| = {PLOT_DRAIN:g} V, VSB = {PLOT_BODY:g} V and a finger width of "
        f"{PLOT_FINGER_WIDTH:g} um. Each curve starts at an ID/W of {PLOT_FLOOR * 1e9:g} nA/um.",
        "",
    ]
    for path in plots:
        lines += [f"![{path.stem}]({PLOT_FOLDER}/{path.name})", ""]

    lines += [
        "## 3 Feasibility figures",
        "",
        "The figures below recompute the hand figures of the architecture, section 6.3 "
        "(Feasibility), and of the design review, findings 2.1, 2.6 and 4.2, from the tables. A "
        "table figure that differs from its hand figure by more than 10 % is marked over 10 %.",
        "",
        "### 3.1 Output conductance and gate capacitance of nfet_01v8 at 25 uA",
        "",
        f"The hand figures do not state the inversion level. The table figures are taken at "
        f"gm/ID = {MIRROR_GM_ID:g} /V, VDS = {MIRROR_DRAIN:g} V, VSB = 0 and a finger width of "
        f"{MIRROR_FINGER_WIDTH:g} um, and the width W is the one that carries 25 uA there. Both "
        "g_ds and C_gg scale with that choice, so a difference to a hand figure says as much "
        "about the inversion level as about the model.",
        "",
    ]
    rows = []
    for row in mirror:
        hand_gds, note_gds = _hand_cell(row["gds"], row["hand_gds"], 1e6, 2)
        hand_cgg, note_cgg = _hand_cell(row["cgg"], row["hand_cgg"], 1e15, 0)
        rows.append([f"{row['length']:g}", row["pair"], f"{row['width']:.1f}", f"{row['vgs']:.3f}",
                     f"{row['gds'] * 1e6:.2f}", hand_gds, note_gds,
                     f"{row['cgg'] * 1e15:.0f}", hand_cgg, note_cgg])
    lines += _table(["L (um)", "pair", "W (um)", "VGS (V)", "g_ds (uS)", "hand (uS)", "difference",
                     "C_gg (fF)", "hand (fF)", "difference"], rows)
    lines += [
        "",
        "### 3.2 Gate voltage of the OA pair devices",
        "",
        f"V_SG of pfet_01v8 and V_GS of nfet_01v8 are taken with the well or body at the source "
        f"and |VDS| = {PAIR_DRAIN:g} V. The pMOS sizes are drawn with 5 um fingers and the nMOS "
        "sizes with 2 um fingers.",
        "",
    ]
    rows = []
    for row in pair:
        hand, note = _hand_cell(row["vgs"], row["hand"], 1.0, 2)
        rows.append([row["case"], f"{row['current'] * 1e6:g}", row["pair"], f"{row['vgs']:.3f}", hand, note])
    lines += _table(["device W/L (um)", "ID (uA)", "pair", "V_GS or V_SG (V)", "hand (V)", "difference"], rows)

    leaky = tables.table("pfet_01v8", "ff", 125, 0.15)
    leakage = float(_curve(leaky, "id_w", 5.0, PAIR_DRAIN, 0.0)[0])
    leaky_vsg = next(row["vgs"] for row in pair if row["case"] == "pfet 100/0.15" and row["pair"] == "ff_125C")

    flagged = ([row for row in mirror if flag(row["gds"], row["hand_gds"])] +
               [row for row in mirror if flag(row["cgg"], row["hand_cgg"])] +
               [row for row in pair if flag(row["vgs"], row["hand"])])
    lines += [
        "",
        f"{len(flagged)} table figures differ from their hand figures by more than 10 %.",
        "",
        "### 3.3 Weak-inversion slope",
        "",
        f"The peak of gm/ID in weak inversion is 1/(n·kT/q). The table below gives the peak at "
        f"L = {SLOPE_LENGTH:g} um, |VDS| = {PLOT_DRAIN:g} V and VSB = 0, and the slope factor n it "
        "implies.",
        "",
    ]
    lines += _table(["device", "pair", "peak gm/ID (1/V)", "n"],
                    [[row["device"], row["pair"], f"{row['peak']:.1f}", f"{row['slope']:.2f}"] for row in slope])
    lines += [
        "",
        "## 4 Special cases",
        "",
        "4.1 Every table device is one finger with nf = 1. The kit shifts the threshold of its ss "
        "and ff corners by a term that falls with the instance's total width, so a device of many "
        "narrow fingers at ss or ff has a higher threshold magnitude than the single-finger table "
        "gives. The shift grows as the finger width and L shrink, and it is zero at tt. A sizing "
        "at ss or ff has to add it.",
        "",
        "4.2 Every deck sets the ngspice option wnflag=1. Without it ngspice picks the model bin by "
        "the total width of a multi-finger instance, while the model evaluates each finger.",
        "",
        "4.3 gm/ID of pfet_01v8 rises again by about 2 /V on its way down through weak inversion, "
        "so one gm/ID can be met at two or three values of VGS. A gm/ID lookup takes the crossing "
        "at the highest VGS, the one nearest strong inversion.",
        "",
        "4.4 Between grid points a lookup interpolates linearly in VDS and through three points in "
        "VSB, because the body effect bends VGS over VSB like a square root.",
        "",
        f"4.5 Short pMOS devices leak at 125 °C. At ff_125C, L = 0.15 um and |VDS| = "
        f"{PAIR_DRAIN:g} V the table gives {leakage * 1e9:.1f} nA/um at V_SG = 0, so pfet 100/0.15 "
        f"carries {leakage * 100 * 1e6:.2f} uA of its 2 uA with its gate at its source, and its "
        f"V_SG in 3.2 is {leaky_vsg * 1e3:.0f} mV.",
        "",
        "4.6 A lookup outside the grid of VDS, VSB, gm/ID or ID/W, or at a length or finger width "
        "that is not in the tables, is an error. Lengths are never interpolated, because the kit's "
        "models are binned in L.",
        "",
    ]
    path = out / REPORT_NAME
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return [path] + plots
