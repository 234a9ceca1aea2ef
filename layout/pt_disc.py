# ============================================================================
# pt_disc.py   discriminator core layout from the kit's PCells
# ============================================================================

import math
import os

import pya

# ============================================================================
# Device sizes (w um, l um, fingers), as in the cell files
# ============================================================================

SIZE = {
    # input switches, select gates (each NOR device as xnan1 or xnap1)
    "xcin":  (0.5,  0.13, 1),
    "xcip":  (1.0,  0.13, 1),
    "xmdn":  (0.5,  0.13, 1),
    "xmdp":  (1.0,  0.13, 1),
    "xnan1": (0.5,  0.13, 1),
    "xnap1": (2.0,  0.13, 1),
    "xsa":   (4.0,  0.13, 2),
    # preamplifier
    "xmb":   (10.0, 1.0,  2),
    "xmt":   (40.0, 1.0,  8),
    "xmp":   (20.0, 0.5,  4),
    "xln":   (2.0,  3.0,  1),
    "xmbr":  (10.0, 1.0,  2),
    "xnb":   (5.0,  4.0,  5),
    "xbln":  (8.0,  4.0,  8),
    # latch (xmtl is its tail xmt)
    "xckn":  (1.0,  0.13, 1),
    "xckp":  (2.0,  0.13, 1),
    "xmtl":  (4.0,  0.13, 2),
    "xm1":   (2.0,  0.13, 1),
    "xm5":   (1.0,  0.13, 1),
    "xr1":   (0.5,  0.13, 1),
    "xsn":   (0.3,  0.13, 1),
    "xsp":   (1.5,  0.13, 1),
    "xq1":   (0.6,  0.13, 1),
    "xq3":   (0.6,  0.13, 1),
    "xo1n":  (1.0,  0.13, 1),
    "xo1p":  (2.0,  0.13, 1),
    # trim DAC; a bit cell of n units is drawn as n units
    "xrt":   (40.0, 1.0,  8),
    "xra":   (20.0, 0.5,  4),
    "xn2":   (8.0,  10.0, 4),
    "xnu":   (3.0,  10.0, 2),
    "xnumc": (2.0,  1.0,  1),
    "xsrc":  (0.5,  10.0, 1),
    "xswp":  (0.5,  0.13, 1),
    "xi1n":  (0.3,  0.13, 1),
    "xi1p":  (0.6,  0.13, 1),
}

# ============================================================================
# Layers and output
# ============================================================================

LAYER = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "pSD":     (14, 0),
    "Metal1":  (8, 0),
    "Via1":    (19, 0),
    "Metal2":  (10, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "NWell":   (31, 0),
}
GRID         = 0.005
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25

OUTPUT = os.environ.get("PT_DISC_GDS", "build/gds/pt_disc.gds")

LIBRARY = pya.Library.library_by_name("SG13_dev")
if LIBRARY is None:
    raise SystemExit("pt_disc.py: library SG13_dev not found; set KLAYOUT_PATH to the kit's klayout folder")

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


def pcell(name, x, y, mirror=False, **params):
    variant = layout.add_pcell_variant(LIBRARY, LIBRARY.layout().pcell_id(name), params)
    trans = pya.Trans(pya.Trans.M0, nm(x), nm(y)) if mirror else pya.Trans(nm(x), nm(y))
    top.insert(pya.CellInstArray(variant, trans))


def on_grid(value, rounding=round):
    return rounding(round(value / GRID, 6)) * GRID


def um_text(value):
    return f"{value:g}u"


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.145, y - 0.11, x + 0.145, y + 0.11)
    box("Metal3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


def stack(x, y):
    via1(x, y)
    box("Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    via2(x, y)


def track(y, x1, x2, layer="Metal2"):
    half = 0.11 if layer == "Metal2" else 0.10
    box(layer, x1, y - half, x2, y + half)


def lane(x, y1, y2):
    box("Metal3", x - 0.10, y1, x + 0.10, y2)


LANES = {}


# Metal3 lanes by net and x, drawn last over all their points
def reach(net, x, y):
    LANES.setdefault((net, round(x, 3)), []).append(y)


def drop(net, x, y):
    via2(x, y)
    reach(net, x, y)


def draw_lanes():
    for (net, x), ys in LANES.items():
        if len(ys) > 1:
            lane(x, min(ys) - 0.145, max(ys) + 0.145)


# Metal2 track joining strips, gate contacts and lanes; a strip of through
# leaves its device on the gate side. A contact closer than a via pitch to
# another one shares its via over a Metal1 bridge.
def wire(net, y, strips=(), gates=(), lanes=(), through=()):
    xs, vias = list(lanes), []

    def via_at(x):
        near = [v for v in vias if abs(v - x) < 0.41]
        if near:
            box("Metal1", min(x, near[0]) - 0.08, y - 0.145, max(x, near[0]) + 0.08, y + 0.145)
        else:
            via1(x, y)
            vias.append(x)
        xs.append(x)

    for mos, i in strips:
        strip_to(mos, i, y, via=False)
        via_at(mos.strips[i])
    for mos, i in through:
        x = mos.strips[i]
        box("Metal1", x - 0.08, mos.gate_edge, x + 0.08, y)
        via_at(x)
    for mos, x in gates:
        box("Metal1", x - 0.08, mos.gy(0.33), x + 0.08, y)
        via_at(x)
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    grow = max(0.0, 0.35 - (x2 - x1) / 2)
    track(y, on_grid(x1 - grow, math.floor), on_grid(x2 + grow, math.ceil))
    for x in lanes:
        drop(net, x, y)


def ntap(x, y, width, height=1.0):
    pcell("ntap1", x, y, w=um_text(width), l=um_text(height))
    box("Metal1", x + 0.2, y + 0.08, x + width - 0.2, y + height - 0.08)


def ptap(x, y, width, height=1.0):
    pcell("ptap1", x, y, w=um_text(width), l=um_text(height))
    box("Metal1", x + 0.2, y + 0.08, x + width - 0.2, y + height - 0.08)


def label(name, layer, x, y):
    number = LAYER[layer][0]
    index = layout.layer(number, PIN_PURPOSE)
    top.shapes(index).insert(pya.Box(nm(x - 0.08), nm(y - 0.08), nm(x + 0.08), nm(y + 0.08)))
    index = layout.layer(number, TEXT_PURPOSE)
    top.shapes(index).insert(pya.Text(name, pya.Trans(nm(x), nm(y))))


# ============================================================================
# MOS device and its connections
# ============================================================================

DIFF_PITCH = 0.38      # contact strip plus spacing, added to l
STRIP_EDGE = 0.15      # strip centre from the active's side


# One PCell placed by its active's lower-left corner. A mirrored device has
# its gate side below the active, so two rows can share trunks or a tap.
class Mos:

    def __init__(self, kind, x, y, w, l, ng=1, mirror=False):
        self.finger = w / ng
        pitch = l + DIFF_PITCH
        self.strips = [x + STRIP_EDGE + i * pitch for i in range(ng + 1)]
        self.gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + l) for i in range(ng)]
        self.x0, self.x1 = x, x + ng * pitch + 0.30
        self.y0, self.y1 = y, y + self.finger
        self.side = -1 if mirror else 1
        self.gate_edge = self.y0 if mirror else self.y1
        self.strip_edge = self.y1 if mirror else self.y0
        self.centre = y + self.finger / 2
        pcell("pmos" if kind == "p" else "nmos", x, y + self.finger if mirror else y, mirror,
              w=um_text(w), l=um_text(l), ng=str(ng))

    def gy(self, offset):
        return self.gate_edge + self.side * offset

    def sy(self, offset):
        return self.strip_edge - self.side * offset


# a cell file's device, or one of its equal parallel parts
def device(kind, x, y, name, split=1, mirror=False):
    w, l, ng = SIZE[name]
    return Mos(kind, x, y, w / split, l, max(ng // split, 1), mirror)


def active_width(name, split=1):
    w, l, ng = SIZE[name]
    return max(ng // split, 1) * (l + DIFF_PITCH) + 0.30


def near_drain(mos, gate=0):
    return mos.gates[gate][1] - 0.20


def gate_bar(mos, gates=None, contacts=None):
    gates = range(len(mos.gates)) if gates is None else gates
    spans = [mos.gates[i] for i in gates]
    contacts = contacts or [(a + b) / 2 for a, b in spans]
    x1 = min(min(a for a, _ in spans), min(contacts) - 0.15)
    x2 = max(max(b for _, b in spans), max(contacts) + 0.15)
    box("GatPoly", x1, mos.gy(0.10), x2, mos.gy(0.48))
    for x in contacts:
        box("Cont", x - 0.08, mos.gy(0.25), x + 0.08, mos.gy(0.41))
    box("Metal1", min(contacts) - 0.08, mos.gy(0.20), max(contacts) + 0.08, mos.gy(0.46))
    return contacts


def strip_to(mos, i, y, via=True):
    x = mos.strips[i]
    if not mos.y0 <= y <= mos.y1:
        box("Metal1", x - 0.08, mos.strip_edge, x + 0.08, y)
    if via:
        via1(x, y)


# diode connection on the gate side
def strip_to_gate(mos, i, contact):
    x = mos.strips[i]
    box("Metal1", min(x, contact) - 0.08, mos.gate_edge - mos.side * 0.05, max(x, contact) + 0.08, mos.gy(0.46))


def tie_dummy(mos, tap_y):
    gate_bar(mos)
    box("Metal1", mos.x0 + 0.07, mos.gate_edge - mos.side * 0.05, mos.x1 - 0.07, mos.gy(0.46))
    for i in range(len(mos.strips)):
        strip_to(mos, i, tap_y, via=False)


# ============================================================================
# Trim DAC: source row, switch row with its drivers
# ============================================================================

# Units of the source row, left to right: R reference, 4..1 bit cells in two
# mirrored groups, 0 at the centre, H half-step unit, D dummy. Each switched
# unit sits under its own switch unit, so the C nets are short stubs; the
# bit's trunk only joins its units.
HALF_ROW = "44444444" "3333" "22" "1"
SWITCHED = list(HALF_ROW + "0" + HALF_ROW[::-1]) + ["H"]
SOURCE_ROW = ["D"] + ["R"] * 8 + SWITCHED + ["R"] * 8 + ["D"]

SRC_W, SRC_L, _ = SIZE["xsrc"]
SW_W, SW_L, _ = SIZE["xswp"]
DRV_N, DRV_L, _ = SIZE["xi1n"]
DRV_P, _, _ = SIZE["xi1p"]

COLUMN     = SRC_L + DIFF_PITCH + 0.80      # pitch of the lanes above the DAC
UNIT_PITCH = 1.55                    # switch units in their row, and their sources
SRC_X      = 0.41                    # source active from its switch unit's left side
SRC_GAP    = 0.60                    # ntap to source active
JOIN_VIA   = (0.28, 1.04)            # SB and ST vias from a unit's left side
TRUNK_STEP = 0.45
JOINED     = ["4", "3", "2", "1"]    # bits of more than one unit
C_LAYER    = {"4": "Metal2", "3": "Metal3", "2": "Metal2", "1": "Metal3"}
C_STEP     = 0.60                    # C trunks, alternating layers
SELECTS    = ["TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "CAL"]
GATE_NETS  = ["MODE", "MODEB", "CALB"]   # on TRIM levels right of the units
SEL_FIRST  = 1.40                    # driver NMOS gate edge to the first select trunk
C_FIRST    = 1.45                    # strip edge to the first C trunk, 1 um clear of OUTP
JOIN_FIRST = 2.16                    # gate edge to the first join track, 1.5 um clear of OUTN
OUT_LANE   = {"OUTP": 42.905, "OUTN": 46.035}   # on the latch input gates


def select_net(kind):
    return "CAL" if kind == "H" else f"TRIM{kind}"


# switch row parts from its strip edge up
def switch_rows(strip_edge):
    y = {"OUTP": strip_edge - 0.45, "VSSH": strip_edge - 1.35}
    for i, kind in enumerate(reversed(JOINED)):
        y["C" + kind] = strip_edge - C_FIRST - C_STEP * i
    y["gate"] = strip_edge + SW_W
    y["OUTN"] = y["gate"] + 0.66
    for i, kind in enumerate(JOINED):
        y["SB" + kind] = y["gate"] + JOIN_FIRST + 2 * TRUNK_STEP * i
        y["ST" + kind] = y["SB" + kind] + TRUNK_STEP
    for kind in ("0", "H"):
        y["SB" + kind], y["ST" + kind] = y["SB1"], y["ST1"]
    y["drv_n"] = y["ST" + JOINED[-1]] + 0.38
    y["drv_ng"] = y["drv_n"] + DRV_N
    for i, net in enumerate(SELECTS):
        y[net] = y["drv_ng"] + SEL_FIRST + TRUNK_STEP * i
    y["drv_pg"] = y[SELECTS[-1]] + 0.60
    y["ntap"] = y["drv_pg"] + max(DRV_P, SIZE["xcip"][0], SIZE["xmdp"][0], SIZE["xnap1"][0]) + 0.35 + 0.5
    for net, level in zip(GATE_NETS, SELECTS):
        y[net] = y[level]
    y["vss_drv"] = y["drv_n"] + DRV_N / 2
    return y


# One switch unit: a two-finger PCell with its gates kept apart is the pair
# (strips OUTP, C, OUTN and gates SB, ST), and above it its driver SEL -> SB
# -> ST of two inverters sharing their supply strips, the driver gates
# joined in poly and contacted beside the output lines. SB and ST of every
# unit of a bit meet on the bit's tracks in the join bands. OUTP and C leave
# the pair downwards, OUTN upwards past the gate contacts, so the two output
# tracks lie on either side of the pair. The half-step unit takes VSS and
# OUTP where the others take OUTP and OUTN, all downwards.
def switch_unit(x0, y, kind):
    pair = Mos("n", x0, y["gate"] - SW_W, 2 * SW_W, SW_L, 2)
    pads = [gate_bar(pair, [g], contacts=[x0 + x])[0] for g, x in ((0, 0.20), (1, 0.80))]
    left, right = ("VSSH", "OUTP") if kind == "H" else ("OUTP", "OUTN")
    strip_to(pair, 0, y[left])
    strip_to(pair, 1, y["src"], via=False)
    if kind in JOINED:
        (via1 if C_LAYER[kind] == "Metal2" else stack)(pair.strips[1], y["C" + kind])
    if kind == "H":
        strip_to(pair, 2, y[right])
    else:
        box("Metal1", pair.strips[2] - 0.08, pair.gate_edge, pair.strips[2] + 0.08, y[right])
        via1(pair.strips[2], y[right])

    nmos = Mos("n", x0, y["drv_n"], 2 * DRV_N, DRV_L, 2)
    pmos = Mos("p", x0, y["drv_pg"], 2 * DRV_P, DRV_L, 2, mirror=True)
    joins = (((0.07, 0.485), pads[0], 0, "SB", JOIN_VIA[0]), ((0.72, 1.25), pads[1], 2, "ST", JOIN_VIA[1]))
    for (a, b), pad, strip, net, via in joins:
        level = y[net + kind]
        box("Metal1", pad - 0.08, pair.gy(0.33), pad + 0.08, level + 0.15)
        box("Metal1", x0 + a, level - 0.15, x0 + b, level + 0.15)
        box("Metal1", nmos.strips[strip] - 0.08, level - 0.13, nmos.strips[strip] + 0.08, y["drv_pg"])
        if kind in JOINED:
            via1(x0 + via, level)
    via1(nmos.strips[1], nmos.centre)
    box("Metal1", x0 + 0.53, y["drv_n"] - 0.03, x0 + 0.79, y["drv_ng"] + 0.07)
    strip_to(pmos, 1, y["ntap"], via=False)

    def at(offset):
        return y["drv_ng"] + offset

    for a, b in nmos.gates:
        box("GatPoly", a, y["drv_ng"], b, y["drv_pg"])
    box("GatPoly", x0 + 0.65, at(0.23), x0 + 0.98, at(0.53))
    box("Cont", x0 + 0.72, at(0.30), x0 + 0.88, at(0.46))
    box("Metal1", x0 + 0.07, at(0.25), x0 + 0.88, at(0.51))
    box("GatPoly", x0 + 0.34, at(0.75), x0 + 0.64, at(1.05))
    box("Cont", x0 + 0.41, at(0.82), x0 + 0.57, at(0.98))
    box("Metal1", x0 + 0.41, at(0.77), x0 + 0.62, y[select_net(kind)])
    via1(x0 + 0.515, y[select_net(kind)])


# Gates of the switch selects, in the driver rows right of the units: an
# input contact left of each gate column, its stub up to the input's track.
def gate_input(y, contact, gate, level):
    at = y["drv_ng"]
    box("GatPoly", min(gate[0], contact - 0.15), at + 0.75, max(gate[1], contact + 0.15), at + 1.05)
    box("Cont", contact - 0.08, at + 0.82, contact + 0.08, at + 0.98)
    box("Metal1", contact - 0.105, at + 0.77, contact + 0.105, level)
    via1(contact, level)


def inverter(x0, y, names, net):
    w_n, w_p = SIZE[names[0]][0], SIZE[names[1]][0]
    nmos = Mos("n", x0, y["drv_ng"] - w_n, w_n, DRV_L, 1)
    pmos = Mos("p", x0, y["drv_pg"], w_p, DRV_L, 1, mirror=True)
    for a, b in nmos.gates:
        box("GatPoly", a, y["drv_ng"], b, y["drv_pg"])
    gate_input(y, x0 + 0.20, nmos.gates[0], y[net])
    via1(nmos.strips[0], y["vss_drv"])
    strip_to(pmos, 0, y["ntap"], via=False)
    box("Metal1", nmos.strips[1] - 0.08, y["drv_ng"], nmos.strips[1] + 0.08, y["drv_pg"])
    return x0 + 0.20, nmos.strips[1]


# NOR of CALB and MODE or MODEB. The NMOS pair has the output on both outer
# strips, joined below it, so that the output line meets the drain of the
# PMOS series pair straight above.
def nor_gate(x0, y, select):
    w_n, w_p = SIZE["xnan1"][0], SIZE["xnap1"][0]
    nmos = Mos("n", x0, y["drv_ng"] - w_n, 2 * w_n, DRV_L, 2)
    pmos = Mos("p", x0, y["drv_pg"], 2 * w_p, DRV_L, 2, mirror=True)
    for a, b in nmos.gates:
        box("GatPoly", a, y["drv_ng"], b, y["drv_pg"])
    gate_input(y, x0 + 0.20, nmos.gates[0], y[select])
    gate_input(y, x0 + 0.80, nmos.gates[1], y["CALB"])
    via1(nmos.strips[1], y["vss_drv"])
    strip_to(pmos, 0, y["ntap"], via=False)
    low, out = nmos.y0 - 0.40, nmos.strips[2]
    for x in (nmos.strips[0], out):
        box("Metal1", x - 0.08, low, x + 0.08, nmos.y0)
    box("Metal1", nmos.strips[0] - 0.08, low, out + 0.08, low + 0.16)
    box("Metal1", out - 0.08, y["drv_ng"], out + 0.08, y["drv_pg"])
    return (x0 + 0.20, x0 + 0.80), out


# CAL and MODE inverters, NOR gates of CALN and CALM on their lanes, and the
# gates' input tracks
def select_gates(xa, y):
    pitch = DRV_L + DIFF_PITCH
    out_y = y["drv_ng"] + 0.38
    _, calb = inverter(xa + 7 * COLUMN + 5.0 - (STRIP_EDGE + pitch), y, ("xcin", "xcip"), "CAL")
    mode, modeb = inverter(xa + 6 * COLUMN + 4.0, y, ("xmdn", "xmdp"), "MODE")
    inputs = {"MODE": [mode], "MODEB": [modeb], "CALB": [calb]}
    via1(modeb, y["MODEB"])
    via1(calb, y["CALB"])
    stack(calb, out_y)
    reach("CALBT", calb, out_y)
    for net, select, lane_x in (("CALN", "MODE", 6 * COLUMN + 6.75), ("CALM", "MODEB", 6 * COLUMN + 8.75)):
        contacts, out = nor_gate(xa + lane_x - (STRIP_EDGE + 2 * pitch), y, select)
        inputs[select].append(contacts[0])
        inputs["CALB"].append(contacts[1])
        stack(out, out_y)
        reach(net, out, out_y)
    for net, xs in inputs.items():
        track(y[net], min(xs) - 0.145, max(xs) + 0.145)
    label("MODE", "Metal2", mode, y["MODE"])


# One source unit turned upright under its switch unit: VDD strip at the
# bottom, C strip at the top, the gate contacted on the right at mid-height.
# A reference unit ties its C strip to the gate, a dummy every terminal.
def source_unit(x, y, kind, vbu_y):
    variant = layout.add_pcell_variant(LIBRARY, LIBRARY.layout().pcell_id("pmos"),
                                       dict(w=um_text(SRC_W), l=um_text(SRC_L), ng="1"))
    top.insert(pya.CellInstArray(variant, pya.Trans(pya.Trans.R90, nm(x + SRC_W), nm(y))))
    length = SRC_L + DIFF_PITCH + 0.30
    pad = x + SRC_W + 0.28
    box("GatPoly", x + SRC_W, vbu_y - 0.15, pad + 0.15, vbu_y + 0.15)
    box("Cont", pad - 0.08, vbu_y - 0.08, pad + 0.08, vbu_y + 0.08)
    box("Metal1", x, y + 0.07, x + SRC_W, y - SRC_GAP - 0.30)
    if kind == "D":
        box("Metal1", pad - 0.08, y + 0.07, pad + 0.08, y + length - 0.07)
        box("Metal1", x, y + 0.07, pad + 0.08, y + 0.23)
    else:
        via1(pad, vbu_y)
        box("Metal1", pad - 0.105, vbu_y - 0.225, pad + 0.105, vbu_y + 0.225)
    if kind in "DR":
        box("Metal1", pad - 0.08, vbu_y - 0.145, pad + 0.08, y + length - 0.07)
        box("Metal1", x, y + length - 0.23, pad + 0.08, y + length - 0.07)
    return y + length - 0.15


# From the bottom: ntap, source row, the bits' C trunks, OUTP track, the
# switch units with OUTN above them, the join tracks and the drivers.
def dac(xa, y_base):
    x_left, x_right = xa - 0.5, xa + 8 * COLUMN
    centre = xa + 4 * COLUMN - 0.25
    vdd_x, vbu_x, vss_x = xa + 5.0, xa + 7 * COLUMN + 8.0, xa + 7 * COLUMN + 1.0
    x0 = centre - len(SWITCHED) * UNIT_PITCH / 2

    # source row on its ntap
    ntap(x_left, y_base, x_right - x_left)
    y_src = y_base + 1.0 + SRC_GAP
    vbu_y = y_src + (SRC_L + DIFF_PITCH + 0.30) / 2
    first = x0 - SOURCE_ROW.index(SWITCHED[0]) * UNIT_PITCH
    for i, kind in enumerate(SOURCE_ROW):
        src_top = source_unit(first + i * UNIT_PITCH + SRC_X, y_src, kind, vbu_y)
    box("NWell", x_left - 0.3, y_base - 0.3, x_right + 0.3, src_top + 0.6)
    track(vbu_y, first + UNIT_PITCH + SRC_X + SRC_W, vbu_x + 0.145)
    drop("VBU", vbu_x, vbu_y)
    stack(vdd_x, y_base + 0.5)
    reach("VDD", vdd_x, y_base + 0.5)

    # switch units
    y = switch_rows(src_top + 0.5 + C_STEP * (len(JOINED) - 1) + C_FIRST)
    y["src"] = src_top
    units = {}
    for j, kind in enumerate(SWITCHED):
        switch_unit(x0 + j * UNIT_PITCH, y, kind)
        units.setdefault(kind, []).append(x0 + j * UNIT_PITCH)
    for kind in JOINED:
        xs = units[kind]
        track(y["C" + kind], xs[0] + 0.66 - 0.145, xs[-1] + 0.66 + 0.145, C_LAYER[kind])
        track(y["SB" + kind], xs[0] + JOIN_VIA[0] - 0.145, xs[-1] + JOIN_VIA[0] + 0.145)
        track(y["ST" + kind], xs[0] + JOIN_VIA[1] - 0.145, xs[-1] + JOIN_VIA[1] + 0.145)
    x_end = x0 + len(SWITCHED) * UNIT_PITCH
    track(y["OUTP"], x0 + 0.005, x_end - UNIT_PITCH + 1.315)
    track(y["OUTN"], x0 + 1.025, x_end - 2 * UNIT_PITCH + 1.315)
    track(y["VSSH"], x_end - UNIT_PITCH + 0.005, vss_x + 0.145)
    drop("VSS", vss_x, y["VSSH"])

    # drivers' supplies and selects, the select gates
    for net in SELECTS + ["vss_drv"]:
        track(y[net], x_left, x_end if net.startswith("TRIM") else x_right)
    ntap(x_left, y["ntap"] - 0.5, x_right - x_left)
    box("NWell", x_left - 0.3, y["drv_pg"] - 0.4, x_right + 0.3, y["ntap"] + 0.8)
    for net in SELECTS:
        label(net, "Metal2", x_left + 0.5, y[net])
    select_gates(xa, y)

    # supplies and outputs
    for net, x in OUT_LANE.items():
        drop(net, x, y[net])
    drop("VSS", vss_x, y["vss_drv"])
    stack(vdd_x, y["ntap"])
    reach("VDD", vdd_x, y["ntap"])

    # ptap under the sinks
    tap = y["ntap"] + 0.5 + 0.8
    ptap(x_left, tap, x_right - x_left)
    stack(vss_x, tap + 0.5)
    reach("VSS", vss_x, tap + 0.5)
    return {"top": tap + 1.0, "ptap": tap + 0.5, "left": x_left, "right": x_right}


# ============================================================================
# Preamplifier sinks, input switches, DAC mirror
# ============================================================================

SLOT        = 0.50                   # active gap between single-finger devices
SINK_TRACKS = (0.45, 1.65)           # near and far track from a strip edge
SINK_X      = 12.60                  # left dummy of the sink rows

# A row is a dummy, a load, one PCell of the sinks' fingers on shared
# source strips (drains A for OUTN, B for OUTP), the other load and a dummy.
# The second row swaps A and B, so both sinks share one centroid, and takes
# the other net on its near track, so both nets see equal stubs.
SINK_ROWS = [("Ln", "ABAB", "Lp", "OUTP"), ("Lp", "BABA", "Ln", "OUTN")]
SINK_DRAIN = {"A": "OUTN", "B": "OUTP", "Ln": "OUTN", "Lp": "OUTP"}
MIRROR_ROWS = ["DABBADUV", "DBAABDVU"]
MIRROR_PART = {"A": ("xn2", 4), "B": ("xn2", 4), "D": ("xn2", 4), "U": ("xnu", 2), "V": ("xnu", 2)}
# input switches: name, gate, outer strips, middle strip; GN's three mirror GP's
SWITCHES = [("xsa", "CALBT", "INP", "GP"), ("xsf", "CALM", "INP", "GP"), ("xsc", "CALN", "VCAL", "GP"),
            ("xsd", "CALN", "VCAL", "GN"), ("xse", "CALM", "VBL", "GN"), ("xsb", "CALBT", "VTH", "GN")]
# track levels above the switches; VBL and VTH share one, as the two INP switches do
SWITCH_TRACKS = {"INP": 0, "GP": 1, "VCAL": 2, "GN": 3, "VBL": 4, "VTH": 4}


def sinks(x0, y_base, x_right, lanes):
    tap_low = y_base - 0.5
    finger = SIZE["xbln"][0] / SIZE["xbln"][2]
    trunk = {}

    # loads and bleed sinks
    g1 = y_base + SINK_TRACKS[1] + 0.45 + finger
    g2 = g1 + 2.95
    for i, net in enumerate(["NB", "CALN", "CALBT", "RT"]):
        trunk[net] = g1 + 0.80 + TRUNK_STEP * i
    trunk["CALM"] = trunk["RT"]     # left of the cascode, RT on its right
    tap_mid = g2 + 4.81 + 0.5
    pins = {"OUTP": [[], []], "OUTN": [[], []]}
    tracks = [{}, {}]
    nb_gates = []
    w, l, ng = SIZE["xbln"]
    for r, (left, drains, right, near) in enumerate(SINK_ROWS):
        y = g1 - finger if r == 0 else g2
        mirror = r == 1
        tap_y = tap_low if r == 0 else tap_mid
        far = "OUTN" if near == "OUTP" else "OUTP"
        tracks[r] = {near: 0, far: 1}
        x = SINK_X

        dummy = device("n", x, y, "xbln", ng, mirror)
        tie_dummy(dummy, tap_y)
        load = device("n", dummy.x1 + SLOT, y, "xln", 2, mirror)
        strip_to(load, 0, tap_y, via=False)
        strip_to_gate(load, 1, gate_bar(load, contacts=[near_drain(load)])[0])
        pins[SINK_DRAIN[left]][r].append((load, 1))

        sink = Mos("n", load.x1 + SLOT, y, w, l, ng, mirror)
        contacts = gate_bar(sink, contacts=[sink.strips[i] for i in range(2, ng, 2)])
        nb_gates.append((sink, contacts[len(contacts) // 2]))
        for i in range(0, ng + 1, 2):
            strip_to(sink, i, tap_y, via=False)
        for i, kind in zip(range(1, ng, 2), drains):
            pins[SINK_DRAIN[kind]][r].append((sink, i))

        load = device("n", sink.x1 + SLOT, y, "xln", 2, mirror)
        strip_to(load, 1, tap_y, via=False)
        strip_to_gate(load, 0, gate_bar(load, contacts=[load.gates[0][0] + 0.20])[0])
        pins[SINK_DRAIN[right]][r].append((load, 0))
        dummy = device("n", load.x1 + SLOT, y, "xbln", ng, mirror)
        tie_dummy(dummy, tap_y)
        x = dummy.x1 + SLOT

        if r == 0:
            xnb = device("n", x, y, "xnb")
            contacts = gate_bar(xnb, contacts=[near_drain(xnb, g) for g in range(0, 5, 2)])
            for i, contact in zip((1, 3, 5), contacts):
                strip_to_gate(xnb, i, contact)
            for i in (0, 2, 4):
                strip_to(xnb, i, tap_low, via=False)
            nb_gates.append((xnb, contacts[-1]))
    for r in range(2):
        edge = pins["OUTP"][r][0][0].strip_edge
        side = -1 if r == 0 else 1
        for net in ("OUTP", "OUTN"):
            wire(net, edge + side * SINK_TRACKS[tracks[r][net]], strips=pins[net][r], lanes=[lanes[net]])
    wire("NB", trunk["NB"], gates=nb_gates, lanes=[lanes["NB"]])

    # input switches and the VBU cascode, right of C2
    x = x + 1.5
    gates = {"CALN": [], "CALM": [], "CALBT": []}
    switch_pins = {net: [] for net in SWITCH_TRACKS}
    for name, gate, outer, middle in SWITCHES:
        mos = device("n", x, g2, "xsa", mirror=True)
        gates[gate].append((mos, gate_bar(mos)[0]))
        switch_pins[outer] += [(mos, 0), (mos, 2)]
        switch_pins[middle].append((mos, 1))
        x = mos.x1 + 0.68
    for net, level in SWITCH_TRACKS.items():
        y = g2 + 2.45 + TRUNK_STEP * level
        wire(net, y, strips=switch_pins[net], lanes=[lanes[net]] if net in lanes else [])
        if net not in lanes:
            label(net, "Metal2", switch_pins[net][0][0].strips[0], y)
    for net in gates:
        wire(net, trunk[net], gates=gates[net], lanes=[lanes[net]])
    cascode = device("n", lanes["VBU"] - (STRIP_EDGE + SIZE["xnumc"][1] + DIFF_PITCH), g2, "xnumc", mirror=True)
    for i, net in ((0, "VBC"), (1, "VBU")):
        stack(cascode.strips[i], cascode.centre)
        reach(net, cascode.strips[i], cascode.centre)
    wire("RT", trunk["RT"], gates=[(cascode, gate_bar(cascode)[0])], lanes=[lanes["RT"]])
    ptap(x0 - 0.5, tap_mid - 0.5, x_right - x0 + 0.5)
    stack(lanes["VSS"], tap_mid)
    reach("VSS", lanes["VSS"], tap_mid)

    # DAC mirror
    s3 = tap_mid + 0.5 + 1.35
    g3 = s3 + SIZE["xn2"][0] / 4
    g4 = g3 + 1.6
    tap_top = g4 + SIZE["xn2"][0] / 4 + 1.41 + 0.5
    tracks = [{"VBC": s3 - 0.90, "RB": s3 - 0.45}, {"RB": g4 + 2.45, "VBC": g4 + 2.90}]
    gate_pins = {"RA": [], "RB": []}
    for r, row in enumerate(MIRROR_ROWS):
        drains = {"RB": [], "VBC": []}
        tap_y = tap_mid if r == 0 else tap_top
        for c, kind in enumerate(row):
            name, split = MIRROR_PART[kind]
            mos = device("n", x0 + c * COLUMN, s3 if r == 0 else g4, name, split, mirror=r == 1)
            if kind == "D":
                tie_dummy(mos, tap_y)
                continue
            contact = gate_bar(mos, contacts=[near_drain(mos)])[0]
            strip_to(mos, 0, tap_y, via=False)
            gate_pins["RA" if kind in "AB" else "RB"].append((mos, contact))
            if kind in "AU":
                strip_to_gate(mos, 1, contact)
            else:
                drains["RB" if kind == "B" else "VBC"].append((mos, 1))
        for net in ("RB", "VBC"):
            wire(net, tracks[r][net], strips=drains[net], lanes=[lanes[net]])
    for net in ("RA", "RB"):
        wire(net, g3 + 0.80, gates=gate_pins[net], lanes=[lanes[net]])
    ptap(x0 - 0.5, tap_top - 0.5, x_right - x0 + 0.5)
    stack(lanes["VSS"], tap_top)
    reach("VSS", lanes["VSS"], tap_top)
    return tap_top + 0.5


# ============================================================================
# Input pairs and the PMOS mirror
# ============================================================================

PAIR_ROWS  = ["DABBAD", "DBAABD"]
PAIR_SLOT  = 0.40
MIRROR_ROW = [("xmb", 2, "D"), ("xmt", 2, "TAIL"), ("xrt", 2, "RT"), ("xmb", 1, "IB"),
              ("xmbr", 1, "NB"), ("xrt", 2, "RT"), ("xmt", 2, "TAIL"), ("xmb", 2, "D")]


# Contacts sit at opposite ends of the gates in the two rows, so that stubs
# from facing rows to the two trunks never meet.
def pair_block(x0, y_base, name, well, drains, gates, lanes, well_x=None):
    finger, pitch = SIZE[name][0] / 4, active_width(name, 4) + PAIR_SLOT
    x_end = x0 + 6 * pitch - PAIR_SLOT
    g = y_base + 1.35 + finger
    taps = [y_base + 0.5, g + 2.05 + finger + 0.35 + 0.5]
    trunks = {gates[0]: g + 0.80, gates[1]: g + 1.25}
    for r, row in enumerate(PAIR_ROWS):
        y0 = y_base + 1.35 if r == 0 else g + 2.05
        pins = {net: [] for net in drains}
        gate_pins = {net: [] for net in gates}
        for c, kind in enumerate(row):
            mos = device("p", x0 + c * pitch, y0, name, 4, mirror=r == 1)
            if kind == "D":
                tie_dummy(mos, taps[r])
                continue
            side = "AB".index(kind)
            strip_to(mos, 0, taps[r], via=False)
            pins[drains[side]].append((mos, 1))
            gate = mos.gates[0]
            contact = gate[0] if r == 0 else gate[1]
            gate_pins[gates[side]].append((mos, gate_bar(mos, contacts=[contact])[0]))
        for k, net in enumerate(drains):
            wire(net, y0 + (1.5 if k == r else 3.5) * finger / 5, strips=pins[net], lanes=lanes.get(net, []))
        for net in gates:
            if gate_pins[net]:
                wire(net, trunks[net], gates=gate_pins[net], lanes=lanes.get(net, []))
        box("pSD", x0 - 0.18, y0 - 0.30, x_end + 0.18, y0 + finger + 0.30)

    well_x = x0 + 3 * pitch - PAIR_SLOT / 2 if well_x is None else well_x
    for y in taps:
        ntap(x0 - 0.4, y - 0.5, x_end - x0 + 0.8)
        stack(well_x, y)
        reach(well, well_x, y)
    box("NWell", x0 - 0.7, y_base - 0.3, x_end + 0.7, taps[1] + 0.8)
    return taps[1] + 0.5, trunks, well_x


def mirror_row(x0, y0, lanes):
    finger = SIZE["xmt"][0] / 8
    tap_y = y0 + finger + 0.35 + 0.5
    tracks = {"TAIL": y0 + 1.0, "RT": y0 + 2.0, "NB": y0 + 3.0}
    pins = {net: [] for net in tracks}
    gates = []
    x = x0
    for name, split, net in MIRROR_ROW:
        mos = device("p", x, y0, name, split, mirror=True)
        x = mos.x1 + SLOT
        if net == "D":
            tie_dummy(mos, tap_y)
            continue
        contacts = gate_bar(mos)
        gates.append((mos, contacts[0]))
        for i in range(0, len(mos.strips), 2):
            strip_to(mos, i, tap_y, via=False)
        for i in range(1, len(mos.strips), 2):
            if net == "IB":
                strip_to_gate(mos, i, contacts[i - 1])
            else:
                pins[net].append((mos, i))
    for net, y in tracks.items():
        wire(net, y, strips=pins[net], lanes=lanes[net])
    wire("IB", y0 - 0.80, gates=gates)
    label("IB_PRE", "Metal2", gates[0][1], y0 - 0.80)
    box("pSD", x0 - 0.18, y0 - 0.30, x - SLOT + 0.18, y0 + finger + 0.30)
    return tap_y


# ============================================================================
# Latch
# ============================================================================

# Two stages of two rows each, the lower row with its gates up and the upper
# with its gates down, gate trunks between them. A row lists the S half,
# right of the axis: size, x0 from the axis, strip nets, gate; the R half
# mirrors it. Gates of the two rows lie apart so that stubs of different
# nets pass, or in line where they share a net (R of xm3 and xm5). The core
# stage (StrongARM, S and R inverters, clock inverter) sits on the VDD ntap
# of the mirror row, the set-reset stage (NAND latch, output buffer and its
# dummy) on the core's ptap. A fifth entry puts the gate contact at that x0
# offset, clear of a strip that leaves through the gate side; such strips
# are those of the nets in "through", which meet their trunk without track
# or lane.
LATCH_CORE = {
    "rows": (("p", "VDD", [("xm1", 1.16, ["TL", "X1"], "INN"),
                           ("xm1", 3.07, ["X1", "S"], "R", -0.10),
                           ("xsp", 4.38, ["SB", "VDD"], "S")]),
             ("n", "VSS", [("xr1", 0.45, ["X1", "VSS"], "CKB"),
                           ("xr1", 1.76, ["S", "VSS"], "CKB", 0.61),
                           ("xm5", 3.07, ["VSS", "S"], "R", -0.10),
                           ("xsn", 4.38, ["VSS", "SB"], "S")])),
    "through": {"S"},
    "lanes": {"X1": 2.22, "SB": 4.85},
    # track level from the row: 0 nearest
    "levels": ({"TL": 0, "X1": 0, "SB": 1}, {"SB": 0, "X1": 0}),
    # S and R apart, with CKB, quiet while they regenerate, between them
    "trunks": [("S",), ("CKB",), ("R",)],
    "step": 0.90,
}
LATCH_SR = {
    "rows": (("n", "VSS", [("xq1", 0.45, ["VSS", "QM"], "QB"),
                           ("xq1", 1.76, ["QM", "Q"], "SB", 0.20),
                           ("xo1n", 3.07, ["VSS", "QD"], "Q", 0.91)]),
             ("p", "VDD", [("xq3", 1.16, ["VDD", "Q"], "QB", 0.20),
                           ("xq3", 2.47, ["Q", "VDD"], "SB", 0.91),
                           ("xo1p", 3.78, ["VDD", "QD"], "Q")])),
    "through": {"Q"},
    "lanes": {"QD": 3.60, "SB": 4.85},
    "levels": ({"QM": 0, "QD": 0}, {"QD": 0}),
    "trunks": [("SB", "RB"), ("Q",), ("QB",)],
    "step": 0.90,
}
LATCH_MIRROR = {"X1": "X2", "S": "R", "SB": "RB", "Q": "QB", "QM": "QBM", "QD": "DOUT", "INN": "INP"}
LATCH_MIRROR.update({b: a for a, b in LATCH_MIRROR.items()})
CLOCK_X    = -6.50


# One stage above the tap row at tap_y. It returns the pins, gates and
# trunks, so that the caller can add its own devices before stage_wires().
def stage(spec, xc, tap_y):
    (low_kind, low_supply, low_row), (high_kind, high_supply, high_row) = spec["rows"]
    low_y = tap_y + 0.5 + 1.85
    low_gate = low_y + max(SIZE[name][0] for name, *_ in low_row)
    trunk = {}
    for k, nets in enumerate(spec["trunks"]):
        for net in nets:
            trunk[net] = low_gate + 0.80 + spec["step"] * k
    high_gate = low_gate + 0.80 + spec["step"] * (len(spec["trunks"]) - 1) + 0.80
    high_top = high_gate + max(SIZE[name][0] for name, *_ in high_row)
    next_tap = high_top + 1.41 + 0.5
    st = {"low_y": low_y, "low_gate": low_gate, "high_gate": high_gate, "high_top": high_top,
          "taps": (tap_y, next_tap), "trunk": trunk, "pins": ({}, {}), "gates": {}, "through": {},
          "lane_x": {},
          "tracks": ([low_y - 0.45 - TRUNK_STEP * k for k in range(3)],
                     [high_top + 0.45 + TRUNK_STEP * k for k in range(2)])}

    for sign in (1, -1):
        rename = (lambda net: net) if sign > 0 else (lambda net: LATCH_MIRROR.get(net, net))
        for r, (kind, supply, row) in enumerate(spec["rows"]):
            y = low_y if r == 0 else high_gate
            for name, offset, nets, gate, *contact in row:
                width = active_width(name)
                x = xc + offset if sign > 0 else xc - offset - width
                mos = device(kind, x, y, name, mirror=r == 1)
                at = [x + (contact[0] if sign > 0 else width - contact[0])] if contact else None
                st["gates"].setdefault(rename(gate), []).append((mos, gate_bar(mos, contacts=at)[0]))
                for i, net in enumerate(nets if sign > 0 else nets[::-1]):
                    if net == supply:
                        strip_to(mos, i, st["taps"][r], via=False)
                    elif net in spec["through"]:
                        st["through"].setdefault(rename(net), []).append((mos, i))
                    else:
                        st["pins"][r].setdefault(rename(net), []).append((mos, i))
        for net, offset in spec["lanes"].items():
            st["lane_x"][rename(net)] = xc + sign * offset
    return st


def stage_wires(spec, st, extra_lanes=None):
    lane_x = dict(st["lane_x"], **(extra_lanes or {}))
    for r in range(2):
        level = spec["levels"][r]
        for net, strips in st["pins"][r].items():
            base = net if net in level else LATCH_MIRROR.get(net, net)
            wire(net, st["tracks"][r][level[base]], strips=strips, lanes=[lane_x[net]] if net in lane_x else [])
    for net, pins in st["gates"].items():
        wire(net, st["trunk"][net], gates=pins, lanes=[lane_x[net]] if net in lane_x else [],
             through=st["through"].get(net, []))


def latch(xc, tap_top, x_left, x_right, lanes):
    core = stage(LATCH_CORE, xc, tap_top - 0.5)
    p0, pt, gn = core["low_y"], core["low_gate"], core["high_gate"]
    tap_p, tap_n = core["taps"]

    # tail and clock inverter
    tail = device("p", xc - active_width("xmtl") / 2, p0, "xmtl")
    core["gates"]["CKB"].append((tail, gate_bar(tail)[0]))
    for i in (0, 2):
        strip_to(tail, i, tap_p, via=False)
    core["pins"][0]["TL"].append((tail, 1))
    clock_p = device("p", xc + CLOCK_X, p0, "xckp")
    clock_n = device("n", xc + CLOCK_X, gn, "xckn", mirror=True)
    contact = gate_bar(clock_p, contacts=[clock_p.x0 - 0.10])[0]
    gate_bar(clock_n, contacts=[contact])
    box("Metal1", contact - 0.08, clock_p.gy(0.33), contact + 0.08, clock_n.gy(0.33))
    strip_to(clock_p, 0, tap_p, via=False)
    strip_to(clock_n, 0, tap_n, via=False)
    core["through"].setdefault("CKB", []).extend([(clock_p, 1), (clock_n, 1)])

    # input gates straight on the preamplifier's output lanes
    for net, outer in (("INN", "OUTN"), ("INP", "OUTP")):
        (mos, x), = core["gates"].pop(net)
        y = mos.gy(0.33)
        via1(x, y)
        box("Metal1", x - 0.23, mos.gy(0.23), x + 0.23, mos.gy(0.43))
        box("Metal2", x - 0.33, y - 0.11, x + 0.33, y + 0.11)
        via2(x, y)
        reach(outer, x, y)
    stage_wires(LATCH_CORE, core)
    box("pSD", xc + CLOCK_X - 0.18, p0 - 0.30, xc - CLOCK_X + 0.18, pt + 0.30)
    ptap(x_left, tap_n - 0.5, x_right - x_left)
    stack(lanes["VSS"], tap_n)
    reach("VSS", lanes["VSS"], tap_n)
    label("CK", "Metal1", contact, (pt + gn) / 2)

    # set-reset stage on the core's ptap, its own ntap above
    sr = stage(LATCH_SR, xc, tap_n)
    stage_wires(LATCH_SR, sr)
    tap_top_sr = sr["taps"][1]
    width = max(offset + active_width(name) for name, offset, *_ in LATCH_SR["rows"][1][2]) + 0.9
    box("pSD", xc - width + 0.72, sr["high_gate"] - 0.30, xc + width - 0.72, sr["high_top"] + 0.30)
    ntap(x_left, tap_top_sr - 0.5, x_right - x_left)
    box("NWell", x_left - 0.3, sr["high_gate"] - 0.7, x_right + 0.3, tap_top_sr + 0.8)
    stack(lanes["VDD"], tap_top_sr)
    reach("VDD", lanes["VDD"], tap_top_sr)
    label("DOUT", "Metal3", sr["lane_x"]["DOUT"], (sr["low_gate"] + sr["high_gate"]) / 2)
    return tap_n, pt


# ============================================================================
# Assembly
# ============================================================================

parts = dac(0.0, 0.0)
x_left, x_right = parts["left"], parts["right"]
centre = 4 * COLUMN - 0.25

# Metal3 lanes above the DAC: its own outputs, then free places in its columns
lanes = {
    "VDD":   5.0,
    "NB":    2 * COLUMN + 1.0,
    "OUTP":  OUT_LANE["OUTP"],
    "OUTN":  OUT_LANE["OUTN"],
    "RA":    5 * COLUMN + 0.60,
    "RB":    6 * COLUMN - 0.25,
    "CALN":  6 * COLUMN + 6.75,
    "CALM":  6 * COLUMN + 8.75,
    "GP":    7 * COLUMN - 3.50,
    "GN":    7 * COLUMN - 1.50,
    "VSS":   7 * COLUMN + 1.0,
    "CALBT": 7 * COLUMN + 5.0,
    "VBU":   7 * COLUMN + 8.0,
    "RT":    7 * COLUMN + 9.25,
}
lanes["VBC"] = lanes["VBU"] - SIZE["xnumc"][1] - DIFF_PITCH
for net in ("VDD", "VSS", "OUTP", "OUTN", "VBU"):
    reach(net, lanes[net], parts["ptap"])

y = sinks(0.0, parts["top"], x_right, lanes)

# input pairs, the gate nets jogging over from the switches
pitch = active_width("xmp", 4) + PAIR_SLOT
tail_x = centre - 3 * pitch + PAIR_SLOT / 2 - 1.60
replica_x = lanes["RA"] + 0.72
gate_lanes = {"GP": tail_x + 6 * pitch + 0.6, "GN": tail_x + 6 * pitch + 1.1}
for net, offset in (("GP", 0.45), ("GN", 1.45)):
    drop(net, lanes[net], y + offset)
    drop(net, gate_lanes[net], y + offset)
    track(y + offset, gate_lanes[net] - 0.145, lanes[net] + 0.145)
pair_top, _, tail_centre = pair_block(
    tail_x, y + 2.5, "xmp", "TAIL", ["OUTN", "OUTP"], ["GP", "GN"],
    {"OUTN": [lanes["OUTN"]], "OUTP": [lanes["OUTP"]], "GP": [gate_lanes["GP"]], "GN": [gate_lanes["GN"]]},
    well_x=tail_x + 0.59)
_, replica_trunks, replica_centre = pair_block(
    replica_x, y + 2.5, "xra", "RT", ["RA", "RB"], ["DVP", "DVN"],
    {"RA": [lanes["RA"]], "RB": [lanes["RB"]]})
for net in ("DVP", "DVN"):
    label(net, "Metal2", replica_centre, replica_trunks[net])

# mirror row and latch on one VDD ntap
mirror_y = pair_top + 3.0
row_width = sum(active_width(name, split) + SLOT for name, split, _ in MIRROR_ROW) - SLOT
tap_y = mirror_row(centre - row_width / 2, mirror_y,
                   {"TAIL": [tail_centre], "RT": [replica_centre, lanes["RT"]], "NB": [lanes["NB"]]})
ntap(x_left + 1.5, tap_y - 0.5, x_right - x_left - 3.0)
stack(lanes["VDD"], tap_y)
reach("VDD", lanes["VDD"], tap_y)
label("VDD", "Metal1", x_left + 2.5, tap_y)
latch_ptap, latch_top = latch(centre, tap_y + 0.5, x_left, x_right, lanes)
box("NWell", x_left + 1.2, mirror_y - 0.4, x_right - 1.2, latch_top + 0.4)
label("VSS", "Metal1", x_left + 2.5, latch_ptap)

draw_lanes()

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
