# ============================================================================
# test_response.py              Tests of the corner and peaking extractor
# ============================================================================

import math

import numpy as np
import pytest

from helpers import CASES, edit_line, figures, write_ac
from vantune.response import ResponseError, attenuation_db, corner, f3db_hz, peaking_db
from vantune.wrdata import read_wrdata

SWEEP = np.logspace(4, 8, 801)
BUTTERWORTH_Q = 1.0 / math.sqrt(2.0)


def low_pass(frequency, corner_hz, q):
    x = frequency / corner_hz
    return 1.0 / (1.0 - x**2 + 1j * x / q)


def high_pass(frequency, corner_hz, q):
    x = frequency / corner_hz
    return -(x**2) / (1.0 - x**2 + 1j * x / q)


BUTTERWORTH    = low_pass(SWEEP, 1.6e6, BUTTERWORTH_Q)
HIGH_PASS      = high_pass(SWEEP, 1.6e6, BUTTERWORTH_Q)
SHORT_SWEEP    = np.logspace(4, 6, 201)
SHORT_LOW_PASS = low_pass(SHORT_SWEEP, 1.6e6, BUTTERWORTH_Q)
INFINITE_END   = np.append(SWEEP[:-1], math.inf)


# ----------------------------------------------------------------------------
# Known responses
# ----------------------------------------------------------------------------

def test_butterworth_corner():
    result = corner(SWEEP, low_pass(SWEEP, 1.6e6, BUTTERWORTH_Q))
    assert result.f3db_hz == pytest.approx(1.6e6, rel=1e-3)
    assert result.peak_db == 0.0


def test_q_of_one():
    # x^4 - x^2 + 1 = 2 at the corner, so x^2 = (1 + sqrt 5)/2; peak |H|^2 = 4/3
    result = corner(SWEEP, low_pass(SWEEP, 1.6e6, 1.0))
    assert result.f3db_hz == pytest.approx(2.035231e6, rel=1e-3)
    assert result.peak_db == pytest.approx(1.249387, abs=2e-3)


def test_half_frequency_gives_half_corner():
    full = f3db_hz(SWEEP, low_pass(SWEEP, 1.6e6, BUTTERWORTH_Q))
    half = f3db_hz(SWEEP, low_pass(SWEEP, 0.8e6, BUTTERWORTH_Q))
    assert half / full == pytest.approx(0.5, rel=1e-3)


def test_magnitude_and_sign_do_not_matter():
    response = low_pass(SWEEP, 1.6e6, 1.0)
    expected = corner(SWEEP, response)
    assert corner(SWEEP, np.abs(response)) == expected
    assert corner(SWEEP, -response) == expected
    assert corner(SWEEP, np.conj(response)) == expected


def test_interpolation_in_log_frequency_and_db():
    # 0 dB at 10 Hz and -6.02 dB at 100 Hz cross -3.01 dB at sqrt(10 * 100)
    assert f3db_hz([1.0, 10.0, 100.0], [1.0, 1.0, 0.5]) == pytest.approx(31.6227766, rel=1e-9)
    assert f3db_hz([1.0, 10.0, 100.0], [1.0, 0.9, 0.1]) == pytest.approx(12.8759951, rel=1e-8)


def test_reference_is_the_lowest_frequency():
    # a gain of 2 moves the -3 dB level to 1.414
    assert f3db_hz([1.0, 10.0, 100.0], [2.0, 2.0, 1.0]) == pytest.approx(31.6227766, rel=1e-9)


@pytest.mark.parametrize(
    "magnitude, expected",
    [
        ([1.0, 1.0, 0.5, 1.0, 0.2], 31.6227766),
        ([1.0, 1.0, 0.2, 1.0, 0.5], 16.4186815),
    ],
)
def test_first_crossing_is_taken(magnitude, expected):
    frequency = [1.0, 10.0, 100.0, 1000.0, 10000.0]
    assert f3db_hz(frequency, magnitude) == pytest.approx(expected, rel=1e-8)


@pytest.mark.parametrize(
    "bumps",
    [(1.0, 2.0), (2.0, 1.0)],
)
def test_peaking_takes_the_highest_bump(bumps):
    first, second = (10.0 ** (level / 20.0) for level in bumps)
    magnitude = [1.0, first, 1.0, second, 1.0, 0.1]
    frequency = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    assert peaking_db(frequency, magnitude) == pytest.approx(2.0, abs=1e-9)


def test_peaking_is_never_negative():
    assert peaking_db([1.0, 2.0, 3.0], [1.0, 0.5, 0.25]) == 0.0


def test_rc_case_from_ngspice():
    # first-order corner relative to |H(100 kHz)|: x^2 = 1 + 2 x0^2
    data = read_wrdata(CASES / "rc_lowpass_ac.txt")
    result = corner(data.scale, data.vector("h"))
    assert result.f3db_hz == pytest.approx(1.597820e6, rel=5e-4)
    assert result.peak_db == 0.0


# ----------------------------------------------------------------------------
# Refused responses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "extract, frequency, response, match",
    [
        pytest.param(f3db_hz, SWEEP,                HIGH_PASS,             "no corner",                    id="high_pass_has_no_corner"),
        pytest.param(f3db_hz, SHORT_SWEEP,          SHORT_LOW_PASS,        "no corner",                    id="sweep_ending_before_corner"),
        pytest.param(corner,  SWEEP[::-1],          BUTTERWORTH[::-1],     "ascending",                    id="descending_frequency"),
        pytest.param(f3db_hz, [1.0, 2.0, 2.0, 3.0], [1.0, 1.0, 0.5, 0.1], "ascending at point 2",         id="repeated_frequency"),
        pytest.param(corner,  INFINITE_END,         BUTTERWORTH,           "frequency is not finite",      id="non_finite_frequency"),
        pytest.param(corner,  [1.0, 2.0, 3.0],      [0.0, 1.0, 0.1],       "zero at the lowest frequency", id="zero_reference"),
        pytest.param(corner,  [0.0, 2.0, 3.0],      [1.0, 1.0, 0.1],       "not positive",                 id="zero_frequency"),
        pytest.param(f3db_hz, [1.0, 2.0, 3.0],      [1.0, 1.0, 0.0],       "interpolated",                 id="zero_magnitude_at_crossing"),
        pytest.param(corner,  SWEEP,                BUTTERWORTH[:-1],      "equal length",                 id="length_mismatch"),
    ],
)
def test_refused_response(extract, frequency, response, match):
    with pytest.raises(ResponseError, match=match):
        extract(frequency, response)


@pytest.mark.parametrize("points", [0, 1, 2])
def test_too_few_points(points):
    with pytest.raises(ResponseError, match="at least 3"):
        corner(SWEEP[:points], low_pass(SWEEP[:points], 1e4, BUTTERWORTH_Q))


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_response(bad):
    response = BUTTERWORTH.copy()
    response[400] = bad
    with pytest.raises(ResponseError, match="response is not finite at point 400"):
        corner(SWEEP, response)


# ----------------------------------------------------------------------------
# Loss at a multiple of the corner
# ----------------------------------------------------------------------------

def third_order(frequency, corner_hz):
    x = 1j * frequency / corner_hz
    return 1.0 / ((1.0 + x) * (1.0 + x + x**2))


def test_loss_of_third_order_butterworth():
    # |H(2 f0)|^2 = 1 / (1 + 2^6), so the loss is 10 log10(65) = 18.129 dB
    response = third_order(SWEEP, 1.6e6)
    assert f3db_hz(SWEEP, response) == pytest.approx(1.6e6, rel=1e-3)
    assert attenuation_db(SWEEP, response, 3.2e6) == pytest.approx(18.129, abs=0.01)


def test_loss_of_second_order_butterworth():
    # 10 log10(1 + 2^4) = 12.304 dB
    assert attenuation_db(SWEEP, BUTTERWORTH, 3.2e6) == pytest.approx(12.304, abs=0.01)


def test_loss_outside_the_sweep_is_refused():
    with pytest.raises(ResponseError, match="outside the sweep"):
        attenuation_db(SHORT_SWEEP, SHORT_LOW_PASS, 3.2e6)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_on_ngspice_case(run):
    status, out, err = run(["response", str(CASES / "rc_lowpass_ac.txt"), "rc"])
    assert status == 0 and err == ""
    assert list(figures(out)) == ["f3db_rc_mhz", "peak_rc_db"]
    assert figures(out)["f3db_rc_mhz"] == pytest.approx(1.597820, rel=5e-4)
    assert figures(out)["peak_rc_db"] == 0.0


def test_command_reports_megahertz_and_peaking(tmp_path, run):
    path = write_ac(tmp_path / "q1.txt", SWEEP, low_pass(SWEEP, 1.6e6, 1.0), "h")
    status, out, _ = run(["response", str(path), "code100"])
    assert status == 0
    values = figures(out)
    assert values["f3db_code100_mhz"] == pytest.approx(2.035231, rel=1e-3)
    assert values["peak_code100_db"] == pytest.approx(1.249387, abs=2e-3)


def test_command_prints_loss_at_twice_the_corner(tmp_path, run):
    path = write_ac(tmp_path / "third.txt", SWEEP, third_order(SWEEP, 1.6e6), "h")
    status, out, _ = run(["response", str(path), "1000", "--loss-at", "2"])
    assert status == 0
    assert figures(out)["loss_1000_db"] == pytest.approx(18.129, abs=0.01)


def test_command_garbled_file(tmp_path, refused):
    path = write_ac(tmp_path / "q1.txt", SWEEP, low_pass(SWEEP, 1.6e6, 1.0), "h")
    edit_line(path, 300, "0", "O")
    err = refused(["response", str(path), "rc"])
    assert str(path) in err and "line 301" in err


def test_command_missing_file(tmp_path, refused):
    assert "absent.txt" in refused(["response", str(tmp_path / "absent.txt"), "rc"])


def test_command_high_pass_prints_nothing(tmp_path, refused):
    path = write_ac(tmp_path / "hp.txt", SWEEP, HIGH_PASS, "h")
    assert "no corner" in refused(["response", str(path), "rc"])


def test_command_refuses_transient_file(refused):
    assert "frequency" in refused(["response", str(CASES / "rc_lowpass_tran.txt"), "rc"])


def test_command_refuses_real_vector(tmp_path, refused):
    path = tmp_path / "mag.txt"
    path.write_text(" frequency       m\n 1e3 1.0\n 1e4 0.9\n 1e5 0.1\n")
    assert "complex" in refused(["response", str(path), "rc"])


def test_command_refuses_bad_label(refused):
    assert "label" in refused(["response", str(CASES / "rc_lowpass_ac.txt"), "a b"])
