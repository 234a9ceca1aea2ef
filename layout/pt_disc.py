# ============================================================================
# pt_disc.py   discriminator core layout, revision B
# ============================================================================

import os
import re

import pya

# ============================================================================
# Device sizes (w um, l um, fingers), as in the cell files
# ============================================================================

SIZE = {
    # preamplifier
    "xmb":   (5.0,  0.5,  1),
    "xmt":   (20.0, 0.5,  4),
    "xmp":   (6.0,  0.15, 2),
    "xlp":   (0.5,  34.6, 1),
    "xlp2":  (0.5,  34.6, 1),
    "xmbr":  (5.0,  0.5,  1),
    "xnb":   (2.0,  2.0,  1),
    "xblp":  (2.4,  2.0,  2),
    # input switches and select gates
    "xsa":   (2.0,  0.13, 1),
    "xcin":  (0.5,  0.13, 1),
    "xcip":  (1.0,  0.13, 1),
    "xnan1": (0.5,  0.13, 1),
    "xnap1": (2.0,  0.13, 1),
    # latch (xmtl is its tail xmt)
    "xckn":  (2.0,  0.13, 2),
    "xckp":  (4.0,  0.13, 2),
    "xmtl":  (8.0,  0.13, 4),
    "xm1":   (4.0,  0.13, 2),
    "xm5":   (2.0,  0.13, 2),
    "xr1":   (0.5,  0.13, 1),
    "xsn":   (0.3,  0.13, 1),
    "xsp":   (1.5,  0.13, 1),
    "xq1":   (0.6,  0.13, 1),
    "xo1n":  (1.0,  0.13, 1),
    "xo1p":  (2.0,  0.13, 1),
    # trim DAC; a cell of n units is drawn as n units
    "xrt":   (20.0, 0.5,  4),
    "xra":   (6.0,  0.15, 2),
    "xn2":   (4.0,  5.0,  2),
    "xnu":   (1.5,  5.0,  1),
    "xnum":  (1.62, 5.0,  1),
    "xnumc": (2.0,  1.0,  1),
    "xref":  (4.0,  8.0,  8),
    "xsrc0": (0.5,  8.0,  1),
    "xswp0": (0.5,  0.13, 1),
    "xi1n0": (0.3,  0.13, 1),
    "xi1p0": (0.6,  0.13, 1),
    # input loads, cap_cmim plates
    "xcgp":  (4.5,  4.5,  1),
}

# devices drawn as another's copy: they must equal it in the cell files
SAME = {"xmn": "xmp", "xln": "xlp", "xln2": "xlp", "xrb": "xra", "xn2m": "xn2", "xbln": "xblp",
        "xmdn": "xcin", "xmdp": "xcip", "xnan2": "xnan1", "xnbn1": "xnan1", "xnbn2": "xnan1",
        "xnap2": "xnap1", "xnbp1": "xnap1", "xnbp2": "xnap1", "xsb": "xsa", "xsc": "xsa", "xsd": "xsa",
        "xse": "xsa", "xsf": "xsa", "xm2": "xm1", "xm3": "xm1", "xm4": "xm1", "xm6": "xm5",
        "xr2": "xr1", "xr3": "xr1", "xr4": "xr1", "xrn": "xsn", "xrp": "xsp", "xq2": "xq1", "xb1": "xq1",
        "xb2": "xq1", "xq3": "xq1", "xq4": "xq1", "xb3": "xq1", "xb4": "xq1", "xodn": "xo1n",
        "xodp": "xo1p", "xsrch": "xsrc0", "xswn0": "xswp0", "xswph": "xswp0", "xswnh": "xswp0",
        "xi2n0": "xi1n0", "xi2p0": "xi1p0", "xi1nh": "xi1n0", "xi2nh": "xi1n0", "xi1ph": "xi1p0",
        "xi2ph": "xi1p0", "xcgn": "xcgp"}
CELLS = ["cells/pt_disc.spice", "cells/pt_disc_preamp.spice", "cells/pt_disc_latch.spice",
         "cells/pt_disc_dac.spice"]


# The bit cells scale with their units, and the table holds unit 0 of each
# kind; a cell file that moved from the table stops the script.
def check_sizes():
    found = {}
    for path in CELLS:
        subckt = ""
        for line in open(path):
            words = line.split("$")[0].split()
            if words and words[0].lower() == ".subckt":
                subckt = words[1]
            if not words or not words[0].lower().startswith("x") or "=" not in line:
                continue
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", line.split("$")[0]))
            name = "xmtl" if subckt == "pt_disc_latch" and words[0] == "xmt" else words[0].lower()
            found[name] = (float(values["w"]), float(values["l"]), int(values.get("ng", 1)))
    for name, (w, l, ng) in found.items():
        bit = re.fullmatch(r"(x(?:src|swp|swn|i1n|i1p|i2n|i2p))([0-4])", name)
        if bit and bit.group(2) != "0":
            n = 2 ** int(bit.group(2))
            name, w, ng = bit.group(1) + "0", w / n, ng // n
        want = SIZE.get(SAME.get(name, name))
        if want is None or any(abs(a - b) > 1e-6 for a, b in zip(want, (w, l, ng))):
            raise ValueError(f"pt_disc.py: {name} is {w}u/{l}u ng={ng} in the cells, {want} here")


# devices sharing one PCell must have one finger width and length
def same_fingers(*names):
    if len({(SIZE[n][0] / SIZE[n][2], SIZE[n][1]) for n in names}) > 1:
        raise ValueError(f"pt_disc.py: {', '.join(names)} share a PCell but differ in finger or length")


check_sizes()
same_fingers("xm1", "xmtl", "xckp")
same_fingers("xm5", "xckn")
same_fingers("xmt", "xmb", "xmbr", "xrt")
same_fingers("xsrc0", "xref")

# ============================================================================
# Layers and output
# ============================================================================

LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes":   (128, 0),
    "HeatRes":   (52, 0),
    "EXTBlock":  (111, 0),
}
GRID         = 0.005
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25

OUTPUT = os.environ.get("PT_DISC_GDS", "build/gds/pt_disc.gds")

LIBRARY = pya.Library.library_by_name("SG13_dev")
if LIBRARY is None:
    raise RuntimeError("pt_disc.py: library SG13_dev not found; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pt_disc")


# ============================================================================
# Drawing primitives
# ============================================================================

def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYER[layer])
    top.shapes(index).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def um_text(value):
    return f"{round(value, 4):g}u"


def pcell(name, trans, **params):
    variant = layout.add_pcell_variant(LIBRARY, LIBRARY.layout().pcell_id(name), params)
    top.insert(pya.CellInstArray(variant, trans))
    return variant


def via1(x, y, stub="v"):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if stub == "v":
        box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    elif stub == "h":
        box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    else:
        box("Metal1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.145, y - 0.11, x + 0.145, y + 0.11)
    box("Metal3", x - 0.11, y - 0.145, x + 0.11, y + 0.145)


def stack(x, y, stub="v"):
    via1(x, y, stub)
    box("Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    via2(x, y)


def track(y, x1, x2):
    x1, x2 = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    grow = max(0.0, 0.35 - (x2 - x1) / 2)
    box("Metal2", x1 - grow, y - 0.11, x2 + grow, y + 0.11)


def lane(x, y1, y2):
    box("Metal3", x - 0.11, min(y1, y2) - 0.145, x + 0.11, max(y1, y2) + 0.145)


def column(x, y1, y2, width=0.16):
    box("Metal1", x - width / 2, y1, x + width / 2, y2)


def label(name, layer, x, y):
    number = LAYER[layer][0]
    index = layout.layer(number, PIN_PURPOSE)
    top.shapes(index).insert(pya.Box(nm(x - 0.08), nm(y - 0.08), nm(x + 0.08), nm(y + 0.08)))
    index = layout.layer(number, TEXT_PURPOSE)
    top.shapes(index).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))


# NWell tie drawn here: the kit's ntap1 adds nBuLay, whose spacing rules
# to other wells and ties would cost several um around every tie.
def ntap(x1, y1, x2, height=0.6):
    box("Activ", x1, y1, x2, y1 + height)
    box("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y1 + height + 0.24)
    count = int((x2 - x1 - 0.14 + 0.18) / 0.34)
    start = (x1 + x2) / 2 - (count * 0.34 - 0.18) / 2
    yc = y1 + height / 2
    for k in range(count):
        x = on_grid(start + k * 0.34)
        box("Cont", x, yc - 0.08, x + 0.16, yc + 0.08)
    box("Metal1", x1 + 0.08, y1 + 0.03, x2 - 0.08, y1 + height - 0.03)


def ptap(x1, y1, x2, height=0.5):
    pcell("ptap1", pya.Trans(nm(x1), nm(y1)), w=um_text(x2 - x1), l=um_text(height))
    box("Metal1", x1 + 0.07, y1 + 0.07, x2 - 0.07, y1 + height - 0.07)


# ============================================================================
# MOS devices
# ============================================================================

DIFF = 0.38      # strip pitch less the gate length, fingers of 0.3 um or more


# One PCell by its active's lower-left corner, fingers along x. The gate
# side (up or down) is where the gate contacts go; the strips leave on the
# other side unless the gate length leaves room beside the contacts.
class Mos:

    def __init__(self, kind, x, y, w, l, ng=1, up=True):
        self.kind, self.l, self.ng = kind, l, ng
        self.finger = w / ng
        pitch = l + DIFF
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
        self.x0, self.x1 = x, x + ng * pitch + 0.30
        self.y0, self.y1 = y, y + self.finger
        self.side = 1 if up else -1
        self.gate_edge = self.y1 if up else self.y0
        pcell("pmos" if kind == "p" else "nmos", pya.Trans(nm(x), nm(y)),
              w=um_text(w), l=um_text(l), ng=str(ng))

    def gy(self, offset):
        return self.gate_edge + self.side * offset

    # Metal1 from strip i out to y, on either side
    def strip_to(self, i, y):
        x = self.strips[i]
        edge = self.y1 if y > self.y1 else self.y0
        if not self.y0 <= y <= self.y1:
            column(x, edge, y)
        return x

    # Poly bar over gates on the gate side, contacts at xs (gate centres by
    # default); returns the contact x's, their pads centred at gy(0.33).
    def contacts(self, gates=None, xs=None):
        gates = range(self.ng) if gates is None else gates
        xs = xs or [self.gates[g] for g in gates]
        spans = [self.gates[g] for g in gates]
        x1 = min(min(spans) - self.l / 2, min(xs) - 0.15)
        x2 = max(max(spans) + self.l / 2, max(xs) + 0.15)
        box("GatPoly", x1, self.gy(0.10), x2, self.gy(0.48))
        for x in xs:
            box("Cont", x - 0.08, self.gy(0.25), x + 0.08, self.gy(0.41))
            box("Metal1", x - 0.08, self.gy(0.20), x + 0.08, self.gy(0.46))
        return xs

    def pad_y(self):
        return self.gy(0.33)

    # Metal1 from a contact pad out to y
    def gate_to(self, x, y):
        column(x, self.gy(0.20) if self.side * (y - self.gate_edge) > 0 else self.gy(0.46), y)

    # a dummy: gates and strips on one net, at y
    def tie(self, y):
        self.contacts()
        box("Metal1", self.x0 + 0.07, self.gy(0.20), self.x1 - 0.07, self.gy(0.46))
        for i in range(self.ng + 1):
            column(self.strips[i], self.gate_edge, self.gy(0.33))
            self.strip_to(i, y)


def width_of(l, ng):
    return ng * (l + DIFF) + 0.30


# ============================================================================
# Trim DAC
# ============================================================================

# From the bottom: the VDD ntap, one row of upright source units with the
# drains up and the cell nets' tracks over them, the switch cells' local
# and output tracks, the switch row with its gates up, the gate tracks, the
# NMOS and PMOS driver rows with their gates joined straight across, and
# their ntap.
SRC_W, SRC_L, _ = SIZE["xsrc0"]
SRC_PITCH   = 0.85                   # upright units; their gate poly merges into one sheet
SRC_LEN     = SRC_L + DIFF + 0.30    # active length of a unit
TRACK       = 0.45                   # Metal2 track pitch
GROUP_GAP   = 0.35                   # active gap between a bit's cell and the next
DUMMIES     = 2                      # at each end of the source row
TIE_GAP     = 0.82                   # a substrate tie between switch cells

# cell nets over the units, bottom track first; the reference's drain is VBU
C_NETS = ["VBU", "C4", "C3", "C2", "C1", "C0", "CH"]
# switch groups left to right: name, units, cell net, select net
GROUPS = [("H", 1, "CH", "CAL"), ("0", 1, "C0", "TRIM0"), ("1", 2, "C1", "TRIM1"),
          ("2", 4, "C2", "TRIM2"), ("3", 8, "C3", "TRIM3"), ("4", 16, "C4", "TRIM4")]


# Source row, left half from the centre out; the right half mirrors it with
# bit 0 and the half-step unit swapped. Each bit's units and the reference's
# spread over the half so that every group has its centroid at the centre.
def source_row():
    counts = {"C4": 8, "C3": 4, "C2": 2, "C1": 1, "VBU": 4}
    half = 19
    slots = [None] * half
    for net in sorted(counts, key=lambda n: -counts[n]):
        for k in range(counts[net]):
            want = (k + 0.5) * half / counts[net]
            free = [i for i in range(half) if slots[i] is None]
            slots[min(free, key=lambda i: (abs(i + 0.5 - want), i))] = net
    left = ["D"] * DUMMIES + slots[::-1] + ["C0"]
    right = ["CH"] + slots + ["D"] * DUMMIES
    return left + right


def source_units(x0, y0, row):
    # units turned upright: the source strip at the bottom, the drain on top
    variant = layout.add_pcell_variant(LIBRARY, LIBRARY.layout().pcell_id("pmos"),
                                       dict(w=um_text(SRC_W), l=um_text(SRC_L), ng="1"))
    xs = []
    for i, net in enumerate(row):
        x = x0 + i * SRC_PITCH
        top.insert(pya.CellInstArray(variant, pya.Trans(pya.Trans.R90, nm(x + SRC_W), nm(y0))))
        xs.append(x + SRC_W / 2)
    box("GatPoly", x0 - 0.18, y0 + 0.34, xs[-1] + SRC_W / 2 + 0.18, y0 + SRC_LEN - 0.34)
    return xs


def group_width(n):
    cell = width_of(SIZE["xswp0"][1], 2 * n)
    return cell if n > 1 else max(cell, 2 * width_of(SIZE["xi1n0"][1], 1) + 0.21)


def dac(x0, y0):
    y = {"ntap0": y0, "src": y0 + 1.0}
    y["drain"] = y["src"] + SRC_LEN - 0.15
    for k, net in enumerate(C_NETS):
        y[net] = y["drain"] - 0.50 - (len(C_NETS) - 1 - k) * TRACK
    y["Clocal"] = y["drain"] + 0.50
    y["MP"] = y["Clocal"] + TRACK
    y["MN"] = y["MP"] + TRACK
    y["sw"] = y["MN"] + 0.40
    y["SB"] = y["sw"] + SIZE["xswp0"][0] + 0.95
    y["ST"] = y["SB"] + TRACK
    y["VSS"] = y["ST"] + TRACK
    y["drv_n"] = y["VSS"] + 0.40
    y["drv_p"] = y["drv_n"] + SIZE["xi1n0"][0] + 0.75
    y["ntap"] = y["drv_p"] + SIZE["xi1p0"][0] + 0.40

    # switch cells and their drivers, a substrate tie at both ends and after bit 3
    ties, x = [x0], x0 + TIE_GAP
    groups = []
    for bit, n, net, select in GROUPS:
        heads, pins = switch_cell(x, y, bit, n)
        outputs = drivers(x, y, n, select)
        for gate in ("SB", "ST"):
            track(y[gate], min(heads[gate] + outputs[gate]), max(heads[gate] + outputs[gate]))
        groups.append((bit, n, net, pins, outputs, x, x + group_width(n)))
        if bit == "H":
            tile = ties[0] + TIE_GAP - 0.28
            box("Metal1", tile, y["sw"] + 0.17, pins["VSS"][0] + 0.08, y["sw"] + 0.33)
        x += group_width(n)
        if bit == "3":
            ties.append(x)
            x += TIE_GAP
        else:
            x += GROUP_GAP
    x_end = x - GROUP_GAP
    ties.append(x_end)
    x_right = x_end + TIE_GAP
    for tx in ties:
        ptap(tx + 0.21, y["sw"], tx + TIE_GAP - 0.21, y["drv_n"] + 0.3 - y["sw"])
        via1(tx + TIE_GAP / 2, y["VSS"])

    # source row centred under the cells
    row = source_row()
    width = (len(row) - 1) * SRC_PITCH + SRC_W
    xs_start = (x0 + x_right) / 2 - width / 2
    ntap(x0, y["ntap0"], x_right)
    xs = source_units(xs_start, y["src"], row)
    cells = {}
    for x, net in zip(xs, row):
        if net == "D":
            continue
        column(x, y["ntap0"] + 0.5, y["src"] + 0.15)
        column(x, y[net], y["drain"])
        via1(x, y[net])
        cells.setdefault(net, []).append(x)
    for side in (0, 1):
        dummies = xs[:DUMMIES] if side == 0 else xs[-DUMMIES:]
        pad = dummies[0] - 0.55 if side == 0 else dummies[-1] + 0.55
        box("GatPoly", min(pad, dummies[0]) - 0.15, y["src"] + 0.34,
            max(pad, dummies[-1]) + 0.15, y["src"] + SRC_LEN - 0.34)
        mid = y["src"] + SRC_LEN / 2
        box("Cont", pad - 0.08, mid - 0.08, pad + 0.08, mid + 0.08)
        for level in (y["src"] + 0.15, y["drain"]):
            box("Metal1", min(dummies[0], pad) - 0.25 if side == 0 else dummies[0] - 0.25, level - 0.08,
                dummies[-1] + 0.25 if side == 0 else max(dummies[-1], pad) + 0.25, level + 0.08)
        column(pad, y["src"] + 0.07, y["drain"] + 0.08, 0.21)
        via1(pad, y["VBU"])
        cells["VBU"].append(pad)
    box("NWell", x0 - 0.25, y["ntap0"] - 0.3, x_right + 0.25, y["src"] + SRC_LEN + 0.31)

    # each cell's local track drops to its cell net on Metal3, over the units
    for bit, n, net, pins, outputs, gx0, gx1 in groups:
        drop = pins["C"][len(pins["C"]) // 2]
        via2(drop, y["Clocal"])
        via2(drop, y[net])
        lane(drop, y[net], y["Clocal"])
        cells[net].append(drop)
    for net, xs_net in cells.items():
        track(y[net], min(xs_net), max(xs_net))

    # driver rows' ntap, their supply tracks
    ntap(x0, y["ntap"], x_right)
    box("NWell", x0 - 0.25, y["drv_p"] - 0.31, x_right + 0.25, y["ntap"] + 0.6 + 0.25)
    box("pSD", x0 + TIE_GAP - 0.18, y["drv_p"] - 0.3, x_end + 0.18, y["drv_p"] + SIZE["xi1p0"][0] + 0.3)
    vss = [x for g in groups for x in g[4]["VSS"]] + [t + TIE_GAP / 2 for t in ties]
    track(y["VSS"], min(vss), max(vss))
    mp = [x for g in groups for x in g[3].get("MP", [])]
    mn = [x for g in groups for x in g[3].get("MN", [])]
    return {"y": y, "left": x0, "right": x_right, "MP": mp, "MN": mn, "cal": groups[0][4]["select"]}


# Switch cell of n units (MP, SB, C, ST, MN and mirrored), all gates up
# and all strips down: MN and MP to their tracks, C to the cell's local
# track. The half-step cell is VSS, SBH, CH, STH, MP.
def switch_cell(x, y, bit, n):
    mos = Mos("n", x, y["sw"], 2 * n * SIZE["xswp0"][0], SIZE["xswp0"][1], 2 * n)
    if bit == "H":
        strips, gates = ["VSS", "C", "MP"], ["SB", "ST"]
    else:
        strips = [("MP" if (i // 2) % 2 == 0 else "MN") if i % 2 == 0 else "C" for i in range(2 * n + 1)]
        gates = [("SB" if i % 4 in (0, 3) else "ST") for i in range(2 * n)]
    pins = {}
    for i, net in enumerate(strips):
        pins.setdefault(net, []).append(mos.strips[i])
        if net in ("MP", "MN"):
            mos.strip_to(i, y[net])
            via1(mos.strips[i], y[net])
        elif net == "C":
            mos.strip_to(i, y["Clocal"])
            via1(mos.strips[i], y["Clocal"])
    # gates meet in pairs over the MP and MN strips, under the drivers'
    # supply strips, so that their stubs pass between the drivers' outputs
    heads = {"SB": [], "ST": []}
    for i in range(0, 2 * n + 1, 2):
        near = [g for g in (i - 1, i) if 0 <= g < 2 * n]
        x_pad, = mos.contacts(near, [mos.strips[i]])
        net = gates[near[0]]
        mos.gate_to(x_pad, y[net])
        via1(x_pad, y[net])
        heads[net].append(x_pad)
    track(y["Clocal"], min(pins["C"]), max(pins["C"]))
    return heads, pins


# Drivers of one cell: SEL -> SB and SB -> ST, n fingers each, NMOS below
# and PMOS above with their gates joined straight across. For n > 1 one
# PCell a row holds both inverters on a shared supply strip; each gate bar
# is contacted at its row end, and the SB -> ST inverter takes SB over a
# Metal2 jumper. A single unit's inverters are two PCells, the jumper Metal1.
def drivers(x, y, n, select):
    w_n, l, _ = SIZE["xi1n0"]
    w_p = SIZE["xi1p0"][0]
    rows = []
    x_part = x
    for ng in ([2 * n] if n > 1 else [1, 1]):
        nmos = Mos("n", x_part, y["drv_n"], ng * w_n, l, ng)
        pmos = Mos("p", x_part, y["drv_p"], ng * w_p, l, ng, up=False)
        rows.append((nmos, pmos))
        x_part = nmos.x1 + 0.21
        for g in range(ng):
            gx = nmos.gates[g]
            box("GatPoly", gx - l / 2, nmos.gate_edge, gx + l / 2, pmos.gate_edge)
    outputs = {"SB": [], "ST": [], "VSS": []}
    if n > 1:
        nmos, pmos = rows[0]
        nets = ["VSS" if i % 2 == 0 else ("SB" if i < n else "ST") for i in range(2 * n + 1)]
        strips = list(zip(nets, nmos.strips))
        select_x, = nmos.contacts(range(n), [nmos.strips[0]])
        input_x, = nmos.contacts(range(n, 2 * n), [nmos.strips[-1]])
        jumper = nmos.strips[n - 1]
        via1(jumper, nmos.pad_y())
        via1(input_x, nmos.pad_y())
        box("Metal1", input_x - 0.12, nmos.gy(0.18), input_x + 0.12, nmos.gy(0.57))
        track(nmos.pad_y(), jumper, input_x)
    else:
        (n1, p1), (n2, p2) = rows
        strips = [("VSS", n1.strips[0]), ("SB", n1.strips[1]), ("VSS", n2.strips[0]), ("ST", n2.strips[1])]
        select_x, = n1.contacts([0], [n1.strips[0]])
        input_x, = n2.contacts([0], [n2.strips[0]])
        box("Metal1", n1.strips[1] - 0.08, n1.gy(0.20), input_x, n1.gy(0.46))
        nmos, pmos = n1, p1
    for net, sx in strips:
        if net == "VSS":
            column(sx, nmos.y0, y["VSS"])
            via1(sx, y["VSS"], "h")
            column(sx, pmos.y1, y["ntap"] + 0.3)
        else:
            column(sx, nmos.y1, pmos.y0)
            column(sx, nmos.y0, y[net])
            via1(sx, y[net], "h")
        outputs[net].append(sx)
    box("Metal1", select_x - 0.12, nmos.gy(0.18), select_x + 0.12, nmos.gy(0.57))
    label(select, "Metal1", select_x, nmos.pad_y())
    outputs["select"] = (select_x, nmos.pad_y())
    return outputs


# ============================================================================
# Load resistors
# ============================================================================

# Six strips along x, stacked: a dummy, xlp, xln, xln2, xlp2 and a dummy
# from the bottom, so that each side's two halves share one centroid and
# every load has a neighbour on both sides. OUTP and OUTN end on the right,
# MP and MN on the left. The dummies are tied to VSS at both ends, which
# LVS drops as shorted.
R_W, R_L, _ = SIZE["xlp"]
R_PITCH = 0.90
LOADS = [("D", "VSS", "VSS"), ("xlp", "MP", "OUTP"), ("xln", "MN", "OUTN"),
         ("xln2", "MN", "VSS"), ("xlp2", "MP", "VSS"), ("D", "VSS", "VSS")]


# a load strip without its resistor marker: the body is plain GatPoly
def dummy_load(variant):
    cell = layout.create_cell("rppd_dummy")
    source = layout.cell(variant)
    body, heat = layout.layer(*LAYER["PolyRes"]), layout.layer(*LAYER["HeatRes"])
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if index == heat or info.datatype != 0 or info.layer == 63:
            continue
        target = layout.layer(*LAYER["GatPoly"]) if index == body else index
        cell.shapes(target).insert(source.shapes(index))
    return cell.cell_index()


def loads(x, y):
    variant = layout.add_pcell_variant(LIBRARY, LIBRARY.layout().pcell_id("rppd"),
                                       dict(w=um_text(R_W), l=um_text(R_L), b="0"))
    dummy = dummy_load(variant)
    heads = {}
    for k, (name, left, right) in enumerate(LOADS):
        yb = y + k * R_PITCH
        trans = pya.Trans(pya.Trans.R90, nm(x + R_L), nm(yb))
        top.insert(pya.CellInstArray(dummy if name == "D" else variant, trans))
        heads.setdefault(left, []).append((x - 0.28, yb + R_W / 2))
        heads.setdefault(right, []).append((x + R_L + 0.28, yb + R_W / 2))
    box("pSD", x - 0.61, y - 0.18, x + R_L + 0.61, y + 5 * R_PITCH + R_W + 0.18)
    box("EXTBlock", x - 0.61, y - 0.2, x + R_L + 0.61, y + 5 * R_PITCH + R_W + 0.2)
    return heads


# ============================================================================
# Input pairs and the PMOS mirror
# ============================================================================

# Two rows in common centroid, A B over B A, with a dummy at each row end,
# in a well of their own tied to the common source. The rows face each
# other across the gate channel, where the two A gates meet on Metal1 and
# the two B gates on Metal2, crossing. Above the upper row the
# B drain's track lies under the A drain's, so that each drain reaches the
# lane on its own side; below the lower row both lie on one track.
PAIR_GAP = 0.40          # dummy to pair, active
PAIR_CHANNEL = 1.50      # gate edge to gate edge


def pair_width(name):
    _, l, ng = SIZE[name]
    return 2 * width_of(l, 1) + 2 * PAIR_GAP + width_of(l, ng)


def pair_block(x, y, name, drains, gates):
    w, l, ng = SIZE[name]
    finger = w / ng
    pair_w, dummy_w = width_of(l, ng), width_of(l, 1)
    x_pair = x + dummy_w + PAIR_GAP
    x_end = x_pair + pair_w + PAIR_GAP + dummy_w
    lanes = {drains[1]: x + 0.15, gates[0]: x + 0.68, gates[1]: x_end - 0.68, drains[0]: x_end - 0.15}
    y_low = y + 0.95
    y_b = y_low + 0.45
    y_a = y_b + finger + PAIR_CHANNEL
    y_high = [y_a + finger + 0.45, y_a + finger + 0.90]
    taps = [y, y_high[1] + 0.40]

    # rows: lower B A with gates up, upper A B with gates down; A is drains[0], gates[0]
    low = Mos("p", x_pair, y_b, w, l, ng)
    high = Mos("p", x_pair, y_a, w, l, ng, up=False)
    for row, tap in ((low, taps[0] + 0.3), (high, taps[1] + 0.3)):
        for x_dummy in (x, x_pair + pair_w + PAIR_GAP):
            Mos("p", x_dummy, row.y0, finger, l, 1, up=row.side > 0).tie(tap)
        row.strip_to(1, tap)
    box("pSD", x - 0.18, y_b - 0.30, x_end + 0.18, y_a + finger + 0.30)

    # drains: lower row B A, upper row A B
    for i, net in ((0, drains[1]), (2, drains[0])):
        low.strip_to(i, y_low)
        via1(low.strips[i], y_low)
        track(y_low, low.strips[i], lanes[net])
        via2(lanes[net], y_low)
    for i, net, level in ((2, drains[1], 0), (0, drains[0], 1)):
        high.strip_to(i, y_high[level])
        via1(high.strips[i], y_high[level])
        track(y_high[level], high.strips[i], lanes[net])
        via2(lanes[net], y_high[level])

    # gates: lower row gates[1] gates[0], upper row gates[0] gates[1]
    low_pads = [low.contacts([g])[0] for g in range(ng)]
    high_pads = [high.contacts([g])[0] for g in range(ng)]
    mid = low.gate_edge + 0.75
    column(high_pads[0], mid, high.gy(0.20))
    box("Metal1", lanes[gates[0]] - 0.145, mid - 0.08, low_pads[1] + 0.08, mid + 0.08)
    column(low_pads[1], low.gy(0.20), mid)
    stack(lanes[gates[0]], mid, "h")
    via1(high_pads[1], high.pad_y(), "wide")
    via1(low_pads[0], low.pad_y(), "wide")
    box("Metal2", high_pads[1] - 0.10, mid - 0.10, high_pads[1] + 0.10, high.pad_y() + 0.145)
    box("Metal2", low_pads[0] - 0.10, low.pad_y() - 0.145, low_pads[0] + 0.10, mid + 0.10)
    box("Metal2", low_pads[0] - 0.10, mid - 0.10, lanes[gates[1]] + 0.145, mid + 0.10)
    via2(lanes[gates[1]], mid)

    for tap in taps:
        ntap(x, tap, x_end)
    box("NWell", x - 0.31, y - 0.24, x_end + 0.31, taps[1] + 0.6 + 0.24)
    return {"box": (x - 0.31, y - 0.24, x_end + 0.31, taps[1] + 0.84), "lanes": lanes,
            "taps": taps, "gate_y": mid, "levels": [y_low] + y_high}


# The PMOS copies of IB on one row, gates up: the preamplifier tail and its
# replica in common centroid between the bleed reference and the diode.
# Drains leave down to the tracks, sources up past the gate bar to the ntap.
MIRROR_ROW = ["NB", "VDD", "TAIL", "VDD", "RT", "VDD", "RT", "VDD", "TAIL", "VDD", "IB"]


def mirror_row(x, y, levels):
    w, l, _ = SIZE["xmt"]
    ng = len(MIRROR_ROW) - 1
    finger = w / SIZE["xmt"][2]
    row = Mos("p", x, y, finger * ng, l, ng)
    pad, = row.contacts(range(ng), [row.gates[-1]])
    box("Metal1", pad - 0.08, row.gy(0.20), row.strips[-1] + 0.08, row.gy(0.46))
    tap = row.gy(0.48) + 0.40
    pins = {}
    for i, net in enumerate(MIRROR_ROW):
        if net == "VDD":
            column(row.strips[i], row.y1, tap + 0.3)
        elif net == "IB":
            column(row.strips[i], row.y1, row.gy(0.46))
        else:
            row.strip_to(i, levels[net])
            via1(row.strips[i], levels[net])
            pins.setdefault(net, []).append(row.strips[i])
    ntap(x - 0.2, tap, row.x1 + 0.2)
    box("NWell", x - 0.31, min(levels.values()) - 0.4, row.x1 + 0.31, tap + 0.84)
    label("IB_PRE", "Metal1", pad, row.pad_y())
    return {"pins": pins, "tap": tap, "box": (x - 0.31, y - 0.31, row.x1 + 0.31, tap + 0.84)}


# ============================================================================
# NMOS mirrors and bleed sinks
# ============================================================================

# An NMOS row by its ptap, the tracks of its strips between them, its gates
# on the far side. A part is a PCell: size name, strip nets and gate net,
# or a gate net a finger for the input switches; parts align at the gate
# edge so that one bar runs across neighbours of one gate net. A strip on
# the gate net is a diode and reaches the bar; supply strips go to the tap,
# the others to the track of their net. Per-finger gates get a contact
# each, two of a net about a shared strip one between them.
NMOS_GAP = 0.50


def nmos_row(x, tap, up, parts, levels, gate_levels=None):
    side = 1 if up else -1
    tallest = max(SIZE[SAME.get(name, name)][0] / SIZE[SAME.get(name, name)][2] for name, _, _ in parts)
    strip_edge = (max(levels.values()) + 0.45) if up else (min(levels.values()) - 0.45)
    gate_edge = strip_edge + side * tallest
    pins, bars, heads, strips, x_part = {}, {}, {}, [], x
    for name, nets, gate in parts:
        w, l, ng = SIZE[SAME.get(name, name)]
        finger = w / ng
        count = len(nets) - 1
        mos = Mos("n", x_part, gate_edge - finger if up else gate_edge, finger * count, l, count, up)
        x_part = mos.x1 + NMOS_GAP
        if isinstance(gate, list):
            g = 0
            while g < count:
                pair = g + 1 < count and gate[g + 1] == gate[g]
                xs = [mos.strips[g + 1]] if pair else None
                pad, = mos.contacts([g, g + 1] if pair else [g], xs)
                mos.gate_to(pad, gate_levels[gate[g]])
                via1(pad, gate_levels[gate[g]])
                heads.setdefault(gate[g], []).append(pad)
                g += 2 if pair else 1
            reach = []
        else:
            reach = mos.contacts()
        for i, net in enumerate(nets):
            strips.append((net, mos.strips[i], (mos.y0 + mos.y1) / 2))
            if net == "VSS":
                mos.strip_to(i, tap + 0.25)
            elif net == gate:
                column(mos.strips[i], mos.gate_edge, mos.gy(0.33))
                reach.append(mos.strips[i])
            if net in levels:
                mos.strip_to(i, levels[net])
                via1(mos.strips[i], levels[net])
                pins.setdefault(net, []).append(mos.strips[i])
        if reach:
            bars.setdefault(gate, []).append((mos, reach))
    ends = {}
    for gate, on in bars.items():
        first, last = on[0][0], on[-1][0]
        xs = [x for _, reach in on for x in reach]
        x1, x2 = min(xs) - 0.08, max(xs) + 0.08
        grow = max(0.0, 0.2 - (x2 - x1) / 2)
        box("GatPoly", first.gates[0] - first.l / 2, first.gy(0.10), last.gates[-1] + last.l / 2, first.gy(0.48))
        box("Metal1", x1 - grow, first.gy(0.20), x2 + grow, first.gy(0.46))
        ends[gate] = (min(xs), max(xs))
    for net, xs in pins.items():
        track(levels[net], min(xs), max(xs))
    return {"pins": pins, "bar_y": gate_edge + side * 0.33, "bars": ends, "heads": heads, "strips": strips,
            "x1": x_part - NMOS_GAP}


# ============================================================================
# Latch
# ============================================================================

# StrongARM core about its axis xc, on a ptap below and an ntap above. The
# PMOS row is one PCell, tail and clock inverter fingers included, with its
# gates down; the NMOS row below has its gates up, and the gate channel
# between them carries INN|INP, CKB of the PMOS, R, S and CKB of the NMOS.
# Each half's nets have their own lane, mirrored about the axis; the S and
# R tracks cross in the channel with equal spans, each between the other
# and a CKB track.
CORE_P = ["VDD", "TL", "X1", "S", "X1", "TL", "VDD", "CKB", "VDD", "TL", "X2", "R", "X2", "TL", "VDD"]
CORE_P_GATES = ["CKB", "INN", "R", "R", "INN", "CKB", "CK", "CK", "CKB", "INP", "S", "S", "INP", "CKB"]
CORE_LANES = {"X1": -3.10, "INN": -1.76, "S": -0.90, "CKB": 0.0, "R": 0.90, "INP": 1.76, "X2": 3.10}
CHANNEL = 3.59       # PMOS to NMOS gate edge


def core(xc, y0):
    pitch = SIZE["xm1"][1] + DIFF
    finger = SIZE["xm1"][0] / SIZE["xm1"][2]
    n_edge = y0 + 1.2 + max(SIZE["xm5"][0] / SIZE["xm5"][2], SIZE["xr1"][0])
    p_edge = n_edge + CHANNEL
    levels = {"below": y0 + 0.8, "INN": p_edge - 0.80, "INP": p_edge - 0.80, "CKB": p_edge - 1.30,
              "R": p_edge - 1.80, "S": p_edge - 2.30, "CKBN": p_edge - 2.80}
    above = {"S": 0, "CKB": 0, "R": 0, "X1": 1, "X2": 1, "TL": 2}
    p_top = p_edge + finger
    y_above = [p_top + 0.45 + k * TRACK for k in range(3)]
    tap = p_top + 1.75
    lane_x = {net: xc + dx for net, dx in CORE_LANES.items()}
    ends = {}

    def reach(net, level, x):
        ends.setdefault((net, level), []).append(x)

    # PMOS row, gates down, its middle strip on the axis; pairs of one net
    # share a contact over the strip between them, the end gates over the ends
    prow = Mos("p", xc - 7 * pitch - 0.15, p_edge, finger * 14, SIZE["xm1"][1], 14, up=False)
    for i, net in enumerate(CORE_P):
        x = prow.strips[i]
        if net == "VDD":
            column(x, prow.y1, tap + 0.3)
        else:
            prow.strip_to(i, y_above[above[net]])
            via1(x, y_above[above[net]])
            reach(net, y_above[above[net]], x)
    heads = [(0, [0], prow.strips[0]), (1, [1], None), (2, [2, 3], prow.strips[3]), (4, [4], None),
             (5, [5], None), (6, [6, 7], prow.strips[7]), (8, [8], None), (9, [9], None),
             (10, [10, 11], prow.strips[11]), (12, [12], None), (13, [13], prow.strips[14])]
    for first, gates, at in heads:
        x, = prow.contacts(gates, [at] if at is not None else None)
        net = CORE_P_GATES[first]
        if net != "CK":
            prow.gate_to(x, levels[net])
            via1(x, levels[net])
            reach(net, levels[net], x)

    # NMOS row, gates up: reset pairs at the ends, xm5, clock inverter, xm6
    reset, cross = SIZE["xr1"][0], SIZE["xm5"][0] / SIZE["xm5"][2]
    left = Mos("n", xc - 7 * pitch - 0.15, n_edge - reset, 2 * reset, SIZE["xr1"][1], 2)
    mid = Mos("n", xc - 3 * pitch - 0.15, n_edge - cross, 6 * cross, SIZE["xm5"][1], 6)
    right = Mos("n", xc + 5 * pitch - 0.15, n_edge - reset, 2 * reset, SIZE["xr1"][1], 2)
    rows = [(left, ["X1", "VSS", "S"]), (mid, ["VSS", "S", "VSS", "CKB", "VSS", "R", "VSS"]),
            (right, ["R", "VSS", "X2"])]
    for mos, nets in rows:
        for i, net in enumerate(nets):
            if net == "VSS":
                column(mos.strips[i], mos.y0, y0 + 0.3)
            elif net == "CKB":
                mos.strip_to(i, levels["below"])
                stack(mos.strips[i], levels["below"], "h")
            else:
                mos.strip_to(i, levels["below"])
                via1(mos.strips[i], levels["below"])
                reach(net, levels["below"], mos.strips[i])
    n_heads = [(left, [0, 1], 1, "CKB"), (mid, [0, 1], 1, "R"), (mid, [2, 3], 3, "CK"), (mid, [4, 5], 5, "S"),
               (right, [0, 1], 1, "CKB")]
    for mos, gates, strip, net in n_heads:
        x, = mos.contacts(gates, [mos.strips[strip]])
        if net == "CK":
            column(x, mos.gy(0.20), prow.gy(0.20))
            label("CK", "Metal1", x, (n_edge + p_edge) / 2)
        else:
            level = levels["CKBN" if net == "CKB" else net]
            mos.gate_to(x, level)
            via1(x, level)
            reach(net, level, x)

    # lanes join each net's pieces; the CKB lane lands on the strip stacks
    for net, dx in CORE_LANES.items():
        x = lane_x[net]
        ys = [level for (other, level) in ends if other == net]
        if net == "CKB":
            ys += [levels["below"], y_above[0]]
        for level in ys:
            reach(net, level, x)
            if net != "CKB" or level in (levels["CKB"], levels["CKBN"]):
                via2(x, level)
        lane(x, min(ys), max(ys))
    stack(prow.strips[7], y_above[0], "h")
    box("pSD", prow.x0 - 0.18, p_edge - 0.30, prow.x1 + 0.18, p_top + 0.30)
    return {"ends": ends, "levels": levels, "tap": tap, "lanes": lane_x, "p_edge": p_edge, "n_edge": n_edge,
            "x0": prow.x0, "x1": prow.x1, "top": tap + 0.6}


# Single-finger gate columns: an NMOS under a PMOS, their gates joined
# straight across the gap. A column is (NMOS, PMOS, N strips, P strips,
# contact side 0 or 1, gate): the gate is contacted in the gap over the
# strip x whose strips stay out of it, and a strip x that holds one net in
# both rows is a line across the gap. Columns sit at 1.02 um, so that a
# line and the next column's contact pad keep their space.
COLUMN_PITCH = 1.02


def gate_columns(x0, n_edge, p_edge, specs, tap_n, tap_p):
    out = {"pads": {}, "lines": {}, "strips": []}
    for k, (n_name, p_name, n_nets, p_nets, side, gate) in enumerate(specs):
        x = x0 + k * COLUMN_PITCH
        wn, l, _ = SIZE[SAME.get(n_name, n_name)]
        wp = SIZE[SAME.get(p_name, p_name)][0]
        nmos = Mos("n", x, n_edge - wn, wn, l, 1)
        pmos = Mos("p", x, p_edge, wp, l, 1, up=False)
        box("GatPoly", nmos.gates[0] - l / 2, n_edge, nmos.gates[0] + l / 2, p_edge)
        pad_x, = nmos.contacts([0], [nmos.strips[side]])
        out["pads"].setdefault(gate, []).append(pad_x)
        for i in (0, 1):
            sx = nmos.strips[i]
            if n_nets[i] == p_nets[i] and i != side:
                column(sx, n_edge, p_edge)
                out["lines"].setdefault(n_nets[i], []).append(sx)
            if n_nets[i] == "VSS":
                column(sx, nmos.y0, tap_n + 0.3)
            if p_nets[i] == "VDD":
                column(sx, pmos.y1, tap_p + 0.3)
            out["strips"].append((sx, n_nets[i], p_nets[i], nmos, pmos))
    return out


# Set-reset stage left of the core, on the core's taps and in its channel:
# the Q half (Q dummy buffer, NAND of SB and QB, S inverter) mirrored about
# its middle for the QB half (R inverter, NAND of RB and Q, DOUT buffer).
# Q and QB cross on the two CKB levels, S and R come in on theirs.
SR_COLUMNS = [
    ("xodn", "xodp", ("VSS", "QD"), ("VDD", "QD"), 0, "Q"),
    ("xq2", "xq4", ("VSS", "QM"), ("VDD", "Q"), 0, "QB"),
    ("xq1", "xq3", ("Q", "QM"), ("Q", "VDD"), 1, "SB"),
    ("xsn", "xsp", ("SB", "VSS"), ("SB", "VDD"), 1, "S"),
    ("xrn", "xrp", ("VSS", "RB"), ("VDD", "RB"), 0, "R"),
    ("xb1", "xb3", ("QBM", "QB"), ("VDD", "QB"), 0, "RB"),
    ("xb2", "xb4", ("QBM", "VSS"), ("QB", "VDD"), 1, "Q"),
    ("xo1n", "xo1p", ("DOUT", "VSS"), ("DOUT", "VDD"), 1, "QB"),
]
SR_LEVEL = {"S": "S", "R": "R", "Q": "CKBN", "QB": "CKB"}


def set_reset(x0, y0, c):
    cols = gate_columns(x0, c["n_edge"], c["p_edge"], SR_COLUMNS, y0, c["tap"])
    pad_y = c["n_edge"] + 0.33
    strips = {(sx, n): (nmos, pmos) for sx, n, p, nmos, pmos in cols["strips"]}
    xs = [sx for sx, *_ in cols["strips"]]

    # inverter outputs to the NAND inputs, in the gap
    for line, pad in (("SB", "SB"), ("RB", "RB")):
        a, b = cols["lines"][line][0], cols["pads"][pad][0]
        box("Metal1", min(a, b) - 0.08, pad_y - 0.13, max(a, b) + 0.08, pad_y + 0.13)

    # series nodes under the NMOS row, the NAND outputs over the PMOS row
    for a, b, net in ((xs[3], xs[5], "QM"), (xs[10], xs[12], "QBM")):
        low = min(strips[(a, net)][0].y0, strips[(b, net)][0].y0) - 0.35
        column(a, low, strips[(a, net)][0].y0)
        column(b, low, strips[(b, net)][0].y0)
        box("Metal1", a - 0.08, low - 0.08, b + 0.08, low + 0.08)
    for a, b in ((xs[3], xs[4]), (xs[11], xs[12])):
        high = c["p_edge"] + SIZE["xq1"][0] + 0.25
        column(a, c["p_edge"] + SIZE["xq1"][0], high)
        column(b, c["p_edge"] + SIZE["xq1"][0], high)
        box("Metal1", a - 0.08, high - 0.08, b + 0.08, high + 0.08)

    # Q, QB, S and R on the channel levels
    ends = {}
    for net, level in SR_LEVEL.items():
        y = c["levels"][level]
        for x in cols["pads"][net] + cols["lines"].get(net, []):
            if x in cols["pads"][net]:
                column(x, pad_y, y)
            via1(x, y)
            ends.setdefault(net, []).append(x)
    label("DOUT", "Metal1", cols["lines"]["DOUT"][0], (c["n_edge"] + c["p_edge"]) / 2)
    box("pSD", x0 - 0.18, c["p_edge"] - 0.30, xs[-1] + 0.33, c["p_edge"] + 2.3)
    return {"ends": ends, "x1": xs[-1] + 0.15}


def latch(xc, y0):
    c = core(xc, y0)
    x_sr = c["x0"] - len(SR_COLUMNS) * COLUMN_PITCH
    sr = set_reset(x_sr, y0, c)
    for (net, level), xs in c["ends"].items():
        extra = sr["ends"].get(net, []) if level == c["levels"].get(net) and net in ("S", "R") else []
        track(level, min(xs + extra), max(xs + extra))
    for net in ("Q", "QB"):
        track(c["levels"][SR_LEVEL[net]], min(sr["ends"][net]), max(sr["ends"][net]))
    ptap(x_sr - 0.2, y0, c["x1"] + 0.2)
    ntap(x_sr - 0.2, c["tap"], c["x1"] + 0.2)
    box("NWell", x_sr - 0.45, c["p_edge"] - 0.31, c["x1"] + 0.45, c["tap"] + 0.84)
    return {"core": c, "x0": x_sr - 0.45, "x1": c["x1"] + 0.45, "top": c["tap"] + 0.84}


# ============================================================================
# Switch selects
# ============================================================================

# CAL and MODE inverters, then the NOR gates of CALN and CALM, each gate
# input a column. The NOR outputs of the parallel NMOS meet under the row
# on Metal2, the series PMOS over it.
SELECT_COLUMNS = [
    ("xcin", "xcip", ("VSS", "CALB"), ("VDD", "CALB"), 0, "CAL"),
    ("xmdn", "xmdp", ("VSS", "MODEB"), ("VDD", "MODEB"), 0, "MODE"),
    ("xnan1", "xnap1", ("CALN", "VSS"), ("CALN", "nap"), 1, "CALB"),
    ("xnan2", "xnap2", ("VSS", "CALN"), ("nap", "VDD"), 0, "MODE"),
    ("xnbn1", "xnbp1", ("CALM", "VSS"), ("CALM", "nbp"), 1, "CALB"),
    ("xnbn2", "xnbp2", ("VSS", "CALM"), ("nbp", "VDD"), 0, "MODEB"),
]
SELECT_LEVELS = {"MODE": 0.79, "MODEB": 1.24, "CALB": 1.69, "CALN": 2.24, "CALM": 2.74}


def select_gates(x0, y):
    n_edge = y + 1.6
    p_edge = n_edge + 3.1
    tap = p_edge + SIZE["xnap1"][0] + 0.4
    cols = gate_columns(x0, n_edge, p_edge, SELECT_COLUMNS, y, tap)
    pad_y = n_edge + 0.33
    level = {net: n_edge + dy for net, dy in SELECT_LEVELS.items()}
    xs = [sx for sx, *_ in cols["strips"]]
    bottom = n_edge - SIZE["xnan1"][0]

    # parallel NMOS outputs under the row, series PMOS nodes over it
    for a, b in ((xs[4], xs[7]), (xs[8], xs[11])):
        for x in (a, b):
            column(x, bottom - 0.30, bottom)
            via1(x, bottom - 0.30)
        track(bottom - 0.30, a, b)
    for a, b in ((xs[5], xs[6]), (xs[9], xs[10])):
        high = p_edge + SIZE["xnap1"][0] + 0.12
        column(a, p_edge + SIZE["xnap1"][0], high)
        column(b, p_edge + SIZE["xnap1"][0], high)
        box("Metal1", a - 0.08, high - 0.08, b + 0.08, high + 0.08)

    # gap tracks; CALN and CALM leave on Metal3 from their lines
    ends = {}
    for net in ("MODE", "MODEB", "CALB"):
        for x in cols["pads"].get(net, []):
            column(x, pad_y, level[net])
            via1(x, level[net])
            ends.setdefault(net, []).append(x)
        for x in cols["lines"].get(net, []):
            via1(x, level[net])
            ends.setdefault(net, []).append(x)
        track(level[net], min(ends[net]), max(ends[net]))
    for net in ("CALN", "CALM"):
        stack(cols["lines"][net][0], level[net], "h")
    label("MODE", "Metal2", ends["MODE"][0], level["MODE"])
    cal = cols["pads"]["CAL"][0]
    box("Metal1", cal - 0.12, n_edge + 0.18, cal + 0.12, n_edge + 0.57)
    label("CAL", "Metal1", cal, pad_y)
    ptap(x0 - 0.2, y, xs[-1] + 0.15)
    ntap(x0 - 0.2, tap, xs[-1] + 0.35)
    box("pSD", x0 - 0.18, p_edge - 0.30, xs[-1] + 0.33, p_edge + SIZE["xnap1"][0] + 0.3)
    box("NWell", x0 - 0.45, p_edge - 0.31, xs[-1] + 0.6, tap + 0.84)
    return {"level": level, "lines": cols["lines"], "pads": cols["pads"], "x1": xs[-1] + 0.6,
            "top": tap + 0.84, "tap": tap, "ptap": y + 0.25, "pad_y": pad_y}


# ============================================================================
# Input loads
# ============================================================================

# The two cap_cmim side by side about an axis, both unturned, their Metal5
# enclosures meeting in one VSS sheet. Each top plate leaves upward on a
# TopMetal1 tab to a Metal5 island past the sheet, where Metal4 rises to
# the lane level and jogs to the lane; the two routes mirror each other.
CAP_W, CAP_L, _ = SIZE["xcgp"]
CAP_GAP    = 1.80        # MIM to MIM
CAP_RIM    = 0.60        # Metal5 beyond the MIM
CAP_INSET  = 0.36        # the PCell's TopMetal1 inside the MIM, at this size
CAP_TAB    = 1.64        # TopMetal1 width and space
ISLAND_GAP = 0.30        # sheet to island, Metal5
ISLAND     = 0.62        # TopVia1 and its Metal5 enclosure
VSS_DROP   = 0.50        # from the axis, clear of the DAC track's Via1s


def via3(x, y):
    box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    box("Metal4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def via4(x, y):
    box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def input_caps(axis, y_top, lanes, y_lane, y_vss):
    for net, side in (("GN", -1), ("GP", 1)):
        x0 = axis - CAP_GAP / 2 - CAP_W if side < 0 else axis + CAP_GAP / 2
        pcell("cmim", pya.Trans(nm(x0), nm(y_top - CAP_L)), w=um_text(CAP_W), l=um_text(CAP_L))

        # tab flush with the plate's inner edge, so that the two tabs keep TopMetal1 space
        x_tab = axis + side * (CAP_GAP / 2 + CAP_INSET + CAP_TAB / 2)
        y_via = y_top + CAP_RIM + ISLAND_GAP + ISLAND / 2
        box("TopMetal1", x_tab - CAP_TAB / 2, y_top - 1.0, x_tab + CAP_TAB / 2, y_via + 0.21 + 0.42)
        box("TopVia1", x_tab - 0.21, y_via - 0.21, x_tab + 0.21, y_via + 0.21)
        box("Metal5", x_tab - ISLAND / 2, y_via - ISLAND / 2, x_tab + ISLAND / 2, y_via + ISLAND / 2)
        via4(x_tab, y_via)

        # Metal4 up to the lane level, across to the lane
        x_lane = lanes[net]
        box("Metal4", x_tab - 0.11, y_via, x_tab + 0.11, y_lane + 0.145)
        box("Metal4", x_tab + side * 0.11, y_lane - 0.145, x_lane - side * 0.145, y_lane + 0.145)
        box("Via3", x_lane - 0.095, y_lane - 0.095, x_lane + 0.095, y_lane + 0.095)

    # VSS sheet down to the DAC's VSS track, once each side of the axis
    for x in (axis - VSS_DROP, axis + VSS_DROP):
        via2(x, y_vss)
        via3(x, y_vss)
        via4(x, y_vss)


# ============================================================================
# Assembly
# ============================================================================

# From the bottom: the DAC, the load band, two NMOS rows about one ptap,
# then the replica pair, select gates, PMOS mirror and latch, with the
# preamplifier pair under the latch core and over the loads' outputs. The
# input loads lie over the DAC's right half.
dac_parts = dac(0.3, 0.0)
y_dac = dac_parts["y"]
x_right = dac_parts["right"]

y_load = y_dac["ntap"] + 0.6 + 0.25 + 0.70
xc = x_right - 4.2
load_heads = loads(xc - R_L - 0.28, y_load)
y_load_top = y_load + 5 * R_PITCH + R_W + 0.20

tap_nmos = y_load_top + 0.40 + 3.78
row_a_levels = {"RB": tap_nmos - 0.85, "VBC": tap_nmos - 0.85}
row_a = nmos_row(1.0, tap_nmos, False, [("xn2", ["RA", "VSS", "RB"], "RA"), ("xnu", ["RB", "VSS"], "RB"),
                                      ("xnum", ["VSS", "VBC"], "RB")], row_a_levels)
switch_gates = {"CALB": tap_nmos + 4.70, "CALN": tap_nmos + 5.15, "CALM": tap_nmos + 5.60}
row_b_levels = {net: tap_nmos + 0.90 for net in ("RB", "MN", "VBU", "VBC", "GN")} | {"MP": tap_nmos + 1.35,
                                                                                  "GP": tap_nmos + 1.35}
row_b = nmos_row(1.0, tap_nmos, True, [("xn2m", ["RB", "VSS", "RA"], "RA"),
                                     ("xblp", ["MN", "VSS", "MP", "VSS", "MN"], "NB"), ("xnb", ["NB", "VSS"], "NB"),
                                     ("xnumc", ["VBU", "VBC"], "RT"), ("xse", ["VBL", "GN"], ["CALM"]),
                                     ("xsa", ["VTH", "GN", "VCAL", "GP", "INP", "GP"],
                                      ["CALB", "CALN", "CALN", "CALB", "CALM"])],
                 row_b_levels, switch_gates)
ptap(0.8, tap_nmos, max(row_a["x1"], row_b["x1"]) + 0.2)

pre = pair_block(xc - pair_width("xmp") / 2, y_load_top + 0.50, "xmp", ("OUTP", "OUTN"), ("GN", "GP"))
lat = latch(xc, pre["box"][3] + 0.30)
rep = pair_block(0.6, switch_gates["CALM"] + 0.35, "xra", ("RA", "RB"), ("DVP", "DVN"))
sel = select_gates(rep["box"][2] + 1.80 + 0.45, switch_gates["CALM"] + 1.15)
mir_levels = {"TAIL": switch_gates["CALM"] + 1.70, "NB": switch_gates["CALM"] + 1.35, "RT": switch_gates["CALM"] + 0.80}
mir = mirror_row(sel["x1"] + 0.25, switch_gates["CALM"] + 2.15, mir_levels)
box("NWell", mir["box"][2] - 0.5, lat["core"]["p_edge"] - 0.31, lat["x0"] + 0.5, mir["box"][3])

# ============================================================================
# Wiring between the blocks
# ============================================================================

# Metal3 lanes at the left edge: MP, MN, VSS, CAL; at the right edge VDD, VSS
LANE = {"MP": 0.60, "MN": 1.05, "VSS": 1.50, "CAL": 2.00, "VDD_R": x_right - 0.32, "VSS_R": x_right - 0.92}
load_y = {k: y_load + k * R_PITCH + R_W / 2 for k in range(len(LOADS))}
left_head, right_head = load_heads["VSS"][0][0], xc


# supplies: DAC ties and tracks, load dummies and lower halves, the NMOS
# rows' ptap, select ptap, latch taps, the ntaps of the upper PMOS
track(y_dac["VSS"], LANE["VSS"], LANE["VSS_R"])
via2(LANE["VSS"], y_dac["VSS"])
via2(LANE["VSS_R"], y_dac["VSS"])
for k in (0, len(LOADS) - 1):
    box("Metal1", left_head, load_y[k] - 0.08, LANE["VSS"] + 0.08, load_y[k] + 0.08)
    stack(LANE["VSS"], load_y[k])
box("Metal1", right_head - 0.15, load_y[3] - 0.08, right_head + 0.15, load_y[5] + 0.08)
for k in (0, 4):
    box("Metal1", right_head, load_y[k] - 0.08, LANE["VSS_R"] + 0.08, load_y[k] + 0.08)
    stack(LANE["VSS_R"], load_y[k])
stack(LANE["VSS"], tap_nmos + 0.25)
lane(LANE["VSS"], y_dac["VSS"], tap_nmos + 0.25)
sel_tap = sel["ptap"]
x_sel_tie = sel["pads"]["CAL"][0] + 0.07
stack(x_sel_tie, sel_tap)
stack(x_sel_tie, tap_nmos + 0.25)
lane(x_sel_tie, tap_nmos + 0.25, sel_tap)
latch_tap = lat["core"]["levels"]["below"] - 0.55
stack(LANE["VSS_R"], latch_tap)
lane(LANE["VSS_R"], y_dac["VSS"], latch_tap)

# VDD: the DAC's two ntaps on the right; the upper ntaps from the DAC's
# top one on the left, the latch's through its core's outer supply strips,
# so that no VDD lane runs beside the X2 lane
for y in (0.3, y_dac["ntap"] + 0.3):
    stack(LANE["VDD_R"], y)
lane(LANE["VDD_R"], 0.3, y_dac["ntap"] + 0.3)
vdd_x = rep["box"][2] + 0.60
vdd_top = sel["tap"] + 0.3
stack(vdd_x, y_dac["ntap"] + 0.3)
via2(vdd_x, vdd_top)
via1(sel["pads"]["CAL"][0], vdd_top)
track(vdd_top, vdd_x, sel["pads"]["CAL"][0])
lane(vdd_x, y_dac["ntap"] + 0.3, vdd_top)
vdd_y = mir["tap"] + 0.3
box("Metal1", sel["lines"]["CALM"][0] + 1.45, vdd_y - 0.18, mir["box"][0] + 0.6, vdd_y + 0.18)
core_vdd = [lat["core"]["x0"] + 0.15, lat["core"]["x1"] - 0.15]
for x in [mir["box"][2] - 0.6] + core_vdd:
    via1(x, vdd_y)
track(vdd_y, mir["box"][2] - 0.6, core_vdd[1])
label("VDD", "Metal1", LANE["VDD_R"], 0.3)
label("VSS", "Metal1", LANE["VSS"], tap_nmos + 0.25)

# MP and MN: DAC tracks, load middles, bleed sinks
track(y_dac["MP"], LANE["MP"], max(dac_parts["MP"]))
track(y_dac["MN"], LANE["MN"], max(dac_parts["MN"]))
via2(LANE["MP"], y_dac["MP"])
via2(LANE["MN"], y_dac["MN"])
for net, ks in (("MP", (1, 4)), ("MN", (2, 3))):
    for k in ks:
        box("Metal1", left_head, load_y[k] - 0.23, LANE[net] + 0.105, load_y[k] + 0.23)
        stack(LANE[net], load_y[k])
    lane(LANE[net], y_dac[net], load_y[ks[-1]])
bleed_mn, bleed_mp = row_b["pins"]["MN"], row_b["pins"]["MP"]
for net, k, x_up in (("MN", 3, (bleed_mn[0] + bleed_mn[-1]) / 2 - 0.45), ("MP", 4, bleed_mp[0] + 0.45)):
    level = row_b_levels[net]
    track(load_y[k], LANE[net], x_up)
    via2(x_up, load_y[k])
    via2(x_up, level)
    lane(x_up, load_y[k], level)
    track(level, min(row_b["pins"][net] + [x_up]), max(row_b["pins"][net] + [x_up]))

# OUTP and OUTN: load tops, pair drains, latch inputs
for net, k in (("OUTP", 1), ("OUTN", 2)):
    x_lane = pre["lanes"][net]
    via1(right_head, load_y[k], "h")
    track(load_y[k], right_head, x_lane)
    via2(x_lane, load_y[k])
    lane(x_lane, load_y[k], lat["core"]["levels"]["INN"])

# pair tails and wells
for block, net in ((pre, "TAIL"), (rep, "RT")):
    x_mid = (block["box"][0] + block["box"][2]) / 2
    for tap in block["taps"]:
        stack(x_mid, tap + 0.3)
    lane(x_mid, block["taps"][0] + 0.3, block["taps"][1] + 0.3)
tail_y = mir_levels["TAIL"]
tail_x = pre["box"][0] + 0.6
box("Metal1", tail_x - 0.105, pre["taps"][1] + 0.3, tail_x + 0.105, tail_y + 0.145)
via1(tail_x, tail_y)
track(tail_y, min(mir["pins"]["TAIL"]), tail_x)
rt_y = mir_levels["RT"]
rt_x = rep["box"][2] - 0.6
box("Metal1", rt_x - 0.105, rep["taps"][0] + 0.3, rt_x + 0.105, rt_y + 0.145)
via1(rt_x, rt_y)
rt_down = row_b["bars"]["RT"][0]
track(rt_y, rt_x, rt_down)
via2(rt_down, rt_y)
stack(rt_down, row_b["bar_y"])
lane(rt_down, row_b["bar_y"], rt_y)

# NB: bleed reference drain down to the sinks' bar
nb_x = mir["pins"]["NB"][0]
stack(nb_x, mir_levels["NB"])
bar_x = row_b["bars"]["NB"][0]
box("Metal1", nb_x - 0.105, row_b["bar_y"] - 0.13, bar_x, row_b["bar_y"] + 0.13)
stack(nb_x, row_b["bar_y"])
lane(nb_x, row_b["bar_y"], mir_levels["NB"])

# replica drains and the DAC mirror
ra_x, rb_x = rep["lanes"]["RA"], rep["lanes"]["RB"]
for y in (row_b["bar_y"], row_a["bar_y"]):
    stack(ra_x, y)
lane(ra_x, row_a["bar_y"], rep["levels"][-1])
for y, pins in ((row_b_levels["RB"], row_b["pins"]["RB"]), (row_a_levels["RB"], row_a["pins"]["RB"])):
    track(y, rb_x, max(pins))
    via2(rb_x, y)
lane(rb_x, row_a_levels["RB"], rep["levels"][-1])
vbc_x = row_b["pins"]["VBC"][0]
track(row_a_levels["VBC"], min(row_a["pins"]["VBC"]), vbc_x)
via2(vbc_x, row_a_levels["VBC"])
via2(vbc_x, row_b_levels["VBC"])
lane(vbc_x, row_a_levels["VBC"], row_b_levels["VBC"])
vbu_x = row_b["pins"]["VBU"][0]
via2(vbu_x, row_b_levels["VBU"])
via2(vbu_x, y_dac["VBU"])
lane(vbu_x, y_dac["VBU"], row_b_levels["VBU"])
for net in ("DVP", "DVN"):
    lane(rep["lanes"][net], rep["gate_y"] - 0.2, rep["gate_y"] + 0.2)
    label(net, "Metal3", rep["lanes"][net], rep["gate_y"])

# input switches to the pair gates, under the pair's lower row
switch_lanes = {}
for net, y in (("GN", row_a_levels["RB"]), ("GP", row_a_levels["RB"] + 0.45)):
    pins = row_b["pins"][net]
    x_sw = (min(pins) + max(pins)) / 2
    switch_lanes[net] = (x_sw, y, row_b_levels[net])
    via2(x_sw, row_b_levels[net])
    via2(x_sw, y)
    lane(x_sw, y, row_b_levels[net])
    track(y, x_sw, pre["lanes"][net])
    via2(pre["lanes"][net], y)
    lane(pre["lanes"][net], y, pre["gate_y"])
for net, x, y in row_b["strips"]:
    if net in ("INP", "VTH", "VCAL", "VBL"):
        label(net, "Metal1", x, y)

# input loads over the DAC, on the switch lanes where both lanes run
cap_axis = on_grid((switch_lanes["GN"][0] + switch_lanes["GP"][0]) / 2)
cap_level = on_grid((max(low for _, low, _ in switch_lanes.values()) +
                     min(high for _, _, high in switch_lanes.values())) / 2)
input_caps(cap_axis, y_dac["ntap"], {net: lane[0] for net, lane in switch_lanes.items()}, cap_level, y_dac["VSS"])

# select gates to the switch gates
for net in ("CALB", "CALN", "CALM"):
    heads = row_b["heads"][net]
    if net == "CALB":
        x_up = sel["pads"]["MODE"][1]
        via2(x_up, sel["level"]["CALB"])
    else:
        x_up = sel["lines"][net][0]
    via2(x_up, switch_gates[net])
    lane(x_up, switch_gates[net], sel["level"][net])
    track(switch_gates[net], x_up, max(heads))

# CAL: select gates and the half-step driver
cal_x, cal_y = dac_parts["cal"]
via1(cal_x, cal_y)
track(cal_y, cal_x, LANE["CAL"])
via2(LANE["CAL"], cal_y)
sel_cal = sel["pads"]["CAL"][0]
cal_top = sel["pad_y"]
via1(sel_cal, cal_top)
track(cal_top, LANE["CAL"], sel_cal)
via2(LANE["CAL"], cal_top)
lane(LANE["CAL"], cal_y, cal_top)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
