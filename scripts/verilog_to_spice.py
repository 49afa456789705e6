#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of kit cells as a SPICE subcircuit.

Reads the structural Verilog that Yosys writes (write_verilog -noattr -noexpr), takes the
subcircuit's port order from the ANSI header of the RTL top module (Yosys does not keep it),
and connects every kit cell by pin name in the pin order of the kit's SPICE library.
Supplies VDD and VSS go to every instance. Buses expand LSB first as NAME0, NAME1, ...

Usage: verilog_to_spice.py NETLIST.v RTL_TOP.sv KIT.spice OUT.spice [--top NAME]
"""

import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(
    r"""\s*(?:
        (?P<comment>//[^\n]*|/\*.*?\*/)
      | (?P<escaped>\\\S+)
      | (?P<const>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
      | (?P<ident>[A-Za-z_$][A-Za-z0-9_$]*)
      | (?P<number>\d+)
      | (?P<punct>[()\[\]{}.,;:=])
    )""",
    re.VERBOSE | re.DOTALL,
)


def tokenize(text):
    tokens = []
    pos = 0
    text = text.rstrip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise SystemExit(f"verilog_to_spice: cannot parse near: {text[pos:pos + 60]!r}")
        pos = m.end()
        kind = m.lastgroup
        if kind == "comment":
            continue
        value = m.group(kind)
        if kind == "escaped":
            kind, value = "ident", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.t = tokens
        self.i = 0

    def peek(self, k=0):
        return self.t[self.i + k] if self.i + k < len(self.t) else (None, None)

    def take(self, value=None):
        tok = self.peek()
        if tok[0] is None:
            raise SystemExit("verilog_to_spice: unexpected end of netlist")
        if value is not None and tok[1] != value:
            raise SystemExit(f"verilog_to_spice: expected {value!r}, found {tok[1]!r}")
        self.i += 1
        return tok

    def until(self, value):
        out = []
        while self.peek()[1] != value:
            out.append(self.take())
        self.take(value)
        return out


def parse_bit(tokens, widths):
    """One net reference: name, name[i] or a 1-bit constant; returns a list of bit names."""
    kind, value = tokens[0]
    if kind == "const":
        digits = value.split("'")[1][1:].replace("_", "")
        if len(digits) != 1 or digits not in "01":
            raise SystemExit(f"verilog_to_spice: unsupported constant {value}")
        return ["1'" + digits]
    if kind != "ident":
        raise SystemExit(f"verilog_to_spice: unexpected connection {tokens}")
    if len(tokens) == 1:
        msb, lsb = widths.get(value, (None, None))
        if msb is None:
            return [value]
        step = 1 if lsb <= msb else -1
        return [f"{value}[{b}]" for b in range(msb, lsb - step, -step)]
    if len(tokens) == 4 and tokens[1][1] == "[" and tokens[3][1] == "]":
        return [f"{value}[{tokens[2][1]}]"]
    raise SystemExit(f"verilog_to_spice: unsupported connection {tokens}")


def parse_expr(tokens, widths):
    """A connection expression: a net, a bit, a constant or a concatenation; MSB first."""
    if tokens and tokens[0][1] == "{":
        if tokens[-1][1] != "}":
            raise SystemExit(f"verilog_to_spice: bad concatenation {tokens}")
        bits, part = [], []
        for tok in tokens[1:-1] + [("punct", ",")]:
            if tok[1] == ",":
                bits += parse_bit(part, widths)
                part = []
            else:
                part.append(tok)
        return bits
    return parse_bit(tokens, widths)


def parse_netlist(text, top):
    p = Parser(tokenize(text))
    while p.peek()[0] is not None:
        if p.peek()[1] == "module" and p.peek(1)[1] == top:
            break
        p.take()
    else:
        raise SystemExit(f"verilog_to_spice: module {top} not found")
    p.take("module")
    p.take(top)
    p.until(";")
    widths, ports, instances, assigns = {}, {}, [], []
    while True:
        kind, value = p.peek()
        if value == "endmodule":
            break
        if value in ("input", "output", "inout", "wire"):
            p.take()
            decl = p.until(";")
            rng = None
            if decl and decl[0][1] == "[":
                rng = (int(decl[1][1]), int(decl[3][1]))
                decl = decl[5:]
            for tok in decl:
                if tok[1] == ",":
                    continue
                if rng:
                    widths[tok[1]] = rng
                if value != "wire":
                    ports[tok[1]] = value
            continue
        if value == "assign":
            p.take()
            stmt = p.until(";")
            eq = [t[1] for t in stmt].index("=")
            assigns.append((parse_expr(stmt[:eq], widths), parse_expr(stmt[eq + 1:], widths)))
            continue
        if kind == "ident":
            cell = p.take()[1]
            name = p.take()[1]
            p.take("(")
            pins = {}
            while p.peek()[1] != ")":
                if p.peek()[1] == ",":
                    p.take()
                    continue
                p.take(".")
                pin = p.take()[1]
                p.take("(")
                depth, expr = 1, []
                while True:
                    tok = p.take()
                    depth += tok[1] == "("
                    depth -= tok[1] == ")"
                    if depth == 0:
                        break
                    expr.append(tok)
                if expr:
                    bits = parse_expr(expr, widths)
                    if len(bits) != 1:
                        raise SystemExit(f"verilog_to_spice: {name}.{pin} is not one bit")
                    pins[pin] = bits[0]
            p.take(")")
            p.take(";")
            instances.append((cell, name, pins))
            continue
        raise SystemExit(f"verilog_to_spice: unsupported statement at {value!r}")
    return widths, ports, instances, assigns


def rtl_port_order(text, top):
    """Port names and widths, in order, from the ANSI header of the RTL top module."""
    m = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not m:
        raise SystemExit(f"verilog_to_spice: no ANSI header for {top} in the RTL")
    header = re.sub(r"//[^\n]*|/\*.*?\*/", "", m.group(1), flags=re.S)
    order, rng = [], None
    for item in header.split(","):
        words = item.split()
        if not words:
            continue
        decl = re.match(r"\s*(input|output|inout)\b\s*(?:logic|wire)?\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)\s*$", item)
        if decl:
            rng = (int(decl.group(3)), int(decl.group(4))) if decl.group(2) else None
            name = decl.group(5)
        elif re.match(r"\s*\w+\s*$", item):
            name = item.strip()
        else:
            raise SystemExit(f"verilog_to_spice: cannot read port declaration {item.strip()!r}")
        order.append((name, rng))
    return order


def kit_pins(text):
    pins = {}
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("rtl_top")
    ap.add_argument("kit_spice")
    ap.add_argument("out")
    ap.add_argument("--top", default="nascam_logic")
    ap.add_argument("--supplies", choices=("last", "first"), default="first",
                    help="VDD VSS after the signal ports (default) or before them")
    args = ap.parse_args()

    with open(args.netlist) as f:
        widths, ports, instances, assigns = parse_netlist(f.read(), args.top)
    with open(args.rtl_top) as f:
        order = rtl_port_order(f.read(), args.top)
    with open(args.kit_spice) as f:
        kit = kit_pins(f.read())

    # PORTS, LSB FIRST
    port_bits = []
    for name, rng in order:
        if name not in ports:
            raise SystemExit(f"verilog_to_spice: RTL port {name} missing from the netlist")
        if widths.get(name) != rng:
            raise SystemExit(f"verilog_to_spice: port {name} width differs between RTL and netlist")
        if rng is None:
            port_bits.append((name, name))
        else:
            lo, hi = min(rng), max(rng)
            port_bits += [(f"{name}[{b}]", f"{name}{b}") for b in range(lo, hi + 1)]
    if set(ports) != {n for n, _ in order}:
        raise SystemExit("verilog_to_spice: netlist ports differ from the RTL header")

    # NET ALIASES FROM ASSIGN STATEMENTS
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    is_port = {bit for bit, _ in port_bits}
    for lhs, rhs in assigns:
        if len(lhs) != len(rhs):
            raise SystemExit("verilog_to_spice: assign with unequal widths")
        for a, b in zip(lhs, rhs):
            ra, rb = find(a), find(b)
            if ra == rb:
                continue
            if ra in is_port and rb in is_port:
                raise SystemExit(f"verilog_to_spice: ports {ra} and {rb} are one net; insert a buffer")
            if ra in is_port or ra.startswith("1'"):
                parent[rb] = ra
            else:
                parent[ra] = rb

    # SPICE NODE NAMES (ngspice folds case, so names are unique without case)
    names, used = {}, set()
    for bit, spice in port_bits:
        names[bit] = spice
        used.add(spice.lower())
    for s in SUPPLIES:
        used.add(s.lower())

    def node(bit):
        root = find(bit)
        if root.startswith("1'"):
            raise SystemExit(f"verilog_to_spice: constant {root} left in the netlist; map it to a tie cell")
        if root not in names:
            base = "n_" + re.sub(r"[^A-Za-z0-9]+", "_", root).strip("_")
            cand, k = base, 1
            while cand.lower() in used:
                k += 1
                cand = f"{base}_{k}"
            names[root] = cand
            used.add(cand.lower())
        return names[root]

    # INSTANCES
    lines, counts, inst_used, float_k = [], {}, set(), 0
    for cell, name, pins in instances:
        if cell not in kit:
            raise SystemExit(f"verilog_to_spice: {cell} ({name}) is not a kit cell")
        order_pins = kit[cell]
        unknown = set(pins) - set(order_pins)
        if unknown:
            raise SystemExit(f"verilog_to_spice: {cell} has no pin {sorted(unknown)}")
        conn = []
        for pin in order_pins:
            if pin in SUPPLIES and pin not in pins:
                conn.append(pin)
            elif pin in pins:
                conn.append(node(pins[pin]))
            else:
                float_k += 1
                conn.append(f"n_open_{float_k}")
        iname = "X" + re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
        cand, k = iname, 1
        while cand.lower() in inst_used:
            k += 1
            cand = f"{iname}_{k}"
        inst_used.add(cand.lower())
        lines.append(f"{cand} {' '.join(conn)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    undriven = [b for b, _ in port_bits if ports[b.split("[")[0]] == "output"
                and not any(find(b) == find(n) for _, _, p in instances for n in p.values())]
    if undriven:
        raise SystemExit(f"verilog_to_spice: outputs not driven by a cell: {undriven}")

    # WRITE
    out = [f"* Generated by scripts/verilog_to_spice.py from {args.netlist} (Yosys on sg13g2_stdcell); do not edit"]
    out.append(f"* {len(instances)} kit cells: " + ", ".join(f"{c} {n}" for c, n in sorted(counts.items())))
    out.append("")
    # ngspice 45 replaces a node name equal to a .param name (vdd) from the 100th node of an
    # X line on, leaving that node floating: with 129 signal ports, VDD last is hit
    signals = [s for _, s in port_bits]
    words = signals + list(SUPPLIES) if args.supplies == "last" else list(SUPPLIES) + signals
    head, row = f".subckt {args.top}", []
    for w in words:
        row.append(w)
        if len(row) == 16:
            out.append((head if head else "+") + " " + " ".join(row))
            head, row = "", []
    if row:
        out.append((head if head else "+") + " " + " ".join(row))
    out += lines
    out.append(f".ends {args.top}")
    with open(args.out, "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"verilog_to_spice: {args.out}: {len(instances)} cells, {len(port_bits) + 2} ports")


if __name__ == "__main__":
    sys.exit(main())
