# ============================================================================
# plot_held.py                  Third-order corner held after one trim
# ============================================================================
# Generator of doc/figures/third_order_held.png, from the command logs that
# a signoff run leaves in build/signoff/third_order/spec/trim_once/CORNER.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_drift import figures

CORNERS = ("tt", "ss_trim_rchigh", "ff_trim_rclow")
CONDITIONS = (("ref", "27 C, 1.8 V\n(trimmed)"), ("cold", "-40 C"), ("hot", "125 C"),
              ("1v62", "1.62 V"), ("1v98", "1.98 V"))


def main(run: Path, output: Path, label: str) -> None:
    figure, axis = plt.subplots(figsize=(7, 3.6))
    positions = range(len(CONDITIONS))
    for corner in CORNERS:
        log = run / "trim_once" / corner / "command.log"
        code, values = figures(log)
        keys = [f"f3db_{name}_mhz" for name, _ in CONDITIONS]
        missing = [key for key in keys if key not in values]
        if missing:
            raise SystemExit(f"{log}: {', '.join(missing)} missing")
        axis.plot(positions, [values[key] for key in keys], "o-", label=f"{corner}, code {code}")
    axis.axhspan(1.44, 1.76, color="0.9", zorder=0, label="1.44 to 1.76 MHz")
    axis.axhspan(1.54, 1.70, color="0.8", zorder=0, label="trim-once window")
    axis.set_xticks(list(positions), [text for _, text in CONDITIONS], fontsize=8)
    axis.set_ylabel("corner (MHz)")
    axis.set_ylim(1.40, 1.80)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right", ncol=2)
    figure.suptitle(f"Third-order corner held after one trim at 27 C, 1.8 V, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 doc/plot_held.py RUN_SPEC_DIR OUTPUT.png LABEL")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
