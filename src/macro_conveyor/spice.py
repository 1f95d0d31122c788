# ---------------------------------------------------------------------------
# spice.py  ngspice runs, their folders and their output
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import threading
from pathlib import Path

from macro_conveyor import kit

DECK_NAME = "deck.sp"
LOG_NAME  = "run.log"

# A run that takes longer than this has hung; it fails, it never passes.
HANG_SECONDS = 1800

_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|could not find|"
                      r"no such vector|unknown (subckt|model)", re.IGNORECASE)
_VALUE   = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    """An ngspice run failed, or its output cannot be read."""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(deck, folder, on_line=None, init=kit.SIMULATOR_INIT):
    """Runs DECK in FOLDER with one ngspice thread; returns the log text.

    ON_LINE, when given, is called with each line of output as it comes.
    INIT holds the lines of the run's .spiceinit.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK_NAME).write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # HOME points at the run folder so that no user's .spiceinit is read.
    environment = {"PATH": str(Path(ngspice).parent) + ":/usr/bin:/bin", "HOME": str(folder.resolve())}
    process = subprocess.Popen([ngspice, "-b", DECK_NAME], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, env=environment)
    hung = threading.Event()

    def stop():
        hung.set()
        process.kill()

    watchdog = threading.Timer(HANG_SECONDS, stop)
    watchdog.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if on_line is not None:
                on_line(line.rstrip("\n"))
        returncode = process.wait()
    finally:
        watchdog.cancel()
        if process.poll() is None:
            process.kill()
            process.wait()
    log = "".join(lines)
    (folder / LOG_NAME).write_text(log)

    if hung.is_set():
        raise SpiceError(f"{folder}: ngspice did not finish in {HANG_SECONDS} s")
    if returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {returncode}; see {folder / LOG_NAME}")
    for line in log.splitlines():
        if _FAILURE.search(line):
            raise SpiceError(f"{folder}: ngspice reported '{line.strip()}'; see {folder / LOG_NAME}")
    return log


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def parse_values(text, where="output"):
    """Every 'name = number' line of TEXT as a dict; a garbled value fails."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError as error:
            raise SpiceError(f"{where}: {name} = {number} is not a number") from error
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {name} = {number} is not a finite number")
        if name in values:
            raise SpiceError(f"{where}: {name} is printed twice")
        values[name] = value
    return values


def read_columns(path, names):
    """Rows of a wrdata file with a single scale and vector names.

    Returns the scale column and each named vector as lists of floats. Every
    repeated header must equal the first, and every row must be complete.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{path} is empty")
    header = lines[0]
    if header[1:] != list(names):
        raise SpiceError(f"{path}: columns {header[1:]} are not the expected {list(names)}")
    columns = [[] for _ in range(len(header))]
    for number, fields in enumerate(lines[1:], start=2):
        if fields == header:
            continue
        if len(fields) != len(header):
            raise SpiceError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SpiceError(f"{path}: line {number} holds a field that is not a number") from error
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}: line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if not columns[0]:
        raise SpiceError(f"{path} holds no rows")
    return columns[0], dict(zip(names, columns[1:]))
