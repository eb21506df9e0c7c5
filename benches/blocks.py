# ============================================================================
# blocks.py                     Block simulations behind the filter model
# ============================================================================

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vantune import ngspice
from vantune.ngspice import measured
from vantune.thd import harmonic_amplitudes
from vantune.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
F_FIT_HZ = 1.6e6
F_HD3_HZ = 100e3
HD3_VPPD = 1.0
MAX_LAG_RAD = 0.1
MIM = "sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77"
GATES = " ".join(f"byp{bit} byp{bit}n" for bit in range(3))


class BlockError(RuntimeError):
    """A block simulation that gave no usable figure."""


@dataclass
class Opamp:
    a0: float
    gbw_hz: float
    p2_hz: float
    vos: float
    c_in: float
    k3: float = 0.0


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

class Simulator:
    def __init__(self, run_dir: Path):
        self.run_dir = Path(run_dir)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def run(self, name: str, body: str, control: str) -> str:
        return ngspice.run(self.run_dir, name, f"""{name}: block simulation for the filter model
.include {self.header}
.include {self.netlist}
{body}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
""")


def code_sources(code: int, vdd: float) -> str:
    return "\n".join(f"vc{bit} c{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(3))


def code_loop(body: str) -> str:
    """ngspice control loop over the eight codes; $code is the code inside."""
    return f"""set vhi = $&v(vdd)
foreach code 0 1 2 3 4 5 6 7
  alter vc0 dc = ($code % 2) * $vhi
  alter vc1 dc = (floor($code / 2) % 2) * $vhi
  alter vc2 dc = floor($code / 4) * $vhi
{body}
end"""


# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------

def wire_loads() -> dict[str, float]:
    """Estimated loads of the network, by net (F)."""
    loads = {}
    pattern = re.compile(r"^c\w+\s+(\w+)\s+vss\s+([0-9.]+)f\s*$", re.IGNORECASE)
    for line in (ROOT / "spice" / "network.sp").read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            loads[match.group(1)] = float(match.group(2)) * 1e-15
    for net in ("vg1n", "vg2n", "o1p", "outp"):
        if net not in loads:
            raise BlockError(f"no estimated load on {net} in spice/network.sp")
    return loads


# ----------------------------------------------------------------------------
# Banks: R(code) at DC, load and transfer delay at the virtual-ground end
# ----------------------------------------------------------------------------

def banks(sim: Simulator) -> dict[str, list[float]]:
    half = sim.vdd / 2
    body = f"""xdrv  c0 c1 c2 {GATES} vdd 0 switch_driver
xloop la  vgl  {GATES} vdd 0 resistor_bank
xdamp da  vgd  {GATES} vdd 0 damping_bank
xloopt lat vglt {GATES} vdd 0 resistor_bank
xdampt dat vgdt {GATES} vdd 0 damping_bank
vdd   vdd  0 {sim.vdd}
vvgl  vgl  0 dc {half} ac 1
vvgd  vgd  0 dc {half} ac 1
vla   la   0 dc {half + 0.01}
vda   da   0 dc {half + 0.01}
vvglt vglt 0 dc {half}
vvgdt vgdt 0 dc {half}
vlat  lat  0 dc {half + 0.01} ac 1
vdat  dat  0 dc {half + 0.01} ac 1
{code_sources(0, sim.vdd)}"""
    # Each bank is read twice with its other end at AC ground: driven at the
    # virtual-ground end for Y22, whose imaginary part is the load there, and
    # driven at the far end for -Y21 = g (1 - j w tau), the current it
    # delivers into the virtual ground. The gate capacitance on the inner
    # nodes sits behind the parts in circuit, so tau changes with the code.
    control = "op\n" + code_loop(f"""  op
  let rl = 0.01 / (-i(vla))
  let rd = 0.01 / (-i(vda))
  echo "r_loop_$code = $&rl"
  echo "r_damp_$code = $&rd"
  ac lin 1 {F_FIT_HZ} {F_FIT_HZ}
  let cl = imag(-i(vvgl)) / (2 * pi * {F_FIT_HZ})
  let cd = imag(-i(vvgd)) / (2 * pi * {F_FIT_HZ})
  let tl = -ph(i(vvglt)) / (2 * pi * {F_FIT_HZ})
  let td = -ph(i(vvgdt)) / (2 * pi * {F_FIT_HZ})
  echo "c_loop_$code = $&cl"
  echo "c_damp_$code = $&cd"
  echo "tau_loop_$code = $&tl"
  echo "tau_damp_$code = $&td"
  destroy all""")
    log = sim.run("banks", body, control)
    figures = {key: [measured(log, f"{key}_{code}") for code in CODES]
               for key in ("r_loop", "r_damp", "c_loop", "c_damp", "tau_loop", "tau_damp")}

    # The model takes the delay as the first-order term of the phase, which
    # holds only while the lag is small.
    for key in ("tau_loop", "tau_damp"):
        for code, tau in enumerate(figures[key]):
            if not 0.0 <= 2 * math.pi * F_FIT_HZ * tau < MAX_LAG_RAD:
                raise BlockError(f"{key} at code {code:03b} is {tau:g} s, outside 0 to "
                                 f"{MAX_LAG_RAD} rad at {F_FIT_HZ:g} Hz")
    return figures


# ----------------------------------------------------------------------------
# Integrating capacitor
# ----------------------------------------------------------------------------

def capacitor(sim: Simulator) -> float:
    body = f"""xc top 0 {MIM}
vtop top 0 dc 0 ac 1"""
    control = f"""ac lin 1 {F_FIT_HZ} {F_FIT_HZ}
let c = imag(-i(vtop)) / (2 * pi * {F_FIT_HZ})
echo "c_mim = $&c" """
    return measured(sim.run("capacitor", body, control), "c_mim")


# ----------------------------------------------------------------------------
# Op-amps in open loop, each into its own load in the filter
# ----------------------------------------------------------------------------

def opamp_load(stage: int, loads: dict[str, float]) -> str:
    """What each op-amp output drives in the filter, returned to AC ground (hold)."""
    wire = loads["o1p"] if stage == 1 else loads["outp"]
    text = f"""xcp hold outp {MIM}
xcn hold outn {MIM}
cwp outp 0 {wire}
cwn outn 0 {wire}
xbp outp hold {GATES} vdd 0 resistor_bank
xbn outn hold {GATES} vdd 0 resistor_bank
"""
    if stage == 1:
        text += f"""xqp outp hold {GATES} vdd 0 damping_bank
xqn outn hold {GATES} vdd 0 damping_bank
"""
    else:
        text += """xmux hold hold outp outn 0 atb0 atb1 atb2 atb3 vdd 0 test_mux
xadc outp outn vdd 0 vdd 0 adc_load
xbus atb0 atb1 atb2 atb3 t0 t1 t2 t3 0 tester_bus
"""
    return text


def opamp_rig(sim: Simulator, stage: int, loads: dict[str, float]) -> str:
    return f""".include {ROOT}/benches/fixture.sp
xdut inp inn outp outn outp outn vcm ib1 vdd 0 opamp
xbias ibias ib1 ib2 vcm vdd 0 bias_tree
xdrv  c0 c1 c2 {GATES} vdd 0 switch_driver
iref  vdd ibias 20u
vdd   vdd  0 {sim.vdd}
vhold hold 0 {sim.vdd / 2}
{code_sources(4, sim.vdd)}
{opamp_load(stage, loads)}"""


def open_loop(sim: Simulator, stage: int, loads: dict[str, float]) -> Opamp:
    # A 1 GOhm, 1 F path closes the loop at DC only, so the bias settles and
    # the AC sweep sees the open loop. At DC the loop makes a follower, whose
    # output difference is the input offset.
    body = opamp_rig(sim, stage, loads) + f"""
rfp  outn inp 1g
rfn  outp inn 1g
cfp  inp sp 1
cfn  inn sn 1
vsp  sp 0 dc {sim.vdd / 2} ac 0.5
vsn  sn 0 dc {sim.vdd / 2} ac -0.5
"""
    name = f"opamp{stage}"
    control = f"""op
let offset = v(outp) - v(outn)
echo "offset = $&offset"
ac dec 100 1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let input = -i(vsp) / v(inp)
wrdata {name} gain input"""
    log = sim.run(name, body, control)
    data = read_wrdata(sim.run_dir / name)
    gain = data.vector("gain")
    admittance = data.vector("input")
    frequency = data.scale

    def at(values, f):
        return np.interp(math.log(f), np.log(frequency), values)

    a0 = float(np.abs(gain[np.argmin(np.abs(frequency - 10.0))]))
    magnitude = math.exp(at(np.log(np.abs(gain)), F_FIT_HZ))
    lag = -math.radians(at(np.degrees(np.unwrap(np.angle(gain))), F_FIT_HZ))
    p1, p2 = fit_two_poles(a0, magnitude, lag, F_FIT_HZ)
    c_in = at(admittance.imag, F_FIT_HZ) / (2 * math.pi * F_FIT_HZ)
    return Opamp(a0=a0, gbw_hz=a0 * p1, p2_hz=p2, vos=measured(log, "offset"), c_in=c_in)


def fit_two_poles(a0: float, magnitude: float, lag: float, f: float) -> tuple[float, float]:
    """Poles of A0/((1+jf/p1)(1+jf/p2)) that give the measured |A| and phase lag at f."""
    p2 = math.inf
    for _ in range(50):
        second = 1.0 if math.isinf(p2) else math.hypot(1.0, f / p2)
        ratio = a0 / (magnitude * second)
        if ratio <= 1.0:
            raise BlockError(f"open-loop gain at {f:g} Hz is not below its DC value")
        p1 = f / math.sqrt(ratio * ratio - 1.0)
        excess = lag - math.atan(f / p1)
        if excess <= 0.0:
            raise BlockError(f"no phase lag beyond the first pole at {f:g} Hz ({math.degrees(excess):.3f} deg)")
        p2 = f / math.tan(excess)
    return p1, p2


def distortion(sim: Simulator, stage: int, loads: dict[str, float], amp: Opamp) -> float:
    """Cubic output term k3 from HD3 of an inverting amplifier of gain -1."""
    # The op-amp closes its loop through two loop banks at code 100, so the
    # measured HD3 is the open-loop term divided by |1 + T| at the third
    # harmonic, T = A/2.
    amplitude = HD3_VPPD / 4
    period_ns = 1e9 / F_HD3_HZ
    body = opamp_rig(sim, stage, loads) + f"""
xrip sp  inn {GATES} vdd 0 resistor_bank
xrin sn  inp {GATES} vdd 0 resistor_bank
xrfp outp inn {GATES} vdd 0 resistor_bank
xrfn outn inp {GATES} vdd 0 resistor_bank
vsp  sp 0 sin({sim.vdd / 2} {amplitude} {F_HD3_HZ})
vsn  sn 0 sin({sim.vdd / 2} {-amplitude} {F_HD3_HZ})
.options reltol=1e-5 vntol=1e-7
"""
    name = f"hd3_{stage}"
    control = f"""tran 5n {2.5 * period_ns}n {0.5 * period_ns}n 5n
linearize v(outp) v(outn)
wrdata {name} v(outp) v(outn)"""
    sim.run(name, body, control)
    data = read_wrdata(sim.run_dir / name)
    positive, negative = data.vectors.values()
    harmonics = harmonic_amplitudes(data.scale, positive, F_HD3_HZ, harmonics=3, negative=negative)
    hd3 = harmonics[2] / harmonics[0]
    f3 = 3 * F_HD3_HZ
    open_gain = amp.a0 / ((1 + 1j * f3 * amp.a0 / amp.gbw_hz) * (1 + 1j * f3 / amp.p2_hz))
    peak = harmonics[0]
    return 4.0 * hd3 * abs(1.0 + open_gain / 2.0) / peak ** 2


# ----------------------------------------------------------------------------
# Parameter file of the model
# ----------------------------------------------------------------------------

def block_parameters(run_dir: Path) -> dict[str, list[float]]:
    """Model parameters at the bench's corner, by name; index as in the file."""
    sim = Simulator(run_dir)
    loads = wire_loads()
    bank = banks(sim)
    c_mim = capacitor(sim)
    amps = {}
    for stage in (1, 2):
        amp = open_loop(sim, stage, loads)
        amp.k3 = distortion(sim, stage, loads, amp)
        amps[stage] = amp

    # Each virtual ground carries its wire, the op-amp input and the
    # virtual-ground end of every bank on it (input, feedback and damping on
    # the first, integrating on the second).
    c_vg1 = [loads["vg1n"] + amps[1].c_in + 2 * bank["c_loop"][code] + bank["c_damp"][code]
             for code in CODES]
    c_vg2 = [loads["vg2n"] + amps[2].c_in + bank["c_loop"][code] for code in CODES]
    parameters = {
        "r_in":    bank["r_loop"],
        "r_fb":    bank["r_loop"],
        "r_int":   bank["r_loop"],
        "r_q":     bank["r_damp"],
        "tau_in":  bank["tau_loop"],
        "tau_fb":  bank["tau_loop"],
        "tau_int": bank["tau_loop"],
        "tau_q":   bank["tau_damp"],
        "c_vg1":   c_vg1,
        "c_vg2":   c_vg2,
        "c1":      [c_mim],
        "c2":      [c_mim],
    }
    for key in ("a0", "gbw_hz", "p2_hz", "vos", "k3"):
        parameters[key] = [None] + [getattr(amps[stage], key) for stage in (1, 2)]
    for key, values in parameters.items():
        for value in values:
            if value is not None and not math.isfinite(value):
                raise BlockError(f"parameter {key} is not finite")
    return parameters


def write_parameters(path: Path, parameters: dict[str, list[float]]) -> Path:
    lines = []
    for key, values in parameters.items():
        lines += [f"{key} {index} {value:.9e}" for index, value in enumerate(values) if value is not None]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_block_parameters(run_dir: Path) -> Path:
    run_dir = Path(run_dir)
    return write_parameters(run_dir / "model_parameters.txt", block_parameters(run_dir))
