# ============================================================================
# test_settle.py                Tests of the settling extractor
# ============================================================================

import math

import numpy as np
import pytest

from vantune.settle import SettleError, error_at, final_value, settling_time

TAU = 140e-9
START = 20e-9
WINDOW = 500e-9
BAND = 0.88e-3


def record(stop=3e-6, step=1e-9):
    return np.arange(0.0, stop + step / 2, step)


def exponential(time, size=0.25, final=0.5):
    """Final value before START, then an exponential of TAU towards it."""
    tail = size * np.exp(-(time - START) / TAU)
    return final + np.where(time < START, 0.0, tail)


def ringing(time, size=0.25, final=0.5):
    """Decaying cosine that crosses its final value many times."""
    after = np.clip(time - START, 0.0, None)
    return final + size * np.exp(-after / TAU) * np.cos(2 * math.pi * after / 200e-9)


# ----------------------------------------------------------------------------
# Known waveforms
# ----------------------------------------------------------------------------

def test_exponential_settles_at_tau_log_ratio():
    time = record()
    signal = exponential(time)
    final = final_value(time, signal, START, WINDOW, BAND / 10).value
    assert final == pytest.approx(0.5, abs=1e-8)

    # 0.25 V to 0.88 mV takes tau ln(0.25 / 0.88e-3) = 790.8 ns
    expected = TAU * math.log(0.25 / BAND)
    assert settling_time(time, signal, START, BAND, final) == pytest.approx(expected, rel=2e-3)


def test_halving_the_band_adds_tau_ln_2():
    time = record()
    signal = exponential(time)
    final = final_value(time, signal, START, WINDOW, BAND / 10).value
    wide = settling_time(time, signal, START, BAND, final)
    narrow = settling_time(time, signal, START, BAND / 2, final)
    assert narrow - wide == pytest.approx(TAU * math.log(2.0), rel=5e-3)


def test_negative_step_and_uneven_steps():
    fine = np.arange(0.0, 100e-9, 0.05e-9)
    coarse = np.arange(100e-9, 3e-6, 7e-9)
    time = np.concatenate((fine, coarse))
    signal = exponential(time, size=-0.25)
    final = final_value(time, signal, START, WINDOW, BAND / 10).value
    expected = TAU * math.log(0.25 / BAND)
    assert settling_time(time, signal, START, BAND, final) == pytest.approx(expected, rel=2e-3)


def test_ringing_takes_the_last_exit():
    time = record(step=0.1e-9)
    signal = ringing(time)
    final = final_value(time, signal, START, WINDOW, BAND / 10).value
    result = settling_time(time, signal, START, BAND, final)

    # the envelope reaches the band at 790.8 ns, the last peak inside it is later
    envelope = TAU * math.log(0.25 / BAND)
    assert envelope - 100e-9 < result < envelope
    after = time >= START + result + 1e-12
    assert np.all(np.abs(signal[after] - final) <= BAND)
    assert abs(np.interp(START + result, time, signal) - final) == pytest.approx(BAND, rel=1e-3)


def test_signal_always_inside_settles_at_once():
    time = record()
    signal = exponential(time, size=BAND / 2)
    final = final_value(time, signal, START, WINDOW, BAND / 10).value
    assert settling_time(time, signal, START, BAND, final) == 0.0


def test_final_value_of_a_ramp_in_the_window():
    # a ramp of 20 uV over the window has its mean and its spread at 10 uV
    time = record()
    signal = 0.5 + 20e-6 * np.clip((time - (time[-1] - WINDOW)) / WINDOW, 0.0, None)
    final = final_value(time, signal, START, WINDOW, BAND / 10)
    assert final.value == pytest.approx(0.5 + 10e-6, abs=1e-9)
    assert final.spread == pytest.approx(10e-6, rel=1e-3)


def test_error_at_a_time():
    time = record()
    signal = exponential(time)
    assert error_at(time, signal, START + TAU, 0.5) == pytest.approx(0.25 / math.e, rel=1e-4)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

def test_waveform_that_never_settles():
    time = record()
    signal = 0.5 + 1e-3 * np.sin(2 * math.pi * time / 300e-9)
    with pytest.raises(SettleError, match="not settled"):
        final_value(time, signal, START, WINDOW, BAND / 10)
    with pytest.raises(SettleError, match="never settles"):
        settling_time(time, signal, START, BAND, 0.5 - 2 * BAND)


def test_ramp_has_no_final_value():
    time = record()
    with pytest.raises(SettleError, match="not settled"):
        final_value(time, 1e3 * time, START, WINDOW, BAND / 10)


def test_record_that_stops_in_the_tail():
    time = record(stop=600e-9)
    signal = exponential(time)
    with pytest.raises(SettleError, match="not settled"):
        final_value(time, signal, START, WINDOW, BAND / 10)


def test_record_shorter_than_the_window():
    time = record(stop=400e-9)
    with pytest.raises(SettleError, match="shorter than the final window"):
        final_value(time, exponential(time), START, WINDOW, BAND / 10)


def test_window_with_too_few_samples():
    time = np.array([0.0, 10e-9, 20e-9, 2e-6, 2.9e-6, 3e-6])
    with pytest.raises(SettleError, match="samples"):
        final_value(time, np.full(time.size, 0.5), START, WINDOW, BAND / 10)


@pytest.mark.parametrize(
    "time, signal",
    [
        ([], []),
        ([0.0, 1e-9], [0.5, 0.5]),
        (np.arange(10) * 1e-9, np.full(9, 0.5)),
        (np.arange(10) * 1e-9, np.append(np.full(9, 0.5), math.nan)),
        (np.append(np.arange(9) * 1e-9, math.inf), np.full(10, 0.5)),
        (np.arange(10)[::-1] * 1e-9, np.full(10, 0.5)),
        (np.zeros(10), np.full(10, 0.5)),
        (np.arange(10) * 1e-9, ["0.5"] * 9 + ["garbled"]),
        (np.arange(10) * 1e-9, np.full(10, 0.5 + 0.1j)),
        (np.arange(10) * 1e-9, np.full((10, 2), 0.5)),
    ],
)
def test_garbled_or_empty_records(time, signal):
    with pytest.raises(SettleError):
        settling_time(time, signal, 0.0, BAND, 0.5)
    with pytest.raises(SettleError):
        final_value(time, signal, 0.0, 1e-9, BAND)


@pytest.mark.parametrize(
    "start, band, final",
    [
        (-1e-9, BAND, 0.5),
        (3e-6, BAND, 0.5),
        (START, 0.0, 0.5),
        (START, -BAND, 0.5),
        (START, math.nan, 0.5),
        (START, BAND, "final"),
        (None, BAND, 0.5),
    ],
)
def test_bad_arguments(start, band, final):
    time = record()
    with pytest.raises(SettleError):
        settling_time(time, exponential(time), start, band, final)
