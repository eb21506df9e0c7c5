# ============================================================================
# wiring.py                     Extracted wiring capacitance of one cell
# ============================================================================
# Sums the capacitors of the cell's extracted subcircuit in $SIGNOFF_NETLIST.
# Devices are subcircuit calls, so every C element there is wiring.

import os
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?$", re.IGNORECASE)


def wiring_ff(netlist: str, cell: str) -> float:
    inside, total, found = False, 0.0, False
    for line in open(netlist):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            match = VALUE.match(words[3])
            if not match:
                sys.exit(f"wiring: cannot read the value of {line.strip()}")
            total += float(match[1]) * SCALE[match[2].lower()]
    if not found:
        sys.exit(f"wiring: no subcircuit {cell} in {netlist}")
    return total * 1e15


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/wiring.py CELL")
    print(f"wiring_ff = {wiring_ff(os.environ['SIGNOFF_NETLIST'], sys.argv[1]):.1f}")
