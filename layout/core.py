# ==========================================================================
# core.py
# Layout of the divqn core, retimer and mixer
# ==========================================================================

import os
import sys
from collections import defaultdict

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# --------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------

METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXTS = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
SUBSTRATE_TEXT = (40, 25)
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64}
WIRE = 0.4
PITCH = 0.8

# --------------------------------------------------------------------------
# Drawing with nets
# --------------------------------------------------------------------------


class Sheet:
    """One cell of the layout, with the net of every shape kept for the spacing check."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.shapes = []

    def rect(self, metal, x1, y1, x2, y2, net):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*METALS[metal])).insert(box)
        self.shapes.append((metal, box, net))

    def mark(self, metal, x1, y1, x2, y2, net):
        """A shape the kit's cell already draws, kept only for the check."""
        self.shapes.append((metal, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def hline(self, metal, y, x1, x2, net, width=WIRE):
        half = width / 2
        self.rect(metal, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half, net)

    def vline(self, metal, x, y1, y2, net, width=WIRE):
        half = width / 2
        self.rect(metal, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half, net)

    def cut(self, via, x, y, size):
        half = size / 2
        self.cell.shapes(self.layout.layer(*VIAS[via])).insert(db.DBox(x - half, y - half, x + half, y + half))

    def stack(self, x, y, low, high, net, flat_m2=False):
        """Vias from metal low up to metal high at one point, with a landing pad on each metal.

        flat_m2 lands on a device's own Metal1 bar, which is too narrow for a square pad, and keeps the
        Metal2 pad clear of the emitter strip beside it.
        """
        for metal in range(low, high + 1):
            if metal == 1 and flat_m2:
                continue
            if metal == 6:
                half = 0.85
            elif metal == 5 and high == 6:
                half = 0.35
            elif metal == 2 and flat_m2:
                self.rect(2, x - 0.4, y - 0.1, x + 0.4, y + 0.1, net)
                continue
            else:
                half = 0.2
            self.rect(metal, x - half, y - half, x + half, y + half, net)
        for via in range(low, high):
            self.cut(via, x, y, 0.42 if via == 5 else 0.19)

    def label(self, metal, x, y, text):
        layer = SUBSTRATE_TEXT if metal == 0 else TEXTS[metal]
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, device, params, x, y, turn=0):
        pcell = self.layout.create_cell(device, "SG13_dev", params)
        trans = db.DCplxTrans(1, turn, False, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def child(self, other, trans, nets):
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), trans))
        for metal, box, net in other.shapes:
            self.shapes.append((metal, box.transformed(trans), nets(net)))


# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------


class Npn:
    """npn13G2 with its origin on the first emitter: collector bar above, base bar below, emitter strip on Metal2."""

    def __init__(self, sheet, x, y, fingers, nets):
        collector, base, emitter = nets
        self.sheet, self.x, self.y = sheet, x, y
        self.span = 1.85 * (fingers - 1)
        sheet.place("npn13G2", {"Nx": fingers}, x, y)
        top = 1.25 if fingers == 1 else 1.46
        self.collector_y = y + (1.13 if fingers == 1 else 1.24)
        self.base_y = y - 1.14
        sheet.mark(1, x - 0.925, y + 1.01, x + self.span + 0.925, y + top, collector)
        sheet.mark(1, x - 0.975, y - 1.26, x + self.span + 0.975, y - 1.02, base)
        sheet.mark(1, x - 0.925, y - 0.785, x + self.span + 0.925, y + 0.77, emitter)
        sheet.mark(2, x - 0.925, y - 0.785, x + self.span + 0.925, y + 0.77, emitter)
        self.nets = nets
        self.right = x + self.span + 0.925
        self.emitter_x = self.right + 0.7

    def collector(self, dx, up_to):
        """Via on the collector bar and a Metal2 riser up to a Metal3 track."""
        x = self.x + dx
        net = self.nets[0]
        self.sheet.stack(x, self.collector_y, 1, 2, net, flat_m2=True)
        self.sheet.vline(2, x, self.collector_y + 0.1, up_to, net)
        self.sheet.stack(x, up_to, 2, 3, net)

    def base(self, dx, down_to):
        x = self.x + dx
        net = self.nets[1]
        self.sheet.stack(x, self.base_y, 1, 2, net, flat_m2=True)
        self.sheet.vline(2, x, self.base_y - 0.1, down_to, net)
        self.sheet.stack(x, down_to, 2, 3, net)

    def emitter(self, *ends):
        """Emitter strip led out to the right on Metal2, then up or down to Metal3 tracks."""
        net = self.nets[2]
        self.sheet.rect(2, self.right - 0.1, self.y - 0.3, self.emitter_x + 0.15, self.y + 0.3, net)
        for end in ends:
            self.sheet.vline(2, self.emitter_x, self.y, end, net)
            self.sheet.stack(self.emitter_x, end, 2, 3, net)


class Resistor:
    """rppd standing on its lower contact; ends are the centres of the two contacts."""

    def __init__(self, sheet, x, y, width, length, nets, turn=0):
        self.sheet = sheet
        trans = sheet.place("rppd", {"w": f"{width}u", "l": f"{length}u"}, x, y, turn)
        self.ends = []
        for (y1, y2), net in zip([(-0.43, -0.13), (length + 0.13, length + 0.43)], nets):
            box = db.DBox(0.02, y1, width - 0.02, y2).transformed(trans)
            sheet.mark(1, box.left, box.bottom, box.right, box.top, net)
            self.ends.append((box.center().x, box.center().y, net))

    def lead(self, end, to):
        """Via on one contact and Metal2 up or down to a Metal3 track."""
        x, y, net = self.ends[end]
        self.sheet.stack(x, y, 1, 2, net)
        self.sheet.vline(2, x, y, to, net)
        self.sheet.stack(x, to, 2, 3, net)


class Mim:
    """cap_cmim with its origin at the lower left of the MIM: TopMetal1 is the first net, Metal5 the second."""

    def __init__(self, sheet, x, y, width, length, nets):
        self.sheet, self.x, self.y, self.width, self.length = sheet, x, y, width, length
        sheet.place("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)
        sheet.mark(5, x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6, nets[1])
        sheet.mark(6, x + 0.08, y + 0.08, x + width - 0.08, y + length - 0.08, nets[0])
        self.nets = nets

    def top_at(self, x, y, horizontal=False):
        """TopMetal1 from the plate to a stack point outside it, then down to Metal2.

        The stack stands clear of the Metal5 bottom plate, since TopVia1 needs a Metal5 island of its own.
        """
        net = self.nets[0]
        sheet = self.sheet
        inside_x = min(max(x, self.x + 1.0), self.x + self.width - 1.0)
        inside_y = min(max(y, self.y + 1.0), self.y + self.length - 1.0)
        sheet.rect(6, inside_x - 1.0, inside_y - 1.0, inside_x + 1.0, inside_y + 1.0, net)
        if horizontal:
            sheet.rect(6, min(inside_x, x) - 1.0, y - 1.0, max(inside_x, x) + 1.0, y + 1.0, net)
            sheet.rect(6, inside_x - 1.0, min(inside_y, y) - 1.0, inside_x + 1.0, max(inside_y, y) + 1.0, net)
        else:
            sheet.rect(6, x - 1.0, min(inside_y, y) - 1.0, x + 1.0, max(inside_y, y) + 1.0, net)
            sheet.rect(6, min(inside_x, x) - 1.0, inside_y - 1.0, max(inside_x, x) + 1.0, inside_y + 1.0, net)
        sheet.stack(x, y, 2, 6, net)

    def bottom_at(self, x, y, low=2):
        self.sheet.stack(x, y, low, 5, self.nets[1])


def ptap(sheet, x, y, up_to, net="vss"):
    """Substrate tie with its Metal2 lead to a supply track."""
    sheet.place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)
    sheet.mark(1, x - 0.42, y - 0.47, x + 0.42, y + 0.47, net)
    sheet.stack(x, y, 1, 2, net)
    sheet.vline(2, x, y, up_to, net)
    sheet.stack(x, up_to, 2, 3, net)


# --------------------------------------------------------------------------
# Floorplan, in um, quadrant of P0 (upper right); the others are mirror images
# --------------------------------------------------------------------------

GATE_X, GATE_Y = 10.0, 34.0          # origin of the gate row
RISERS = {"clk": 4.6, "clkb": 5.4, "dat": 6.2, "datb": 7.0, "vup": 7.8, "bsink": 8.6}
RISER_FOOT = 0.8                     # risers start just above the first bar
QUAD_X, QUAD_Y = 4.5, 11.3           # first emitter of the quad device
STAR_X = 11.0                        # Metal2 from the quad emitters to the tail collector
FEEDBACK_X = 18.1
CLO_X, CLO_Y = 22.0, 8.6
CBB_X, CBB_Y = 6.0, 60.0
BB_X = 14.0                          # Metal4 from the collector to C_BB
P_STACK_Y = 23.0
VSS_Y, VCC_Y = GATE_Y + 17.5, GATE_Y + 19.5
EAST = 88.5                          # supply straps joining upper and lower quadrants
BAND_VCC, BAND_VSS = 7.2, -7.2
CRF_X = -152.0
PIN_X = 93.0                         # east edge, baseband pins
PIN_Y = {"bip": 55.4, "bqp": 57.8, "bin": 57.8, "bqn": 55.4}


def gate(sheet):
    """AND gate with its driver, one row of HBTs between an upper and a lower track channel."""
    x0, y0 = GATE_X, GATE_Y
    up = {name: y0 + 4.6 + PITCH * index for index, name in
          enumerate(["tail", "upper", "bal", "nand", "yand", "vdrv", "stail", "p"])}
    down = {name: y0 - 4.2 - PITCH * index for index, name in
            enumerate(["bsink", "clk", "clkb", "dat", "datb", "vup"])}
    row = {}
    for index, (name, nets) in enumerate([
            ("qdrv", ("vdrv", "yand", "p")),
            ("qtail", ("tail", "bsink", "stail")),
            ("qlow", ("upper", "clk", "tail")),
            ("qlowb", ("bal", "clkb", "tail")),
            ("qdat", ("nand", "dat", "upper")),
            ("qdatb", ("yand", "datb", "upper")),
            ("qbal", ("yand", "vup", "bal"))]):
        row[name] = Npn(sheet, x0 + 4 + 11 * index, y0, 2, nets)

    # collectors up, bases down
    for name, device in row.items():
        if name != "qdrv":
            device.collector(0.9, up[device.nets[0]])
            device.base(0.9, down[device.nets[1]])
    row["qdrv"].collector(0.9, up["vdrv"])

    # driver base from the yand track, beside the device
    drv = row["qdrv"]
    sheet.rect(1, drv.x - 1.7, drv.base_y - 0.12, drv.x - 0.9, drv.base_y + 0.12, "yand")
    sheet.stack(drv.x - 1.5, drv.base_y, 1, 2, "yand", flat_m2=True)
    sheet.vline(2, drv.x - 1.5, drv.base_y, up["yand"], "yand")
    sheet.stack(drv.x - 1.5, up["yand"], 2, 3, "yand")

    # emitters
    row["qtail"].emitter(up["stail"])
    row["qlow"].emitter(up["tail"])
    row["qlowb"].emitter(up["tail"])
    row["qdat"].emitter(up["upper"])
    row["qdatb"].emitter(up["upper"])
    row["qbal"].emitter(up["bal"])
    drv.emitter(up["p"])

    # loads and sinks
    bottom = y0 + 11.0
    loads = [Resistor(sheet, x0 + 0.5, bottom, 4, 0.66, ("vdrv", "vcc")),      # rcol
             Resistor(sheet, x0 + 8.0, bottom, 2, 4.4, ("p", "vss")),        # rdrv
             Resistor(sheet, x0 + 16.0, bottom, 2, 1.28, ("stail", "vss")),    # rtail
             Resistor(sheet, x0 + 44.0, bottom, 2, 1.06, ("nand", "vcc")),     # rnand
             Resistor(sheet, x0 + 55.0, bottom, 2, 1.06, ("yand", "vcc"))]     # ryand
    for load in loads:
        load.lead(0, up[load.ends[0][2]])
        load.lead(1, VSS_Y if load.ends[1][2] == "vss" else VCC_Y)

    # tracks
    members = defaultdict(list)
    for shape_metal, box, net in sheet.shapes:
        if shape_metal == 2:
            members[net].append(box.center().x)
    for net, y in up.items():
        sheet.hline(3, y, min(members[net]), max(members[net]), net)
    for net, y in down.items():
        device = next(d for d in row.values() if d.nets[1] == net)
        sheet.hline(3, y, RISERS[net], device.x + 0.9, net)

    # substrate ties
    for x in [x0 + 4.0, x0 + 12.5, x0 + 25.0, x0 + 35.0, x0 + 51.0, x0 + 66.0, x0 + 75.0]:
        ptap(sheet, x, y0 + 13.5, VSS_Y)

    # supplies
    sheet.hline(3, VSS_Y, 0.0, EAST + 0.5, "vss", width=1.0)
    sheet.hline(3, VCC_Y, 0.0, EAST + 2.0, "vcc", width=1.0)

    # risers from the bars to the input tracks
    for net, x in RISERS.items():
        sheet.vline(4, x, RISER_FOOT, down[net], net)
        sheet.stack(x, down[net], 3, 4, net)
    return drv


def path(sheet, driver):
    """Quad device, feedback resistor, C_LO, R_BB and C_BB of one phase."""
    quad = Npn(sheet, QUAD_X, QUAD_Y, 6, ("bb", "base", "emit"))

    # emitter strip joined to its mirror image, and the star down to the tail collector
    sheet.rect(2, 0.0, QUAD_Y - 0.785, QUAD_X, QUAD_Y + 0.77, "emit")
    sheet.vline(2, STAR_X, 0.0, QUAD_Y, "emit")

    # base to C_LO and R_FB
    sheet.rect(1, quad.right, quad.base_y - 0.12, CLO_X + 0.1, quad.base_y + 0.12, "base")
    feedback = Resistor(sheet, FEEDBACK_X, quad.base_y + 0.28, 1, 3.62, ("base", "bb"))
    c_lo = Mim(sheet, CLO_X, CLO_Y, 11.5, 11.5, ("p", "base"))
    c_lo.bottom_at(CLO_X - 0.1, quad.base_y, low=1)

    # collector to R_FB and up to C_BB
    top_x, top_y, _ = feedback.ends[1]
    sheet.stack(BB_X, quad.y + 1.24, 1, 2, "bb", flat_m2=True)
    sheet.vline(2, BB_X, quad.y + 1.24, top_y, "bb")
    sheet.hline(2, top_y, BB_X, top_x, "bb")
    sheet.stack(top_x, top_y, 1, 2, "bb")
    sheet.stack(BB_X, top_y, 2, 4, "bb")

    # P wire, driver emitter to the C_LO top plate
    sheet.vline(2, driver.emitter_x, driver.y, P_STACK_Y, "p")
    c_lo.top_at(driver.emitter_x, P_STACK_Y, horizontal=True)

    # baseband load at the edge
    c_bb = Mim(sheet, CBB_X, CBB_Y, 42, 42, ("vcc", "bb"))
    sheet.vline(4, BB_X, top_y, CBB_Y + 1.0, "bb")
    c_bb.bottom_at(BB_X, CBB_Y + 1.0, low=4)
    c_bb.top_at(EAST - 36.0, VCC_Y)
    r_bb = Resistor(sheet, 8.0, VCC_Y + 1.6, 2, 2.2, ("vcc", "bb"))
    x, y, _ = r_bb.ends[0]
    sheet.stack(x, y, 1, 2, "vcc")
    sheet.vline(2, x, y, VCC_Y, "vcc")
    sheet.stack(x, VCC_Y, 2, 3, "vcc")
    x, y, _ = r_bb.ends[1]
    sheet.stack(x, y, 1, 4, "bb")
    sheet.hline(4, y, x, BB_X, "bb")


def quadrant(layout):
    sheet = Sheet(layout, "core_quadrant")
    driver = gate(sheet)
    path(sheet, driver)
    return sheet


# --------------------------------------------------------------------------
# Top cell
# --------------------------------------------------------------------------

# phase: placement, baseband port, gate inputs clk clkb dat datb
PHASES = {
    "p0":   (db.DCplxTrans(1, 0, False, 0, 0),   "bip", ("ck", "ckb", "sb", "s")),
    "p90":  (db.DCplxTrans(1, 180, True, 0, 0),  "bqp", ("ckb", "ck", "m", "mb")),
    "p180": (db.DCplxTrans(1, 180, False, 0, 0), "bin", ("ck", "ckb", "s", "sb")),
    "p270": (db.DCplxTrans(1, 0, True, 0, 0),    "bqn", ("ckb", "ck", "mb", "m")),
}
SHARED = {"vcc", "vss", "emit", "vup", "bsink"}
# The data pairs keep 2 um from the clock pair, so that S and SB (M and MB) couple alike.
STEMS = {"mb": -3.6, "m": -2.8, "ckb": -0.4, "ck": 0.4, "s": 2.8, "sb": 3.6}
BARS = {"ck": 0.8, "ckb": 1.6, "s": 2.4, "sb": 3.2, "m": 4.0, "mb": 4.8}
SOUTH = -104.0


def renamer(phase, port, inputs):
    mapping = dict(zip(["clk", "clkb", "dat", "datb"], inputs), bb=port, p=phase)

    def rename(net):
        if net in SHARED:
            return net
        return mapping.get(net, f"{phase}.{net}")
    return rename


def clock_tree(sheet):
    """CK, CKB, M, MB, S and SB up the spine from the south edge, and an H of bars to the four gates."""
    for net, x in STEMS.items():
        sheet.vline(4, x, SOUTH, BARS[net], net)
        sheet.label(4, x, SOUTH + 0.5, net)
    columns = defaultdict(lambda: defaultdict(list))
    for phase, (trans, _, inputs) in PHASES.items():
        for role, net in zip(["clk", "clkb", "dat", "datb"], inputs):
            point = trans * db.DPoint(RISERS[role], RISER_FOOT)
            side = "upper" if point.y > 0 else "lower"
            columns[side][net].append(point.x)
    for side, sign in [("upper", 1), ("lower", -1)]:
        for net, xs in columns[side].items():
            y = sign * BARS[net]
            sheet.hline(3, y, min(xs + [STEMS[net]]), max(xs + [STEMS[net]]), net)
            for x in xs + [STEMS[net]]:
                sheet.stack(x, y, 3, 4, net)

    # bias bars, one for both halves
    for net, y in [("vup", 5.6), ("bsink", 6.4)]:
        for x in [-RISERS[net], RISERS[net]]:
            sheet.vline(4, x, -RISER_FOOT, y, net)
            sheet.stack(x, y, 3, 4, net)


def baseband_pins(sheet):
    """Metal5 from each collector line to the east edge, where the baseband amplifiers sit."""
    for phase, (trans, port, _) in PHASES.items():
        start = trans * db.DPoint(BB_X, PIN_Y[port])
        sheet.stack(start.x, start.y, 4, 5, port)
        sheet.hline(5, start.y, start.x, PIN_X, port, width=0.6)
        sheet.label(5, PIN_X - 0.3, start.y, port)


def band(sheet):
    """Tail sink under the emitter star, with the tail bias to the west and the retimer bias to the east."""
    tail = Npn(sheet, -8.325, 0.0, 10, ("emit", "btail", "etail"))

    # collector to the star on both sides
    sheet.rect(1, -11.3, 1.02, 11.3, 1.46, "emit")
    for x in [-STAR_X, STAR_X]:
        sheet.stack(x, 1.24, 1, 2, "emit")

    # emitter out between the bars to the tail resistor
    sheet.rect(1, -13.0, -0.25, -8.0, 0.25, "etail")
    sheet.stack(-12.5, 0.0, 1, 2, "etail")
    r_tail = Resistor(sheet, -23.0, -5.8, 10, 2.6, ("vss", "etail"))
    x, y, _ = r_tail.ends[1]
    sheet.vline(2, -12.5, 0.0, y, "etail")
    sheet.hline(2, y, -12.5, -13.5, "etail")
    sheet.stack(-13.5, y, 1, 2, "etail")
    r_tail.lead(0, BAND_VSS)

    # tail bias, west
    sheet.rect(1, -35.6, -1.26, tail.x - 0.9, -1.02, "btail")
    r_bias = Resistor(sheet, -36.0, -1.64, 1, 10, ("btail", "bref"), turn=90)
    ref = Npn(sheet, -54.0, 0.0, 1, ("bref", "bref", "eref"))
    sheet.rect(1, -53.1, -1.26, -46.2, -1.02, "bref")
    sheet.rect(1, -52.6, -1.26, -52.3, 2.65, "bref")
    sheet.rect(1, -53.1, 1.01, -52.3, 1.25, "bref")
    r_ref = Resistor(sheet, -38.0, 2.0, 1, 10, ("vcc", "bref"), turn=90)
    sheet.rect(1, -52.6, 2.35, -48.2, 2.65, "bref")
    r_ref.lead(0, BAND_VCC)
    r_eref = Resistor(sheet, -43.0, -5.5, 1, 6.6, ("vss", "eref"), turn=90)
    x, y, _ = r_eref.ends[1]
    ref.emitter()
    sheet.vline(2, ref.emitter_x, 0.0, y, "eref")
    sheet.hline(2, y, ref.emitter_x, x, "eref")
    sheet.stack(x, y, 1, 2, "eref")
    r_eref.lead(0, BAND_VSS)
    c_bias = Mim(sheet, -82.0, -22.5, 20, 20, ("btail", "vss"))
    c_bias.top_at(-30.0, -1.14, horizontal=True)
    sheet.stack(-30.0, -1.14, 1, 2, "btail")
    c_bias.bottom_at(-70.0, BAND_VSS, low=3)

    # retimer bias, east
    r_upper = Resistor(sheet, 73.0, -5.5, 1, 32.8, ("vup", "vss"), turn=90)
    r_upper.lead(1, BAND_VSS)
    r_upper.lead(0, 5.6)
    r_sink = Resistor(sheet, 68.0, -3.5, 1, 27.4, ("bsink", "vcc"), turn=90)
    r_sink.lead(1, BAND_VCC)
    r_sink.lead(0, 6.4)
    r_sref = Resistor(sheet, 74.0, -1.5, 1, 10, ("sref", "vss"), turn=90)
    r_sref.lead(1, BAND_VSS)
    r_top = Resistor(sheet, 62.0, 1.0, 1, 1.28, ("vcc", "vup"), turn=90)
    r_top.lead(0, BAND_VCC)
    r_top.lead(1, 5.6)
    sink = Npn(sheet, 80.0, 0.0, 1, ("bsink", "bsink", "sref"))
    sheet.rect(1, 78.5, -1.26, 79.1, -1.02, "bsink")
    sheet.rect(1, 78.5, -1.26, 78.8, 2.6, "bsink")
    sheet.rect(1, 78.5, 1.01, 79.1, 1.25, "bsink")
    sheet.stack(78.65, 2.4, 1, 2, "bsink")
    sheet.vline(2, 78.65, 2.4, 6.4, "bsink")
    sheet.stack(78.65, 6.4, 2, 3, "bsink")
    sheet.rect(2, 78.0 - 0.15, -0.3, sink.x - 0.9, 0.3, "sref")
    sheet.vline(2, 78.0, 0.0, -1.0, "sref")
    x, y, _ = r_sref.ends[0]
    sheet.hline(2, -1.0, x, 78.0, "sref")
    sheet.stack(x, y, 1, 2, "sref")
    c_up = Mim(sheet, 38.0, -6.9, 12, 12, ("vup", "vss"))
    c_up.top_at(44.0, 8.8)
    sheet.vline(2, 44.0, 8.8, 5.6, "vup")
    sheet.stack(44.0, 5.6, 2, 3, "vup")
    c_up.bottom_at(44.0, BAND_VSS, low=3)
    c_sink = Mim(sheet, 54.0, -6.9, 12, 12, ("bsink", "vss"))
    c_sink.top_at(58.0, 8.8)
    sheet.vline(2, 58.0, 8.8, 6.4, "bsink")
    sheet.stack(58.0, 6.4, 2, 3, "bsink")
    c_sink.bottom_at(58.0, BAND_VSS, low=3)
    sheet.hline(3, 5.6, -RISERS["vup"], 73.28, "vup")
    sheet.hline(3, 6.4, -RISERS["bsink"], 78.65, "bsink")

    # substrate ties
    for x in [-60.0, -28.0, 16.0, 30.0]:
        ptap(sheet, x, -5.0, BAND_VSS)

    # rails and straps
    sheet.hline(3, BAND_VCC, -EAST - 1.5, EAST + 1.5, "vcc", width=0.6)
    sheet.hline(3, BAND_VSS, -EAST, EAST, "vss", width=0.6)
    for side in [-1, 1]:
        x_vss, x_vcc = side * EAST, side * (EAST + 1.5)
        sheet.vline(4, x_vss, -VSS_Y, VSS_Y, "vss", width=1.0)
        sheet.vline(4, x_vcc, -VCC_Y, VCC_Y, "vcc", width=1.0)
        for y in [-VSS_Y, BAND_VSS, VSS_Y]:
            sheet.stack(x_vss, y, 3, 4, "vss")
        for y in [-VCC_Y, BAND_VCC, VCC_Y]:
            sheet.stack(x_vcc, y, 3, 4, "vcc")
    sheet.label(4, EAST, 0.0, "vss")
    sheet.label(4, EAST + 1.5, 0.0, "vcc")
    sheet.label(0, 16.0, -5.0, "vss")

    # RF coupling at the west edge
    Mim(sheet, CRF_X, -28.0, 56, 56, ("rf", "emit"))
    sheet.stack(-STAR_X, 0.0, 2, 5, "emit")
    sheet.hline(5, 0.0, -STAR_X, CRF_X + 2.0, "emit", width=1.0)
    sheet.label(6, CRF_X + 28.0, 0.0, "rf")


def core(layout):
    top = Sheet(layout, "core")
    part = quadrant(layout)
    for phase, (trans, port, inputs) in PHASES.items():
        top.child(part, trans, renamer(phase, port, inputs))
    baseband_pins(top)
    clock_tree(top)
    band(top)
    return top


# --------------------------------------------------------------------------
# Checks before the kit's decks
# --------------------------------------------------------------------------

def clashes(sheet):
    """Shapes of two nets on one metal that touch or sit closer than the metal's spacing."""
    found = []
    by_metal = defaultdict(lambda: defaultdict(db.Region))
    for metal, box, net in sheet.shapes:
        by_metal[metal][net].insert(db.Box(round(box.left * 1000), round(box.bottom * 1000),
                                           round(box.right * 1000), round(box.top * 1000)))
    for metal, nets in by_metal.items():
        grown = {net: region.merged().sized(round(SPACE[metal] * 1000) // 2) for net, region in nets.items()}
        names = sorted(nets)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                overlap = grown[first] & grown[second]
                if not overlap.is_empty():
                    box = overlap.bbox()
                    found.append(f"metal{metal}: {first} and {second} at ({box.center().x / 1000:g}, {box.center().y / 1000:g})")
    return found


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/core/core.gds"
    png = argv[2] if len(argv) > 2 else None
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = core(layout)
    problems = clashes(top)
    for problem in problems:
        print(f"clash: {problem}", file=sys.stderr)
    layout.write(gds)
    if png:
        render(gds, png)
    return 1 if problems else 0


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
