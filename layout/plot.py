import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# LAYERS, bottom up: (layer, datatype), colour, opacity
LAYERS = [((31, 0), "#c8c8c8", 0.5), ((14, 0), "#f0d080", 0.4), ((1, 0), "#40a040", 0.7), ((5, 0), "#d03030", 0.8),
          ((6, 0), "#000000", 1.0), ((8, 0), "#3060d0", 0.45), ((10, 0), "#a040c0", 0.4), ((30, 0), "#20b0b0", 0.4)]


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "cam_word.gds"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "docs" / "plots" / "cam_word_layout.png"
    if not gds.exists():
        print(f"plot.py: {gds} is missing; run make layout", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("cam_word")
    box = top.bbox()
    figure, axes = plt.subplots(figsize=(16, 2.2), dpi=110)
    for (number, datatype), colour, alpha in LAYERS:
        region = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
        shapes = [[(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()] for polygon in region.each()]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(box.left * layout.dbu, box.right * layout.dbu)
    axes.set_ylim(box.bottom * layout.dbu, box.top * layout.dbu)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("cam_word: 16 cells on one matchline, taps, and the sense amplifier (right)")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
