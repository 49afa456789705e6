"""make crossings: each block bench once at the crossings of process, supply and temperature, outside CI.

The five corners of the sign-off hold slow process cold at low supply and fast process hot at high supply;
these are the other ends. The record, failures too, goes to docs/records/crossings.md.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["word", "idle", "delay", "slew", "timer"]
CROSSINGS = [("ss", 1.32, 125), ("ss", 1.08, 125), ("ff", 1.08, 125), ("ff", 1.08, -40), ("ff", 1.32, -40),
             ("sf", 1.32, -40), ("fs", 1.32, 125)]
PRINTED = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$")


def printed(folder, bench):
    """The 'name = number' lines of a bench's run log, or None where it did not run."""
    logs = sorted((folder / "spec" / bench).glob("*/run.log"))
    if not logs:
        return None
    found = [match for line in logs[0].read_text(errors="replace").split("\n") if (match := PRINTED.match(line.strip()))]
    return ", ".join(f"{match[1]}={float(match[2]):.4g}" for match in found) or None


def command(process, vdd, temp, out):
    return ["signoff", "sim", "signoff/nascam.toml", *BENCHES, "--corner", process, "--at", f"vdd={vdd}",
            "--at", f"temp={temp}", "-j", "4", "--out", str(out.relative_to(ROOT))]


def run(process, vdd, temp, out):
    done = subprocess.run(command(process, vdd, temp, out), cwd=ROOT, capture_output=True, text=True)
    return done.returncode, {bench: printed(out, bench) for bench in BENCHES}


def main(argv):
    record_only = argv[1:] == ["--record"]
    out = ROOT / "build" / "crossings"
    lines = ["# Block benches at the crossings of the ranges", "",
             "Written by `make crossings` (scripts/crossings.py), schematic, outside CI. Each block bench runs once at a",
             "process corner with the other end of supply and temperature, by the command given under each heading.",
             "A bench that printed nothing failed to run.", ""]
    failed = 0
    for process, vdd, temp in CROSSINGS:
        folder = out / f"{process}_{vdd}_{temp}"
        if record_only:
            found = {bench: printed(folder, bench) for bench in BENCHES}
            code = "figures read from the run folders"
        else:
            code, found = run(process, vdd, temp, folder)
            code = f"exit {code}"
        lines += [f"## {process}, {vdd} V, {temp} C", "", f"`{' '.join(command(process, vdd, temp, folder))}` ({code})", ""]
        for bench in BENCHES:
            lines.append(f"- {bench}: {found[bench] or 'no figures: see the run log'}")
            failed += found[bench] is None
        lines.append("")
        print(f"{process} {vdd} V {temp} C: {code}, {sum(value is not None for value in found.values())} of {len(BENCHES)} benches printed figures")
    (ROOT / "docs" / "records" / "crossings.md").write_text("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
