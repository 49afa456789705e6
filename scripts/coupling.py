"""Capacitance between two nets of an extracted netlist, in fF: by default the drawn word's wiring figures."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
# The word's lines and the sense amplifier's inner nets, as the flat extraction names them
WORD_WIRING = ("xsa_dm", "xsa_dr", "xsa_om", "xsa_orr", "ml", "xsa_ref")
WORD_COUPLING = ("ml", "xsa_ref")


class NetlistError(Exception):
    pass


def farads(text, where):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnu]?)f?", text.lower())
    if not found:
        raise NetlistError(f"{where}: '{text}' is not a capacitance")
    return float(found[1]) * SCALE[found[2]]


def capacitors(path):
    """(first net, second net, farads) of every capacitor in the netlist at path."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    found = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}:{number}: a capacitor needs two nets and a value: {line.strip()}")
        found.append((words[1], words[2], farads(words[3], f"{path}:{number}")))
    return found


def touched(path, found, nets):
    present = {net for first, second, _ in found for net in (first, second)}
    missing = [net for net in nets if net not in present]
    if missing:
        raise NetlistError(f"{path}: no capacitor touches {', '.join(missing)}")


def coupling_ff(path, first, second):
    """Sum of the capacitors between first and second (either order) in the netlist at path, in fF."""
    found = capacitors(path)
    touched(path, found, (first, second))
    return 1e15 * sum(value for a, b, value in found if {a, b} == {first, second})


def wiring_ff(path, net):
    """Sum of the capacitors from net to any other net in the netlist at path, in fF."""
    found = capacitors(path)
    touched(path, found, (net,))
    return 1e15 * sum(value for a, b, value in found if net in (a, b) and a != b)


def main(argv):
    path = argv[1] if len(argv) > 1 else ROOT / "build" / "extracted" / "cam_word.spice"
    try:
        if len(argv) > 3:
            lines = [f"coupling_{argv[2]}_{argv[3]}_ff = {coupling_ff(path, argv[2], argv[3]):.3f}"]
        else:
            lines = [f"wiring_{net}_ff = {wiring_ff(path, net):.3f}" for net in WORD_WIRING]
            lines.append(f"coupling_{WORD_COUPLING[0]}_{WORD_COUPLING[1]}_ff = {coupling_ff(path, *WORD_COUPLING):.3f}")
    except NetlistError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
