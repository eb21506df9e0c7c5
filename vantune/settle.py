# ============================================================================
# settle.py                     Final value and settling time of a waveform
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

# samples that a final window must hold
MIN_WINDOW_SAMPLES = 5


class SettleError(ValueError):
    """A transient record that gives no final value or settling time."""


@dataclass(frozen=True)
class FinalValue:
    value: float
    spread: float


def _number(label: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SettleError(f"{label} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise SettleError(f"{label} {value} is not finite")
    return value


def _vector(label: str, values) -> np.ndarray:
    if np.iscomplexobj(values):
        raise SettleError(f"{label} must be real")
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SettleError(f"{label} holds something that is not a number") from None


def _record(time, signal) -> tuple[np.ndarray, np.ndarray]:
    time = _vector("time", time)
    signal = _vector("signal", signal)
    if time.ndim != 1 or signal.shape != time.shape:
        raise SettleError(f"time {time.shape} and signal {signal.shape} must be 1-D of equal length")
    if time.size < 3:
        raise SettleError(f"{time.size} samples, at least 3 are needed")
    for label, values in (("time", time), ("signal", signal)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise SettleError(f"{label} is not finite at sample {bad[0]}")
    bad = np.flatnonzero(np.diff(time) <= 0.0)
    if bad.size:
        raise SettleError(f"time is not strictly ascending at sample {bad[0] + 1}")
    return time, signal


def _interpolate(time: np.ndarray, signal: np.ndarray, at: float) -> float:
    if not time[0] <= at <= time[-1]:
        raise SettleError(f"{at:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, signal))


# ----------------------------------------------------------------------------
# Final value
# ----------------------------------------------------------------------------

def final_value(time, signal, start, window, tolerance) -> FinalValue:
    """Mean of the signal over the last window of the record, and its spread.

    The spread is the largest distance from the mean inside the window. The
    window must lie after start and hold at least MIN_WINDOW_SAMPLES samples,
    and the spread must not exceed tolerance; otherwise the record is refused
    as having no final value.
    """
    time, signal = _record(time, signal)
    start = _number("start", start)
    window = _number("window", window)
    tolerance = _number("tolerance", tolerance)
    if window <= 0.0 or tolerance <= 0.0:
        raise SettleError("window and tolerance must be positive")

    begin = time[-1] - window
    if begin < start:
        raise SettleError(
            f"record ends {(time[-1] - start) * 1e9:.4g} ns after the start, "
            f"shorter than the final window of {window * 1e9:.4g} ns"
        )
    inside = time >= begin
    if np.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise SettleError(
            f"the final window holds {np.count_nonzero(inside)} samples, "
            f"at least {MIN_WINDOW_SAMPLES} are needed"
        )

    # time-weighted mean, because simulator time steps vary
    edge = _interpolate(time, signal, begin)
    window_time = np.concatenate(([begin], time[inside]))
    window_signal = np.concatenate(([edge], signal[inside]))
    steps = np.diff(window_time)
    mean = float(np.sum(steps * (window_signal[1:] + window_signal[:-1])) / 2.0 / window)

    spread = float(np.max(np.abs(window_signal - mean)))
    if spread > tolerance:
        raise SettleError(
            f"signal moves {spread:.3g} from its mean within the final "
            f"{window * 1e9:.4g} ns, more than the tolerance of {tolerance:.3g}, "
            "so the record has not settled"
        )
    return FinalValue(mean, spread)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def settling_time(time, signal, start, band, final) -> float:
    """Time after start from which the signal stays within band of final.

    The re-entry into the band is interpolated linearly between samples. A
    signal that is outside the band at the end of the record is refused.
    """
    time, signal = _record(time, signal)
    start = _number("start", start)
    band = _number("band", band)
    final = _number("final value", final)
    if band <= 0.0:
        raise SettleError(f"band {band:g} must be positive")
    if not time[0] <= start < time[-1]:
        raise SettleError(f"start {start:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")

    if abs(signal[-1] - final) > band:
        raise SettleError(
            f"signal lies {abs(signal[-1] - final):.3g} from its final value at the end "
            f"of the record, outside the band of {band:.3g}, so it never settles"
        )

    # record from start, with the start itself as its first sample
    after = time > start
    deviation = np.concatenate(([_interpolate(time, signal, start)], signal[after])) - final
    time = np.concatenate(([start], time[after]))

    outside = np.flatnonzero(np.abs(deviation) > band)
    if not outside.size:
        return 0.0

    # last sample outside the band, then the first one inside
    last = outside[-1]
    level = math.copysign(band, deviation[last])
    share = (level - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def error_at(time, signal, at, final) -> float:
    """Signal minus its final value at one time, interpolated."""
    time, signal = _record(time, signal)
    return _interpolate(time, signal, _number("time", at)) - _number("final value", final)
