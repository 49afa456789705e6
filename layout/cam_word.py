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
# Drawn as pairs too where the netlist has them: the other devices that load dm and dr (reset, tail, kick
# dummies) or om and orr (release, output gates) alike.
SIDES = (("XN21", "XN22"), ("XP26", "XP27"), ("XN29", "XN28"), ("XP36", "XP37"), ("XN32", "XN30"), ("XP32", "XP30"))
PORTS = ("ML", "PRE", "SRST", "LAT", "SLEN", "MATCH", "VDD", "VSS")

# HORIZONTAL LINES OF THE WORD: y of centres
# ML runs over the cells' matchline vias, so that no Metal2 riser of ML runs beside a searchline. WL runs well
# above REF: 0.55 um from it, WL put 4 fF on REF that ML, with nothing on its other side, did not have.
ML_Y, SHIELD_Y, REF_Y, WL_Y = 200, 625, 1050, 2600
VSS_BAND = (880, 1080)          # Metal1
SL_LOW, SLB_LOW, JOG_TOP = 620, 1910, 1050  # searchline columns beside the compare row
VDD_RAIL = (3390, 3670)         # Metal1
NWELL_BAND = (2620, 3540)

# SENSE AMPLIFIER (nm)
FINGER = 1000                   # widest finger
RAIL = 200                      # Metal1 VSS rail at the bottom and VDD rail at the top
ROW_Y = 400                     # bottom of the device row
TRACK = 410                     # Metal2 track pitch
STUB = 400                      # least pitch of the Metal1 stubs
TIE_SPAN = 9000                 # a tie before the next unit once the last is this far back (LU.a, LU.b: 20 um)
PAD_SPACE = 180                 # gate pad to gate pad in a stack
SEED = 1                        # of the placement search
MOVES = 50000
HEAT = 20000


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
    c.box(VIA1, SL_LOW - 95, 105, SL_LOW + 95, 295)
    c.box(VIA1, SLB_LOW - 95, 105, SLB_LOW + 95, 295)

    # MATCHLINE STACK: contact, Metal1 down to Via1, Metal2 up to Via2
    c.box(METAL1, 1135, 540, 1395, 700)
    c.box(METAL1, 1185, 200, 1345, 700)
    c.box(METAL1, 1160, 55, 1370, 345)
    c.box(VIA1, 1170, 105, 1360, 295)
    c.box(METAL2, 1165, 55, 1365, 775)             # least area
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
        c.box(METAL2, via - 100, 1260, via + 100, WL_Y + 180)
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
    # SL and SLB step out from ML's via, up to JOG_TOP, and keep 0.45 um from it.
    for x in (bl_x, blb_x):
        c.box(METAL2, x - 100, 0, x + 100, CELL_HEIGHT)
    for x, low in ((sl_x, SL_LOW), (slb_x, SLB_LOW)):
        c.box(METAL2, low - 100, 0, low + 100, JOG_TOP)
        c.box(METAL2, min(x, low) - 100, JOG_TOP - 200, max(x, low) + 100, JOG_TOP)
        c.box(METAL2, x - 100, JOG_TOP - 200, x + 100, CELL_HEIGHT)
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
class Sketch:
    """A Drawing that keeps nothing: for sizing units while the placement is searched."""
    def box(self, *args):
        pass

    def contact(self, *args):
        pass


def strip(s, x0, w, ends, gates, shared=False):
    """One activ strip from x0, contacted at its two ends (nets ends), with gates [(l, net)] in series and the nets
    between them uncontacted; shared: the left contacts are the last strip's. Returns the next free x and the stubs
    [(x, y low, y high, net)]."""
    top = max(w, 300)
    count = max(1, (top - 140 + 180) // 340)
    first = ROW_Y + (top - (count * 340 - 180)) // 2
    last = first + 340 * (count - 1) + 160
    xs = x0 + 150
    centres, previous = [], None
    for l, _ in gates:
        if previous is None:
            xg = xs + max(220, STUB - l // 2) + l // 2
        else:
            xg = max(previous[0] + max(150, previous[1] // 2) + PAD_SPACE + max(150, l // 2), previous[0] + STUB)
        centres.append(xg)
        previous = (xg, l)
    left = centres[0] - gates[0][0] // 2
    right = centres[-1] - gates[-1][0] // 2 + gates[-1][0]
    xd = right + max(220, STUB - gates[-1][0] // 2)
    end = xd + 150
    s.box(ACTIV, x0, ROW_Y, end, ROW_Y + w)
    if w < 300:
        s.box(ACTIV, x0, ROW_Y, left - 70, ROW_Y + 300)
        s.box(ACTIV, right + 70, ROW_Y, end, ROW_Y + 300)
    stubs = []
    for x, net in ((xs, ends[0]), (xd, ends[1])):
        for k in range(0 if shared and x == xs else count):
            s.contact(x, first + 80 + 340 * k)
        stubs.append((x, first - 50, last + 50, net))
    for xg, (l, net) in zip(centres, gates):
        gl = xg - l // 2
        s.box(GATPOLY, gl, ROW_Y - 180, gl + l, ROW_Y + top + 70)
        half = max(150, l // 2)
        s.box(GATPOLY, xg - half, ROW_Y + top + 70, xg + half, ROW_Y + top + 370)
        s.contact(xg, ROW_Y + top + 220)
        stubs.append((xg, ROW_Y + top + 90, ROW_Y + top + 350, net))
    return end + 210, stubs, (x0, end)


def well_tie(s, x0, net):
    """Substrate tie (VSS) or n-well tie (VDD): 300 x 500 of activ, one contact."""
    x = x0 + 150
    s.box(ACTIV, x0, ROW_Y, x0 + 300, ROW_Y + 500)
    if net == "VSS":
        s.box(PSD, x0 - 100, ROW_Y - 100, x0 + 400, ROW_Y + 600)
    s.contact(x, ROW_Y + 250)
    return x0 + 300, [(x, ROW_Y + 120, ROW_Y + 380, net)]


def units(devices):
    """Placement units: each matched pair side by side in the same orientation, each series stack (devices of one
    kind and one finger, joined by a net that is nothing but their shared diffusion) as one strip, and each other
    device alone. A unit is (kind, [device names]) with a stack's devices in series order."""
    for pair in MATCHED:
        missing = [name for name in pair if name not in devices]
        if missing:
            sys.exit(f"cam_word.py: the matched pair {'/'.join(pair)} needs {', '.join(missing)}, "
                     f"which cells/mlsa.spice no longer has; name the new pair in MATCHED")
    pairs = MATCHED + tuple(pair for pair in SIDES if all(name in devices for name in pair))
    paired = {name for pair in pairs for name in pair}
    uses = {}
    for name, device in devices.items():
        for k, net in enumerate(device[:3]):
            uses.setdefault(net, []).append((name, k))
    links = {}
    for net, found in uses.items():
        if net in PORTS or len(found) != 2 or any(k == 1 for _, k in found):
            continue
        (a, _), (b, _) = found
        da, db_ = devices[a], devices[b]
        if a in paired or b in paired or da[4] != db_[4] or da[5] != db_[5] or da[5] > FINGER:
            continue
        if max(da[6], db_[6]) >= LONG:
            continue
        links.setdefault(a, []).append((b, net))
        links.setdefault(b, []).append((a, net))
    found, seen = [], set()
    for name in devices:
        if name in seen or name in paired and name != next(p for p in pairs if name in p)[0]:
            continue
        kind = "pmos" if "pmos" in devices[name][4] else "nmos"
        if name in paired:
            pair = next(p for p in pairs if name in p)
            found.append((kind, list(pair)))
            seen |= set(pair)
            continue
        chain = [name]
        while True:
            ahead = [b for b, _ in links.get(chain[-1], []) if b not in chain]
            if not ahead:
                break
            chain.append(ahead[0])
        while True:
            behind = [b for b, _ in links.get(chain[0], []) if b not in chain]
            if not behind:
                break
            chain.insert(0, behind[0])
        seen |= set(chain)
        found.append((kind, chain))
    return found


def lay(s, state, w, ends, gates):
    """A strip at the row's free x, or sharing the last strip's end contact where that end is on the same net."""
    shared = state["net"] == ends[0]
    x0 = state["contact"] - 150 if shared else state["x"]
    x, stubs, span = strip(s, x0, w, ends, gates, shared)
    state.update(x=x, contact=x - 360, net=ends[1])
    return stubs, span


def draw_unit(s, state, devices, unit, flip):
    """A unit at the row's free x; flip reverses a stack or exchanges source and drain. The fingers of a device
    alternate so that neighbours share their diffusion. Returns stubs and activ spans."""
    kind, names = unit
    stubs, spans = [], []
    if len(names) > 1 and not any(set(names) == set(pair) for pair in MATCHED + SIDES):
        chain = names[::-1] if flip else names
        first, second = devices[chain[0]], devices[chain[1]]
        outer = [net for net in first[0:3:2] if net not in second[0:3:2]][0]
        nets, gates = [outer], []
        for name in chain:
            device = devices[name]
            inner = device[2] if device[0] == nets[-1] else device[0]
            gates.append((device[6], device[1]))
            nets.append(inner)
        found, span = lay(s, state, devices[chain[0]][5], (nets[0], nets[-1]), gates)
        return found, [span]
    for name in names:
        drain, gate, source, _, _, w, l, _ = devices[name]
        fingers = max(1, math.ceil(w / FINGER))
        w = w // fingers
        if w * fingers != devices[name][5] or w % 5:
            sys.exit(f"cam_word.py: {name} of w={devices[name][5]} nm does not split into {fingers} fingers "
                     f"on the 5 nm grid")
        for k in range(fingers):
            found, span = lay(s, state, w, (drain, source) if flip != (k % 2 == 1) else (source, drain), [(l, gate)])
            stubs += found
            spans.append(span)
    return stubs, spans


def row(s, devices, chosen, flips, x_start):
    """The units in the order chosen, with a tie at each change of kind and after eight units, and an n-well over
    each run of PMOS. Returns stubs, PMOS activ spans, wells and the row's end."""
    stubs, pmos, wells = [], [], []
    state = {"x": x_start, "contact": None, "net": None}
    previous, since_tie, well_left = None, 0, 0

    last_tie = [x_start]

    def tie(kind, before, after):
        state["x"] += before - 210
        x, found = well_tie(s, state["x"], kind)
        last_tie[0] = x
        stubs.extend(found)
        state.update(x=x + after, net=None)
        return x

    for unit, flip in zip(chosen, flips):
        kind = "VDD" if unit[0] == "pmos" else "VSS"
        if kind != previous:
            if previous == "VSS":
                state["x"] += 650 - 210
                well_left = state["x"] - 300
                state["net"] = None
            elif previous is None and kind == "VDD":
                well_left = state["x"] - 300
            elif previous == "VDD":
                x = tie("VDD", 400, 650)
                wells.append((well_left, x + 300))
            tie(kind, 210, 400)
            since_tie = 0
        elif since_tie >= 8 or state["x"] - last_tie[0] > TIE_SPAN:
            tie(kind, 400, 400)
            since_tie = 0
        found, spans = draw_unit(s, state, devices, unit, flip)
        stubs += found
        if kind == "VDD":
            pmos += spans
        since_tie += 1
        previous = kind
    if previous == "VDD":
        x = tie("VDD", 400, 210)
        wells.append((well_left, x + 300))
    else:
        tie("VSS", 400, 210)
    return stubs, pmos, wells, state["x"] + 190


def spans_of(stubs, joins, end):
    spans = {}
    for sx, _, _, net in stubs:
        if net in ("VDD", "VSS"):
            continue
        low, high = spans.get(net, (sx, sx))
        spans[net] = (min(low, sx), max(high, sx))
    for net, jx in joins.items():
        if net in spans:
            spans[net] = (min(spans[net][0], jx), spans[net][1])
    spans["MATCH"] = (spans["MATCH"][0], end)
    spans = {net: (low, max(high, low + 420)) for net, (low, high) in spans.items()}
    # Each stage's two outputs get tracks of one length: the shorter runs on to the longer one's length.
    for first, second in PAIRED_NETS:
        length = max(spans[first][1] - spans[first][0], spans[second][1] - spans[second][0])
        for net in (first, second):
            spans[net] = (spans[net][0], spans[net][0] + length)
    return spans


def tracks(spans, joins):
    """Tracks of Metal2: ML on the first, the VSS shield on the second as far as ML and REF run together, REF on
    the third and a VDD shield over it on the fourth, so that no signal runs beside either line; every other
    net on the first track where it fits, by its left end. Returns ({net: track}, spans)."""
    spans = dict(spans)
    spans["VSS"] = (joins["VSS"], min(spans["ML"][1], spans["ref"][1]))
    spans["VDD"] = (joins["VDD"] + 220, spans["ref"][1])
    occupied = [[spans["ML"]], [spans["VSS"]], [spans["ref"]], [spans["VDD"]]]
    assigned = {"ML": 0, "VSS": 1, "ref": 2, "VDD": 3}
    def apart(low, high, other_low, other_high):
        return low - 150 >= other_high + 150 + 210 or high + 150 + 210 <= other_low - 150

    def fits(net, k, low, high):
        if k >= len(occupied):
            return True
        if not all(apart(low, high, *other) for other in occupied[k]):
            return False
        for other, row in assigned.items():
            if (net, other) in PAIRED_NETS or (other, net) in PAIRED_NETS or other in ("VDD", "VSS"):
                continue
            if abs(row - k) == 1 and (net in GUARDED or other in GUARDED) and not apart(low, high, *spans[other]):
                return False
        return True

    def put(net, k):
        while k >= len(occupied):
            occupied.append([])
        occupied[k].append(spans[net])
        assigned[net] = k

    # The two outputs of a stage lie on neighbouring tracks, so that their stubs climb about as far.
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if net in assigned:
            continue
        pair = next((pair for pair in PAIRED_NETS if net in pair), None)
        if pair:
            other = pair[1 - pair.index(net)]
            for k in range(1, len(occupied) + 2):   # off the first track, which has the devices' stubs below it
                if fits(net, k, low, high):
                    put(net, k)
                    if fits(other, k + 1, *spans[other]):
                        put(other, k + 1)
                        break
                    occupied[k].pop()
                    del assigned[net]
            continue
        put(net, next(k for k in range(len(occupied) + 2) if fits(net, k, low, high)))
    return assigned, spans


# A bleed's long device stands apart from its switch at the far end: the net between them is static.
LONG = 1000
WEIGHT = {"ML": 30, "ref": 30, "dm": 30, "dr": 30, "om": 10, "orr": 10, "latb": 10, "LAT": 5, "b": 5, "sld": 3, "b1": 0, "b2": 0}
SENSITIVE = ("ML", "ref", "dm", "dr", "om", "orr")
BESIDE = {"dm": 6, "dr": 6}               # stage 1 outputs: a neighbour kicks them when LAT fires
GUARDED = ("dm", "dr", "om", "orr")        # no track beside them but the other of the pair
TWISTED = (("om", "orr"),)                 # beyond their free tracks they meet other nets: they change places halfway
PAIRED_NETS = (("dm", "dr"), ("om", "orr"))  # each stage's two outputs: equal wiring, or the latch has an offset


def placement(devices, joins, x_start):
    """Order and orientation of the units: a seeded search that swaps, moves and flips units, and keeps what
    lowers the cost: tracks first, then weighted wire length, then the row's length."""
    import random
    chosen = units(devices)
    sketch = Sketch()

    def cost(chosen, flips):
        stubs, _, _, end = row(sketch, devices, chosen, flips, x_start)
        spans = spans_of(stubs, joins, end)
        assigned, spans = tracks(spans, joins)
        wire = sum(WEIGHT.get(net, 1) * (high - low) for net, (low, high) in spans.items())
        # and each stub's climb to its track: a net on a high track also pays in its stubs
        wire += sum(WEIGHT.get(net, 1) * TRACK * assigned[net] for _, _, _, net in stubs
                    if net in assigned and net not in ("VDD", "VSS"))
        beside = 0
        for net in SENSITIVE:
            low, high = spans[net]
            for other, (other_low, other_high) in spans.items():
                if other != net and other not in ("VSS", "VDD") and abs(assigned[other] - assigned[net]) == 1:
                    beside += BESIDE.get(net, 1) * max(0, min(high, other_high) - max(low, other_low))
        return 400000 * max(assigned.values()) + wire + 10 * beside + (end - x_start) // 2

    def start(unit):
        names = unit[1]
        long = any(devices[name][6] >= LONG for name in names)
        lines = any(net in ("ML", "ref") for name in names for net in devices[name][:3])
        sections = list(dict.fromkeys(device[7] for device in devices.values()))
        return (2 if long else 0 if lines else 1, sections.index(devices[names[0]][7]), unit[0])

    chosen = sorted(chosen, key=start)
    chance = random.Random(SEED)
    flips = [False] * len(chosen)
    best = current = cost(chosen, flips)
    kept = (list(chosen), list(flips))
    for move in range(MOVES):
        heat = HEAT * (1 - move / MOVES) ** 2 + 1
        trial, trial_flips = list(chosen), list(flips)
        pick = chance.randrange(3)
        i, j = chance.randrange(len(trial)), chance.randrange(len(trial))
        if pick == 0:
            trial[i], trial[j] = trial[j], trial[i]
            trial_flips[i], trial_flips[j] = trial_flips[j], trial_flips[i]
        elif pick == 1:
            trial.insert(j, trial.pop(i))
            trial_flips.insert(j, trial_flips.pop(i))
        else:
            trial_flips[i] = not trial_flips[i]
        value = cost(trial, trial_flips)
        if value <= current or chance.random() < math.exp((current - value) / heat):
            chosen, flips, current = trial, trial_flips, value
            if value < best:
                best, kept = value, (list(chosen), list(flips))
    return kept


class Twist:
    """The track of one net of a twisted pair at x: the lower one below x, the upper one from x on."""
    def __init__(self, x, before, after):
        self.x, self.before, self.after = x, before, after

    def __call__(self, sx):
        return self.before if sx < self.x else self.after


def twist(s, pair, assigned, spans, y, stubs):
    """Draws the two neighbouring tracks of a pair that change places halfway: the lower net steps up in Metal2
    at x, the upper one hops over that step in Metal3 from x - 455 to x + 455. x is the free place nearest the
    middle: no stub of the upper net within the hop, none of the lower one on the step. Returns {net: Twist}."""
    lower, upper = sorted(pair, key=lambda net: assigned[net])
    (low, high), (upper_low, upper_high) = spans[lower], spans[upper]
    middle = (min(low, upper_low) + max(high, upper_high)) // 2
    near = {net: [sx for sx, _, _, n in stubs if n == net] for net in pair}
    x = min((x for x in range(middle - 6000, middle + 6000, 10)
             if all(abs(x - sx) >= 470 for sx in near[upper]) and all(abs(x - sx) >= 300 for sx in near[lower])),
            key=lambda x: abs(x - middle))
    bottom, top = y[lower], y[upper]
    s.box(METAL2, low - 150, bottom - 100, x + 100, bottom + 100)
    s.box(METAL2, x - 100, bottom - 100, x + 100, top + 100)
    s.box(METAL2, x - 100, top - 100, high + 150, top + 100)
    s.box(METAL2, upper_low - 150, top - 100, x - 310, top + 100)
    s.box(VIA2, x - 550, top - 95, x - 360, top + 95)
    s.box(METAL3, x - 600, top - 100, x + 555, top + 100)
    s.box(METAL3, x + 355, bottom - 145, x + 555, top + 100)
    s.box(VIA2, x + 360, bottom - 95, x + 550, bottom + 95)
    s.box(METAL2, x + 310, bottom - 100, upper_high + 150, bottom + 100)
    return {lower: Twist(x, bottom, top), upper: Twist(x, top, bottom)}


# SENSE AMPLIFIER
def mlsa(layout, x_start, joins, controls):
    """Devices in one row from x_start over a Metal1 VSS rail, nets on Metal2 tracks above, a Metal1 VDD rail on
    top. joins: {net: x} where a net enters from the left. Returns the cell, its height, the track of each net,
    the pins, the x of the control lines and the row's end."""
    s = Drawing(layout, "mlsa")
    devices = subcircuit(ROOT / "cells" / "mlsa.spice", "mlsa")
    chosen, flips = placement(devices, joins, x_start)
    stubs, pmos, wells, end = row(s, devices, chosen, flips, x_start)
    tallest = max(min(device[5], FINGER) for device in devices.values())
    tallest = max(tallest, 500)

    # WELLS
    top = ROW_Y + tallest
    for left, right in wells:
        s.box(NWELL, left, ROW_Y - 310, right, top + 310)
    for left, right in pmos:
        s.box(PSD, left - 300, ROW_Y - 300, right + 300, ROW_Y + 300 + max(300, tallest))

    # TRACKS
    assigned, spans = tracks(spans_of(stubs, joins, end), joins)
    y0 = top + 600
    y = {net: y0 + TRACK * k for net, k in assigned.items()}
    height = y0 + TRACK * max(assigned.values()) + 325 + RAIL
    twists = {}
    for pair in TWISTED:
        twists.update(twist(s, pair, assigned, spans, y, stubs))
    for net, (low, high) in spans.items():
        if net not in twists:
            s.box(METAL2, low - 150, y[net] - 100, high + 150, y[net] + 100)

    # RAILS AND STUBS
    s.box(METAL1, joins["VSS"] - 105, 0, end, RAIL)
    s.box(METAL1, joins["VDD"], height - RAIL, end, height)
    s.via1(joins["VDD"] + 220, y["VDD"], "v", None)
    for sx, low, high, net in stubs:
        if net == "VSS":
            s.box(METAL1, sx - 80, RAIL - 10, sx + 80, high)
        elif net == "VDD":
            s.box(METAL1, sx - 80, low, sx + 80, height - RAIL + 10)
        else:
            at = y[net] if net not in twists else twists[net](sx)
            s.box(METAL1, sx - 80, low, sx + 80, at)
            s.via1(sx, at, "v", None)

    # CONTROL LINES: Metal3 across the word, on the first stub of the net that keeps them apart
    used, pins = [], {}
    for net in controls:
        xs = sorted(sx for sx, _, _, n in stubs if n == net)
        hops = [x for net_twist in twists.values() for x in (net_twist.x - 910, net_twist.x + 910)]
        cx = next(sx for sx in xs if all(abs(sx - other) >= 410 for other in used)
                  and not any(hops[k] < sx < hops[k + 1] for k in range(0, len(hops), 2)))
        used.append(cx)
        s.via2(cx, y[net], None, "v")
        pins[net] = (cx, y[net])
    pins["MATCH"] = (end, y["MATCH"])
    pins["VDD"] = (end - 200, height - RAIL // 2)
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

    # JUNCTION: REF, the shield and ML step up to the sense amplifier's tracks; VSS and VDD join its rails
    x_ref, x_vss, x_ml = row_end + 300, row_end + 800, row_end + 1300
    controls = ["PRE", "SRST", "LAT", "SLEN"]
    amp, height, track_y, pins, control_x, end = mlsa(
        layout, x_ml + 500, {"VDD": row_end, "ref": x_ref, "VSS": x_vss, "ML": x_ml}, controls)
    height = max(height, CELL_HEIGHT)
    w.place(amp, 0, 0)

    w.box(METAL3, 0, ML_Y - 100, x_ml + 100, ML_Y + 100)
    w.box(METAL3, 0, REF_Y - 100, x_ref + 100, REF_Y + 100)
    w.box(METAL3, 0, SHIELD_Y - 100, x_vss + 100, SHIELD_Y + 100)
    w.box(METAL3, 0, WL_Y - 100, row_end, WL_Y + 100)
    w.box(METAL1, row_end, min(VDD_RAIL[0], track_y["VDD"] - 145), row_end + 260, height)
    w.box(METAL1, row_end, VSS_BAND[0], x_vss + 105, VSS_BAND[1])
    w.box(METAL1, x_vss - 105, 0, x_vss + 105, VSS_BAND[1])
    for jx, low, high in ((x_ml, ML_Y, track_y["ML"]), (x_ref, REF_Y, track_y["ref"]), (x_vss, SHIELD_Y, track_y["VSS"])):
        w.box(METAL2, jx - 100, min(low, high) - 145, jx + 100, max(low, high) + 100)
    w.via2(x_ml, ML_Y, "v", "h")
    w.via2(x_ref, REF_Y, "v", "h")
    w.via2(x_vss, SHIELD_Y, "v", "h")
    w.via1(x_vss, (VSS_BAND[0] + VSS_BAND[1]) // 2, "v", "v")

    # COLUMN AND CONTROL WIRES across the word's height, so that words stack
    for k, cx in enumerate(cell_x):
        for name, column in zip(("BL", "SL", "SLB", "BLB"), columns):
            bottom = JOG_TOP - 200 if name in ("SL", "SLB") else 0
            w.box(METAL2, cx + column - 100, bottom, cx + column + 100, height)
            w.label(METAL2, f"{name}{k}", cx + column, CELL_HEIGHT // 2)
    for net, cx in zip(controls, control_x):
        w.box(METAL3, cx - 100, 0, cx + 100, height)
        w.label(METAL3, net, cx, track_y[net])

    # LABELS
    w.label(METAL3, "WL", cell_x[0], WL_Y)
    w.label(METAL2, "MATCH", *pins["MATCH"])
    w.label(METAL1, "VDD", *pins["VDD"])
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
