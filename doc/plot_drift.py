# ============================================================================
# plot_drift.py                 Datasheet plot of the held-code drift
# ============================================================================
# Generator of doc/figures/drift.png, from the command logs that `make drift`
# leaves in build/drift/spec/drift/CORNER.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt_trim", "ss_trim_rchigh", "ff_trim_rclow")
TEMPERATURES = ((-40, "cold"), (27, "ref"), (125, "hot"))
SUPPLIES = ((1.62, "1v62"), (1.8, "ref"), (1.98, "1v98"))


def figures(log: Path) -> tuple[str, dict]:
    text = log.read_text()
    held = re.search(r"^held code ([01]+), trimmed", text, re.MULTILINE)
    if held is None:
        raise SystemExit(f"{log}: no held code")
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    return held.group(1), values


def drift_pct(values: dict, name: str, log: Path) -> float:
    if name == "ref":
        return 0.0
    key = f"drift_{name}_pct"
    if key not in values:
        raise SystemExit(f"{log}: {key} missing")
    return values[key]


def main(run: Path, output: Path, label: str) -> None:
    figure, (by_temp, by_supply) = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for corner in CORNERS:
        log = run / "drift" / corner / "command.log"
        code, values = figures(log)
        name = f"{corner}, code {code}"
        by_temp.plot([t for t, _ in TEMPERATURES],
                     [drift_pct(values, key, log) for _, key in TEMPERATURES], "o-", label=name)
        by_supply.plot([v for v, _ in SUPPLIES],
                       [drift_pct(values, key, log) for _, key in SUPPLIES], "o-", label=name)

    by_temp.set_xlabel("temperature (C), 1.8 V")
    by_supply.set_xlabel("supply (V), 27 C")
    by_temp.set_ylabel("corner drift from 27 C, 1.8 V (%)")
    for axis in (by_temp, by_supply):
        axis.axhline(0, color="0.5", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    by_temp.legend(fontsize=8)
    figure.suptitle(f"Vantune corner at the held code, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 doc/plot_drift.py RUN_SPEC_DIR OUTPUT.png LABEL")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
