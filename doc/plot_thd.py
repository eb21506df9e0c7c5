# ============================================================================
# plot_thd.py                   Datasheet plot of the distortion spectrum
# ============================================================================
# Generator of doc/figures/thd_spectrum.png. The trim bench prints THD for
# each test-bus state to build/signoff/vantune/spec/trim/CORNER/command.log
# and keeps each transient as thd_bus_STATE; the worst of them is plotted.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from vantune.thd import harmonic_amplitudes
from vantune.wrdata import read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
HARMONICS = 10
LINE = re.compile(r"^THD at code ([01]{3}), test bus (\w+): (-?[0-9.]+) dB$")
TONE = re.compile(r"^vsp sp 0 sin\(\S+ \S+ (\S+)\)$", re.MULTILINE)


def worst(run: Path) -> tuple[float, str, str, str]:
    found = []
    for corner in CORNERS:
        for line in (run / "trim" / corner / "command.log").read_text().splitlines():
            if m := LINE.match(line):
                found.append((float(m[3]), corner, m[2], m[1]))
    if not found:
        sys.exit(f"plot_thd: no THD lines under {run / 'trim'}")
    return max(found)


def main(run: Path, output: Path, label: str) -> None:
    thd, corner, bus, code = worst(run)
    folder = run / "trim" / corner
    tone = TONE.search((folder / f"thd_bus_{bus}.sp").read_text())
    if not tone:
        sys.exit(f"plot_thd: no tone in {folder / f'thd_bus_{bus}.sp'}")
    f0 = float(tone[1])
    data = read_wrdata(folder / f"thd_bus_{bus}")
    positive, negative = data.vectors.values()
    amplitudes = harmonic_amplitudes(data.scale, positive, f0, HARMONICS, negative=negative)
    level = 20 * np.log10(np.maximum(amplitudes / amplitudes[0], 1e-12))

    figure, axis = plt.subplots(figsize=(6, 3.5))
    orders = np.arange(1, HARMONICS + 1)
    axis.bar(orders, level - level.min() + 10, bottom=level.min() - 10, width=0.5)
    axis.set_xticks(orders, [f"{k * f0 / 1e3:g}k" for k in orders], fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBc)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.set_title(f"Output spectrum at {corner}, code {code}, test bus {bus}: THD {thd:.1f} dB, {label}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 doc/plot_thd.py RUN_SPEC_DIR OUTPUT.png LABEL")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
