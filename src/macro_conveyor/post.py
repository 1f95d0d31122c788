# ---------------------------------------------------------------------------
# post.py  figures of the dc and startup benches from their data
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from macro_conveyor import spice

DC_FILE      = "dc.txt"
DC_VECTORS   = ("v(x)", "i(vzp)", "i(vzm1)", "i(vzm2)")
STARTUP_FILE = "startup.txt"

# The startup row's window and the end of the VDD ramp.
SETTLE_BAND = 5e-3
RAMP_END    = 1e-6

OUTPUTS = (("zp", "i(vzp)"), ("zm1", "i(vzm1)"), ("zm2", "i(vzm2)"))


class PostError(Exception):
    """A bench's data is missing, garbled or gives no figure."""


# ---------------------------------------------------------------------------
# Line fits
# ---------------------------------------------------------------------------

def fit(sweep, values):
    """Slope and intercept of the least-squares line of VALUES over SWEEP."""
    slope, intercept = np.polyfit(np.asarray(sweep, dtype=float), np.asarray(values, dtype=float), 1)
    return float(slope), float(intercept)


def nonlinearity(sweep, values, half_span):
    """Largest deviation from the best-fit line, in % of the line's value at HALF_SPAN.

    The line's value at half span is |slope|·HALF_SPAN, the full scale of the
    linearity rows.
    """
    slope, intercept = fit(sweep, values)
    full_scale = abs(slope) * half_span
    if full_scale == 0:
        raise PostError("the output does not move with Y, so it has no linearity figure")
    deviation = np.abs(np.asarray(values) - (intercept + slope * np.asarray(sweep)))
    return float(deviation.max() / full_scale * 100)


def _check_sweep(sweep):
    sweep = np.asarray(sweep, dtype=float)
    if len(sweep) < 5:
        raise PostError(f"the sweep has {len(sweep)} points, fewer than 5")
    steps = np.diff(sweep)
    if not (steps > 0).all() or np.abs(steps - steps[0]).max() > 1e-6 * max(1.0, abs(steps[0])):
        raise PostError("the sweep is not a rising sweep in equal steps")
    if len(sweep) % 2 == 0:
        raise PostError("the sweep has no middle point")
    return sweep


def dc_figures(sweep, vectors):
    """Figures of the dc bench from its Y sweep."""
    sweep = _check_sweep(sweep)
    middle = len(sweep) // 2
    half_span = (sweep[-1] - sweep[0]) / 2
    x = np.asarray(vectors["v(x)"], dtype=float)
    figures = {
        "gain_yx": float((x[middle + 1] - x[middle - 1]) / (sweep[middle + 1] - sweep[middle - 1])),
        "vos_mv":  float((x[middle] - sweep[middle]) * 1e3),
    }
    for name, vector in OUTPUTS:
        current = np.asarray(vectors[vector], dtype=float)
        figures[f"gm_{name}_us"] = fit(sweep, current)[0] * 1e6
        figures[f"nonlin_{name}_pct"] = nonlinearity(sweep, current, half_span)
    return figures


# ---------------------------------------------------------------------------
# Startup
# ---------------------------------------------------------------------------

def settle_time(time, x, y, band=SETTLE_BAND, ramp_end=RAMP_END):
    """Time after the ramp until |V(X) - V(Y)| stays within BAND for good."""
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(x, dtype=float) - np.asarray(y, dtype=float))
    if len(time) < 2 or not (np.diff(time) > 0).all():
        raise PostError("the transient has no rising time axis")
    if time[-1] <= ramp_end:
        raise PostError("the transient ends before the supply ramp does")
    if error[-1] > band:
        raise PostError(f"V(X) never settles within {band * 1e3:g} mV of V(Y): "
                        f"{error[-1] * 1e3:.3g} mV at {time[-1] * 1e6:g} us")
    outside = np.nonzero(error > band)[0]
    if not outside.size:
        return 0.0
    last = int(outside[-1])
    # The crossing back into the band, between the last point outside and the next
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, crossing - ramp_end)


# ---------------------------------------------------------------------------
# Command line of the benches
# ---------------------------------------------------------------------------

def _folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def print_figures(figures, failures=()):
    """Prints each finite figure as 'name = number' and every failure; returns the exit code of a bench.

    A bench that fails keeps its exit code 1 whatever it printed, so sign-off
    takes none of its figures.
    """
    failures = list(failures)
    for name, value in figures.items():
        if not math.isfinite(value):
            failures.append(f"{name} is not a finite number")
            continue
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("dc", "startup"):
        print("usage: post.py dc|startup", file=sys.stderr)
        return 2
    try:
        if argv[0] == "dc":
            sweep, vectors = spice.read_columns(_folder() / DC_FILE, DC_VECTORS)
            figures = dc_figures(sweep, vectors)
        else:
            time, vectors = spice.read_columns(_folder() / STARTUP_FILE, ("v(x)", "v(y)"))
            figures = {"settle_us": settle_time(time, vectors["v(x)"], vectors["v(y)"]) * 1e6}
    except (spice.SpiceError, PostError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
