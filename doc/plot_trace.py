# ============================================================================
# plot_trace.py                 Datasheet plot of the trim search
# ============================================================================
# Generator of doc/figures/search_trace.png, from the steps that the trim
# bench prints to build/signoff/vantune/spec/trim/CORNER/command.log.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from vantune.tester import GUARDED

CORNERS = ("ss_cold", "ff_cold")
STEP = re.compile(r"^step (\d+): code ([01]{3}), test-mode corner ([0-9.]+) MHz$")


def steps(log: Path) -> list[tuple[int, int, float]]:
    found = [(int(m[1]), int(m[2], 2), float(m[3]))
             for m in map(STEP.match, log.read_text().splitlines()) if m]
    if not found:
        sys.exit(f"plot_trace: no search steps in {log}")
    return found


def main(run: Path, output: Path, label: str) -> None:
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, marker in zip(CORNERS, ("o", "s")):
        trace = steps(run / "trim" / corner / "command.log")
        numbers = [step for step, _, _ in trace]
        axes[0].plot(numbers, [f3db for _, _, f3db in trace], marker=marker, label=corner)
        axes[1].plot(numbers, [code for _, code, _ in trace], marker=marker, label=corner)
    axes[0].axhspan(GUARDED.low_hz / 1e6, GUARDED.high_hz / 1e6, color="0.85", label="strobe window")
    axes[0].set_ylabel("corner on the test bus (MHz)")
    axes[1].set_ylabel("code")
    axes[1].set_yticks(range(8), [f"{code:03b}" for code in range(8)])
    axes[1].set_xlabel("search step")
    axes[1].xaxis.get_major_locator().set_params(integer=True)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"Trim search at ss_cold and ff_cold, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 doc/plot_trace.py RUN_SPEC_DIR OUTPUT.png LABEL")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
