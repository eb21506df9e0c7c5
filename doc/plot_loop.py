# ============================================================================
# plot_loop.py                  Datasheet plot of the first op-amp's loop
# ============================================================================
# Generator of doc/figures/loop_oa1_dm.png: loop gain and phase of the first
# op-amp's differential loop at code 111, at the corner and sampler mode with
# the least phase margin in build/signoff/vantune/spec (values.csv and the
# stb sweeps oa1dm7MODE).

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from vantune.wrdata import read_wrdata

ROW = "pm_oa1_dm_111"
MODES = ("ADC switch closed", "ADC switch open", "test mode", "switch open, 2 pF on each output")


def crossing(frequency: np.ndarray, gain_db: np.ndarray) -> int:
    below = np.nonzero(gain_db < 0)[0]
    if below.size == 0:
        sys.exit("plot_loop: the loop gain never falls below 0 dB")
    return int(below[0])


def main(run: Path, output: Path, label: str) -> None:
    with open(run / "values.csv", newline="") as table:
        margins = {row["where"]: float(row["value"]) for row in csv.DictReader(table) if row["row"] == ROW}
    if not margins:
        sys.exit(f"plot_loop: no {ROW} in {run / 'values.csv'}")
    corner = min(margins, key=margins.get)

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for mode, name in enumerate(MODES):
        data = read_wrdata(run / "stb" / corner / f"oa1dm7{mode}")
        (_, loop), = data.vectors.items()
        gain_db = 20 * np.log10(np.abs(loop))
        # The loop opened at the first op-amp starts at -180 deg, so -T is
        # drawn, and its phase at the 0 dB point is the margin.
        phase = np.degrees(np.unwrap(np.angle(-loop)))
        gain_axis.semilogx(data.scale, gain_db, label=name)
        phase_axis.semilogx(data.scale, phase, label=name)
        index = crossing(data.scale, gain_db)
        phase_axis.plot(data.scale[index], phase[index], "k.", markersize=4)
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    phase_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase of -T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(fontsize=7)
    figure.suptitle(f"First op-amp, differential loop, code 111, {corner} "
                    f"(phase margin {margins[corner]:.1f} deg), {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 doc/plot_loop.py RUN_SPEC_DIR OUTPUT.png LABEL")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
