# ---------------------------------------------------------------------------
# moccii_search.py  search over the sizing choices of the MOCCII
# ---------------------------------------------------------------------------

import csv
import math
import multiprocessing
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from macro_conveyor import gmid, kit, spec
from macro_conveyor.blocks import moccii, moccii_loop, moccii_predict, moccii_size
from macro_conveyor.blocks.moccii import SizingError
from macro_conveyor.blocks.moccii_predict import NO_LIMIT, Figure

# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

# Choices that a search may draw from a range, with the field and the scale
# that carry them into moccii_size.Choices.
RANGES = {
    "tail_current_ua":  ("tail_current", 1e-6),
    "fold_current_ua":  ("fold_current", 1e-6),
    "margin_v":         ("margin", 1.0),
    "bias_margin_v":    ("bias_margin", 1.0),
    "sink_margin_v":    ("sink_margin", 1.0),
    "phase_margin_deg": ("phase_margin", 1.0),
}
PLACEMENT = "ccomp_placement"
FRACTION = "bias_fraction"
GROUP_KEYS = ("gm_id", "length", "finger_width")
DECOUPLING = "decoupling"

# Digits kept of a value drawn from a range, so that the sizing file reads back.
DIGITS = 3


@dataclass(frozen=True)
class Bound:
    key: str                # a choice, or GROUP.KEY of a device group
    low: float | None = None
    high: float | None = None
    options: tuple = ()     # the values to draw from, where there is no range

    def text(self):
        if self.options:
            return "[" + ", ".join(f'"{value}"' if isinstance(value, str) else f"{value:g}"
                                   for value in self.options) + "]"
        return f"{{ low = {self.low:g}, high = {self.high:g} }}"


@dataclass(frozen=True)
class Search:
    seed: int
    bounds: tuple


def _range(value, where):
    if not isinstance(value, dict) or set(value) != {"low", "high"}:
        raise SizingError(f"{where} is not a range {{ low = ..., high = ... }}")
    low = moccii.number(value, "low", where, positive=True)
    high = moccii.number(value, "high", where, positive=True)
    if not low < high:
        raise SizingError(f"{where}: low = {low:g} is not under high = {high:g}")
    return low, high


def _options(value, where):
    if not isinstance(value, list) or not value:
        raise SizingError(f"{where} is not a list of values to draw from")
    return tuple(value)


def _group_bound(variant, group, key, value, where):
    if key == "gm_id":
        if group not in moccii_size.GM_ID_GROUPS[variant] + moccii_size.NULLING_GROUPS[:1]:
            raise SizingError(f"{where}: the group {group} is not sized by gm/ID")
        return Bound(f"{group}.{key}", *_range(value, where))
    options = _options(value, where)
    for option in options:
        if isinstance(option, bool) or not isinstance(option, (int, float)):
            raise SizingError(f"{where}: {option!r} is not a number")
        if key == "length":
            moccii_size.check_length(group, option, where)
        else:
            moccii_size.check_finger_width(option, where)
    return Bound(f"{group}.{key}", options=tuple(float(option) for option in options))


def load_search(path, variant):
    """The [search] table of a sizing file, or None where it has none; a garbled table fails."""
    data = moccii.read_toml(path)
    table = data.get("search")
    if table is None:
        return None
    where = f"{path}: [search]"
    if not isinstance(table, dict):
        raise SizingError(f"{where} is not a table")
    if "seed" not in table:
        raise SizingError(f"{where}: seed is missing")
    seed = moccii.number(table, "seed", where, int)
    groups = moccii_size.GM_ID_GROUPS[variant] + moccii_size.DIODE_GROUPS[variant]
    if data.get("choices", {}).get("nulling_resistor") is True:
        groups += moccii_size.NULLING_GROUPS
    bounds = []
    for key, value in table.items():
        if key == "seed":
            continue
        if key in RANGES:
            bounds.append(Bound(key, *_range(value, f"{where} {key}")))
        elif key == PLACEMENT:
            options = _options(value, f"{where} {key}")
            for option in options:
                if option not in moccii_size.PLACEMENTS:
                    raise SizingError(f"{where}: {key} {option!r} is not one of "
                                      f"{', '.join(moccii_size.PLACEMENTS)}")
            bounds.append(Bound(key, options=options))
        elif key == FRACTION:
            options = _options(value, f"{where} {key}")
            for option in options:
                moccii_size.check_bias_fraction(option, f"{where}: {key} {option!r}")
            bounds.append(Bound(key, options=tuple(float(option) for option in options)))
        elif key == DECOUPLING:
            if not isinstance(value, dict) or not value:
                raise SizingError(f"{where}: [search.{key}] is not a table of bounds")
            for node, node_value in value.items():
                if node not in moccii_size.DECOUPLED_NODES:
                    raise SizingError(f"{where}: [search.{key}] names {node}, not a bias node that may be "
                                      "decoupled")
                bounds.append(Bound(f"{key}.{node}", *_range(node_value, f"{path}: [search.{key}] {node}")))
        elif key in groups:
            if not isinstance(value, dict) or not value:
                raise SizingError(f"{where}: [search.{key}] is not a table of bounds")
            for group_key, group_value in value.items():
                group_where = f"{path}: [search.{key}] {group_key}"
                if group_key not in GROUP_KEYS:
                    raise SizingError(f"{group_where} is not one of {', '.join(GROUP_KEYS)}")
                bounds.append(_group_bound(variant, key, group_key, group_value, group_where))
        else:
            raise SizingError(f"{where}: {key} is not a choice that the search draws")
    if not bounds:
        raise SizingError(f"{where} gives no bound")
    return Search(seed, tuple(bounds))


def search_text(search):
    """Lines of the [search] table, as the sizing file carries it."""
    lines = ["", "# Bounds of 'size --search N'. A range is drawn evenly between its ends and a",
             "# list is drawn from; a choice that is not named keeps its value above.", "", "[search]",
             f"{'seed':<16} = {search.seed}"]
    groups = {}
    for bound in search.bounds:
        if "." in bound.key:
            group, key = bound.key.split(".")
            groups.setdefault(group, []).append((key, bound))
        else:
            lines.append(f"{bound.key:<16} = {bound.text()}")
    for group, entries in groups.items():
        lines += ["", f"[search.{group}]"]
        lines += [f"{key:<12} = {bound.text()}" for key, bound in entries]
    return lines


# ---------------------------------------------------------------------------
# Draws
# ---------------------------------------------------------------------------

def _round(value):
    return float(f"{value:.{DIGITS}g}")


def draw(search, count):
    """COUNT sets of drawn values, each a dict of bound key to value, from the fixed seed."""
    generator = np.random.default_rng(search.seed)
    sets = []
    for _ in range(count):
        drawn = {}
        for bound in search.bounds:
            if bound.options:
                drawn[bound.key] = bound.options[int(generator.integers(len(bound.options)))]
            else:
                drawn[bound.key] = _round(generator.uniform(bound.low, bound.high))
        sets.append(drawn)
    return sets


def apply(choices, drawn):
    """CHOICES with the DRAWN values; a set that breaks a rule of the choices fails."""
    changes, groups = {}, dict(choices.groups)
    for key, value in drawn.items():
        if key in RANGES:
            field, scale = RANGES[key]
            changes[field] = value * scale
        elif key == PLACEMENT:
            changes["placement"] = value
        elif key == FRACTION:
            changes["bias_fraction"] = value
        elif key.startswith(f"{DECOUPLING}."):
            changes.setdefault("decoupling", dict(choices.decoupling))[key.split(".")[1]] = value
        else:
            group, group_key = key.split(".")
            groups[group] = replace(groups[group], **{group_key: value})
    result = replace(choices, groups=groups, **changes)
    if result.stage == "folded" and result.fold_current and result.fold_current <= result.tail_current:
        raise SizingError("fold_current_ua must exceed the tail current, or a folded cascode runs dry")
    return result


# ---------------------------------------------------------------------------
# Ranking
# ---------------------------------------------------------------------------

def rows(figures):
    """The worst figure of each row: every figure with a limit, taken over its corners.

    Figures of one point (name.point) and of the placement not chosen
    (placement/name) are left to their rows.
    """
    found = {}
    for figure in figures:
        if "." in figure.name or "/" in figure.name or figure.limit == NO_LIMIT:
            continue
        found.setdefault(figure.name, []).append(figure)
    return {name: moccii_predict.worst(items) for name, items in found.items()}


def normalised_margin(figure):
    """Distance inside the limit over the window's width, or over the limit of a one-sided row.

    A figure with no value ranks below every number.
    """
    margin = figure.limit.margin(figure.value)
    if math.isnan(margin):
        return -math.inf
    low, high = figure.limit.low, figure.limit.high
    scale = high - low if low is not None and high is not None else abs(low if low is not None else high)
    # A one-sided limit of zero, such as the fold margin's, is taken in its own unit.
    return margin / (scale or 1.0)


def held_rows(worst):
    """Rows that hold at every corner."""
    return sorted(name for name, figure in worst.items() if figure.holds)


def _margins(worst, open_rows):
    """Normalised margin of each open row; a missing row ranks below every number."""
    return [normalised_margin(worst[name]) if name in worst else -math.inf for name in open_rows]


def score(worst, open_rows):
    """Smallest normalised margin over the open rows."""
    return min(_margins(worst, open_rows), default=math.inf)


def ranking(worst, open_rows):
    """Sort key of a set: fewer open rows without a figure first, then the smallest margin of the others.

    Every row without a figure scores -inf, so two sets that both lack one
    would tie on the score however far apart their other rows lie.
    """
    margins = _margins(worst, open_rows)
    numbers = [margin for margin in margins if margin != -math.inf]
    without = len(margins) - len(numbers)
    return -without, min(numbers) if numbers else -math.inf


@dataclass
class Result:
    index: int              # 0 for the committed choices
    drawn: dict
    choices: object = None
    design: object = None
    figures: list = None
    error: str = ""
    status: str = ""
    score: float = math.nan
    lost: tuple = ()
    key: tuple = (-math.inf, -math.inf)


def rank(reference, candidates):
    """Judges every candidate against the rows that the REFERENCE holds; returns the kept one or None.

    A candidate that loses a held row is rejected. Among the others the
    largest ranking wins, and ties keep the earlier set. The kept set must
    rank above the reference, or the reference stays.
    """
    if reference.error:
        raise SizingError(f"the committed choices give no prediction: {reference.error}")
    worst = rows(reference.figures)
    held = held_rows(worst)
    open_rows = sorted(name for name in worst if name not in held)
    reference.status, reference.score = "committed", score(worst, open_rows)
    reference.key = ranking(worst, open_rows)
    best = None
    for result in sorted(candidates, key=lambda item: item.index):
        if result.error:
            result.status = "rejected"
            continue
        found = rows(result.figures)
        result.lost = tuple(name for name in held if name not in found or not found[name].holds)
        if result.lost:
            result.status = "rejected"
            continue
        result.status = "valid"
        result.score, result.key = score(found, open_rows), ranking(found, open_rows)
        if best is None or result.key > best.key:
            best = result
    if best is None:
        counts = {}
        for result in candidates:
            for name in result.lost:
                counts[name] = counts.get(name, 0) + 1
        errors = sum(1 for result in candidates if result.error)
        ordered = sorted(counts.items(), key=lambda item: -item[1])
        lost = ", ".join(f"{name} lost in {count}" for name, count in ordered)
        raise SizingError(f"no set of {len(candidates)} inside the bounds keeps every row that the committed "
                          f"choices hold: {lost or 'none lost'}; {errors} sets gave no prediction")
    if best.key > reference.key:
        best.status = "kept"
        return best, held, open_rows
    return None, held, open_rows


# ---------------------------------------------------------------------------
# Evaluation
# ---------------------------------------------------------------------------

def evaluate(variant, conditions, choices, tables, specification, path):
    """Devices, CCOMP and every predicted figure of one set of choices, without writing a file."""
    design = moccii_size.size(variant, conditions, choices, tables, specification.typical().vdd)
    sizing, points = moccii_size.compensate(design, path, specification, conditions, choices, tables)
    figures, _, _ = moccii_loop.predicted_figures(sizing, specification, conditions, choices, tables, points)
    return design, figures + [ccomp_figure(sizing)]


def ccomp_figure(sizing):
    """CCOMP of the chosen placement at the kit's typical capacitance, in fF."""
    placement = sizing.compensation["placement"]
    side = sizing.compensation["sides"][placement]
    return Figure("ccomp_ff", moccii_loop.EVERY_CORNER, kit.mim_capacitance(side) * 1e15, NO_LIMIT,
                  f"{placement}, {side:g} um a side")


# Errors that void one set and no other.
SET_ERRORS = (SizingError, moccii_predict.PredictError, gmid.TableError)

# Inputs of a worker process of the pool, set once by its initializer.
_WORKER = {}


def _start_worker(variant, conditions, tables_root, kit_name, specification_path, path):
    _WORKER.update(variant=variant, conditions=conditions, path=path,
                   tables=gmid.Tables(tables_root, kit_name), specification=spec.load(specification_path))


def _worker_evaluate(index, choices):
    # A pair that conducts at no Y gives 0/0 in its loop model; the figure is
    # then NaN and judged a miss, so numpy's warning adds nothing.
    try:
        with np.errstate(invalid="ignore", divide="ignore"):
            design, figures = evaluate(_WORKER["variant"], _WORKER["conditions"], choices, _WORKER["tables"],
                                       _WORKER["specification"], _WORKER["path"])
    except SET_ERRORS as error:
        return index, None, None, str(error)
    return index, design, figures, ""


def cores():
    """Cores that this process may run on."""
    return len(os.sched_getaffinity(0))


def evaluate_all(results, evaluator, workers, progress, inputs=()):
    """Fills in the design and figures of every result that has choices, in a pool of WORKERS processes.

    INPUTS start each worker. EVALUATOR, where given, stands in for the
    prediction and runs in this process.
    """
    started = time.monotonic()
    pending = [result for result in results if result.choices is not None]
    done = len(results) - len(pending)
    by_index = {result.index: result for result in results}

    def report(result):
        nonlocal done
        done += 1
        verdict = f"error: {result.error}" if result.error else "predicted"
        progress(f"search {done:>4} of {len(results)}: set {result.index} {verdict}, "
                 f"{time.monotonic() - started:.0f} s")

    if evaluator is not None:
        for result in pending:
            try:
                result.design, result.figures = evaluator(result.choices)
            except SET_ERRORS as error:
                result.error = str(error)
            report(result)
        return
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=_start_worker,
                             initargs=inputs) as pool:
        futures = [pool.submit(_worker_evaluate, result.index, result.choices) for result in pending]
        for future in as_completed(futures):
            index, design, figures, error = future.result()
            result = by_index[index]
            result.design, result.figures, result.error = design, figures, error
            report(result)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def run(path, variant, conditions, choices, search, count, specification, tables_root, kit_name, out,
        progress=print, evaluator=None, workers=None, base=None):
    """Evaluates the committed choices and COUNT drawn sets; returns the kept result or None.

    The sets are drawn on BASE, a candidate's choices, where it is given,
    and on the committed CHOICES otherwise. Every set is written to OUT with
    its figures, the kept one marked.
    """
    if count < 1:
        raise SizingError(f"a search needs at least one set, not {count}")
    workers = workers or cores()
    inputs = (variant, conditions, Path(tables_root), kit_name, Path(specification.path), Path(path))

    # One BLAS thread a process, since the pool already takes one process a core.
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"

    results = [Result(0, {}, choices)]
    for index, drawn in enumerate(draw(search, count), start=1):
        result = Result(index, drawn)
        try:
            result.choices = apply(base or choices, drawn)
        except SizingError as error:
            result.error = str(error)
        results.append(result)
    if base is not None:
        results.append(Result(count + 1, {}, base))
    progress(f"search of {count} sets of {variant} choices from seed {search.seed}, "
             f"on {workers} process{'es' * (workers > 1)}" +
             (f"; set {count + 1} is the candidate's own choices" if base is not None else ""))
    evaluate_all(results, evaluator, workers, progress, inputs)

    try:
        kept, held, open_rows = rank(results[0], results[1:])
    finally:
        write_csv(out, search, results)
    progress(f"wrote {out}: {len(results)} sets, the committed choices first")
    return kept, held, open_rows, results


# Figures of one bias node, such as charge_us.VB, which the CSV keeps beside the rows.
NODE_FIGURES = ("charge_us.",)


def _columns(figures):
    """The worst figure of each row and bias node, then each figure over every corner that has no limit."""
    found = rows(figures)
    nodes = {}
    for figure in figures:
        if figure.name.startswith(NODE_FIGURES) and figure.limit != NO_LIMIT:
            nodes.setdefault(figure.name, []).append(figure)
    found.update({name: moccii_predict.worst(items) for name, items in nodes.items()})
    for figure in figures:
        if figure.corner == moccii_loop.EVERY_CORNER and "/" not in figure.name and figure.name not in found:
            found[figure.name] = figure
    return found


def figureless(figures):
    """Each row that lacks a figure somewhere: its worst figure among the others and the count without.

    A bandwidth whose output never leaves its 3 dB band has no figure at
    that corner, and the row's worst is then NaN, which hides the corners
    that do leave it.
    """
    found = {}
    for figure in figures:
        if "." in figure.name or "/" in figure.name or figure.limit == NO_LIMIT:
            continue
        found.setdefault(figure.name, []).append(figure)
    gaps = {}
    for name, items in found.items():
        numbers = [item for item in items if not math.isnan(item.value)]
        if len(numbers) < len(items):
            best = moccii_predict.worst(numbers).value if numbers else math.nan
            gaps[name] = (best, len(items) - len(numbers))
    return gaps


def write_csv(path, search, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names, gap_names = [], []
    for result in results:
        for name in _columns(result.figures or []):
            if name not in names:
                names.append(name)
        for name in figureless(result.figures or []):
            if name not in gap_names:
                gap_names.append(name)
    gap_columns = [f"{name}:{part}" for name in gap_names for part in ("worst_with_figure", "points_without_figure")]
    keys = [bound.key for bound in search.bounds]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["set", "status", "score", "rows_without_figure", "score_of_the_rest", "lost", "error",
                         *keys, *names, *gap_columns, *[f"{name}:corner" for name in names]])
        for result in results:
            worst = _columns(result.figures or [])
            gaps = figureless(result.figures or [])
            corners = [worst[name].corner if name in worst else "" for name in names]
            gap_values = []
            for name in gap_names:
                best, count = gaps.get(name, (None, 0))
                gap_values += ["" if best is None else f"{best:.6g}", count]
            writer.writerow([result.index, result.status or "not ranked", f"{result.score:.6g}",
                             *(("", "") if math.isinf(result.key[0]) else (-result.key[0], f"{result.key[1]:.6g}")),
                             " ".join(result.lost), result.error,
                             *[result.drawn.get(key, "") for key in keys],
                             *[f"{worst[name].value:.6g}" if name in worst else "" for name in names],
                             *gap_values, *corners])
    return path
