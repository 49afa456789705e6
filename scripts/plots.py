"""Draw the main curves of the last sign-off run into docs/plots/ (matchlines at LAT, one whole-macro search)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def matchlines(run, out):
    waves = measure.read_waveforms(run / "array.dat")
    time = waves["time"] * 1e9
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("ml0", "ML, word 0"), ("ml2", "ML, word 2"), ("ref0", "REF, word 0"), ("lat", "LAT"), ("pre", "PRE")):
        axes.plot(time, measure.signal(waves, name), label=label, linewidth=1)
    axes.set_xlim(4.5, time[-1])
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"array bench, {run.name}, schematic: miss then full match (word 0), match then single miss (word 2)", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def search(run, out):
    waves = measure.read_waveforms(run / "macro.dat")
    time = waves["time"] * 1e9
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name in ("clk", "pre", "srst", "slen", "lat", "hit", "addr0"):
        axes.plot(time, measure.signal(waves, name), label=name.upper(), linewidth=1)
    axes.set_xlim(49, 56)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"macro bench, {run.name}, schematic: the search for 25C3 (word 0 matches)", fontsize=8)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "nascam" / "spec"
    plots = ROOT / "docs" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    try:
        matchlines(spec / "array" / "tt", plots / "matchlines_tt.png")
        search(spec / "macro" / "tt", plots / "search_tt.png")
    except measure.WaveformError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
