# ============================================================================
# test_corner_meter.py          Corner meter against closed-form answers
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SOURCES = [ROOT / "model" / "corner_meter.sv", ROOT / "tests" / "logic" / "corner_meter_bench.sv"]
F_REF_HZ = 100e3


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path_factory.mktemp("corner_meter") / "corner_meter_bench.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def measure(image, *arguments):
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE))
    assert sorted(found) == ["f3db_hz", "gain", "peak_db", "peak_hz"], result.stdout
    return {name: float(value) for name, value in found.items()}


# ----------------------------------------------------------------------------
# Closed forms, corner taken against |H(100 kHz)|
# ----------------------------------------------------------------------------

def first_order_pole(f3db_hz):
    """Pole whose corner against |H(100 kHz)| is f3db_hz: f3db^2 = fp^2 + 2 fref^2."""
    return math.sqrt(f3db_hz ** 2 - 2 * F_REF_HZ ** 2)


def second_order(f0_hz, q):
    """Corner, peak in dB, peak frequency and |H(100 kHz)| of 1/(1 - u^2 + ju/Q)."""
    def inverse_square(u_squared):
        return (1 - u_squared) ** 2 + u_squared / q ** 2

    reference = inverse_square((F_REF_HZ / f0_hz) ** 2)
    b = 1 / q ** 2 - 2
    corner = f0_hz * math.sqrt((-b + math.sqrt(b * b - 4 * (1 - 2 * reference))) / 2)
    peak_u_squared = 1 - 1 / (2 * q ** 2)
    peak_db = 10 * math.log10(reference / inverse_square(peak_u_squared))
    return corner, peak_db, f0_hz * math.sqrt(peak_u_squared), 1 / math.sqrt(reference)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_corner_below_the_old_scan_start(bench):
    pole = first_order_pole(300e3)
    found = figures(measure(bench, "+shape=lowpass1", f"+f0_hz={pole:.6f}"))
    assert found["f3db_hz"] == pytest.approx(300e3, rel=1e-3)

    # The Fourier sum leaves out h(0), which reads a first-order gain low by
    # about wp T / 2 with T the 0.5 ns sample (0.04% here). The corner is a
    # ratio of two gains and keeps only a second-order error.
    assert found["gain"] == pytest.approx(1 / math.hypot(1, F_REF_HZ / pole), rel=2e-3)
    assert found["peak_db"] == pytest.approx(0.0, abs=1e-3)


def test_peak_of_a_second_order_lowpass(bench):
    f0_hz, q = 400e3, 2.0
    corner, peak_db, peak_hz, gain = second_order(f0_hz, q)
    found = figures(measure(bench, "+shape=lowpass2", f"+f0_hz={f0_hz:g}", f"+q={q:g}"))

    # The peak at 374 kHz lies below the corner and below 500 kHz.
    assert found["f3db_hz"] == pytest.approx(corner, rel=1e-3)
    assert found["peak_db"] == pytest.approx(peak_db, abs=0.01)
    assert found["peak_hz"] == pytest.approx(peak_hz, rel=2e-3)
    assert found["gain"] == pytest.approx(gain, rel=1e-4)


def test_output_unrelated_to_input_fails(bench):
    result = measure(bench, "+shape=noise")
    assert result.returncode != 0
    assert "corner_meter: impulse response not decayed" in result.stdout + result.stderr
    assert "f3db_hz" not in result.stdout
