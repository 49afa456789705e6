"""Block simulations of the margin model at one corner, the model's figures, and its margin against the replica's.

Run by signoff as the command bench 'model'. Every deck is written here from the cells in $SIGNOFF_NETLIST and the
corner's $SIGNOFF_HEADER and run by ngspice in $SIGNOFF_DIR, one thread a run.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))

import margin  # noqa: E402
import measure  # noqa: E402
import pattern  # noqa: E402
import trim  # noqa: E402

SEED = 7301                # mismatch draws of the block runs, the same at every corner
SAMPLES = 16               # mismatch copies of each block
BISECTIONS = 8             # latch offset steps: the range over 2^8
OFFSET_RANGE = 0.128       # V, either side of balance
LINE_POINTS = 32           # DC table of a line's current against its voltage
GATE_POINTS = 12           # and against the pull-down's gate
RAMP_NS = 0.5              # each way of the capacitance ramp
EDGE_NS = 1.0              # the search edge of the timing deck
RELEASE_NS = 0.3           # RST_N rises
STOP_AFTER_NS = trim.WINDOW_NS   # a code whose LAT is later than the window is never picked
START_SHARE = 0.02         # a gate has started to rise at 2% of the supply
PRE_LEAD = 0.2e-9          # PRE may start to fall this long before CLK's half-supply crossing
TIMING_TMAX_PS = 20        # largest step of the timing deck, whose PRE-high phase is quiet
TOLERANCE = 1e-4           # V, of a replayed waveform's straight pieces
KINDS = ("clocked", "idle")    # the search after another at the period, and the first after an idle
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CODES = trim.CODES


class BenchError(RuntimeError):
    """A block simulation that could not be set up, run or read."""


# NETLIST
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    """A SPICE number with an engineering suffix: 16f, 0.3u, 1e-15."""
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnum]?)[a-zA-Z]*", text.strip().lower())
    if not found:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * (1e6 if found.group(2) == "meg" else UNITS[found.group(2)])


def subcircuit(text, name):
    """Ports and MOS devices (name, drain, gate, source, bulk, model) of one subcircuit in a netlist."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {name}")
    ports = found.group(1).split()
    devices = []
    for line in found.group(2).split("\n"):
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0][0].lower() == "x" and "mos" in fields[5].lower():
            devices.append(tuple(field.lower() for field in fields[:6]))
    if not devices:
        raise BenchError(f"subcircuit {name} holds no MOS device")
    return [port.lower() for port in ports], devices


def latch_inputs(ports, devices):
    """Drains of the PMOS pair gated by ML (the first port) and by ref: the latch's integrating nodes."""
    drains = {}
    for gate in (ports[0], "ref"):
        found = [d for _, d, g, s, _, model in devices if g == gate and "pmos" in model]
        if len(found) != 1:
            raise BenchError(f"expected one PMOS gated by {gate} in the sense amplifier, found {len(found)}")
        drains[gate] = found[0]
    return drains[ports[0]], drains["ref"]


def replica_gate(ports, devices, supply="vdd", ground="vss"):
    """The switched gate of REF's pull-down: on the chain of NMOS channels from ref to ground whose gates are all
    tied to the supply but one, and that one no port (the bleed's gate is PRE, a port)."""
    channels = [(d, g, s) for _, d, g, s, _, model in devices if "nmos" in model and d != s]
    found = []

    def walk(node, gates, seen):
        if node == ground:
            switched = [gate for gate in gates if gate != supply]
            if len(switched) == 1 and switched[0] not in ports:
                found.append((len(gates), switched[0]))
            return
        for d, g, s in channels:
            for near, far in ((d, s), (s, d)):
                if near == node and far not in seen and far != supply:
                    walk(far, gates + [g], seen | {far})

    walk("ref", [], {"ref"})
    if not found:
        raise BenchError("no pull-down chain from ref to ground with one switched gate in the sense amplifier")
    return max(found)[1]


def wire_loads(text):
    """{name: farads} of the capacitor lines (cw_*, cl_*) of a netlist or bench deck."""
    loads = {}
    for fields in (line.split() for line in text.split("\n")):
        if len(fields) >= 4 and re.fullmatch(r"c[wl]_\w+", fields[0].lower()):
            loads[fields[0].lower()] = spice_number(fields[3])
    return loads


def load(loads, name):
    try:
        return loads[name]
    except KeyError:
        raise BenchError(f"no wire estimate {name}") from None


# HEADERS
def mismatch_header(text, seed=SEED):
    """The corner's header with the kit's mismatch sections of the low-voltage MOS, and a fixed seed."""
    text, count = re.subn(r"(?m)^(\.lib \S+cornerMOSlv\.lib mos_[a-z]+)\s*$", r"\1_mismatch", text)
    if not count and not re.search(r"(?m)^\.lib \S+cornerMOSlv\.lib mos_[a-z]+_mismatch\s*$", text):
        raise BenchError("the header loads no low-voltage MOS corner section")
    text, count = re.subn(r"(?m)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
    if not count:
        text += f"\n.option seed={seed}\n"
    return text


def noise_header(text):
    """The header without KLU, which breaks .noise."""
    return re.sub(r"(?mi)^(\.options?\b.*?)\s+klu\b", r"\1", text)


# STIMULUS
def pwl(times, values, shift=0.0):
    """PWL points of a waveform, moved earlier by shift."""
    return " ".join(f"{(t - shift) * 1e9:.5f}n {v:.5f}" for t, v in zip(times, values))


def window(waveform, start, stop, step=2e-12, tolerance=TOLERANCE):
    """A waveform's points from start to stop, resampled, and thinned where a straight line holds it within tolerance."""
    times = np.arange(start, stop, step)
    values = np.interp(times, *waveform)
    kept, anchor = [0], 0
    for index in range(2, len(times)):
        inner = slice(anchor + 1, index)
        line = values[anchor] + (values[index] - values[anchor]) * (times[inner] - times[anchor]) / (times[index] - times[anchor])
        if np.any(np.abs(values[inner] - line) > tolerance):
            anchor = index - 1
            kept.append(anchor)
    kept.append(len(times) - 1)
    return times[kept], values[kept]


def word_line(name, sl, slb, pre, srst, lat, slen, emp, match):
    """A cam_word with its write port at rest: bitlines held, wordline low."""
    return (f"{name} {' '.join(['0'] * 16)} {' '.join(['vdd'] * 16)} {' '.join(sl)} {' '.join(slb)} 0 "
            f"{pre} {srst} {lat} {slen} {emp} {match} vdd 0 cam_word")


def stored(name, data):
    """Sources that hold a word's storage nodes at its data: the compare stacks see each bit at the rail."""
    lines = []
    for bit in range(pattern.BITS):
        one = (data >> bit) & 1
        lines.append(f"v_q_{name}_{bit} {name}.xc{bit}.q 0 {'{vdd}' if one else 0}")
        lines.append(f"v_qb_{name}_{bit} {name}.xc{bit}.qb 0 {0 if one else '{vdd}'}")
    return lines


def searchlines(key, rising, level):
    """SL and SLB nodes of a search for key: each line is either the node rising or the node held low."""
    sl = [rising(f"sl{b}") if (key >> b) & 1 else level for b in range(pattern.BITS)]
    slb = [level if (key >> b) & 1 else rising(f"slb{b}") for b in range(pattern.BITS)]
    return sl, slb


def deck(title, header, netlist, body):
    return (f"* nascam model: {title}\n{header}\n.include {netlist}\n.include {ROOT}/cells/cam_word.spice\n"
            f".include {STDCELLS.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}\n"
            f"v_vdd vdd 0 {{vdd}}\n{body}\n.end\n")


CONTROL = ".control\nset wr_singlescale\nset wr_vecnames\n{}\n.endc"


def loads_deck(search):
    """One word with every control pin and the first searchline pair on its own source, edge after edge."""
    times = {"pre": (0.2, 0), "srst": (0.4, 1), "slen": (0.8, 1), "sl0": (1.0, 1), "slb0": (1.1, 1), "lat": (1.5, 1),
             "emp": (1.85, 1)}
    body = []
    for pin, (at, level) in times.items():
        start, end = ("{vdd}", 0) if level == 0 else (0, "{vdd}")
        body.append(f"v_{pin} {pin} 0 pwl(0 {start} {at}n {start} {at + pattern.EDGE_PS / 1000}n {end})")
    sl = ["sl0"] + ["0"] * (pattern.BITS - 1)
    slb = ["slb0"] + ["0"] * (pattern.BITS - 1)
    body += [word_line("xw", sl, slb, "pre", "srst", "lat", "slen", "emp", "match"), "xl_match match_b match vdd 0 sg13g2_inv_1"]
    # cell 0 holds a 1, so SLB0 opens its stack as a miss would and SL0 meets a stack held off
    body += stored("xw", search.miss_data | 1)
    body.append(CONTROL.format("tran 2p 2.2n 0 10p\nwrdata loads.dat " + " ".join(f"i(v_{pin})" for pin in times)))
    return "\n".join(body), times


def pin_capacitances(waves, times, vdd):
    """Charge that each pin's source delivers over its edge, over the edge's swing: C = -int i dt / dV."""
    time = measure.signal(waves, "time")
    capacitances = {}
    for pin, (at, level) in times.items():
        charge = -measure.integral(time, measure.signal(waves, f"i(v_{pin})"), (at - 0.02) * 1e-9, (at + 0.3) * 1e-9)
        capacitances[pin] = charge / (vdd if level else -vdd)
        if capacitances[pin] <= 0:
            raise BenchError(f"the {pin} pin took no charge on its edge ({capacitances[pin]:.3g} F)")
    return capacitances


def timing_deck(search, gate, pins, loads, code_values, vdd, period):
    """The timer, the delay line and the searchline drivers with the core's loads, at every code in turn, for two
    searches one period apart: the first after an idle, the second clocked.

    One sense amplifier is real, for its REF replica's gate, and so is the missing bit's column, whose 16 cells
    sit on that amplifier's ML. Every other sense amplifier and cell loads its line by the charge that one took
    in the loads deck. Each run stops once the second search's LAT is up.
    """
    bit, key = search.bit, search.key
    cell = (pins["sl0"] + pins["slb0"]) / 2
    others = pattern.WORDS - 1
    body = ["v_drv vdrv 0 {vdd}",
            f"v_clk in_clk 0 pwl({clock(period)})",
            "xb_clk clk in_clk vdrv 0 sg13g2_buf_4",
            f"v_rst_n in_rst_n 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + pattern.EDGE_PS / 1000}n {{vdd}})",
            "xb_rst_n rst_n in_rst_n vdrv 0 sg13g2_buf_2",
            "v_searchq in_searchq 0 {vdd}", "xb_searchq searchq in_searchq vdrv 0 sg13g2_buf_2",
            "v_trim0 trim0 0 0", "v_trim1 trim1 0 0", "v_trim2 trim2 0 0",
            "xtimer clk rst_n searchq 0 lat pre srst slen start emp wlen open vdd 0 search_timer",
            "xdelay start trim0 trim1 trim2 lat vdd 0 delay_line",
            f"c_open open 0 {load(loads, 'cl_open'):.4g}", f"c_wlen wlen 0 {load(loads, 'cl_wlen'):.4g}"]
    for pin in ("pre", "srst", "lat", "slen", "emp"):
        body.append(f"c_{pin} {pin} 0 {load(loads, f'cw_{pin}') + others * pins[pin]:.4g}")
    column = load(loads, "cw_sl0")
    for b in range(pattern.BITS):
        body.append(f"xsl{b} {'vdd' if (key >> b) & 1 else 0} slen sl{b} slb{b} vdd 0 sl_driver")
        rest = column if b == bit else column + pattern.WORDS * cell
        body += [f"c_sl{b} sl{b} 0 {rest:.4g}", f"c_slb{b} slb{b} 0 {rest:.4g}"]
    body += ["xsa ml pre srst lat slen emp match vdd 0 mlsa", "xl_match match_b match vdd 0 sg13g2_inv_1",
             f"c_ml ml 0 {load(loads, 'cw_ml'):.4g}"]
    for word, data in sorted(search.words.items()):
        one = (data >> bit) & 1
        body += [f"xcol{word} 0 vdd 0 sl{bit} slb{bit} ml vdd 0 cam_cell",
                 f"v_q_col{word} xcol{word}.q 0 {'{vdd}' if one else 0}", f"v_qb_col{word} xcol{word}.qb 0 {0 if one else '{vdd}'}"]
    probes = f"v(clk) v(pre) v(emp) v(slen) v(start) v(lat) v({search.line}) v(xsa.{gate})"
    control = []
    for code in CODES:
        control += [f"alter v_trim{b} dc = {code_values(code)[b]}" for b in range(3)]
        control += [f"stop when time > {EDGE_NS + period * 1e9:.4f}n when v(lat) > {0.9 * vdd:.4f}",
                    f"tran 5p {EDGE_NS + period * 1e9 + STOP_AFTER_NS:.4f}n 0 {TIMING_TMAX_PS}p",
                    f"wrdata timing{code}.dat {probes}", "delete all"]
    return "\n".join(body + [f".save {probes}", CONTROL.format("\n".join(control))])


def clock(period):
    """CLK's PWL points: rising at EDGE_NS and one period later, half the period high."""
    edge, rise = EDGE_NS, pattern.EDGE_PS / 1000
    points = [(0, "0"), (edge, "0"), (edge + rise, "{vdd}"), (edge + period * 5e8, "{vdd}"), (edge + period * 5e8 + rise, "0"),
              (edge + period * 1e9, "0"), (edge + period * 1e9 + rise, "{vdd}")]
    return " ".join(f"{at:.4f}n {level}" for at, level in points)


def precharge_deck(search, replay, emptied=False):
    """A full match left floating through PRE's fall and the searchlines' rise, with EMP as in the timing deck.

    It starts from the operating point with PRE high, the level after an idle, or, emptied, from 0 V on ML and REF
    as EMP leaves them before PRE's next high phase. replay holds PRE's, EMP's and the searchline's waveforms from
    the timing deck, moved to this deck's time.
    """
    sl, slb = searchlines(search.key, lambda name: "rise", "0")
    body = [f"v_pre_f pre_f 0 pwl({replay['pre']})", f"v_emp_f emp_f 0 pwl({replay['emp']})", f"v_rise rise 0 pwl({replay['line']})",
            word_line("xf", sl, slb, "pre_f", "0", "0", "0", "emp_f", "match_f")]
    body += stored("xf", search.full_data)
    probes = "v(xf.ml) v(xf.xsa.ref)"
    control = [f"tran 2p {replay['stop'] * 1e9:.4f}n 0 10p", f"wrdata precharge.dat {probes}"]
    if emptied:
        body.append(".ic v(xf.ml)=0 v(xf.xsa.ref)=0")
    else:
        control = ["op", f"print {probes}"] + control
    return "\n".join(body + [f".save {probes}", CONTROL.format("\n".join(control))])


def triangle(top):
    return f"pwl(0 0 {RAMP_NS}n 0 {2 * RAMP_NS}n {top} {3 * RAMP_NS}n 0)"


def full_deck(search, vdd):
    """A full match searched, its ML forced: leakage against the line's voltage, then a triangle for C_ML."""
    sl, slb = searchlines(search.key, lambda name: "vdd", "0")
    body = [word_line("xd", sl, slb, "0", "0", "0", "0", "0", "match_d"),
            f"v_mld xd.ml 0 dc 0 {triangle(vdd)}"]
    body += stored("xd", search.full_data)
    control = [f"dc v_mld 0 {vdd} {vdd / LINE_POINTS}", "wrdata full.dat i(v_mld)",
               f"tran 2p {3 * RAMP_NS}n 0 10p", "wrdata ramp.dat v(xd.ml) i(v_mld)"]
    return "\n".join(body + [".save v(xd.ml) i(v_mld)", CONTROL.format("\n".join(control))])


def miss_deck(search, vdd):
    """A single miss, its ML forced, against the line's voltage and its missing bit's searchline."""
    sl, slb = searchlines(search.key, lambda name: "g_miss" if name == search.line else "vdd", "0")
    body = [word_line("xm", sl, slb, "0", "0", "0", "0", "0", "match_m"),
            "v_mlm xm.ml 0 dc 0", "v_miss g_miss 0 dc 0"]
    body += stored("xm", search.miss_data)
    control = [f"dc v_mlm 0 {vdd} {vdd / LINE_POINTS} v_miss 0 {vdd} {vdd / GATE_POINTS}", "wrdata miss.dat i(v_mlm) v(g_miss)"]
    return "\n".join(body + [".save i(v_mlm) v(g_miss)", CONTROL.format("\n".join(control))])


def replica_deck(gate, vdd):
    """A sense amplifier with REF forced: the replica's current against REF and its gate, then a triangle with
    the replica off for C_REF."""
    body = ["xr 0 0 0 0 0 0 match_r vdd 0 mlsa",
            f"v_refd xr.ref 0 dc 0 {triangle(vdd)}", f"v_gate xr.{gate} 0 dc 0"]
    control = [f"dc v_refd 0 {vdd} {vdd / LINE_POINTS} v_gate 0 {vdd} {vdd / GATE_POINTS}",
               f"wrdata replica.dat i(v_refd) v(xr.{gate})", "alter v_gate dc = 0",
               f"tran 2p {3 * RAMP_NS}n 0 10p", "wrdata ramp.dat v(xr.ref) i(v_refd)"]
    return "\n".join(body + [f".save v(xr.ref) i(v_refd) v(xr.{gate})", CONTROL.format("\n".join(control))])


def replica_step_deck(gate, replay, v_hold):
    """A sense amplifier with REF held at v_hold while its replica's gate rises as in the timing deck: the
    current above the DC table is what the replica's inner nodes take as they charge."""
    body = ["xh 0 0 0 0 0 0 match_h vdd 0 mlsa", f"v_hold xh.ref 0 {v_hold:.5f}",
            f"v_gate xh.{gate} 0 pwl({replay['gate']})"]
    control = [f"tran 2p {replay['gate_stop'] * 1e9:.4f}n 0 10p", f"wrdata step.dat i(v_hold) v(xh.{gate})"]
    return "\n".join(body + [f".save i(v_hold) v(xh.{gate})", CONTROL.format("\n".join(control))])


def mismatch_deck(gate, v_ref, v_ml):
    """Mismatch copies: sense amplifiers precharging (ML less REF), sense amplifiers with REF held at v_ref and
    the replica on (its current), and compare stacks with ML held at v_ml and both gates high (their current)."""
    body = []
    for copy in range(SAMPLES):
        body += [f"xa{copy} mla{copy} vdd 0 0 0 0 ma{copy} vdd 0 mlsa",
                 f"xb{copy} mlb{copy} 0 0 0 vdd 0 mb{copy} vdd 0 mlsa",
                 f"v_mlb{copy} mlb{copy} 0 {v_ref:.5f}", f"v_refb{copy} xb{copy}.ref 0 {v_ref:.5f}",
                 f"xs{copy} 0 0 0 0 vdd mls{copy} vdd 0 cam_cell", f"v_mls{copy} mls{copy} 0 {v_ml:.5f}",
                 f"v_qs{copy} xs{copy}.q 0 {{vdd}}", f"v_qbs{copy} xs{copy}.qb 0 0"]
    names = [f"v(mla{c}) v(xa{c}.ref) i(v_refb{c}) i(v_mls{c})" for c in range(SAMPLES)]
    return "\n".join(body + [CONTROL.format("op\n" + "\n".join(f"print {n}" for n in names))])


def latch_deck(v_cm, vdd, drains):
    """Mismatch copies of the sense amplifier with ML and REF held, fired by LAT through a kit buffer; each copy's
    ML is moved by bisection until the decision flips, which leaves ML less REF at its input offset."""
    edge = pattern.EDGE_PS / 1000
    body = ["v_drv vdrv 0 {vdd}",
            f"v_in_srst in_srst 0 pwl(0 {{vdd}} 0.15n {{vdd}} {0.15 + edge}n 0)", "xb_srst srst in_srst vdrv 0 sg13g2_buf_4",
            f"v_in_lat in_lat 0 pwl(0 0 0.35n 0 {0.35 + edge}n {{vdd}})", "xb_lat lat in_lat vdrv 0 sg13g2_buf_8"]
    saves = ["v(lat)"]
    for copy in range(SAMPLES):
        body += [f"x{copy} ml{copy} 0 srst lat 0 0 m{copy} vdd 0 mlsa", f"xl{copy} mb{copy} m{copy} vdd 0 sg13g2_inv_1",
                 f"v_ml{copy} ml{copy} 0 {v_cm:.5f}", f"v_ref{copy} x{copy}.ref 0 {v_cm:.5f}"]
        saves += [f"v(m{copy})", f"v(x{copy}.{drains[0]})", f"v(x{copy}.{drains[1]})"]
    control = [f"let d{c} = 0" for c in range(SAMPLES)] + [f"let s = {OFFSET_RANGE / 2}", f"repeat {BISECTIONS}", "tran 2p 2.5n 0 10p"]
    for copy in range(SAMPLES):
        control += [f"let m = v(m{copy})[length(v(m{copy})) - 1]",
                    f"if m > {vdd / 2}", f"let d{copy} = d{copy} - s", "else", f"let d{copy} = d{copy} + s", "end",
                    f"let x = {v_cm} + d{copy}", f"alter v_ml{copy} dc = $&x"]
    control += ["let s = s / 2", "end", "wrdata latch.dat " + " ".join(saves)]
    control += [f"echo latch_offset {c} $&d{c}" for c in range(SAMPLES)]
    return "\n".join(body + [".save " + " ".join(saves), CONTROL.format("\n".join(control))])


def noise_deck(v_cm, v_hold, drains):
    """The sense amplifier integrating: LAT high, ML and REF at v_cm, its integrating nodes held at v_hold by
    sources whose currents, differenced by a noiseless transresistance, are the output of .noise."""
    body = ["v_lat lat 0 {vdd}", f"v_in ml 0 dc {v_cm:.5f} ac 1", f"v_ref xs.ref 0 {v_cm:.5f}",
            "xs ml 0 0 lat 0 0 match vdd 0 mlsa",
            f"v_sm xs.{drains[0]} hm 0", f"v_sr xs.{drains[1]} hr 0", f"v_hm hm 0 {v_hold:.5f}", f"v_hr hr 0 {v_hold:.5f}",
            "h_out out 0 poly(2) v_sm v_sr 0 1e4 -1e4"]
    control = ["op", "noise v(out) v_in dec 20 1e5 1e12", "setplot noise1", "wrdata noise.dat inoise_spectrum"]
    return "\n".join(body + [CONTROL.format("\n".join(control))])


# MEASUREMENTS
def printed(text, names):
    """{name: value} of the lines 'name = number' that ngspice's print writes; every name must be there."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]!r} is not a number") from None
    return values


def latch_offsets(text, count=SAMPLES):
    """Every copy's offset from the bisection's echo lines 'latch_offset COPY VALUE'."""
    found = {}
    for copy, value in re.findall(r"(?m)^latch_offset (\d+) (\S+)\s*$", text):
        try:
            found[int(copy)] = float(value)
        except ValueError:
            raise BenchError(f"latch offset of copy {copy} is {value!r}, not a number") from None
    if sorted(found) != list(range(count)):
        raise BenchError(f"the latch offsets of copies {sorted(set(range(count)) - set(found))} are missing")
    return [found[copy] for copy in range(count)]


def current_table(waves, line_name, current_name, gate_name=None):
    """A CurrentTable from a DC sweep of a line (its source's current) against a gate, nested in that order.

    The pull-down current out of the line is minus the forcing source's current.
    """
    line = measure.signal(waves, line_name)
    current = -measure.signal(waves, current_name)
    if gate_name is None:
        axis = line
        return margin.CurrentTable(axis, np.array([0.0, 1.0]), np.vstack([current, current]))
    starts = np.nonzero(np.diff(line) < 0)[0] + 1
    rows = np.split(np.arange(len(line)), starts)
    if len({len(row) for row in rows}) != 1 or len(rows) < 2:
        raise BenchError("a nested DC sweep has rows of unequal length")
    gate = np.array([measure.signal(waves, gate_name)[row[0]] for row in rows])
    return margin.CurrentTable(line[rows[0]], gate, np.array([current[row] for row in rows]))


def ramp_capacitance(time, volts, current, vdd, points=24):
    """C(V) of a line forced by one triangle: the current that the source delivers (-i) on the way up and on the
    way down, at the same voltages, with the slope of the way up."""
    delivered = -np.asarray(current)
    top = int(np.argmax(volts))
    if top in (0, len(volts) - 1):
        raise BenchError("the capacitance ramp never turned")
    up, down = slice(0, top + 1), slice(top, None)
    if np.any(np.diff(volts[up]) < 0) or np.any(np.diff(volts[down]) > 0):
        raise BenchError("the capacitance ramp does not rise and then fall monotonically")
    grid = np.linspace(0.05 * vdd, 0.95 * vdd, points)
    if volts[0] > grid[0] or volts[-1] > grid[0] or volts[top] < grid[-1]:
        raise BenchError("the capacitance ramp does not span the line's range")
    rising = np.interp(grid, volts[up], delivered[up])
    falling = np.interp(grid, volts[down][::-1], delivered[down][::-1])
    slope = (volts[top] - volts[0]) / (time[top] - time[0])
    return grid, margin.line_capacitance(rising, falling, slope)


def triangle_run(path, line, current):
    """Time, voltage and current of a capacitance triangle, from the start of its rise."""
    waves = measure.read_waveforms(path)
    time = measure.signal(waves, "time")
    ramp = (time >= RAMP_NS * 1e-9) & (time <= 3 * RAMP_NS * 1e-9)
    return time[ramp], measure.signal(waves, line)[ramp], measure.signal(waves, current)[ramp]


def search_times(waves, vdd, after, line, gate):
    """One search of the timing deck, from the first CLK edge after a time: the edge, PRE's fall, the start of the
    pull-downs (the searchline's or the replica gate's first rise), the searchline's top and LAT, in s."""
    time = measure.signal(waves, "time")
    edge = measure.first_crossing(time, measure.signal(waves, "v(clk)"), vdd / 2, "rise", after, time[-1], "CLK")
    pre = measure.signal(waves, "v(pre)")
    # PRE starts to fall while CLK is still rising
    pre_begin = measure.first_crossing(time, pre, (1 - START_SHARE) * vdd, "fall", max(after, edge - PRE_LEAD), time[-1], "PRE")
    pre_fall = measure.first_crossing(time, pre, vdd / 2, "fall", pre_begin, time[-1], "PRE")
    line_wave, gate_wave = measure.signal(waves, f"v({line})"), measure.signal(waves, f"v(xsa.{gate})")
    gate_start = start_time(time, gate_wave, vdd, pre_fall)
    start = min(start_time(time, line_wave, vdd, pre_fall), gate_start)
    top = measure.first_crossing(time, line_wave, (1 - START_SHARE) * vdd, "rise", start, time[-1], "the searchline")
    lat = measure.first_crossing(time, measure.signal(waves, "v(lat)"), vdd / 2, "rise", edge, time[-1], "LAT")
    return {"edge": edge, "pre_begin": pre_begin, "pre_fall": pre_fall, "start": start, "gate_start": gate_start, "top": top, "lat": lat}


def start_time(time, values, vdd, after):
    """When a gate has begun to rise: its first crossing of START_SHARE of the supply after a time."""
    return measure.first_crossing(time, values, START_SHARE * vdd, "rise", after, time[-1], "a pull-down gate")


# THE SEARCH OF THE REPLICA
class Search:
    """The replica's search: key, the full-match word, the single-miss word and its missing bit."""

    def __init__(self, run):
        searches = [op for op in run.operations if op.kind == "search"]
        if len(searches) != 1:
            raise BenchError("the replica pattern must hold one search")
        self.key = searches[0].data
        self.full_data, self.miss_data = run.presets.get(0), run.presets.get(1)
        if self.full_data != self.key:
            raise BenchError("word 0 of the replica must match the key in full")
        missing = self.miss_data ^ self.key
        if bin(missing).count("1") != 1:
            raise BenchError("word 1 of the replica must miss the key in exactly one bit")
        self.bit = missing.bit_length() - 1
        self.line = f"sl{self.bit}" if (self.key >> self.bit) & 1 else f"slb{self.bit}"
        self.words = dict(run.presets)
        if sorted(self.words) != list(range(pattern.WORDS)):
            raise BenchError("the replica pattern must preset every word")


def code_bits(vdd):
    return lambda code: [vdd * ((code >> b) & 1) for b in range(3)]


# RUN
def run(folder, name, text):
    trim.simulate(folder, name, text)
    return folder / f"{name}.log"


def compared_codes(seen, smallest, code):
    """Codes the trim can pick: from the smallest deciding code up, with DONE inside the window."""
    if smallest is None:
        return [code]
    return [c for c in sorted(seen) if c >= smallest and seen[c]["edge_done_ns"] <= trim.WINDOW_NS]


def margin_error(model, transistors, codes):
    """The worst absolute difference of the model's margin from the transistors' over the codes, in mV."""
    if not codes:
        raise BenchError("no code to compare")
    return max(abs(1e3 * model[c]["margin"] - transistors[c]["margin_mv"]) for c in codes)


def main():
    try:
        folder, header_path, netlist = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("bench.py: run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP set",
              file=sys.stderr)
        return 2
    try:
        figures = model_bench(folder, header_path.read_text(), netlist, vdd, temp)
    except (BenchError, trim.TrimError, measure.WaveformError, pattern.PatternError, margin.ModelError, OSError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    measure.write_figures(figures, sys.stdout)
    return 0


def model_bench(folder, header, netlist, vdd, temp):
    cells = Path(netlist).read_text()
    ports, devices = subcircuit(cells, "mlsa")
    gate, drains = replica_gate(ports, devices), latch_inputs(ports, devices)
    loads = (wire_loads((ROOT / "cells" / "nascam_core.spice").read_text()) | wire_loads((ROOT / "cells" / "cam_word.spice").read_text())
             | wire_loads((ROOT / "benches" / "array_core.inc").read_text()))
    replica_run = pattern.load(ROOT / "benches" / "replica.pattern")
    search = Search(replica_run)
    period = replica_run.period_ns * 1e-9

    # TRANSISTORS: the replica at the corner, and at 27 C and 1.2 V for the trim's pick
    seen = {}
    for name, text, supply in (("corner", header, vdd), ("nominal", trim.nominal_header(header), trim.TRIM_VDD)):
        if name == "nominal" and text == header:
            seen[name] = seen["corner"]       # the corner is the trim's own condition
            continue
        place = folder / f"replica_{name}"
        run(place, "replica", trim.deck(f"replica at the {name} condition", text, netlist, ROOT / "benches" / "replica.sp",
                                        replica_run.trim, ROOT))
        seen[name] = measure.replica_figures(measure.read_waveforms(place / "replica.dat"), replica_run, supply, CODES)
    code, smallest = trim.choose(seen["nominal"])

    # LOADS
    body, times = loads_deck(search)
    run(folder / "loads", "loads", deck("pin charges of a word", header, netlist, body))
    pins = pin_capacitances(measure.read_waveforms(folder / "loads" / "loads.dat"), times, vdd)

    # TIMING: two searches at every code, the first after an idle and the second clocked
    run(folder / "timing", "timing", deck("timing of two searches at every code", header, netlist,
                                          timing_deck(search, gate, pins, loads, code_bits(vdd), vdd, period)))
    timing, found = {}, {}
    for c in CODES:
        timing[c] = measure.read_waveforms(folder / "timing" / f"timing{c}.dat")
        first = search_times(timing[c], vdd, 0.0, search.line, gate)
        found[c] = {"idle": first, "clocked": search_times(timing[c], vdd, first["edge"] + period / 2, search.line, gate)}
        time = measure.signal(timing[c], "time")
        found[c]["emp_fall"] = measure.first_crossing(time, measure.signal(timing[c], "v(emp)"), vdd / 2, "fall", first["lat"],
                                                      time[-1], "EMP after the first search")

    # LINES: a full match replayed from its level after an idle through the first search, and at each code from
    # LAT's fall in the first search, emptied, through the second
    last = CODES[-1]
    replays = {}
    for c, kind in [(last, "idle")] + [(c, "clocked") for c in CODES]:
        time, first = measure.signal(timing[c], "time"), found[c]["idle"]
        if kind == "idle":
            shift = first["pre_fall"] - 0.3e-9
        else:
            shift = measure.first_crossing(time, measure.signal(timing[c], "v(lat)"), vdd / 2, "fall", first["lat"], time[-1],
                                           "LAT") - 0.05e-9
        end = found[c][kind]["top"] + 0.1e-9
        replays[c, kind] = {"shift": shift, "stop": end + 0.2e-9 - shift}
        for name, probe in (("pre", "v(pre)"), ("emp", "v(emp)"), ("line", f"v({search.line})")):
            replays[c, kind][name] = pwl(*window((time, measure.signal(timing[c], probe)), shift, end), shift)
    steps = {}
    for (c, kind), replay in replays.items():
        place = folder / "precharge" / (kind if kind == "idle" else f"code{c}")
        log = run(place, "precharge", deck(f"precharge level and steps of a full match, {kind} search at code {c}", header,
                                           netlist, precharge_deck(search, replay, emptied=kind == "clocked")))
        steps[c, kind] = measure.read_waveforms(place / "precharge.dat")
        if kind == "idle":
            idle_ml = printed(log.read_text(), ["v(xf.ml)"])["v(xf.ml)"]
    run(folder / "full", "full", deck("leakage and capacitance of a full match", header, netlist, full_deck(search, vdd)))
    full = current_table(measure.read_waveforms(folder / "full" / "full.dat", "v-sweep"), "v-sweep", "i(v_mld)")
    grid, c_ml = ramp_capacitance(*triangle_run(folder / "full" / "ramp.dat", "v(xd.ml)", "i(v_mld)"), vdd)
    run(folder / "miss", "miss", deck("current of a single miss", header, netlist, miss_deck(search, vdd)))
    miss = current_table(measure.read_waveforms(folder / "miss" / "miss.dat", "v-sweep"), "v-sweep", "i(v_mlm)", "v(g_miss)")
    run(folder / "replica", "replica", deck("replica current and REF capacitance", header, netlist, replica_deck(gate, vdd)))
    replica = current_table(measure.read_waveforms(folder / "replica" / "replica.dat", "v-sweep"), "v-sweep", "i(v_refd)",
                            f"v(xr.{gate})")
    grid_ref, c_ref = ramp_capacitance(*triangle_run(folder / "replica" / "ramp.dat", "v(xr.ref)", "i(v_refd)"), vdd)

    def capacitance_ml(v):
        return float(np.interp(v, grid, c_ml))

    def capacitance_ref(v):
        return float(np.interp(v, grid_ref, c_ref))

    # each search's levels: before PRE falls, where the pull-downs start and at the searchline's top; every code's
    # first search is the idle one of the last code until LAT
    lines = {}
    for c in CODES:
        for kind in KINDS:
            source = (c, kind) if kind == "clocked" else (last, kind)
            wave, shift = steps[source], replays[source]["shift"]
            t, times_of = measure.signal(wave, "time"), found[source[0]][kind]
            at = {name: times_of[name] - shift for name in ("pre_begin", "start", "top")}
            level = {f"{line}_{name}": measure.value_at(t, measure.signal(wave, probe), at[name])
                     for line, probe in (("ml", "v(xf.ml)"), ("ref", "v(xf.xsa.ref)")) for name in at}
            # the searchlines' step, less the leakage over the same time
            level["coupling"] = (level["ml_top"] - level["ml_start"] + full(level["ml_start"], vdd) * (at["top"] - at["start"])
                                 / capacitance_ml(level["ml_start"]))
            lines[c, kind] = level

    # REPLICA STEP: REF held at its level after an idle as the first search starts
    shift = replays[last, "idle"]["shift"]
    time = measure.signal(timing[last], "time")
    gate_end = max(found[c]["idle"]["lat"] for c in CODES)
    replay = {"gate": pwl(*window((time, measure.signal(timing[last], f"v(xsa.{gate})")), shift, gate_end), shift),
              "gate_stop": gate_end + 0.05e-9 - shift}
    v_hold = lines[last, "idle"]["ref_start"]
    run(folder / "step", "step", deck("replica current while its chain charges", header, netlist,
                                      replica_step_deck(gate, replay, v_hold)))
    held = measure.read_waveforms(folder / "step" / "step.dat")
    t_held = measure.signal(held, "time")
    drawn = -measure.signal(held, "i(v_hold)")
    excess = drawn - np.array([replica(v_hold, g) for g in measure.signal(held, f"v(xh.{gate})")])

    # PARAMETERS of each code's two searches; each search's chain charges from its own gate's start
    params = {}
    for (c, kind), level in lines.items():
        times_of, time = found[c][kind], measure.signal(timing[c], "time")
        moved = times_of["gate_start"] - found[last]["idle"]["gate_start"]
        params[c, kind] = margin.Parameters(
            temp_c=temp, v_pre_ml=level["ml_pre_begin"], v_pre_ref=level["ref_pre_begin"],
            feedthrough_ml=level["ml_start"] - level["ml_pre_begin"], feedthrough_ref=level["ref_start"] - level["ref_pre_begin"],
            coupling_ml=level["coupling"], capacitance_ml=capacitance_ml, capacitance_ref=capacitance_ref,
            full=full, miss=miss, replica=replica,
            searchline=margin.Waveform(time, measure.signal(timing[c], f"v({search.line})")),
            replica_gate=margin.Waveform(time, measure.signal(timing[c], f"v(xsa.{gate})")),
            replica_excess=margin.Waveform(t_held + shift + moved, excess), replica_hold=v_hold,
            start=times_of["start"], lat={c: times_of["lat"]})

    # MISMATCH AND NOISE at the trimmed code's REF in the clocked search
    v_cm = margin.levels(params[code, "clocked"])[code]["ref"]
    v_eval = lines[code, "clocked"]["ml_start"]
    log = run(folder / "mismatch", "mismatch", deck("mismatch of the precharge pair, replica and compare stack",
                                                    mismatch_header(header), netlist, mismatch_deck(gate, v_cm, v_eval / 2)))
    names = [f"{kind}{c}{end}" for c in range(SAMPLES) for kind, end in
             (("v(mla", ")"), ("v(xa", ".ref)"), ("i(v_refb", ")"), ("i(v_mls", ")"))]
    values = printed(log.read_text(), names)
    sigma_precharge = margin.sample_sigma([values[f"v(mla{c})"] - values[f"v(xa{c}.ref)"] for c in range(SAMPLES)])
    spread_replica = margin.relative_sigma([-values[f"i(v_refb{c})"] for c in range(SAMPLES)])
    spread_stack = margin.relative_sigma([-values[f"i(v_mls{c})"] for c in range(SAMPLES)])

    log = run(folder / "latch", "latch", deck("latch offset by bisection", mismatch_header(header), netlist,
                                              latch_deck(v_cm, vdd, drains)))
    offsets = latch_offsets(log.read_text())
    last_step = OFFSET_RANGE / 2 ** BISECTIONS
    beyond = sum(abs(value) >= OFFSET_RANGE - 2 * last_step for value in offsets)
    sigma_latch, offset_latch = margin.sample_sigma(offsets), float(np.mean(offsets))
    waves = measure.read_waveforms(folder / "latch" / "latch.dat")
    window_s = integration_window(waves, vdd, drains)

    run(folder / "noise", "noise", deck("latch input noise while integrating", noise_header(header), netlist,
                                        noise_deck(v_cm, vdd / 4, drains)))
    spectrum = measure.read_waveforms(folder / "noise" / "noise.dat", "frequency")
    noise_latch = margin.integrated_noise(spectrum["frequency"], measure.signal(spectrum, "inoise_spectrum"), window_s)
    for each in params.values():
        each.sigma_precharge, each.spread_replica, each.spread_stack = sigma_precharge, spread_replica, spread_stack
        each.sigma_latch, each.offset_latch, each.noise_latch = sigma_latch, offset_latch, noise_latch

    # THE MODEL: both searches, the rate and S3 of the worse
    model = {kind: {c: margin.predict(params[c, kind])[c] for c in CODES} for kind in KINDS}
    worse = margin.worse(model["clocked"], model["idle"])
    rates = {c: worse[c]["ser_log10"] for c in CODES}
    guard = margin.guard(smallest if smallest is not None else code, rates)

    # TRANSISTORS: the array's clocked search, which follows a set-up search, at the trimmed and the default code
    array = pattern.load(ROOT / "benches" / "array.pattern")
    default = array.trim
    clocked = {c: trim.array_at(folder, header, netlist, c, array, vdd, ROOT) for c in sorted({code, default})}
    codes = compared_codes(seen["nominal"], smallest, code)

    trimmed = params[code, "clocked"]
    print(f"* model at {os.environ.get('SIGNOFF_CORNER', '?')}: every figure below is from the model, whose parameters "
          "come from the block runs of this bench, except those named 'array' (the array bench's clocked search) and "
          "'replica' (the trim replica's first search after reset), both transistors (schematic)")
    print(f"* clocked search at code {code}: V_pre ML {1e3 * trimmed.v_pre_ml:.1f} mV, REF {1e3 * trimmed.v_pre_ref:.1f} mV; "
          f"PRE's fall {1e3 * trimmed.feedthrough_ml:.1f} and {1e3 * trimmed.feedthrough_ref:.1f} mV; searchline step "
          f"{1e3 * trimmed.coupling_ml:.2f} mV; after an idle, ML {1e3 * idle_ml:.1f} mV (operating point, PRE high)")
    print(f"* C_ML {1e15 * capacitance_ml(v_eval):.1f} fF, C_REF {1e15 * capacitance_ref(v_cm):.1f} fF; stack "
          f"{1e6 * miss(v_eval / 2, vdd):.2f} uA, replica {1e6 * replica(v_cm, vdd):.2f} uA at {1e3 * v_cm:.0f} mV, "
          f"leakage {1e9 * full(v_eval, vdd):.3g} nA")
    print(f"* latch offset {1e3 * offset_latch:.2f} mV mean, {1e3 * sigma_latch:.2f} mV sigma over {SAMPLES} "
          f"copies ({beyond} at the bisection's end), integration window {1e12 * window_s:.0f} ps; noise "
          f"{1e3 * noise_latch:.3f} mV, an estimate from .noise at the integrating bias (no periodic noise analysis)")
    for c in CODES:
        m, i, r = model["clocked"][c], model["idle"][c], seen["corner"][c]
        array = f" (array {clocked[c]['margin_mv']:.1f} mV, REF {clocked[c]['dist_full_mv']:.1f} and {clocked[c]['dist_miss_mv']:.1f} mV clear)" if c in clocked else ""
        lead = found[c]["clocked"]["pre_fall"] - found[c]["emp_fall"]
        print(f"* code {c}: LAT {1e9 * (found[c]['clocked']['lat'] - found[c]['clocked']['edge']):.3f} ns after the edge; "
              f"EMP falls {1e9 * abs(lead):.3f} ns {'before' if lead >= 0 else 'after'} PRE for the second search; clocked: "
              f"V_pre {1e3 * params[c, 'clocked'].v_pre_ml:.1f} mV, margin {1e3 * m['margin']:.1f} mV{array}, REF "
              f"{1e3 * m['dist_full']:.1f} and {1e3 * m['dist_miss']:.1f} mV clear; after an idle: margin {1e3 * i['margin']:.1f} mV "
              f"(replica {r['margin_mv']:.1f} mV{', compared' if c in codes else ''}), REF {1e3 * i['dist_full']:.1f} and "
              f"{1e3 * i['dist_miss']:.1f} mV clear; worse: S3 sigma {1e3 * worse[c]['sigma_s3']:.2f} mV, "
              f"{worse[c]['distance_sigmas']:.1f} sigma, log10 SER {worse[c]['ser_log10']:.2f}")
    print(f"* trim: code {code}, smallest deciding code {smallest} at 27 C and 1.2 V; the model's guard: "
          + (f"{guard} code(s) keep the rate under 1e-9" if guard is not None else "no code keeps the rate under 1e-9"))
    clocked_error, idle_error = margin_error(model["clocked"], clocked, sorted(clocked)), margin_error(model["idle"], seen["corner"], codes)
    figures = {"margin_error_mv": max(clocked_error, idle_error), "clocked_margin_error_mv": clocked_error,
               "idle_margin_error_mv": idle_error, "ser_log10": worse[code]["ser_log10"], "code": code,
               "ser_offset_log10": worse[code]["offset_log10"], "ser_noise_log10": worse[code]["noise_log10"],
               "s3_sigma_mv": 1e3 * worse[code]["sigma_s3"], "s3_distance_sigma": worse[code]["distance_sigmas"],
               "sigma_precharge_mv": 1e3 * sigma_precharge, "sigma_latch_mv": 1e3 * sigma_latch,
               "offset_latch_mv": 1e3 * offset_latch, "sigma_stack_mv": 1e3 * model["clocked"][code]["sigma_stack"],
               "sigma_replica_mv": 1e3 * model["clocked"][code]["sigma_replica"], "noise_mv": 1e3 * model["clocked"][code]["noise"],
               "margin_model_mv": 1e3 * model["clocked"][code]["margin"], "margin_array_mv": clocked[code]["margin_mv"],
               "margin_array_default_mv": clocked[default]["margin_mv"],
               "vpre_ml_mv": 1e3 * trimmed.v_pre_ml, "vpre_ref_mv": 1e3 * trimmed.v_pre_ref, "vpre_idle_ml_mv": 1e3 * idle_ml,
               "pre_step_ml_mv": 1e3 * trimmed.feedthrough_ml, "pre_step_ref_mv": 1e3 * trimmed.feedthrough_ref,
               "searchline_step_mv": 1e3 * trimmed.coupling_ml, "c_ml_ff": 1e15 * capacitance_ml(v_eval),
               "c_ref_ff": 1e15 * capacitance_ref(v_cm), "stack_ua": 1e6 * miss(v_eval / 2, vdd),
               "replica_ua": 1e6 * replica(v_cm, vdd), "leakage_na": 1e9 * full(v_eval, vdd)}
    if guard is not None:
        figures["guard"] = guard
    for c in CODES:
        figures[f"ser_log10_code{c}"] = worse[c]["ser_log10"]
        figures[f"margin_model_code{c}_mv"] = 1e3 * model["clocked"][c]["margin"]
        figures[f"margin_idle_code{c}_mv"] = 1e3 * model["idle"][c]["margin"]
        figures[f"vpre_ml_code{c}_mv"] = 1e3 * params[c, "clocked"].v_pre_ml
    return figures


def integration_window(waves, vdd, drains, copies=SAMPLES):
    """The latch's integration time: LAT's half-supply crossing to the first integrating node's, median of copies."""
    time = measure.signal(waves, "time")
    lat = measure.first_crossing(time, measure.signal(waves, "v(lat)"), vdd / 2, "rise", time[0], time[-1], "LAT")
    ends = []
    for copy in range(copies):
        first = np.maximum(measure.signal(waves, f"v(x{copy}.{drains[0]})"), measure.signal(waves, f"v(x{copy}.{drains[1]})"))
        ends.append(measure.first_crossing(time, first, vdd / 2, "rise", lat, time[-1], f"the integrating node of copy {copy}") - lat)
    return float(np.median(ends))


if __name__ == "__main__":
    sys.exit(main())
