# ---------------------------------------------------------------------------
# test_post.py  figures of the dc and startup benches
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from macro_conveyor import post

SWEEP = np.round(np.arange(-0.3, 0.3001, 0.005) + 0.9, 6)


def vectors(zp, zm1=None, zm2=None, x=None):
    return {"v(x)": SWEEP if x is None else x, "i(vzp)": zp,
            "i(vzm1)": -zp if zm1 is None else zm1, "i(vzm2)": -zp if zm2 is None else zm2}


def write(tmp_path, name, header, rows):
    path = tmp_path / name
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


# ---------------------------------------------------------------------------
# Line fits
# ---------------------------------------------------------------------------

def test_exact_line_gives_its_slope_and_no_nonlinearity():
    zp = 10e-6 * (SWEEP - 0.9) + 1e-7
    figures = post.dc_figures(SWEEP, vectors(zp))
    assert figures["gm_zp_us"] == pytest.approx(10.0, rel=1e-9)
    assert figures["gm_zm1_us"] == pytest.approx(-10.0, rel=1e-9)
    assert figures["nonlin_zp_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_yx"] == pytest.approx(1.0, rel=1e-9)
    assert figures["vos_mv"] == pytest.approx(0.0, abs=1e-9)


def test_known_bow_gives_its_nonlinearity_by_hand():
    # I = g·y + a·y² over y = +-0.3 V. The line fit to a parabola over a
    # symmetric sweep is g·y + a·<y²>; the largest deviation is at the ends,
    # a·(0.09 - <y²>), and the full scale is g·0.3.
    offset = SWEEP - 0.9
    g, a = 10e-6, 2e-6
    zp = g * offset + a * offset ** 2
    mean_square = float(np.mean(offset ** 2))
    hand = a * (0.09 - mean_square) / (g * 0.3) * 100
    figures = post.dc_figures(SWEEP, vectors(zp))
    assert figures["nonlin_zp_pct"] == pytest.approx(hand, rel=1e-6)
    assert figures["gm_zp_us"] == pytest.approx(10.0, rel=1e-6)


def test_offset_and_gain_keep_their_sense():
    x = 0.99 * SWEEP + 0.009 + 0.002
    figures = post.dc_figures(SWEEP, vectors(10e-6 * SWEEP, x=x))
    assert figures["gain_yx"] == pytest.approx(0.99, rel=1e-9)
    assert figures["vos_mv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("bow, holds", [(0.999, True), (1.001, False)], ids=["just_inside", "just_past"])
def test_nonlinearity_just_inside_and_just_past_half_a_percent(bow, holds):
    offset = SWEEP - 0.9
    mean_square = float(np.mean(offset ** 2))
    g = 10e-6
    a = bow * 0.005 * g * 0.3 / (0.09 - mean_square)
    figures = post.dc_figures(SWEEP, vectors(g * offset + a * offset ** 2))
    assert (figures["nonlin_zp_pct"] <= 0.5) is holds


def test_outputs_are_fitted_each_on_their_own():
    offset = SWEEP - 0.9
    figures = post.dc_figures(SWEEP, vectors(10e-6 * offset, zm1=-9e-6 * offset, zm2=-11e-6 * offset))
    assert figures["gm_zm1_us"] == pytest.approx(-9.0)
    assert figures["gm_zm2_us"] == pytest.approx(-11.0)
    swapped = post.dc_figures(SWEEP, vectors(10e-6 * offset, zm1=-11e-6 * offset, zm2=-9e-6 * offset))
    assert swapped["gm_zm1_us"] == pytest.approx(-11.0)
    assert swapped["gm_zm2_us"] == pytest.approx(-9.0)


def test_flat_output_has_no_nonlinearity_figure():
    with pytest.raises(post.PostError, match="does not move with Y"):
        post.dc_figures(SWEEP, vectors(np.zeros(len(SWEEP))))


@pytest.mark.parametrize("sweep, message", [
    (SWEEP[:4], "fewer than 5"),
    (SWEEP[::-1], "not a rising sweep"),
    (SWEEP[:-1], "no middle point"),
], ids=["short", "falling", "even"])
def test_garbled_sweep_fails(sweep, message):
    with pytest.raises(post.PostError, match=message):
        post.dc_figures(sweep, vectors(np.linspace(0, 1e-6, len(sweep)), x=sweep))


# ---------------------------------------------------------------------------
# Startup
# ---------------------------------------------------------------------------

def test_settle_time_of_a_known_decay():
    # |V(X) - V(Y)| = 0.5 V·exp(-(t - 1 us)/1 us) falls under 5 mV at ln(100) us after the ramp.
    time = np.linspace(0, 20e-6, 20001)
    error = 0.5 * np.exp(-np.maximum(time - 1e-6, 0) / 1e-6)
    assert post.settle_time(time, 0.9 + error, np.full(len(time), 0.9)) * 1e6 == pytest.approx(np.log(100), rel=1e-3)


def test_never_settling_fails_by_name():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(post.PostError, match="never settles within 5 mV"):
        post.settle_time(time, np.full(len(time), 1.8), np.full(len(time), 0.9))


def test_settled_throughout_gives_zero():
    time = np.linspace(0, 20e-6, 201)
    assert post.settle_time(time, np.full(len(time), 0.9), np.full(len(time), 0.9)) == 0.0


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_dc_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    zp = 10e-6 * (SWEEP - 0.9)
    rows = np.column_stack([SWEEP, SWEEP, zp, -zp, -zp])
    write(tmp_path, post.DC_FILE, ["v-sweep"] + list(post.DC_VECTORS), rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dc"]) == 0
    printed = capsys.readouterr().out
    for name in ("gain_yx", "vos_mv", "gm_zp_us", "gm_zm1_us", "gm_zm2_us", "nonlin_zp_pct"):
        assert f"{name} = " in printed


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dc"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_garbled_data_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / post.DC_FILE).write_text("v-sweep v(x) i(vzp) i(vzm1) i(vzm2)\n0.6 0.6 x 1 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dc"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert post.main(["ac"]) == 2


def test_figure_that_is_not_finite_fails_the_bench(capsys):
    assert post.print_figures({"gm_zp_us": 10.1, "nonlin_zp_pct": math.nan}) == 1
    output = capsys.readouterr()
    assert "nonlin_zp_pct is not a finite number" in output.err
    assert "gm_zp_us = 10.1" in output.out and "nonlin_zp_pct =" not in output.out
