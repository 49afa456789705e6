"""make search: simulate the whole macro at the typical corner on a pattern and print each search's result."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pattern  # noqa: E402
import trim  # noqa: E402

CELLS = ["cam_cell", "mlsa", "sl_driver", "delay_line", "search_timer"]
HEADER = ".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n.option klu method=gear reltol=1e-4"


def deck(run, folder, pdk):
    """The macro bench with this pattern's stimulus, at tt, and the .spiceinit that loads the kit's OSDI models."""
    cells = folder / "cells.spice"
    cells.write_text("".join(f".include {ROOT}/cells/{name}.spice\n" for name in CELLS))
    text = trim.deck(f"make search: {run.name} at tt, 1.2 V, 27 C", HEADER.format(pdk=pdk), cells, ROOT / "benches" / "macro.sp", run.trim, ROOT)
    (folder / "stimulus.inc").write_text(pattern.stimulus(run, "macro"))
    (folder / "search.sp").write_text(text.replace(f"{ROOT}/benches/macro_stimulus.inc", "stimulus.inc"))
    osdi = sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))


def main(argv):
    parser = argparse.ArgumentParser(prog="make search", description=__doc__)
    parser.add_argument("pattern", nargs="?", default=str(ROOT / "benches" / "macro.pattern"))
    args = parser.parse_args(argv[1:])
    try:
        run = pattern.load(args.pattern)
    except pattern.PatternError as error:
        print(f"make search: {error}", file=sys.stderr)
        return 1
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "ihp-sg13g2").is_dir():
        print("make search: PDK_ROOT must point at a folder holding ihp-sg13g2", file=sys.stderr)
        return 1
    logic = ROOT / "build" / "nascam_logic.spice"
    if not logic.is_file():
        print("make search: build/nascam_logic.spice is missing; run make first", file=sys.stderr)
        return 1
    folder = ROOT / "build" / "search" / Path(args.pattern).stem
    folder.mkdir(parents=True, exist_ok=True)
    deck(run, folder, pdk)
    print(f"simulating {args.pattern} at tt ({len(run.operations)} operations, {run.stop_ns:g} ns) in {folder}")
    os.environ |= {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    try:
        trim.simulate(folder, "search", (folder / "search.sp").read_text())
    except trim.TrimError as error:
        print(f"make search: {error}", file=sys.stderr)
        return 1
    try:
        figures, lines = measure.macro_figures(measure.read_waveforms(folder / "macro.dat"), run, 1.2)
    except measure.WaveformError as error:
        print(f"make search: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    measure.write_figures(figures, sys.stdout)
    return 1 if figures["errors"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
