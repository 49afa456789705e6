"""Trim procedure of nascam: pick the sense-delay code of a process corner, then run the array with it.

The code is chosen at 27 C and 1.2 V on the mismatch-free models of the corner's process, from one search of the
replica, which gives every code's LAT. The array then runs at the corner itself, on the sample's models.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure
import pattern

BENCHES = Path(__file__).resolve().parent
CODES = range(pattern.CODES)   # TRIM[2:0]; the replica's timer runs at the last
GUARD = 1                  # codes added to the smallest passing one
WINDOW_NS = 2.6            # search edge to DONE
MARGIN_MV = 150            # least full-match minus single-miss ML at LAT
DISTANCE_MV = 100          # least distance of either line from REF at LAT
TRIM_TEMP, TRIM_VDD = 27, 1.2


class TrimError(RuntimeError):
    """A step of the procedure that could not run or be read."""


# CHOICE
def decides(figures):
    """A replica result that decides both searches right, with the margin, and with REF clear of both lines."""
    return (figures["errors"] == 0 and figures["margin_mv"] >= MARGIN_MV
            and min(figures["dist_full_mv"], figures["dist_miss_mv"]) >= DISTANCE_MV)


def choose(seen, guard=GUARD):
    """The smallest deciding code plus the guard, lowered while its DONE falls outside the window.

    seen holds the figures of every code. Where no code decides, the slowest code is returned, and the smallest
    deciding code is None. Returns (code, smallest deciding code).
    """
    codes = sorted(seen)
    if missing := sorted(set(CODES) - set(codes)):
        raise TrimError(f"the replica gives no figures for codes {missing}")
    smallest = next((code for code in codes if decides(seen[code])), None)
    if smallest is None:
        return codes[-1], None
    code = min(smallest + guard, codes[-1])
    while code > smallest and seen[code]["edge_done_ns"] > WINDOW_NS:
        code -= 1
    return code, smallest


# DECKS
def nominal_header(text):
    """The corner's header on mismatch-free models at 27 C and 1.2 V."""
    if not re.search(r"(?m)^\.temp\s", text) or not re.search(r"(?m)^\.param vdd=", text):
        raise TrimError("the header has no .temp or .param vdd line to replace")
    if not re.search(r"(?m)^\.lib .*cornerMOSlv\.lib mos_\w+", text):
        raise TrimError("the header loads no MOS corner section")
    text = re.sub(r"(?m)^(\.lib \S+ \w+?)_mismatch\s*$", r"\1", text)
    text = re.sub(r"(?m)^\.temp\s.*$", f".temp {TRIM_TEMP}", text)
    return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={TRIM_VDD}", text)


def deck(title, header, netlist, bench, code, root):
    """A runnable deck: header, the cells, and a bench deck's body with its code."""
    body = Path(bench).read_text().split("\n")[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    text = "\n".join(body).replace("$ROOT", str(root)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return f"* {title}\n{header}\n.include {netlist}\n{text}\n.param code={code}\n.end\n"


ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Undefined parameter|"
                    r"Unable to open|IC on non-existent node|could not find a valid modelname")


def simulate(folder, name, text):
    """Run ngspice on one deck in its own folder; the waveforms land there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, text=True, errors="replace")
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode or (found := ERRORS.search(done.stdout)):
        reason = f"exit code {done.returncode}" if done.returncode else found.group(0)
        raise TrimError(f"ngspice failed on {name} ({reason}); see {folder / (name + '.log')}")
    return folder


def array_at(folder, header, netlist, code, array, vdd, root):
    """The array deck at one code in folder/array<code>: the figures of its measured search."""
    place = simulate(folder / f"array{code}", "array", deck(f"array at code {code}", header, netlist, BENCHES / "array.sp", code, root))
    return measure.array_figures(measure.read_waveforms(place / "array.dat"), array, vdd)


def main(argv):
    if len(argv) > 2 or argv[1:] not in ([], ["held"]):
        print("usage: trim.py [held]  (run by signoff)", file=sys.stderr)
        return 2
    held = argv[1:] == ["held"]
    try:
        folder, header_path, netlist = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("trim.py: run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        header = header_path.read_text()
        nominal = nominal_header(header)
        replica = pattern.load(BENCHES / "replica.pattern")
        array = pattern.load(BENCHES / "array.pattern")
        if replica.trim != CODES[-1]:
            raise TrimError(f"the replica's timer must run at code {CODES[-1]}, not {replica.trim}")

        place = simulate(folder / "replica", "replica",
                         deck("trim replica, every code", nominal, netlist, BENCHES / "replica.sp", replica.trim, root))
        seen = measure.replica_figures(measure.read_waveforms(place / "replica.dat"), replica, TRIM_VDD, CODES)
        for number, figures in seen.items():
            print(f"* replica code {number}: errors {figures['errors']}, margin {figures['margin_mv']:.1f} mV, "
                  f"REF {figures['dist_full_mv']:.1f} and {figures['dist_miss_mv']:.1f} mV clear, "
                  f"LAT {figures['edge_lat_ns']:.3f} ns, DONE {figures['edge_done_ns']:.3f} ns, "
                  f"{'decides' if decides(figures) else 'fails'}")
        code, smallest = choose(seen)

        # ARRAY AT THE HELD CODE, AND AT THE DEFAULT CODE FOR THE HELD ROWS
        runs = {}
        for run in [code] + ([array.trim] if held and array.trim != code else []):
            runs[run] = array_at(folder, header, netlist, run, array, vdd, root)
    except (TrimError, measure.WaveformError, pattern.PatternError, OSError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    if smallest is None:
        print("* no code decides on the replica: the slowest code is held")
    figures = {"code": code, "smallest_code": CODES[-1] if smallest is None else smallest,
               "replica_latch_errors": seen[CODES[-1]]["latch_errors"]}
    figures |= {f"replica_{name}": seen[code][name] for name in ("margin_mv", "dist_full_mv", "dist_miss_mv", "edge_done_ns")}
    if held:
        for run, values in runs.items():
            print(f"* array at code {run}: errors {values['errors']}, margin {values['margin_mv']:.1f} mV, "
                  f"REF {values['dist_full_mv']:.1f} and {values['dist_miss_mv']:.1f} mV clear")
        figures |= {"errors": sum(values["errors"] for values in runs.values()),
                    "margin_mv": min(values["margin_mv"] for values in runs.values()),
                    "dist_mv": min(min(values["dist_full_mv"], values["dist_miss_mv"]) for values in runs.values())}
    else:
        figures |= runs[code]
    measure.write_figures(figures, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
