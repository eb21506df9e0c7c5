# ============================================================================
# plot_model.py                 Datasheet plots of the model bench
# ============================================================================
# Generator of doc/figures/response_codes.png and
# doc/figures/model_error.png, from the run folders of the model bench
# (SPEC/model/CORNER/filter_CODE and its command.log).

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from vantune.wrdata import read_wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LINE = re.compile(r"^code (\d{3}): model ([0-9.]+) MHz, transistors ([0-9.]+) MHz, error ([-+0-9.]+) %$")


def corner_folder(runs: list[Path], corner: str) -> Path:
    for run in runs:
        folder = run / "model" / corner
        if (folder / "command.log").exists():
            return folder
    raise SystemExit(f"plot_model: no model run at {corner} in {', '.join(map(str, runs))}")


def errors(folder: Path) -> list[float]:
    values = [float(match.group(4)) for line in (folder / "command.log").read_text().splitlines()
              if (match := LINE.match(line))]
    if len(values) != 8:
        raise SystemExit(f"plot_model: {folder}/command.log holds {len(values)} code lines, not 8")
    return values


def response_plot(folder: Path, output: Path, label: str) -> None:
    figure, axis = plt.subplots(figsize=(6, 4))
    for code in range(8):
        data = read_wrdata(folder / f"filter_{code}")
        (_, response), = data.vectors.items()
        axis.semilogx(data.scale, 20 * np.log10(np.abs(response)), label=f"{code:03b}")
    axis.axvspan(1.44e6, 1.76e6, color="0.85", label="trim window")
    axis.axhline(-3.0103, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_ylim(-20, 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|H| (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower left", title="code", title_fontsize=7)
    axis.set_title(f"Response at the eight codes, tt, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def error_plot(runs: list[Path], output: Path, label: str) -> None:
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        axis.plot(range(8), errors(corner_folder(runs, corner)), marker="o", label=corner)
    axis.axhspan(-3, 3, color="0.92", label="row limit")
    axis.set_xticks(range(8), [f"{code:03b}" for code in range(8)])
    axis.set_xlabel("code")
    axis.set_ylabel("model - transistors (%)")
    axis.set_ylim(-3.5, 3.5)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, ncol=3)
    axis.set_title(f"Model corner against the transistors, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: plot_model.py FIGURES_DIR LABEL SPEC_DIR...")
    figures, label, runs = Path(sys.argv[1]), sys.argv[2], [Path(path) for path in sys.argv[3:]]
    response_plot(corner_folder(runs, "tt"), figures / "response_codes.png", label)
    error_plot(runs, figures / "model_error.png", label)
