# ---------------------------------------------------------------------------
# spec.py  corners and rows of a locked limits file
# ---------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from macro_conveyor import kit

# Kit names of the limits file, mapped to the installed kit.
KITS = {"sky130": kit.KIT_NAME}


class SpecError(Exception):
    """A limits file is missing, unreadable or lacks a row the flow needs."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: int
    cap: str = "typical"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool


@dataclass
class Specification:
    path: Path
    kit_name: str
    corners: tuple
    rows: dict

    def row(self, name):
        if name not in self.rows:
            raise SpecError(f"{self.path}: the specification has no row {name}")
        return self.rows[name]

    def typical(self):
        """The corner of process tt."""
        for corner in self.corners:
            if corner.process == "tt":
                return corner
        raise SpecError(f"{self.path}: no corner of process tt")

    def limit(self, name, side):
        """The row's min or max; a row without that side fails."""
        value = getattr(self.row(name), side)
        if value is None:
            raise SpecError(f"{self.path}: row {name} has no {side[:3]}")
        return value


def _number(table, key, where, required=True):
    if key not in table:
        if required:
            raise SpecError(f"{where}: {key} is missing")
        return None
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not readable TOML ({error})") from error


def _rows(data, path):
    rows = {}
    for table in data.get("spec", []):
        if not isinstance(table.get("name"), str):
            raise SpecError(f"{path}: a spec row has no name")
        where = f"{path}: row {table['name']}"
        rows[table["name"]] = Row(table["name"], str(table.get("figure", "")),
                                  _number(table, "min", where, required=False),
                                  _number(table, "max", where, required=False),
                                  str(table.get("unit", "")), bool(table.get("stretch", False)))
    return rows


def own_rows(path):
    """The [[spec]] rows of a sign-off configuration, by name."""
    return _rows(_read(path), Path(path))


def load(path):
    path = Path(path)
    data = _read(path)

    name = data.get("kit")
    if name not in KITS:
        raise SpecError(f"{path}: kit {name!r} is not one this flow uses; expected one of {', '.join(KITS)}")
    kit_name = KITS[name]

    corners = []
    for index, table in enumerate(data.get("corner", []), start=1):
        where = f"{path}: corner {index}"
        if not isinstance(table.get("name"), str) or not isinstance(table.get("process"), str):
            raise SpecError(f"{where}: name or process is missing")
        temperature = _number(table, "temp", where)
        corner = Corner(table["name"], table["process"], _number(table, "vdd", where), int(temperature),
                        str(table.get("cap", "typical")))
        kit.pair_name(corner.process, corner.temperature)
        corners.append(corner)
    if not corners:
        raise SpecError(f"{path}: no corner is given")
    return Specification(path, kit_name, tuple(corners), _rows(data, path))
