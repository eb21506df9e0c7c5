# ============================================================================
# test_loop.py                  Tests of the phase and gain margin extractors
# ============================================================================

import math

import numpy as np
import pytest

from helpers import CASES, edit_line, figure, write_ac
from vantune.cli import main
from vantune.loop import LoopError, gain_margin_db, phase_margin_deg, worst

SWEEP = np.logspace(3, 10, 701)
DC_GAIN = 1000.0
FIRST_POLE = 100e3
SECOND_POLE = 100e6


def loop_gain(frequency, poles, dc_gain=DC_GAIN):
    gain = np.full(np.shape(frequency), dc_gain, dtype=complex)
    for pole in poles:
        gain = gain / (1.0 + 1j * np.asarray(frequency) / pole)
    return gain


def two_pole_crossover_hz(dc_gain, first, second):
    # (1 + u/p1^2)(1 + u/p2^2) = A0^2 solved for u = f^2
    a = 1.0 / (first * second) ** 2
    b = 1.0 / first**2 + 1.0 / second**2
    c = 1.0 - dc_gain**2
    return math.sqrt((-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a))


def two_pole_margin_deg(dc_gain, first, second):
    crossover = two_pole_crossover_hz(dc_gain, first, second)
    return 180.0 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def write_loop_gain(path, frequency, gain):
    return write_ac(path, frequency, gain, "t")


TWO_POLES       = loop_gain(SWEEP, [FIRST_POLE, SECOND_POLE])
ONE_POLE        = loop_gain(SWEEP, [FIRST_POLE])
SHORT_SWEEP     = np.logspace(3, 7, 401)
SHORT_TWO_POLES = loop_gain(SHORT_SWEEP, [FIRST_POLE, SECOND_POLE])
NAN_END         = np.append(SWEEP[:-1], math.nan)


# ----------------------------------------------------------------------------
# Known loops
# ----------------------------------------------------------------------------

def test_single_pole():
    # crossover at fp * sqrt(A0^2 - 1), where the phase is -atan(sqrt(A0^2 - 1))
    expected = 90.0 + math.degrees(math.atan(1.0 / math.sqrt(DC_GAIN**2 - 1.0)))
    margin = phase_margin_deg(SWEEP, loop_gain(SWEEP, [FIRST_POLE]))
    assert expected == pytest.approx(90.0573, abs=1e-4)
    assert margin == pytest.approx(expected, abs=1e-3)


def test_two_poles():
    expected = two_pole_margin_deg(DC_GAIN, FIRST_POLE, SECOND_POLE)
    crossover = two_pole_crossover_hz(DC_GAIN, FIRST_POLE, SECOND_POLE)
    assert crossover == pytest.approx(78.6151e6, rel=1e-5)
    assert expected == pytest.approx(51.9002, abs=1e-4)
    margin = phase_margin_deg(SWEEP, loop_gain(SWEEP, [FIRST_POLE, SECOND_POLE]))
    assert margin == pytest.approx(expected, abs=5e-3)


def test_halved_second_pole():
    full = phase_margin_deg(SWEEP, loop_gain(SWEEP, [FIRST_POLE, SECOND_POLE]))
    half = phase_margin_deg(SWEEP, loop_gain(SWEEP, [FIRST_POLE, SECOND_POLE / 2.0]))
    expected = two_pole_margin_deg(DC_GAIN, FIRST_POLE, SECOND_POLE / 2.0)
    assert expected == pytest.approx(38.7600, abs=1e-4)
    assert half == pytest.approx(expected, abs=5e-3)
    assert full - half == pytest.approx(13.1402, abs=5e-3)


def test_three_poles_give_a_negative_margin():
    # Three equal poles reach -180 deg at f = sqrt(3) p, where |T| is still 125.
    # Crossover is at sqrt(99) p.
    expected = 180.0 - 3.0 * math.degrees(math.atan(math.sqrt(99.0)))
    margin = phase_margin_deg(SWEEP, loop_gain(SWEEP, [1e6, 1e6, 1e6]))
    assert expected == pytest.approx(-72.7825, abs=1e-4)
    assert margin == pytest.approx(expected, abs=5e-3)


def test_interpolation_in_log_frequency_and_db():
    # +20 dB at 10 Hz and -20 dB at 100 Hz cross at sqrt(10 * 100), halfway in log f
    frequency = [1.0, 10.0, 100.0]
    phase = np.radians([0.0, -90.0, -170.0])
    gain = np.array([100.0, 10.0, 0.1]) * np.exp(1j * phase)
    assert phase_margin_deg(frequency, gain) == pytest.approx(50.0, abs=1e-9)

    # -40 dB at 100 Hz moves the crossing a third of the way
    gain = np.array([100.0, 10.0, 0.01]) * np.exp(1j * phase)
    assert phase_margin_deg(frequency, gain) == pytest.approx(180.0 - 90.0 - 80.0 / 3.0, abs=1e-9)


def test_first_crossover_is_taken():
    frequency = [1.0, 10.0, 100.0, 1000.0, 10000.0]
    phase = np.radians([0.0, -30.0, -60.0, -90.0, -120.0])
    gain = np.array([10.0, 10.0, 0.1, 10.0, 0.1]) * np.exp(1j * phase)
    assert phase_margin_deg(frequency, gain) == pytest.approx(135.0, abs=1e-9)


def test_phase_is_unwrapped_past_minus_180():
    # -170 deg, then -190 deg, which np.angle gives as +170 deg
    frequency = [1.0, 10.0, 100.0]
    phase = np.radians([0.0, -170.0, -190.0])
    gain = np.array([100.0, 10.0, 0.1]) * np.exp(1j * phase)
    assert phase_margin_deg(frequency, gain) == pytest.approx(0.0, abs=1e-9)


def test_crossover_on_a_point():
    frequency = [1.0, 10.0, 100.0]
    gain = np.array([10.0, 1.0, 0.1]) * np.exp(1j * np.radians([0.0, -100.0, -150.0]))
    assert phase_margin_deg(frequency, gain) == pytest.approx(80.0, abs=1e-9)


def test_lists_are_accepted():
    gain = loop_gain(SWEEP, [FIRST_POLE, SECOND_POLE])
    assert phase_margin_deg(list(SWEEP), list(gain)) == phase_margin_deg(SWEEP, gain)


# ----------------------------------------------------------------------------
# Refused loops
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "frequency, gain, match",
    [
        pytest.param(SWEEP,                -TWO_POLES,             "sign is wrong",           id="inverted_sign"),
        pytest.param(SHORT_SWEEP,          SHORT_TWO_POLES,        "no crossover",            id="sweep_ending_before_crossover"),
        pytest.param(SWEEP[::-1],          TWO_POLES[::-1],        "ascending",               id="descending_frequency"),
        pytest.param([1.0, 2.0, 2.0, 3.0], [10.0, 5.0, 2.0, 0.1], "ascending at point 2",    id="repeated_frequency"),
        pytest.param(NAN_END,              ONE_POLE,               "frequency is not finite", id="non_finite_frequency"),
        pytest.param([0.0, 2.0, 3.0],      [10.0, 5.0, 0.1],       "not positive",            id="zero_frequency"),
        pytest.param([1.0, 2.0, 3.0],      [10.0, 5.0, 0.0],       "interpolated",            id="zero_gain_at_crossover"),
        pytest.param(SWEEP,                ONE_POLE[:-1],          "equal length",            id="length_mismatch"),
        pytest.param(SWEEP + 0j,           ONE_POLE,               "real",                    id="complex_frequency"),
    ],
)
def test_refused_loop(frequency, gain, match):
    with pytest.raises(LoopError, match=match):
        phase_margin_deg(frequency, gain)


@pytest.mark.parametrize("start_deg", [95.0, -95.0])
def test_low_frequency_phase_beyond_90_refused(start_deg):
    gain = TWO_POLES * np.exp(1j * math.radians(start_deg))
    with pytest.raises(LoopError, match="sign is wrong"):
        phase_margin_deg(SWEEP, gain)


@pytest.mark.parametrize("start", [1.0, 0.5])
def test_no_gain_at_lowest_frequency(start):
    with pytest.raises(LoopError, match="lowest frequency"):
        phase_margin_deg([1.0, 10.0, 100.0], [start, 0.5 * start, 0.1 * start])


@pytest.mark.parametrize("points", [0, 1, 2])
def test_too_few_points(points):
    with pytest.raises(LoopError, match="at least 3"):
        phase_margin_deg(SWEEP[:points], loop_gain(SWEEP[:points], [FIRST_POLE]))


@pytest.mark.parametrize("bad", [math.nan, math.inf, complex(1.0, math.nan)])
def test_non_finite_loop_gain(bad):
    gain = TWO_POLES.copy()
    gain[400] = bad
    with pytest.raises(LoopError, match="loop gain is not finite at point 400"):
        phase_margin_deg(SWEEP, gain)


# ----------------------------------------------------------------------------
# Loops opened with a positive loop left closed
# ----------------------------------------------------------------------------

def inverted_loop_gain(frequency, first, second, dc_gain=DC_GAIN):
    """A0 / ((jf/p1 - 1)(1 + jf/p2)): -A0 at DC, one right-half-plane pole."""
    frequency = np.asarray(frequency)
    return dc_gain / ((1j * frequency / first - 1.0) * (1.0 + 1j * frequency / second))


def test_inverted_start_margin():
    # phase is -180 + atan(f/p1) - atan(f/p2); |T| crosses as for two poles
    crossover = two_pole_crossover_hz(DC_GAIN, FIRST_POLE, SECOND_POLE)
    expected = math.degrees(math.atan(crossover / FIRST_POLE) - math.atan(crossover / SECOND_POLE))
    gain = inverted_loop_gain(SWEEP, FIRST_POLE, SECOND_POLE)
    margin = phase_margin_deg(SWEEP, gain, inverted_start=True)
    assert margin == pytest.approx(expected, abs=2e-3)
    assert margin != pytest.approx(two_pole_margin_deg(DC_GAIN, FIRST_POLE, SECOND_POLE), abs=0.05)


@pytest.mark.parametrize("offset_deg", [2.0, -2.0])
def test_inverted_start_on_either_side_of_180(offset_deg):
    # -178 and -182 degrees at the start; the second is wrapped to +178 by angle()
    gain = inverted_loop_gain(SWEEP, FIRST_POLE, SECOND_POLE)
    reference = phase_margin_deg(SWEEP, gain, inverted_start=True)
    shifted = gain * np.exp(1j * math.radians(offset_deg))
    assert phase_margin_deg(SWEEP, shifted, inverted_start=True) == pytest.approx(
        reference + offset_deg, abs=2e-3
    )


def test_inverted_start_needs_the_flag():
    with pytest.raises(LoopError, match="expected 0"):
        phase_margin_deg(SWEEP, inverted_loop_gain(SWEEP, FIRST_POLE, SECOND_POLE))


def test_flag_refuses_an_ordinary_loop():
    with pytest.raises(LoopError, match="expected -180"):
        phase_margin_deg(SWEEP, TWO_POLES, inverted_start=True)


def test_cli_inverted_start(tmp_path, run):
    gain = inverted_loop_gain(SWEEP, FIRST_POLE, SECOND_POLE)
    path = write_loop_gain(tmp_path / "oa1dm0", SWEEP, gain)
    status, out, err = run(["margin", "pm", str(path), "--inverted-start"])
    assert status == 0, err
    expected = phase_margin_deg(SWEEP, gain, True)
    assert figure(out, "pm") == pytest.approx(expected, abs=1e-3)

    status, out, err = run(["margin", "pm", str(path)])
    assert status != 0 and out == "" and "expected 0" in err


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("margins", [[45.0, 60.0], [60.0, 45.0]])
def test_worst_takes_the_lowest(margins):
    assert worst(margins) == 45.0


@pytest.mark.parametrize("margins", [[-10.0, 30.0, 5.0], [30.0, 5.0, -10.0]])
def test_worst_keeps_a_negative_margin(margins):
    assert worst(margins) == -10.0


def test_worst_of_one():
    assert worst([51.9]) == 51.9


def test_worst_of_nothing():
    with pytest.raises(LoopError, match="no margins"):
        worst([])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_worst_refuses_non_finite(bad):
    with pytest.raises(LoopError, match="margin 1"):
        worst([45.0, bad, 60.0])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_single_file(tmp_path, run):
    path = write_loop_gain(tmp_path / "tt.txt", SWEEP, TWO_POLES)
    status, out, err = run(["margin", "pm_stage1_deg", str(path)])
    assert status == 0 and err == ""
    assert figure(out, "pm_stage1_deg") == pytest.approx(51.9002, abs=5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_command_prints_the_worst_file(tmp_path, run, order):
    full = write_loop_gain(tmp_path / "tt.txt", SWEEP, TWO_POLES)
    slow = loop_gain(SWEEP, [FIRST_POLE, SECOND_POLE / 2.0])
    half = write_loop_gain(tmp_path / "ss.txt", SWEEP, slow)
    files = [str(full), str(half)][::order]
    status, out, err = run(["margin", "pm_deg", *files])
    assert status == 0 and err == ""
    assert figure(out, "pm_deg") == pytest.approx(38.7600, abs=5e-3)


def test_command_keeps_a_negative_margin(tmp_path, run):
    good = write_loop_gain(tmp_path / "tt.txt", SWEEP, TWO_POLES)
    bad = write_loop_gain(tmp_path / "ff.txt", SWEEP, loop_gain(SWEEP, [1e6, 1e6, 1e6]))
    status, out, _ = run(["margin", "pm_deg", str(good), str(bad)])
    assert status == 0
    assert figure(out, "pm_deg") == pytest.approx(-72.7825, abs=5e-3)


def test_command_garbled_file(tmp_path, refused):
    good = write_loop_gain(tmp_path / "tt.txt", SWEEP, TWO_POLES)
    path = write_loop_gain(tmp_path / "ss.txt", SWEEP, TWO_POLES)
    edit_line(path, 300, "e", "E-")
    err = refused(["margin", "pm_deg", str(good), str(path)])
    assert str(path) in err and "line 301" in err


def test_command_missing_file(tmp_path, refused):
    good = write_loop_gain(tmp_path / "tt.txt", SWEEP, TWO_POLES)
    assert "absent.txt" in refused(["margin", "pm_deg", str(good), str(tmp_path / "absent.txt")])


def test_command_inverted_probe_names_the_file(tmp_path, refused):
    good = write_loop_gain(tmp_path / "tt.txt", SWEEP, TWO_POLES)
    path = write_loop_gain(tmp_path / "ff.txt", SWEEP, -TWO_POLES)
    err = refused(["margin", "pm_deg", str(good), str(path)])
    assert str(path) in err and "sign is wrong" in err


def test_command_sweep_ending_before_crossover(tmp_path, refused):
    path = write_loop_gain(tmp_path / "short.txt", SHORT_SWEEP, SHORT_TWO_POLES)
    assert "no crossover" in refused(["margin", "pm_deg", str(path)])


def test_command_refuses_transient_file(refused):
    assert "frequency" in refused(["margin", "pm_deg", str(CASES / "rc_lowpass_tran.txt")])


def test_command_refuses_real_vector(tmp_path, refused):
    path = tmp_path / "mag.txt"
    path.write_text(" frequency       t\n 1e3 100.0\n 1e4 10.0\n 1e5 0.1\n")
    assert "complex" in refused(["margin", "pm_deg", str(path)])


def test_command_refuses_two_vectors(tmp_path, refused):
    path = tmp_path / "two.txt"
    path.write_text(
        " frequency       t               t               m              \n"
        " 1e3 100.0 0.0 1.0\n 1e4 10.0 -1.0 1.0\n 1e5 0.1 -0.1 1.0\n"
    )
    assert "2 vectors" in refused(["margin", "pm_deg", str(path)])


def test_command_refuses_bad_name(tmp_path, refused):
    path = write_loop_gain(tmp_path / "tt.txt", SWEEP, TWO_POLES)
    assert "9pm" in refused(["margin", "9pm", str(path)])


def test_command_needs_a_file(capsys):
    with pytest.raises(SystemExit) as caught:
        main(["margin", "pm_deg"])
    assert caught.value.code != 0
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# Gain margin of known loops
# ----------------------------------------------------------------------------

THREE_POLE = 1e6


def three_pole_margin_db(dc_gain):
    # A0 / (1 + jf/p)^3 reaches -180 deg at sqrt(3) p, where |T| is A0 / 8
    return 20.0 * math.log10(8.0 / dc_gain)


def inverted_three_pole_loop_gain(frequency, dc_gain=DC_GAIN):
    return inverted_loop_gain(frequency, FIRST_POLE, SECOND_POLE) / (
        1.0 + 1j * np.asarray(frequency) / SECOND_POLE
    )


def points(phase_deg, magnitude):
    frequency = 10.0 ** np.arange(len(phase_deg))
    return frequency, np.asarray(magnitude) * np.exp(1j * np.radians(phase_deg))


@pytest.mark.parametrize("dc_gain, expected", [(4.0, 6.0206), (2.0, 12.0412)])
def test_three_poles_gain_margin(dc_gain, expected):
    assert three_pole_margin_db(dc_gain) == pytest.approx(expected, abs=1e-4)
    margin = gain_margin_db(SWEEP, loop_gain(SWEEP, [THREE_POLE] * 3, dc_gain))
    assert margin == pytest.approx(expected, abs=2e-3)


def test_inverted_start_gain_margin():
    # phase -180 + atan(f/p1) - 2 atan(f/p2) is back at -180 where
    # f^2 = p2^2 (1 - 2 p1/p2)
    crossing = SECOND_POLE * math.sqrt(1.0 - 2.0 * FIRST_POLE / SECOND_POLE)
    magnitude = DC_GAIN / (
        math.sqrt(1.0 + (crossing / FIRST_POLE) ** 2) * (1.0 + (crossing / SECOND_POLE) ** 2)
    )
    expected = -20.0 * math.log10(magnitude)
    assert expected == pytest.approx(6.0032, abs=1e-4)
    gain = inverted_three_pole_loop_gain(SWEEP)
    assert gain_margin_db(SWEEP, gain, inverted_start=True) == pytest.approx(expected, abs=2e-3)


def test_inverted_start_is_not_a_crossing():
    # Two poles only come back to -180 deg at infinite frequency.
    gain = inverted_loop_gain(SWEEP, FIRST_POLE, SECOND_POLE)
    with pytest.raises(LoopError, match="does not cross -180"):
        gain_margin_db(SWEEP, gain, inverted_start=True)


@pytest.mark.parametrize("offset_deg", [2.0, -2.0])
def test_inverted_start_either_side_of_the_axis(offset_deg):
    # -182 deg starts just past the axis, so the phase crosses it below crossover
    gain = inverted_three_pole_loop_gain(SWEEP) * np.exp(1j * math.radians(offset_deg))
    margin = gain_margin_db(SWEEP, gain, inverted_start=True)
    assert 4.0 < margin < 8.0


def test_gain_margin_needs_the_flag():
    with pytest.raises(LoopError, match="expected 0"):
        gain_margin_db(SWEEP, inverted_three_pole_loop_gain(SWEEP))


def test_gain_margin_interpolation_in_log_frequency():
    # -20 dB at -170 deg and -40 dB at -190 deg cross halfway, at -30 dB
    frequency, gain = points([0.0, -90.0, -170.0, -190.0], [100.0, 10.0, 0.1, 0.01])
    assert gain_margin_db(frequency, gain) == pytest.approx(30.0, abs=1e-9)

    # -200 deg moves the crossing a third of the way
    frequency, gain = points([0.0, -90.0, -170.0, -200.0], [100.0, 10.0, 0.1, 0.01])
    assert gain_margin_db(frequency, gain) == pytest.approx(20.0 + 20.0 / 3.0, abs=1e-9)


def test_gain_margin_crossing_on_a_point():
    frequency, gain = points([0.0, -90.0, -180.0, -200.0], [100.0, 10.0, 0.2, 0.01])
    assert gain_margin_db(frequency, gain) == pytest.approx(-20.0 * math.log10(0.2), abs=1e-9)


def test_gain_margin_crossing_in_the_crossover_step():
    # crossover halfway from 10 Hz to 100 Hz, the axis at 90/110 of the way
    frequency, gain = points([0.0, -90.0, -200.0, -220.0], [100.0, 10.0, 0.1, 0.01])
    assert gain_margin_db(frequency, gain) == pytest.approx(40.0 * 90.0 / 110.0 - 20.0, abs=1e-9)


@pytest.mark.parametrize(
    "magnitude",
    [[100.0, 10.0, 0.3, 0.3, 0.1, 0.1], [100.0, 10.0, 0.1, 0.1, 0.3, 0.3]],
    ids=["largest_first", "largest_last"],
)
def test_gain_margin_takes_the_largest_crossing(magnitude):
    frequency, gain = points([0.0, -90.0, -170.0, -190.0, -170.0, -190.0], magnitude)
    assert gain_margin_db(frequency, gain) == pytest.approx(-20.0 * math.log10(0.3), abs=1e-9)


# ----------------------------------------------------------------------------
# Gain margin refused
# ----------------------------------------------------------------------------

THREE_POLES       = loop_gain(SWEEP, [THREE_POLE] * 3, 4.0)
BEFORE_CROSSING   = np.logspace(3, 6.2, 321)
SHORT_THREE_POLES = loop_gain(BEFORE_CROSSING, [THREE_POLE] * 3, 4.0)


@pytest.mark.parametrize(
    "frequency, gain, match",
    [
        pytest.param(SWEEP,           TWO_POLES,                          "does not cross -180",     id="two_poles"),
        pytest.param(BEFORE_CROSSING, SHORT_THREE_POLES,                  "does not cross -180",     id="sweep_ending_before_crossing"),
        pytest.param(SWEEP,           loop_gain(SWEEP, [1e6] * 3),        "does not cross -180",     id="crossing_below_crossover"),
        pytest.param(*points([0.0, -175.0, -190.0, -200.0], [100.0, 10.0, 0.1, 0.01]),
                                                                          "does not cross -180",     id="crossing_just_below_crossover"),
        pytest.param(*points([0.0, -90.0, -150.0, -180.0, -200.0], [100.0, 10.0, 0.5, 2.0, 0.1]),
                                                                          "risen past 1",            id="gain_back_above_1"),
        pytest.param(SWEEP,           -THREE_POLES,                       "sign is wrong",           id="inverted_sign"),
        pytest.param(SWEEP[::-1],     THREE_POLES[::-1],                  "ascending",               id="descending_frequency"),
        pytest.param(NAN_END,         THREE_POLES,                        "frequency is not finite", id="non_finite_frequency"),
        pytest.param(SWEEP,           THREE_POLES[:-1],                   "equal length",            id="length_mismatch"),
        pytest.param(SWEEP + 0j,      THREE_POLES,                        "real",                    id="complex_frequency"),
        pytest.param(SWEEP[:2],       THREE_POLES[:2],                    "at least 3",              id="two_points"),
        pytest.param([1.0, 2.0, 3.0], [10.0, 0.5, 0.0],                   "phase is undefined",      id="zero_gain_above_crossover"),
        pytest.param([1.0, 2.0, 3.0], [10.0, 0.0, 0.1],                   "interpolated",            id="zero_gain_at_crossover"),
        pytest.param([1.0, 2.0, 3.0], [0.5, 0.2, 0.1],                    "lowest frequency",        id="no_gain"),
    ],
)
def test_gain_margin_refused(frequency, gain, match):
    with pytest.raises(LoopError, match=match):
        gain_margin_db(frequency, gain)


@pytest.mark.parametrize("bad", [math.nan, math.inf, complex(1.0, math.nan)])
def test_gain_margin_non_finite_loop_gain(bad):
    gain = THREE_POLES.copy()
    gain[400] = bad
    with pytest.raises(LoopError, match="loop gain is not finite at point 400"):
        gain_margin_db(SWEEP, gain)


# ----------------------------------------------------------------------------
# Gain margin command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_gain_margin_command_prints_the_worst_file(tmp_path, run, order):
    low = write_loop_gain(tmp_path / "ss.txt", SWEEP, THREE_POLES)
    high = write_loop_gain(tmp_path / "tt.txt", SWEEP, loop_gain(SWEEP, [THREE_POLE] * 3, 2.0))
    files = [str(low), str(high)][::order]
    status, out, err = run(["gain-margin", "gm_db", *files])
    assert status == 0 and err == ""
    assert figure(out, "gm_db") == pytest.approx(6.0206, abs=2e-3)


def test_gain_margin_command_inverted_start(tmp_path, run):
    path = write_loop_gain(tmp_path / "oa1dm0", SWEEP, inverted_three_pole_loop_gain(SWEEP))
    status, out, err = run(["gain-margin", "gm_db", str(path), "--inverted-start"])
    assert status == 0, err
    assert figure(out, "gm_db") == pytest.approx(6.0032, abs=2e-3)

    status, out, err = run(["gain-margin", "gm_db", str(path)])
    assert status != 0 and out == "" and "expected 0" in err


def test_gain_margin_command_no_crossing_names_the_file(tmp_path, refused):
    good = write_loop_gain(tmp_path / "tt.txt", SWEEP, THREE_POLES)
    path = write_loop_gain(tmp_path / "ff.txt", SWEEP, TWO_POLES)
    err = refused(["gain-margin", "gm_db", str(good), str(path)])
    assert str(path) in err and "does not cross -180" in err


def test_gain_margin_command_garbled_file(tmp_path, refused):
    good = write_loop_gain(tmp_path / "tt.txt", SWEEP, THREE_POLES)
    path = write_loop_gain(tmp_path / "ss.txt", SWEEP, THREE_POLES)
    edit_line(path, 300, "e", "E-")
    err = refused(["gain-margin", "gm_db", str(good), str(path)])
    assert str(path) in err and "line 301" in err


def test_gain_margin_command_missing_file(tmp_path, refused):
    good = write_loop_gain(tmp_path / "tt.txt", SWEEP, THREE_POLES)
    err = refused(["gain-margin", "gm_db", str(good), str(tmp_path / "absent.txt")])
    assert "absent.txt" in err


def test_gain_margin_command_refuses_bad_name(tmp_path, refused):
    path = write_loop_gain(tmp_path / "tt.txt", SWEEP, THREE_POLES)
    assert "9gm" in refused(["gain-margin", "9gm", str(path)])
