# ============================================================================
# tester.py                     Production tester's window and strobe rule
# ============================================================================

from dataclasses import dataclass

# trimmed-corner rows, 1.6 MHz +-10%
ROW_LOW_HZ  = 1.44e6
ROW_HIGH_HZ = 1.76e6


@dataclass(frozen=True)
class Window:
    """Test-mode readings inside low_hz to high_hz, edges included, raise no strobe."""

    low_hz: float
    high_hz: float

    def __post_init__(self):
        if not 0 < self.low_hz < self.high_hz:
            raise ValueError(f"window {self.low_hz} to {self.high_hz} Hz is empty")

    def strobe_for(self, f3db_hz: float) -> str | None:
        """Strobe that the tester raises for a test-mode reading, or None inside the window."""
        if f3db_hz != f3db_hz or f3db_hz <= 0:
            raise ValueError(f"test-mode reading {f3db_hz} Hz is not a corner")
        if f3db_hz > self.high_hz:
            return "too_high"
        if f3db_hz < self.low_hz:
            return "too_low"
        return None


def parse_window(text: str) -> Window:
    """Window from 'LOW,HIGH' in MHz."""
    try:
        low, high = (float(word) * 1e6 for word in text.split(","))
    except ValueError:
        raise ValueError(f"window {text!r} is not LOW,HIGH in MHz") from None
    return Window(low, high)


# Read with the ADC sampler open and without device mismatch, the test-mode
# reading sits at most 0.1% (trim_mode_diff) off the normal-mode corner, so
# the tester strobes 0.1% inside the rows. Such a reading just inside the
# guarded window belongs to a corner inside the rows. A closed sampler or
# device mismatch can take the reading further off (Vantune, section 3.2).
GUARDED = Window(1.4415e6, 1.7582e6)

# 4-bit product trimmed once at room temperature
TRIM_ONCE = Window(1.54e6, 1.70e6)


def strobe_limit(width: int) -> int:
    """Strobes before the tester gives up on a die.

    A search may visit every code once before the strobe that sets
    out_of_range, which gives 9 for the 3-bit bank and 17 for the 4-bit one.
    """
    if width < 1:
        raise ValueError(f"bank width {width} is not a bit count")
    return 2 ** width + 1


def strobe_for(f3db_hz: float, window: Window = GUARDED) -> str | None:
    return window.strobe_for(f3db_hz)


def plusargs(window: Window = GUARDED, width: int = 3) -> list[str]:
    """The window as plusargs for the logic benches' tester."""
    return [f"+strobe_low_hz={window.low_hz:.6e}", f"+strobe_high_hz={window.high_hz:.6e}",
            f"+max_strobes={strobe_limit(width)}"]
