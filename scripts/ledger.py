"""Write the README's simulation ledger: measured core-minutes of each bench in the last sign-off run.

Each run folder holds the command line that started it (*.cmd) and the log it wrote last; one run is one core.
"""

import sys
from pathlib import Path

from sections import fill

ROOT = Path(__file__).resolve().parent.parent


def minutes(folder):
    started = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    ended = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not started:
        raise ValueError(f"{folder} has no command line, so its start is unknown")
    return (max(ended) - min(started)) / 60


def ledger(spec):
    lines = ["| bench | runs | core-minutes | longest run, minutes |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [minutes(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            continue
        total += sum(runs)
        lines.append(f"| {bench.name} | {len(runs)} | {sum(runs):.0f} | {max(runs):.1f} |")
    lines.append(f"| all | | {total:.0f} | |")
    return "\n".join(lines), total


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "nascam" / "spec"
    if not spec.is_dir():
        print(f"ledger.py: {spec} is missing; run signoff run signoff/nascam.toml first", file=sys.stderr)
        return 1
    table, total = ledger(spec)
    readme = ROOT / "README.md"
    try:
        readme.write_text(fill(readme.read_text(), "ledger", table, "scripts/ledger.py"))
    except ValueError as error:
        print(f"ledger.py: {error}", file=sys.stderr)
        return 1
    print(f"{total:.0f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
