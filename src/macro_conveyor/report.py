# ---------------------------------------------------------------------------
# report.py  predicted beside simulated figures of the MOCCII
# ---------------------------------------------------------------------------

import csv
import json
import math
import re
from pathlib import Path

import numpy as np

from macro_conveyor import ac, parasitics, spec, spice
from macro_conveyor.blocks.moccii_predict import Limit
from macro_conveyor.post import PostError

REPORT_NAME = "moccii-{variant}.md"
PLOT_NAME   = "moccii-{variant}-{kind}.svg"
LIMITS      = ("signoff/moccii.limits.toml", "signoff/moccii.toml")
TYPICAL     = "tt_1v80_27C"

# Schematic simulation of every bench that a row reads, in its own folder
SCHEMATIC_BENCHES = ("dc", "offset", "startup", "ac", "zout", "noise", "loop")
SCHEMATIC_RUN     = "moccii-{variant}.sim." + "+".join(SCHEMATIC_BENCHES)
SCHEMATIC_COMMAND = "signoff sim signoff/moccii.toml " + " ".join(SCHEMATIC_BENCHES) + " --schematic -D variant={variant}"

# Netlist of a value, as values.csv names it, and as the report names it
LAYOUT    = "layout"
SCHEMATIC = "schematic"
NETLISTS  = {LAYOUT: "extracted netlist", SCHEMATIC: "schematic"}

# Wiring capacitance of these nets of the top cell, from the sign-off run's extraction
TOP_NETLIST = "netlists/moccii.spice"
WIRING_NETS = ("X", "G")
COUPLINGS   = 5

# A prediction and a simulation this far apart are named in the report.
DIFFERENCE_NOTED = 0.2

# Response at the typical corner with Rx of the specification and on either
# side (architecture, section 2.7), on the sign-off run's netlist
RX_NOMINAL   = "100k"
RX_OTHERS    = ("50k", "200k")
RX_RUN       = "moccii-{variant}.sim.ac"
RX_COMMAND   = ("signoff sim signoff/moccii.toml ac --corner " + TYPICAL + " --at rx=" + ",".join(RX_OTHERS)
                + " -D variant={variant}")
RX_FOLDER    = TYPICAL + "_rx_{rx}"
RX_FACTOR    = math.sqrt(2)     # |I/V(Y)| at 1 kHz times Rx, off one by this factor or more, fails

# Data files of the benches that the plots read
AC_FILES   = (("ac.txt", ("gm_zp", "gm_zm1", "gm_zm2")), ("ac_phase.txt", ("ph_zp", "ph_zm1", "ph_zm2")))
DC_FILE    = ("dc.txt", ("v(x)", "i(vzp)", "i(vzm1)", "i(vzm2)"))
OUTPUTS    = ("ZP", "ZM1", "ZM2")
BANDWIDTHS = ("bw_zp", "bw_zm1", "bw_zm2")

# Predicted figure of each specification row, where the sizing predicts one.
# The ac bench runs at Y = VDD/2, so its rows take the prediction there; the
# loop bench and the margin prediction both take the least of three values of Y.
PREDICTED = {
    "supply_current":    "supply_ua",
    "gain_yx":           "gain_yx",
    "gm_zp":             "gm_zp_us",
    "gm_zm1":            "gm_zm1_us",
    "gm_zm2":            "gm_zm2_us",
    "bw_zp":             "bw_zp_mhz.middle",
    "bw_zm1":            "bw_zm1_mhz.middle",
    "bw_zm2":            "bw_zm2_mhz.middle",
    "phase_margin":      "pm_deg",
    "offset":            "offset_3sigma_mv",
    "rx":                "rx_ohm",
    "offset_systematic": "offset_systematic_mv",
    "peaking":           "peak_db.middle",
}


class ReportError(Exception):
    """A prediction or a sign-off result is missing or garbled."""


def _rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise ReportError(f"{path}: the columns {list(columns)} are not all there")
        return list(reader)


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise ReportError(f"{where}: {text!r} is not a number") from error
    return value


def load_predicted(path):
    """Predicted value of each figure and corner, NaN where none was found."""
    result = {}
    for row in _rows(path, ("figure", "corner", "predicted")):
        result[(row["figure"], row["corner"])] = _number(row["predicted"], f"{path}: {row['figure']}")
    return result


def load_simulated(path, only=None):
    """Simulated values of each row at each corner, with their netlist.

    With ONLY, every value must be on that netlist.
    """
    result = {}
    for row in _rows(path, ("row", "where", "value", "netlist")):
        value = _number(row["value"], f"{path}: {row['row']}")
        if row["netlist"] not in NETLISTS or only not in (None, row["netlist"]):
            wanted = only or " or ".join(NETLISTS)
            raise ReportError(f"{path}: {row['row']} at {row['where']} is on the netlist {row['netlist']!r}, not {wanted}")
        result.setdefault(row["row"], []).append((row["where"], value, row["netlist"]))
    return result


def extracted(simulated):
    """True when any value was simulated on the extracted netlist."""
    return any(netlist == LAYOUT for values in simulated.values() for _, _, netlist in values)


def merge(signoff, schematic):
    """The sign-off run's values and those of the schematic simulation, by row.

    A row and corner on the schematic in both runs cannot be placed, so it fails.
    """
    merged = {name: list(values) for name, values in signoff.items()}
    taken  = {(name, where) for name, values in signoff.items() for where, _, netlist in values if netlist == SCHEMATIC}
    for name, values in schematic.items():
        for where, value, netlist in values:
            if netlist == SCHEMATIC and (name, where) in taken:
                raise ReportError(f"{name} at {where} is on the schematic in both the sign-off run and the schematic simulation")
            merged.setdefault(name, []).append((where, value, netlist))
    return merged


def load_verdict(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not readable ({error})") from error
    if "checks" not in report or "spec" not in report["checks"]:
        raise ReportError(f"{path}: no spec check")
    return report


# A mismatch sample of a row that must hold in every sample, as "tt_1v80_27C sample 9".
SAMPLE = re.compile(r" sample \d+$")


def _corner(where):
    return SAMPLE.sub("", where.split(",")[0])


def load_limits(root):
    """Every row of the specification and of the project's own rows, by name."""
    try:
        rows = dict(spec.load(Path(root) / LIMITS[0]).rows)
        rows.update(spec.own_rows(Path(root) / LIMITS[1]))
    except spec.SpecError as error:
        raise ReportError(str(error)) from error
    return rows


def holds(row, value):
    """True when VALUE lies within the row's limits."""
    return not math.isnan(value) and Limit(row.minimum, row.maximum).holds(value)


def difference(predicted, simulated):
    """(simulated - predicted) / |predicted|, None where either is missing."""
    if predicted is None or math.isnan(predicted) or predicted == 0:
        return None
    return (simulated - predicted) / abs(predicted)


# A row judged as 3 sigma about the mean, as "tt_1v80_27C, 3sigma of 40 samples".
SPREAD = re.compile(r", 3sigma of \d+ samples$")


def _spreads(values):
    """Each 3-sigma row's two ends, mean - 3 sigma and mean + 3 sigma, as one entry.

    The prediction is the random part alone, so it stands beside the half
    distance of the two ends; the mean is the systematic part.
    """
    grouped, order = {}, []
    for where, value, netlist in values:
        if where not in grouped:
            order.append(where)
        grouped.setdefault(where, []).append((value, netlist))
    entries = []
    for where in order:
        group = grouped[where]
        if SPREAD.search(where):
            if len(group) != 2:
                raise ReportError(f"{where}: {len(group)} values, not the two ends of a 3 sigma spread")
            low, high = sorted(value for value, _ in group)
            entries.append((where, (high - low) / 2, group[0][1], (low, high)))
        else:
            entries += [(where, value, netlist, (value,)) for value, netlist in group]
    return entries


def _sides(name, values):
    """Each corner's value and ends on each netlist, corners in the order they first come."""
    sides = {where: {} for where, _, _ in values}
    for netlist in NETLISTS:
        for where, value, _, ends in _spreads([each for each in values if each[2] == netlist]):
            if netlist in sides[where]:
                raise ReportError(f"{name} at {where}: more than one value on the {NETLISTS[netlist]}")
            sides[where][netlist] = (value, ends)
    return sides


def comparison(predicted, simulated, limits=None):
    """Rows of the report: row, where, predicted, the schematic and extracted values, their difference and the verdict.

    Values pair by row and corner. The difference and the verdict judge the
    extracted value where there is one, else the schematic one, as simulated.
    """
    rows = []
    for name, values in simulated.items():
        figure = PREDICTED.get(name)
        for where, side in _sides(name, values).items():
            netlist = LAYOUT if LAYOUT in side else SCHEMATIC
            value, ends = side[netlist]
            guess = predicted.get((figure, _corner(where))) if figure and not SAMPLE.search(where) else None
            verdict = None
            if limits is not None:
                if name not in limits:
                    raise ReportError(f"the specification has no row {name}")
                row = limits[name]

                # A spread's ends sit either side of zero, so a lone max bounds their size.
                if len(ends) == 2 and row.minimum is None:
                    ends = tuple(abs(end) for end in ends)
                verdict = all(holds(row, end) for end in ends)
            rows.append({"row": name, "where": where, "netlist": netlist, "predicted": guess,
                         "schematic": side.get(SCHEMATIC, (None,))[0], "extracted": side.get(LAYOUT, (None,))[0],
                         "simulated": value, "difference": difference(guess, value), "holds": verdict})
    return rows


def signoff_misses(spec_check, limits, on_layout):
    """Rows that the sign-off run missed, as (item, netlist, the run's words).

    Where a row has no layout, signoff fails the item ROW for that alone and
    judges the schematic under ROW/schematic, so only the second is kept.
    Any other item of a row is on the netlist of the run, ON_LAYOUT or not.
    """
    items = spec_check.get("items", [])
    names = {item.get("name", "") for item in items}
    misses = []
    for item in items:
        name = item.get("name", "")
        row, _, part = name.partition("/")
        if item.get("status") == "pass" or row not in limits:
            continue
        if part not in ("", SCHEMATIC):
            raise ReportError(f"the spec check's item {name} is on no netlist that the report knows")
        if part == SCHEMATIC:
            misses.append((name, SCHEMATIC, item.get("text", "")))
        elif f"{row}/{SCHEMATIC}" not in names:
            misses.append((name, LAYOUT if on_layout else SCHEMATIC, item.get("text", "")))
    return misses


def predicted_misses(path):
    """Predicted figures that miss their limit, as (figure, corner, value, limit)."""
    misses = []
    for row in _rows(path, ("figure", "corner", "predicted", "limit", "holds")):
        if row["holds"] not in ("yes", "no", ""):
            raise ReportError(f"{path}: {row['figure']} holds {row['holds']!r}, not yes or no")
        if row["holds"] == "no":
            misses.append((row["figure"], row["corner"], row["predicted"], row["limit"]))
    return misses


def ohms(text):
    """Rx as the deck's parameter gives it, in ohms."""
    value = parasitics.number(text)
    if value is None:
        raise ReportError(f"Rx {text!r} is not a resistance")
    return value


def rx_response(folder, rx):
    """Transconductance at 1 kHz, end of the 3 dB passband and peaking of each output with Rx of RX.

    The 1 kHz transconductance must lie within RX_FACTOR of 1/Rx, since a run
    whose Rx did not take would look like a plausible response. The factor
    is halfway, on a log scale, to the next value of Rx, because g_ds of the
    paper variant's MN1 puts ZP 27 % over 1/Rx at 200 kOhm.
    """
    frequency, vectors = _columns(folder, *AC_FILES[0])
    response = {"rx": rx, "outputs": [], "end_mhz": float(np.asarray(frequency)[-1]) / 1e6}
    try:
        for output, vector in zip(OUTPUTS, AC_FILES[0][1]):
            magnitude = np.abs(np.asarray(vectors[vector], dtype=float))
            if not 1 / RX_FACTOR < magnitude[0] * ohms(rx) < RX_FACTOR:
                raise ReportError(f"{folder}: {output} carries {magnitude[0] * 1e6:.4g} uS at 1 kHz, "
                                  f"not 1/Rx = {1e6 / ohms(rx):.4g} uS, so the run is not at Rx = {rx}")
            response["outputs"].append({"output": output, "gm_us": magnitude[0] * 1e6,
                                        "bw_mhz": _megahertz(ac.passband(frequency, magnitude, output)),
                                        "peak_db": ac.peaking(frequency, magnitude, output)})
    except PostError as error:
        raise ReportError(f"{folder}: {error}") from error
    return response


def rx_responses(root, variant):
    """The typical corner's response at each Rx, from the sign-off run and the run over Rx."""
    root = Path(root)
    folders = {RX_NOMINAL: root / "build" / "signoff" / f"moccii-{variant}" / "spec" / "ac" / TYPICAL}
    for rx in RX_OTHERS:
        folders[rx] = root / "build" / "signoff" / RX_RUN.format(variant=variant) / "spec" / "ac" / RX_FOLDER.format(rx=rx)
    return {rx: (folder, rx_response(folder, rx)) for rx, folder in sorted(folders.items(), key=lambda item: ohms(item[0]))}


def _megahertz(hertz):
    return None if hertz is None else hertz / 1e6


def wiring(netlist, nets=WIRING_NETS):
    """The extracted capacitance of each of NETS in the top cell of NETLIST."""
    try:
        return [parasitics.net_capacitance(netlist, net) for net in nets]
    except parasitics.ParasiticsError as error:
        raise ReportError(str(error)) from error


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def _columns(folder, name, vectors):
    try:
        return spice.read_columns(Path(folder) / name, vectors)
    except spice.SpiceError as error:
        raise ReportError(str(error)) from error


def worst_bandwidth_corner(simulated, predicted):
    """The corner of the lowest output bandwidth and whether it was simulated or predicted."""
    found = [(value, _corner(where)) for name in BANDWIDTHS for where, value, _ in simulated.get(name, [])
             if not SAMPLE.search(where) and not math.isnan(value)]
    if found:
        return min(found)[1], "simulated"
    found = [(value, corner) for (figure, corner), value in predicted.items()
             if figure in (PREDICTED[name] for name in BANDWIDTHS) and not math.isnan(value)]
    return (min(found)[1], "predicted") if found else (None, None)


def plot_ac(folder, corners, path):
    """Magnitude and phase from Y to each output at each of CORNERS."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, style in zip(corners, ("-", "--")):
        frequency, magnitudes = _columns(Path(folder) / corner, *AC_FILES[0])
        _, phases = _columns(Path(folder) / corner, *AC_FILES[1])
        for output, magnitude, phase in zip(OUTPUTS, magnitudes.values(), phases.values()):
            label = f"{output}, {corner}"
            upper.semilogx(frequency, 20 * np.log10(np.maximum(np.abs(magnitude), 1e-30) / 1e-6), style, label=label)
            lower.semilogx(frequency, phase, style, label=label)
    upper.set_ylabel("|I/V(Y)|, dB re 1 uS")
    lower.set_ylabel("phase, degrees")
    lower.set_xlabel("frequency, Hz")
    upper.legend(fontsize=6, ncol=2)
    upper.grid(True, which="both", linewidth=0.3)
    lower.grid(True, which="both", linewidth=0.3)
    _save(figure, path)


def plot_rx(responses, path):
    """Magnitude from Y to ZP and ZM1 at the typical corner, against its 1 kHz value, at each Rx."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3))
    for rx, (folder, _) in responses.items():
        frequency, magnitudes = _columns(folder, *AC_FILES[0])
        for output, style in (("ZP", "-"), ("ZM1", "--")):
            magnitude = np.abs(np.asarray(magnitudes[AC_FILES[0][1][OUTPUTS.index(output)]]))
            axes.semilogx(frequency, 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[0]), style,
                          label=f"{output}, Rx {rx}")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("|I/V(Y)|, dB re 1 kHz")
    axes.legend(fontsize=6, ncol=3)
    axes.grid(True, which="both", linewidth=0.3)
    _save(figure, path)


def plot_dc(folder, path):
    """DC transfer from Y to the three outputs at the typical corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    sweep, vectors = _columns(Path(folder) / TYPICAL, *DC_FILE)
    figure, axes = pyplot.subplots(figsize=(6, 3))
    for output, vector in zip(OUTPUTS, DC_FILE[1][1:]):
        axes.plot(sweep, np.asarray(vectors[vector]) * 1e6, label=output)
    axes.set_xlabel("V(Y), V")
    axes.set_ylabel("current into the output source, uA")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    _save(figure, path)


def _save(figure, path):
    from matplotlib import pyplot

    # No date and a fixed hash salt keep a rebuilt plot equal to the last;
    # text stays text, which keeps the file small.
    pyplot.rcParams["svg.hashsalt"] = "moccii"
    pyplot.rcParams["svg.fonttype"] = "none"
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None})
    pyplot.close(figure)


def _text(value, digits=4):
    if value is None:
        return ""
    if math.isnan(value):
        return "none found"
    return f"{value:.{digits}g}"


def _percent(value):
    return "" if value is None else f"{value * 100:+.1f} %"


def _verdict(value):
    return "" if value is None else ("yes" if value else "no")


def _missed(misses, on_layout):
    """The sentence that counts the sign-off run's misses by netlist."""
    counts = {netlist: sum(each == netlist for _, each, _ in misses) for netlist in NETLISTS}
    if all(counts.values()):
        return (f"The sign-off run missed {len(misses)} items, {counts[LAYOUT]} on the extracted netlist "
                f"and {counts[SCHEMATIC]} on the schematic.")
    netlist = max(counts, key=counts.get) if misses else (LAYOUT if on_layout else SCHEMATIC)
    return f"The sign-off run missed {len(misses)} items on the {NETLISTS[netlist]}."


def _listed(names):
    return ", ".join(names[:-1]) + " and " + names[-1]


def write(variant, root, out):
    """Writes reports/moccii-VARIANT.md and its plots from the prediction and the last runs of signoff."""
    root = Path(root)
    out = Path(out)
    predicted_path = root / "build" / variant / "predicted.csv"
    predicted = load_predicted(predicted_path)
    folder = root / "build" / "signoff" / f"moccii-{variant}"
    signoff = load_simulated(folder / "spec" / "values.csv")
    verdict = load_verdict(folder / "report.json")
    limits = load_limits(root)
    spec_check = verdict["checks"]["spec"]

    # Schematic values and wiring, once the top cell is extracted
    on_layout = extracted(signoff)
    schematic_folder = root / "build" / "signoff" / SCHEMATIC_RUN.format(variant=variant)
    simulated, capacitances = signoff, []
    if on_layout:
        simulated = merge(signoff, load_simulated(schematic_folder / "spec" / "values.csv", only=SCHEMATIC))
        capacitances = wiring(folder / TOP_NETLIST)

    rows = comparison(predicted, simulated, limits)
    failing = signoff_misses(spec_check, limits, on_layout)
    apart = [row for row in rows if row["difference"] is not None and abs(row["difference"]) > DIFFERENCE_NOTED]
    run_netlist = NETLISTS[LAYOUT if on_layout else SCHEMATIC]

    # Plots
    out.mkdir(parents=True, exist_ok=True)
    worst, source = worst_bandwidth_corner(signoff, predicted)
    corners = [TYPICAL] + ([worst] if worst and worst != TYPICAL else [])
    ac_plot = out / PLOT_NAME.format(variant=variant, kind="ac")
    dc_plot = out / PLOT_NAME.format(variant=variant, kind="dc")
    plot_ac(folder / "spec" / "ac", corners, ac_plot)
    plot_dc(folder / "spec" / "dc", dc_plot)

    # Runs
    signoff_command = f"signoff run signoff/moccii.toml -D variant={variant}"
    seconds = f"Its spec check took {spec_check.get('seconds', float('nan')):.0f} s."
    if on_layout:
        runs = (f"The extracted figures are those of the last `{signoff_command}` on the extracted netlist of the "
                f"top cell, read from build/signoff/moccii-{variant}/spec/values.csv. {seconds} The schematic "
                f"figures are those of the last `{SCHEMATIC_COMMAND.format(variant=variant)}`, read from "
                f"build/signoff/{SCHEMATIC_RUN.format(variant=variant)}/spec/values.csv. The extracted netlist "
                f"is Magic's capacitance extraction with its parallel fingers merged (`make extracted`), and "
                f"`make rc-check` compares Magic's capacitance extraction with its extraction of R and C at "
                f"{TYPICAL} (signoff/pending, "
                f"row brief:extraction:moccii).")
    else:
        runs = (f"The last `{signoff_command}` ran every row on the schematic, as the top cell had no layout. Its "
                f"figures, read from build/signoff/moccii-{variant}/spec/values.csv, fill the schematic column, and "
                f"the extracted column stays empty. {seconds}")

    lines = [
        f"# MOCCII, {variant} variant: predicted beside simulated",
        "",
        f"Generated by 'macro-conveyor report moccii --variant {variant}'; rerun it to change this file.",
        "",
        "## 1 Runs",
        "",
        f"{runs} The predicted figures are those of `macro-conveyor predict moccii --variant {variant}`, "
        f"read from build/{variant}/predicted.csv.",
        "",
        "## 2 Figures",
        "",
        "Each simulated row is listed below at each corner with its value on the schematic and on the extracted "
        "netlist, paired by row and corner, beside its prediction where the sizing predicts that figure. The "
        "difference in % of the prediction and whether the value holds the row's limits judge the extracted value "
        "where there is one, else the schematic one. An empty cell is a row and corner that its run did not give. "
        "A row judged as 3 sigma about the mean shows half the distance of its two ends on each netlist, the "
        "random part that the sizing predicts, and holds when both ends do. Mismatch samples, the linearity, "
        "startup, output resistance and noise rows have no prediction.",
        "",
        "| row | corner | predicted | schematic | extracted | difference | holds |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['row']} | {row['where']} | {_text(row['predicted'])} | {_text(row['schematic'])} | "
                     f"{_text(row['extracted'])} | {_percent(row['difference'])} | {_verdict(row['holds'])} |")

    lines += [
        "",
        "## 3 Simulated misses",
        "",
        f"{_missed(failing, on_layout)} Each is listed with the run's own words, and an item on the schematic "
        "ends in /schematic.",
        "",
    ]
    lines += [f"- {name}: {text}" for name, _, text in failing] or ["- none"]

    misses = predicted_misses(predicted_path)
    lines += [
        "",
        "## 4 Predicted misses",
        "",
        f"The prediction misses {len(misses)} figures at their corners.",
        "",
    ]
    lines += [f"- {figure} at {corner}: {value} against {limit}" for figure, corner, value, limit in misses] or ["- none"]

    lines += [
        "",
        "## 5 Predictions more than 20 % off",
        "",
        f"{len(apart)} simulated values differ from their prediction by more than 20 %. Each is the extracted "
        "value where there is one, else the schematic one.",
        "",
    ]
    lines += [f"- {row['row']} at {row['where']}: predicted {_text(row['predicted'])}, simulated "
              f"{_text(row['simulated'])} ({_percent(row['difference'])})" for row in apart] or ["- none"]

    lines += [
        "",
        "## 6 Plots",
        "",
        f"The transconductance from Y to each output at {' and at '.join(corners)}"
        + (f" (the corner of the lowest {source} output bandwidth)" if len(corners) > 1 else "")
        + f", from the ac bench of the sign-off run on the {run_netlist}.",
        "",
        f"![ac]({ac_plot.name})",
        "",
        f"The DC transfer from Y to the three outputs at {TYPICAL}, from the dc bench of the sign-off run on the "
        f"{run_netlist}.",
        "",
        f"![dc]({dc_plot.name})",
        "",
        f"## 7 Extracted capacitance of {_listed(WIRING_NETS)}",
        "",
    ]
    # Extracted capacitance
    if on_layout:
        lines += [
            f"The capacitance of nets {_listed(WIRING_NETS)} of the top cell is read from build/signoff/moccii-{variant}/"
            f"{TOP_NETLIST}, the extracted netlist of the same sign-off run. A net's total counts every capacitor "
            "from the net or one of its pieces to another node. The table gives each total, its part to ground, "
            f"which pools the capacitors to {_listed(parasitics.GROUNDS)}, and its {COUPLINGS} largest couplings "
            "to other nets, all in fF.",
            "",
            f"| net | total, fF | to ground, fF | {COUPLINGS} largest couplings, fF |",
            "|---|---|---|---|",
        ]
        for capacitance in capacitances:
            couplings = ", ".join(f"{name} {_text(value)}" for name, value in capacitance.couplings[:COUPLINGS])
            lines.append(f"| {capacitance.net} | {_text(capacitance.total_ff)} | {_text(capacitance.ground_ff)} | "
                         f"{couplings or 'none'} |")
    else:
        lines.append(f"The last sign-off run ran every row on the schematic, so the top cell was not extracted and "
                     f"no capacitance of {' or '.join(WIRING_NETS)} is given.")

    # Response over Rx
    responses = rx_responses(root, variant)
    rx_plot = out / PLOT_NAME.format(variant=variant, kind="rx")
    plot_rx(responses, rx_plot)
    others = " and ".join(RX_OTHERS)
    lines += [
        "",
        "## 8 Response over Rx",
        "",
        f"The response at {TYPICAL} is given below with Rx at {others} beside the specification's "
        f"{RX_NOMINAL} (architecture, section 2.7), so that the range of Rx over which the bandwidth holds can be "
        f"read. It is no row and gates nothing. The response at {RX_NOMINAL} is that of the sign-off run, and the "
        f"others are those of the last `{RX_COMMAND.format(variant=variant)}`, read from "
        f"build/signoff/{RX_RUN.format(variant=variant)}/spec/ac, both on the {run_netlist}. Each output is given "
        "with its transconductance at 1 kHz, the end of its 3 dB passband about that value and its largest rise "
        "above it.",
        "",
        "| Rx | output | at 1 kHz, uS | end of the 3 dB passband, MHz | peaking, dB |",
        "|---|---|---|---|---|",
    ]
    for rx, (_, response) in responses.items():
        for each in response["outputs"]:
            end = f"none up to {response['end_mhz'] / 1e3:g} GHz" if each["bw_mhz"] is None else _text(each["bw_mhz"])
            lines.append(f"| {rx} | {each['output']} | {_text(each['gm_us'])} | {end} | {_text(each['peak_db'])} |")
    lines += [
        "",
        f"The magnitude from Y to ZP and ZM1 at each Rx, against its 1 kHz value, at {TYPICAL}.",
        "",
        f"![rx]({rx_plot.name})",
    ]

    path = out / REPORT_NAME.format(variant=variant)
    path.write_text("\n".join(lines) + "\n")
    return path
