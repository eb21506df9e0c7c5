# ============================================================================
# __init__.py                   Vantune waveform extractors
# ============================================================================

from vantune.loop import LoopError, phase_margin_deg, worst
from vantune.response import Corner, ResponseError, corner, f3db_hz, peaking_db
from vantune.settle import FinalValue, SettleError, error_at, final_value, settling_time
from vantune.thd import ThdError, harmonic_amplitudes, thd_db
from vantune.wrdata import Wrdata, WrdataError, read_wrdata

__all__ = [
    "Corner",
    "FinalValue",
    "LoopError",
    "ResponseError",
    "SettleError",
    "ThdError",
    "Wrdata",
    "WrdataError",
    "corner",
    "error_at",
    "f3db_hz",
    "final_value",
    "harmonic_amplitudes",
    "peaking_db",
    "phase_margin_deg",
    "read_wrdata",
    "settling_time",
    "thd_db",
    "worst",
]
