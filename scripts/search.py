"""make search: simulate the whole macro at the typical corner on a pattern and print each search's result."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pattern  # noqa: E402

CELLS = ["cam_cell", "mlsa", "sl_driver", "delay_line", "search_timer"]
LEVELS = ["cam_word", "nascam_core", "nascam"]


def deck(run, folder, pdk):
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    body = (ROOT / "benches" / "macro.sp").read_text().split("\n")[1:]
    body = [line for line in body if line.strip().lower() != ".end" and "macro_stimulus.inc" not in line]
    includes = [f".include {ROOT}/cells/{name}.spice" for name in CELLS]
    text = "\n".join(body).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk)
    text = "\n".join(line for line in text.split("\n") if not any(f"cells/{name}.spice" in line for name in LEVELS))
    text = "\n".join([f"* make search: {run.name} at tt, 1.2 V, 27 C", f".lib {models} mos_tt", ".temp 27", ".param vdd=1.2",
                      ".option klu method=gear reltol=1e-4", *includes,
                      *(f".include {ROOT}/cells/{name}.spice" for name in LEVELS), text, ".include stimulus.inc", ".end"])
    (folder / "stimulus.inc").write_text(pattern.stimulus(run, "macro"))
    (folder / "search.sp").write_text(text + "\n")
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
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, text=True, errors="replace",
                          env=os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)})
    (folder / "search.log").write_text(done.stdout)
    if done.returncode or "simulation(s) aborted" in done.stdout or "Timestep too small" in done.stdout:
        print(f"make search: ngspice failed; see {folder / 'search.log'}", file=sys.stderr)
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
