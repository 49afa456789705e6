"""Capacitance between two nets of an extracted netlist, in fF: by default ML and REF of the drawn word."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def farads(text, where):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnu]?)f?", text.lower())
    if not found:
        raise NetlistError(f"{where}: '{text}' is not a capacitance")
    return float(found[1]) * SCALE[found[2]]


def coupling_ff(path, first, second):
    """Sum of the capacitors between first and second (either order) in the netlist at path, in fF."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    total, nets = 0.0, set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}:{number}: a capacitor needs two nets and a value: {line.strip()}")
        pair = {words[1], words[2]}
        nets |= pair
        if pair == {first, second}:
            total += farads(words[3], f"{path}:{number}")
    missing = [net for net in (first, second) if net not in nets]
    if missing:
        raise NetlistError(f"{path}: no capacitor touches {', '.join(missing)}")
    return total * 1e15


def main(argv):
    path = argv[1] if len(argv) > 1 else ROOT / "build" / "extracted" / "cam_word.spice"
    first, second = (argv[2], argv[3]) if len(argv) > 3 else ("ml", "xsa_ref")
    try:
        value = coupling_ff(path, first, second)
    except NetlistError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 1
    print(f"coupling_{first}_{second}_ff = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
