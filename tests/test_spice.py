# ---------------------------------------------------------------------------
# test_spice.py  ngspice runs and the reading of their output
# ---------------------------------------------------------------------------

import pytest

from macro_conveyor import spice

DIVIDER = """* divider
V1 top 0 1.8
R1 top mid 1k
R2 mid 0 1k
.control
op
let middle = v(mid)
print middle
echo "finished divider"
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_run_returns_the_log_and_streams_each_line(tmp_path):
    lines = []
    log = spice.run(DIVIDER, tmp_path / "run", lines.append)
    assert spice.parse_values(log)["middle"] == pytest.approx(0.9)
    assert "finished divider" in lines
    assert (tmp_path / "run" / spice.LOG_NAME).read_text() == log


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path / "run")


def test_unknown_subcircuit_fails(tmp_path):
    deck = DIVIDER.replace("R2 mid 0 1k", "X2 mid 0 no_such_cell")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run")


def test_missing_vector_fails(tmp_path):
    deck = DIVIDER.replace("let middle = v(mid)", "let middle = v(nowhere)")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run")


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------

def test_values_are_read_by_name():
    assert spice.parse_values("gain = 2.5e+01\nnoise line\nphase = -1.2\n") == {"gain": 25.0, "phase": -1.2}


def test_garbled_value_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_values("gain = 2.5x\n")


def test_value_that_is_not_finite_fails():
    with pytest.raises(spice.SpiceError, match="not a finite number"):
        spice.parse_values("gain = nan\n")


def test_value_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.parse_values("gain = 1\ngain = 2\n")


# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "columns.txt"
    path.write_text(text)
    return path


def test_columns_skip_repeated_headers(tmp_path):
    path = write(tmp_path, " v-sweep a b\n 0 1 2\n 1 3 4\n v-sweep a b\n 0 5 6\n")
    scale, vectors = spice.read_columns(path, ["a", "b"])
    assert scale == [0, 1, 0]
    assert vectors == {"a": [1, 3, 5], "b": [2, 4, 6]}


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.read_columns(tmp_path / "none.txt", ["a"])


def test_other_columns_fail(tmp_path):
    path = write(tmp_path, " v-sweep a c\n 0 1 2\n")
    with pytest.raises(spice.SpiceError, match="not the expected"):
        spice.read_columns(path, ["a", "b"])


@pytest.mark.parametrize("text, message", [
    (" v-sweep a b\n 0 1 2\n 1 3\n",   "line 3 has 2 fields"),
    (" v-sweep a b\n 0 1 x\n",          "not a number"),
    (" v-sweep a b\n 0 1 inf\n",        "not finite"),
    (" v-sweep a b\n",                   "no rows"),
    ("",                                 "is empty"),
], ids=["incomplete_row", "no_number", "not_finite", "no_rows", "empty"])
def test_garbled_columns_fail(tmp_path, text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_columns(write(tmp_path, text), ["a", "b"])
