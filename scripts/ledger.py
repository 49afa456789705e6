"""Write the README's simulation ledger: measured core-minutes of each bench in the last sign-off run.

Each run folder holds the command line that started it (*.cmd) and the log it wrote last; one run is one core.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- ledger: begin (written by scripts/ledger.py) -->", "<!-- ledger: end -->"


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
    readme = (ROOT / "README.md").read_text()
    if BEGIN not in readme or END not in readme:
        print("ledger.py: README.md has no ledger markers", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    (ROOT / "README.md").write_text(f"{head}{BEGIN}\n{table}\n{END}{tail}")
    print(f"{total:.0f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
