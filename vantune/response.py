# ============================================================================
# response.py                   -3 dB corner and passband peaking
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from vantune.sweep import check_sweep, real_frequency

HALF_POWER_DB = -10.0 * math.log10(2.0)


class ResponseError(ValueError):
    """A frequency response that gives no corner."""


@dataclass(frozen=True)
class Corner:
    f3db_hz: float
    peak_db: float


def _magnitude(frequency, response) -> tuple[np.ndarray, np.ndarray]:
    frequency = real_frequency(frequency, ResponseError)
    magnitude = np.abs(np.asarray(response))
    check_sweep(frequency, magnitude, "response", ResponseError)

    if magnitude[0] == 0.0:
        raise ResponseError(f"response is zero at the lowest frequency {frequency[0]:g} Hz")
    return frequency, magnitude


def f3db_hz(frequency, response) -> float:
    """First frequency where |H| falls below |H(f_lowest)|/sqrt(2).

    The crossing is interpolated linearly in log frequency and dB between the
    two points that bracket it.
    """
    frequency, magnitude = _magnitude(frequency, response)
    reference = magnitude[0]

    below = np.flatnonzero(magnitude < reference / math.sqrt(2.0))
    if not below.size:
        raise ResponseError(
            f"|H| stays above -3 dB from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
            "so the sweep holds no corner"
        )
    upper = below[0]
    lower = upper - 1
    if magnitude[upper] == 0.0:
        raise ResponseError(
            f"response is zero at {frequency[upper]:g} Hz, so the crossing cannot be "
            "interpolated in dB"
        )

    # interpolation in log f and dB
    level_lower = 20.0 * math.log10(magnitude[lower] / reference)
    level_upper = 20.0 * math.log10(magnitude[upper] / reference)
    fraction = (HALF_POWER_DB - level_lower) / (level_upper - level_lower)
    fraction = min(max(fraction, 0.0), 1.0)
    log_lower = math.log10(frequency[lower])
    log_upper = math.log10(frequency[upper])
    return 10.0 ** (log_lower + fraction * (log_upper - log_lower))


def peaking_db(frequency, response) -> float:
    """Peak of |H| over the sweep relative to |H(f_lowest)|, in dB, never below 0."""
    _, magnitude = _magnitude(frequency, response)
    return max(0.0, 20.0 * math.log10(magnitude.max() / magnitude[0]))


def attenuation_db(frequency, response, at_hz: float) -> float:
    """Loss at at_hz relative to |H(f_lowest)|, in dB, interpolated in log f and dB."""
    frequency, magnitude = _magnitude(frequency, response)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ResponseError(f"{at_hz:g} Hz lies outside the sweep, {frequency[0]:g} Hz to "
                            f"{frequency[-1]:g} Hz")
    if np.any(magnitude == 0.0):
        raise ResponseError("response is zero inside the sweep, so no loss in dB exists")
    level = np.interp(math.log10(at_hz), np.log10(frequency), 20.0 * np.log10(magnitude))
    return 20.0 * math.log10(magnitude[0]) - float(level)


def corner(frequency, response) -> Corner:
    return Corner(f3db_hz=f3db_hz(frequency, response), peak_db=peaking_db(frequency, response))
