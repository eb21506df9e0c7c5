# ============================================================================
# fingers.py                    Parallel fingers merged in an extraction
# ============================================================================
# Magic extracts every finger of a transistor as a device of its own. The
# fingers that share gate, bulk, model, length and width, and join the same
# two nets, are written back as one device of nf fingers with their
# diffusion areas and perimeters summed, as the schematic writes it. Every
# other line is copied, so the capacitance is kept whole.

import sys
from collections import defaultdict

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class FingerError(ValueError):
    """A transistor line that cannot be merged."""


def _transistor(words: list[str]) -> tuple[tuple, dict[str, float]] | None:
    """Key and diffusion sums of a four-terminal fet line, or None."""
    if len(words) < 6 or not words[0].upper().startswith("X") or "fet" not in words[5]:
        return None
    drain, gate, source, bulk = words[1:5]
    params = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        if not value:
            raise FingerError(f"unreadable parameter {word!r} in {' '.join(words)}")
        params[name.lower()] = value
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in params:
            raise FingerError(f"no {name} in {' '.join(words)}")
    if "nf" in params or "m" in params:
        raise FingerError(f"already merged: {' '.join(words)}")
    sums = {name: float(params[name]) for name in SWAPPED}
    if source < drain:
        drain, source = source, drain
        sums = {SWAPPED[name]: value for name, value in sums.items()}
    return (drain, gate, source, bulk, words[5], params["w"], params["l"]), sums


def merge(lines: list[str]) -> list[str]:
    """The netlist with each group of parallel fingers as one device."""
    output, groups, order = [], defaultdict(list), []
    for line in lines:
        words = line.split()
        found = _transistor(words) if words else None
        if found is None:
            if words and words[0].lower() == ".ends":
                output.extend(_devices(groups, order))
                groups, order = defaultdict(list), []
            output.append(line.rstrip("\n"))
            continue
        key, sums = found
        if key not in groups:
            order.append(key)
        groups[key].append(sums)
    if order:
        raise FingerError("transistors after the last .ends")
    return output


def _devices(groups, order) -> list[str]:
    lines = []
    for index, key in enumerate(order):
        drain, gate, source, bulk, model, width, length = key
        fingers = groups[key]
        total = {name: sum(f[name] for f in fingers) for name in SWAPPED}
        lines.append(f"XM{index} {drain} {gate} {source} {bulk} {model} "
                     f"w={float(width) * len(fingers):.6g} l={length} nf={len(fingers)} "
                     + " ".join(f"{name}={total[name]:.6g}" for name in ("ad", "as", "pd", "ps")))
    return lines


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python3 -m vantune.fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    with open(argv[0]) as source:
        lines = merge(source.readlines())
    with open(argv[1], "w") as target:
        target.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
