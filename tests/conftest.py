# ============================================================================
# conftest.py                   Command line and bench fixtures for the tests
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

from vantune.cli import main


@pytest.fixture
def run(capsys):
    """Run the command line and return its status, stdout and stderr."""

    def run_cli(argv):
        status = main(argv)
        captured = capsys.readouterr()
        return status, captured.out, captured.err

    return run_cli


@pytest.fixture
def refused(run):
    """Run the command line, expect a failure that prints no figure, and return stderr."""

    def run_refused(argv):
        status, out, err = run(argv)
        assert status != 0 and out == ""
        return err

    return run_refused


@pytest.fixture
def trim(monkeypatch, tmp_path):
    """benches/trim.py as a module, with the environment of a signoff run at tt."""
    environment = {
        "SIGNOFF_DIR":     tmp_path,
        "SIGNOFF_HEADER":  tmp_path / "header.spice",
        "SIGNOFF_NETLIST": tmp_path / "cells.spice",
        "SIGNOFF_VDD":     "1.8",
        "SIGNOFF_TEMP":    "27",
    }
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    path = Path(__file__).parent.parent / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def drift(trim, monkeypatch):
    """benches/drift.py as a module, importing the trim fixture's module."""
    monkeypatch.setitem(sys.modules, "trim", trim)
    path = Path(__file__).parent.parent / "benches" / "drift.py"
    spec = importlib.util.spec_from_file_location("drift", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
