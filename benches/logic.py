"""Self-checking bench and reset test of nascam_logic in Icarus Verilog, on the RTL and on the synthesised netlist.

Prints failures (mismatches with the reference model) and unknown_outputs (output bits unknown after reset), each
summed over the two views, with each view's own figures beside them. Runs in $SIGNOFF_DIR, or in build/logic.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
NETLIST = ROOT / "build" / "nascam_logic.v"
TIMEOUT_S = 600

# The last line each bench prints, and the figures in it
SUMMARIES = {
    "nascam_logic_tb": re.compile(r"^nascam_logic_tb: (\d+) checks, (\d+) failures$", re.M),
    "nascam_logic_reset_tb": re.compile(r"^nascam_logic_reset_tb: (\d+) unknown output bits of (\d+)$", re.M),
}


class LogicError(RuntimeError):
    """A bench that could not be built, run or read."""


# SOURCES
def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicError("rtl/ holds no SystemVerilog source")
    return sources


def synthesised_netlist():
    """build/nascam_logic.v, refused when it is missing or older than what it is made from."""
    if not NETLIST.is_file():
        raise LogicError(f"{NETLIST.relative_to(ROOT)} is missing: run make rtl")
    newer = [path.name for path in [*rtl_sources(), ROOT / "rtl" / "nascam_logic.tcl"]
             if path.stat().st_mtime > NETLIST.stat().st_mtime]
    if newer:
        raise LogicError(f"{NETLIST.relative_to(ROOT)} is older than {', '.join(newer)}: run make rtl")
    return NETLIST


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    if missing := [str(path) for path in models if not path.is_file()]:
        raise LogicError(f"the kit's cell models are missing: {', '.join(missing)}")
    return models


# SUMMARY
def read_summary(text, bench):
    """The two numbers of a bench's summary line: (checks, failures) or (unknown bits, bits checked)."""
    found = SUMMARIES[bench].findall(text)
    if len(found) != 1:
        raise LogicError(f"{bench} printed {len(found)} summary lines where one was expected (did it finish?)")
    first, second = (int(value) for value in found[0])
    if bench == "nascam_logic_tb":
        checks, failures = first, second
        if checks == 0 or failures > checks:
            raise LogicError(f"{bench}: {failures} failures of {checks} checks cannot be right")
        if failures == 0 and re.search(r"^FAIL ", text, re.M):
            raise LogicError(f"{bench} printed failing checks but counts no failure")
        return checks, failures
    unknown, checked = first, second
    if checked == 0 or unknown > checked:
        raise LogicError(f"{bench}: {unknown} unknown bits of {checked} cannot be right")
    if unknown == 0 and re.search(r"^UNKNOWN ", text, re.M):
        raise LogicError(f"{bench} printed unknown outputs but counts none")
    return unknown, checked


# SIMULATION
def simulate(bench, design, folder):
    """Compile the bench with the design and the kit's cell models, run it, and read its summary."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{bench}.vvp"
    program.unlink(missing_ok=True)
    compile_log = folder / f"{bench}.iverilog.log"
    command = ["iverilog", "-g2012", "-o", str(program), "-s", bench, str(BENCHES / f"{bench}.sv"),
               *map(str, design), *map(str, cell_models())]
    with compile_log.open("w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    if done.returncode or not program.is_file():
        raise LogicError(f"iverilog failed on {bench} ({folder.name}); see {compile_log}")
    try:
        done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{bench} ({folder.name}) ran past {TIMEOUT_S} s") from None
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise LogicError(f"vvp exited with {done.returncode} on {bench} ({folder.name}); see {folder / bench}.log")
    return read_summary(done.stdout, bench)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    figures = {}
    try:
        for view, design in (("rtl", rtl_sources()), ("gate", [synthesised_netlist()])):
            checks, failures = simulate("nascam_logic_tb", design, work / view)
            unknown, _ = simulate("nascam_logic_reset_tb", design, work / view)
            figures.update({f"{view}_checks": checks, f"{view}_failures": failures,
                            f"{view}_unknown_outputs": unknown})
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    figures["failures"] = figures["rtl_failures"] + figures["gate_failures"]
    figures["unknown_outputs"] = figures["rtl_unknown_outputs"] + figures["gate_unknown_outputs"]
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
