# ---------------------------------------------------------------------------
# test_ac.py  figures of the ac bench and the noise bench's units
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from macro_conveyor import ac, spice
from macro_conveyor.post import PostError

ROOT = Path(__file__).resolve().parents[1]

# The sweep of benches/ac.sp, 1 kHz to 10 GHz at 20 points a decade.
FREQUENCY = np.logspace(3, 10, 141)

# Straight interpolation in dB over log frequency at 20 points a decade is
# within 0.25 % of the true crossing on these responses, and the sampled
# maximum within 0.015 dB of the true peak.
BANDWIDTH_TOLERANCE = 5e-3
PEAK_TOLERANCE      = 0.02

# The -3 dB point of a single pole, as a fraction of the pole.
SINGLE_POLE_DROP = math.sqrt(10 ** (ac.BAND_DB / 10) - 1)

BOLTZMANN = 1.380649e-23


def single_pole(pole):
    return np.abs(1 / (1 + 1j * FREQUENCY / pole))


def second_order(natural, quality):
    s = 1j * FREQUENCY / natural
    return np.abs(1 / (1 + s / quality + s * s))


def flat():
    """A response that never leaves its band."""
    return np.ones(len(FREQUENCY))


def rising(zero=100e6):
    """A zero and no pole, so the response rises out of its band and never falls."""
    return np.abs(1 + 1j * FREQUENCY / zero)


def rise_then_fall(rise_db):
    """Flat to 1 MHz, up by RISE_DB at 10 MHz, down to -10 dB at 100 MHz.

    Straight in dB over log frequency between knots on the sweep's points.
    """
    knots_hz = [1e3, 1e6, 10e6, 100e6, 10e9]
    knots_db = [0.0, 0.0, rise_db, -10.0, -60.0]
    return 10 ** (np.interp(np.log10(FREQUENCY), np.log10(knots_hz), knots_db) / 20)


def vectors(zp, zm1=None, zm2=None):
    return {"gm_zp": 10e-6 * zp,
            "gm_zm1": 10e-6 * (zp if zm1 is None else zm1),
            "gm_zm2": 10e-6 * (zp if zm2 is None else zm2)}


def write(folder, columns):
    rows = np.column_stack([FREQUENCY] + [columns[name] for name in ac.AC_VECTORS])
    text = " ".join(("frequency",) + ac.AC_VECTORS) + "\n"
    text += "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    (folder / ac.AC_FILE).write_text(text)


# ---------------------------------------------------------------------------
# Bandwidth and peaking
# ---------------------------------------------------------------------------

def test_single_pole_gives_its_pole_and_no_peaking():
    pole = 63e6
    assert ac.bandwidth(FREQUENCY, single_pole(pole), "zp") == pytest.approx(pole * SINGLE_POLE_DROP,
                                                                          rel=BANDWIDTH_TOLERANCE)
    assert ac.peaking(FREQUENCY, single_pole(pole), "zp") == 0.0


def test_second_order_with_q_of_one_gives_its_peak_and_band_by_hand():
    # |H|² = 1 / ((1 - x)² + x/Q²) with x = (f/f0)². The peak is Q/sqrt(1 - 1/(4Q²))
    # at x = 1 - 1/(2Q²), and |H|² = 10^(-0.3) at the positive root of
    # x² - (2 - 1/Q²)·x + 1 - 10^0.3 = 0.
    natural, quality = 40e6, 1.0
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    middle = 2 - 1 / quality ** 2
    x = (middle + math.sqrt(middle ** 2 - 4 * (1 - 10 ** (ac.BAND_DB / 10)))) / 2
    response = second_order(natural, quality)
    assert peak == pytest.approx(1.2494, abs=1e-4)
    assert ac.peaking(FREQUENCY, response, "zp") == pytest.approx(peak, abs=PEAK_TOLERANCE)
    assert ac.bandwidth(FREQUENCY, response, "zp") == pytest.approx(natural * math.sqrt(x),
                                                                    rel=BANDWIDTH_TOLERANCE)


def test_peak_above_the_band_does_not_hide_the_edge():
    # 2 dB up at 10 MHz, down to -10 dB at 100 MHz, then up by feedthrough
    # to +20 dB at 10 GHz. Straight in dB over log frequency between knots on
    # the sweep's points, so the crossing at 10^(7 + 5/12) Hz is exact.
    knots_hz = [1e3, 1e6, 10e6, 100e6, 10e9]
    knots_db = [0.0, 0.0, 2.0, -10.0, 20.0]
    level = np.interp(np.log10(FREQUENCY), np.log10(knots_hz), knots_db)
    response = 10 ** (level / 20)
    assert ac.bandwidth(FREQUENCY, response, "zp") == pytest.approx(10 ** (7 + 5 / 12), rel=1e-9)
    assert ac.peaking(FREQUENCY, response, "zp") == pytest.approx(20.0, abs=PEAK_TOLERANCE)


def test_dip_before_a_peak_ends_the_band():
    # 4 dB down at 2 MHz, 2 dB up at 10 MHz. The band ends in the dip, at
    # -3 dB on the way down, 1.682 MHz by the same straight line.
    knots_hz = [1e3, 1e6, 2e6, 10e6, 1e9]
    knots_db = [0.0, 0.0, -4.0, 2.0, -20.0]
    level = np.interp(np.log10(FREQUENCY), np.log10(knots_hz), knots_db)
    response = 10 ** (level / 20)
    assert ac.bandwidth(FREQUENCY, response, "zp") == pytest.approx(10 ** (6 + 0.75 * math.log10(2)), rel=1e-9)
    assert ac.peaking(FREQUENCY, response, "zp") == pytest.approx(2.0, abs=PEAK_TOLERANCE)


@pytest.mark.parametrize("share, holds", [(1.01, True), (0.99, False)], ids=["just_past", "just_under"])
def test_bandwidth_just_past_and_just_under_50_mhz(share, holds):
    pole = share * 50e6 / SINGLE_POLE_DROP
    figures, failures = ac.ac_figures(FREQUENCY, vectors(single_pole(pole)))
    assert not failures
    for name in ("bw_zp_mhz", "bw_zm1_mhz", "bw_zm2_mhz"):
        assert (figures[name] >= 50) is holds


@pytest.mark.parametrize("order", [(60e6, 80e6, 100e6), (100e6, 80e6, 60e6)], ids=["zp_worst", "zm2_worst"])
def test_unequal_bandwidths_give_their_spread_and_worst(order):
    bands = [pole * SINGLE_POLE_DROP / 1e6 for pole in order]
    figures, failures = ac.ac_figures(FREQUENCY, vectors(*(single_pole(pole) for pole in order)))
    assert not failures
    printed = [figures["bw_zp_mhz"], figures["bw_zm1_mhz"], figures["bw_zm2_mhz"]]
    assert printed == pytest.approx(bands, rel=BANDWIDTH_TOLERANCE)
    assert int(np.argmin(printed)) == int(np.argmin(bands))
    assert figures["bw_spread_pct"] == pytest.approx((100 - 60) / 60 * 100, rel=2 * BANDWIDTH_TOLERANCE)


@pytest.mark.parametrize("peaked", ["zp", "zm2"])
def test_peaking_is_the_largest_of_the_outputs(peaked):
    quality = 2.0
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    flat, ringing = single_pole(80e6), second_order(60e6, quality)
    columns = vectors(ringing, zm2=flat) if peaked == "zp" else vectors(flat, zm2=ringing)
    figures, _ = ac.ac_figures(FREQUENCY, columns)
    assert figures["peak_db"] == pytest.approx(peak, abs=PEAK_TOLERANCE)


def test_response_that_never_leaves_its_band_fails_by_name():
    with pytest.raises(PostError, match="ZM1 never leaves 3 dB"):
        ac.bandwidth(FREQUENCY, flat(), "zm1")
    figures, failures = ac.ac_figures(FREQUENCY, vectors(single_pole(80e6), zm1=flat()))
    assert len(failures) == 1 and "ZM1" in failures[0]
    assert "bw_zm1_mhz" not in figures and "bw_spread_pct" not in figures


# ---------------------------------------------------------------------------
# Passband against first fall
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rise_db, ends_at_rise", [(3.01, True), (2.99, False)], ids=["just_past", "just_under"])
def test_rise_just_past_3_db_ends_the_passband_and_just_under_does_not(rise_db, ends_at_rise):
    # The rise reaches 3 dB at 10^(6 + 3/rise_db) Hz, and the fall from
    # rise_db at 10 MHz to -10 dB at 100 MHz reaches -3 dB at
    # 10^(7 + (rise_db + 3)/(rise_db + 10)) Hz, both exact on these knots.
    response = rise_then_fall(rise_db)
    at_rise = 10 ** (6 + 3 / rise_db)
    at_fall = 10 ** (7 + (rise_db + 3) / (rise_db + 10))
    expected = at_rise if ends_at_rise else at_fall
    assert ac.bandwidth(FREQUENCY, response, "zp") == pytest.approx(expected, rel=1e-9)
    assert ac.first_fall(FREQUENCY, response, "zp") == pytest.approx(at_fall, rel=1e-9)


def test_zero_ends_the_passband_where_the_response_is_3_db_up():
    # |1 + jf/f0| reaches 3 dB at f0·sqrt(10^0.3 - 1), close to f0.
    zero = 1e6
    expected = zero * SINGLE_POLE_DROP
    assert ac.bandwidth(FREQUENCY, rising(zero), "zp") == pytest.approx(expected, rel=BANDWIDTH_TOLERANCE)
    assert ac.first_fall(FREQUENCY, rising(zero), "zp") is None


def test_bench_prints_the_first_fall_beside_the_passband():
    columns = vectors(rise_then_fall(6.0), zm1=single_pole(80e6), zm2=rising(1e6))
    figures, failures = ac.ac_figures(FREQUENCY, columns)
    assert not failures
    assert figures["bw_zp_mhz"] == pytest.approx(10 ** (6 + 3 / 6.0) / 1e6, rel=1e-9)
    assert figures["fall_zp_mhz"] == pytest.approx(10 ** (7 + 9 / 16) / 1e6, rel=1e-9)
    assert figures["fall_zm1_mhz"] == pytest.approx(figures["bw_zm1_mhz"], rel=1e-12)
    assert "fall_zm2_mhz" not in figures
    bands = [figures["bw_zp_mhz"], figures["bw_zm1_mhz"], figures["bw_zm2_mhz"]]
    assert figures["bw_spread_pct"] == pytest.approx((max(bands) - min(bands)) / min(bands) * 100, rel=1e-12)


@pytest.mark.parametrize("value", [np.nan, np.inf], ids=["nan", "infinite"])
def test_response_with_a_value_that_is_not_finite_fails(value):
    # Past its edge the passband would read a NaN as inside the band.
    response = single_pole(80e6)
    response[70] = value
    with pytest.raises(PostError, match="ZM2 holds a value that is not a finite number"):
        ac.passband(FREQUENCY, response, "zm2")
    with pytest.raises(PostError, match="ZM2 holds a value that is not a finite number"):
        ac.ac_figures(FREQUENCY, vectors(single_pole(80e6), zm2=response))


@pytest.mark.parametrize("frequency, message", [
    (FREQUENCY[1:], "not at 1000 Hz"),
    (FREQUENCY[::-1], "not a rising sweep"),
    (FREQUENCY[:1], "fewer than 2"),
], ids=["late_start", "falling", "single_point"])
def test_garbled_sweep_fails(frequency, message):
    with pytest.raises(PostError, match=message):
        ac.ac_figures(frequency, vectors(single_pole(80e6)[:len(frequency)]))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path, vectors(single_pole(80e6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ac.main([]) == 0
    printed = spice.parse_values(capsys.readouterr().out)
    assert sorted(printed) == ["bw_spread_pct", "bw_zm1_mhz", "bw_zm2_mhz", "bw_zp_mhz",
                               "fall_zm1_mhz", "fall_zm2_mhz", "fall_zp_mhz", "peak_db"]
    assert printed["bw_zp_mhz"] == pytest.approx(80 * SINGLE_POLE_DROP, rel=BANDWIDTH_TOLERANCE)


def test_command_names_the_output_that_never_leaves_its_band_and_keeps_the_others(tmp_path, monkeypatch, capsys):
    write(tmp_path, vectors(single_pole(80e6), zm1=flat()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ac.main([]) == 0
    output = capsys.readouterr()
    assert "ZM1 never leaves 3 dB" in output.err
    assert "bw_zm1_mhz" not in output.out and "bw_spread_pct" not in output.out
    assert "bw_zp_mhz = " in output.out and "bw_zm2_mhz = " in output.out


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ac.main([]) == 1
    output = capsys.readouterr()
    assert "does not exist" in output.err and output.out == ""


def test_garbled_data_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / ac.AC_FILE).write_text("frequency gm_zp gm_zm1 gm_zm2\n1e3 1e-5 x 1e-5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ac.main([]) == 1
    output = capsys.readouterr()
    assert "not a number" in output.err and output.out == ""


def test_output_without_current_fails_the_bench_beside_one_that_never_leaves_its_band(tmp_path, monkeypatch,
                                                                                      capsys):
    columns = vectors(single_pole(80e6), zm1=flat())
    columns["gm_zp"][0] = 0.0
    write(tmp_path, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ac.main([]) == 1
    output = capsys.readouterr()
    assert "ZP carries no current" in output.err and "note:" not in output.err and output.out == ""


# ---------------------------------------------------------------------------
# Noise bench
# ---------------------------------------------------------------------------

def test_noise_bench_reads_a_resistor_into_zp_in_pa_per_root_hz(tmp_path):
    # The bench with a lone 1 kOhm from ZP to ground in place of the cell. Its
    # noise current into the ZP source is sqrt(4kT/R) at 27 C.
    resistance = 1e3
    deck = (ROOT / "benches" / "noise.sp").read_text()
    dut = "Xdut  vdd 0 ibias y x zp zm1 zm2 moccii\n"
    assert deck.count(dut) == 1
    deck = deck.replace(dut, f".param vdd = 1.8\n.temp 27\n"
                             f"Rdut  zp    0      {resistance:g}\n"
                             f"Rbias ibias 0      10k\n")
    values = spice.parse_values(spice.run(deck, tmp_path / "run"))
    hand = math.sqrt(4 * BOLTZMANN * (27 + 273.15) / resistance) * 1e12
    assert hand == pytest.approx(4.0714, rel=1e-4)
    assert values["in_zp_pa"] == pytest.approx(hand, rel=1e-4)
