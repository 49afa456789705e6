"""Write the results table of the README from the last sign-off runs (build/signoff/CONFIG/spec/values.csv)."""

import csv
import sys
import tomllib
from pathlib import Path

from sections import fill

ROOT = Path(__file__).resolve().parent.parent


CONFIGS = ["nascam", "cam_word"]
HEADER = ["| row | limit | worst | at | from | run | state |", "|---|---|---|---|---|---|---|"]


def limits(config="nascam"):
    """The specification's locked rows, then the configuration's own."""
    rows = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text()).get("spec", [])
    return {row["name"]: row for row in rows + own}


def benches(config="nascam"):
    return {entry["name"] for entry in tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text()).get("bench", [])}


def table(values_csv, pending, config="nascam", header=True):
    found, defined = {}, benches(config)
    if values_csv is not None:
        found = read_values(values_csv)
    lines = list(HEADER) if header else []
    for name, row in limits(config).items():
        bound = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row)
        unit = row.get("unit", "")
        bench = row["figure"].split(".")[0]
        listed = f"{config}:spec:{name}" in pending
        if name not in found:
            state = "stretch, not measured" if row.get("stretch") else "not measured, pending" if listed else "not measured"
            where = f"bench `{bench}` gave this row no figure in this run" if bench in defined else f"no bench `{bench}` yet"
            lines.append(f"| {name} | {bound} {unit} | | | | {where} | {state} |")
            continue
        pick = min if "min" in row else max
        value, where, netlist = pick(found[name], key=lambda entry: entry[0])
        within = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        state = ("met" if within else "missed") + (" (stretch)" if row.get("stretch") else ", pending" if listed and not within else "")
        source = "schematic" if netlist in ("schematic", "configured") else "extracted"
        lines.append(f"| {name} | {bound} {unit} | {value:.4g} {unit} | {where} | {source} | "
                     f"`signoff run signoff/{config}.toml`, bench `{bench}` | {state} |")
    return "\n".join(lines)


def read_values(values_csv):
    found = {}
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
    return found


def main(argv):
    folders = {config: ROOT / "build" / "signoff" / config / "spec" / "values.csv" for config in CONFIGS}
    if len(argv) > 1:
        folders = dict(zip(CONFIGS, (Path(path) for path in argv[1:])))
    if not folders["nascam"].is_file():
        print(f"results.py: {folders['nascam']} is missing; run signoff run signoff/nascam.toml first", file=sys.stderr)
        return 1
    pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().split("\n") if line.strip() and not line.startswith("#")]
    readme = ROOT / "README.md"
    try:
        parts = [table(path if path.is_file() else None, pending, config, header=not index)
                 for index, (config, path) in enumerate(folders.items()) if (ROOT / "signoff" / f"{config}.toml").is_file()]
        readme.write_text(fill(readme.read_text(), "results", "\n".join(parts), "scripts/results.py"))
    except (ValueError, OSError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
