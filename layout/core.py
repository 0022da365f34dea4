# ==========================================================================
# core.py
# Layout of the divqn core, retimer and mixer
# ==========================================================================

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

# --------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------

TOP1, TOP2 = 6, 7
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), TOP1: (126, 0), TOP2: (134, 0)}
NAMES = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", TOP1: "TopMetal1", TOP2: "TopMetal2"}
TEXTS = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), TOP1: (126, 25), TOP2: (134, 25)}
SUBSTRATE_TEXT = (40, 25)
SPACE = {1: 0.22, 2: 0.24, 3: 0.24, 4: 0.24, 5: 0.24, TOP1: 1.64, TOP2: 2.0}

# via n joins metal n to metal n + 1: size, space, space in an array over 3 by 3, enclosures below and above
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
VIA_NAMES = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}
CUT = {1: (0.19, 0.22, 0.29, 0.05, 0.05), 2: (0.19, 0.22, 0.29, 0.05, 0.05),
       3: (0.19, 0.22, 0.29, 0.05, 0.05), 4: (0.19, 0.22, 0.29, 0.05, 0.05),
       5: (0.42, 0.42, 0.42, 0.10, 0.42), 6: (0.90, 1.06, 1.06, 0.50, 0.50)}

# Kit figures. The DC limits are the averages of the kit's standard-cell LEF,
# which states no temperature; they are held at 85 C unchanged. Resistances are
# the typical sheet and cut values of the kit's extraction rules.
DC_LIMIT = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, TOP1: 15.0, TOP2: 16.0}        # mA/um
CUT_LIMIT = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4, 6: 10.0}                      # mA per cut
SHEET_OHMS = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, TOP1: 0.018, TOP2: 0.011}
CUT_OHMS = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}
PATH_LIMIT = 1.0                                                                   # ohm
GRID = 0.005


def grid_floor(value):
    return math.floor(value / GRID + 1e-6) * GRID


def grid_ceil(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def snap(value):
    return round(value / GRID) * GRID

# --------------------------------------------------------------------------
# Sizes from the circuit files
# --------------------------------------------------------------------------


def circuit_sizes(*files):
    """Parameters of every npn13G2, rppd and cap_cmim, by subcircuit and instance."""
    sizes = defaultdict(dict)
    for name in files:
        cell = None
        for line in (ROOT / "circuits" / name).read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and words[0].lower().startswith("x"):
                params = dict(re.findall(r"(\w+)=([\w.]+)", " ".join(words)))
                sizes[cell][words[0].lower()] = {key: float(value.rstrip("u")) for key, value in params.items()}
    return sizes


SIZES = circuit_sizes("retimer.sp", "mixer.sp")


def size(cell, device, key):
    try:
        return SIZES[cell][device][key]
    except KeyError:
        raise SystemExit(f"error: circuits have no {key} for {device} in {cell}") from None


# --------------------------------------------------------------------------
# Currents, the largest at any sign-off corner (fast_hot, 3.6 V, 85 C), as
# averages over 2 ns of a transient of the core's schematic driven by the LO
# chain; the kit's limits are for average currents
# --------------------------------------------------------------------------

TAIL_MA = 14.9                    # mixer tail, 12 mA at tt
PATH_MA = TAIL_MA / 4             # each quad collector and emitter, averaged over the LO period
HALF_MA = TAIL_MA / 2             # each half of the tail sink
GATE_MA = 3.80                    # AND gate tail, from a DC operating point
DRIVER_MA = 4.22                  # LO driver
# Averages over the LO period: the clock steers the gate tail half the time
# each way, and the data pair a quarter of it.
BRANCH_MA = {"tail": GATE_MA, "tail_emitter": GATE_MA, "upper": GATE_MA / 2, "balance": GATE_MA / 2,
             "nand": GATE_MA / 4, "and_output": GATE_MA * 3 / 4, "driver_collector": DRIVER_MA, "out": DRIVER_MA}

# bias references, from DC operating points
BIAS_MA = 0.71                    # mixer tail's reference
UPPER_MA = 0.45                   # retimer's upper balance divider
FEED_MA = 1.34                    # retimer's sink reference, from VCC through xr_sink_feed
SHUNT_MA = 0.75                   # xq_sink_shunt collector, largest at ss, -40 C, 3.6 V (0.64 mA at fast_hot)
DIODE_MA = 0.53                   # xr_diode_feed and xq_ptat_diode
PTAT_MA = 0.15                    # xr_ptat, xq_ptat and xr_delta
BAND_MA = BIAS_MA + UPPER_MA + FEED_MA                      # the band's references, VCC to VSS
RAIL_MA = 2 * (GATE_MA + DRIVER_MA + PATH_MA) + BAND_MA     # one half of the core
# Whole core from VCC: the transient's 47.2 mA with 3.53 mA gate tails and a
# 0.71 mA sink reference, raised by four tails' 0.27 mA and the reference's 0.63 mA.
CORE_MA = 48.9

# --------------------------------------------------------------------------
# Records of current density and series resistance
# --------------------------------------------------------------------------


class Ledger:
    def __init__(self):
        self.items = []
        self.paths = defaultdict(list)

    def wire(self, net, where, metal, width, current):
        self.items.append((net, where, NAMES[metal], f"{width:.2f} um", current, width * DC_LIMIT[metal]))

    def wires(self, net, where, metals, width, current):
        names = "+".join(NAMES[m] for m in metals)
        self.items.append((net, where, names, f"{width:.2f} um", current, sum(width * DC_LIMIT[m] for m in metals)))

    def cuts(self, net, where, via, count, current):
        self.items.append((net, where, VIA_NAMES[via], f"{count} cuts", current, count * CUT_LIMIT[via]))

    def segment(self, path, what, ohms):
        self.paths[path].append((what, ohms))

    def report(self):
        failed = []
        print("Current density, worst sign-off corner (fast_hot)")
        print(f"  {'net':<18} {'where':<34} {'layer':<14} {'size':>10} {'mA':>7} {'limit mA':>9}")
        for net, where, layer, extent, current, limit in self.items:
            flag = "" if current <= limit else "  UNDER LIMIT"
            print(f"  {net:<18} {where:<34} {layer:<14} {extent:>10} {current:7.2f} {limit:9.2f}{flag}")
            if flag:
                failed.append(f"{net} {where}: {current:.2f} mA on {extent} of {layer}, limit {limit:.2f} mA")
        print("Series resistance of the signal paths")
        for path, parts in self.paths.items():
            total = sum(ohms for _, ohms in parts)
            detail = ", ".join(f"{what} {ohms:.3f}" for what, ohms in parts)
            flag = "" if total <= PATH_LIMIT else "  OVER LIMIT"
            print(f"  {path:<24} {total:6.3f} ohm{flag}  ({detail})")
            if flag:
                failed.append(f"{path}: {total:.3f} ohm, limit {PATH_LIMIT} ohm")
        return failed


LEDGER = Ledger()


def squares(metal, length, width):
    return SHEET_OHMS[metal] * length / width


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
        box = db.DBox(grid_floor(min(x1, x2)), grid_floor(min(y1, y2)), grid_ceil(max(x1, x2)), grid_ceil(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*METALS[metal])).insert(box)
        self.shapes.append((metal, box, net))
        return box

    def mark(self, metal, x1, y1, x2, y2, net):
        """A shape the kit's cell already draws, kept only for the check."""
        self.shapes.append((metal, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def hline(self, metal, y, x1, x2, net, width=0.4):
        half = width / 2
        return self.rect(metal, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half, net)

    def vline(self, metal, x, y1, y2, net, width=0.4):
        half = width / 2
        return self.rect(metal, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half, net)

    def cuts(self, via, x1, y1, x2, y2):
        """The most cuts of one via layer that fit in a box, centred; returns the count."""
        side, space, wide, _, _ = CUT[via]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)

        def fit(span, gap):
            return max(0, int(math.floor((span - side) / (side + gap) + 1e-6)) + 1) if span >= side - 1e-6 else 0
        # An array over 3 by 3 needs the wider space in one direction, and the kit
        # also counts neighbours within 0.311 um, so the other direction keeps
        # its cuts either 3 or fewer or farther apart than that.
        apart = max(wide, 0.32) if via <= 4 else wide
        choices = []
        for gap_x, gap_y in [(space, space), (wide, wide), (apart, space), (space, apart)]:
            across, rows = fit(x2 - x1, gap_x), fit(y2 - y1, gap_y)
            if via <= 4 and across > 3 and rows > 3 and gap_x == gap_y == space:
                choices += [(3 * rows, gap_x, gap_y, 3, rows), (across * 3, gap_x, gap_y, across, 3)]
                continue
            choices.append((across * rows, gap_x, gap_y, across, rows))
        _, gap_x, gap_y, across, rows = max(choices, key=lambda choice: choice[0])
        if across == 0 or rows == 0:
            raise SystemExit(f"error: no {VIA_NAMES[via]} cut fits in ({x1:g}, {y1:g}) to ({x2:g}, {y2:g})")

        def start(low, high, count, step):
            extent = (count - 1) * step + side
            first = grid_floor((low + high - extent) / 2)
            return first if first >= low - 1e-9 else grid_ceil((low + high - extent) / 2)
        step_x, step_y = side + gap_x, side + gap_y
        start_x, start_y = start(x1, x2, across, step_x), start(y1, y2, rows, step_y)
        layer = self.layout.layer(*VIAS[via])
        for i in range(across):
            for j in range(rows):
                x, y = start_x + i * step_x, start_y + j * step_y
                self.cell.shapes(layer).insert(db.DBox(x, y, x + side, y + side))
        return across * rows

    def stack(self, x1, y1, x2, y2, low, high, net, skip_low=False):
        """Plates on every metal from low to high over one box and the most cuts between; returns cuts by via."""
        found = {}
        for metal in range(low, high + 1):
            if metal == low and skip_low:
                continue
            self.rect(metal, x1, y1, x2, y2, net)
        for via in range(low, high):
            edge = max(CUT[via][3], CUT[via][4])
            found[via] = self.cuts(via, x1 + edge, y1 + edge, x2 - edge, y2 - edge)
        return found

    def pad(self, x, y, low, high, net, half=0.2):
        """A small square stack at one point, for signals of no DC current."""
        if high >= TOP1:
            half = max(half, 1.0)
        return self.stack(x - half, y - half, x + half, y + half, low, high, net)

    def label(self, metal, x, y, text):
        layer = SUBSTRATE_TEXT if metal == 0 else TEXTS[metal]
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, device, params, x, y, turn=0):
        pcell = self.layout.create_cell(device, "SG13_dev", params)
        trans = db.DCplxTrans(1, turn, False, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def child(self, other, trans, nets):
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), trans))
        for metal, box, net in other.shapes:
            self.shapes.append((metal, box.transformed(trans), nets(net)))


def record(where, net, found, current, vias=None):
    """Cut counts of one stack into the ledger against its DC current."""
    for via, count in found.items():
        if vias is None or via in vias:
            LEDGER.cuts(net, where, via, count, current)


def cut_terms(found):
    """Series resistance of each via layer of a stack, as (what, ohms)."""
    return [(f"{VIA_NAMES[via]} x{count}", CUT_OHMS[via] / count) for via, count in found.items()]


# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------


class Npn:
    """npn13G2 with its origin on the first emitter: collector bar above, base bar below, emitter strip on Metal2."""

    def __init__(self, sheet, x, y, fingers, nets, placed=True):
        collector, base, emitter = nets
        self.sheet, self.x, self.y, self.nets = sheet, x, y, nets
        self.span = 1.85 * (fingers - 1)
        if placed:
            sheet.place("npn13G2", {"Nx": int(fingers)}, x, y)
        top = 1.25 if fingers == 1 else 1.46
        self.left, self.right = x - 0.925, x + self.span + 0.925
        self.middle = x + self.span / 2
        sheet.mark(1, self.left, y + 1.01, self.right, y + top, collector)
        sheet.mark(1, x - 0.975, y - 1.26, x + self.span + 0.975, y - 1.02, base)
        sheet.mark(1, self.left, y - 0.785, self.right, y + 0.77, emitter)
        sheet.mark(2, self.left, y - 0.785, self.right, y + 0.77, emitter)

    def collector_plate(self, top=2.2, plate_top=2.6, east=None, plate_bottom=1.01):
        """Metal1 grown above the collector bar, one Via1 array, and a Metal2 plate; returns the cut count.

        A plate_bottom above 1.01 keeps the Metal2 plate off the emitter strip, and the cuts then sit on
        the grown Metal1 above the bar.
        """
        net, y = self.nets[0], self.y
        self.sheet.rect(1, self.left, y + 1.02, self.right, y + top, net)
        self.sheet.rect(2, self.left, y + plate_bottom, east if east else self.right, y + plate_top, net)
        low = max(1.07, plate_bottom + 0.05)
        return self.sheet.cuts(1, self.left + 0.05, y + low, self.right - 0.05, y + top - 0.05)

    def base_plate(self, bottom=-2.4, plate_bottom=-2.6, east=None, plate_top=-1.025):
        """The same below the base bar."""
        net, y = self.nets[1], self.y
        self.sheet.rect(1, self.x - 0.975, y + bottom, self.x + self.span + 0.975, y - 1.02, net)
        self.sheet.rect(2, self.x - 0.975, y + plate_bottom, east if east else self.x + self.span + 0.975,
                        y + plate_top, net)
        high = min(-1.075, plate_top - 0.05)
        return self.sheet.cuts(1, self.x - 0.925, y + bottom + 0.05, self.x + self.span + 0.925, y + high)

    def base_tap(self, x):
        """A few Via1 cuts on the base bar for a signal of no DC current, and a Metal2 landing below."""
        net, y = self.nets[1], self.y
        self.sheet.rect(1, x - 0.5, y - 1.26, x + 0.5, y - 1.02, net)
        self.sheet.rect(2, x - 0.5, y - 1.5, x + 0.5, y - 1.025, net)
        self.sheet.cuts(1, x - 0.45, y - 1.235, x + 0.45, y - 1.045)

    def emitter_cuts(self, east=None, top=0.77):
        """Via2 over the emitter strip up to top, with the strip grown east on Metal2; returns the cut count."""
        net, y = self.nets[2], self.y
        right = east if east else self.right
        self.sheet.rect(2, self.left, y - 0.785, right, y + 0.77, net)
        return self.sheet.cuts(2, self.left + 0.05, y - 0.735, right - 0.05, y + min(top, 0.77) - 0.05)


class Resistor:
    """rppd standing on its lower head; heads are (x1, y1, x2, y2) boxes of their Metal1."""

    def __init__(self, sheet, x, y, width, length, nets, turn=0):
        self.sheet, self.width = sheet, width
        trans = sheet.place("rppd", {"w": f"{width}u", "l": f"{length}u"}, x, y, turn)
        self.heads = []
        for (y1, y2), net in zip([(-0.43, -0.13), (length + 0.13, length + 0.43)], nets):
            box = db.DBox(0.02, y1, width - 0.02, y2).transformed(trans)
            sheet.mark(1, box.left, box.bottom, box.right, box.top, net)
            self.heads.append((box, net))

    def head(self, end, reach=None):
        """One row of Via1 over a head and a Metal2 plate; reach grows the plate to that coordinate."""
        box, net = self.heads[end]
        count = self.sheet.cuts(1, box.left + 0.05, box.bottom + 0.055, box.right - 0.05, box.top - 0.055)
        x1, y1, x2, y2 = box.left, box.bottom - 0.05, box.right, box.top + 0.05
        if reach is not None:
            if box.width() > box.height():
                y1, y2 = min(y1, reach), max(y2, reach)
            else:
                x1, x2 = min(x1, reach), max(x2, reach)
        self.sheet.rect(2, x1, y1, x2, y2, net)
        return count, box


class Mim:
    """cap_cmim with its origin at the lower left of the MIM: TopMetal1 is the first net, Metal5 the second."""

    def __init__(self, sheet, x, y, width, length, nets):
        self.sheet, self.x, self.y, self.width, self.length, self.nets = sheet, x, y, width, length, nets
        sheet.place("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)
        sheet.mark(5, x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6, nets[1])
        sheet.mark(TOP1, x + 0.08, y + 0.08, x + width - 0.08, y + length - 0.08, nets[0])


def ptap(sheet, x1, y1, x2, y2, net="vss"):
    """Substrate tie over a box, with its Metal1 drawn whole."""
    sheet.place("ptap1", {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, x1, y1)
    sheet.rect(1, x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08, net)


# --------------------------------------------------------------------------
# Floorplan, in um. The quad sits about the origin; the AND gate of P0 is in
# the upper right quadrant and the others are its mirror images.
# --------------------------------------------------------------------------

QUAD_NX = size("mixer_path", "xq_switch", "Nx")
TAIL_NX = size("mixer_tail", "xq_tail_right", "Nx")

ROW = 11.5                           # emitter rows of the quad
QUAD_X = 8.5                         # first emitter of the right-hand quad devices
TAIL_X = 8.5                         # first emitter of the right-hand tail half
TAIL_CROSS_Y = -2.7                  # Metal1 joining the halves' emitters under the spine
TAIL_PLATE = (-3.8, 0.2)             # Metal3 of the tail's emitter
LINK = (6.7, 9.1)                    # TopMetal1 star links beside the spine
JUNCTION = 2.6                       # half height of the TopVia1 pad where a link meets a row
FEEDBACK_DX = 13.8                   # R_FB from the quad's first emitter
BASE_STACK_DX = (15.1, 17.0)         # base to C_LO bottom plate
CLO_DX = 17.2                        # C_LO from the quad's first emitter
COLLECTOR_STACK_DX = (10.45, 12.9)   # collector up to the baseband riser
PLATE_GAP = 1.55                     # collector and base plates start this far from the emitter's centre
COLLECTOR_TOP = 3.8                  # collector plate, 2.25 um of Metal2 for the path's current
BASE_STACK_Y = (-4.6, 2.6)           # base stack beside C_LO
BASE_BOTTOM = -3.75                  # lower edge of the base plate

GATE_Y = 33.0                        # emitters of the gate row
DRIVER_X = 30.3                      # LO driver, over its C_LO
# first emitter of each gate device; the clock pair sits nearest the spine, so
# that the clock tracks stay short, and the driver over its C_LO
GATE_X = {"xq_clock": 10.3, "xq_clock_bar": 20.3, "xq_data": 40.3, "xq_data_bar": 50.3, "xq_balance": 60.3,
          "xq_tail": 70.3}
GATE_ORDER = list(GATE_X)
# channel under the gate row, offset from GATE_Y
INPUT_Y = {"sink_bias": -4.2, "upper_bias": -5.0, "data": -5.8, "data_bar": -6.6, "clock": -9.2, "clock_bar": -11.6}
SHIELD_Y = (-7.8, -10.4)             # VSS between the data and the clock, and between the clock phases
SHIELD_X = 7.2                       # inner end of the shields, outside the data lines
INPUT_OF = {"xq_tail": "sink_bias", "xq_clock": "clock", "xq_clock_bar": "clock_bar", "xq_data": "data", "xq_data_bar": "data_bar",
            "xq_balance": "upper_bias"}
# tracks above the gate row, from the row up
TRACK_ORDER = ["tail_emitter", "tail", "upper", "balance", "nand", "and_output", "driver_collector", "out"]
LOAD_Y = 20.0                        # lower heads of the loads
P_WIRE = 3.0                         # TopMetal1 from the driver to C_LO
VSS_RAIL = (GATE_Y + 33.0, GATE_Y + 36.0)
VCC_RAIL = (GATE_Y + 38.0, GATE_Y + 41.0)
CBB_Y = VCC_RAIL[1]
EDGE = 100.0                         # baseband pins
# VSS 5 um outside VCC, the space beside a wide TopMetal2 line (WIDE_SPACE)
STRAPS = {"vcc": (101.0, 107.0), "vss": (112.0, 118.0)}
RING = (39.0, 20.5)                  # ptap ring, outer half width and half height
# Spine. Every gate needs both clock phases on tracks that run away from the
# spine, so each phase has two bars in each half, one either side, 2 um apart.
BARS = {("ck", True): (-3.6, 1.2), ("ckb", True): (-1.2, 3.6), ("ck", False): (-1.2, 3.6), ("ckb", False): (-3.6, 1.2)}
ROOT_Y = {"ck": 0.8, "ckb": -0.8}
STEM_X = {"ck": -2.4, "ckb": 2.4}
DATA = {"s": 5.2, "sb": 6.0, "m": -6.0, "mb": -5.2}     # upper half; the lower half is its mirror image
CROSS_Y = {"s": -3.0, "sb": -3.8, "m": 3.8, "mb": 3.0}
SPINE_SHIELD_X = 4.4
SOUTH = -(CBB_Y + 48.0)
CRF_X = -(STRAPS["vss"][1] + 60.0)
BAND_VSS = (2.5, 5.0)                # tail sink return, Metal3 and Metal4
BAND_VCC = (-5.0, -3.5)


def track_width(net):
    """Metal3 for the net's current with a tenth to spare, and no wider, since these are the gate's fast nodes."""
    return max(0.6, math.ceil(BRANCH_MA[net] / (0.9 * DC_LIMIT[3]) * 10 - 1e-6) / 10)


def riser_width(net):
    """Metal2 from a terminal to its track, wide enough for the cuts onto the track."""
    return max(1.4, track_width(net))


def track_offsets():
    """Lower edge of each track above the gate row, 0.4 um apart."""
    offsets, y = {}, 3.4
    for net in TRACK_ORDER:
        offsets[net] = y
        y += track_width(net) + 0.4
    return offsets


# --------------------------------------------------------------------------
# Quad path, drawn once for P0 and placed four times in one orientation
# --------------------------------------------------------------------------


def quad_path(layout):
    """Quad device, R_FB, C_LO and their plates, with the emitter on the star plates; origin on the row."""
    sheet = Sheet(layout, "quad_path")
    # The device itself is placed by the top cell, unmirrored in all four paths;
    # its bars and strip are symmetric, so this wiring fits it when mirrored.
    quad = Npn(sheet, QUAD_X, 0.0, QUAD_NX, ("baseband", "base", "emitter"), placed=False)
    end = QUAD_X + FEEDBACK_DX

    # Emitter to the star: Metal3 to Metal5 over the strip alone, so that the star
    # keeps off the base and collector plates beside it, and Metal5 with
    # TopMetal1 over the junction with the link.
    via2 = quad.emitter_cuts()
    plates = sheet.stack(quad.left, -0.785, quad.right, 0.77, 3, 5, "emitter")
    sheet.rect(4, LINK[0], -0.785, quad.left, 0.77, "emitter")
    top = sheet.stack(LINK[0], -JUNCTION, LINK[1] + 1.6, JUNCTION, 5, TOP1, "emitter")
    for via, count in [(2, via2), (3, plates[3]), (4, plates[4]), (5, top[5])]:
        LEDGER.cuts("emitter", "quad emitter", via, count, PATH_MA)
    emitter_path = cut_terms({5: top[5], 4: plates[4], 3: plates[3], 2: via2})
    emitter_path.append(("Metal4+Metal5 to the device", squares(5, quad.middle - LINK[1], 2 * 1.555) / 2))

    # Collector and base leave on Metal2 alone along the device, so that no plate
    # of theirs runs beside the emitter's Metal3; the collector's plate is tall
    # enough for the path's current.
    via1 = quad.collector_plate(top=PLATE_GAP + 1.2, plate_bottom=PLATE_GAP, plate_top=COLLECTOR_TOP, east=end + 1.05)
    riser = sheet.stack(QUAD_X + COLLECTOR_STACK_DX[0], PLATE_GAP, QUAD_X + COLLECTOR_STACK_DX[1], COLLECTOR_TOP, 2, 4,
                       "baseband", skip_low=True)
    LEDGER.cuts("baseband", "quad collector", 1, via1, PATH_MA)
    record("quad collector", "baseband", riser, PATH_MA)
    LEDGER.wire("baseband", "quad collector plate", 2, COLLECTOR_TOP - PLATE_GAP, PATH_MA)

    # base: Metal2 along the device, Metal2 and Metal3 from its end to the C_LO stack
    via1 = quad.base_plate(bottom=-PLATE_GAP - 1.45, plate_bottom=BASE_BOTTOM, plate_top=-PLATE_GAP,
                           east=QUAD_X + BASE_STACK_DX[1])
    sheet.rect(3, quad.right + 0.3, BASE_BOTTOM, QUAD_X + BASE_STACK_DX[1], -PLATE_GAP, "base")
    sheet.cuts(2, quad.right + 0.35, BASE_BOTTOM + 0.05, QUAD_X + BASE_STACK_DX[0] - 0.3, -PLATE_GAP - 0.05)
    stack = sheet.stack(QUAD_X + BASE_STACK_DX[0], BASE_STACK_Y[0], QUAD_X + BASE_STACK_DX[1], BASE_STACK_Y[1], 2, 5,
                        "base")
    plate = -PLATE_GAP - BASE_BOTTOM
    base_path = [("Via1 x%d" % via1, CUT_OHMS[1] / via1),
                 ("Metal2 along the device", squares(2, quad.right - quad.left, plate) / 3),
                 ("Metal2+Metal3 to the stack", squares(2, BASE_STACK_DX[0] + QUAD_X - quad.right, 2 * plate))]
    base_path += cut_terms(stack)

    # feedback resistor between the plates
    feedback = Resistor(sheet, end, -1.85, size("mixer_feedback", "xr_feedback", "w"),
                        size("mixer_feedback", "xr_feedback", "l"), ("base", "baseband"))
    feedback.head(0)
    feedback.head(1)

    # C_LO
    width = size("mixer_path", "xc_lo", "w")
    Mim(sheet, QUAD_X + CLO_DX, -width / 2, width, size("mixer_path", "xc_lo", "l"), ("lo", "base"))
    return sheet, emitter_path, base_path


# --------------------------------------------------------------------------
# AND gate and driver of P0, mirrored into the other quadrants
# --------------------------------------------------------------------------


def gate(layout):
    sheet = Sheet(layout, "gate")
    y0 = GATE_Y
    nets = {"xq_driver": ("driver_collector", "and_output", "out"), "xq_tail": ("tail", "sink_bias", "tail_emitter"),
            "xq_clock": ("upper", "clock", "tail"), "xq_clock_bar": ("balance", "clock_bar", "tail"),
            "xq_data": ("nand", "data", "upper"), "xq_data_bar": ("and_output", "data_bar", "upper"),
            "xq_balance": ("and_output", "upper_bias", "balance")}
    fingers = {name: int(size("and_gate", name, "Nx")) for name in nets}
    row = {"xq_driver": Npn(sheet, DRIVER_X, y0, fingers["xq_driver"], nets["xq_driver"])}
    for name in GATE_ORDER:
        row[name] = Npn(sheet, GATE_X[name], y0, fingers[name], nets[name])
    tracks = {net: (y0 + bottom, y0 + bottom + track_width(net)) for net, bottom in track_offsets().items()}
    reach = defaultdict(list)

    def riser(net, x1, x2, y_from, current, where):
        y1, y2 = tracks[net]
        sheet.rect(2, x1, y_from, x2, y2, net)
        found = sheet.cuts(2, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
        LEDGER.wire(net, where + " riser", 2, x2 - x1, current)
        LEDGER.cuts(net, where + " to track", 2, found, current)
        reach[net] += [x1, x2]

    # collectors and emitters up to their tracks
    emitter_cuts = {}
    for name, device in row.items():
        collector, _, emitter = device.nets
        current = {"driver_collector": DRIVER_MA}.get(collector, BRANCH_MA[collector])
        width = riser_width(collector)
        cuts = device.collector_plate()
        LEDGER.cuts(collector, name + " collector", 1, cuts, current)
        middle = device.middle
        riser(collector, middle - width / 2, middle + width / 2, y0 + 1.01, current, name + " collector")
        current = BRANCH_MA[emitter]
        width = riser_width(emitter)
        east = device.right + 0.3 + width
        cuts = emitter_cuts[name] = device.emitter_cuts(east=east)
        sheet.rect(3, device.left, y0 - 0.785, east, y0 + 0.77, emitter)
        LEDGER.cuts(emitter, name + " emitter", 2, cuts, current)
        LEDGER.wires(emitter, name + " emitter strip", [2, 3], 1.555, current)
        riser(emitter, device.right + 0.3, east, y0 - 0.785, current, name + " emitter")

    # bases down to the input channel; the driver's base up to yand beside it
    for name in GATE_ORDER:
        device = row[name]
        net = INPUT_OF[name]
        x = device.middle
        device.base_tap(x)
        sheet.vline(2, x, y0 - 1.5, y0 + INPUT_Y[net], net)
        sheet.pad(x, y0 + INPUT_Y[net], 2, 3, net)
    driver = row["xq_driver"]
    x = driver.left - 0.9
    sheet.rect(1, x - 0.2, y0 - 1.26, driver.x - 0.5, y0 - 1.02, "and_output")
    sheet.cuts(1, x - 0.15, y0 - 1.235, x + 0.15, y0 - 1.045)
    sheet.rect(2, x - 0.2, y0 - 1.285, x + 0.2, tracks["and_output"][1], "and_output")
    sheet.cuts(2, x - 0.15, tracks["and_output"][0] + 0.05, x + 0.15, tracks["and_output"][1] - 0.05)
    reach["and_output"] += [x - 0.2, x + 0.2]

    # P stack from the driver's emitter to TopMetal1, and the P wire down to C_LO
    left, right = driver.left, driver.right + 0.3 + 2.2
    p_stack = sheet.stack(left, y0 - 2.6, right, y0 + 0.77, 3, TOP1, "out")
    x1 = QUAD_X + CLO_DX + size("mixer_path", "xc_lo", "w") / 2 - P_WIRE / 2
    wire_bottom = ROW + size("mixer_path", "xc_lo", "l") / 2 - 0.75
    sheet.rect(TOP1, x1, wire_bottom, x1 + P_WIRE, y0, "out")
    p_path = cut_terms({2: emitter_cuts["xq_driver"]}) + cut_terms(p_stack)
    p_path.append(("TopMetal1 to C_LO", squares(TOP1, y0 - 2.6 - wire_bottom, P_WIRE)))

    # loads above the tracks, each with its riser down to its track and up to its rail
    loads = [("xr_collector", ("driver_collector", "vcc"), driver.left - 5.6),
             ("xr_driver", ("out", "vss"), driver.right + 0.3),
             ("xr_tail", ("tail_emitter", "vss"), row["xq_tail"].right - 0.3),
             ("xr_nand", ("nand", "vcc"), row["xq_data"].right + 1.0),
             ("xr_and", ("and_output", "vcc"), row["xq_data_bar"].right + 1.0)]
    for name, (net, supply), x in loads:
        width, length = size("and_gate", name, "w"), size("and_gate", name, "l")
        load = Resistor(sheet, x, y0 + LOAD_Y, width, length, (net, supply))
        current = BRANCH_MA[net]
        count, box = load.head(0, reach=tracks[net][0])
        LEDGER.cuts(net, name + " head", 1, count, current)
        risers = reach[net]
        shared = any(x1 < box.right and x2 > box.left for x1, x2 in zip(risers[::2], risers[1::2]))
        if not shared:
            # a device riser of the same net under the load already carries its cuts
            found = sheet.cuts(2, box.left + 0.05, tracks[net][0] + 0.05, box.right - 0.05, tracks[net][1] - 0.05)
            LEDGER.cuts(net, name + " to track", 2, found, current)
        reach[net] += [box.left, box.right]
        count, box = load.head(1)
        LEDGER.cuts(supply, name + " head", 1, count, current)
        rail = VSS_RAIL if supply == "vss" else VCC_RAIL
        sheet.rect(2, box.left, box.top, box.right, rail[0] + 0.5, supply)
        LEDGER.wire(supply, name + " riser", 2, box.right - box.left, current)
        found = sheet.stack(box.left, rail[0], box.right, rail[1], 2, TOP1, supply)
        record(name + " to rail", supply, found, current)

    # tracks
    for net, (y1, y2) in tracks.items():
        xs = reach[net]
        sheet.rect(3, min(xs), y1, max(xs), y2, net)
        LEDGER.wire(net, "gate track", 3, y2 - y1, BRANCH_MA[net])

    # substrate ties under the VSS rail
    for x in [DRIVER_X + 0.7, DRIVER_X + 19.7, DRIVER_X + 29.7, DRIVER_X + 64.7]:
        ptap(sheet, x - 1.0, VSS_RAIL[0] + 0.5, x + 1.0, VSS_RAIL[0] + 2.5)
        sheet.stack(x - 0.92, VSS_RAIL[0] + 0.58, x + 0.92, VSS_RAIL[0] + 2.42, 1, 2, "vss", skip_low=True)
        sheet.stack(x - 1.0, VSS_RAIL[0], x + 1.0, VSS_RAIL[1], 2, TOP1, "vss")
    return sheet, p_path


# --------------------------------------------------------------------------
# Quad, star and tail at the centre
# --------------------------------------------------------------------------

PLACES = {  # phase: quad path placement, gate placement, baseband port, gate inputs clk clkb dat datb
    "p0":   (db.DCplxTrans(1, 0, False, 0, ROW), db.DCplxTrans(1, 0, False, 0, 0), "bip", ("ck", "ckb", "sb", "s")),
    "p90":  (db.DCplxTrans(1, 180, True, 0, ROW), db.DCplxTrans(1, 180, True, 0, 0), "bqp", ("ckb", "ck", "m", "mb")),
    "p180": (db.DCplxTrans(1, 180, True, 0, -ROW), db.DCplxTrans(1, 180, False, 0, 0), "bin", ("ck", "ckb", "s", "sb")),
    "p270": (db.DCplxTrans(1, 0, False, 0, -ROW), db.DCplxTrans(1, 0, True, 0, 0), "bqn", ("ckb", "ck", "mb", "m")),
}
SHARED = {"vcc", "vss", "emitter", "upper_bias", "sink_bias"}


def renamer(phase, port, inputs):
    mapping = dict(zip(["clock", "clock_bar", "data", "data_bar"], inputs), out=phase)

    def rename(net):
        if net in SHARED:
            return net
        return mapping.get(net, f"{phase}.{net}")
    return rename


def tail_half(sheet, side):
    """One half of the tail sink under its half of the star, with its degeneration resistor outside it."""
    sign = 1 if side == "right" else -1
    span = 1.85 * (TAIL_NX - 1)
    first = TAIL_X if sign > 0 else -TAIL_X - span
    emitter = "tail_emitter"
    tail = Npn(sheet, first, 0.0, TAIL_NX, ("emitter", "tail_base", emitter))
    outer = tail.right if sign > 0 else tail.left

    # collector up to the TopMetal1 star
    via1 = tail.collector_plate(top=PLATE_GAP + 1.2, plate_bottom=PLATE_GAP, plate_top=3.4)
    found = sheet.stack(tail.left, PLATE_GAP, tail.right, 3.4, 2, 5, "emitter", skip_low=True)
    link = (LINK[0], LINK[1]) if sign > 0 else (-LINK[1], -LINK[0])
    inner_x = link[0] if sign > 0 else link[1]
    top = sheet.stack(min(inner_x, tail.left), 0.6, max(inner_x, tail.right), 3.8, 5, TOP1, "emitter")
    if side == "right":
        LEDGER.cuts("emitter", "tail half collector", 1, via1, HALF_MA)
        record("tail half collector", "emitter", found, HALF_MA)
        record("tail half collector", "emitter", top, HALF_MA)

    # Emitter out to the resistor on Metal3, kept 1.2 um under the collector's
    # plates so that the star does not couple to it.
    via2 = tail.emitter_cuts(top=TAIL_PLATE[1])
    width = size("mixer_tail", f"xr_tail_{side}", "w")
    length = size("mixer_tail", f"xr_tail_{side}", "l")
    resistor_x = outer + 4.0 if sign > 0 else outer - 4.0 - width
    sheet.rect(3, min(tail.left, resistor_x), TAIL_PLATE[0], max(tail.right, resistor_x + width), TAIL_PLATE[1],
               emitter)
    resistor = Resistor(sheet, resistor_x, -2.45, width, length, (emitter, "vss"))
    count, box = resistor.head(0)
    found = sheet.cuts(2, box.left + 0.05, box.bottom, box.right - 0.05, box.top)
    if side == "right":
        LEDGER.cuts(emitter, "tail half emitter", 2, via2, HALF_MA)
        LEDGER.wire(emitter, "tail emitter plate", 3, TAIL_PLATE[1] - TAIL_PLATE[0], HALF_MA)
        LEDGER.cuts(emitter, "tail resistor head", 1, count, HALF_MA)
        LEDGER.cuts(emitter, "tail resistor head", 2, found, HALF_MA)

    # return to the band's VSS, Metal3 and Metal4 together
    count, box = resistor.head(1, reach=BAND_VSS[1])
    found = sheet.stack(box.left, BAND_VSS[0], box.right, BAND_VSS[1], 2, 4, "vss")
    far = STRAPS["vss"][1] if sign > 0 else -STRAPS["vss"][1]
    sheet.rect(3, box.left if sign > 0 else box.right, BAND_VSS[0], far, BAND_VSS[1], "vss")
    sheet.rect(4, box.left if sign > 0 else box.right, BAND_VSS[0], far, BAND_VSS[1], "vss")
    if side == "right":
        LEDGER.cuts("vss", "tail resistor head", 1, count, HALF_MA)
        record("tail resistor to band", "vss", found, HALF_MA)
        LEDGER.wires("vss", "band return", [3, 4], BAND_VSS[1] - BAND_VSS[0], HALF_MA)

    # base from btail on Metal1
    sheet.rect(1, tail.x - 0.975, -1.9, tail.x + span + 0.975, -1.02, "tail_base")
    return tail


def centre(top, path):
    """Four quad paths in one orientation, the star links and bridge, and the two tail halves."""
    span = 1.85 * (QUAD_NX - 1)
    for phase, (trans, _, port, _) in PLACES.items():
        top.child(path, trans, lambda net, port=port, phase=phase: {"baseband": port, "lo": phase}.get(net, net))
        first = trans * db.DPoint(QUAD_X, 0.0)
        x = first.x if first.x > 0 else first.x - span
        top.place("npn13G2", {"Nx": int(QUAD_NX)}, x, first.y)

    # star links beside the spine, the bridge across it, and the RF feed from the west
    for x1, x2 in [LINK, (-LINK[1], -LINK[0])]:
        top.rect(TOP1, x1, -ROW - 2.6, x2, ROW + 2.6, "emitter")
    top.rect(TOP1, -LINK[1], -1.8, LINK[1], 1.8, "emitter")
    LEDGER.wire("emitter", "star link", TOP1, LINK[1] - LINK[0], TAIL_MA / 2)
    LEDGER.wire("emitter", "star bridge", TOP1, 3.6, TAIL_MA / 2)
    feed = (-3.5, 3.5)
    top.rect(TOP1, CRF_X + 56.0 - 1.0, feed[0], -LINK[0], feed[1], "emitter")

    # tail halves and their base bias across the spine on Metal1
    for side in ["right", "left"]:
        tail_half(top, side)
    top.rect(1, -TAIL_X, -1.9, TAIL_X, -1.5, "tail_base")
    # the halves' emitters joined under the spine, so that they act as one sink
    top.hline(1, TAIL_CROSS_Y, -TAIL_X + 0.4, TAIL_X - 0.4, "tail_emitter")
    for x in [-TAIL_X + 0.4, TAIL_X - 0.4]:
        top.stack(x - 0.3, TAIL_CROSS_Y - 0.3, x + 0.3, TAIL_CROSS_Y + 0.3, 1, 3, "tail_emitter")
    LEDGER.wire("emitter", "tail half TopMetal1 plate", TOP1, 3.2, HALF_MA)

    # signal paths: the feed and link, then each phase's own emitter path
    feed_length = -LINK[1] - (CRF_X + 56.0)
    common = [("TopMetal1 feed", squares(TOP1, feed_length, feed[1] - feed[0])),
              ("TopMetal1 link to the row", squares(TOP1, ROW, LINK[1] - LINK[0]))]
    bridge = ("TopMetal1 bridge", squares(TOP1, 2 * LINK[1], 3.6))
    return common, bridge


def spine(top):
    """CK, CKB, M, MB, S and SB up the centre from the south edge.

    The clock pair rises on Metal5 to a root line at the centre, and splits there
    into bars up (Metal4) and down (Metal2), so that the four gates see the same
    length. The lower gates take their data from the other side of the spine to
    the upper ones, so the data lines change side in the middle.
    """
    for net, x in STEM_X.items():
        top.label(5, x, SOUTH + 0.5, net)
        top.vline(5, x, SOUTH, ROOT_Y[net], net)
        top.hline(3, ROOT_Y[net], -3.6, 3.6, net)
        top.pad(x, ROOT_Y[net], 3, 5, net)
    # VSS shields between the clock bars and the data lines, from the ptap ring
    # to the centre: Metal4 beside the upper bars, Metal2 beside the lower ones
    for sign in [1, -1]:
        for x in [-SPINE_SHIELD_X, SPINE_SHIELD_X]:
            metal = 4 if sign > 0 else 2
            top.vline(metal, x, sign * 1.6, sign * (RING[1] - 0.5), "vss")
            top.stack(x - 0.3, sign * (RING[1] - 0.5) - 0.3, x + 0.3, sign * (RING[1] - 0.5) + 0.3, 1, metal,
                      "vss", skip_low=True)
    for net, x in DATA.items():
        top.label(2, -x, SOUTH + 0.5, net)
        top.vline(2, -x, SOUTH, CROSS_Y[net], net)
        top.hline(3, CROSS_Y[net], -x, x, net)
        top.pad(-x, CROSS_Y[net], 2, 3, net)
        top.pad(x, CROSS_Y[net], 3, 4, net)


def channels(top):
    """Each gate's inputs from the spine, the clock legs made equal, and the bias from the east edge."""
    ends = defaultdict(list)
    legs = {}
    for phase, (_, trans, _, inputs) in PLACES.items():
        roles = dict(zip(["clock", "clock_bar", "data", "data_bar"], inputs))
        feet = {}
        for name in GATE_ORDER:
            device_x = GATE_X[name] + 1.85 * (size("and_gate", name, "Nx") - 1) / 2
            role = INPUT_OF[name]
            feet[role] = trans * db.DPoint(device_x, GATE_Y + INPUT_Y[role])
        for role in ["clock", "clock_bar", "data", "data_bar"]:
            net, point = roles[role], feet[role]
            upper = point.y > 0
            if net in STEM_X:
                start = BARS[(net, upper)][1 if point.x > 0 else 0]
            else:
                start = DATA[net] if upper else -DATA[net]
            riser = abs(INPUT_Y[role]) - 1.5
            legs[(phase, role)] = (abs(point.x - start) + riser, start, point, net)
            ends[(net, start, upper)].append(point.y)
        for role in ["upper_bias", "sink_bias"]:
            ends[role].append(feet[role].y)
            top.hline(3, feet[role].y, feet[role].x, BUS[role], role)

    for phase, (_, trans, _, _) in PLACES.items():
        clock = max(legs[(phase, "clock")][0], legs[(phase, "clock_bar")][0])
        far = 0.0
        for role in ["clock", "clock_bar", "data", "data_bar"]:
            length, start, point, net = legs[(phase, role)]
            sign = 1 if point.x > start else -1
            stub = clock - length if role in ("clock", "clock_bar") else 0.0
            top.hline(3, point.y, start, point.x + sign * stub, net)
            low = 3 if point.y > 0 else 2
            top.pad(start, point.y, low, low + 1, net)
            if role in ("clock", "clock_bar"):
                far = max(far, abs(point.x) + stub + 1.0)

        # shields, tied to the substrate at both ends
        for offset in SHIELD_Y:
            y = (trans * db.DPoint(0.0, GATE_Y + offset)).y
            side = 1 if (trans * db.DPoint(1.0, GATE_Y)).x > 0 else -1
            top.hline(3, y, side * SHIELD_X, side * far, "vss")
            for x in [side * SHIELD_X, side * far]:
                ptap(top, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
                top.stack(x - 0.42, y - 0.42, x + 0.42, y + 0.42, 1, 3, "vss", skip_low=True)

    # clock bars from the root lines, data lines up to the upper gates
    for key, ys in list(ends.items()):
        if not isinstance(key, tuple):
            continue
        net, x, upper = key
        if net in STEM_X:
            metal = 4 if upper else 2
            top.vline(metal, x, ROOT_Y[net], max(ys) if upper else min(ys), net)
            top.pad(x, ROOT_Y[net], 3 if upper else 2, 4 if upper else 3, net)
        elif upper:
            top.vline(4, x, CROSS_Y[net], max(ys), net)

    # bias lines down the east edge on Metal2
    for role in ["sink_bias", "upper_bias"]:
        ys = ends[role]
        top.vline(2, BUS[role], min(ys), max(ys), role)
        for y in ys:
            top.pad(BUS[role], y, 2, 3, role)
    return legs


# --------------------------------------------------------------------------
# Baseband loads, rails and straps
# --------------------------------------------------------------------------


def baseband(top):
    """R_BB and C_BB of each path at the north and south edges, the baseband risers and the east pins."""
    width = size("mixer_path", "xc_baseband", "w")
    riser = (QUAD_X + COLLECTOR_STACK_DX[0], QUAD_X + COLLECTOR_STACK_DX[1])
    r_width, r_length = size("mixer_path", "xr_baseband", "w"), size("mixer_path", "xr_baseband", "l")
    pins = {"bip": CBB_Y + width / 2, "bqp": CBB_Y + width + 3.4, "bqn": -(CBB_Y + width / 2),
            "bin": -(CBB_Y + width + 3.4)}
    for phase, (trans, _, port, _) in PLACES.items():
        up = trans.disp.y > 0
        sign = 1 if up else -1
        side = 1 if (trans * db.DPoint(QUAD_X, 0)).x > 0 else -1
        x1, x2 = sorted([side * riser[0], side * riser[1]])
        start = trans.disp.y + 1.8
        plate_near = sign * (CBB_Y + 2.0)
        top.rect(4, x1, start, x2, plate_near + sign * 1.0, port)

        # C_BB above the rails, bottom plate on the riser
        cbb_x = 8.0 if side > 0 else -8.0 - width
        cbb_y = CBB_Y + 1.0 if up else -CBB_Y - 1.0 - width
        Mim(top, cbb_x, cbb_y, width, width, ("vcc", port))
        found = top.stack(x1, plate_near - 1.0, x2, plate_near + 1.0, 4, 5, port)
        if phase == "p0":
            LEDGER.wire(port, "baseband riser", 4, x2 - x1, PATH_MA)
            record("baseband riser to C_BB", port, found, PATH_MA)
        rail = VCC_RAIL if up else (-VCC_RAIL[1], -VCC_RAIL[0])
        if up:
            top.rect(TOP1, cbb_x + 0.08, rail[0], cbb_x + width - 0.08, cbb_y + 1.0, "vcc")
        else:
            top.rect(TOP1, cbb_x + 0.08, cbb_y + width - 1.0, cbb_x + width - 0.08, rail[1], "vcc")

        # R_BB beside the riser, from the rail down to it
        r_x = x1 - 0.8 - r_width if side > 0 else x2 + 0.8
        r_y = GATE_Y + LOAD_Y if up else -(GATE_Y + LOAD_Y) - r_length
        resistor = Resistor(top, r_x, r_y, r_width, r_length, (port, "vcc") if up else ("vcc", port))
        near, far = (1, 0) if up else (0, 1)
        count, box = resistor.head(far)
        bridge_x = (box.left, x2) if side > 0 else (x1, box.right)
        top.rect(2, bridge_x[0], box.bottom - 0.05, bridge_x[1], box.top + 0.05, port)
        found = top.stack(x1, box.bottom - 0.05, x2, box.top + 1.6, 2, 4, port)
        if phase == "p0":
            LEDGER.cuts(port, "R_BB head", 1, count, PATH_MA)
            record("R_BB to the riser", port, found, PATH_MA)
        count, box = resistor.head(near)
        y1, y2 = (box.bottom, rail[1]) if up else (rail[0], box.top)
        top.rect(2, box.left, y1, box.right, y2, "vcc")
        found = top.stack(box.left, rail[0], box.right, rail[1], 2, TOP1, "vcc")
        if phase == "p0":
            LEDGER.cuts("vcc", "R_BB head", 1, count, PATH_MA)
            record("R_BB to the rail", "vcc", found, PATH_MA)

        # pin line on Metal5 to the east edge
        y = pins[port]
        plate_x = cbb_x + width / 2
        top.rect(5, plate_x - 1.0, y - 0.5, plate_x + 1.0, sign * (CBB_Y + width / 2), port)
        if plate_x < 0 and not up:
            # under the spine's Metal5 clock stems on Metal4
            top.hline(5, y, plate_x, -8.0, port, width=1.0)
            top.hline(4, y, -8.0, 8.0, port, width=1.0)
            top.stack(-9.0, y - 0.5, -7.0, y + 0.5, 4, 5, port)
            top.stack(7.0, y - 0.5, 9.0, y + 0.5, 4, 5, port)
            top.hline(5, y, 8.0, EDGE, port, width=1.0)
        else:
            top.hline(5, y, plate_x, EDGE, port, width=1.0)
        top.label(5, EDGE - 0.3, y, port)


def rails(top):
    """TopMetal1 rails over each pair of gates and TopMetal2 straps at the east edge joining them."""
    for name, (y1, y2) in [("vss", VSS_RAIL), ("vcc", VCC_RAIL)]:
        x1, x2 = -STRAPS[name][1], STRAPS[name][1]
        for sign in [1, -1]:
            top.rect(TOP1, x1, sign * y1, x2, sign * y2, name)
            for side in [1, -1]:
                s1, s2 = sorted([side * STRAPS[name][0], side * STRAPS[name][1]])
                found = top.stack(s1, min(sign * y1, sign * y2), s2, max(sign * y1, sign * y2), TOP1, TOP2, name)
                if sign > 0 and side > 0:
                    LEDGER.wire(name, "rail", TOP1, y2 - y1, RAIL_MA)
                    record("rail to strap", name, found, RAIL_MA)
        for side in [1, -1]:
            s1, s2 = sorted([side * STRAPS[name][0], side * STRAPS[name][1]])
            top.rect(TOP2, s1, -y2, s2, y2, name)
        top.label(TOP2, sum(STRAPS[name]) / 2, 0.0, name)
        LEDGER.wire(name, "strap", TOP2, STRAPS[name][1] - STRAPS[name][0], CORE_MA / 2)

    # band returns to the VSS straps, and the band VCC from the VCC straps
    for side in [1, -1]:
        s1, s2 = sorted([side * STRAPS["vss"][0], side * STRAPS["vss"][1]])
        top.rect(3, s1, BAND_VSS[0], s2, BAND_VSS[1] + 4.0, "vss")
        top.rect(4, s1, BAND_VSS[0], s2, BAND_VSS[1] + 4.0, "vss")
        found = top.stack(s1, BAND_VSS[1] + 0.8, s2, BAND_VSS[1] + 4.0, 3, TOP2, "vss")
        if side > 0:
            record("band to strap", "vss", found, HALF_MA + BAND_MA)
    s1, s2 = STRAPS["vcc"]
    top.rect(3, 41.0, BAND_VCC[0], s2, BAND_VCC[1], "vcc")
    top.rect(4, 41.0, BAND_VCC[0], s2, BAND_VCC[1], "vcc")
    top.rect(3, s1, BAND_VCC[0] - 2.5, s2, BAND_VCC[1], "vcc")
    found = top.stack(s1, BAND_VCC[0] - 2.5, s2, BAND_VCC[1], 3, TOP2, "vcc")
    LEDGER.wires("vcc", "band VCC", [3, 4], BAND_VCC[1] - BAND_VCC[0], BAND_MA)
    record("band VCC", "vcc", found, BAND_MA, vias=[3, 4])


def ring(top):
    """A symmetric ptap ring about the quad, the tail and the C_LOs, tied to the band's VSS."""
    x, y = RING
    for sign in [1, -1]:
        ptap(top, sign * x - (1.0 if sign > 0 else 0.0), -y, sign * x + (0.0 if sign > 0 else 1.0), y)
        ptap(top, -x + 1.0, sign * y - (1.0 if sign > 0 else 0.0), x - 1.0, sign * y + (0.0 if sign > 0 else 1.0))
    for sign in [1, -1]:
        top.rect(1, sign * (x - 0.92), -y + 0.08, sign * (x - 0.08), y - 0.08, "vss")
        top.rect(1, -x + 0.08, sign * (y - 0.92), x - 0.08, sign * (y - 0.08), "vss")
    for sx in [1, -1]:
        top.stack(sx * (x - 0.5) - 0.4, BAND_VSS[0], sx * (x - 0.5) + 0.4, BAND_VSS[1], 1, 3, "vss", skip_low=True)
    top.label(0, x - 0.5, 0.0, "vss")


# --------------------------------------------------------------------------
# Bias references in the east band
# --------------------------------------------------------------------------

BUS = {"reference_emitter": 90.0, "reference": 91.4, "sink_bias": 95.8, "upper_bias": 97.6}
BTAIL_Y = -1.7
BIAS_WIDTH = 0.8                     # 1.6 mA on Metal2 and Metal3
BIAS_HALF = 0.4                      # four cuts, 1.6 mA
BAND_VSS_EAST = (41.0, 5.5)          # west end and top of the band's VSS where the references return into it


def jog(sheet, x, y, net, to_x=None):
    """Metal3 across from a terminal's Metal2 to the net's bus, sized for a bias current.

    Returns the cut counts of the pad at the terminal.
    """
    found = sheet.pad(x, y, 2, 3, net, half=BIAS_HALF)
    end = BUS[net] if to_x is None else to_x
    sheet.hline(3, y, x, end, net, width=BIAS_WIDTH)
    sheet.pad(end, y, 2, 3, net, half=BIAS_HALF)
    return found


# Bias resistors lie along x: device, cell, west and east nets, origin x, row y
# and DC current. Two share a row only where their jogs do not cross.
BAND_ROWS = [("xr_upper_bottom", "retimer", "vss", "upper_bias", 82.0, 6.5, UPPER_MA),
             ("xr_reference", "mixer_tail", "vcc", "reference", 62.0, 11.5, BIAS_MA),
             ("xr_bias", "mixer_tail", "tail_base", "reference", 82.0, 11.5, BIAS_MA),
             ("xr_reference_emitter", "mixer_tail", "vss", "reference_emitter", 82.0, 14.0, BIAS_MA),
             ("xr_delta", "retimer", "vss", "ptat_emitter", 61.0, 16.5, PTAT_MA),
             ("xr_upper_top", "retimer", "vcc", "upper_bias", 66.0, 16.5, UPPER_MA),
             ("xr_diode_feed", "retimer", "ptat_base", "sink_bias", 58.4, 19.0, DIODE_MA),
             ("xr_ptat", "retimer", "sink_bias", "ptat_collector", 82.0, 19.0, PTAT_MA)]
# Reference diode west of the rows: device, origin, nets, jog of the diode and of the emitter, current
DIODES = [("qref", (44.5, 10.0), ("reference", "reference", "reference_emitter"), (10.75, 8.25), BIAS_MA)]
# The retimer's sink reference above the rows: emitter row and first emitter of
# each device. The Delta V_BE pair stands side by side in one orientation, since
# its Delta V_BE sets the tails' current; the shunt device stands east of it,
# over the column of xr_sink_feed, and the drop diode east of that, its ring of
# Activ 1 um clear of the shunt's.
SHUNT_Y = 24.5
SHUNT_X = {"xq_ptat_diode": 56.3, "xq_ptat": 63.5, "xq_sink_shunt": 84.0, "xq_sink_drop": 91.3}
# xr_sink_feed stands in the column east of the rows, lower left of its body:
# 2 um wide on a row, it would come too close to the next row.
FEED_ORIGIN = (85.0, 6.0)
# Bias capacitors below the band's VCC: device, cell, lower left x, net, jog of its plate
CAPS = [("xc_bias", "mixer_tail", 44.0, "tail_base", None), ("xc_upper", "retimer", 68.0, "upper_bias", -7.0),
        ("xc_sink", "retimer", 82.0, "sink_bias", -6.0)]
CAP_Y = -20.5
CAP_VSS = (-13.0, -10.0)             # TopMetal1 from the capacitors' VSS plates to the strap
BUS_SPAN = (-8.0, 19.5)              # bias buses on Metal2
TAIL_BASE_TURN = 33.0                # tail_base changes from Metal3 to Metal2 here, west of the ring


def band(top):
    """Tail and retimer bias references, their capacitors and the buses that take them out."""
    for net in ("reference_emitter", "reference"):
        top.vline(2, BUS[net], BUS_SPAN[0], BUS_SPAN[1], net, width=BIAS_WIDTH)
    for metal in (3, 4):
        top.rect(metal, BAND_VSS_EAST[0], BAND_VSS[0], STRAPS["vss"][1], BAND_VSS_EAST[1], "vss")
    LEDGER.wires("vss", "band return east of the ring", [3, 4], BAND_VSS_EAST[1] - BAND_VSS[0], HALF_MA + BAND_MA)
    heads = bias_resistors(top)
    reference_diodes(top)
    sink_reference(top, heads)
    tail_base_route(top)
    bias_capacitors(top)


def bias_resistors(top):
    """Each row's resistor with its heads to the band's supplies, to tail_base or to a bus.

    Heads on the sink reference's own nets are left to sink_reference(). Returns the
    centre of every head by device and net.
    """
    targets = {"vcc": sum(BAND_VCC) / 2, "vss": sum(BAND_VSS) / 2, "tail_base": BTAIL_Y}
    heads = {}
    jogs = defaultdict(float)
    for name, cell, west, east, x, y, current in BAND_ROWS:
        width, length = size(cell, name, "w"), size(cell, name, "l")
        resistor = Resistor(top, x, y, width, length, (east, west), turn=90)
        middle = y + width / 2
        for end, net in [(0, east), (1, west)]:
            count, box = resistor.head(end)
            LEDGER.cuts(net, name + " head", 1, count, current)
            cx = box.center().x
            heads[(name, net)] = db.DPoint(cx, middle)
            if net in targets:
                top.vline(2, cx, middle, targets[net], net, width=BIAS_WIDTH)
                found = top.pad(cx, targets[net], 2, 3, net, half=BIAS_HALF)
                LEDGER.wire(net, name + " line", 2, BIAS_WIDTH, current)
                record(name + " line", net, found, current)
            elif net in BUS:
                found = jog(top, cx, middle, net)
                record(name + " jog", net, found, current)
                jogs[(net, y)] += current

    # jogs of one net on one row share their Metal3
    for (net, y), current in jogs.items():
        LEDGER.wire(net, f"jog of row {y:g}", 3, BIAS_WIDTH, current)
    return heads


def diode_tie(sheet, x, y, net):
    """Base bar to collector bar on Metal1 round the west end of a one-emitter npn13G2."""
    sheet.rect(1, x - 2.8, y - 1.26, x - 0.5, y - 1.02, net)
    sheet.rect(1, x - 2.8, y - 1.26, x - 1.6, y + 1.25, net)
    sheet.rect(1, x - 2.8, y + 1.01, x - 0.5, y + 1.25, net)


def reference_diodes(top):
    """The tail's reference diode, tied base to collector on Metal1 and fed through the tie."""
    for name, (x, y), nets, (up, down), current in DIODES:
        device = Npn(top, x, y, 1, nets)
        diode_tie(top, x, y, nets[0])
        top.pad(x - 2.2, y, 1, 2, nets[0], half=BIAS_HALF)
        LEDGER.wire(nets[0], nets[0] + " diode link", 1, 1.2, current)
        LEDGER.cuts(nets[0], nets[0] + " bias pads", 1, 4, current)
        LEDGER.wire(nets[0], nets[0] + " bias lines", 2, BIAS_WIDTH, current)
        top.rect(2, device.left, y - 0.785, device.right + 0.9, y + 0.77, nets[2])
        top.vline(2, x - 2.2, y, up, nets[0], width=BIAS_WIDTH)
        jog(top, x - 2.2, up, nets[0])
        ex = device.right + 0.5
        top.vline(2, ex, y, down, nets[2], width=BIAS_WIDTH)
        jog(top, ex, down, nets[2])


def sink_reference(top, heads):
    """The retimer's shunt reference: its four devices, xr_sink_feed, and short routes to the rows' heads.

    Each device's DC enters on a Metal2 plate over its collector and leaves its
    emitter on Metal2 or Metal3, or on Metal4 down to the band's VSS. The base
    links and ties carry base current only and, as the gates' bases, stay out
    of the ledger.
    """
    y = SHUNT_Y
    nets = {"xq_ptat_diode": ("ptat_base", "ptat_base", "vss"),
            "xq_ptat": ("ptat_collector", "ptat_base", "ptat_emitter"),
            "xq_sink_shunt": ("shunt_collector", "ptat_collector", "vss"),
            "xq_sink_drop": ("sink_bias", "sink_bias", "shunt_collector")}
    devices = {name: Npn(top, x, y, size("retimer", name, "Nx"), nets[name]) for name, x in SHUNT_X.items()}
    diode, ptat, shunt = devices["xq_ptat_diode"], devices["xq_ptat"], devices["xq_sink_shunt"]
    drop = devices["xq_sink_drop"]
    plate_height = 2.6 - 1.01

    # xr_sink_feed from the band's VCC up to the sink_bias riser
    width, length = size("retimer", "xr_sink_feed", "w"), size("retimer", "xr_sink_feed", "l")
    feed = Resistor(top, *FEED_ORIGIN, width, length, ("vcc", "sink_bias"))
    count, box = feed.head(0)
    x, vcc_y = box.center().x, sum(BAND_VCC) / 2
    top.vline(2, x, box.center().y, vcc_y, "vcc", width=BIAS_WIDTH)
    found = top.pad(x, vcc_y, 2, 3, "vcc", half=BIAS_HALF)
    LEDGER.cuts("vcc", "xr_sink_feed head", 1, count, FEED_MA)
    LEDGER.wire("vcc", "xr_sink_feed line", 2, BIAS_WIDTH, FEED_MA)
    record("xr_sink_feed line", "vcc", found, FEED_MA)
    count, box = feed.head(1)
    LEDGER.cuts("sink_bias", "xr_sink_feed head", 1, count, FEED_MA)

    # sink_bias node: the riser from the feed to the drop diode's plate, where
    # the row jog of xr_diode_feed and xr_ptat passes over it to the bus
    x = box.center().x
    top.vline(2, x, box.center().y, y + 2.2, "sink_bias", width=BIAS_WIDTH)
    found = top.pad(x, heads[("xr_ptat", "sink_bias")].y, 2, 3, "sink_bias", half=BIAS_HALF)
    LEDGER.wire("sink_bias", "xr_sink_feed riser", 2, BIAS_WIDTH, FEED_MA)
    record("sink_bias node", "sink_bias", found, DIODE_MA + PTAT_MA)

    # xq_sink_drop: its plate east from the riser, and its tie
    cuts = drop.collector_plate()
    top.rect(2, x - BIAS_HALF, y + 1.01, drop.left, y + 2.6, "sink_bias")
    diode_tie(top, drop.x, y, "sink_bias")
    LEDGER.cuts("sink_bias", "xq_sink_drop collector", 1, cuts, SHUNT_MA)
    LEDGER.wire("sink_bias", "xq_sink_drop collector plate", 2, plate_height, SHUNT_MA)

    # shunt_collector: the drop diode's emitter on Metal3, west over the
    # riser's plate to the shunt's collector
    found = top.stack(drop.left, y - 0.785, drop.right, y + 0.77, 2, 3, "shunt_collector", skip_low=True)
    top.rect(3, drop.left, y - 0.785, drop.right, y + 2.6, "shunt_collector")
    top.rect(3, shunt.left, y + 1.01, drop.right, y + 2.6, "shunt_collector")
    cuts = shunt.collector_plate()
    plate = top.stack(shunt.left, y + 1.01, shunt.right, y + 2.6, 2, 3, "shunt_collector", skip_low=True)
    record("xq_sink_drop emitter", "shunt_collector", found, SHUNT_MA)
    LEDGER.wire("shunt_collector", "xq_sink_drop to xq_sink_shunt", 3, plate_height, SHUNT_MA)
    record("xq_sink_shunt collector", "shunt_collector", plate, SHUNT_MA)
    LEDGER.cuts("shunt_collector", "xq_sink_shunt collector", 1, cuts, SHUNT_MA)
    LEDGER.wire("shunt_collector", "xq_sink_shunt collector plate", 2, plate_height, SHUNT_MA)

    # ptat_base: xr_diode_feed up to the diode's collector, the diode's tie,
    # and the base link to the pair's other device on Metal1
    head = heads[("xr_diode_feed", "ptat_base")]
    cuts = diode.collector_plate()
    top.rect(2, head.x - BIAS_HALF, y + 1.01, diode.left, y + 2.6, "ptat_base")
    top.vline(2, head.x, head.y, y + 2.2, "ptat_base", width=BIAS_WIDTH)
    diode_tie(top, diode.x, y, "ptat_base")
    top.rect(1, diode.x + 0.975, y - 1.26, ptat.x - 0.975, y - 1.02, "ptat_base")
    LEDGER.wire("ptat_base", "xr_diode_feed riser", 2, BIAS_WIDTH, DIODE_MA)
    LEDGER.cuts("ptat_base", "xq_ptat_diode collector", 1, cuts, DIODE_MA)
    LEDGER.wire("ptat_base", "xq_ptat_diode collector plate", 2, plate_height, DIODE_MA)

    # ptat_collector: xq_ptat's collector down to xr_ptat and to the shunt's base
    head = heads[("xr_ptat", "ptat_collector")]
    cuts = ptat.collector_plate(east=head.x + BIAS_HALF)
    top.vline(2, head.x, head.y, y + 2.2, "ptat_collector", width=BIAS_WIDTH)
    shunt.base_tap(shunt.middle)
    top.rect(2, head.x, y - 1.5, shunt.middle - 0.5, y - 1.025, "ptat_collector")
    LEDGER.cuts("ptat_collector", "xq_ptat collector", 1, cuts, PTAT_MA)
    LEDGER.wire("ptat_collector", "xq_ptat collector plate", 2, plate_height, PTAT_MA)
    LEDGER.wire("ptat_collector", "xr_ptat riser", 2, BIAS_WIDTH, PTAT_MA)

    # ptat_emitter: xq_ptat's emitter strip west and down to xr_delta
    head = heads[("xr_delta", "ptat_emitter")]
    top.rect(2, head.x - BIAS_HALF, y - 0.785, ptat.left, y + 0.77, "ptat_emitter")
    top.vline(2, head.x, head.y, y, "ptat_emitter", width=BIAS_WIDTH)
    LEDGER.wire("ptat_emitter", "xq_ptat emitter strip", 2, 0.77 + 0.785, PTAT_MA)
    LEDGER.wire("ptat_emitter", "xr_delta riser", 2, BIAS_WIDTH, PTAT_MA)

    # shunt and diode emitters on Metal4 down to the band's VSS
    for name, current in [("xq_sink_shunt", SHUNT_MA), ("xq_ptat_diode", DIODE_MA)]:
        device = devices[name]
        found = top.stack(device.left, y - 0.785, device.right, y + 0.77, 2, 4, "vss", skip_low=True)
        top.vline(4, device.middle, y, sum(BAND_VSS) / 2, "vss", width=BIAS_WIDTH)
        record(name + " emitter", "vss", found, current)
        LEDGER.wire("vss", name + " emitter line", 4, BIAS_WIDTH, current)


def tail_base_route(top):
    """tail_base on Metal3 from the xr_bias head to the ring, then Metal2 under the tail's emitter plate."""
    x, y = bias_head_x("xr_bias"), BTAIL_Y
    top.hline(3, y, TAIL_BASE_TURN, x, "tail_base")
    top.pad(TAIL_BASE_TURN, y, 2, 3, "tail_base")
    top.hline(2, y, TAIL_X + 6.0, TAIL_BASE_TURN, "tail_base")
    top.pad(TAIL_X + 6.0, y, 1, 2, "tail_base")


def bias_head_x(name):
    """x of the west head of one of the band's resistors."""
    _, cell, _, _, x, _, _ = next(row for row in BAND_ROWS if row[0] == name)
    return x - size(cell, name, "l") - 0.28


def bias_capacitors(top):
    """Signal on the Metal5 bottom plate, VSS on TopMetal1 to the strap."""
    for name, cell, x, net, jog_y in CAPS:
        width = size(cell, name, "w")
        Mim(top, x, CAP_Y, width, width, ("vss", net))
        cx = x + width / 2
        top_edge = CAP_Y + width + 0.6
        if jog_y is None:
            top.rect(5, cx - 0.5, top_edge - 0.1, cx + 0.5, 1.3, net)
            top.stack(cx - 0.5, 0.3, cx + 0.5, 1.3, 3, 5, net)
            top.rect(3, cx - 0.5, BTAIL_Y - 0.2, cx + 0.5, 1.3, net)
        else:
            top.rect(5, cx - 0.5, top_edge - 0.1, cx + 0.5, jog_y + 0.5, net)
            top.stack(cx - 0.5, jog_y - 0.5, cx + 0.5, jog_y + 0.5, 3, 5, net)
            top.hline(3, jog_y, cx, BUS[net], net)
            top.pad(BUS[net], jog_y, 2, 3, net)
    x1, x2 = STRAPS["vss"]
    top.rect(TOP1, CAPS[0][2], CAP_VSS[0], x2, CAP_VSS[1], "vss")
    top.stack(x1, CAP_VSS[0], x2, CAP_VSS[1], TOP1, TOP2, "vss")
    top.rect(TOP2, x1, CAP_VSS[0], x2, CAP_VSS[1], "vss")


# --------------------------------------------------------------------------
# Top cell
# --------------------------------------------------------------------------


def core(layout):
    top = Sheet(layout, "core")
    path, emitter_path, base_path = quad_path(layout)
    part, p_path = gate(layout)
    common, bridge = centre(top, path)
    for phase, (_, trans, port, inputs) in PLACES.items():
        top.child(part, trans, renamer(phase, port, inputs))
    spine(top)
    legs = channels(top)
    baseband(top)
    rails(top)
    ring(top)
    band(top)

    # RF coupling at the west edge, top plate on the star's feed
    size_rf = size("mixer_input", "xc_rf", "w")
    Mim(top, CRF_X, -size_rf / 2, size_rf, size_rf, ("emitter", "rf"))
    top.label(5, CRF_X + size_rf / 2, -size_rf / 2 - 0.3, "rf")

    for side, extra in [("left", []), ("right", [bridge])]:
        for what, ohms in common + extra + emitter_path:
            LEDGER.segment(f"RF to {side} quad", what, ohms)
    for what, ohms in p_path:
        LEDGER.segment("P0 driver to C_LO", what, ohms)
    for what, ohms in base_path:
        LEDGER.segment("P0 C_LO to base", what, ohms)
    return top, legs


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
                for polygon in list(overlap.merged().each())[:4]:
                    centre = polygon.bbox().center()
                    found.append(f"{NAMES[metal]}: {first} and {second} at ({centre.x / 1000:g}, {centre.y / 1000:g})")
    return found


# the kit's least enclosure of each via on every side by the metal below and
# above (V1.c, Vn.c, Mn.c, TV1.c, TV1.d, TV2.c, TV2.d); the wider enclosure on
# two opposite sides is left to the kit's decks
ENCLOSED = {1: (0.01, 0.005), 2: (0.005, 0.005), 3: (0.005, 0.005), 4: (0.005, 0.005), 5: (0.10, 0.42),
            6: (0.50, 0.50)}
# TopMetal2 lines wider than 5 um keep 5 um from their neighbours over a run of
# more than 50 um: metal, width, run and space
WIDE_SPACE = {TOP2: (5.0, 50.0, 5.0)}


def written(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def unlanded(layout, cell):
    """Cuts of the written cell that the metals below and above do not enclose by their enclosures."""
    found = []
    plates = {metal: written(layout, cell, layer).merged() for metal, layer in METALS.items()}
    for via, layer in VIAS.items():
        cuts = written(layout, cell, layer)
        for metal, enclosure in zip([via, via + 1], ENCLOSED[via]):
            grown = db.Region([polygon.bbox().enlarged(round(enclosure * 1000), round(enclosure * 1000))
                               for polygon in cuts.each()])
            grown.merged_semantics = False
            missed = grown.not_inside(plates[metal])
            if not missed.is_empty():
                centre = missed.bbox().center()
                found.append(f"{VIA_NAMES[via]}: {missed.count()} cuts without {enclosure:g} um of {NAMES[metal]} "
                             f"around them, within ({missed.bbox().left / 1000:g}, {missed.bbox().bottom / 1000:g}) "
                             f"to ({missed.bbox().right / 1000:g}, {missed.bbox().top / 1000:g}), "
                             f"centre ({centre.x / 1000:g}, {centre.y / 1000:g})")
    return found


def crowded(layout, cell):
    """Wide lines of the written cell closer to a neighbour than their space over a long run."""
    found = []
    for metal, (width, run, space) in WIDE_SPACE.items():
        shapes = written(layout, cell, METALS[metal]).merged()
        half = round(width * 500)
        wide = shapes.sized(-half).sized(half)
        pairs = shapes.space_check(round(space * 1000), False, db.Region.Projection, None, round(run * 1000) + 1)
        for pair in pairs.each():
            if not wide.interacting(db.Edges([pair.first, pair.second])).is_empty():
                centre = pair.bbox().center()
                found.append(f"{NAMES[metal]}: lines closer than {space:g} um beside a line wider than {width:g} um "
                             f"over more than {run:g} um at ({centre.x / 1000:g}, {centre.y / 1000:g})")
    return found


# Pictures: the whole core and its centre, with the labels that
# tools/core_pictures.py writes over them
VIEWS = {"whole": (db.DBox(-179.0, -128.0, 146.0, 128.0), 1170, 922),
         "centre": (db.DBox(-42.0, -22.0, 42.0, 22.0), 1260, 660)}
SHOWN = {1, 8, 10, 30, 50, 67, 126, 134, 36}     # Activ, metals, MIM


def labels():
    """Names of the regions, in um, for each picture."""
    width = size("mixer_path", "xc_baseband", "w")
    size_rf = size("mixer_input", "xc_rf", "w")
    gate_x = (min(GATE_X.values()) + max(GATE_X.values())) / 2
    gate_y = GATE_Y + 11.0
    whole = [("P0 gate", gate_x, gate_y), ("P90 gate", -gate_x, gate_y), ("P180 gate", -gate_x, -gate_y),
             ("P270 gate", gate_x, -gate_y), ("quad, star, tail", 0.0, 0.0), ("bias", 70.0, -15.0),
             ("C_RF", CRF_X + size_rf / 2, 0.0), ("C_BB I+", 8.0 + width / 2, CBB_Y + width / 2),
             ("C_BB Q+", -8.0 - width / 2, CBB_Y + width / 2), ("C_BB I-", -8.0 - width / 2, -CBB_Y - width / 2),
             ("C_BB Q-", 8.0 + width / 2, -CBB_Y - width / 2), ("VCC, VSS straps", 122.0, -60.0),
             ("spine", 0.0, SOUTH + 6.0)]
    clo = QUAD_X + CLO_DX + size("mixer_path", "xc_lo", "w") / 2
    centre = [("quad P0", QUAD_X + 4.6, ROW + 3.2), ("quad P90", -QUAD_X - 4.6, ROW + 3.2),
              ("quad P180", -QUAD_X - 4.6, -ROW + 3.2), ("quad P270", QUAD_X + 4.6, -ROW + 3.2),
              ("tail", TAIL_X + 3.7, 2.3), ("tail", -TAIL_X - 3.7, 2.3),
              ("C_LO", clo, ROW), ("C_LO", -clo, ROW), ("C_LO", -clo, -ROW), ("C_LO", clo, -ROW),
              ("R_tail", 25.8, 0.0), ("R_tail", -25.8, 0.0), ("spine", 0.0, -17.0), ("ptap ring", 0.0, RING[1] - 0.5),
              ("RF feed", -37.0, 0.0)]
    return {"whole": whole, "centre": centre}


def render(gds, folder):
    """Layout pictures of the whole core and of its centre, without labels, and the view boxes."""
    import json
    import klayout.lay as lay
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN
    found = {}
    for name, (box, width, height) in VIEWS.items():
        view.zoom_box(box)
        view.save_image(str(folder / f"{name}.png"), width, height)
        found[name] = {"box": [box.left, box.bottom, box.right, box.top], "labels": labels()[name]}
    (folder / "views.json").write_text(json.dumps(found, indent=1))


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/core/core.gds"
    pictures = argv[2] if len(argv) > 2 else None
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top, legs = core(layout)
    problems = [f"clash: {problem}" for problem in clashes(top)]
    problems += [f"error: {problem}" for problem in unlanded(layout, top.cell) + crowded(layout, top.cell)]
    for problem in problems:
        print(problem, file=sys.stderr)
    failed = LEDGER.report()
    print("Clock legs, spine to base, before the stubs that make each gate's pair equal")
    for (phase, role), (length, *_) in sorted(legs.items()):
        if role in ("clock", "clock_bar"):
            print(f"  {phase:<5} {role:<5} {length:6.1f} um")
    for failure in failed:
        print(f"error: {failure}", file=sys.stderr)
    layout.write(gds)
    if pictures:
        render(gds, pictures)
    return 1 if problems or failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
