import sys
from pathlib import Path

import klayout.db as db

# LAYERS (IHP SG13G2)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# WORD (nm)
CELLS = 16
TAP_AFTER = (-1, 7, 15)         # a tap column before cell 0, after cell 7 and after cell 15
CELL_PITCH = 3040
CELL_HEIGHT = 3800
TAP_WIDTH = 1000
CELL_LEFT = -255                # the cell's left edge from its BL contact

# HORIZONTAL LINES OF THE WORD: y of centres
# ML runs over the cells' matchline vias, so that no Metal2 riser of ML runs beside a searchline. WL runs well
# above REF: 0.55 um from it, WL put 4 fF on REF that ML, with nothing on its other side, did not have.
ML_Y, SHIELD_Y, REF_Y, WL_Y = 200, 625, 1050, 2600
VSS_BAND = (880, 1080)          # Metal1
SL_LOW, SLB_LOW, JOG_TOP = 620, 1910, 1050  # searchline columns beside the compare row
VDD_RAIL = (3390, 3670)         # Metal1
NWELL_BAND = (2620, 3540)

# SENSE AMPLIFIER ROWS (nm, y from the word's bottom)
VSS_RAIL = (50, 260)            # Metal1, under the NMOS
N_TOP = 1090                    # NMOS hang from here
P_BOTTOM = 2210                 # PMOS stand on here
P_TOP = 3210                    # the bleeds' long PMOS hang from here, over the short PMOS
# Heights of the horizontal wires: the NMOS columns reach N1 and N2, the gate contacts sit at NG and PG, the PMOS
# columns reach P1 and P2; LOW and HIGH run over the rails.
LOW, N1, N2, NG, PG, P1, P2, HIGH = 150, 560, 970, 1405, 1895, 2345, 2755, 3530
BUS = 3100                      # Metal1 under the VDD rail joining PMOS columns of one net
STRAP = 3000                    # the same in stage 2, further from the rail
OVER_BUS = 3300                 # Metal2 over the bus, off its Metal1
LINK = 2305                     # dm's Metal2 from the input pair to stage 2, under dr's
PAD_LOW = 1850                  # vias low on a PMOS gate pad, clear of LINK
PRE_PAD, VDD_PAD = 10235, 2625  # x of the contacts on the PRE and VDD bars
# Poly joining gates of one net: (y low, y high, x and y of its contact)
BARS = {"PRE": (1745, 1875, PRE_PAD, PG), "VDD": (1255, 1555, VDD_PAD, NG), "ML": (1745, 1875, 16220, PG),
        "ref": (1745, 1875, 18880, PG)}
SA_X = 1000                     # the amplifier's x = 0 from the cells' right edge
SA_END = 28880                  # the n-well's right edge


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


# SENSE AMPLIFIER DEVICES (x from the amplifier's origin)
# A strip is one diffusion of a row: "n" hangs from N_TOP, "p" stands on P_BOTTOM, "t" hangs from P_TOP. Its items
# alternate a column (x, net, or None for a node without contact) and a gate (name, x, width, length, gate net,
# contact). The contact is "ng" or "pg" on a poly pad at NG or PG, "p2" under a long gate at P2, "bar" on the net's
# poly bar, "" through the gate of the same net at the same x in the other row. Fingers of one device end in a, b.
STRIPS = (
    ("n", ((0, "ref"), ("XR1", 285, 150, 130, "VDD", "pg"), (482, None), ("XR2", 680, 150, 130, "sld", "ng"),
        (877, None), ("XR3", 1075, 150, 130, "VDD", "bar"), (1230, None), ("XR4", 1385, 150, 130, "VDD", "bar"),
        (1540, None), ("XR5", 1695, 150, 130, "VDD", "bar"), (1850, None), ("XR6", 2005, 150, 130, "VDD", "bar"),
        (2160, None), ("XR7", 2315, 150, 130, "VDD", "bar"), (2470, None), ("XR8", 2625, 150, 130, "VDD", "bar"),
        (2910, "VSS"), ("XN43", 3195, 600, 130, "preb", "pg"), (3392, None), ("XN41", 3590, 600, 130, "EMP", "ng"),
        (3875, "ref"))),
    ("n", ((4385, "VSS"), ("XN42", 4670, 600, 130, "preb", "pg"), (4867, None), ("XN40", 5065, 600, 130, "EMP", "ng"),
        (5350, "ML"))),
    ("n", ((5860, "sld"), ("XN11", 6145, 150, 130, "sln", "pg"), (6430, "VSS"),
        ("XN10", 6715, 150, 130, "SLEN", "ng"), (7000, "sln"))),
    ("p", ((5860, "sld"), ("XP11", 6145, 300, 130, "sln", ""), (6430, "VDD"), ("XP10", 6715, 300, 130, "SLEN", ""),
        (7000, "sln"))),
    # the reference's bleed switch and dummy, then the same pair of ML in the same orientation, then the
    # precharge devices of both lines interleaved
    ("n", ((7510, "b2"), ("XN7", 7795, 150, 130, "PRE", "bar"), (8080, "ref"), ("XN9", 8340, 300, 130, "preb", "ng"),
        (8625, "ref"))),
    ("n", ((9135, "b1"), ("XN2", 9420, 150, 130, "PRE", "bar"), (9705, "ML"), ("XN5", 9965, 300, 130, "preb", "ng"),
        (10250, "ML"))),
    ("n", ((10960, "ML"), ("XN1a", 11220, 500, 130, "PRE", "bar"), (11480, "VDD"),
        ("XN6a", 11740, 500, 130, "PRE", "bar"), (12000, "ref"), ("XN6b", 12260, 500, 130, "PRE", "bar"),
        (12520, "VDD"),
        ("XN1b", 12780, 500, 130, "PRE", "bar"), (13040, "ML"))),
    ("n", ((13905, "VSS"), ("XN4", 14190, 500, 130, "PRE", "bar"), (14475, "preb"))),
    ("p", ((12520, "VDD"), ("XP4", 12780, 300, 130, "PRE", "bar"), (13040, "preb"))),
    ("n", ((15085, "latb"), ("XN20", 15345, 1000, 130, "LAT", "ng"), (15605, "VSS"))),
    # STAGE 1 under the input pair: the clamps cross-coupled between dm and dr, the resets outside them
    ("n", ((16175, "VSS"), ("XN21", 16520, 150, 130, "latb", "ng"), (16865, "dm"),
        ("XN26", 17210, 500, 130, "dr", "ng"), (17555, "VSS"), ("XN27", 17900, 500, 130, "dm", "ng"), (18245, "dr"),
        ("XN22", 18590, 150, 130, "latb", "ng"), (18935, "VSS"))),
    # STAGE 2: each gate column serves both rows where the nets agree; the latch pair sits between the
    # release devices, om on the left, orr on the right
    ("n", ((19615, "VSS"), ("XN29", 19900, 600, 130, "dm", "ng"), (20185, "u2"))),
    ("n", ((20755, "om"), ("XN24", 21040, 500, 130, "orr", "ng"), (21325, "u"), ("XN25", 21610, 500, 130, "om", ""),
        (21895, "orr"))),
    ("n", ((22465, "VSS"), ("XN28", 22750, 600, 130, "dr", ""), (23035, "u2"), ("XN23", 23320, 1000, 130, "LAT", "ng"),
        (23605, "u"))),
    ("p", ((15085, "latb"), ("XP20", 15345, 600, 130, "LAT", ""), (15605, "VDD"))),
    ("p", ((16175, "t"), ("XP22a", 16520, 1000, 300, "ML", "bar"),
        (16865, "dm"), ("XP22b", 17210, 1000, 300, "ML", "bar"), (17555, "t"),
        ("XP23a", 17900, 1000, 300, "ref", "bar"), (18245, "dr"), ("XP23b", 18590, 1000, 300, "ref", "bar"),
        (18935, "t"), ("XP21", 19330, 500, 130, "latb", "pg"), (19615, "VDD"), ("XP26", 19900, 1000, 130, "dm", ""),
        (20185, "om"), ("XP37", 20470, 500, 130, "dr", "pg"), (20755, "om"), ("XP24", 21040, 300, 130, "orr", ""),
        (21325, "VDD"), ("XP25", 21610, 300, 130, "om", "pg"), (21895, "orr"),
        ("XP36", 22180, 500, 130, "dm", "ng"), (22465, "orr"), ("XP27", 22750, 1000, 130, "dr", "pg"),
        (23035, "VDD"))),
    ("p", ((24290, "VDD"), ("XP32", 24550, 1000, 130, "om", "pg"), (24810, "b"),
        ("XP33", 25095, 300, 130, "MATCH", "pg"),
        (25380, "VDD"), ("XP30", 26150, 1000, 130, "orr", "pg"), (26410, "MATCH"), ("XP31", 26695, 150, 130, "b", ""),
        (26890, None), ("XP38", 27240, 300, 130, "SLEN", ""), (27500, "VDD"))),
    ("n", ((24290, "VSS"), ("XN32", 24550, 500, 130, "om", ""), (24845, None), ("XN34", 25095, 300, 130, "MATCH", ""),
        (25380, "b"))),
    ("n", ((25890, "VSS"), ("XN30", 26150, 500, 130, "orr", ""), (26445, None), ("XN31", 26695, 300, 130, "b", "ng"),
        (26980, "MATCH"), ("XN35", 27240, 300, 130, "SLEN", "pg"), (27437, None),
        ("XN36", 27635, 300, 130, "latb", "ng"), (27920, "VSS"), ("XN33", 28205, 600, 130, "SRST", "ng"),
        (28490, "MATCH"))),
    ("t", ((6860, "b2"), ("XP8", 8580, 150, 3000, "VSS", "p2"), (10300, "VSS"))),
    ("t", ((11135, "b1"), ("XP3", 12855, 150, 3000, "VSS", "p2"), (14575, "VSS"))),
)

PAD_SHIFT = {"XN11": 125, "XN10": -130, "XP3": 1250, "XP8": 1250, "XN20": 155, "XN21": -130, "XN26": 110,
             "XN27": -100, "XN22": 170, "XP21": 90, "XP37": -130, "XN24": 175, "XP25": -175, "XP36": 130, "XP27": 130,
             "XP32": -240, "XP33": 215}  # contacts moved off their gate
COLUMN_TOP = {(16865, "p"): 2850, (18245, "p"): 2850}   # contacts kept under the Metal1 bus over them
NARROW_PADS = ("XN27",)        # a gate pad between dm and dr, held far from its neighbours
SUBSTRATE_TIES = (1500, 27280)
WELL_TIES = (1500, 28150)

# SENSE AMPLIFIER WIRING (x from the amplifier's origin)
# A wire is (net, metal, points): a path of Metal1 (0.16 um) or Metal2 to Metal4 (0.2 um) through the points, with
# end caps; a last item 1 ends it flush at its first point, 2 at both ends, where a via's landing or a wire across
# covers the end.
# A via is (net, 1, 2 or 3, x, y): a Via1 on a diffusion column stretches the column's Metal1 to it; a Via2 or Via3
# gets landings on both metals, but "upright" leaves the upper one to the vertical wire that encloses it; a Via1
# "upright" gets its Metal1 landing along its column.
WIRES = (
    # the lines: ML on N1 from the junction, REF on Metal4 over the VDD rail, away from ML
    ("ML", 3, ((-650, 200), (-650, N1))), ("ML", 2, ((-650, N1), (14580, N1))),
    ("ref", 3, ((0, N2), (0, HIGH)), 2), ("ref", 2, ((0, N2), (0, 1600)), 1), ("ref", 4, ((0, HIGH), (18880, HIGH))),
    ("ref", 3, ((3875, N2), (3875, HIGH)), 2), ("ref", 2, ((3620, N2), (4130, N2))),
    ("ref", 3, ((8080, N2), (8080, HIGH)), 2), ("ref", 2, ((8080, N2), (8625, N2))),
    # the replica's gates at VDD, the SLEN inverters
    ("VDD", 1, ((285, PG), (285, 3500))), ("VDD", 1, ((VDD_PAD, NG), (VDD_PAD, 3500))),
    ("sld", 1, ((5860, 1000), (5860, 2400))),
    ("sln", 2, ((6270, PG), (7000, PG))), ("sln", 1, ((7000, 1000), (7000, 2400))),
    ("SLEN", 2, ((6430, NG), (6880, NG))),
    ("sld", 2, ((680, NG), (680, P2), (5860, P2)), 1),
    # the emptying devices
    ("EMP", 2, ((3590, NG), (5065, NG))), ("preb", 2, ((3195, PG), (4670, PG))),
    ("preb", 2, ((4670, PG), (4670, P1)), 2),
    ("preb", 2, ((4670, P1), (9830, P1))),
    # the line devices and the bleeds
    ("b2", 1, ((7510, 1000), (7510, 2780), (6860, 2780), (6860, 3100))),
    ("b1", 1, ((9135, 1000), (9135, 2310), (11135, 2310), (11135, 3100))),
    ("VDD", 1, ((11480, 1000), (11480, 3500))), ("VDD", 1, ((12520, 1000), (12520, 3500))),
    ("preb", 2, ((8340, NG), (9965, NG))), ("preb", 3, ((9000, NG), (9000, P1)), 2),
    ("preb", 2, ((9830, P1), (14475, P1))), ("preb", 1, ((14475, 1000), (14475, P1))),
    ("PRE", 2, ((PRE_PAD, PG), (10665, PG))),
    ("VSS", 1, ((9830, P2), (10300, P2), (10300, 3000))), ("VSS", 1, ((14105, P2), (14575, P2), (14575, 3000))),
    ("VSS", 2, ((9830, P2), (14105, P2))), ("VSS", 3, ((13905, P2), (13905, N2)), 2),
    ("VSS", 2, ((13650, N2), (14150, N2))),
    # the amplifier: input pair, stage 1 and the LAT inverter
    ("ML", 2, ((14580, N1), (16220, N1))), ("ML", 3, ((16220, N1), (16220, PG)), 2),
    ("ML", 2, ((16220, PG), (16220, P1)), 2),
    ("ref", 3, ((12000, N2), (12000, HIGH)), 2), ("ref", 2, ((12000, N2), (12000, 1600)), 1),
    ("ref", 3, ((18880, HIGH), (18880, PAD_LOW)), 2),
    ("ref", 2, ((18880, PAD_LOW), (18450, PAD_LOW)), 1),
    ("t", 1, ((16175, BUS + 30), (18935, BUS + 30))),
    ("LAT", 2, ((15500, NG), (15500, P1)), 2), ("LAT", 4, ((15500, LOW), (23320, LOW))),
    ("LAT", 3, ((23320, LOW), (23320, NG)), 2), ("LAT", 2, ((23320, NG), (23800, NG)), 1),
    ("latb", 1, ((15085, 900), (15085, 2400))), ("latb", 2, ((15085, N2), (16720, N2), (16720, N1), (19420, N1))),
    ("latb", 2, ((16390, NG), (16390, N2)), 2), ("latb", 2, ((18760, NG), (18760, N1)), 2),
    ("latb", 2, ((19420, N1), (19420, PAD_LOW)), 1), ("latb", 3, ((19420, N2), (19420, 300)), 1),
    # dm: the drains' column, the clamp's gate over the resets' pads, Metal2 at LINK, Metal3 down to stage 2's pads
    ("dm", 1, ((16865, 1000), (16865, 2400))), ("dm", 1, ((17800, NG), (17800, 1820), (16865, 1820))),
    ("dm", 2, ((16865, LINK), (19890, LINK), (19890, NG))), ("dm", 3, ((19890, NG), (22310, NG)), 2),
    ("dm", 2, ((22310, NG), (22310, 1890)), 1),
    # dr: the drains' column, the clamp's gate on Metal2, over the tail's bus, along P1 to stage 2's pads
    ("dr", 1, ((18245, 1000), (18245, 2400))), ("dr", 2, ((17320, NG), (18245, NG))),
    ("dr", 2, ((18245, P2 + 10), (18245, OVER_BUS), (20300, OVER_BUS), (20300, P1), (22880, P1), (22880, PG))),
    ("dr", 2, ((20360, P1), (20360, PG)), 2),
    # the amplifier: stage 2; om on Metal3 at P2 and orr on Metal4 over the VDD rail to the output latch
    ("u2", 2, ((20185, N1), (23035, N1))), ("u", 2, ((21325, N2), (23605, N2))),
    ("om", 1, ((20755, 1000), (20755, 2400))),
    ("om", 1, ((20185, 2600), (20185, STRAP), (20755, STRAP), (20755, 2500))),
    ("om", 1, ((20755, PG), (21435, PG))), ("om", 2, ((20755, STRAP), (21400, STRAP)), 1),
    ("om", 3, ((20755, STRAP), (20755, P2), (24310, P2))),
    ("om", 2, ((24310, PG), (24310, P2)), 2),
    ("orr", 1, ((21895, 1000), (21895, 2400))), ("orr", 1, ((21895, 2500), (21895, STRAP), (22465, STRAP))),
    ("orr", 1, ((21215, NG), (21895, NG))), ("orr", 2, ((22465, HIGH), (22465, STRAP)), 1),
    ("orr", 3, ((22465, HIGH), (23100, HIGH)), 1), ("orr", 4, ((22465, HIGH), (26150, HIGH))),
    ("orr", 3, ((26150, HIGH), (26150, P1 - 10)), 2), ("orr", 2, ((26150, P1 - 10), (26150, PG)), 1),
    # the output latch; SLEN and latb reach it on Metal4
    ("SLEN", 2, ((27100, PG), (27580, PG))), ("SLEN", 3, ((27580, PG), (27580, 2600)), 1),
    ("SLEN", 4, ((6430, PG), (27580, PG))), ("latb", 4, ((19420, N2), (27635, N2))),
    ("latb", 3, ((27635, NG), (27635, 700))),
    ("latb", 2, ((27635, 1000), (27635, NG)), 1),
    ("SRST", 2, ((28205, NG), (28700, NG))),
    ("b", 2, ((24810, P2), (24810, HIGH)), 2), ("b", 3, ((24810, P2), (24810, N2)), 2),
    ("b", 2, ((24810, N2), (26695, N2))),
    ("b", 2, ((26695, NG), (26695, N2)), 2),
    ("MATCH", 2, ((25310, PG), (25310, P2)), 2), ("MATCH", 2, ((25310, P2), (26980, P2))),
    ("MATCH", 3, ((26980, P2), (26980, N1)), 2),
    ("MATCH", 2, ((26980, N1), (28490, N1))),
)
VIAS = (
    ("ML", 2, -650, N1, "upright"), ("ML", 1, 9705, N1), ("ML", 1, 10250, N1), ("ML", 1, 10960, N1),
    ("ML", 1, 13040, N1),
    ("ref", 2, 0, N2), ("ref", 1, 0, N2), ("ref", 1, 8080, N2), ("ref", 1, 8625, N2), ("ref", 1, 12000, N2),
    ("sld", 1, 680, NG), ("sld", 1, 5860, P2),
    ("EMP", 1, 3590, NG), ("EMP", 1, 5065, NG), ("EMP", 2, 4330, NG), ("preb", 1, 3195, PG), ("preb", 1, 4670, PG),
    ("ref", 1, 3875, N2), ("ML", 1, 5350, N1),
    ("sln", 1, 6270, PG), ("sln", 1, 7000, PG),
    ("SLEN", 1, 6585, NG), ("SLEN", 2, 6430, NG),
    ("preb", 1, 8340, NG), ("preb", 1, 9965, NG), ("preb", 2, 9000, NG), ("preb", 2, 9000, P1),
    ("preb", 1, 13040, P1), ("preb", 1, 14475, P1),
    ("PRE", 1, PRE_PAD, PG), ("PRE", 2, 10665, PG),
    ("VSS", 1, 9830, P2), ("VSS", 1, 14105, P2), ("VSS", 2, 13905, P2), ("VSS", 2, 13905, N2), ("VSS", 1, 13905, N2),
    ("ML", 2, 16220, N1), ("ML", 2, 16220, PG), ("ML", 1, 16220, PG),
    ("ref", 3, 0, HIGH), ("ref", 2, 3875, N2), ("ref", 3, 3875, HIGH), ("ref", 2, 8080, N2), ("ref", 3, 8080, HIGH),
    ("ref", 3, 12000, HIGH), ("ref", 2, 12000, N2), ("ref", 3, 18880, HIGH),
    ("ref", 2, 18880, PAD_LOW), ("ref", 1, 18880, PAD_LOW),
    ("LAT", 1, 15500, NG), ("LAT", 2, 15500, P1), ("LAT", 3, 15500, LOW), ("LAT", 3, 23320, LOW), ("LAT", 2, 23320, NG),
    ("LAT", 1, 23320, NG),
    ("latb", 1, 15085, N2), ("latb", 1, 16390, NG), ("latb", 1, 18760, NG), ("latb", 1, 19420, PAD_LOW),
    ("latb", 2, 19420, N2), ("latb", 3, 19420, N2),
    ("dm", 1, 16865, LINK), ("dm", 2, 19890, NG), ("dm", 1, 19890, NG), ("dm", 1, 22310, NG),
    ("dm", 2, 22310, NG),
    ("dr", 1, 17320, NG, "upright"), ("dr", 1, 18245, NG, "upright"), ("dr", 1, 18245, P2 + 10), ("dr", 1, 20360, PG, "upright"),
    ("dr", 1, 22880, PG),
    ("u2", 1, 20185, N1), ("u2", 1, 23035, N1), ("u", 1, 21325, N2), ("u", 1, 23605, N2),
    ("om", 1, 20755, STRAP), ("om", 2, 20755, STRAP, "upright"), ("om", 2, 24310, P2), ("om", 1, 24310, PG),
    ("orr", 1, 22465, STRAP), ("orr", 2, 22465, HIGH), ("orr", 3, 22465, HIGH), ("orr", 3, 26150, HIGH),
    ("orr", 2, 26150, P1 - 10), ("orr", 1, 26150, PG),
    ("b", 1, 24810, P2), ("b", 2, 24810, P2), ("b", 2, 24810, N2), ("b", 1, 25380, N2), ("b", 1, 26695, NG),
    ("MATCH", 1, 25310, PG), ("MATCH", 1, 26410, P2), ("MATCH", 2, 26980, P2), ("MATCH", 2, 26980, N1),
    ("MATCH", 1, 26980, N1),
    ("SRST", 1, 28205, NG), ("SRST", 2, 28205, NG), ("MATCH", 1, 28490, N1),
    ("SLEN", 1, 27240, PG), ("SLEN", 2, 27580, PG), ("SLEN", 3, 27580, PG), ("SLEN", 3, 6430, PG),
    ("latb", 1, 27635, NG), ("latb", 2, 27635, NG), ("latb", 3, 27635, N2),
)
# Control lines: Metal3 across the word's height
CONTROLS = (("SLEN", 6430), ("PRE", 10665), ("EMP", 4330), ("LAT", 15500), ("SRST", 28205))
MATCH_PIN = (25780, P2)


def diffusion(row, w):
    """y of the diffusion of a device of width w in its row: NMOS hang from N_TOP, PMOS stand on P_BOTTOM,
    the bleeds hang from P_TOP."""
    return {"n": (N_TOP - w, N_TOP), "p": (P_BOTTOM, P_BOTTOM + w), "t": (P_TOP - w, P_TOP)}[row]


class Amplifier(Drawing):
    """A Drawing that remembers each metal box's net, to check the wiring's spacing before DRC does."""
    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.nets = {METAL1: [], METAL2: [], METAL3: [], METAL4: []}

    def wire(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.nets[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def check(self):
        for layer, space in ((METAL1, 180), (METAL2, 210), (METAL3, 210), (METAL4, 210)):
            boxes = sorted(self.nets[layer])
            for k, (ax1, ay1, ax2, ay2, first) in enumerate(boxes):
                for bx1, by1, bx2, by2, second in boxes[k + 1:]:
                    if bx1 >= ax2 + space:
                        break
                    dx, dy = max(0, bx1 - ax2, ax1 - bx2), max(0, by1 - ay2, ay1 - by2)
                    if first != second and dx * dx + dy * dy < space * space:
                        sys.exit(f"cam_word.py: {first} and {second} too close in {layer} at x = {bx1}, y = {by1}")


def sense_amplifier(layout):
    """The amplifier in one row of the word's height: devices from STRIPS, wires from the tables above."""
    s = Amplifier(layout, "mlsa")
    columns, gates, pmos = {}, {}, []

    # DEVICES
    for row, items in STRIPS:
        for k in range(1, len(items), 2):
            name, x, w, l, net, where = items[k]
            low, high = diffusion(row, w)
            s.box(ACTIV, items[k - 1][0], low, items[k + 1][0], high)
            gates[name] = (row, x, w, l, net, where)
        for k in range(0, len(items), 2):
            x, net = items[k]
            if net:
                w = max([300] + [items[j][2] for j in (k - 1, k + 1) if 0 <= j < len(items)])
                low, high = diffusion(row, w)
                s.box(ACTIV, x - 150, low, x + 150, high)
                columns[x, row] = (net, low, high)
        if row != "n":
            lows, highs = zip(*(diffusion(row, max(300, item[2])) for item in items[1::2]))
            pmos.append((items[0][0] - 150, min(lows), items[-1][0] + 150, max(highs)))
    for name, (row, x, w, l, net, where) in gates.items():
        low, high = diffusion(row, w)
        bottom, top = low - 180, high + 180
        shared = [g for g in gates.values() if g[0] != row and "t" not in (row, g[0]) and g[1] == x and g[4] == net]
        if shared and row == "n":
            top = P_BOTTOM - 180
        if shared and row == "p":
            bottom = N_TOP + 180
        px = x + PAD_SHIFT.get(name, 0)
        if where in ("ng", "pg", "p2"):
            y = {"ng": NG, "pg": PG, "p2": P2}[where]
            if where != "p2":
                bottom, top = min(bottom, y), max(top, y)
            if where == "p2":       # under the long gate, clear of the gates below
                s.box(GATPOLY, px - 150, y - 150, px + 150, y + 150)
            else:
                s.box(GATPOLY, min(px - 150, x - l // 2), y - 150, max(px + 150, x + l // 2), y + 150)
            s.contact(px, y)
            if where == "p2":
                s.wire(METAL1, net, px - 130, y - 80, px + 130, y + 80)
            elif where == "ng":
                half = 85 if name in NARROW_PADS else 155
                s.wire(METAL1, net, px - half, y - 150, px + half, y + 150)
            else:
                s.wire(METAL1, net, px - 150, y - 155, px + 150, y + 155)
        elif where == "bar":
            bottom, top = min(bottom, BARS[net][0]), max(top, BARS[net][1])
        s.box(GATPOLY, x - l // 2, bottom, x + l // 2, top)
    for net, (low, high, x, y) in BARS.items():
        xs = [g[1] + sign * g[3] // 2 for g in gates.values() if g[4] == net and g[5] == "bar" for sign in (-1, 1)]
        s.box(GATPOLY, min(xs + [x - 150]), low, max(xs + [x + 150]), high)
        s.box(GATPOLY, x - 150, y - 150, x + 150, y + 150)
        s.contact(x, y)
        wide = 155 if y == NG else 150
        s.wire(METAL1, net, x - wide, y - 305 + wide, x + wide, y + 305 - wide)

    # WELLS AND TIES
    s.box(NWELL, -SA_X, NWELL_BAND[0], SA_END, NWELL_BAND[1])
    s.box(NWELL, -SA_X + 300, P_BOTTOM - 310, SA_END, NWELL_BAND[1])
    for x1, y1, x2, y2 in pmos:
        s.box(PSD, x1 - 300, y1 - 300, x2 + 300, y2 + 300)
    for x in SUBSTRATE_TIES:
        s.box(ACTIV, x - 170, 0, x + 170, 360)
        s.box(PSD, x - 270, -100, x + 270, 460)
        s.contact(x, 155)
    for x in WELL_TIES:
        s.box(ACTIV, x - 170, 2850, x + 170, 3210)
        s.contact(x, 3030)
        s.wire(METAL1, "VDD", x - 80, 2900, x + 80, VDD_RAIL[0] + 10)

    # RAILS
    s.wire(METAL1, "VSS", -SA_X + 460, VSS_RAIL[0], SA_END, VSS_RAIL[1])
    s.wire(METAL1, "VDD", -SA_X, VDD_RAIL[0], SA_END, VDD_RAIL[1])

    # VIAS
    reach = {}
    for net, kind, x, y, *upright in VIAS:
        s.box({1: VIA1, 2: VIA2, 3: VIA3}[kind], x - 95, y - 95, x + 95, y + 95)
        if kind > 1:
            below, above = {2: (METAL2, METAL3), 3: (METAL3, METAL4)}[kind]
            s.wire(below, net, x - 145, y - 100, x + 145, y + 100)
            if upright:         # on a vertical wire of the upper metal, which encloses it
                continue
            s.wire(above, net, x - 145, y - 100, x + 145, y + 100)
            continue
        if upright:             # a column's via beside a pad: its Metal1 landing along the column
            s.wire(METAL1, net, x - 105, y - 145, x + 105, y + 145)
        else:
            s.wire(METAL1, net, x - 145, y - 105, x + 145, y + 105)
        if y in (NG, PG):
            s.wire(METAL2, net, x - 145, y - 100, x + 145, y + 100)
        found = [key for key, value in columns.items() if key[0] == x and value[0] == net
                 and (key[1] == "n" and y < NG or key[1] != "n" and y > PG)]
        if found:
            reach.setdefault(found[0], []).append(y)

    # DIFFUSION COLUMNS: contacts and Metal1
    for (x, row), (net, low, high) in columns.items():
        first, last = low + 70, min(high, COLUMN_TOP.get((x, row), high)) - 70
        if row == "n" and net != "VSS":
            first = max(first, VSS_RAIL[1] + 230)
        count = max(1, (last - first - 160) // 340 + 1)
        start = (first + last - (count * 340 - 180)) // 2
        for k in range(count):
            s.contact(x, start + 80 + 340 * k)
        bottom, top = start - 50, start + 340 * (count - 1) + 210
        for y in reach.get((x, row), []):
            bottom, top = min(bottom, y), max(top, y)
        if net == "VSS" and row == "n":
            bottom = VSS_RAIL[0]
        if net == "VDD" and row == "p":
            top = VDD_RAIL[1]
        joined = any(n == net and m == 1 and any(abs(px - x) < 160 for px, _ in points) for n, m, points, *_ in WIRES)
        if top - bottom < 565 and not joined:          # least area
            if row == "p":
                top = bottom + 565
            elif row == "t":
                bottom = top - 565
            else:
                bottom = max(top - 565, VSS_RAIL[1] + 180)
                top = bottom + 565
        s.wire(METAL1, net, x - 80, bottom, x + 80, top)

    # WIRES AND CONTROL LINES
    for net, metal, points, *flush in WIRES:
        layer = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}[metal]
        half, end = (80, 80) if metal == 1 else (100, 145)
        first, last = (half, half if flush[0] == 2 else end) if flush else (end, end)
        for k, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
            ends = (first if k == 0 else half, last if k == len(points) - 2 else half)
            if y1 == y2:
                left, right = (ends[0], ends[1]) if x1 <= x2 else (ends[1], ends[0])
                s.wire(layer, net, min(x1, x2) - left, y1 - half, max(x1, x2) + right, y1 + half)
            else:
                below, above = (ends[0], ends[1]) if y1 <= y2 else (ends[1], ends[0])
                s.wire(layer, net, x1 - half, min(y1, y2) - below, x1 + half, max(y1, y2) + above)
    for net, x in CONTROLS:
        s.wire(METAL3, net, x - 100, 0, x + 100, CELL_HEIGHT)
    s.check()
    return s


# WORD
def cam_word(layout):
    cell, columns = cam_cell(layout)
    tie = tap(layout)
    amp = sense_amplifier(layout)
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
    origin = row_end + SA_X
    w.place(amp, origin, 0)

    # JUNCTION: ML steps down to its Metal2 track, REF runs on to its drop; the cells' VSS band joins its rail
    w.box(METAL3, 0, ML_Y - 100, origin - 650 + 100, ML_Y + 100)
    w.box(METAL3, 0, REF_Y - 100, origin + 100, REF_Y + 100)
    w.box(METAL3, 0, SHIELD_Y - 100, row_end, SHIELD_Y + 100)
    w.box(METAL3, 0, WL_Y - 100, row_end, WL_Y + 100)
    w.box(METAL1, row_end, VSS_BAND[0], row_end + 660, VSS_BAND[1])
    w.box(METAL1, row_end + 460, VSS_RAIL[0], row_end + 660, VSS_BAND[1])

    # COLUMN AND CONTROL WIRES across the word's height, so that words stack
    for k, cx in enumerate(cell_x):
        for name, column in zip(("BL", "SL", "SLB", "BLB"), columns):
            bottom = JOG_TOP - 200 if name in ("SL", "SLB") else 0
            w.box(METAL2, cx + column - 100, bottom, cx + column + 100, CELL_HEIGHT)
            w.label(METAL2, f"{name}{k}", cx + column, CELL_HEIGHT // 2)
    for net, cx in CONTROLS:
        w.label(METAL3, net, origin + cx, CELL_HEIGHT // 2)

    # LABELS
    w.label(METAL3, "WL", cell_x[0], WL_Y)
    w.label(METAL2, "MATCH", origin + MATCH_PIN[0], MATCH_PIN[1])
    w.label(METAL1, "VDD", origin + SA_END - 200, (VDD_RAIL[0] + VDD_RAIL[1]) // 2)
    w.label(METAL1, "VSS", 100, (VSS_BAND[0] + VSS_BAND[1]) // 2)
    return w, origin + SA_END


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent.parent / "build" / "layout" / "cam_word.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    word, width = cam_word(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"{out}: cam_word {width / 1000:.2f} x {CELL_HEIGHT / 1000:.2f} um")


if __name__ == "__main__":
    main(sys.argv)
