# ============================================================================
# ngspice.py                    Batch ngspice runs and their measures
# ============================================================================

import subprocess
from pathlib import Path

THREADS_LINE = "set num_threads=1"

# A d_cosim that cannot load its design only warns and holds its outputs
# low, so its "mismatched" warning fails the run too.
FAILURES = ("simulation interrupted", "unable to open", "mismatched")


class SimulationError(RuntimeError):
    """An ngspice run that failed, or a measure that it did not print."""


def failures(log: str) -> list[str]:
    """Log lines that fail a run."""
    found = []
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or any(text in lower for text in FAILURES):
            found.append(line)
    return found


def run(folder: Path, name: str, text: str) -> str:
    """Write the deck as NAME.sp in the run folder, run it in batch mode and keep NAME.log.

    Returns the log. There is no time-out here, because the sign-off
    command limits each bench in minutes.
    """
    if THREADS_LINE not in text.splitlines():
        raise SimulationError(f"{name}: the deck lacks the line '{THREADS_LINE}'")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = failures(log)
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {result.returncode}: {log[-400:]}"
        raise SimulationError(f"{name}: ngspice failed: {reason}")
    return log


def measured(log: str, name: str) -> float:
    """Value of the first 'name = value' line of the log."""
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SimulationError(f"measure {name} missing from the ngspice log")
