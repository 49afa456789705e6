"""Figures of an array or macro run, from the waveforms that its deck wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import measure
import pattern

BENCHES = Path(__file__).resolve().parent
# Each bench's stimulus flavour, which names the waveform file: wake and late_write run other patterns.
FLAVOURS = {"array": "array", "wake": "array", "macro": "macro", "late_write": "macro"}


def figures(kind, folder, vdd):
    flavour = FLAVOURS[kind]
    waves = measure.read_waveforms(Path(folder) / f"{flavour}.dat")
    run = pattern.load(BENCHES / f"{kind}.pattern")
    if flavour == "array":
        return measure.array_figures(waves, run, vdd), []
    return measure.macro_figures(waves, run, vdd)


def main(argv):
    if len(argv) != 2 or argv[1] not in FLAVOURS:
        print(f"usage: post.py {'|'.join(FLAVOURS)}  (reads $SIGNOFF_DIR and $SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("post.py: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        values, lines = figures(argv[1], folder, vdd)
    except (measure.WaveformError, pattern.PatternError) as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"* {line}")
    measure.write_figures(values, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
