# ============================================================================
# test_drift.py                 Tests of the held-code drift bench's figures
# ============================================================================

import sys

from helpers import figures


def test_held_corners(drift, monkeypatch, capsys):
    corners = {"closed": 1.60, "closed_cold": 1.64, "closed_hot": 1.51,
               "closed_1v62": 1.59, "closed_1v98": 1.61}
    monkeypatch.setattr(sys, "argv", ["drift.py", "--product", "third", "--window", "1.54,1.70"])
    monkeypatch.setattr(drift, "search", lambda: ([], [(0b1000, 1.601)], {"done": 1, "oor": 0}))
    monkeypatch.setattr(drift, "corner_at", lambda name, *_, **__: corners[name])
    assert drift.main() == 0

    out = capsys.readouterr().out
    assert "held code 1000 at -40 C, 1.8 V: 1.6400 MHz, +2.50%" in out
    printed = figures("\n".join(line for line in out.splitlines() if " = " in line) + "\n")
    assert printed["held_min_mhz"] == 1.51
    assert printed["held_max_mhz"] == 1.64
    assert printed["f3db_ref_mhz"] == 1.60
