"""Write the results table of the README from the last sign-off run (build/signoff/nascam/spec/values.csv)."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results: begin (written by scripts/results.py) -->", "<!-- results: end -->"


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "nascam.limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def table(values_csv, pending):
    found = {}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except ValueError:
                continue
            found.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    lines = ["| row | limit | worst | where | from | state |", "|---|---|---|---|---|---|"]
    for name, row in limits().items():
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row)
        unit = row.get("unit", "")
        state = "stretch" if row.get("stretch") else "pending" if any(key == f"nascam:spec:{name}" for key in pending) else "met"
        if name not in found:
            lines.append(f"| {name} | {bound} {unit} | not measured | | | {'pending' if state != 'stretch' else state} |")
            continue
        pick = min if "min" in row else max
        value, where, netlist = pick(found[name], key=lambda entry: entry[0])
        source = "schematic" if netlist in ("schematic", "configured") else "extracted"
        lines.append(f"| {name} | {bound} {unit} | {value:.4g} {unit} | {where} | {source} | {state} |")
    return "\n".join(lines)


def main(argv):
    values = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "nascam" / "spec" / "values.csv"
    if not values.is_file():
        print(f"results.py: {values} is missing; run signoff run signoff/nascam.toml first", file=sys.stderr)
        return 1
    pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().split("\n") if line.strip() and not line.startswith("#")]
    readme = (ROOT / "README.md").read_text()
    if BEGIN not in readme or END not in readme:
        print("results.py: README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    (ROOT / "README.md").write_text(f"{head}{BEGIN}\n{table(values, pending)}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
