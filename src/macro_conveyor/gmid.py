# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables of the kit's devices: sweeps and lookup
# ---------------------------------------------------------------------------

import json
import math
import multiprocessing
import os
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from macro_conveyor import kit, spice
from macro_conveyor.kit import FINGER_WIDTHS

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

# Lengths in um, each simulated and never interpolated, since the kit's
# models are binned in L. 0.3 um is the shortest length at which the
# layout generator's two-finger units keep both gate contacts on one side.
LENGTHS = (0.15, 0.25, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0)

# Source to body, drain to source and gate to source, all in V as
# magnitudes, so that a pMOS table reads like an nMOS one.
BODY_VOLTAGES  = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
DRAIN_VOLTAGES = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90,
                  1.00, 1.10, 1.20, 1.30, 1.40, 1.50, 1.60, 1.70, 1.80, 1.90, 1.98)
GATE_STEP      = 0.02
GATE_TOP       = 1.98
GATE_VOLTAGES  = tuple(round(step * GATE_STEP, 6) for step in range(int(round(GATE_TOP / GATE_STEP)) + 1))

# Source and drain of one finger are 0.29 um long, as the kit's xschem
# symbols give them for nf = 1, so that the junction capacitance is drawn.
DIFFUSION_LENGTH = 0.29

DEFAULT_ROOT = Path("build") / "gmid"
WRDATA_NAME  = "sweep.txt"
SUMMARY_NAME = "build.json"
SWEPT_MARK   = "swept vsb ="

AXES       = ("finger_width", "vsb", "vds", "vgs")
QUANTITIES = ("id_w", "gm_id", "gm_gds", "gmb_gm", "ft", "vth", "vdsat", "cgg_w", "cgd_w", "cgs_w", "cdg_w",
              "cdd_w", "cds_w", "csg_w", "csd_w", "css_w", "cjd_w", "cjs_w")
COLUMNS    = AXES + QUANTITIES
UNITS      = {"finger_width": "um", "vsb": "V", "vds": "V", "vgs": "V", "id_w": "A/um", "gm_id": "1/V",
              "gm_gds": "1", "gmb_gm": "1", "ft": "Hz", "vth": "V", "vdsat": "V", "cgg_w": "F/um",
              "cgd_w": "F/um", "cgs_w": "F/um", "cdg_w": "F/um", "cdd_w": "F/um", "cds_w": "F/um",
              "csg_w": "F/um", "csd_w": "F/um", "css_w": "F/um", "cjd_w": "F/um", "cjs_w": "F/um"}
HEADER_KEYS = ("kit", "device", "process", "temperature", "length")

# Operating-point values saved from each device during the sweeps.
OPERATING = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css",
             "capbd", "capbs", "cgdo", "cgso", "cgbo")

# Grid points closer than this in V or um are the same point.
TOLERANCE = 1e-6


class TableError(Exception):
    """A table is missing, garbled, or asked for a point outside its grid."""


# ---------------------------------------------------------------------------
# Names and paths
# ---------------------------------------------------------------------------

def table_folder(root, device, process, temperature):
    kit.model_name(device)
    return Path(root) / f"{device}_{kit.pair_name(process, temperature)}"


def table_path(root, device, process, temperature, length):
    return table_folder(root, device, process, temperature) / f"length_{length:g}.csv"


def check_length(length):
    if not any(abs(length - grid) < TOLERANCE for grid in LENGTHS):
        raise TableError(f"L = {length:g} um is not a length of the tables ({_listing(LENGTHS)} um); "
                         f"lengths are never interpolated, because the kit's models are binned in L")
    return min(LENGTHS, key=lambda grid: abs(grid - length))


def _listing(values):
    return ", ".join(f"{value:g}" for value in values)


# ---------------------------------------------------------------------------
# Sweep deck
# ---------------------------------------------------------------------------

def _instance_path(index, device):
    return f"@m.x{index}.m{kit.model_name(device)}"


def saved_vectors(device, widths):
    names = ["v(drain)", "v(body)"]
    for index in range(1, len(widths) + 1):
        names += [f"{_instance_path(index, device)}[{name}]" for name in OPERATING]
    return names


def sweep_deck(device, process, temperature, length, widths=FINGER_WIDTHS):
    """Deck of nested DC sweeps, VGS inside VDS, one for each VSB.

    One instance a finger width shares the swept nodes, so one sweep covers
    every width. The source is at ground; a pMOS sees the negated voltages.
    """
    model = kit.model_name(device)
    negative = kit.DEVICES[device]["polarity"] == "p"
    sign = "-" if negative else ""
    body = "" if negative else "-"
    lines = [
        f"* gm/ID sweeps of {device} at {process}, {temperature} C, L = {length:g} um",
        kit.model_library(process),
        kit.SIMULATOR_OPTIONS,
        f".temp {temperature}",
        "",
        "Vdrain drain 0 0",
        "Vgate  gate  0 0",
        "Vbody  body  0 0",
    ]
    for index, width in enumerate(widths, start=1):
        area = width * DIFFUSION_LENGTH
        perimeter = 2 * (width + DIFFUSION_LENGTH)
        lines.append(f"X{index} drain gate 0 body {model} W={width:g} L={length:g} nf=1 "
                     f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    vectors = " ".join(saved_vectors(device, widths))
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        f"save {vectors}",
        f"foreach vsb {' '.join(f'{value:g}' for value in BODY_VOLTAGES)}",
        f"  alter Vbody dc = {body}$vsb",
        f"  foreach vds {' '.join(f'{value:g}' for value in DRAIN_VOLTAGES)}",
        f"    alter Vdrain dc = {sign}$vds",
        f"    dc Vgate 0 {sign}{GATE_TOP:g} {sign}{GATE_STEP:g}",
        f"    wrdata {WRDATA_NAME} {vectors}",
        "    destroy",
        "  end",
        f"  echo \"{SWEPT_MARK} $vsb\"",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Sweep output to a table
# ---------------------------------------------------------------------------

def _snap(values, grid, name):
    """Each value replaced by its grid point; a value off the grid fails."""
    grid = np.asarray(grid)
    index = np.abs(values[:, None] - grid[None, :]).argmin(axis=1)
    snapped = grid[index]
    off = np.abs(snapped - values) > 1e-4
    if off.any():
        raise TableError(f"the sweep holds {name} = {values[off][0]:g}, which is not on the grid")
    return snapped


def table_from_sweep(path, device, widths=FINGER_WIDTHS):
    """Table rows from a wrdata file of sweep_deck."""
    names = saved_vectors(device, widths)
    try:
        scale, vectors = spice.read_columns(path, names)
    except spice.SpiceError as error:
        raise TableError(str(error)) from error
    gate = np.abs(np.asarray(scale))
    drain = np.abs(np.asarray(vectors["v(drain)"]))
    body = np.abs(np.asarray(vectors["v(body)"]))
    frames = []
    for index, width in enumerate(widths, start=1):
        prefix = _instance_path(index, device)
        value = {name: np.asarray(vectors[f"{prefix}[{name}]"]) for name in OPERATING}
        current = np.abs(value["id"])

        # Operating-point capacitances leave out the overlaps and junctions;
        # these sums match an AC run of the device. Each coupling is stored
        # as the charge's derivative negated, so that it is positive.
        gate_total = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
        gate_drain = value["cgdo"] - value["cgd"]
        gate_source = value["cgso"] - value["cgs"]
        drain_gate = value["cgdo"] - value["cdg"]
        drain_total = value["cdd"] + value["capbd"] + value["cgdo"]
        source_gate = value["cgso"] - value["csg"]
        source_total = value["css"] + value["capbs"] + value["cgso"]
        with np.errstate(divide="ignore", invalid="ignore"):
            frame = pd.DataFrame({
                "finger_width": np.full(len(gate), width),
                "vsb":    _snap(body, BODY_VOLTAGES, "VSB"),
                "vds":    _snap(drain, DRAIN_VOLTAGES, "VDS"),
                "vgs":    _snap(gate, GATE_VOLTAGES, "VGS"),
                "id_w":   current / width,
                "gm_id":  value["gm"] / current,
                "gm_gds": value["gm"] / value["gds"],
                "gmb_gm": value["gmbs"] / value["gm"],
                "ft":     value["gm"] / (2 * math.pi * gate_total),
                "vth":    np.abs(value["vth"]),
                "vdsat":  np.abs(value["vdsat"]),
                "cgg_w":  gate_total / width,
                "cgd_w":  gate_drain / width,
                "cgs_w":  gate_source / width,
                "cdg_w":  drain_gate / width,
                "cdd_w":  drain_total / width,
                "cds_w":  -value["cds"] / width,
                "csg_w":  source_gate / width,
                "csd_w":  -value["csd"] / width,
                "css_w":  source_total / width,
                "cjd_w":  value["capbd"] / width,
                "cjs_w":  value["capbs"] / width,
            })
        frames.append(frame)
    table = pd.concat(frames, ignore_index=True)
    _check_rows(table, path)
    return table.sort_values(list(AXES)).reset_index(drop=True)


def write_table(table, path, device, process, temperature, length, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    rule = "# " + "-" * 75
    lines = [
        rule,
        f"# {path.name}  gm/ID table of {device} at {process}, {temperature} C, L = {length:g} um",
        rule,
        f"# Generated by {generator}; rerun it to change this file.",
        "# Units: " + ", ".join(f"{name} {UNITS[name]}" for name in COLUMNS) + ".",
        f"# kit = {kit.KIT_NAME}",
        f"# device = {device}",
        f"# process = {process}",
        f"# temperature = {temperature}",
        f"# length = {length:g}",
    ]
    with path.open("w") as handle:
        handle.write("\n".join(lines) + "\n")
        table.to_csv(handle, columns=list(COLUMNS), index=False, float_format="%.7g")
    return path


# ---------------------------------------------------------------------------
# Table files
# ---------------------------------------------------------------------------

def _check_rows(table, where):
    for column in COLUMNS:
        values = table[column].to_numpy(dtype=float)
        bad = ~np.isfinite(values)
        if bad.any():
            raise TableError(f"{where}: {column} holds a value that is not a finite number "
                             f"(row {int(np.nonzero(bad)[0][0]) + 1})")


def _read_header(path):
    header = {}
    with Path(path).open() as handle:
        for line in handle:
            if not line.startswith("#"):
                break
            text = line[1:].strip()
            if "=" in text:
                key, value = (part.strip() for part in text.split("=", 1))
                header[key] = value
    return header


@dataclass
class Table:
    """One device at one process, temperature and length, over its grid."""
    path: Path
    device: str
    process: str
    temperature: int
    length: float
    widths: np.ndarray
    body_voltages: np.ndarray
    drain_voltages: np.ndarray
    gate_voltages: np.ndarray
    values: dict            # quantity to an array [width, vsb, vds, vgs]

    def lookup(self, finger_width, vds, vsb, gm_id=None, id_w=None, vgs=None):
        """Every quantity at a gm/ID, an ID/W or a VGS, with VGS among them."""
        given = [(name, value) for name, value in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs))
                 if value is not None]
        if len(given) != 1:
            raise TableError("a lookup takes exactly one of gm_id, id_w and vgs")
        key, target = given[0]
        if not isinstance(target, (int, float)) or not math.isfinite(target) or (key != "vgs" and target <= 0):
            raise TableError(f"{key} = {target!r} is not a positive number")
        width = self._width_index(finger_width)
        where = f"{self.device} {kit.pair_name(self.process, self.temperature)} L = {self.length:g} um"

        parts = []
        for drain_index, drain_weight in _bracket(self.drain_voltages, vds, "VDS", "V", where):
            for body_index, body_weight in _bracket(self.body_voltages, vsb, "VSB", "V", where, curved=True):
                point = self._solve(width, body_index, drain_index, key, target, where,
                                    self.drain_voltages[drain_index], self.body_voltages[body_index])
                parts.append((drain_weight * body_weight, point))

        # Current densities add in logarithm, everything else linearly.
        result = {}
        for name in ("vgs",) + QUANTITIES:
            if name == "id_w":
                result[name] = math.exp(sum(weight * math.log(point[name]) for weight, point in parts))
            else:
                result[name] = sum(weight * point[name] for weight, point in parts)
        result[key] = target
        return result

    def _width_index(self, finger_width):
        matches = np.nonzero(np.abs(self.widths - finger_width) < TOLERANCE)[0]
        if not matches.size:
            raise TableError(f"finger width {finger_width:g} um is not in the table "
                             f"({_listing(self.widths)} um); widths are never interpolated")
        return int(matches[0])

    def _solve(self, width, body, drain, key, target, where, vds, vsb):
        """Quantities of one VGS sweep where KEY equals TARGET."""
        if key == "vgs":
            gate = self.gate_voltages
            if not gate[0] - TOLERANCE <= target <= gate[-1] + TOLERANCE:
                raise TableError(f"VGS = {target:g} V is outside the table's grid "
                                 f"({gate[0]:g} V to {gate[-1]:g} V) of {where}")
            below = min(max(int(np.searchsorted(gate, target, side="right")) - 1, 0), len(gate) - 2)
            fraction = (target - gate[below]) / (gate[below + 1] - gate[below])
            return self._point(width, body, drain, below, fraction)

        curve = self.values[key][width, body, drain]
        if key == "gm_id":
            # The pMOS curves rise again by about 2 /V in weak inversion, so
            # one gm/ID can sit on several falling stretches. The crossing
            # at the highest VGS is taken, the one nearest strong inversion.
            peak = int(np.argmax(curve))
            low, high = float(curve[peak:].min()), float(curve[peak])
            falling = np.nonzero((curve[:-1] >= target) & (curve[1:] <= target) & (curve[:-1] > curve[1:]))[0]
            if not low <= target <= high or not falling.size:
                raise TableError(f"{key} = {target:g} {UNITS[key]} is outside the table's range "
                                 f"{low:.4g} to {high:.4g} {UNITS[key]} "
                                 f"of {where} at VDS = {vds:g} V, VSB = {vsb:g} V")
            below = int(falling[-1])
            fraction = (curve[below] - target) / (curve[below] - curve[below + 1])
            return self._point(width, body, drain, below, fraction)

        # ID/W rises with VGS above the leakage floor.
        logarithm = np.log(np.maximum(curve, 1e-30))
        flat = np.nonzero(np.diff(logarithm) <= 0)[0]
        start = int(flat[-1]) + 1 if flat.size else 0
        segment = logarithm[start:]
        goal = math.log(target)
        if len(segment) < 2 or not segment[0] <= goal <= segment[-1]:
            raise TableError(f"{key} = {target:g} {UNITS[key]} is outside the table's range "
                             f"{curve[start]:.4g} to {curve[-1]:.4g} {UNITS[key]} "
                             f"of {where} at VDS = {vds:g} V, VSB = {vsb:g} V")
        step = min(int(np.searchsorted(segment, goal, side="right")) - 1, len(segment) - 2)
        fraction = (goal - segment[step]) / (segment[step + 1] - segment[step])
        return self._point(width, body, drain, start + step, fraction)

    def _point(self, width, body, drain, below, fraction):
        """Every quantity a FRACTION of the way from VGS step BELOW to the next."""
        gate = self.gate_voltages
        above = below + 1
        point = {"vgs": gate[below] + fraction * (gate[above] - gate[below])}
        for name in QUANTITIES:
            series = self.values[name][width, body, drain]
            if name == "id_w":
                point[name] = math.exp(math.log(series[below]) +
                                       fraction * (math.log(series[above]) - math.log(series[below])))
            else:
                point[name] = series[below] + fraction * (series[above] - series[below])
        return point


def _bracket(grid, value, axis, unit, where, curved=False):
    """Grid indices around VALUE with their weights; outside the grid fails.

    A CURVED axis is interpolated through three grid points where it has
    them, because the body effect bends VGS over VSB like a square root and
    a straight line between 0 and 0.2 V errs by about 1 mV.
    """
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{axis} = {value!r} is not a number")
    if value < grid[0] - TOLERANCE or value > grid[-1] + TOLERANCE:
        raise TableError(f"{axis} = {value:g} {unit} is outside the table's grid "
                         f"({grid[0]:g} {unit} to {grid[-1]:g} {unit}) of {where}")
    exact = np.nonzero(np.abs(grid - value) < TOLERANCE)[0]
    if exact.size:
        return [(int(exact[0]), 1.0)]
    upper = int(np.searchsorted(grid, value))
    if not curved or len(grid) < 3:
        fraction = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
        return [(upper - 1, 1.0 - fraction), (upper, fraction)]

    # Three points, the third on the side of the nearer neighbour.
    if upper == 1:
        first = 0
    elif upper == len(grid) - 1:
        first = upper - 2
    else:
        nearer_low = value - grid[upper - 1] < grid[upper] - value
        first = upper - 2 if nearer_low else upper - 1
    points = range(first, first + 3)
    weights = []
    for index in points:
        weight = 1.0
        for other in points:
            if other != index:
                weight *= (value - grid[other]) / (grid[index] - grid[other])
        weights.append((index, weight))
    return weights


def load_table(path, device, process, temperature, length, kit_name=kit.KIT_NAME):
    """Reads and checks one table file; any missing or garbled part fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist; 'make tables' builds the tables")
    header = _read_header(path)
    wanted = {"kit": kit_name, "device": device, "process": process,
              "temperature": f"{temperature}", "length": f"{length:g}"}
    for key in HEADER_KEYS:
        if key not in header:
            raise TableError(f"{path}: the header names no {key}")
        if header[key] != wanted[key]:
            raise TableError(f"{path}: the header gives {key} = {header[key]}, expected {wanted[key]}")

    try:
        table = pd.read_csv(path, comment="#", dtype=str)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a readable table ({error})") from error
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise TableError(f"{path}: column {', '.join(missing)} is missing")
    extra = [column for column in table.columns if column not in COLUMNS]
    if extra:
        raise TableError(f"{path}: column {', '.join(map(str, extra))} is not a table column")
    for column in COLUMNS:
        try:
            table[column] = pd.to_numeric(table[column], errors="raise")
        except (ValueError, TypeError) as error:
            raise TableError(f"{path}: {column} holds a value that is not a number ({error})") from error
    _check_rows(table, path)

    # Grid
    axes = [np.sort(table[axis].unique()) for axis in AXES]
    shape = tuple(len(values) for values in axes)
    if len(table) != int(np.prod(shape)) or table.duplicated(list(AXES)).any():
        raise TableError(f"{path}: the rows do not form a full grid of "
                         f"{' x '.join(str(size) for size in shape)} points")
    if len(axes[AXES.index("vgs")]) < 2:
        raise TableError(f"{path}: vgs has fewer than two points")
    table = table.sort_values(list(AXES))
    values = {name: table[name].to_numpy(dtype=float).reshape(shape) for name in QUANTITIES}
    if (values["id_w"] <= 0).any():
        raise TableError(f"{path}: id_w holds a value that is not positive")
    return Table(path, device, process, temperature, float(length), *axes, values)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

class Tables:
    """The tables under one folder, read on first use."""

    def __init__(self, root=DEFAULT_ROOT, kit_name=kit.KIT_NAME):
        kit.check_kit(kit_name)
        self.root = Path(root)
        self.kit_name = kit_name
        self.lookups = 0
        self._tables = {}

    def table(self, device, process, temperature, length):
        kit.model_name(device)
        kit.pair_name(process, temperature)
        length = check_length(length)
        key = (device, process, temperature, length)
        if key not in self._tables:
            path = table_path(self.root, device, process, temperature, length)
            self._tables[key] = load_table(path, device, process, temperature, length, self.kit_name)
        return self._tables[key]

    def lookup(self, device, process, temperature, length, finger_width, vds, vsb,
               gm_id=None, id_w=None, vgs=None):
        self.lookups += 1
        table = self.table(device, process, temperature, length)
        return table.lookup(finger_width, vds, vsb, gm_id=gm_id, id_w=id_w, vgs=vgs)


# ---------------------------------------------------------------------------
# Building
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    device: str
    process: str
    temperature: int
    length: float

    @property
    def name(self):
        return f"{self.device}_{kit.pair_name(self.process, self.temperature)}_length_{self.length:g}"


def plan(devices=None, pairs=None, lengths=None):
    """Runs of a build, one for each device, process and temperature pair, and L."""
    devices = devices or tuple(kit.DEVICES)
    pairs = pairs or kit.PROCESS_TEMPERATURES
    lengths = lengths or LENGTHS
    for device in devices:
        kit.model_name(device)
    for process, temperature in pairs:
        kit.pair_name(process, temperature)
    lengths = tuple(check_length(length) for length in lengths)
    return [Job(device, process, temperature, length)
            for device in devices for process, temperature in pairs for length in lengths]


def run_job(job, root, runs_root, on_sweep=None, converter=None):
    """One ngspice run of JOB; ON_SWEEP is called with each VSB swept.

    The sweep output is turned into a table in CONVERTER, a process pool,
    when one is given, so that the parsing of many runs goes on in parallel.
    """
    folder = Path(runs_root) / f"gmid_{job.name}"
    wrdata = folder / WRDATA_NAME
    if wrdata.exists():
        wrdata.unlink()

    def on_line(line):
        if on_sweep is not None and line.startswith(SWEPT_MARK):
            on_sweep(job, line[len(SWEPT_MARK):].strip())

    try:
        spice.run(sweep_deck(job.device, job.process, job.temperature, job.length), folder, on_line)
    except spice.SpiceError as error:
        raise TableError(str(error)) from error
    if converter is None:
        return convert_job(job, wrdata, root)
    return converter.submit(convert_job, job, wrdata, root).result()


def convert_job(job, wrdata, root):
    """Writes the table of one run from its sweep output."""
    table = table_from_sweep(wrdata, job.device)
    expected = len(FINGER_WIDTHS) * len(BODY_VOLTAGES) * len(DRAIN_VOLTAGES) * len(GATE_VOLTAGES)
    if len(table) != expected:
        raise TableError(f"{wrdata}: the sweeps gave {len(table)} points, expected {expected}")
    path = table_path(root, job.device, job.process, job.temperature, job.length)
    write_table(table, path, job.device, job.process, job.temperature, job.length, "'macro-conveyor tables'")
    return path


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))


def _print(line):
    print(line, flush=True)


def build(jobs, root=DEFAULT_ROOT, runs_root=Path("build") / "runs", workers=None, progress=_print):
    """Runs every job, one ngspice run a worker; returns the table paths and a summary."""
    workers = workers or default_jobs()
    sweeps_total = len(jobs) * len(BODY_VOLTAGES)
    started = time.monotonic()
    counter = {"sweeps": 0}
    lock = threading.Lock()

    def on_sweep(job, vsb):
        with lock:
            counter["sweeps"] += 1
            progress(f"swept {job.device} {kit.pair_name(job.process, job.temperature)} "
                     f"L = {job.length:g} um VSB = {vsb} V: {len(FINGER_WIDTHS)} widths x "
                     f"{len(DRAIN_VOLTAGES)} VDS x {len(GATE_VOLTAGES)} VGS "
                     f"({counter['sweeps']} of {sweeps_total})")

    paths = []
    # The converters are spawned, not forked, because forking a process
    # whose threads hold locks can hang the child.
    spawn = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=spawn) as converter, \
            ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(run_job, job, root, runs_root, on_sweep, converter): job for job in jobs}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                pending.pop(future)
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                paths.append(future.result())
    if counter["sweeps"] != sweeps_total:
        raise TableError(f"ngspice reported {counter['sweeps']} finished sweeps, expected {sweeps_total}")

    elapsed = time.monotonic() - started
    points = sweeps_total * len(FINGER_WIDTHS) * len(DRAIN_VOLTAGES) * len(GATE_VOLTAGES)
    summary = {"runs": len(jobs), "sweeps": sweeps_total, "points": points,
               "seconds": round(elapsed, 1), "workers": workers}
    progress(f"built {len(paths)} tables: {len(jobs)} ngspice runs, {sweeps_total} sweeps, "
             f"{points} points, {elapsed:.0f} s on {workers} workers")
    return sorted(paths), summary


def write_summary(root, summary):
    path = Path(root) / SUMMARY_NAME
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=2) + "\n")
    return path


# ---------------------------------------------------------------------------
# Cut for the tests
# ---------------------------------------------------------------------------

# Slices of the full tables that the tests read, each a device, process,
# temperature, length, finger width and the VSB and VDS points kept.
CASE_CUTS = (
    ("nfet_01v8", "tt",  27, 8.0,  2.0, (0.0, 0.2, 0.4), (0.9, 1.0, 1.1)),
    ("pfet_01v8", "ss", -40, 0.15, 5.0, (0.0, 0.2, 0.4), (0.4, 0.5)),
    ("nfet_01v8", "ff", 125, 0.5,  1.0, (0.2, 0.4, 0.6), (0.25, 0.3)),
)


def cut(root, out):
    """Writes the test slices of the tables under ROOT into OUT."""
    paths = []
    for device, process, temperature, length, width, body, drain in CASE_CUTS:
        table = Tables(root).table(device, process, temperature, length)
        frame = pd.read_csv(table.path, comment="#")
        keep = (np.isclose(frame["finger_width"], width) &
                frame["vsb"].apply(lambda value: any(abs(value - point) < TOLERANCE for point in body)) &
                frame["vds"].apply(lambda value: any(abs(value - point) < TOLERANCE for point in drain)))
        path = table_path(out, device, process, temperature, length)
        paths.append(write_table(frame[keep], path, device, process, temperature, length,
                                 "'macro-conveyor tables --cut' from the tables of 'make tables'"))
    return paths
