# ============================================================================
# loop.py                       Phase and gain margin of a probed loop
# ============================================================================

import math

import numpy as np

from vantune.sweep import check_sweep, real_frequency

LOW_FREQUENCY_PHASE_LIMIT_DEG = 90.0


class LoopError(ValueError):
    """A loop gain that gives no phase or gain margin."""


def _loop(frequency, loop_gain) -> tuple[np.ndarray, np.ndarray]:
    frequency = real_frequency(frequency, LoopError)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    check_sweep(frequency, loop_gain, "loop gain", LoopError)
    return frequency, loop_gain


# ----------------------------------------------------------------------------
# Shared checks
# ----------------------------------------------------------------------------

def _start_deg(frequency, loop_gain, magnitude, inverted_start: bool) -> float:
    if magnitude[0] <= 1.0:
        raise LoopError(
            f"|T| is {magnitude[0]:.4g} at the lowest frequency {frequency[0]:g} Hz, "
            "so the loop has no gain to cross over from"
        )
    start_deg = math.degrees(np.angle(loop_gain[0]))
    expected_deg = -180.0 if inverted_start else 0.0
    if start_deg > 0.0 and inverted_start:
        start_deg -= 360.0
    if abs(start_deg - expected_deg) > LOW_FREQUENCY_PHASE_LIMIT_DEG:
        raise LoopError(
            f"phase of T is {start_deg:.1f} deg at {frequency[0]:g} Hz, "
            f"expected {expected_deg:.0f} +- {LOW_FREQUENCY_PHASE_LIMIT_DEG:.0f} deg, "
            "so the probe or the loop's sign is wrong"
        )
    return start_deg


def _crossover(frequency, magnitude) -> tuple[int, float]:
    """Point before the first fall of |T| through 1, and the fraction of the step."""
    below = np.flatnonzero(magnitude <= 1.0)
    if not below.size:
        raise LoopError(
            f"|T| stays above 1 from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
            "so the sweep holds no crossover"
        )
    upper = below[0]
    lower = upper - 1
    if magnitude[upper] == 0.0:
        raise LoopError(
            f"loop gain is zero at {frequency[upper]:g} Hz, so the crossover cannot be "
            "interpolated in dB"
        )

    level_lower = 20.0 * math.log10(magnitude[lower])
    level_upper = 20.0 * math.log10(magnitude[upper])
    return lower, level_lower / (level_lower - level_upper)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def phase_margin_deg(frequency, loop_gain, inverted_start: bool = False) -> float:
    """180 degrees plus the phase of T where |T| first falls through 1.

    Crossover is interpolated linearly in log frequency and dB, and the phase,
    unwrapped from the lowest frequency, is interpolated in log frequency.

    inverted_start is for a break that leaves a positive loop closed on its
    load side, so T starts near -180 degrees. The start is then held to
    -180 +- 90 degrees in place of 0 +- 90, and the unwrap begins there.
    """
    frequency, loop_gain = _loop(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    start_deg = _start_deg(frequency, loop_gain, magnitude, inverted_start)
    lower, fraction = _crossover(frequency, magnitude)
    upper = lower + 1

    # The unwrap is only as good as the sweep density. A step of more than
    # 180 degrees between two points cannot be told from a wrap.
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain[: upper + 1])))
    phase_deg += start_deg - phase_deg[0]
    crossover_phase = phase_deg[lower] + fraction * (phase_deg[upper] - phase_deg[lower])
    return 180.0 + float(crossover_phase)


# ----------------------------------------------------------------------------
# Gain margin
# ----------------------------------------------------------------------------

def gain_margin_db(frequency, loop_gain, inverted_start: bool = False) -> float:
    """-20 log10 of the largest |T| where T crosses the negative real axis above crossover.

    Those crossings lie between -1 and 0, and they are the ones that would
    encircle -1 if the gain rose. Phase and dB are interpolated in log
    frequency between points, and a point on the axis counts as a crossing.

    Crossings below the crossover lie left of -1 and do not bound the gain,
    and that includes the start of a loop read with inverted_start. A
    crossing above the crossover with |T| of 1 or more is refused, because
    the gain has come back up and this margin no longer describes the loop.
    """
    frequency, loop_gain = _loop(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    _start_deg(frequency, loop_gain, magnitude, inverted_start)
    lower, fraction = _crossover(frequency, magnitude)

    # phase from the crossover step on
    zero = np.flatnonzero(magnitude[lower:] == 0.0)
    if zero.size:
        raise LoopError(
            f"loop gain is zero at {frequency[lower + zero[0]]:g} Hz, so its phase "
            "is undefined"
        )
    log_frequency = np.log10(frequency[lower:])
    level_db = 20.0 * np.log10(magnitude[lower:])
    turns = np.unwrap(np.angle(loop_gain[lower:])) / (2.0 * math.pi) + 0.5
    crossover_log = log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0])

    # Odd multiples of 180 degrees are whole numbers of turns here, and the
    # unwrap keeps every step under half a turn, so a step holds at most one.
    levels = []
    for index in range(len(turns) - 1):
        first, second = turns[index], turns[index + 1]
        axis = math.ceil(min(first, second))
        if axis > max(first, second):
            continue
        step = 0.0 if first == second else (axis - first) / (second - first)
        crossing_log = log_frequency[index] + step * (log_frequency[index + 1] - log_frequency[index])
        if crossing_log < crossover_log:
            continue
        level = level_db[index] + step * (level_db[index + 1] - level_db[index])
        if level >= 0.0:
            raise LoopError(
                f"T crosses -180 deg at {10.0**crossing_log:g} Hz with |T| at {level:+.2f} dB, "
                "above its crossover, so the gain has risen past 1 again"
            )
        levels.append(level)

    if not levels:
        raise LoopError(
            f"T does not cross -180 deg between its crossover and {frequency[-1]:g} Hz, "
            "so the sweep holds no gain margin"
        )
    return -float(max(levels))


# ----------------------------------------------------------------------------
# Worst of several
# ----------------------------------------------------------------------------

def worst(values) -> float:
    """Lowest of several margins."""
    values = [float(value) for value in values]
    if not values:
        raise LoopError("no margins to take the worst of")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise LoopError(f"margin {index} is {value}, which is not a figure")
    return min(values)
