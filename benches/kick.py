# ============================================================================
# kick.py                       ADC sampler closed onto charged capacitors
# ============================================================================

import sys

import numpy as np

import trim
from trim import VDD, bench, dc_code, run
from vantune.ngspice import measured
from vantune.settle import error_at, final_value, settling_time
from vantune.wrdata import read_wrdata

VCM = VDD / 2
OUTPUT_V = 0.5
GAIN_PROBE_V = 0.25

# starting charge of the sampling capacitors (positive, negative side)
CASES = (
    ("vcm",  "reset to VCM",        VCM, VCM),
    ("rail", "left at 0 V and VDD", 0.0, VDD),
)

# differential bands (mV), common-mode band (mV) and error time (ns)
BANDS_MV   = (0.88, 0.44, 0.22)
CM_BAND_MV = 0.88
ERROR_NS   = 100.0

# The tail returns at the filter's own response, a time constant of about
# 155 ns at the lowest trimmed corner, so 2.5 us leaves far less than 1 uV
# of it in the final window.

# clock and record (ns)
CLOSE_NS      = 10.0
CLOCK_EDGE_NS = 0.2
RECORD_NS     = 2500.0
WINDOW_NS     = 500.0
MAX_STEP_NS   = 1.0

# At the default reltol the 0.44 and 0.22 mV times read up to 15 ns late at
# tt. These tolerances agree with a 0.25 ns step at reltol 1e-6 within 0.5 ns.
OPTIONS = "reltol=1e-5 vntol=1e-7"

# The final value must be known well inside the narrowest band.
FINAL_SHARE = 0.1

# tolerances of the bench's own checks (V)
START_TOLERANCE  = 1e-3
HOLD_TOLERANCE   = 5e-3
OUTPUT_TOLERANCE = 1e-3

CAP_P = "xsur.xadc.sp"
CAP_N = "xsur.xadc.sn"


# ----------------------------------------------------------------------------
# Drive and clock
# ----------------------------------------------------------------------------

def source(difference: float) -> str:
    return f"vsp sp 0 {VCM + difference / 2}\nvsn sn 0 {VCM - difference / 2}"


def sampler_clock() -> str:
    """Sampler gates driven from a clock edge through two kit inverters.

    The switch then sees a real driver and its own charge injection.
    """
    close = f"{CLOSE_NS}n"
    rise = f"{CLOSE_NS + CLOCK_EDGE_NS}n"
    return f"""* sampler clock through kit inverters, adc_gn falls first
vck   ck 0 pwl(0 0 {close} 0 {rise} {VDD})
xckn  ck     0 0 vdd vdd adc_gn sky130_fd_sc_hd__clkinv_4
xck   adc_gn 0 0 vdd vdd adc_g  sky130_fd_sc_hd__clkinv_4"""


# ----------------------------------------------------------------------------
# Input for the output level
# ----------------------------------------------------------------------------

def input_for_output(code: int) -> float:
    """Differential input that puts the output at OUTPUT_V, sampler open."""
    text = f"""kick gain: DC gain at code {code:03b}, sampler open
{bench(dc_code(code), "vtm tm 0 0", adc_on=False, source=source(-GAIN_PROBE_V))}
.control
set num_threads=1
op
let low = v(outp) - v(outn)
print low
alter vsp dc = {VCM + GAIN_PROBE_V / 2}
alter vsn dc = {VCM - GAIN_PROBE_V / 2}
op
let high = v(outp) - v(outn)
print high
.endc
.end
"""
    log = run("kick_gain", text)
    low, high = measured(log, "low"), measured(log, "high")
    gain = (high - low) / (2 * GAIN_PROBE_V)
    if not 0.5 < abs(gain) < 2.0:
        raise RuntimeError(f"DC gain {gain:.4g} at code {code:03b} is not near unity")
    offset = (high + low) / 2
    print(f"DC gain at code {code:03b}: {gain:.6f}, output offset {offset * 1e6:.1f} uV")
    return (OUTPUT_V - offset) / gain


# ----------------------------------------------------------------------------
# Kick transient
# ----------------------------------------------------------------------------

def crossing(time: np.ndarray, signal: np.ndarray, level: float) -> float:
    """First time after CLOSE_NS at which the signal crosses level."""
    sign = np.sign(signal - level)
    after = np.flatnonzero((time[1:] >= CLOSE_NS * 1e-9) & (sign[1:] != sign[:-1]))
    if not after.size:
        raise RuntimeError(f"the sampler gate never crosses {level:g} V")
    index = after[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def kick(name: str, words: str, code: int, drive: float,
         start_p: float, start_n: float) -> dict:
    stop = CLOSE_NS + RECORD_NS
    text = f"""kick {name}: sampler closed onto capacitors {words}, code {code:03b}
{bench(dc_code(code), "vtm tm 0 0", adc_on=False, source=source(drive), sampler=sampler_clock())}
.ic v({CAP_P})={start_p} v({CAP_N})={start_n}
.options {OPTIONS}
.save v({CAP_P}) v({CAP_N}) v(outp) v(outn) v(adc_g) v(adc_gn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {stop}n 0 {MAX_STEP_NS}n
wrdata kick_{name} v({CAP_P}) v({CAP_N}) v(outp) v(outn) v(adc_g) v(adc_gn)
.endc
.end
"""
    run(f"kick_{name}", text)
    data = read_wrdata(trim.RUN / f"kick_{name}")
    time = data.scale
    cap_p, cap_n, out_p, out_n, gate, gate_n = data.vectors.values()

    # An .ic on a missing node is ignored with only a message, and a sampler
    # that is not open before the edge loses the charge, so both fail here.
    # The open switch leaks, and at ss_hot a capacitor at VDD droops by about
    # 1 mV before the edge, hence the wider hold tolerance.
    droop = []
    for label, values, start in (("positive", cap_p, start_p), ("negative", cap_n, start_n)):
        held = float(np.interp(CLOSE_NS * 1e-9, time, values))
        if time[0] != 0.0 or abs(values[0] - start) > START_TOLERANCE:
            raise RuntimeError(f"{name}: {label} sampling capacitor starts at {values[0]:.4g} V, "
                               f"not at {start:.4g} V")
        if abs(held - start) > HOLD_TOLERANCE:
            raise RuntimeError(f"{name}: {label} sampling capacitor is at {held:.4g} V "
                               f"when the clock edge starts, not at {start:.4g} V")
        droop.append(held - start)
    output = out_p[0] - out_n[0]
    if abs(output - OUTPUT_V) > OUTPUT_TOLERANCE:
        raise RuntimeError(f"{name}: output starts at {output:.5f} V, not at {OUTPUT_V} V")

    # the sampler closes when the first gate crosses mid-rail
    close = min(crossing(time, gate_n, VDD / 2), crossing(time, gate, VDD / 2))

    difference = cap_p - cap_n
    common = (cap_p + cap_n) / 2
    window = WINDOW_NS * 1e-9
    tolerance = FINAL_SHARE * min(BANDS_MV) * 1e-3
    final = final_value(time, difference, close, window, tolerance)
    final_common = final_value(time, common, close, window, FINAL_SHARE * CM_BAND_MV * 1e-3)
    print(f"{name}: capacitors moved {droop[0] * 1e3:+.2f} and {droop[1] * 1e3:+.2f} mV "
          f"before the edge, sampler closed at {close * 1e9:.3f} ns")
    print(f"{name}: output {output:.6f} V before the close, final {final.value:.6f} V "
          f"({(final.value - output) * 1e6:+.1f} uV), spread {final.spread * 1e6:.2f} uV "
          f"over the last {WINDOW_NS:g} ns, final common mode {final_common.value:.6f} V, "
          f"{time.size} timepoints")

    result = {
        "error": error_at(time, difference, close + ERROR_NS * 1e-9, final.value),
        "cm": settling_time(time, common, close, CM_BAND_MV * 1e-3, final_common.value),
    }
    for band in BANDS_MV:
        result[band] = settling_time(time, difference, close, band * 1e-3, final.value)
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def band_name(band: float) -> str:
    return f"{band:.2f}".replace(".", "p")


def main() -> int:
    _, readings = trim.ac_search()
    code, f3db = readings[-1]
    drive = input_for_output(code)
    print(f"searched code {code:03b} at {f3db:.4f} MHz, input {drive * 1e3:.3f} mV differential")

    results = {name: kick(name, words, code, drive, start_p, start_n)
               for name, words, start_p, start_n in CASES}

    for name, result in results.items():
        for band in BANDS_MV:
            print(f"settle_{name}_{band_name(band)}_ns = {result[band] * 1e9:.6g}")
        print(f"settle_{name}_cm_{band_name(CM_BAND_MV)}_ns = {result['cm'] * 1e9:.6g}")
        print(f"error_{name}_{ERROR_NS:g}ns_mv = {abs(result['error']) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"kick: {error}", file=sys.stderr)
        sys.exit(1)
