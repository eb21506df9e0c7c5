# ============================================================================
# thd.py                        THD against amplitude at the searched code
# ============================================================================

import sys

from trim import THD_F0_HZ, search, thd_at

# name, differential output amplitude (Vpp)
AMPLITUDES = (
    ("1v0", 1.0),
    ("1v5", 1.5),
    ("2v0", 2.0),
)


def main() -> int:
    strobes, readings, pins = search()
    code, _ = readings[-1]

    thd = {}
    for name, vppd in AMPLITUDES:
        thd[name] = thd_at(code, vppd, name=f"thd_{name}")
        print(f"code {code:03b}, {vppd:g} Vppd at {THD_F0_HZ / 1e3:g} kHz: THD {thd[name]:.2f} dB")

    print(f"searched code {code:03b}")
    print(f"strobes = {len(strobes)}")
    print(f"done = {pins['done']}")
    print(f"out_of_range = {pins['oor']}")
    for name, _ in AMPLITUDES:
        print(f"thd_{name}_db = {thd[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
