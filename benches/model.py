# ============================================================================
# model.py                      Filter model against the transistors
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from blocks import CODES, BlockError, Simulator, code_loop, code_sources, write_block_parameters  # noqa: E402
from vantune.response import corner  # noqa: E402
from vantune.tester import strobe_for, strobe_limit  # noqa: E402
from vantune.wrdata import read_wrdata  # noqa: E402

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
SOURCES = [ROOT / "model" / "filter_model.sv", ROOT / "model" / "corner_meter.sv",
           ROOT / "benches" / "model_tb.sv"]
CODE_START = 4
WIDTH = 3


# ----------------------------------------------------------------------------
# Transistor corner at every code, normal mode, ADC switch closed
# ----------------------------------------------------------------------------

def transistor_corners(sim: Simulator) -> list[float]:
    body = f""".include {ROOT}/spice/network.sp
.include {ROOT}/spice/filter.sp
.include {ROOT}/benches/fixture.sp
xdut inp inn outp outn ibias tm c0 c1 c2 atb0 atb1 atb2 atb3 vdd 0 filter
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 vdd 0 vdd surround
vdd vdd 0 {sim.vdd}
vtm tm  0 0
{code_sources(0, sim.vdd)}
vsp sp 0 dc {sim.vdd / 2} ac 0.5
vsn sn 0 dc {sim.vdd / 2} ac 0.5 180"""
    control = "op\n" + code_loop("""  ac dec 200 100k 10meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata filter_$code h
  destroy all""")
    sim.run("filter", body, control)
    corners = []
    for code in CODES:
        data = read_wrdata(RUN / f"filter_{code}")
        (_, response), = data.vectors.items()
        corners.append(corner(data.scale, response).f3db_hz / 1e6)
    return corners


# ----------------------------------------------------------------------------
# Model corner at every code
# ----------------------------------------------------------------------------

def model_corners(parameters: Path) -> list[float]:
    binary = RUN / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameters}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (RUN / "model_tb.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log.upper():
        raise BlockError(f"model run failed: {log[-400:]}")

    corners = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 9 and words[:2] == ["model", "code"] and words[3] == "f3db_hz":
            corners[int(words[2])] = float(words[4]) / 1e6
    if sorted(corners) != list(CODES):
        raise BlockError(f"model run printed corners for codes {sorted(corners)}, not all eight")
    return [corners[code] for code in CODES]


# ----------------------------------------------------------------------------
# Search rule on a table of corners
# ----------------------------------------------------------------------------

def searched_code(corners: list[float]) -> tuple[int, str]:
    """Code where the tester stops, and why: in window, out of range, or strobe limit."""
    code = CODE_START
    for _ in range(strobe_limit(WIDTH)):
        strobe = strobe_for(corners[code] * 1e6)
        if strobe == "too_high":
            if code == 7:
                return code, "out of range"
            code += 1
        elif strobe == "too_low":
            if code == 0:
                return code, "out of range"
            code -= 1
        else:
            return code, "in window"
    # A corner that does not fall with the code can send the tester back and
    # forth until its strobe limit.
    return code, "strobe limit"


def main() -> int:
    parameters = write_block_parameters(RUN)
    model = model_corners(parameters)
    transistors = transistor_corners(Simulator(RUN))

    errors = [(m - t) / t * 100 for m, t in zip(model, transistors)]
    for code in CODES:
        print(f"code {code:03b}: model {model[code]:.4f} MHz, transistors {transistors[code]:.4f} MHz, "
              f"error {errors[code]:+.3f} %")
    steps = [(model[code] / model[code + 1] - 1) * 100 for code in range(7)]

    model_code, model_end = searched_code(model)
    transistor_code, transistor_end = searched_code(transistors)
    print(f"search ends at code {model_code:03b} ({model_end}) on the model "
          f"and at {transistor_code:03b} ({transistor_end}) on the transistors")

    print(f"f3db_err_pct = {max(abs(error) for error in errors):.6g}")
    print(f"code_match = {int(model_code == transistor_code and model_end == transistor_end)}")
    print(f"step_min_pct = {min(steps):.6g}")
    print(f"step_max_pct = {max(steps):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
