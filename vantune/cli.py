# ============================================================================
# cli.py                        Command line for testbench post scripts
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass

from vantune.loop import LoopError, gain_margin_db, phase_margin_deg, worst
from vantune.response import attenuation_db, corner
from vantune.thd import thd_db
from vantune.wrdata import Wrdata, read_wrdata

_LABEL = re.compile(r"[A-Za-z0-9_]+")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _figure(name: str, value: float) -> str:
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}, which is not a figure")
    return f"{name} = {value:.6g}"


# ----------------------------------------------------------------------------
# File layouts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class _Layout:
    scale: str
    analysis: str
    counts: tuple[int, ...]
    vectors: str
    kind: str
    vector: str


_RATIO     = _Layout("frequency", "an AC sweep", (1,),   "the one ratio vector",              "complex", "the complex ratio")
_LOOP_GAIN = _Layout("frequency", "an AC sweep", (1,),   "the one loop gain",                 "complex", "the complex loop gain")
_WAVEFORM  = _Layout("time",      "a transient", (1, 2), "one signal or a differential pair", "real",    "a real waveform")


def _read(file, layout: _Layout) -> Wrdata:
    data = read_wrdata(file)
    if data.scale_name != layout.scale:
        raise ValueError(
            f"{data.path}: scale is '{data.scale_name}', {layout.analysis} has '{layout.scale}'"
        )
    if len(data.vectors) not in layout.counts:
        raise ValueError(f"{data.path}: {len(data.vectors)} vectors, expected {layout.vectors}")
    for name, values in data.vectors.items():
        kind = "complex" if values.dtype.kind == "c" else "real"
        if kind != layout.kind:
            raise ValueError(f"{data.path}: vector '{name}' is {kind}, expected {layout.vector}")
    return data


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def _response(arguments) -> list[str]:
    if not _LABEL.fullmatch(arguments.label):
        raise ValueError(f"label '{arguments.label}' must be letters, digits and underscores")

    data = _read(arguments.file, _RATIO)
    (ratio,) = data.vectors.values()

    result = corner(data.scale, ratio)
    figures = [
        _figure(f"f3db_{arguments.label}_mhz", result.f3db_hz / 1e6),
        _figure(f"peak_{arguments.label}_db", result.peak_db),
    ]
    if arguments.loss_at is not None:
        loss = attenuation_db(data.scale, ratio, arguments.loss_at * result.f3db_hz)
        figures.append(_figure(f"loss_{arguments.label}_db", loss))
    return figures


def _thd(arguments) -> list[str]:
    if not _NAME.fullmatch(arguments.name):
        raise ValueError(f"name '{arguments.name}' is not a valid figure name")
    try:
        f0 = float(arguments.f0)
    except ValueError:
        raise ValueError(f"F0_HZ '{arguments.f0}' is not a number in Hz") from None

    data = _read(arguments.file, _WAVEFORM)

    # A pair is read as positive, then negative, in the order written.
    signals = list(data.vectors.values())
    negative = signals[1] if len(signals) == 2 else None
    return [_figure(arguments.name, thd_db(data.scale, signals[0], f0, negative=negative))]


def _worst_margin(arguments, extract) -> list[str]:
    if not _NAME.fullmatch(arguments.name):
        raise ValueError(f"name '{arguments.name}' is not a valid figure name")

    margins = []
    for file in arguments.files:
        data = _read(file, _LOOP_GAIN)
        (loop_gain,) = data.vectors.values()

        # Several files are read at once, so the error names the one at fault.
        try:
            margins.append(extract(data.scale, loop_gain, arguments.inverted_start))
        except LoopError as error:
            raise LoopError(f"{data.path}: {error}") from None
    return [_figure(arguments.name, worst(margins))]


def _margin(arguments) -> list[str]:
    return _worst_margin(arguments, phase_margin_deg)


def _gain_margin(arguments) -> list[str]:
    return _worst_margin(arguments, gain_margin_db)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m vantune",
        description="Extract figures from ngspice wrdata files.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    response = commands.add_parser("response", help="-3 dB frequency and peaking of an AC ratio")
    response.add_argument("file", help="wrdata file with frequency and one complex vector")
    response.add_argument("label", help="label placed in the figure names")
    response.add_argument("--loss-at", type=float, metavar="MULTIPLE",
                          help="also print the loss at this multiple of the corner")
    response.set_defaults(handler=_response)

    thd = commands.add_parser("thd", help="THD of a linearized transient")
    thd.add_argument("file", help="wrdata file with time and one signal or a pair")
    thd.add_argument("f0", metavar="F0_HZ", help="fundamental frequency in Hz")
    thd.add_argument("name", nargs="?", default="thd_db", help="figure name (thd_db)")
    thd.set_defaults(handler=_thd)

    for command, handler, about in (
        ("margin",      _margin,      "worst phase margin of probed loop gains"),
        ("gain-margin", _gain_margin, "worst gain margin of probed loop gains"),
    ):
        margin = commands.add_parser(command, help=about)
        margin.add_argument("name", help="figure name")
        margin.add_argument(
            "files", metavar="FILE", nargs="+", help="wrdata file with frequency and the complex T"
        )
        margin.add_argument(
            "--inverted-start", action="store_true",
            help="T starts near -180 deg, the break leaving a positive loop closed",
        )
        margin.set_defaults(handler=handler)
    return parser


def main(argv=None) -> int:
    arguments = _parser().parse_args(argv)

    # Every figure is computed before any is printed, so a failure prints none.
    try:
        lines = arguments.handler(arguments)
    except ValueError as error:
        print(f"vantune: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0
