# ============================================================================
# plot_yield.py                 Datasheet histogram of the trimmed corners
# ============================================================================
# Generator of doc/figures/yield.png, from the corners that `make yield`
# writes to build/yield/corners.txt.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

F_LOW_MHZ = 1.44
F_HIGH_MHZ = 1.76


def read_corners(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Corner at code 100, landed corner (MHz) and landed flag of every draw."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 5:
            raise ValueError(f"{path}, line {number}: {line!r}")
        rows.append((float(words[1]) / 1e6, float(words[3]) / 1e6, int(words[4])))
    if not rows:
        raise ValueError(f"{path}: no draws")
    untrimmed, trimmed, landed = (np.array(column) for column in zip(*rows))
    return untrimmed, trimmed, landed.astype(bool)


def main(corners: Path, output: Path) -> None:
    untrimmed, trimmed, landed = read_corners(corners)
    yield_pct = 100.0 * landed.sum() / len(landed)
    low = min(untrimmed.min(), trimmed.min(), F_LOW_MHZ) - 0.02
    high = max(untrimmed.max(), trimmed.max(), F_HIGH_MHZ) + 0.02
    bins = np.arange(low, high + 0.01, 0.01)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.axvspan(F_LOW_MHZ, F_HIGH_MHZ, color="0.9", label="trim window")
    axis.hist(untrimmed, bins=bins, histtype="step", color="0.4", label="code 100, untrimmed")
    axis.hist(trimmed, bins=bins, color="tab:blue", alpha=0.8, label="searched code")
    axis.set_xlabel("-3 dB frequency (MHz)")
    axis.set_ylabel("draws")
    axis.set_title(f"Model trim over {len(landed)} draws of process and mismatch, "
                   f"{yield_pct:.1f}% in the window", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plot_yield.py CORNERS.txt OUTPUT.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
