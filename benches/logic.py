# ============================================================================
# logic.py                      Trim search bench and reset test
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from blocks import write_block_parameters
from vantune.tester import ROW_HIGH_HZ, ROW_LOW_HZ, plusargs

BENCH_SOURCES = ["rtl/trim_search.sv", "model/filter_model.sv", "model/corner_meter.sv",
                 "tests/logic/trim_search_tester.sv", "tests/logic/trim_search_bench.sv"]
RESET_SOURCES = ["rtl/trim_search.sv", "tests/logic/trim_search_reset.sv"]
DIRECTED_SOURCES = ["rtl/trim_search.sv", "tests/logic/trim_search_directed.sv"]
BENCH_FIGURES = ["draws", "landed", "checks", "failures"]
DIRECTED_FIGURES = ["checks", "failures"]
RESET_FIGURES = ["reset_checks", "reset_unknown"]
CORNER_HEADER = "# draw corner_100_hz code corner_hz landed"

DRAWS = 200
MODEL_WIDTH = 3
WIDTHS = [3, 4]
DRAWS_PER_JOB = 10
WORKERS = min(8, os.cpu_count() or 1)


@dataclass
class Job:
    name: str
    image: Path
    arguments: list[str]
    figures: list[str]
    corners: Path | None = None


def build(run: Path, top: str, sources: list[str], width: int | None = None) -> Path:
    image = run / f"{top}.vvp"
    width_option = [] if width is None else [f"-P{top}.WIDTH={width}"]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, *width_option, "-o", str(image), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{top}: iverilog failed:\n{result.stdout}{result.stderr}")
    return image


# A bench that stops early, or crashes after its summary, exits non-zero or
# leaves lines out; either fails the run.
def simulate(job: Job, folder: Path) -> dict[str, int]:
    result = subprocess.run(["vvp", "-n", str(job.image), *job.arguments], capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    log_path = folder / f"{job.name}.log"
    log_path.write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"{job.name}: vvp exited with {result.returncode}:\n{log[-800:]}")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"{job.name}: {line}", file=sys.stderr)

    figures = {}
    for name in job.figures:
        found = re.findall(rf"^{name} = (-?[0-9]+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise RuntimeError(f"{job.name}: {len(found)} lines of {name} in {log_path}")
        figures[name] = int(found[0])
    return figures


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

# The fixed sequence runs once, in a job of its own, and the draws are cut
# into short jobs that the workers take in turn, so the slowest worker ends
# within one job of the others.
def bench_jobs(run: Path, image: Path, parameters: Path, draws: int) -> list[Job]:
    common = [f"+parameters={parameters}", *plusargs(),
              f"+row_low_hz={ROW_LOW_HZ:.6e}", f"+row_high_hz={ROW_HIGH_HZ:.6e}"]
    jobs = [Job("sequence", image, [*common, "+first_draw=0", "+draws=0", "+sequence"],
                BENCH_FIGURES)]
    for first in range(0, draws, DRAWS_PER_JOB):
        count = min(DRAWS_PER_JOB, draws - first)
        name = f"draws_{first:04d}"
        corners = run / "jobs" / name / "corners.txt"
        jobs.append(Job(name, image, [*common, f"+first_draw={first}", f"+draws={count}",
                                      f"+corners={corners}"], BENCH_FIGURES, corners))
    return jobs


def run_jobs(run: Path, jobs: list[Job]) -> list[dict[str, int]]:
    for job in jobs:
        (run / "jobs" / job.name).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, job, run / "jobs" / job.name) for job in jobs]
    errors = [str(future.exception()) for future in futures if future.exception() is not None]
    if errors:
        raise RuntimeError(f"{len(errors)} of {len(jobs)} jobs failed:\n" + "\n".join(errors))
    return [future.result() for future in futures]


# Each job's file holds a header and its own draws in order. A draw that is
# missing, repeated or out of place fails the run.
def merge_corners(jobs: list[Job], output: Path, draws: int) -> None:
    lines = [CORNER_HEADER]
    for job in jobs:
        if job.corners is None:
            continue
        for line in job.corners.read_text().splitlines():
            if line.startswith("#") or not line.strip():
                continue
            number = int(line.split()[0])
            if number != len(lines) - 1:
                raise RuntimeError(f"{job.corners}: draw {number} where draw {len(lines) - 1} belongs")
            lines.append(line)
    if len(lines) - 1 != draws:
        raise RuntimeError(f"{len(lines) - 1} draws in the jobs' corner files, not {draws}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def options(argv: list[str]) -> argparse.Namespace:
    parser = argparse.ArgumentParser(description="Trim search bench around the model, and reset test")
    parser.add_argument("--width", type=int, default=MODEL_WIDTH, choices=WIDTHS,
                        help="code width; the model and its die draws run at width 3 only "
                             "(default %(default)s)")
    parser.add_argument("--draws", type=int, help=f"die draws (default {DRAWS})")
    parser.add_argument("--parameters", type=Path,
                        help="model parameters from an earlier run; the block simulations are skipped")
    parser.add_argument("--corners", type=Path, help="corner file (default RUN/corners.txt)")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.out is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no --out and no SIGNOFF_DIR")
        args.out = Path(os.environ["SIGNOFF_DIR"])
    if args.width != MODEL_WIDTH:
        given = [name for name in ("draws", "parameters", "corners") if getattr(args, name) is not None]
        if given:
            parser.error(f"--width {args.width} runs no model, so --{given[0]} has no use")
    elif args.draws is None:
        args.draws = DRAWS
    if args.draws is not None and args.draws < 1:
        parser.error(f"--draws {args.draws}")
    return args


# Without the model only the directed bench and the reset test run, and the
# figures that the model gives are left out.
def run_directed(run: Path, width: int) -> int:
    directed = build(run, "trim_search_directed", DIRECTED_SOURCES, width)
    reset = build(run, "trim_search_reset", RESET_SOURCES, width)
    jobs = [Job("directed", directed, [], DIRECTED_FIGURES), Job("reset", reset, [], RESET_FIGURES)]
    results = dict(zip((job.name for job in jobs), run_jobs(run, jobs)))
    print(f"directed bench and reset test at width {width}")
    for name in DIRECTED_FIGURES:
        print(f"{name} = {results['directed'][name]}")
    for name in RESET_FIGURES:
        print(f"{name} = {results['reset'][name]}")
    return 0


def main(argv: list[str]) -> int:
    args = options(argv)
    run = args.out.resolve()
    run.mkdir(parents=True, exist_ok=True)
    if args.width != MODEL_WIDTH:
        return run_directed(run, args.width)

    if args.parameters is None:
        parameters = write_block_parameters(run)
    elif args.parameters.is_file():
        parameters = args.parameters.resolve()
    else:
        raise RuntimeError(f"no parameter file {args.parameters}")

    bench = build(run, "trim_search_bench", BENCH_SOURCES)
    reset = build(run, "trim_search_reset", RESET_SOURCES, MODEL_WIDTH)
    directed = build(run, "trim_search_directed", DIRECTED_SOURCES, MODEL_WIDTH)
    jobs = bench_jobs(run, bench, parameters, args.draws)
    jobs[1:1] = [Job("reset", reset, [], RESET_FIGURES), Job("directed", directed, [], DIRECTED_FIGURES)]
    results = dict(zip((job.name for job in jobs), run_jobs(run, jobs)))
    merge_corners(jobs, args.corners or run / "corners.txt", args.draws)

    totals = {name: sum(result.get(name, 0) for result in results.values())
              for name in BENCH_FIGURES}
    if totals["draws"] != args.draws:
        raise RuntimeError(f"the jobs ran {totals['draws']} draws, not {args.draws}")
    print(f"{totals['landed']} of {totals['draws']} draws landed, {len(jobs)} jobs on {WORKERS} workers")
    print(f"checks = {totals['checks']}")
    print(f"failures = {totals['failures']}")
    print(f"trim_yield_pct = {100.0 * totals['landed'] / totals['draws']:.2f}")
    for name in RESET_FIGURES:
        print(f"{name} = {results['reset'][name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
