# ============================================================================
# test_ngspice.py               Tests of the shared ngspice runner
# ============================================================================

import os
import stat

import pytest

from vantune.ngspice import SimulationError, failures, measured, run

DECK = """runner test
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
.endc
.end
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the given log and exits with the given status."""

    def install(log, status=0):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        (folder / "log.txt").write_text(log)
        script = folder / "ngspice"
        script.write_text(f'#!/bin/sh\necho "$@" > "{folder}/arguments.txt"\n'
                          f'cat "{folder}/log.txt"\nexit {status}\n')
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        return folder

    return install


# ----------------------------------------------------------------------------
# Log checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "error on line 3",
    "Simulation interrupted due to error!",
    "Warning: unable to open file trim_search_cosim.vvp",
    "d_cosim: mismatched port count",
])
def test_failing_lines(line):
    assert failures(f"Circuit: test\n{line}\nDone\n") == [line]


def test_clean_log():
    assert failures("Circuit: test\nNo. of Data Rows : 12\ng = 1.0e+00\n") == []


def test_measure_read():
    log = "Circuit: test\nc0_3                =  1.799e+00\ng = 9.95e-01 at=1e5\n"
    assert measured(log, "c0_3") == pytest.approx(1.799)
    assert measured(log, "g") == pytest.approx(0.995)


def test_missing_measure():
    with pytest.raises(SimulationError, match="c0_4"):
        measured("c0_3 = 1.8\nc0_40 = 0\n", "c0_4")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_run_keeps_deck_and_log(tmp_path, fake_ngspice):
    folder = fake_ngspice("Circuit: runner test\ng = 2.5\n")
    log = run(tmp_path, "probe", DECK)
    assert measured(log, "g") == 2.5
    assert (tmp_path / "probe.sp").read_text() == DECK
    assert (tmp_path / "probe.log").read_text() == log
    assert (folder / "arguments.txt").read_text().split() == ["-b", "probe.sp"]


def test_run_fails_on_exit_status(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: runner test\n", status=1)
    with pytest.raises(SimulationError, match="probe: ngspice failed: exit status 1"):
        run(tmp_path, "probe", DECK)
    assert (tmp_path / "probe.log").exists()


def test_run_fails_on_log_line(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: runner test\nWarning: d_cosim mismatched ports\n")
    with pytest.raises(SimulationError, match="mismatched"):
        run(tmp_path, "probe", DECK)


def test_deck_without_one_thread(tmp_path, fake_ngspice):
    fake_ngspice("g = 1\n")
    with pytest.raises(SimulationError, match="num_threads"):
        run(tmp_path, "probe", DECK.replace("set num_threads=1\n", ""))
    assert not (tmp_path / "probe.sp").exists()


def test_real_ngspice(tmp_path):
    text = DECK.replace("op\n", "op\nlet i1 = -i(v1)\nprint i1\n")
    assert measured(run(tmp_path, "divider", text), "i1") == pytest.approx(1e-3)
