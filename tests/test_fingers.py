# ============================================================================
# test_fingers.py               Merging of extracted fingers
# ============================================================================

from pathlib import Path

import pytest

from vantune.fingers import FingerError, merge

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:6])] = {name: float(value) for name, value in params.items()}
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(merge(CASE.read_text().splitlines()))
    pair = merged["d1", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    assert pair["nf"] == 2
    assert pair["w"] == pytest.approx(20)
    # the second finger has its drain on s, so its areas swap
    assert pair["ad"] == pytest.approx(2.9)
    assert pair["as"] == pytest.approx(4.35)
    assert pair["pd"] == pytest.approx(20.58)
    assert pair["ps"] == pytest.approx(30.87)
    assert len(merged) == 3


def test_other_lines_are_kept():
    lines = merge(CASE.read_text().splitlines())
    assert sum(line.startswith("C") for line in lines) == 2
    assert any(line.startswith("X4 ") for line in lines)
    assert lines[-1] == ".ends"


def test_a_transistor_without_areas_is_refused():
    with pytest.raises(FingerError):
        merge([".subckt a d g s b", "X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1", ".ends"])


def test_a_merged_netlist_is_refused():
    with pytest.raises(FingerError):
        merge([".subckt a d g s b",
               "X0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=1 as=1 pd=1 ps=1", ".ends"])
