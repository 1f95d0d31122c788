# ---------------------------------------------------------------------------
# ac.py  bandwidths and peaking of the ac bench
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from macro_conveyor import spice
from macro_conveyor.post import PostError, print_figures

AC_FILE    = "ac.txt"
AC_VECTORS = ("gm_zp", "gm_zm1", "gm_zm2")
OUTPUTS    = (("zp", "gm_zp"), ("zm1", "gm_zm1"), ("zm2", "gm_zm2"))

# The reference point of every response and the band around it.
REFERENCE_HZ = 1e3
BAND_DB      = 3.0


# ---------------------------------------------------------------------------
# Responses
# ---------------------------------------------------------------------------

def _check_sweep(frequency):
    """The sweep as an array; it must rise from 1 kHz."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2:
        raise PostError(f"the sweep has {len(frequency)} points, fewer than 2")
    if not (frequency > 0).all() or not (np.diff(frequency) > 0).all():
        raise PostError("the sweep is not a rising sweep of positive frequencies")
    if not math.isclose(frequency[0], REFERENCE_HZ, rel_tol=1e-6):
        raise PostError(f"the sweep starts at {frequency[0]:g} Hz, not at {REFERENCE_HZ:g} Hz")
    return frequency


def _levels(frequency, magnitude, name):
    """Frequency axis and magnitude in dB against the 1 kHz value."""
    frequency = _check_sweep(frequency)
    magnitude = np.abs(np.asarray(magnitude, dtype=float))
    if len(magnitude) != len(frequency):
        raise PostError(f"{name.upper()} has {len(magnitude)} points on a sweep of {len(frequency)}")
    if not np.isfinite(magnitude).all():
        raise PostError(f"{name.upper()} holds a value that is not a finite number")
    if magnitude[0] == 0:
        raise PostError(f"{name.upper()} carries no current at {REFERENCE_HZ:g} Hz")

    # A point that carries no current lies infinitely far below the band.
    with np.errstate(divide="ignore"):
        return frequency, 20 * np.log10(magnitude / magnitude[0])


def _crossing(frequency, level, after, edge):
    """Frequency at which the level reaches EDGE between point AFTER and the one before it.

    Straight in dB over log frequency between the two points.
    """
    before = after - 1
    fraction = (edge - level[before]) / (level[after] - level[before])
    step = math.log(frequency[after] / frequency[before])
    return float(frequency[before] * math.exp(fraction * step))


def passband(frequency, magnitude, name):
    """End of the 3 dB passband, None when the response never leaves it.

    The end is the lowest frequency at which the response leaves the band
    from 3 dB under to 3 dB over its 1 kHz value, whichever edge it meets
    first, as the bandwidth rows of the specification read it.
    """
    frequency, level = _levels(frequency, magnitude, name)
    outside = np.nonzero(np.abs(level) >= BAND_DB)[0]
    if not outside.size:
        return None
    after = int(outside[0])
    edge = BAND_DB if level[after] > 0 else -BAND_DB
    return _crossing(frequency, level, after, edge)


def first_fall(frequency, magnitude, name):
    """Lowest frequency at which the response lies 3 dB under its 1 kHz value, None if it never does.

    A rise before the fall does not end it, so this is not the passband. It
    is printed beside the passband and gates nothing.
    """
    frequency, level = _levels(frequency, magnitude, name)
    below = np.nonzero(level <= -BAND_DB)[0]
    if not below.size:
        return None
    return _crossing(frequency, level, int(below[0]), -BAND_DB)


def never_leaves(frequency, name):
    return (f"{name.upper()} never leaves {BAND_DB:g} dB of its {REFERENCE_HZ:g} Hz value "
            f"up to {np.asarray(frequency, dtype=float)[-1] / 1e6:g} MHz")


def bandwidth(frequency, magnitude, name):
    """The end of the 3 dB passband; a response that never leaves the band fails."""
    found = passband(frequency, magnitude, name)
    if found is None:
        raise PostError(never_leaves(frequency, name))
    return found


def peaking(frequency, magnitude, name):
    """Largest rise of the response above its 1 kHz value in dB, 0 when it never rises."""
    level = _levels(frequency, magnitude, name)[1]
    return max(0.0, float(level.max()))


def ac_figures(frequency, vectors):
    """Figures of the ac bench, and a message for each output that never leaves its band.

    A garbled response raises, so that only a measured absence of an end is
    left to the messages. The first fall of each output is printed as
    fall_*_mhz where it exists, and gates nothing.
    """
    _check_sweep(frequency)
    figures = {}
    failures = []
    for name, vector in OUTPUTS:
        found = passband(frequency, vectors[vector], name)
        if found is None:
            failures.append(never_leaves(frequency, name))
        else:
            figures[f"bw_{name}_mhz"] = found / 1e6
        fall = first_fall(frequency, vectors[vector], name)
        if fall is not None:
            figures[f"fall_{name}_mhz"] = fall / 1e6

    # The spread needs every passband.
    if not failures:
        bandwidths = [figures[f"bw_{name}_mhz"] for name, _ in OUTPUTS]
        figures["bw_spread_pct"] = (max(bandwidths) - min(bandwidths)) / min(bandwidths) * 100

    figures["peak_db"] = max(peaking(frequency, vectors[vector], name) for name, vector in OUTPUTS)
    return figures, failures


# ---------------------------------------------------------------------------
# Command line of the bench
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: ac_post.py", file=sys.stderr)
        return 2
    try:
        frequency, vectors = spice.read_columns(Path(os.environ.get("SIGNOFF_DIR", ".")) / AC_FILE, AC_VECTORS)
        figures, failures = ac_figures(frequency, vectors)
    except (spice.SpiceError, PostError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # An output that never leaves its band is a measured miss, not a failed
    # run: its bandwidth is left unprinted, so that sign-off fails that row
    # alone and keeps the bandwidths of the other outputs.
    for failure in failures:
        print(f"note: {failure}, so its bandwidth is not printed", file=sys.stderr)
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
