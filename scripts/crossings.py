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
PAIR = re.compile(r"^\w+=\S+$")


def run(process, vdd, temp, out):
    command = ["signoff", "sim", "signoff/nascam.toml", *BENCHES, "--corner", process, "--at", f"vdd={vdd}",
               "--at", f"temp={temp}", "-j", "4", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for line in done.stdout.split("\n"):
        head, _, rest = line.strip().partition(": ")
        pairs = rest.split(", ")
        if head.split(" ")[0] in BENCHES and pairs and all(PAIR.match(pair) for pair in pairs):
            found[head.split(" ")[0]] = rest
    return " ".join(command), done.returncode, found, done.stdout + done.stderr


def main(argv):
    out = ROOT / "build" / "crossings"
    lines = ["# Block benches at the crossings of the ranges", "",
             "Written by `make crossings` (scripts/crossings.py), schematic, outside CI. Each block bench runs once at a",
             "process corner with the other end of supply and temperature. A bench that printed nothing failed to run.", ""]
    failed = 0
    for process, vdd, temp in CROSSINGS:
        command, code, found, text = run(process, vdd, temp, out / f"{process}_{vdd}_{temp}")
        lines += [f"## {process}, {vdd} V, {temp} C", "", f"`{command}` (exit {code})", ""]
        for bench in BENCHES:
            lines.append(f"- {bench}: {found.get(bench, 'no figures: see the run log')}")
            failed += bench not in found
        lines.append("")
        print(f"{process} {vdd} V {temp} C: exit {code}, {len(found)} of {len(BENCHES)} benches printed figures")
    (ROOT / "docs" / "records" / "crossings.md").write_text("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
