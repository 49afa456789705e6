"""Draw the main curves of the last sign-off run into docs/plots/ (matchlines at LAT, one whole-macro search)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402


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


def model(specs, out):
    """The model's margin (clocked search solid, first search after an idle dashed) and log10 search error rate (the
    worse search) against the trim code, every corner."""
    runs = {}
    for corner in datasheet.CORNERS:
        found = [spec / "model" / corner / "command.log" for spec in specs if (spec / "model" / corner / "command.log").is_file()]
        if not found:
            raise datasheet.FiguresError(f"no model run at {corner}")
        runs[corner] = datasheet.read_figures(found[0])
    codes = range(8)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for corner, figures in runs.items():
        line, = top.plot(codes, [figures[f"margin_model_code{code}_mv"] for code in codes], marker="o", linewidth=1, label=corner)
        top.plot(codes, [figures[f"margin_idle_code{code}_mv"] for code in codes], linestyle="--", linewidth=1, color=line.get_color())
        bottom.plot(codes, [figures[f"ser_log10_code{code}"] for code in codes], marker="o", linewidth=1, label=corner)
    bottom.axhline(-9, color="gray", linestyle="--", linewidth=1)
    bottom.set_ylim(min(-10.0, min(figures[f"ser_log10_code{code}"] for figures in runs.values() for code in codes) - 1), 0)
    top.axhline(150, color="gray", linestyle="--", linewidth=1)
    top.set_ylabel("margin at LAT (mV)")
    bottom.set_ylabel("log10 search error rate")
    bottom.set_xlabel("trim code")
    top.set_title("margin model (model bench, schematic blocks): margin (clocked solid, after an idle dashed)\n"
                  "and search error rate of the worse search against the code", fontsize=8)
    top.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    plots = ROOT / "docs" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    if argv[1:2] == ["model"]:
        # the model's plot alone, from 'signoff sim' runs of the model bench (their spec folders)
        try:
            model([Path(arg) for arg in argv[2:]], plots / "model.png")
        except datasheet.FiguresError as error:
            print(f"plots.py: {error}", file=sys.stderr)
            return 1
        return 0
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "nascam" / "spec"
    try:
        model([spec], plots / "model.png")
        matchlines(spec / "array" / "tt", plots / "matchlines_tt.png")
        search(spec / "macro" / "tt", plots / "search_tt.png")
    except (measure.WaveformError, datasheet.FiguresError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
