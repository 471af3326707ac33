# Oscillator core layout

import math
import sys
from pathlib import Path

import klayout.db as db

OUT = Path("build/layout/osc_core.gds")

# Devices, one line each, with the flattened net names of spice/osc_core.spice.
# MOS: name, type, drain gate source body, w, l, parts (drawn pieces), units (series stack)
MOS = [
    # cfoa bias
    ("xpb", "pfet_lvt", "ib ib vdd vdd", 30, 1, 1, 1),
    ("xpref", "pfet_lvt", "nref ib vdd vdd", 15, 1, 1, 1),
    ("xnref", "nfet", "nref nref vss vss", 1, 2, 1, 1),
    ("xpcas", "pfet_lvt", "ncas ib vdd vdd", 7.5, 1, 1, 1),
    ("xncas", "nfet", "ncas ncas vss vss", 0.5, 3, 1, 1),
    ("xnpcas", "nfet", "pcas nref vss vss", 0.5, 2, 1, 1),
    ("xppcas", "pfet_lvt", "pcas pcas vdd vdd", 0.75, 1, 1, 1),
    # X buffer and Z copy
    ("xx.xtail", "pfet_lvt", "tail_x ib vdd vdd", 60, 1, 1, 1),
    ("xx.xin1", "pfet_lvt", "d1_x xfb tail_x tail_x", 40, 1, 2, 1),
    ("xx.xin2", "pfet_lvt", "g_x y tail_x tail_x", 40, 1, 2, 1),
    ("xx.xld1", "nfet_lvt", "d1_x d1_x vss vss", 1.5, 1, 1, 1),
    ("xx.xld2", "nfet_lvt", "g_x d1_x vss vss", 1.5, 1, 1, 1),
    ("xx.xsrc", "pfet_lvt", "xp ib vdd vdd", 64, 1, 1, 1),
    ("xx.xxcp", "pfet_lvt", "x pcas xp vdd", 30, 0.5, 1, 1),
    ("xx.xxcn", "nfet", "x ncas xn vss", 4, 0.5, 1, 1),
    ("xx.xout", "nfet_lvt", "xn g_x vss vss", 3, 1, 1, 1),
    ("xx.xzsrc", "pfet_lvt", "zp ib vdd vdd", 64, 1, 1, 1),
    ("xx.xzcp", "pfet_lvt", "z pcas zp vdd", 30, 0.5, 1, 1),
    ("xx.xzcn", "nfet", "z ncas zn vss", 4, 0.5, 1, 1),
    ("xx.xzout", "nfet_lvt", "zn g_x vss vss", 3, 1, 1, 1),
    # expander
    ("xexp.xta", "pfet_lvt", "sa ib vdd vdd", 28, 4, 1, 1),
    ("xexp.xtb", "pfet_lvt", "sb ib vdd vdd", 28, 4, 1, 1),
    ("xexp.xina", "pfet_lvt", "oa z sa vdd", 32, 1, 2, 1),
    ("xexp.xinb", "pfet_lvt", "ob vcm sb vdd", 32, 1, 2, 1),
    ("xexp.xtr", "pfet_lvt", "sr ib vdd vdd", 28, 4, 1, 1),
    ("xexp.xinr", "pfet_lvt", "od vcm sr vdd", 32, 1, 1, 1),
    ("xexp.xlb", "nfet_lvt", "lb lb vss vss", 16, 1, 1, 1),
    ("xexp.xup", "nfet_lvt", "z ob cs vss", 4, 2, 2, 1),
    ("xexp.xdown", "nfet_lvt", "md oa cs vss", 4, 2, 2, 1),
    ("xexp.xmd", "pfet_lvt", "md md vdd vdd", 8, 2, 1, 1),
    ("xexp.xmc", "pfet_lvt", "mc md vdd vdd", 8, 2, 1, 1),
    ("xexp.xmcc", "pfet_lvt", "z pcas mc vdd", 3, 0.5, 1, 1),
    ("xexp.xmds", "nfet", "md nref vss vss", 0.42, 2, 1, 1),
    ("xexp.xmzs", "nfet", "ms nref vss vss", 0.42, 2, 1, 1),
    ("xexp.xmzc", "nfet", "z ncas ms vss", 2, 0.5, 1, 1),
    ("xexp.xqs", "pfet_lvt", "rd ib vdd vdd", 1, 1, 1, 3),
    *[(f"xexp.xqr{n}", "nfet_lvt", "rd od cs vss", 4, 2, 2, 1) for n in range(1, 9)],
    ("xexp.xinv", "nfet", "vg rd vss vss", 0.42, 2, 1, 1),
    ("xexp.xinvl", "pfet_lvt", "vg ib vdd vdd", 3, 1, 1, 1),
    ("xexp.xfol", "nfet_lvt", "vdd vg cs vss", 24, 1, 1, 1),
    ("xexp.xbleed", "nfet", "cs nref vss vss", 4, 2, 1, 1),
    # DC loop
    ("xdc.xlsrc", "pfet_lvt", "nlow ib vdd vdd", 1, 1, 1, 1),
    ("xdc.xlref", "nfet", "nlow nlow vss vss", 0.42, 2, 1, 1),
    ("xdc.xt", "nfet", "tail_dc nlow vss vss", 0.42, 2, 1, 12),
    ("xdc.xina", "nfet_lvt", "da wf tail_dc vss", 8, 4, 2, 1),
    ("xdc.xinb", "nfet_lvt", "vi vcm tail_dc vss", 8, 4, 2, 1),
    ("xdc.xlda", "pfet_lvt", "da da vdd vdd", 2, 16, 1, 1),
    ("xdc.xldb", "pfet_lvt", "vi da vdd vdd", 2, 16, 1, 1),
    ("xdc.xtrim", "nfet", "tn vi vss vss", 1, 4, 1, 1),
    ("xdc.xtrimc", "nfet", "z ncas tn vss", 2, 0.5, 1, 1),
    ("xdc.xfix", "pfet_lvt", "fp ib vdd vdd", 9, 1, 1, 1),
    ("xdc.xfixc", "pfet_lvt", "z pcas fp vdd", 4.5, 0.5, 1, 1),
    ("xdc.xprs", "pfet_lvt", "tr ib vdd vdd", 3, 1, 1, 1),
    ("xdc.xprd", "nfet", "tr tr vss vss", 1, 12, 1, 1),
    ("xdc.xeinvn", "nfet", "en_b en vss vss", 0.42, 0.15, 1, 1),
    ("xdc.xeinvp", "pfet", "en_b en vdd vdd", 0.84, 0.15, 1, 1),
    ("xdc.xswn", "nfet", "vi en_b tr vss", 0.42, 0.15, 1, 1),
    ("xdc.xswp", "pfet", "vi en tr vdd", 0.42, 0.15, 1, 1),
    # output follower
    ("xw.xtail", "pfet_lvt", "tail_f ib vdd vdd", 60, 1, 1, 1),
    ("xw.xin1", "pfet_lvt", "d1_f wfb tail_f tail_f", 40, 1, 2, 1),
    ("xw.xin2", "pfet_lvt", "g_f z tail_f tail_f", 40, 1, 2, 1),
    ("xw.xld1", "nfet_lvt", "d1_f d1_f vss vss", 2.5, 0.5, 1, 1),
    ("xw.xld2", "nfet_lvt", "g_f d1_f vss vss", 2.5, 0.5, 1, 1),
    ("xw.xsrc", "pfet_lvt", "w ib vdd vdd", 120, 1, 1, 1),
    ("xw.xout", "nfet_lvt", "w g_f vss vss", 8, 0.5, 1, 1),
    # R1 (Z to VCM) and R2 (W to Y), each two nfet and two pfet halves
    ("xr1.xn1", "nfet_lvt", "z vc vcm vcm", 1.7, 5.7, 1, 1),
    ("xr1.xn2", "nfet_lvt", "z vc vcm vcm", 1.7, 5.7, 1, 1),
    ("xr2.xn1", "nfet_lvt", "w vc y vcm", 1.7, 5.7, 1, 1),
    ("xr2.xn2", "nfet_lvt", "w vc y vcm", 1.7, 5.7, 1, 1),
    ("xr1.xp1", "pfet_lvt", "z vcb vcm vcm", 10.8, 6.25, 1, 1),
    ("xr1.xp2", "pfet_lvt", "z vcb vcm vcm", 10.8, 6.25, 1, 1),
    ("xr2.xp1", "pfet_lvt", "w vcb y vcm", 10.8, 6.25, 1, 1),
    ("xr2.xp2", "pfet_lvt", "w vcb y vcm", 10.8, 6.25, 1, 1),
]

# res_high_po: name, ends, l, segments (w is 0.35 um throughout)
RES = [
    ("xx.xrl", "g_x d1_x", 215, 22),
    ("xw.xrl", "d1_f g_f", 129, 12),
    ("xexp.xrs", "sa sb", 32, 4),
    ("xexp.xrla", "oa lb", 216, 14),
    ("xexp.xrlb", "ob lb", 216, 14),
    ("xexp.xrlr", "od lb", 216, 14),
    ("xdc.xrf", "z wf", 540, 18),
]

# MIM capacitors: name, top bottom, w, l
MIM = [("xdc.xcint", "vi vss", 27.4, 27.4), ("xdc.xcf", "wf vss", 24, 42.7), ("xexp.xcm", "vg rd", 10, 10)]

# Expander devices A B B A between halves of their replicas, all in equal fingers. The
# balance of up and down sets the second harmonic at Z.
EXPANDER = [*[f"xexp.xqr{n}:{part}" for n in range(1, 5) for part in (0, 1)],
            "xexp.xup:0", "xexp.xdown:0", "xexp.xdown:1", "xexp.xup:1",
            *[f"xexp.xqr{n}:{part}" for n in range(5, 9) for part in (0, 1)]]

# Tiers from the bottom up, each a line of rows from the left; a list of rows is a column,
# stacked upwards at one x. A row is kind, body net, widest finger, pieces in placement order
# and whether it is flipped; a piece is NAME or NAME:PART. The VCR rows and the pairs are
# common centroid. Each input pair is flipped and sits straight above its nmos row, so the
# gain node, the mirror node, the gain resistor and the output gates meet in one short stretch
# of the channel between them. With the X pair a tier away from its load, g_x and d1_x ran
# 100 um and carried about 30 fF each.
TIERS = [
    [("nmos_iso", "vcm", 2, ["xr1.xn1", "xr2.xn1", "xr2.xn2", "xr1.xn2"]),
     ("nmos", "vss", 4, ["xx.xxcn", "xx.xout", "xx.xzout", "xx.xzcn", "xx.xld2", "xx.xrl", "xx.xld1"]),
     ("nmos", "vss", 4, ["xw.xld1", "xw.xrl", "xw.xld2", "xw.xout"])],
    [("pmos", "vcm", 7, ["xr1.xp1", "xr2.xp1", "xr2.xp2", "xr1.xp2"]),
     ("pmos", "tail_x", 10, ["xx.xin1:0", "xx.xin2:0", "xx.xin2:1", "xx.xin1:1"], True),
     ("pmos", "tail_f", 10, ["xw.xin1:0", "xw.xin2:0", "xw.xin2:1", "xw.xin1:1"], True)],
    [("pmos", "vdd", 8, ["xpb", "xpref", "xpcas", "xppcas", "xx.xsrc", "xx.xxcp", "xx.xzcp", "xx.xzsrc",
                         "xx.xtail", "xw.xtail", "xw.xsrc"])],
    [("pmos", "vdd", 8, ["xexp.xta", "xexp.xina:0", "xexp.xinb:0", "xexp.xinb:1", "xexp.xina:1", "xexp.xtb",
                         "xexp.xtr", "xexp.xinr", "xexp.xmd", "xexp.xmc", "xexp.xmcc", "xexp.xqs",
                         "xexp.xinvl"])],
    [("nmos", "vss", 4, ["xexp.xlb", *EXPANDER, "xexp.xfol", "xexp.xinv", "xexp.xbleed"])],
    [("nmos", "vss", 4, ["xnref", "xncas", "xnpcas", "xdc.xlref", "xdc.xt", "xdc.xina:0", "xdc.xinb:0",
                         "xdc.xinb:1", "xdc.xina:1", "xdc.xtrim", "xdc.xtrimc", "xdc.xprd", "xdc.xeinvn",
                         "xdc.xswn", "xexp.xmds", "xexp.xmzs", "xexp.xmzc"])],
    [("mim", None, None, ["xdc.xcint", "xdc.xcf", "xexp.xcm"]),
     [("pmos", "vdd", 8, ["xdc.xlsrc", "xdc.xlda", "xdc.xldb", "xdc.xfix", "xdc.xfixc", "xdc.xprs",
                          "xdc.xeinvp", "xdc.xswp"], True),
      ("res", "vss", None, ["xexp.xrs", "xexp.xrla", "xexp.xrlb", "xexp.xrlr", "xdc.xrf"])]],
]

# High-impedance nodes of the two loops, kept apart from other tracks
QUIET = {"g_f", "d1_f", "g_x", "d1_x"}

PORTS = "x xfb y z w wfb vc vcb vcm ib en vdd vss".split()

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "capm": (89, 44), "met3_label": (70, 5),
}

GRID = 0.005
SD = 0.45          # contacted source or drain
SD_INNER = 0.3     # uncontacted diffusion between the units of a stack
DEVICE_GAP = 1.2
STRAP_REACH = 0.5
GATE_RISE = 0.45
RING_MARGIN = 0.6
TAP = 0.41
STUB_PITCH = 0.48
STUB_WIDTH = 0.32
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.36
CHANNEL_MARGIN = 0.7
CHANNEL_MIN = 2.2
RES_W = 0.35
RES_HEAD = 2.16
RES_PITCH = 0.8
RES_GAP = 1.6
MIM_GAP = 4.0
ROW_GAP = 2.5
ISO_GAP = 6.5
ISO_CLEAR = 7.4
ROW_EDGE = 0.5
QUIET_CLEAR = 4.0


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("osc_core")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.mirror = None
        self.tracks = {}

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            y0, y1 = 2 * self.mirror - y0, 2 * self.mirror - y1
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        # snap the centre first, so both edges land on the grid at the full size
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.top.shapes(self.index["met3_label"]).insert(db.DText(text, snap(x), snap(y)))

    def column(self, layer, x, y0, y1, size, space):
        """Cuts of one size in a column from y0 to y1, centred."""
        count = max(1, int((y1 - y0 - size) // (size + space)) + 1)
        start = (y0 + y1) / 2 - ((count - 1) * (size + space)) / 2
        for n in range(count):
            self.square(layer, x, start + n * (size + space), size)

    def row_of_cuts(self, layer, x0, x1, y, size, space):
        count = max(1, int((x1 - x0 - size) // (size + space)) + 1)
        start = (x0 + x1) / 2 - ((count - 1) * (size + space)) / 2
        for n in range(count):
            self.square(layer, start + n * (size + space), y, size)


class Pin:
    """A place where a net leaves a device for the channel above or below."""

    def __init__(self, net, side, x0, x1, y, level=1):
        self.net, self.side, self.x0, self.x1, self.y, self.level = net, side, x0, x1, y, level
        self.x = None


def fingers(width, widest, parts):
    """Finger count, a multiple of parts, whose finger width is on the grid."""
    least = max(parts, math.ceil(width / widest - 1e-9))
    least = math.ceil(least / parts) * parts
    for count in range(least, least + 12 * parts, parts):
        if abs(width / count / GRID - round(width / count / GRID)) < 1e-6:
            return count
    return least


# MOS pieces

def mos_size(finger_width, length, count, units):
    if units > 1:
        return 2 * SD + units * length + (units - 1) * SD_INNER
    return count * length + (count + 1) * SD


def draw_mos(drawing, x, y, kind, nets, finger_width, length, count, units):
    """One piece with its straps; returns its pins and its width."""
    drain, gate, source, _ = nets
    width = mos_size(finger_width, length, count, units)
    top = y + finger_width
    p_type = kind.startswith("p")
    drawing.box("diff", x, y, x + width, top)
    drawing.box("psdm" if p_type else "nsdm", x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    if kind.endswith("lvt"):
        drawing.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, top + 0.18)

    # find gates and contacted columns
    if units > 1:
        gates = [x + SD + n * (length + SD_INNER) for n in range(units)]
        columns = [(x + SD / 2, "s"), (x + width - SD / 2, "d")]
    else:
        gates = [x + SD + n * (length + SD) for n in range(count)]
        columns = [(x + SD / 2 + n * (length + SD), "s" if n % 2 == 0 else "d") for n in range(count + 1)]

    # draw gates and the gate bar
    # keep the gate strap well clear of the drain strap, to cut the gate to drain coupling
    bar_y0, bar_y1 = top + 0.95 + GATE_RISE, top + 1.28 + GATE_RISE
    overhang = max(0.0, (0.27 - length) / 2)
    for left in gates:
        drawing.box("poly", left, y - 0.13, left + length, bar_y1)
    drawing.box("poly", gates[0] - overhang, bar_y0, gates[-1] + length + overhang, bar_y1)
    centres = [left + length / 2 for left in gates]
    for centre in centres:
        drawing.square("licon", centre, (bar_y0 + bar_y1) / 2, 0.17)
        drawing.square("mcon", centre, (bar_y0 + bar_y1) / 2, 0.17)
    drawing.box("li", centres[0] - 0.165, bar_y0, centres[-1] + 0.165, bar_y1)
    drawing.box("npc", gates[0] - overhang - 0.1, bar_y0 - 0.02, gates[-1] + length + overhang + 0.1, bar_y1 + 0.02)

    # contact the diffusion and strap sources below, drains above
    source_y, drain_y = y - 0.55, top + 0.55
    for centre, side in columns:
        drawing.column("licon", centre, y + 0.06, top - 0.06, 0.17, 0.17)
        count_cuts = max(1, int((finger_width - 0.12 - 0.17) // 0.34) + 1)
        span = (count_cuts - 1) * 0.34 + 0.17
        low, high = y + finger_width / 2 - span / 2 - 0.08, y + finger_width / 2 + span / 2 + 0.08
        if side == "s":
            drawing.box("li", centre - 0.085, source_y - 0.17, centre + 0.085, high)
            drawing.square("mcon", centre, source_y, 0.17)
        else:
            drawing.box("li", centre - 0.085, low, centre + 0.085, drain_y + 0.17)
            drawing.square("mcon", centre, drain_y, 0.17)
    # straps reach into the gap beside the piece, so narrow pieces have room for two stubs
    left, right = x - STRAP_REACH, x + width + STRAP_REACH
    gate_y = (bar_y0 + bar_y1) / 2
    for strap_y in (source_y, drain_y, gate_y):
        drawing.box("met1", left, strap_y - 0.16, right, strap_y + 0.16)

    pins = [Pin(source, "bottom", left, right, source_y), Pin(drain, "top", left, right, drain_y),
            Pin(gate, "top", left, right, gate_y)]
    return pins, width, top + 1.30 + GATE_RISE


def draw_ring(drawing, x0, y0, x1, y1, kind, net):
    """Tap ring just outside the box, strapped in metal 1 along the bottom."""
    implant = "nsdm" if kind == "n" else "psdm"
    outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3])]
    for side in sides:
        drawing.box("tap", *side)
        drawing.box("li", *side)
    drawing.box(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    drawing.box(implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    drawing.box(implant, outer[0] - 0.125, outer[1] - 0.125, x0 + 0.125, outer[3] + 0.125)
    drawing.box(implant, x1 - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    middle = y0 - TAP / 2
    drawing.row_of_cuts("licon", outer[0] + 0.2, outer[2] - 0.2, middle, 0.17, 0.33)
    drawing.row_of_cuts("licon", outer[0] + 0.2, outer[2] - 0.2, y1 + TAP / 2, 0.17, 0.33)
    drawing.column("licon", x0 - TAP / 2, y0 + 0.2, y1 - 0.2, 0.17, 0.33)
    drawing.column("licon", x1 + TAP / 2, y0 + 0.2, y1 - 0.2, 0.17, 0.33)
    drawing.row_of_cuts("mcon", outer[0] + 0.2, outer[2] - 0.2, middle, 0.17, 0.33)
    drawing.box("met1", outer[0], middle - 0.16, outer[2], middle + 0.16)
    return Pin(net, "bottom", outer[0], outer[2], middle), outer


# rows

class Row:
    def __init__(self, kind, body, widest, pieces, flip=False):
        self.kind, self.body, self.widest, self.pieces, self.flip = kind, body, widest, pieces, flip
        self.pins = []


def mos_table():
    table = {}
    for name, kind, nets, width, length, parts, units in MOS:
        table[name] = dict(kind=kind, nets=nets.split(), w=width, l=length, parts=parts, units=units)
    return table


def plan_mos_row(row, table):
    """Finger counts and widths of the row's pieces."""
    plan = []
    for piece in row.pieces:
        name = piece.split(":")[0]
        if name not in table:
            plan.append((name, None, 0, 0.0))
            continue
        device = table[name]
        if device["units"] > 1:
            count, finger = 1, device["w"]
        else:
            count = fingers(device["w"], row.widest, device["parts"]) // device["parts"]
            finger = snap(device["w"] / (count * device["parts"]))
        plan.append((name, device, count, finger))
    return plan


def row_extent(row, table):
    """(width, bottom below the diffusion, top above it) of a row before drawing."""
    resistors = res_table()
    if row.kind == "res":
        sizes = [res_size(resistors[name]) for name in row.pieces]
        return sum(w for w, _ in sizes) + RES_GAP * (len(sizes) - 1), 0.0, max(h for _, h in sizes)
    if row.kind == "mim":
        capacitors = [mim_table()[name] for name in row.pieces]
        return (sum(width + MIM_GAP for _, _, width, _ in capacitors), 0.0,
                max(length for _, _, _, length in capacitors) + 8.0)
    width, tallest = -DEVICE_GAP, 0.0
    for name, device, count, finger in plan_mos_row(row, table):
        if device is None:
            w, h = res_size(resistors[name])
        else:
            w, h = mos_size(finger, device["l"], count, device["units"]), finger + 1.30 + GATE_RISE
        width += w + DEVICE_GAP
        tallest = max(tallest, h)
    return width, 0.72, tallest


def res_body(length, segments):
    """Segment length that gives the meander its length; Magic counts a link as its pitch less two widths."""
    return snap((length - (segments - 1) * (RES_PITCH - 2 * RES_W)) / segments)


def res_table():
    return {name: dict(nets=ends.split(), l=length, segments=segments) for name, ends, length, segments in RES}


def res_size(resistor):
    return (resistor["segments"] - 1) * RES_PITCH + RES_W, res_body(resistor["l"], resistor["segments"]) + 2 * RES_HEAD


def draw_resistor(drawing, x, y, resistor, ends_up=False, implant=0.11):
    """One poly meander with a head at each end; ends_up starts it at the top.

    Each extra head adds about 0.9 kOhm in the kit's model, so the resistor is bent in poly
    rather than built from segments joined in metal."""
    first, last = resistor["nets"]
    segments = resistor["segments"]
    body = res_body(resistor["l"], segments)
    lower, upper = y, y + RES_HEAD + body
    body_y0, body_y1 = y + RES_HEAD, y + RES_HEAD + body
    for n in range(segments):
        sx = x + n * RES_PITCH
        drawing.box("poly", sx, body_y0, sx + RES_W, body_y1)
        # link to the next segment, alternately at the far end and the near end
        if n < segments - 1:
            far = (n % 2 == 0) != ends_up
            ly = body_y1 - RES_W if far else body_y0
            drawing.box("poly", sx, ly, sx + RES_PITCH + RES_W, ly + RES_W)
    drawing.box("polyres", x, body_y0, x + (segments - 1) * RES_PITCH + RES_W, body_y1)
    start = lower if not ends_up else upper
    finish = (upper if segments % 2 else lower) if not ends_up else (lower if segments % 2 else upper)
    for sx, head in ((x, start), (x + (segments - 1) * RES_PITCH, finish)):
        drawing.box("poly", sx, head, sx + RES_W, head + RES_HEAD)
        drawing.box("licon", sx + 0.08, head + 0.08, sx + RES_W - 0.08, head + RES_HEAD - 0.08)
        drawing.box("li", sx, head, sx + RES_W, head + RES_HEAD)
    pins = []
    for sx, head, net in ((x, start, first), (x + (segments - 1) * RES_PITCH, finish, last)):
        side = "bottom" if head == lower else "top"
        drawing.column("mcon", sx + RES_W / 2, head + 0.3, head + RES_HEAD - 0.3, 0.17, 0.19)
        pad_x0, pad_x1 = sx + RES_W / 2 - 0.43, sx + RES_W / 2 + 0.43
        drawing.box("met1", pad_x0, head + 0.2, pad_x1, head + RES_HEAD - 0.2)
        pins.append(Pin(net, side, pad_x0, pad_x1, head + (0.5 if side == "bottom" else RES_HEAD - 0.5)))
    width, height = res_size(resistor)
    # the implant block is at least as wide as rpm.1a asks
    grow_x = max(0.2, (1.27 - width) / 2)
    for layer, grow in (("rpm", 0.2), ("psdm", implant), ("npc", 0.095)):
        drawing.box(layer, x - max(grow, grow_x), y - grow, x + width + max(grow, grow_x), y + height + grow)
    return pins, width, y + height


def draw_res_row(drawing, row, x, y):
    table = res_table()
    pins, left = [], x
    for name in row.pieces:
        new, width, _ = draw_resistor(drawing, left, y, table[name])
        pins += new
        left += width + RES_GAP
    return pins, left - RES_GAP


def mim_table():
    return {entry[0]: entry for entry in MIM}


def draw_mim(drawing, x, y, capacitor):
    """MIM with its bottom plate on a metal 3 tab and its top plate on a metal 4 tab, both below."""
    name, nets, width, length = capacitor
    top_net, bottom_net = nets.split()
    tab = 4.0
    # small plates get narrower tabs, to keep the two tabs 1.2 um apart in metal 3
    reach = min(6.0, (width - 1.6) / 2)
    cx0, cy0 = x + 0.5, y + tab
    drawing.box("capm", cx0, cy0, cx0 + width, cy0 + length)
    drawing.box("met3", cx0 - 0.14, cy0 - 0.14, cx0 + width + 0.14, cy0 + length + 0.14)
    drawing.box("met4", cx0, cy0, cx0 + width, cy0 + length)
    pitch = 0.2 + 0.6
    count = int((width - 0.28 - 0.2) // pitch) + 1
    for row in range(count):
        for col in range(count):
            drawing.square("via3", cx0 + 0.14 + 0.1 + col * pitch + (width - 0.28 - 0.2 - (count - 1) * pitch) / 2,
                           cy0 + 0.14 + 0.1 + row * pitch + (length - 0.28 - 0.2 - (count - 1) * pitch) / 2, 0.2)
    pins = []
    # bottom plate tab, left
    drawing.box("met3", cx0 - 0.14, y, cx0 + reach, cy0)
    pins.append(Pin(bottom_net, "bottom", cx0 - 0.14, cx0 + reach, y + 0.4, level=3))
    # top plate tab, right, at least 1.2 um from the bottom plate in metal 3
    tx0 = cx0 + width - reach
    drawing.box("met4", tx0, y, cx0 + width, cy0 + 1.0)
    pins.append(Pin(top_net, "bottom", tx0, cx0 + width, y + 0.4, level=4))
    return pins, cx0 + width + 0.14


def draw_mos_row(drawing, row, table, x, y):
    plan = plan_mos_row(row, table)
    resistors = res_table()
    _, below, above = row_extent(row, table)
    box = (x - RING_MARGIN, y - below - RING_MARGIN, 0.0, y + above + RING_MARGIN)
    if row.flip:
        # mirror about the ring's middle, so drains and gates face the channel below
        drawing.mirror = (box[1] + box[3]) / 2
    pins, left, previous = [], x, None
    for name, device, count, finger in plan:
        # align every piece to the row's inner edge, so drain and gate stubs stay short
        if device is None:
            # in a device row the implant reaches the ring's, so the two merge
            lift = above - res_size(resistors[name])[1]
            new, width, _ = draw_resistor(drawing, left, y + lift, resistors[name], ends_up=True, implant=0.5)
            key = name
        else:
            lift = above - (finger + 1.30 + GATE_RISE)
            new, width, _ = draw_mos(drawing, left, y + lift, device["kind"], device["nets"], finger, device["l"],
                                     count, device["units"])
            key = (device["kind"], tuple(device["nets"][:3]), finger)
        if key == previous:
            # neighbours on the same nets (two parts of one device, or parallel copies) share straps and stubs
            for pin, old in zip(new, pins[-3:]):
                drawing.box("met1", old.x1, pin.y - 0.16, pin.x0, pin.y + 0.16)
                old.x1 = pin.x1
            new = []
        pins += new
        previous = key
        left += width + DEVICE_GAP
    box = (box[0], box[1], left - DEVICE_GAP + RING_MARGIN, box[3])
    ring_kind = "n" if row.kind == "pmos" else "p"
    pin, outer = draw_ring(drawing, *box, ring_kind, row.body)
    pins.append(pin)
    if row.kind == "pmos":
        drawing.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    if row.kind == "nmos_iso":
        # n-well ring over the deep n-well edge, tied to the p-well's net
        inner = (outer[0] - 0.4, outer[1] - 0.4, outer[2] + 0.4, outer[3] + 0.4)
        ring = (inner[0] - 1.6, inner[1] - 1.6, inner[2] + 1.6, inner[3] + 1.6)
        for part in ((ring[0], ring[1], ring[2], inner[1]), (ring[0], inner[3], ring[2], ring[3]),
                     (ring[0], ring[1], inner[0], ring[3]), (inner[2], ring[1], ring[2], ring[3])):
            drawing.box("nwell", *part)
        drawing.box("dnwell", inner[0] - 1.1, inner[1] - 1.1, inner[2] + 1.1, inner[3] + 1.1)
        tap_box = (ring[0] + 0.6 + TAP, ring[1] + 0.6 + TAP, ring[2] - 0.6 - TAP, ring[3] - 0.6 - TAP)
        pin, _ = draw_ring(drawing, *tap_box, "n", row.body)
        pins.append(pin)
        outer = ring
    if row.flip:
        for pin in pins:
            pin.y = 2 * drawing.mirror - pin.y
            pin.side = "top" if pin.side == "bottom" else "bottom"
        drawing.mirror = None
    return pins, outer


# channels

def left_reach(row):
    """How far a row's outer box reaches left of the x it is drawn at."""
    if row.kind == "res":
        return 1.0 + TAP
    if row.kind == "mim":
        return 0.0
    return RING_MARGIN + TAP + (2.0 if row.kind == "nmos_iso" else 0.18 if row.kind == "pmos" else 0.0)


def place(drawing, row, table, x, y):
    """Draw one row with its lowest edge at y; returns the boxes it occupies."""
    _, below, above = row_extent(row, table)
    if row.kind == "res":
        base = y + 1.0 + TAP + 0.2
        pins, right = draw_res_row(drawing, row, x, base)
        pin, bound = draw_ring(drawing, x - 1.0, base - 1.0, right + 1.0, base + above + 1.0, "p", row.body)
        pins.append(pin)
        occupied = [bound]
    elif row.kind == "mim":
        pins, left, occupied = [], x, []
        for name in row.pieces:
            new, right = draw_mim(drawing, left, y, mim_table()[name])
            pins += new
            length = mim_table()[name][3]
            occupied.append((left + 0.36, y, right, y + 4.0 + length + 0.14))
            left = right + MIM_GAP
        bound = (x, y, right, y + above)
    else:
        base = y + below + RING_MARGIN + TAP + 0.2 + (3.6 if row.kind == "nmos_iso" else 0.0)
        pins, bound = draw_mos_row(drawing, row, table, x, base)
        occupied = [bound]
    row.pins, row.bound = pins, bound
    row.quiet = any(pin.net in QUIET for pin in pins)
    return occupied


def stack(drawing, tiers, table, counts):
    """Draw the tiers from the bottom up, each a line of rows or columns of rows, with counts[k]
    lanes in the channel below tier k. Returns the channels, the span of every tier, the boxes
    that devices and rings occupy and the MIM spans of each tier."""
    y, channels, spans, boxes, plates = 0.0, [], [], [], []
    for index, tier in enumerate(tiers):
        # keep unrelated n-wells off the deep n-well, and metal 3 off the MIM bottom plate
        after_iso = index and any(row.kind == "nmos_iso" for item in tiers[index - 1] for row in item)
        high = CHANNEL_MARGIN + (1.6 if any(row.kind == "mim" for item in tier for row in item) else 0.0)
        height = max(CHANNEL_MIN, counts[index] * TRACK_PITCH + CHANNEL_MARGIN + high,
                     ISO_CLEAR if after_iso else 0.0)
        channels.append((y, y + height, CHANNEL_MARGIN))
        y += height
        top, cursor, mims, previous = y, 0.0, [], None
        for item in tier:
            kinds = {row.kind for row in item}
            # part a deep n-well from its neighbours by more than the n-well space
            gap = ISO_GAP if previous and "nmos_iso" in previous | kinds else ROW_GAP
            x = cursor + (gap if previous else 0.0) + max(left_reach(row) for row in item)
            # a column stacks its rows upwards at one x
            floor, right = y, cursor
            for row in item:
                boxes += place(drawing, row, table, x, floor)
                if row.kind == "mim":
                    mims.append((row.bound[0], row.bound[2]))
                floor = row.bound[3] + ROW_GAP
                right = max(right, row.bound[2])
                top = max(top, row.bound[3])
            cursor, previous = right, kinds
        plates.append(mims)
        spans.append((y, top))
        y = top
    channels.append((y, y + max(CHANNEL_MIN, counts[-1] * TRACK_PITCH + 2 * CHANNEL_MARGIN), CHANNEL_MARGIN))
    return channels, spans, boxes, plates


def build():
    table = mos_table()
    tiers = [[[Row(*entry) for entry in item] if isinstance(item, list) else [Row(*item)] for item in tier]
             for tier in TIERS]

    # find the lanes of each channel on a scratch drawing, then draw with channels that hold them
    channels, spans, _, plates = stack(Drawing(), tiers, table, [0] * (len(tiers) + 1))
    counts = route(Drawing(), tiers, channels, spans, plates, lanes_only=True)
    drawing = Drawing()
    channels, spans, boxes, plates = stack(drawing, tiers, table, counts)
    again = route(drawing, tiers, channels, spans, plates)
    if again != counts:
        raise SystemExit(f"channel lanes changed between passes: {counts} against {again}")
    return drawing, boxes


def rows_of(tier):
    return [row for item in tier for row in item]


def channel_pins(tiers):
    """Pins of each channel: channel k lies below tier k."""
    found = [[] for _ in range(len(tiers) + 1)]
    for index, tier in enumerate(tiers):
        for row in rows_of(tier):
            for pin in row.pins:
                found[index if pin.side == "bottom" else index + 1].append(pin)
    return found


class Lane:
    """One track height: the spans taken on it, each with the clearance it asks of others."""

    def __init__(self, y, channel=True):
        self.y, self.channel, self.taken = y, channel, []

    def fits(self, a, b, clear):
        return all(b + max(clear, other) < x0 or a - max(clear, other) > x1 for x0, x1, other, _ in self.taken)

    def take(self, a, b, clear, quiet=False):
        self.taken.append((a, b, clear, quiet))


def row_lanes(tiers, spans, index):
    """Lanes over the rows next to channel index: the upper half of the tier below and the lower
    half of the tier above. Rows that carry quiet nets and MIM plates are kept clear of them."""
    lanes = []
    for tier, upper in ((index - 1, False), (index, True)):
        if not 0 <= tier < len(tiers):
            continue
        bottom, top = spans[tier]
        middle = (bottom + top) / 2
        heights = []
        for step in range(1000):
            y = bottom + ROW_EDGE + (step + 0.5) * TRACK_PITCH if upper else top - ROW_EDGE - (step + 0.5) * TRACK_PITCH
            if (y + TRACK_PITCH / 2 > middle) if upper else (y - TRACK_PITCH / 2 < middle):
                break
            heights.append(y)
        keep_out = [row.bound for row in rows_of(tiers[tier]) if row.quiet or row.kind == "mim"]
        for y in heights:
            lane = Lane(y, channel=False)
            for x0, y0, x1, y1 in keep_out:
                if y0 - 1.0 < y < y1 + 1.0:
                    lane.take(x0, x1, 1.0)
            lanes.append(lane)
    return lanes


def route(drawing, tiers, channels, spans, plates, lanes_only=False):
    """Stubs, tracks and spines; returns the lanes that each channel needs beside those over the rows."""
    pins_of = channel_pins(tiers)

    # give each net that spans channels a metal 4 spine
    reach = {}
    for index, pins in enumerate(pins_of):
        for pin in pins:
            reach.setdefault(pin.net, []).append((index, (pin.x0 + pin.x1) / 2))
    spines, taken = {}, []
    for net in sorted(reach, key=lambda net: -len(reach[net])):
        used = sorted({index for index, _ in reach[net]})
        if len(used) < 2:
            continue
        low, high = used[0], used[-1]
        centre = sorted(x for _, x in reach[net])[len(reach[net]) // 2]
        slot = round(centre / SPINE_PITCH)
        candidates = sorted(range(0, 1000), key=lambda slot_: abs(slot_ - slot))

        def crosses_plate(slot_):
            x = slot_ * SPINE_PITCH
            return any(a - 1.0 < x < b + 1.0 for tier in range(low, high) for a, b in plates[tier])

        # a metal 4 spine must never cross a MIM top plate
        candidate = next(slot_ for slot_ in candidates if not crosses_plate(slot_)
                         and all(other != slot_ or high < a or low > b for other, a, b in taken))
        taken.append((candidate, low, high))
        spines[net] = (candidate * SPINE_PITCH, low, high)

    # lay the tracks of each channel
    track_y, lane_counts = {}, []
    for index, pins in enumerate(pins_of):
        bottom, top, low = channels[index]
        extent = {}
        for pin in pins:
            a, b = extent.get(pin.net, (pin.x0, pin.x1))
            extent[pin.net] = (min(a, pin.x0), max(b, pin.x1))
        for net, (a, b) in list(extent.items()):
            if net in spines and spines[net][1] <= index <= spines[net][2]:
                x = spines[net][0]
                extent[net] = (min(a, x - 0.3), max(b, x + 0.3))
        track_y[index, "extent"] = extent
        inside = []

        def channel_lane(number):
            while len(inside) <= number:
                inside.append(Lane(bottom + low + (len(inside) + 0.5) * TRACK_PITCH))
            return inside[number]

        # quiet nets take the lowest lanes of the channel, away from every other track
        for net in sorted(net for net in extent if net in QUIET):
            a, b = extent[net]
            number = 0
            while not channel_lane(number).fits(a, b, QUIET_CLEAR):
                number += 1
            channel_lane(number).take(a, b, QUIET_CLEAR, quiet=True)
            track_y[index, net] = channel_lane(number)

        # the lane above a quiet track stays clear of it
        for number in range(len(inside) if inside else 0, 0, -1):
            for a, b, _, quiet in list(channel_lane(number - 1).taken):
                if quiet:
                    channel_lane(number).take(a, b, QUIET_CLEAR)

        # other nets go over the rows first, then into the channel
        over = row_lanes(tiers, spans, index)
        for net in sorted((net for net in extent if net not in QUIET), key=lambda net: extent[net][0]):
            a, b = extent[net]
            lane = next((lane for lane in over + inside if lane.fits(a, b, 0.6)), None)
            if lane is None:
                lane = channel_lane(len(inside))
            lane.take(a, b, 0.6)
            track_y[index, net] = lane
        lane_counts.append(len(inside))
        for net in extent:
            track_y[index, net] = track_y[index, net].y
    if lanes_only:
        return lane_counts

    # drop a metal 2 stub from every pin to its track; stubs may pass over rows, so they share one plan
    stubs = {}
    for index, pins in enumerate(pins_of):
        extent = track_y[index, "extent"]
        for pin in sorted(pins, key=lambda pin: pin.x1 - pin.x0):
            ty = track_y[index, pin.net]
            low, high = sorted((pin.y, ty))
            first = math.ceil((pin.x0 + 0.15) / STUB_PITCH)
            last = math.floor((pin.x1 - 0.15) / STUB_PITCH)
            centre = round((pin.x0 + pin.x1) / 2 / STUB_PITCH)

            def free(slot):
                return all(high + 0.45 < a or low - 0.45 > b for a, b, _ in stubs.get(slot, []))

            def beside(slot):
                """Stub length of other nets in the neighbouring slots, which couples to this stub."""
                return sum(max(0.0, min(high, b) - max(low, a)) for near in (slot - 1, slot + 1)
                           for a, b, net in stubs.get(near, []) if net != pin.net)

            order = sorted((slot for slot in range(first, last + 1) if free(slot)),
                           key=lambda slot: (beside(slot), abs(slot - centre)))
            if not order:
                raise SystemExit(f"no room for a stub of {pin.net} at x {pin.x0:.2f} to {pin.x1:.2f}")
            slot = order[0]
            stubs.setdefault(slot, []).append((low, high, pin.net))
            x = slot * STUB_PITCH
            pin.x = x
            drawing.box("met2", x - STUB_WIDTH / 2, low - 0.2, x + STUB_WIDTH / 2, high + 0.2)
            drawing.square("via2", x, ty, 0.2)
            if pin.level == 1:
                drawing.square("via1", x, pin.y, 0.15)
            elif pin.level == 3:
                drawing.square("via2", x, pin.y, 0.2)
            else:
                drawing.box("met3", x - 0.3, pin.y - 0.3, x + 0.3, pin.y + 0.9)
                drawing.square("via2", x, pin.y, 0.2)
                drawing.square("via3", x, pin.y + 0.55, 0.2)
        for net in extent:
            ty = track_y[index, net]
            a = min(pin.x for pin in pins if pin.net == net) - 0.3
            b = max(pin.x for pin in pins if pin.net == net) + 0.3
            if net in spines and spines[net][1] <= index <= spines[net][2]:
                sx = spines[net][0]
                a, b = min(a, sx - 0.3), max(b, sx + 0.3)
                drawing.square("via3", sx, ty, 0.2)
            drawing.box("met3", a, ty - TRACK_WIDTH / 2, b, ty + TRACK_WIDTH / 2)
            drawing.tracks[index, net] = (ty, a, b)
            if net in PORTS and (net, "labelled") not in track_y:
                track_y[net, "labelled"] = True
                drawing.label(net, (a + b) / 2, ty)

    for net, (x, low, high) in spines.items():
        drawing.box("met4", x - SPINE_WIDTH / 2, track_y[low, net] - 0.25, x + SPINE_WIDTH / 2, track_y[high, net] + 0.25)
    return lane_counts


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    print("drawing osc_core", flush=True)
    drawing, boxes = build()
    drawing.layout.write(str(out))
    box = drawing.top.dbbox()

    # count overlapping boxes once
    occupied = db.Region()
    for x0, y0, x1, y1 in boxes:
        occupied.insert(db.Box(*(round(value / drawing.layout.dbu) for value in (x0, y0, x1, y1))))
    used = occupied.merged().area() * drawing.layout.dbu ** 2
    print(f"wrote {out} ({box.width():.1f} x {box.height():.1f} um)")
    print(f"device and ring area {used:.0f} um2 of a {box.width() * box.height():.0f} um2 box, "
          f"{100 * (1 - used / (box.width() * box.height())):.1f}% empty")


if __name__ == "__main__":
    main()
