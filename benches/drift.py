# ============================================================================
# drift.py                      Held-code corner over temperature and supply
# ============================================================================

import argparse
import sys

from trim import TEMP, VDD, add_options, configure_from, corner_at, search

# name, temperature (C), supply (V)
CONDITIONS = (
    ("cold", -40.0, VDD),
    ("hot",  125.0, VDD),
    ("1v62", TEMP,  1.62),
    ("1v98", TEMP,  1.98),
)


def main() -> int:
    parser = argparse.ArgumentParser(description="held-code corner over temperature and supply")
    add_options(parser)
    setup = configure_from(parser.parse_args())

    strobes, readings, pins = search()
    code, f3db_test = readings[-1]
    reference = corner_at("closed", code, "closed")

    corners = {}
    for name, temp, vdd in CONDITIONS:
        corners[name] = corner_at(f"closed_{name}", code, "closed", temp=temp, vdd=vdd)
        drift = (corners[name] / reference - 1) * 100
        print(f"held code {setup.bits(code)} at {temp:g} C, {vdd:g} V: {corners[name]:.4f} MHz, "
              f"{drift:+.2f}%")

    print(f"held code {setup.bits(code)}, trimmed at {TEMP:g} C, {VDD:g} V")
    print(f"strobes = {len(strobes)}")
    print(f"done = {pins['done']}")
    print(f"out_of_range = {pins['oor']}")
    print(f"f3db_test_mhz = {f3db_test:.6g}")
    print(f"f3db_ref_mhz = {reference:.6g}")
    for name, _, _ in CONDITIONS:
        print(f"f3db_{name}_mhz = {corners[name]:.6g}")
        print(f"drift_{name}_pct = {(corners[name] / reference - 1) * 100:.6g}")
    print(f"held_min_mhz = {min(corners.values()):.6g}")
    print(f"held_max_mhz = {max(corners.values()):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
