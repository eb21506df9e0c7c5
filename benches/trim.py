# ============================================================================
# trim.py                       Tester search on the whole filter
# ============================================================================

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from vantune import ngspice
from vantune.ngspice import measured
from vantune.response import attenuation_db, corner
from vantune.tester import GUARDED, Window, parse_window, strobe_limit
from vantune.thd import thd_db
from vantune.wrdata import read_wrdata

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])

THD_F0_HZ = 100e3
THD_VPPD = 1.0

STROBES  = ("too_high", "too_low")
CODE_MIN = 0

# tester, firmware and transient timing (ns)
CLOCK_NS  = 20.0
EDGE_NS   = 0.5
RESET_NS  = 5 * CLOCK_NS
SETTLE_NS = 6 * CLOCK_NS
STROBE_NS = 4 * CLOCK_NS
LOAD_NS   = 2 * CLOCK_NS
HOLD_NS   = 4 * CLOCK_NS
STEP_NS   = 1.0


# ----------------------------------------------------------------------------
# Products
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Product:
    cell: str
    network: str
    filter: str
    logic: str
    width: int


PRODUCTS = {
    "second": Product("filter",  "network.sp",  "filter.sp",  "trim_search_cosim",  3),
    "third":  Product("filter3", "network3.sp", "filter3.sp", "trim_search4_cosim", 4),
}


@dataclass(frozen=True)
class Setup:
    """Product, bank width and tester window of one bench run."""

    product: Product
    width: int
    window: Window

    @property
    def code_reset(self) -> int:
        return 1 << (self.width - 1)

    @property
    def code_max(self) -> int:
        return (1 << self.width) - 1

    @property
    def max_strobes(self) -> int:
        return strobe_limit(self.width)

    @property
    def inputs(self) -> tuple[str, ...]:
        codes = tuple(f"code_in{bit}" for bit in range(self.width))
        return ("clk", "rst_n", "test_mode", *STROBES, *codes, "code_load")

    @property
    def outputs(self) -> tuple[str, ...]:
        return (*self.code_pins, "done", "oor")

    @property
    def code_pins(self) -> tuple[str, ...]:
        return tuple(f"c{bit}" for bit in range(self.width))

    @property
    def cosim(self) -> Path:
        return ROOT / "build" / "cosim" / f"{self.product.logic}.vvp"

    def bits(self, code: int) -> str:
        return f"{code:0{self.width}b}"


SETUP = Setup(PRODUCTS["second"], PRODUCTS["second"].width, GUARDED)


def configure(product: str = "second", width: int | None = None,
              window: Window = GUARDED) -> Setup:
    """Set the product, width and window that every step below uses."""
    global SETUP
    if product not in PRODUCTS:
        raise ValueError(f"unknown product {product!r}; known products: {', '.join(PRODUCTS)}")
    chosen = PRODUCTS[product]
    width = chosen.width if width is None else width
    if width != chosen.width:
        raise ValueError(f"the {product}-order filter has {chosen.width} code bits, not {width}")
    SETUP = Setup(chosen, width, window)
    return SETUP


def add_options(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--product", choices=tuple(PRODUCTS), default="second",
                        help="filter order (default second)")
    parser.add_argument("--width", type=int,
                        help="code bits (default 3 for second, 4 for third)")
    parser.add_argument("--window", type=parse_window, default=GUARDED, metavar="LOW,HIGH",
                        help="tester window in MHz (default the guarded window)")


def configure_from(arguments: argparse.Namespace) -> Setup:
    return configure(arguments.product, arguments.width, arguments.window)


# ----------------------------------------------------------------------------
# Bench around the filter
# ----------------------------------------------------------------------------

# Outside test mode another block may hold the shared test bus.
BUS_STATES = ("float", "low", "high")


def bus_lines(bus: str, vdd: float) -> str:
    if bus not in BUS_STATES:
        raise ValueError(f"unknown test-bus state {bus!r}")
    if bus == "float":
        return ""
    level = 0 if bus == "low" else vdd
    return f"xhold atb0 atb1 atb2 atb3 hold bus_holder\nvhold hold 0 {level}"


def bench(code_lines: str, test_mode: str, adc_on: bool, source: str,
          vdd: float = VDD, header: str = HEADER, bus: str = "float",
          sampler: str | None = None) -> str:
    """Filter, supply and the bench surroundings.

    The ADC sampler's gates sit at a fixed level, or follow the lines given
    as sampler, which drive adc_g and adc_gn.
    """
    if sampler is None:
        sampler = (f"vadc  adc_g  0 {vdd if adc_on else 0}\n"
                   f"vadcn adc_gn 0 {0 if adc_on else vdd}")
    product, codes = SETUP.product, " ".join(SETUP.code_pins)
    return f"""
.include {header}
.include {NETLIST}
.include {ROOT}/spice/{product.network}
.include {ROOT}/spice/{product.filter}
.include {ROOT}/benches/fixture.sp

xdut inp inn outp outn ibias tm {codes} atb0 atb1 atb2 atb3 vdd 0 {product.cell}
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 adc_g adc_gn vdd surround

vdd   vdd 0 {vdd}
{sampler}
{test_mode}
{code_lines}
{source}
{bus_lines(bus, vdd)}
"""


def quiet_source() -> str:
    return f"vsp sp 0 {VDD / 2}\nvsn sn 0 {VDD / 2}"


def ac_source(vdd: float = VDD) -> str:
    return f"vsp sp 0 dc {vdd / 2} ac 0.5\nvsn sn 0 dc {vdd / 2} ac 0.5 180"


def dc_code(code: int, vdd: float = VDD) -> str:
    return "\n".join(f"vc{bit} c{bit} 0 {vdd if code >> bit & 1 else 0}"
                     for bit in range(SETUP.width))


def header_at(name: str, temp: float, vdd: float) -> str:
    """Copy of the corner's header at another temperature and supply."""
    lines = Path(HEADER).read_text().splitlines()
    found = set()
    for index, line in enumerate(lines):
        words = line.lower().replace("=", " = ").split()
        if words[:1] == [".temp"]:
            lines[index] = f".temp {temp:g}"
            found.add("temp")
        elif words[:3] == [".param", "vdd", "="]:
            lines[index] = f".param vdd={vdd:g}"
            found.add("vdd")
    if found != {"temp", "vdd"}:
        raise RuntimeError(f"{HEADER} lacks its .temp or vdd line")
    path = RUN / f"{name}.header.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(name: str, text: str) -> str:
    return ngspice.run(RUN, name, text)


# ----------------------------------------------------------------------------
# Tester rules
# ----------------------------------------------------------------------------

def next_strobe(f3db_mhz: float) -> str | None:
    """Strobe for a test-mode corner, or None inside the tester's window."""
    return SETUP.window.strobe_for(f3db_mhz * 1e6)


def step_code(code: int, out_of_range: int, strobe: str, rising: bool) -> tuple[int, int]:
    """Code and out_of_range after one strobe."""
    if strobe not in STROBES:
        raise ValueError(f"unknown strobe {strobe!r}")
    if not CODE_MIN <= code <= SETUP.code_max:
        raise ValueError(f"code {code} outside {SETUP.bits(CODE_MIN)} to "
                         f"{SETUP.bits(SETUP.code_max)}")
    if out_of_range or not rising:
        return code, out_of_range
    if strobe == "too_high":
        return (code, 1) if code == SETUP.code_max else (code + 1, 0)
    return (code, 1) if code == CODE_MIN else (code - 1, 0)


def search_steps(strobes: list[str], release: bool = True) -> list[tuple[int, int]]:
    """Code and out_of_range the logic must hold at test-mode entry and after each strobe.

    A held strobe gives no new rising edge, so the repeat of a held strobe
    does not step.
    """
    steps = [(SETUP.code_reset, 0)]
    previous = None
    for strobe in strobes:
        rising = release or strobe != previous
        steps.append(step_code(*steps[-1], strobe, rising))
        previous = strobe
    return steps


def expected_reads(strobes: list[str], reload: int,
                   release: bool = True) -> list[tuple[int, int, int]]:
    """Code, out_of_range and done at every pin read of the sequence.

    done is clear while a strobe is high or out_of_range is set. The exit
    holds the flags, and reset clears them, with the reset code until the reload.
    """
    steps = search_steps(strobes, release)
    reads = [(*steps[0], 1)]
    for index, (code, out_of_range) in enumerate(steps[1:]):
        following = strobes[index + 1] if index + 1 < len(strobes) else None
        held = not release and following in (strobes[index], None)
        reads.append((code, out_of_range, 0 if held else 1 - out_of_range))
    code, out_of_range = steps[-1]
    reads.append((code, out_of_range, 1 - out_of_range))
    reads.append((SETUP.code_reset, 0, 0))
    reads.append((reload, 0, 0))
    return reads


# ----------------------------------------------------------------------------
# Tester and firmware events
# ----------------------------------------------------------------------------

def sequence(strobes: list[str], reload: int,
             release: bool = True) -> tuple[dict, list[tuple[str, float]], float]:
    """Input events as (time, level) per input, pin reads as (step, time), and the end time.

    Without release the tester leaves a strobe high while the next step needs
    the same one, and the last strobe stays high until done and out_of_range
    have been read.
    """
    for strobe in strobes:
        if strobe not in STROBES:
            raise ValueError(f"unknown strobe {strobe!r}")
    if not CODE_MIN <= reload <= SETUP.code_max:
        raise ValueError(f"reload code {reload} outside {SETUP.bits(CODE_MIN)} to "
                         f"{SETUP.bits(SETUP.code_max)}")

    # Inputs change on a falling clock edge, half a period from the sampling
    # edge, and pins are read one clock before the next input change.
    events = {key: [] for key in SETUP.inputs[1:]}
    reads = []

    # reset and test-mode entry
    events["rst_n"].append((RESET_NS, 1))
    time = RESET_NS + SETTLE_NS
    events["test_mode"].append((time, 1))
    time += SETTLE_NS
    reads.append(("test-mode entry", time - CLOCK_NS))

    # search
    for index, strobe in enumerate(strobes):
        following = strobes[index + 1] if index + 1 < len(strobes) else None
        events[strobe].append((time, 1))
        if release or following not in (strobe, None):
            events[strobe].append((time + STROBE_NS, 0))
        time += STROBE_NS + SETTLE_NS
        reads.append((f"strobe {index + 1} ({strobe})", time - CLOCK_NS))
    if not release and strobes:
        events[strobes[-1]].append((time, 0))
        time += SETTLE_NS

    # test-mode exit and a second reset
    events["test_mode"].append((time, 0))
    time += SETTLE_NS
    reads.append(("test-mode exit", time - CLOCK_NS))
    events["rst_n"] += [(time, 0), (time + RESET_NS, 1)]
    time += RESET_NS + SETTLE_NS
    reads.append(("reset", time - 2 * CLOCK_NS))

    # reload at the firmware's minimum timing
    for bit in range(SETUP.width):
        if reload >> bit & 1:
            events[f"code_in{bit}"] += [(time - CLOCK_NS, 1), (time + HOLD_NS, 0)]
    events["code_load"] += [(time, 1), (time + LOAD_NS, 0)]
    time += HOLD_NS + SETTLE_NS
    reads.append(("reload", time - CLOCK_NS))
    return events, reads, time


def pwl(name: str, node: str, events: list[tuple[float, int]]) -> str:
    """Voltage source starting low and stepping between rails at the given times (ns)."""
    points = [(0.0, 0)]
    level = 0
    for time, value in events:
        if value == level:
            continue
        points.append((time, level))
        points.append((time + EDGE_NS, value))
        level = value
    text = " ".join(f"{t}n {v * VDD}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


# ----------------------------------------------------------------------------
# Logic in the loop
# ----------------------------------------------------------------------------

def level(value: float, pin: str, step: str) -> int:
    if value < 0.3 * VDD:
        return 0
    if value > 0.7 * VDD:
        return 1
    raise RuntimeError(f"{step}: pin {pin} at {value:.3g} V, between the logic levels")


def check_pins(reads: list[tuple[str, float]], pins: list[dict],
               expected: list[tuple[int, int, int]]) -> None:
    """Fail at the first read whose code, out_of_range or done differs from the search rules."""
    if len(pins) != len(expected) or len(reads) != len(expected):
        raise RuntimeError(f"{len(pins)} pin reads for {len(expected)} expected steps")
    for (step, _), read, (code, out_of_range, done) in zip(reads, pins, expected):
        if (read["code"], read["oor"], read["done"]) != (code, out_of_range, done):
            raise RuntimeError(f"{step}: pins read code {SETUP.bits(read['code'])}, "
                               f"out_of_range {read['oor']}, done {read['done']}, "
                               f"expected code {SETUP.bits(code)}, "
                               f"out_of_range {out_of_range}, done {done}")


# ngspice lowercases d_cosim's sim_args, so the image is handed over by a
# lowercase name in the run folder, whatever the checkout's path.
def cosim_link() -> str:
    return SETUP.cosim.name.lower()


def link_cosim() -> None:
    cosim = SETUP.cosim
    if not cosim.exists():
        raise RuntimeError(f"{cosim} is missing; run make first")
    link = RUN / cosim_link()
    if link.is_symlink() and link.resolve() == cosim.resolve():
        return
    link.unlink(missing_ok=True)
    link.symlink_to(cosim.resolve())


def logic_run(name: str, strobes: list[str], reload: int,
              release: bool = True) -> tuple[list[tuple[str, float]], list[dict]]:
    """One transient of the whole circuit with the search logic; pins at every read."""
    link_cosim()
    events, reads, stop = sequence(strobes, reload, release)
    sources = [f"vclk clk 0 pulse(0 {VDD} {CLOCK_NS / 2}n {EDGE_NS}n {EDGE_NS}n "
               f"{CLOCK_NS / 2 - EDGE_NS}n {CLOCK_NS}n)"]
    inputs, outputs = SETUP.inputs, SETUP.outputs
    sources += [pwl(f"v{key}", key, events[key]) for key in inputs[1:]]
    bridged_in = " ".join(f"d_{key}" for key in inputs)
    bridged_out = " ".join(f"d_{key}" for key in outputs)

    # d_cosim lists run from the most significant bit of the wrapper's vectors
    digital_in = " ".join(f"d_{key}" for key in reversed(inputs))
    digital_out = " ".join(f"d_{key}" for key in reversed(outputs))
    text = f"""trim {name}: search logic in the loop
{bench("", "", adc_on=False, source=quiet_source())}
* the test-mode line of the filter follows the logic's input pin
vtmlink tm test_mode 0

* tester and firmware
{chr(10).join(sources)}

* search logic
.model to_digital adc_bridge(in_low={0.3 * VDD} in_high={0.7 * VDD})
.model to_analog dac_bridge(out_low=0 out_high={VDD} t_rise=0.3n t_fall=0.3n)
.model search d_cosim(simulation="ivlng" sim_args=["{cosim_link()}"])
abridge_in [{" ".join(inputs)}] [{bridged_in}] to_digital
alogic [{digital_in}] [{digital_out}] search
abridge_out [{bridged_out}] [{" ".join(outputs)}] to_analog
rdone done 0 100k
roor oor 0 100k

.control
set num_threads=1
tran {STEP_NS}n {stop}n
"""
    for index, (_, time) in enumerate(reads):
        for key in outputs:
            text += f"meas tran {key}_{index} find v({key}) at={time}n\n"
    text += ".endc\n.end\n"
    log = run(name, text)

    pins = []
    for index, (step, _) in enumerate(reads):
        read = {key: level(measured(log, f"{key}_{index}"), key, step) for key in outputs}
        read["code"] = sum(read[pin] << bit for bit, pin in enumerate(SETUP.code_pins))
        pins.append(read)
    points = next((line.split(":")[1].strip() for line in log.splitlines()
                   if line.startswith("No. of Data Rows")), "unknown")
    print(f"logic transient: {stop / 1e3:g} us, {points} timepoints")
    return reads, pins


def verify(strobes: list[str], code: int, release: bool = True) -> dict:
    """Tester sequence on the logic; code pins checked after entry, each strobe, exit and reset."""
    reads, pins = logic_run("logic", strobes, code, release)
    for (step, _), read in zip(reads, pins):
        print(f"pins after {step}: code {SETUP.bits(read['code'])}, done {read['done']}, "
              f"out_of_range {read['oor']}")
    check_pins(reads, pins, expected_reads(strobes, code, release))
    searched = pins[len(strobes)]
    return {"code": searched["code"], "done": searched["done"], "oor": searched["oor"],
            "reload": pins[-1]["code"]}


# ----------------------------------------------------------------------------
# Corner and distortion at a held code
# ----------------------------------------------------------------------------

def corner_at(name: str, code: int, mode: str, temp: float = TEMP, vdd: float = VDD,
              bus: str = "float") -> float:
    """Corner in MHz: 'test' reads atb out against atb in, else the output pins."""
    test = mode == "test"
    if test and bus != "float":
        raise ValueError("the tester drives the test bus in test mode")
    ratio = "(v(xsur.t2) - v(xsur.t3)) / (v(xsur.t0) - v(xsur.t1))" if test else \
        "(v(outp) - v(outn)) / (v(inp) - v(inn))"
    header, title = HEADER, f"trim {name}: corner at code {SETUP.bits(code)}, {mode}"
    if (temp, vdd) != (TEMP, VDD):
        header = header_at(name, temp, vdd)
        title += f", {temp:g} C, {vdd:g} V"
    if bus != "float":
        title += f", test bus {bus}"
    text = f"""{title}
{bench(dc_code(code, vdd), f"vtm tm 0 {vdd if test else 0}", adc_on=mode == "closed",
       source=ac_source(vdd), vdd=vdd, header=header, bus=bus)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 100k 10meg
let h = {ratio}
wrdata {name} h
.endc
.end
"""
    run(name, text)
    data = read_wrdata(RUN / name)
    (_, ratio_values), = data.vectors.items()
    return corner(data.scale, ratio_values).f3db_hz / 1e6


def loss_at(name: str, f_mhz: float) -> float:
    """Loss in dB at f_mhz in a sweep that corner_at left."""
    data = read_wrdata(RUN / name)
    (_, ratio_values), = data.vectors.items()
    return attenuation_db(data.scale, ratio_values, f_mhz * 1e6)


def thd_at(code: int, vppd: float = THD_VPPD, bus: str = "float", name: str = "thd") -> float:
    """THD at 100 kHz and vppd at the output, normal mode, ADC switch closed."""
    gain_text = f"""trim gain: passband gain at code {SETUP.bits(code)}, test bus {bus}
{bench(dc_code(code), "vtm tm 0 0", adc_on=True, source=ac_source(), bus=bus)}
.control
set num_threads=1
ac lin 1 {THD_F0_HZ} {THD_F0_HZ}
let g = mag(v(outp) - v(outn))
print g
.endc
.end
"""
    gain = measured(run(f"{name}_gain", gain_text), "g")
    amplitude = vppd / 2 / gain / 2
    period_ns = 1e9 / THD_F0_HZ
    settle_ns = period_ns / 2
    stop_ns = settle_ns + 2 * period_ns
    source = (f"vsp sp 0 sin({VDD / 2} {amplitude} {THD_F0_HZ})\n"
              f"vsn sn 0 sin({VDD / 2} {-amplitude} {THD_F0_HZ})")
    text = f"""trim {name}: distortion at code {SETUP.bits(code)}, {vppd:g} Vppd, test bus {bus}
{bench(dc_code(code), "vtm tm 0 0", adc_on=True, source=source, bus=bus)}
.options reltol=1e-5 vntol=1e-7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n {stop_ns}n {settle_ns}n 5n
linearize v(outp) v(outn)
wrdata {name} v(outp) v(outn)
.endc
.end
"""
    run(name, text)
    data = read_wrdata(RUN / name)
    positive, negative = data.vectors.values()
    return thd_db(data.scale, positive, THD_F0_HZ, negative=negative)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def ac_search(release: bool = True) -> tuple[list[str], list[tuple[int, float]]]:
    """Tester loop from the reset code by AC; the strobes sent and (code, corner) per step."""
    strobes = []
    readings = []
    while True:
        code, out_of_range = search_steps(strobes, release)[-1]
        f3db = corner_at(f"test{len(strobes)}", code, "test")
        readings.append((code, f3db))
        print(f"step {len(strobes)}: code {SETUP.bits(code)}, test-mode corner {f3db:.4f} MHz")
        strobe = next_strobe(f3db)
        if strobe is None or out_of_range or len(strobes) == SETUP.max_strobes:
            break
        strobes.append(strobe)
    return strobes, readings


def search(release: bool = True) -> tuple[list[str], list[tuple[int, float]], dict]:
    """Tester loop by AC, then the logic over the same strobes.

    Returns the strobes sent, (code, corner) per step, and the pins at the end
    of the search with the reloaded code.
    """
    link_cosim()
    strobes, readings = ac_search(release)
    code, _ = readings[-1]
    return strobes, readings, verify(strobes, code, release)


def report(strobes: list[str], readings: list[tuple[int, float]], pins: dict,
           distortion: bool = True) -> None:
    """Normal-mode corners, and THD unless left out, at the reloaded code."""
    code, f3db_test = readings[-1]
    normal = {}
    for bus in BUS_STATES:
        for mode in ("closed", "open"):
            name = mode if bus == "float" else f"{mode}_bus_{bus}"
            normal[mode, bus] = corner_at(name, pins["reload"], mode, bus=bus)
            print(f"normal mode, sampler {mode}, test bus {bus}: {normal[mode, bus]:.6f} MHz")
    worst = max(normal.values(), key=lambda value: abs(value - 1.6))
    loss = min(loss_at(mode if bus == "float" else f"{mode}_bus_{bus}", 2 * value)
               for (mode, bus), value in normal.items())
    difference = max(abs(value - f3db_test) for value in normal.values()) / f3db_test * 100
    bus_shift = max(abs(normal[mode, bus] / normal[mode, "float"] - 1) * 100
                    for mode, bus in normal)
    thd = {}
    if distortion:
        thd = {bus: thd_at(pins["reload"], bus=bus, name=f"thd_bus_{bus}") for bus in BUS_STATES}
    for bus, value in thd.items():
        print(f"THD at code {SETUP.bits(pins['reload'])}, test bus {bus}: {value:.2f} dB")

    # Codes are printed as bits in a plain line, because every "name = number"
    # line is read as a figure and 100 would read as one hundred.
    print(f"searched code {SETUP.bits(code)}, reloaded code {SETUP.bits(pins['reload'])}")
    print(f"strobes = {len(strobes)}")
    print(f"done = {pins['done']}")
    print(f"out_of_range = {pins['oor']}")
    print(f"reload_match = {int(pins['reload'] == code)}")
    print(f"f3db_test_mhz = {f3db_test:.6g}")
    print(f"f3db_closed_mhz = {normal['closed', 'float']:.6g}")
    print(f"f3db_open_mhz = {normal['open', 'float']:.6g}")
    print(f"f3db_mhz = {worst:.6g}")
    print(f"mode_diff_pct = {difference:.6g}")
    print(f"bus_shift_pct = {bus_shift:.6g}")
    print(f"loss_2x_db = {loss:.6g}")
    if thd:
        print(f"thd_db = {max(thd.values()):.6g}")


def main() -> int:
    parser = argparse.ArgumentParser(description="tester search on the whole filter")
    parser.add_argument("--hold", action="store_true",
                        help="leave a strobe high while the next step needs the same one")
    parser.add_argument("--without-thd", action="store_true",
                        help="leave out the distortion runs, where no row reads THD")
    add_options(parser)
    arguments = parser.parse_args()
    configure_from(arguments)
    report(*search(not arguments.hold), distortion=not arguments.without_thd)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
