# ============================================================================
# logic.py                      Trim search bench and reset test
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from blocks import write_block_parameters
from vantune.tester import ROW_HIGH_HZ, ROW_LOW_HZ, plusargs

RUN = Path(os.environ["SIGNOFF_DIR"])

BENCH_SOURCES = ["rtl/trim_search.sv", "model/filter_model.sv", "model/corner_meter.sv",
                 "tests/logic/trim_search_tester.sv", "tests/logic/trim_search_bench.sv"]
RESET_SOURCES = ["rtl/trim_search.sv", "tests/logic/trim_search_reset.sv"]
BENCH_FIGURES = ["checks", "failures", "trim_yield_pct"]
RESET_FIGURES = ["reset_checks", "reset_unknown"]
TIMEOUT_S = 1500


def build(top: str, sources: list[str]) -> Path:
    image = RUN / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{top}: iverilog failed:\n{result.stdout}{result.stderr}")
    return image


# A bench that stops early, or crashes after its summary, exits non-zero or
# leaves lines out; either fails the run.
def simulate(image: Path, arguments: list[str], names: list[str]) -> dict[str, str]:
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True,
                            text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    image.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"{image.stem}: vvp exited with {result.returncode}:\n{log[-800:]}")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)

    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (-?[0-9.]+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"{image.stem}: {len(found)} lines of {name} in {image.with_suffix('.log')}")
        figures[name] = found[0]
    return figures


def main() -> int:
    parameters = write_block_parameters(RUN)
    bench = build("trim_search_bench", BENCH_SOURCES)
    reset = build("trim_search_reset", RESET_SOURCES)

    window = [*plusargs(), f"+row_low_hz={ROW_LOW_HZ:.6e}", f"+row_high_hz={ROW_HIGH_HZ:.6e}"]
    figures = simulate(bench, [f"+parameters={parameters}", f"+corners={RUN / 'corners.txt'}",
                               *window], BENCH_FIGURES)
    figures |= simulate(reset, [], RESET_FIGURES)

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
