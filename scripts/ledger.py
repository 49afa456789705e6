"""Write the README's simulation ledger: measured core-minutes of each check and bench in the last sign-off runs.

Every tool run of signoff leaves its command line (NAME.cmd) beside the log that it writes to the end (NAME);
one run is one core. Runs are grouped by configuration, check and, for the specification's benches, bench. A
planted fault's sign-off of a copy is counted by its own runs.
"""

import sys
from pathlib import Path

from sections import fill

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["nascam", "cam_word"]
LIMIT_MINUTES = 120        # CI's limit on one run


def minutes(command):
    """Minutes from a run's command line to the last write of its log."""
    log = command.with_suffix("")
    if not log.is_file():
        raise ValueError(f"{command} has no log beside it, so its end is unknown")
    return max(0.0, log.stat().st_mtime - command.stat().st_mtime) / 60


def nested(command):
    """A run that started a whole sign-off of its own (a planted fault): its inner runs are counted instead."""
    inner = command.parent / command.name.split(".")[0]
    return inner.is_dir() and any(inner.rglob("*.cmd"))


def group(config, command):
    parts = command.relative_to(config).parts
    if len(parts) > 2 and parts[0] == "spec":
        return f"{config.name} {parts[1]}"
    return f"{config.name} {parts[0] if len(parts) > 1 else 'setup'}"


def ledger(configs):
    runs = {}
    for config in configs:
        if not config.is_dir():
            raise ValueError(f"{config} is missing; run signoff run on its configuration first")
        for command in sorted(config.rglob("*.cmd")):
            if nested(command):
                continue
            runs.setdefault(group(config, command), []).append(minutes(command))
    if not runs:
        raise ValueError("no run found")
    lines = ["| configuration and check | runs | core-minutes | longest run, minutes |", "|---|---|---|---|"]
    total = 0.0
    for name, times in runs.items():
        total += sum(times)
        lines.append(f"| {name} | {len(times)} | {sum(times):.1f} | {max(times):.1f} |")
    lines.append(f"| all | | {total:.0f} | |")
    wall = total / 2
    lines += ["", f"The two runs took {total:.0f} core-minutes. On a machine with two cores they would take at least "
              f"{wall:.0f} minutes, {'over' if wall > LIMIT_MINUTES else 'within'} CI's {LIMIT_MINUTES}-minute limit."]
    return "\n".join(lines), total


def main(argv):
    configs = [Path(path) for path in argv[1:]] or [ROOT / "build" / "signoff" / name for name in CONFIGS]
    try:
        table, total = ledger(configs)
        readme = ROOT / "README.md"
        readme.write_text(fill(readme.read_text(), "ledger", table, "scripts/ledger.py"))
    except (ValueError, OSError) as error:
        print(f"ledger.py: {error}", file=sys.stderr)
        return 1
    print(f"{total:.0f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
