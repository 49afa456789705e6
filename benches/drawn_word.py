"""Writes the word bench for the extracted word: flat inner names (xc0_q for xc0.q), the sense amplifier's
inner nets probed and written to word_drawn.dat, and no probes of device currents, which the extracted
netlist names otherwise."""

import re
import sys
from pathlib import Path

INNER = ("dm", "dr", "om", "orr", "t", "latb", "latd", "u", "b", "sld", "preb")


def drawn(deck):
    lines = []
    for line in deck.splitlines():
        if "@n." in line and line.startswith(("meas", "let e_ml", "let e_ref", "let e_latch", "print e_ml",
                                              "print e_ref", "print e_latch")):
            continue
        if re.match(r"let e_(ml|ref|latch)_", line) or re.match(r"print e_(ml|ref|latch)_", line):
            continue
        line = re.sub(r" @n\.\S+", "", line)
        line = re.sub(r"v\(xw\.xc(\d+)\.(q|qb)\)", r"v(xw.xc\1_\2)", line)
        line = line.replace("v(xw.xsa.ref)", "v(xw.xsa_ref)")
        lines.append(line)
        if line.startswith(".save v(xw.ml)"):
            lines.append(".save " + " ".join(f"v(xw.xsa_{net})" for net in INNER))
        if line == "print write_errors":
            lines += ["set wr_singlescale", "set wr_vecnames",
                      "wrdata word_drawn.dat v(lat) v(pre) v(slen) v(srst) v(xw.ml) v(xw.xsa_ref) v(match) "
                      + " ".join(f"v(xw.xsa_{net})" for net in INNER)]
    lines[0] = lines[0].replace("nascam word bench:", "nascam word bench on the drawn word:")
    return "\n".join(lines) + "\n"


def main(argv):
    source, target = Path(argv[1]), Path(argv[2])
    target.write_text(drawn(source.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
