"""Figures of an array or macro run, from the waveforms that its deck wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import measure
import pattern

BENCHES = Path(__file__).resolve().parent


def figures(kind, folder, vdd):
    # The wake and late-write runs are array and macro runs from other patterns, whose stimuli write array.dat
    # and macro.dat.
    data = {"wake": "array", "late_write": "macro"}.get(kind, kind)
    waves = measure.read_waveforms(Path(folder) / f"{data}.dat")
    run = pattern.load(BENCHES / f"{kind}.pattern")
    if kind in ("array", "wake"):
        return measure.array_figures(waves, run, vdd), []
    return measure.macro_figures(waves, run, vdd)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("array", "wake", "macro", "late_write"):
        print("usage: post.py array|wake|macro|late_write  (reads $SIGNOFF_DIR and $SIGNOFF_VDD)", file=sys.stderr)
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
