"""Operation patterns of the nascam macro: parser, reference model and ngspice stimulus."""

import dataclasses
import re
import sys
from pathlib import Path

WORDS = 16
BITS = 16
EDGE_PS = 50
FLAVOURS = ("macro", "array", "replica")
REPLICA_WORDS = 2          # the trim replica holds a full-match word and a single-miss word
REPLICA_TAIL_NS = 4.0      # the replica stops this long after its last edge: DONE of code 7 at ss (3.0 was short)
CODES = 8
TMAX_PS = 100              # largest time step: the idle stretches need no finer one
SUPPLIES = ("logic", "timer", "delay", "sl", "word")   # the macro bench's blocks, each on its own source
STOP_PRE_V = 0.5           # the array and the replica end once PRE rises after their last search,
STOP_AFTER_NS = 1.5        # looked for from this long after its edge, when PRE has fallen at every corner


class PatternError(ValueError):
    """A pattern file that cannot be run, with the line that is wrong."""


@dataclasses.dataclass(frozen=True)
class Operation:
    kind: str              # search, write or idle
    word: int = 0
    data: int = 0
    energy: bool = False
    line: int = 0


@dataclasses.dataclass
class Pattern:
    period_ns: float = 5.0
    input_at: float = 0.5          # share of the period after an edge at which the next inputs change
    trim: int = 4
    start: str = "reset"           # "op": the run starts from the operating point, PRE high for ever before it
    presets: dict = dataclasses.field(default_factory=dict)
    operations: list = dataclasses.field(default_factory=list)
    name: str = "pattern"

    # TIMING
    def edge_ns(self, index):
        """Rising CLK edge of operation index (0-based); the reset phase takes the first period."""
        return (index + 1) * self.period_ns

    @property
    def stop_ns(self):
        """The last operation's cycle, and 1 ns for the edge that ends it to settle."""
        return (len(self.operations) + 1) * self.period_ns + 1

    @property
    def reset_check_ns(self):
        return self.period_ns - 0.5

    # REFERENCE MODEL
    def contents(self):
        """Stored words before each operation, and after the last."""
        words = dict(self.presets)
        history = []
        for operation in self.operations:
            history.append(dict(words))
            if operation.kind == "write":
                words[operation.word] = operation.data
        history.append(dict(words))
        return history

    def expected(self):
        """(operation index, key, ADDR, HIT) of every search: the highest-index matching word wins."""
        results = []
        for index, (operation, words) in enumerate(zip(self.operations, self.contents())):
            if operation.kind != "search":
                continue
            hits = [word for word, data in words.items() if data == operation.data]
            results.append((index, operation.data, max(hits) if hits else 0, int(bool(hits))))
        return results

    def written_words(self):
        return sorted({operation.word for operation in self.operations if operation.kind == "write"})


def _number(text, bits, what, line):
    if not re.fullmatch(r"[0-9A-Fa-f]{1,4}", text):
        raise PatternError(f"line {line}: {what} {text!r} is not a hexadecimal number of at most 4 digits")
    value = int(text, 16)
    if value >= 1 << bits:
        raise PatternError(f"line {line}: {what} {text} has more than {bits} bits")
    return value


def _ranged(text, low, high, what, line):
    try:
        value = float(text)
    except ValueError:
        raise PatternError(f"line {line}: {what} {text!r} is not a number") from None
    if not low <= value <= high:
        raise PatternError(f"line {line}: {what} {value:g} is outside {low:g} to {high:g}")
    return value


def _word(text, line):
    if not re.fullmatch(r"\d+", text) or not 0 <= int(text) < WORDS:
        raise PatternError(f"line {line}: word {text!r} is not an address from 0 to {WORDS - 1}")
    return int(text)


def parse(text, name="pattern"):
    """Read a pattern. Every word must be preset or written before a search reads it."""
    pattern = Pattern(name=name)
    seen_operation = False
    for number, raw in enumerate(text.split("\n"), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        command, arguments = words[0].lower(), words[1:]
        expected = {"period": 1, "trim": 1, "inputs": 1, "start": 1, "preset": 2, "write": 2, "search": (1, 2), "idle": 0}
        if command not in expected:
            raise PatternError(f"line {number}: unknown command {words[0]!r}; expected one of {', '.join(expected)}")
        counts = expected[command] if isinstance(expected[command], tuple) else (expected[command],)
        if len(arguments) not in counts:
            raise PatternError(f"line {number}: {command} takes {' or '.join(map(str, counts))} arguments, not {len(arguments)}")
        if command in ("period", "trim", "inputs", "start", "preset") and seen_operation:
            raise PatternError(f"line {number}: {command} must come before the first operation")
        if command == "period":
            pattern.period_ns = _ranged(arguments[0], 4.5, 100, "period in ns", number)
        elif command == "inputs":
            pattern.input_at = _ranged(arguments[0], 0.3, 0.9, "inputs, as a share of the period,", number)
        elif command == "start":
            if arguments[0] not in ("reset", "op"):
                raise PatternError(f"line {number}: start {arguments[0]!r} is neither 'reset' nor 'op'")
            pattern.start = arguments[0]
        elif command == "trim":
            if not re.fullmatch(r"[0-7]", arguments[0]):
                raise PatternError(f"line {number}: trim {arguments[0]!r} is not a code from 0 to 7")
            pattern.trim = int(arguments[0])
        elif command == "preset":
            word = _word(arguments[0], number)
            if word in pattern.presets:
                raise PatternError(f"line {number}: word {word} is preset twice")
            pattern.presets[word] = _number(arguments[1], BITS, "data", number)
        else:
            seen_operation = True
            if command == "write":
                pattern.operations.append(Operation("write", _word(arguments[0], number), _number(arguments[1], BITS, "data", number), line=number))
            elif command == "search":
                if len(arguments) == 2 and arguments[1].lower() != "energy":
                    raise PatternError(f"line {number}: the only option of search is 'energy', not {arguments[1]!r}")
                pattern.operations.append(Operation("search", data=_number(arguments[0], BITS, "key", number),
                                                    energy=len(arguments) == 2, line=number))
            else:
                pattern.operations.append(Operation("idle", line=number))
    if not any(operation.kind == "search" for operation in pattern.operations):
        raise PatternError(f"{name}: the pattern has no search")
    if missing := sorted(set(range(WORDS)) - set(pattern.presets) - {op.word for op in pattern.operations if op.kind == "write"}):
        raise PatternError(f"{name}: words {missing} are neither preset nor written, so their contents are unknown")
    for operation, words in zip(pattern.operations, pattern.contents()):
        if operation.kind == "search" and (absent := sorted(set(range(WORDS)) - set(words))):
            raise PatternError(f"line {operation.line}: this search reads words {absent}, which are written only later")
    if sum(operation.energy for operation in pattern.operations) > 1:
        raise PatternError(f"{name}: more than one search is marked for energy")
    return pattern


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"{path}: no such pattern file")
    return parse(path.read_text(), path.name)


# STIMULUS
def _pwl(levels, start_level, edge_ps=EDGE_PS):
    """PWL points for a list of (time_ns, level) steps, each taking edge_ps."""
    points, level = [(0.0, start_level)], start_level
    for time_ns, new in levels:
        if new != level:
            points += [(time_ns, level), (time_ns + edge_ps / 1000, new)]
            level = new
    return " ".join(f"{time:.4f}n {'{vdd}' if value else '0'}" for time, value in points)


def _bit(value, index):
    return (value >> index) & 1


def inner(path, name, flat):
    """A net inside a word: the schematic's hierarchy (xc0.q) or the extracted word's flat name (xc0_q)."""
    return f"{path}{'_' if flat else '.'}{name}"


def stimulus(pattern, flavour, flat=False):
    """ngspice lines that drive the macro (flavour 'macro'), the bare core ('array') or the trim replica ('replica').

    flat names the nets inside a word as the extracted word does. Sources named v_<pin> drive nodes in_<pin>,
    which the deck buffers onto the pin nets. The replica holds words 0 and 1
    and stops once its last search has been decided at every code.
    """
    if flavour not in FLAVOURS:
        raise ValueError(f"unknown flavour {flavour}")
    if flavour != "macro" and any(operation.kind == "write" for operation in pattern.operations):
        raise PatternError(f"{pattern.name}: the array bench has no write path, so its pattern may not write")
    period, change = pattern.period_ns, pattern.input_at * pattern.period_ns
    lines = [f"* generated by benches/pattern.py from {pattern.name} ({flavour}); do not edit"]
    steps = {}

    def step(pin, time_ns, level):
        steps.setdefault(pin, []).append((time_ns, level))

    for index, operation in enumerate(pattern.operations):
        edge = pattern.edge_ns(index)
        at = edge - period + change if index else change
        if flavour == "macro":
            step("SEARCH", at, operation.kind == "search")
            step("WE", at, operation.kind == "write")
            for bit in range(BITS):
                if operation.kind == "search":
                    step(f"KEY{bit}", at, _bit(operation.data, bit))
                if operation.kind == "write":
                    step(f"DIN{bit}", at, _bit(operation.data, bit))
            if operation.kind == "write":
                for bit in range(4):
                    step(f"WADDR{bit}", at, _bit(operation.word, bit))
        else:
            step("SEARCHQ", at, operation.kind == "search")
            if operation.kind == "search":
                for bit in range(BITS):
                    step(f"KEYQ{bit}", at, _bit(operation.data, bit))
        step("CLK", edge, 1)
        step("CLK", edge + period / 2, 0)

    pins = ["CLK"] + (["SEARCH", "WE"] + [f"KEY{b}" for b in range(BITS)] + [f"DIN{b}" for b in range(BITS)] + [f"WADDR{b}" for b in range(4)]
                      if flavour == "macro" else ["SEARCHQ"] + [f"KEYQ{b}" for b in range(BITS)])
    for pin in pins:
        lines.append(f"v_{pin.lower()} in_{pin.lower()} 0 pwl({_pwl(steps.get(pin, []), 0)})")
    lines.append(f"v_rst_n in_rst_n 0 pwl({_pwl([(0.6 * period, 1)], 0)})")

    # STORED WORDS
    core = "xdut.xcore" if flavour == "macro" else "xcore"
    for word, data in sorted(pattern.presets.items()):
        if flavour == "replica" and word >= REPLICA_WORDS:
            continue
        nodes = []
        for bit in range(BITS):
            one = _bit(data, bit)
            cell = f"{core}.xw{word}.xc{bit}"
            nodes.append(f"v({inner(cell, 'q', flat)})={'{vdd}' if one else 0} v({inner(cell, 'qb', flat)})={0 if one else '{vdd}'}")
        lines += [".ic " + " ".join(nodes[start:start + 4]) for start in range(0, BITS, 4)]
    stop = pattern.edge_ns(len(pattern.operations) - 1) + REPLICA_TAIL_NS if flavour == "replica" else pattern.stop_ns
    # The array starts from its presets and zero elsewhere: with mismatch at ss the operating point failed to
    # converge in some samples, and the reset phase before the first edge settles every other node. A pattern
    # that starts from the operating point has the lines where an idle of any length leaves them.
    lines.append(f".tran 20p {stop:g}n 0 {TMAX_PS}p" + (" uic" if flavour == "array" and pattern.start != "op" else ""))
    return "\n".join(lines + _probes(pattern, flavour, flat)) + "\n"


def _probes(pattern, flavour, flat):
    """The saved nodes and the waveform file that benches/post.py reads, under the names that it uses."""
    if flavour == "macro":
        named = {"pre": "xdut.xcore.pre", "srst": "xdut.xcore.srst", "slen": "xdut.xcore.slen", "lat": "xdut.xcore.lat"}
        named |= {f"addr{bit}": f"addr{bit}" for bit in range(4)} | {"hit": "hit"}
        named |= {f"keyq{bit}": f"xdut.keyq{bit}" for bit in range(BITS)}
        named |= {f"match{word}": f"xdut.match{word}" for word in range(WORDS)}
        named |= {f"q{word}_{bit}": inner(f"xdut.xcore.xw{word}.xc{bit}", "q", flat) for word in pattern.written_words() for bit in range(BITS)}
    else:
        named = {"pre": "xcore.pre", "lat": "xcore.lat", "slen": "xcore.slen"}
        for word in range(REPLICA_WORDS if flavour == "replica" else WORDS):
            named |= {f"ml{word}": f"xcore.xw{word}.ml", f"ref{word}": inner(f"xcore.xw{word}.xsa", "ref", flat), f"match{word}": f"match{word}"}
        if flavour == "replica":
            named |= {f"lat_code{code}": f"xcore.lat{code}" for code in range(CODES)}
    supplies = [f"v_vdd_{block}" for block in SUPPLIES] if flavour == "macro" else []
    saves = ["v(clk)", "i(v_vdd)"] + [f"i({source})" for source in supplies] + [f"v({node})" for node in named.values()]
    lines = [".save " + " ".join(saves[:8])] + ["+ " + " ".join(saves[start:start + 8]) for start in range(8, len(saves), 8)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if flavour != "macro":
        last = pattern.edge_ns(len(pattern.operations) - 1) + STOP_AFTER_NS
        lines.append(f"stop when time > {last:g}n when v(xcore.pre) > {STOP_PRE_V}")
    lines += ["run", "let supply = " + " + ".join(f"i({source})" for source in ["v_vdd", *supplies])]
    lines += [f"let supply_{block} = i(v_vdd_{block})" for block in SUPPLIES if supplies]
    lines += [f"let {name} = v({node})" for name, node in named.items()]
    names = ["clk", "supply", *(f"supply_{block}" for block in SUPPLIES if supplies), *named]
    lines.append(f"wrdata {flavour}.dat " + " ".join(names))
    lines.append(".endc")
    return lines


def main(argv):
    if len(argv) not in (4, 5) or argv[2] not in FLAVOURS or argv[4:] not in ([], ["flat"]):
        print(f"usage: pattern.py PATTERN {'|'.join(FLAVOURS)} OUTPUT [flat]", file=sys.stderr)
        return 2
    try:
        pattern = load(argv[1])
    except PatternError as error:
        print(f"pattern.py: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).write_text(stimulus(pattern, argv[2], flat=argv[4:] == ["flat"]).replace(pattern.name, Path(argv[1]).as_posix(), 1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
