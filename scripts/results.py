"""Write the results table of the README from the last sign-off run (build/signoff/nascam/spec/values.csv)."""

import csv
import sys
import tomllib
from pathlib import Path

from sections import fill

ROOT = Path(__file__).resolve().parent.parent


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "nascam.limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def benches():
    return {entry["name"] for entry in tomllib.loads((ROOT / "signoff" / "nascam.toml").read_text()).get("bench", [])}


def table(values_csv, pending):
    found, defined = {}, benches()
    with open(values_csv, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames or []):
            raise ValueError(f"{values_csv}: the columns row, where, value and netlist are not all there")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{values_csv}: {record['row']} at {record['where']} is not a number: {record['value']!r}") from None
            found.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    lines = ["| row | limit | worst | at | from | run | state |", "|---|---|---|---|---|---|---|"]
    for name, row in limits().items():
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row)
        unit = row.get("unit", "")
        bench = row["figure"].split(".")[0]
        listed = f"nascam:spec:{name}" in pending
        if name not in found:
            state = "stretch, not measured" if row.get("stretch") else "not measured, pending" if listed else "not measured"
            where = f"bench `{bench}` not in this run" if bench in defined else f"no bench `{bench}` yet"
            lines.append(f"| {name} | {bound} {unit} | | | | {where} | {state} |")
            continue
        pick = min if "min" in row else max
        value, where, netlist = pick(found[name], key=lambda entry: entry[0])
        within = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        state = ("met" if within else "missed") + (" (stretch)" if row.get("stretch") else ", pending" if listed and not within else "")
        source = "schematic" if netlist in ("schematic", "configured") else "extracted"
        lines.append(f"| {name} | {bound} {unit} | {value:.4g} {unit} | {where} | {source} | "
                     f"`signoff run signoff/nascam.toml`, bench `{bench}` | {state} |")
    return "\n".join(lines)


def main(argv):
    values = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "nascam" / "spec" / "values.csv"
    if not values.is_file():
        print(f"results.py: {values} is missing; run signoff run signoff/nascam.toml first", file=sys.stderr)
        return 1
    pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().split("\n") if line.strip() and not line.startswith("#")]
    readme = ROOT / "README.md"
    try:
        readme.write_text(fill(readme.read_text(), "results", table(values, pending), "scripts/results.py"))
    except ValueError as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
