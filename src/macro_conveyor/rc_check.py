# ---------------------------------------------------------------------------
# rc_check.py  wire resistance against the capacitance extraction
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from macro_conveyor import ac, kit, post, spice

CORNER = ("tt", 1.8, 27)

# Magic's R and C netlist takes minutes a dc sweep in HSPICE compatibility
# mode and seconds without it, at the same operating point to ten digits,
# so this check runs ngspice in its own mode.
PLAIN_INIT = ("set ng_nomodcheck", "set num_threads=1")

# Largest change that wire resistance may make to a figure
TOLERANCES = {
    "idd_ua":          ("relative", 0.01),
    "gain_yx":         ("absolute", 0.001),
    "vos_mv":          ("absolute", 1.0),
    "gm_zp_us":        ("relative", 0.01),
    "gm_zm1_us":       ("relative", 0.01),
    "gm_zm2_us":       ("relative", 0.01),
    "nonlin_zp_pct":   ("absolute", 0.1),
    "nonlin_zm1_pct":  ("absolute", 0.1),
    "nonlin_zm2_pct":  ("absolute", 0.1),
    "bw_zp_mhz":       ("relative", 0.05),
    "bw_zm1_mhz":      ("relative", 0.05),
    "bw_zm2_mhz":      ("relative", 0.05),
    "peak_db":         ("absolute", 0.5),
}


BANDWIDTHS = ("bw_zp_mhz", "bw_zm1_mhz", "bw_zm2_mhz")


class CheckError(Exception):
    """A netlist or a bench is missing, or a run gives no figure."""


@dataclass
class Comparison:
    name: str
    capacitance: float      # figure on the C extraction
    resistance: float       # figure on the R and C extraction
    kind: str
    tolerance: float

    @property
    def change(self):
        if math.isnan(self.capacitance) and math.isnan(self.resistance):
            return 0.0
        if math.isnan(self.capacitance) or math.isnan(self.resistance):
            return math.inf
        difference = self.resistance - self.capacitance
        if self.kind == "relative":
            return abs(difference) / abs(self.capacitance) if self.capacitance else math.inf
        return abs(difference)

    @property
    def holds(self):
        return self.change <= self.tolerance


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(capacitance, resistance):
    """Each figure of TOLERANCES on both netlists; a figure missing on either side fails."""
    missing = [name for name in TOLERANCES if name not in capacitance or name not in resistance]
    if missing:
        raise CheckError(f"no figure {', '.join(missing)} on "
                         + " and ".join(side for side, figures in (("the C extraction", capacitance),
                                                                   ("the R and C extraction", resistance))
                                        if any(name not in figures for name in missing)))
    found = []
    for name, (kind, tolerance) in TOLERANCES.items():
        values = (capacitance[name], resistance[name])
        if any(math.isinf(value) for value in values):
            raise CheckError(f"{name} is {values[0]:g} on the C extraction and {values[1]:g} on the R and C one")
        found.append(Comparison(name, *values, kind, tolerance))
    return found


def read_listed(path, variant):
    """Figures of VARIANT listed as known misses, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 2)
        if len(words) < 3 or words[1] not in TOLERANCES:
            raise CheckError(f"{path}, line {number}: not 'VARIANT FIGURE reason' with a known figure")
        if words[0] == variant:
            listed[words[1]] = words[2]
    return listed


def verdicts(comparisons, listed):
    """(failures, listed misses): a listed figure that holds is a failure too, so the list stays true."""
    failures, misses = [], []
    for item in comparisons:
        if item.name in listed:
            (misses if not item.holds else failures).append(item.name)
        elif not item.holds:
            failures.append(item.name)
    return failures, misses


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def _body(path):
    """The bench deck from its first element line to .end, without its title."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith("*"))


def figures(netlist, benches, folder):
    """Figures of the dc and ac benches at the typical corner on NETLIST."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist} does not exist")
    process, vdd, temperature = CORNER
    header = [f"* rc check at {process}, {vdd} V, {temperature} C", kit.model_library(process),
              ".option seed=1 wnflag=1 klu", f".temp {temperature}", f".param vdd={vdd}",
              f".include {netlist.resolve()}"]
    found = {}
    for name, deck in benches.items():
        run = Path(folder) / name
        try:
            log = spice.run("\n".join(header + [_body(deck)]) + "\n", run, init=PLAIN_INIT)
            found.update(spice.parse_values(log, str(run)))
            if name == "dc":
                sweep, vectors = spice.read_columns(run / post.DC_FILE, post.DC_VECTORS)
                found.update(post.dc_figures(sweep, vectors))
            else:
                frequency, vectors = spice.read_columns(run / ac.AC_FILE, ac.AC_VECTORS)
                # An output that never leaves its band has no bandwidth on either netlist.
                values, _ = ac.ac_figures(frequency, vectors)
                found.update({name: math.nan for name in BANDWIDTHS})
                found.update(values)
        except (spice.SpiceError, post.PostError) as error:
            raise CheckError(str(error)) from None
    return found


def check(capacitance_netlist, resistance_netlist, variant, root, folder):
    """Comparisons of the C and the R and C extractions of the top cell."""
    root = Path(root)
    benches = {"dc": root / "benches" / variant / "dc.sp", "ac": root / "benches" / "ac.sp"}
    capacitance = figures(capacitance_netlist, benches, Path(folder) / "c")
    resistance = figures(resistance_netlist, benches, Path(folder) / "rc")
    return compare(capacitance, resistance)
