import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# LAYERS (IHP SG13G2)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# WORD (nm)
CELLS = 16
TAP_AFTER = (-1, 7, 15)         # a tap column before cell 0, after cell 7 and after cell 15
CELL_PITCH = 3040
CELL_HEIGHT = 3800
TAP_WIDTH = 1000
CELL_LEFT = -255                # the cell's left edge from its BL contact
MATCHED = (("XN1", "XN6"), ("XP22", "XP23"), ("XN24", "XN25"), ("XP24", "XP25"))

# HORIZONTAL LINES OF THE WORD: y of centres
REF_Y, SHIELD_Y, ML_Y, WL_Y = 150, 575, 1000, 1800
VSS_BAND = (880, 1080)          # Metal1
VDD_RAIL = (3390, 3670)         # Metal1
NWELL_BAND = (2620, 3540)

# SENSE AMPLIFIER (nm)
FINGER = 1000                   # widest finger
ROW_Y = 400                     # bottom of the device row
TRACK = 410                     # Metal2 track pitch
STUB = 400                      # least pitch of the Metal1 stubs


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Box(int(min(x1, x2)), int(min(y1, y2)), int(max(x1, x2)), int(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, int(x), int(y)))

    def place(self, other, x, y):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), db.Trans(int(x), int(y))))

    def contact(self, x, y):
        self.box(CONT, x - 80, y - 80, x + 80, y + 80)

    def landing(self, layer, x, y, way, side):
        """Metal over a via: side to each side, 50 more at the ends of a vertical ('v') or horizontal ('h') piece."""
        if way == "v":
            self.box(layer, x - 95 - side, y - 145, x + 95 + side, y + 145)
        elif way == "h":
            self.box(layer, x - 145, y - 95 - side, x + 145, y + 95 + side)

    def via1(self, x, y, below="v", above="v"):
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)
        self.landing(METAL1, x, y, below, 10)
        self.landing(METAL2, x, y, above, 5)

    def via2(self, x, y, below="v", above="v"):
        self.box(VIA2, x - 95, y - 95, x + 95, y + 95)
        self.landing(METAL2, x, y, below, 5)
        self.landing(METAL3, x, y, above, 5)


# NETLIST
def subcircuit(path, name):
    """{device name: (drain, gate, source, body, model, w nm, l nm, section)} of .subckt name, in file order.
    A section is the capitalised comment line above a group of devices, such as '* ML PRECHARGE'."""
    lines, inside, devices, section = [], False, {}, ""
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0] == "*":
            title = line[1:].strip()
            section = title if title and title == title.upper() and re.search("[A-Z]", title) else section
        elif words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            size = {key: round(float(re.sub(r"u$", "", values[key])) * 1000) for key in ("w", "l")}
            devices[words[0]] = (*words[1:6], size["w"], size["l"], section)
    if not devices:
        sys.exit(f"cam_word.py: {path} has no transistors in .subckt {name}")
    return devices


# CAM CELL
def cam_cell(layout):
    """10T NOR cell. x from its BL contact, y from the word's bottom. Compare row, VSS band, WL pads,
    storage NMOS row, cross-coupling, storage PMOS row, VDD rail."""
    c = Drawing(layout, "cam_cell")
    d = [0, 695, 1265, 1835, 2530]              # diffusion contacts of the storage row
    g = [410, 980, 1550, 2120]                  # gates: WL, qb, q, WL
    sl, slb = 670, 1860                         # searchline gates of the compare row
    bl_x, sl_x, slb_x, blb_x = 0, 830, 1700, 2530

    # COMPARE ROW: VSS | SL | n2 | qb | ML | q | n1 | SLB | VSS
    c.box(ACTIV, 235, 545, 2295, 695)
    for left, right in ((235, 535), (1115, 1415), (1995, 2295)):
        c.box(ACTIV, left, 470, right, 770)
    for x in (385, 1265, 2145):
        c.contact(x, 620)
    for x in (sl, slb):
        c.box(GATPOLY, x - 65, 50, x + 65, 875)
    c.box(GATPOLY, 435, 50, 735, 350)
    c.box(GATPOLY, 1795, 50, 2095, 350)
    c.contact(585, 200)
    c.contact(1945, 200)
    c.box(METAL1, 505, 55, 935, 345)            # SL
    c.box(METAL1, 1595, 55, 2025, 345)          # SLB
    c.box(VIA1, sl_x - 95, 105, sl_x + 95, 295)
    c.box(VIA1, slb_x - 95, 105, slb_x + 95, 295)

    # MATCHLINE STACK: contact, Metal1 down to Via1, Metal2 up to Via2
    c.box(METAL1, 1135, 540, 1395, 700)
    c.box(METAL1, 1185, 200, 1345, 700)
    c.box(METAL1, 1160, 55, 1370, 345)
    c.box(VIA1, 1170, 105, 1360, 295)
    c.box(METAL2, 1165, 55, 1365, ML_Y + 145)
    c.box(VIA2, 1170, ML_Y - 95, 1360, ML_Y + 95)

    # VSS
    c.box(METAL1, CELL_LEFT, VSS_BAND[0], CELL_LEFT + CELL_PITCH, VSS_BAND[1])
    c.box(METAL1, 255, 540, 515, VSS_BAND[0])
    c.box(METAL1, 2015, 540, 2275, VSS_BAND[0])
    c.box(METAL1, 1135, VSS_BAND[0], 1395, 1920)

    # WORDLINE PADS
    for x, pad, metal in ((g[0], 330, (130, 515)), (g[3], 2040, (2015, 2400))):
        c.box(GATPOLY, pad - 70, 1255, pad + 160 + 70, 1555)
        c.contact(pad + 80, 1405)
        c.box(METAL1, metal[0], 1260, metal[1], 1435)
        via = pad + 80
        c.box(METAL1, via - 105, 1260, via + 105, 1550)
        c.box(VIA1, via - 95, 1310, via + 95, 1500)
        c.box(METAL2, via - 100, 1260, via + 100, 1980)
        c.box(VIA2, via - 95, WL_Y - 95, via + 95, WL_Y + 95)

    # STORAGE NMOS ROW: BL | WL | q | qb | VSS | q | qb | WL | BLB
    c.box(ACTIV, -150, 1690, 2680, 1990)
    for x in d:
        c.contact(x, 1840)
    for x in (g[0], g[3]):
        c.box(GATPOLY, x - 65, 1255, x + 65, 2170)
    for x in (bl_x, blb_x):
        c.box(METAL1, x - 105, 1695, x + 105, 2130)
        c.box(VIA1, x - 95, 1745, x + 95, 1935)

    # CROSS-COUPLING: qb gate pad low, q gate pad high
    for x in (g[1], g[2]):
        c.box(GATPOLY, x - 65, 365, x + 65, 3335)
    c.box(GATPOLY, 915, 2080, 1215, 2380)
    c.contact(1065, 2230)
    c.box(GATPOLY, 1315, 2540, 1615, 2840)
    c.contact(1465, 2690)
    c.box(METAL1, 615, 1710, 775, 3210)         # q
    c.box(METAL1, 1755, 1710, 1915, 3210)       # qb
    c.box(METAL1, 985, 2100, 1915, 2360)        # qb to its gate pad
    c.box(METAL1, 615, 2560, 1545, 2820)        # q to its gate pad

    # STORAGE PMOS ROW: q | qb | VDD | q | qb
    c.box(ACTIV, 545, 3005, 1985, 3155)
    for left, right in ((545, 845), (1115, 1415), (1685, 1985)):
        c.box(ACTIV, left, 2930, right, 3230)
    for x in d[1:4]:
        c.contact(x, 3080)
    c.box(PSD, 365, 2705, 2165, 3455)
    c.box(NWELL, CELL_LEFT, NWELL_BAND[0], CELL_LEFT + CELL_PITCH, NWELL_BAND[1])
    c.box(METAL1, 1135, 3000, 1395, VDD_RAIL[0])
    c.box(METAL1, CELL_LEFT, VDD_RAIL[0], CELL_LEFT + CELL_PITCH, VDD_RAIL[1])

    # COLUMN WIRES (Metal2), cut to the word's height in cam_word
    for x in (bl_x, sl_x, slb_x, blb_x):
        c.box(METAL2, x - 100, 0, x + 100, CELL_HEIGHT)
    return c, (bl_x, sl_x, slb_x, blb_x)


# TAPS
def tap(layout):
    """Substrate tie under the VSS band, n-well tie under the VDD rail, and the shield tied to VSS."""
    t = Drawing(layout, "cam_tap")
    x = TAP_WIDTH // 2
    t.box(ACTIV, x - 150, 730, x + 150, 1230)
    t.box(PSD, x - 250, 630, x + 250, 1330)
    t.contact(x, 980)
    t.box(ACTIV, x - 150, 2890, x + 150, 3300)
    t.contact(x, 3080)
    t.box(METAL1, x - 130, 3000, x + 130, VDD_RAIL[0])
    t.box(NWELL, 0, NWELL_BAND[0], TAP_WIDTH, NWELL_BAND[1])
    t.box(METAL1, 0, VSS_BAND[0], TAP_WIDTH, VSS_BAND[1])
    t.box(METAL1, 0, VDD_RAIL[0], TAP_WIDTH, VDD_RAIL[1])
    t.via1(x, (VSS_BAND[0] + VSS_BAND[1]) // 2)
    t.box(METAL2, x - 100, 400, x + 100, 1160)
    t.box(VIA2, x - 95, SHIELD_Y - 95, x + 95, SHIELD_Y + 95)
    return t


# SENSE AMPLIFIER DEVICES
def transistor(s, x0, name, device):
    """One finger per FINGER of width, each drawn from its activ's left edge at x0, with a Metal1 stub at
    source, gate and drain. Returns the next free x, the stubs [(x, y from, net)] and the activ's box."""
    drain, gate, source, body, model, w, l, _ = device
    fingers = max(1, math.ceil(w / FINGER))
    w = w // fingers
    if w * fingers != device[5] or w % 5:
        sys.exit(f"cam_word.py: {name} of w={device[5]} nm does not split into {fingers} fingers on the 5 nm grid")
    top = max(w, 300)
    reach = max(220, STUB - l // 2)            # gate edge to contact centre
    stubs, boxes = [], []
    for _ in range(fingers):
        xs = x0 + 150
        left = xs + reach
        right = left + l
        xd = right + reach
        xg = (left + right) // 2
        end = xd + 150
        s.box(ACTIV, x0, 0 + ROW_Y, end, w + ROW_Y)
        if w < 300:
            s.box(ACTIV, x0, ROW_Y, left - 70, ROW_Y + 300)
            s.box(ACTIV, right + 70, ROW_Y, end, ROW_Y + 300)
        count = max(1, (top - 140 + 180) // 340)
        first = ROW_Y + (top - (count * 340 - 180)) // 2
        for x, net in ((xs, source), (xd, drain)):
            for k in range(count):
                s.contact(x, first + 80 + 340 * k)
            stubs.append((x, first - 50, net))
        s.box(GATPOLY, left, ROW_Y - 180, right, ROW_Y + top + 70)
        half = max(150, l // 2)
        s.box(GATPOLY, xg - half, ROW_Y + top + 70, xg + half, ROW_Y + top + 370)
        s.contact(xg, ROW_Y + top + 220)
        stubs.append((xg, ROW_Y + top + 90, gate))
        boxes.append((x0, end))
        x0 = end + 210
    return x0, stubs, boxes


def well_tie(s, x0, net):
    """Substrate tie (VSS) or n-well tie (VDD): 300 x 500 of activ, one contact."""
    x = x0 + 150
    s.box(ACTIV, x0, ROW_Y, x0 + 300, ROW_Y + 500)
    if net == "VSS":
        s.box(PSD, x0 - 100, ROW_Y - 100, x0 + 400, ROW_Y + 600)
    s.contact(x, ROW_Y + 250)
    return x0 + 300, [(x, ROW_Y + 120, net)]


def order(devices):
    """Section by section, from the one with most terminals on ML or REF, each next the one sharing most nets
    with the last (ties to more terminals on ML or REF); NMOS and PMOS alternate between
    sections so that PMOS of neighbouring sections share a well. Long-channel devices go last. Each matched
    pair side by side."""
    for pair in MATCHED:
        missing = [name for name in pair if name not in devices]
        if missing:
            sys.exit(f"cam_word.py: the matched pair {'/'.join(pair)} needs {', '.join(missing)}, "
                     f"which cells/mlsa.spice no longer has; name the new pair in MATCHED")
    partner = {a: b for pair in MATCHED for a, b in (pair, pair[::-1])}
    sections = list(dict.fromkeys(device[7] for device in devices.values()))
    on_lines = {section: sum(net in ("ML", "ref") for device in devices.values() if device[7] == section
                             for net in device[:3]) for section in sections}
    nets = {section: {net for device in devices.values() if device[7] == section for net in device[:3]} - {"VDD", "VSS"}
            for section in sections}
    chain = [max(sections, key=lambda section: on_lines[section])]
    while len(chain) < len(sections):
        left = [section for section in sections if section not in chain]
        chain.append(max(left, key=lambda section: (len(nets[section] & nets[chain[-1]]), on_lines[section])))
    sections = chain
    ranked, seen = [], set()
    for k, section in enumerate(sections + ["long"]):
        kinds = ("nmos", "pmos") if k % 2 == 0 else ("pmos", "nmos")
        for kind in kinds:
            for name, device in devices.items():
                long = device[6] >= 1000
                if kind in device[4] and (device[7] == section and not long or section == "long" and long):
                    for each in (name, partner.get(name)):
                        if each and each not in seen:
                            ranked.append(each)
                            seen.add(each)
    return ranked


def tracks(spans, fixed):
    """Left-edge packing of nets on Metal2 tracks above the fixed ones: {net: track}."""
    assigned, ends = dict(fixed), []
    first = max(fixed.values()) + 1
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if net in assigned:
            continue
        for k, end in enumerate(ends):
            if low - 150 >= end + 210:
                ends[k] = high + 150
                assigned[net] = first + k
                break
        else:
            ends.append(high + 150)
            assigned[net] = first + len(ends) - 1
    return assigned


# SENSE AMPLIFIER
def mlsa(layout, x_start, joins, controls):
    """Devices in one row from x_start, NMOS then PMOS; nets on Metal2 tracks above.
    joins: {net: x} where a net enters from the left. Returns the cell, its height and {net: (x, y)} for labels."""
    s = Drawing(layout, "mlsa")
    devices = subcircuit(ROOT / "cells" / "mlsa.spice", "mlsa")
    x, stubs, pmos, wells, tallest = x_start, [], [], [], 500
    previous, since_tie = None, 0
    for name in order(devices):
        device = devices[name]
        kind = "VDD" if "pmos" in device[4] else "VSS"
        if kind != previous:
            if previous == "VSS":
                x += 650 - 210
                well_left = x - 300
            elif previous == "VDD":
                x += 400 - 210
                x, found = well_tie(s, x, "VDD")
                stubs += found
                wells.append((well_left, x + 300))
                x += 650
            x, found = well_tie(s, x, kind)
            stubs += found
            x += 400
            since_tie = 0
        elif since_tie >= 8:
            x += 400 - 210
            x, found = well_tie(s, x, kind)
            stubs += found
            x += 400
            since_tie = 0
        x, found, boxes = transistor(s, x, name, device)
        stubs += found
        tallest = max(tallest, min(device[5], FINGER))
        if kind == "VDD":
            pmos.extend(boxes)
        since_tie += 1
        previous = kind
    if previous == "VDD":
        x += 400 - 210
        x, found = well_tie(s, x, "VDD")
        stubs += found
        wells.append((well_left, x + 300))
        x += 210
    end = x + 190

    # WELLS
    top = ROW_Y + tallest
    for left, right in wells:
        s.box(NWELL, left, ROW_Y - 310, right, top + 310)
    for left, right in pmos:
        s.box(PSD, left - 300, ROW_Y - 300, right + 300, ROW_Y + 300 + max(300, tallest))

    # TRACKS
    spans = {}
    for sx, _, net in stubs:
        low, high = spans.get(net, (sx, sx))
        spans[net] = (min(low, sx), max(high, sx))
    for net, jx in joins.items():
        spans[net] = (min(spans[net][0], jx), spans[net][1])
    spans["MATCH"] = (spans["MATCH"][0], end)
    for net, (low, high) in spans.items():
        if high - low < 420:
            spans[net] = (low, low + 420)
    assigned = tracks(spans, {"ML": 0, "VSS": 1, "ref": 2, "VDD": 3})
    y0 = top + 600
    y = {net: y0 + TRACK * k for net, k in assigned.items()}
    for net, (low, high) in spans.items():
        s.box(METAL2, low - 150, y[net] - 100, high + 150, y[net] + 100)
    for sx, sy, net in stubs:
        s.box(METAL1, sx - 80, sy, sx + 80, y[net])
        s.via1(sx, y[net], "v", None)
    height = y0 + TRACK * max(assigned.values()) + 100 + 300

    # CONTROL LINES: Metal3 across the word, on the first stub of the net that keeps them apart
    used, pins = [], {}
    for net in controls:
        xs = sorted(sx for sx, _, n in stubs if n == net)
        cx = next(sx for sx in xs if all(abs(sx - other) >= 410 for other in used))
        used.append(cx)
        s.via2(cx, y[net], None, "v")
        pins[net] = (cx, y[net])
    pins["MATCH"] = (end, y["MATCH"])
    pins["VDD"] = (spans["VDD"][1], y["VDD"])
    return s, height, y, pins, used, end


# WORD
def cam_word(layout):
    cell, columns = cam_cell(layout)
    tie = tap(layout)
    w = Drawing(layout, "cam_word")
    x, cell_x = 0, []
    for k in range(-1, CELLS):
        if k in TAP_AFTER:
            w.place(tie, x, 0)
            x += TAP_WIDTH
        if k >= 0:
            w.place(cell, x - CELL_LEFT, 0)
            cell_x.append(x - CELL_LEFT)
            x += CELL_PITCH
    row_end = x

    # JUNCTION: VDD, REF, VSS and ML step down to the sense amplifier's tracks
    x_vdd, x_ref, x_vss, x_ml = row_end + 300, row_end + 800, row_end + 1300, row_end + 1800
    controls = ["PRE", "SRST", "LAT", "SLEN"]
    amp, height, track_y, pins, control_x, end = mlsa(
        layout, x_ml + 500, {"VDD": x_vdd, "ref": x_ref, "VSS": x_vss, "ML": x_ml}, controls)
    height = max(height, CELL_HEIGHT)
    w.place(amp, 0, 0)

    w.box(METAL3, 0, ML_Y - 100, x_ml + 100, ML_Y + 100)
    w.box(METAL3, 0, REF_Y - 100, x_ref + 100, REF_Y + 100)
    w.box(METAL3, 0, SHIELD_Y - 100, x_vss + 100, SHIELD_Y + 100)
    w.box(METAL3, 0, WL_Y - 100, row_end, WL_Y + 100)
    w.box(METAL1, row_end, VDD_RAIL[0], x_vdd + 105, VDD_RAIL[1])
    w.box(METAL1, row_end, VSS_BAND[0], x_vss + 105, VSS_BAND[1])
    for jx, low, high in ((x_ml, ML_Y, track_y["ML"]), (x_ref, REF_Y, track_y["ref"]),
                          (x_vss, SHIELD_Y, track_y["VSS"]), (x_vdd, (VDD_RAIL[0] + VDD_RAIL[1]) // 2, track_y["VDD"])):
        w.box(METAL2, jx - 100, min(low, high) - 145, jx + 100, max(low, high) + 100)
    w.via2(x_ml, ML_Y, "v", "h")
    w.via2(x_ref, REF_Y, "v", "h")
    w.via2(x_vss, SHIELD_Y, "v", "h")
    w.via1(x_vss, (VSS_BAND[0] + VSS_BAND[1]) // 2, "v", "v")
    w.via1(x_vdd, (VDD_RAIL[0] + VDD_RAIL[1]) // 2, "v", "v")

    # COLUMN AND CONTROL WIRES across the word's height, so that words stack
    for k, cx in enumerate(cell_x):
        for name, column in zip(("BL", "SL", "SLB", "BLB"), columns):
            w.box(METAL2, cx + column - 100, 0, cx + column + 100, height)
            w.label(METAL2, f"{name}{k}", cx + column, CELL_HEIGHT // 2)
    for net, cx in zip(controls, control_x):
        w.box(METAL3, cx - 100, 0, cx + 100, height)
        w.label(METAL3, net, cx, track_y[net])

    # LABELS
    w.label(METAL3, "WL", cell_x[0], WL_Y)
    w.label(METAL2, "MATCH", *pins["MATCH"])
    w.label(METAL2, "VDD", *pins["VDD"])
    w.label(METAL1, "VSS", 0 + 100, (VSS_BAND[0] + VSS_BAND[1]) // 2)
    return w, height, end


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "cam_word.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    word, height, width = cam_word(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"{out}: cam_word {width / 1000:.2f} x {height / 1000:.2f} um")


if __name__ == "__main__":
    main(sys.argv)
