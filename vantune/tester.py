# ============================================================================
# tester.py                     Production tester's window and strobe rule
# ============================================================================

# trimmed-corner rows, 1.6 MHz +-10%
ROW_LOW_HZ  = 1.44e6
ROW_HIGH_HZ = 1.76e6

# The test-mode reading may sit up to 0.1% (trim_mode_diff) off the
# normal-mode corner, so the tester strobes 0.1% inside the rows. A reading
# just inside the guarded window then still belongs to a corner inside the
# rows, and every reading outside the rows still raises a strobe.
STROBE_LOW_HZ  = 1.4415e6
STROBE_HIGH_HZ = 1.7582e6

# strobes before the tester gives up on a die
MAX_STROBES = 9


def strobe_for(f3db_hz: float) -> str | None:
    """Strobe that the tester raises for a test-mode reading, or None inside the window."""
    if f3db_hz != f3db_hz or f3db_hz <= 0:
        raise ValueError(f"test-mode reading {f3db_hz} Hz is not a corner")
    if f3db_hz > STROBE_HIGH_HZ:
        return "too_high"
    if f3db_hz < STROBE_LOW_HZ:
        return "too_low"
    return None


def plusargs() -> list[str]:
    """The window as plusargs for the logic benches' tester."""
    return [f"+strobe_low_hz={STROBE_LOW_HZ:.6e}", f"+strobe_high_hz={STROBE_HIGH_HZ:.6e}",
            f"+max_strobes={MAX_STROBES}"]
