"""Write the measured tables of docs/datasheet.md from the figures that the last sign-off run printed."""

import json
import re
import sys
from pathlib import Path

import coupling
import sections

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
LINE = re.compile(r"^([a-z_]\w*) = (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)$")

MACRO = [("t_search_ns", "search edge to valid ADDR and HIT", "ns"), ("t_hold_ns", "search edge to the first output change (hold)", "ns"),
         ("edge_slen_ns", "edge to SLEN", "ns"),
         ("edge_lat_ns", "edge to LAT", "ns"), ("edge_done_ns", "edge to DONE (SLEN falls)", "ns"),
         ("spacing_pre_slen_ns", "PRE low to SLEN high, least", "ns"), ("spacing_srst_slen_ns", "SRST low to SLEN high, least", "ns"),
         ("spacing_latlow_prehigh_ns", "LAT low to PRE high, least", "ns"), ("spacing_key_slen_ns", "last KEYQ change to SLEN high, least", "ns"),
         ("energy_pj", "energy of a search with one word matching", "pJ"), ("idle_ua", "supply current in the idle, PRE high", "uA"),
         ("match_clear_mv", "highest MATCH of the last search when LAT rises", "mV"),
         ("clear_errors", "MATCH outputs above a quarter of the supply when LAT rises", ""),
         ("errors", "wrong outputs and stored bits", "")]
ENERGY = [("energy_logic_pj", "nascam_logic", "pJ"), ("energy_timer_pj", "search_timer", "pJ"), ("energy_delay_pj", "delay_line", "pJ"),
          ("energy_sl_pj", "16 sl_driver", "pJ"), ("energy_word_pj", "16 cam_word (cells and sense amplifiers)", "pJ"),
          ("energy_pj", "whole macro", "pJ")]
ARRAY = [("margin_mv", "full match minus single miss at LAT", "mV"), ("droop_mv", "full-match droop, end of precharge to LAT", "mV"),
         ("dist_full_mv", "full match above REF at LAT, least", "mV"), ("dist_miss_mv", "single miss below REF at LAT, least", "mV"),
         ("vpre_min_mv", "precharge level, lowest", "mV"), ("vpre_max_mv", "precharge level, highest", "mV"),
         ("vpre_spread_mv", "precharge level, spread between histories", "mV"), ("lat_rise_ns", "LAT rise, 10 to 90%", "ns"),
         ("errors", "wrong decisions", "")]

MODEL = [("margin_error_mv", "model margin less the transistors', worse of the two searches below", "mV"),
         ("clocked_margin_error_mv", "clocked search: model margin less the array's, at the trimmed and the default code", "mV"),
         ("idle_margin_error_mv", "first search after an idle: model margin less the replica's, worst over the codes the trim can pick", "mV"),
         ("code", "trimmed code (picked at 27 C and 1.2 V)", ""),
         ("margin_model_mv", "clocked search at the trimmed code: model margin", "mV"),
         ("margin_array_mv", "clocked search at the trimmed code: array margin (transistors)", "mV"),
         ("margin_array_default_mv", "clocked search at code 4: array margin (transistors)", "mV"),
         ("s3_sigma_mv", "offset sigma of precharge pair, latch, compare stack and replica, at the trimmed code", "mV"),
         ("s3_distance_sigma", "nearer line's distance from REF at the trimmed code, less the latch's mean offset, worse search", "sigma"),
         ("sigma_precharge_mv", "precharge pair, ML less REF, PRE held high", "mV"), ("sigma_latch_mv", "latch input offset", "mV"),
         ("offset_latch_mv", "latch input offset, mean", "mV"), ("sigma_stack_mv", "compare stack, single miss at LAT", "mV"),
         ("sigma_replica_mv", "REF replica, REF at LAT", "mV"),
         ("noise_mv", "input noise: latch (estimate from .noise) and both lines' kT/C", "mV"),
         ("ser_offset_log10", "log10 search error rate at the trimmed code, offsets alone, worse search", ""),
         ("ser_noise_log10", "log10 search error rate at the trimmed code, noise alone, worse search", ""),
         ("guard", "guard G above the smallest deciding code for a rate under 1e-9", "codes"),
         ("vpre_ml_mv", "ML precharge level, clocked search at the trimmed code", "mV"),
         ("vpre_idle_ml_mv", "ML level after an idle (operating point, PRE high)", "mV"),
         ("pre_step_ml_mv", "ML step as PRE falls, clocked search at the trimmed code", "mV"),
         ("searchline_step_mv", "full-match ML step as the searchlines rise, clocked search at the trimmed code", "mV"),
         ("c_ml_ff", "ML capacitance", "fF"),
         ("c_ref_ff", "REF capacitance", "fF"), ("stack_ua", "compare stack current, ML at half its level", "uA"),
         ("replica_ua", "replica current, REF at its level at LAT", "uA"), ("leakage_na", "full-match leakage", "nA")]
MODEL += [(f"vpre_ml_code{code}_mv", f"ML precharge level, clocked search at code {code}", "mV") for code in range(8)]
MODEL += [(f"margin_model_code{code}_mv", f"model margin, clocked search at code {code}", "mV") for code in range(8)]
MODEL += [(f"margin_idle_code{code}_mv", f"model margin, first search after an idle at code {code}", "mV") for code in range(8)]
MODEL += [(f"ser_log10_code{code}", f"log10 search error rate at code {code}, worse search", "") for code in range(8)]


class FiguresError(ValueError):
    """A run's printed figures that are missing or cannot be read."""


def read_figures(path):
    """{name: value} of the 'name = number' lines that a bench printed; '*' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: no printed figures")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise FiguresError(f"{path}:{number}: not a 'name = number' line: {line[:80]}")
        found[match[1]] = float(match[2])
    if not found:
        raise FiguresError(f"{path}: no figure in it")
    return found


def corner_table(spec, bench, rows, log):
    runs = {corner: read_figures(spec / bench / corner / log) for corner in CORNERS}
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, words, unit in rows:
        lines.append(f"| {words} | {unit} | " + " | ".join(f"{runs[corner][name]:.4g}" for corner in CORNERS) + " |")
    return "\n".join(lines)


def model_table(specs):
    """The model bench's figures at every corner, each corner from the first folder that holds its run.

    A figure that a run did not print (the guard, where no code gets under the rate) shows as "none".
    """
    runs = {}
    for corner in CORNERS:
        found = [spec / "model" / corner / "command.log" for spec in specs if (spec / "model" / corner / "command.log").is_file()]
        if not found:
            raise FiguresError(f"no model run at {corner} in {', '.join(map(str, specs))}")
        runs[corner] = read_figures(found[0])
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, words, unit in MODEL:
        if name != "guard" and any(name not in runs[corner] for corner in CORNERS):
            raise FiguresError(f"a model run printed no {name}")
        lines.append(f"| {words} | {unit} | " + " | ".join(f"{runs[corner][name]:.4g}" if name in runs[corner] else "none"
                                                          for corner in CORNERS) + " |")
    return "\n".join(lines)


def trim_table(spec):
    lines = ["| corner | samples | code | smallest deciding code | errors | margin, least (mV) | full match above REF, least (mV) | replica margin at 27 C, 1.2 V (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    samples = {}
    for folder in sorted((spec / "trim").iterdir()):
        corner = folder.name.split("_sample_")[0]
        samples.setdefault(corner, []).append(read_figures(folder / "command.log"))
    if not samples:
        raise FiguresError(f"{spec / 'trim'} holds no run")
    for corner, runs in samples.items():
        codes = {run["code"] for run in runs}
        lines.append(f"| {corner} | {len(runs)} | {', '.join(f'{code:g}' for code in sorted(codes))} | {min(run['smallest_code'] for run in runs):g} | "
                     f"{sum(run['errors'] for run in runs):g} | {min(run['margin_mv'] for run in runs):.4g} | "
                     f"{min(run['dist_full_mv'] for run in runs):.4g} | {min(run['replica_margin_mv'] for run in runs):.4g} |")
    return "\n".join(lines)


def layout_table(folder):
    """The drawn word's checks and figures from its sign-off report, and the ML to REF coupling of its netlist."""
    path = folder / "report.json"
    if not path.is_file():
        raise FiguresError(f"{path}: no report of the drawn word")
    report = json.loads(path.read_text())
    checks, figures = report["checks"], report["figures"]
    netlist = folder / "netlists" / "cam_word.spice"
    couple = coupling.coupling_ff(netlist, *coupling.WORD_COUPLING)
    lines = ["| figure | value |", "|---|---|",
             f"| DRC (kit deck) | {checks['drc']['status']} |", f"| LVS | {checks['lvs']['status']} |",
             f"| area | {figures['cam_word.area_um2']:.1f} um2 |", f"| wiring capacitance | {figures['cam_word.wiring_fF']:.1f} fF |",
             f"| ML to REF coupling | {couple:.3f} fF |"]
    lines += [f"| wiring of {net.removeprefix('xsa_')} | {coupling.wiring_ff(netlist, net):.2f} fF |" for net in coupling.WORD_WIRING]
    lines += ["", "| array on the extracted word | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    runs = {}
    for corner in CORNERS:
        try:
            runs[corner] = read_figures(folder / "spec" / "array" / corner / "post.log")
        except FiguresError:
            runs[corner] = {}
    for name, words in (("errors", "wrong decisions"), ("margin_mv", "margin, mV"), ("droop_mv", "droop, mV")):
        lines.append(f"| {words} | " + " | ".join(f"{runs[corner][name]:.4g}" if name in runs[corner] else "no figure"
                                                  for corner in CORNERS) + " |")
    return "\n".join(lines)


def process_runs(spec, bench, log):
    """(process, {parameter: value}, figures) of every run of a bench that ran at named supplies or temperatures."""
    runs = sorted((spec / bench).iterdir()) if (spec / bench).is_dir() else []
    if not runs:
        raise FiguresError(f"{spec / bench} holds no run")
    for folder in runs:
        process, *pairs = folder.name.split("_")
        yield process, dict(zip(pairs[::2], pairs[1::2])), read_figures(folder / log)


def wake_table(spec):
    """The first search from the operating point with PRE high, at each process and temperature it ran."""
    lines = ["| process | supply and temperature | errors | full match above REF, least (mV) | single miss below REF, least (mV) | precharge level (mV) |",
             "|---|---|---|---|---|---|"]
    for process, at, figures in process_runs(spec, "wake", "post.log"):
        supply = {"ss": 1.08, "ff": 1.32}.get(process, "?")
        lines.append(f"| {process} | {supply} V, {at.get('temp', '?')} C | {figures['errors']:g} | {figures['dist_full_mv']:.4g} | "
                     f"{figures['dist_miss_mv']:.4g} | {figures['vpre_max_mv']:.4g} |")
    return "\n".join(lines)


def held_table(spec):
    lines = ["| process | supply and temperature | held code | errors | margin, least of held and default code (mV) | REF from either line, least (mV) |",
             "|---|---|---|---|---|---|"]
    for process, at, figures in process_runs(spec, "held", "command.log"):
        lines.append(f"| {process} | {at.get('vdd', '?')} V, {at.get('temp', '?')} C | {figures['code']:g} | {figures['errors']:g} | "
                     f"{figures['margin_mv']:.4g} | {figures['dist_mv']:.4g} |")
    return "\n".join(lines)


def main(argv):
    sheet = ROOT / "docs" / "datasheet.md"
    if argv[1:2] == ["model"]:
        # the model's table alone, from 'signoff sim' runs of the model bench (their spec folders)
        try:
            sheet.write_text(sections.fill(sheet.read_text(), "model", model_table([Path(arg) for arg in argv[2:]]), "scripts/datasheet.py"))
        except (FiguresError, OSError, ValueError) as error:
            print(f"datasheet.py: {error}", file=sys.stderr)
            return 1
        return 0
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "nascam" / "spec"
    try:
        text = sheet.read_text()
        text = sections.fill(text, "model", model_table([spec]), "scripts/datasheet.py")
        text = sections.fill(text, "macro", corner_table(spec, "macro", MACRO, "post.log"), "scripts/datasheet.py")
        text = sections.fill(text, "energy", corner_table(spec, "macro", ENERGY, "post.log"), "scripts/datasheet.py")
        text = sections.fill(text, "array", corner_table(spec, "array", ARRAY, "post.log"), "scripts/datasheet.py")
        text = sections.fill(text, "held", held_table(spec), "scripts/datasheet.py")
        text = sections.fill(text, "wake", wake_table(spec), "scripts/datasheet.py")
        text = sections.fill(text, "layout", layout_table(spec.parent.parent / "cam_word"), "scripts/datasheet.py")
        text = sections.fill(text, "trim", trim_table(spec), "scripts/datasheet.py")
    except (FiguresError, coupling.NetlistError, OSError, KeyError, ValueError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    sheet.write_text(text)
    readme = ROOT / "README.md"
    try:
        readme.write_text(sections.fill(readme.read_text(), "energy", corner_table(spec, "macro", ENERGY, "post.log"), "scripts/datasheet.py"))
    except (FiguresError, OSError, KeyError, ValueError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
