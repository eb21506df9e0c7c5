# ============================================================================
# plot_codes.py                 Third-order response at every code
# ============================================================================
# Generator of doc/figures/third_order_codes.png, from the ac sweeps that a
# signoff run leaves in build/signoff/third_order/spec/ac/CORNER/ac_CODE.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from vantune.wrdata import read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CODES = range(16)


def main(run: Path, output: Path, label: str) -> None:
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True, sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))
    for axis, corner in zip(axes.flat, CORNERS):
        for code, colour in zip(CODES, colours):
            data = read_wrdata(run / "ac" / corner / f"ac_{code}")
            (_, ratio), = data.vectors.items()
            name = f"{code:04b}" if code in (0, 8, 15) else None
            axis.semilogx(data.scale, 20 * np.log10(np.abs(ratio)), color=colour,
                          linewidth=1.2 if name else 0.6, label=name)
        axis.axvspan(1.44e6, 1.76e6, color="0.85", zorder=0)
        axis.axhline(-3.0103, color="0.5", linewidth=0.8, linestyle="--")
        axis.set_title(corner, fontsize=10)
        axis.set_xlim(1e5, 2e7)
        axis.set_ylim(-40, 3)
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frequency (Hz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("|H| (dB)")
    axes[0, 0].legend(title="code", fontsize=8, loc="lower left")
    figure.suptitle(f"Third-order response at the sixteen codes, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=72)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 doc/plot_codes.py RUN_SPEC_DIR OUTPUT.png LABEL")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
