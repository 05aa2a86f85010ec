# MUNA core layout: the MIM array, the switch network and the OTA (drawn by ota.py) in one cell, muna_core
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/muna_core.py [-rd png=doc/layout.png [-rd label=RUN]]
# doc/layout.png is drawn by this script, through KLayout's LayoutView with the kit's sg13g2.lyp.

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from ota import draw_ota  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "ThickGateOx": (44, 0), "prBoundary": (189, 4),
}
TEXT_DATATYPE = 25

# MIM unit and array pitch
UNIT = 25.77
PLATE_MARGIN = 0.6
PITCH = UNIT + 2 * PLATE_MARGIN + 0.6
PAD_GAP = 3.0
X0 = 1.0

# Rows from the bottom, columns from the left. D dummy, F Cf, G Cf', A C_AZ, L C_L, U Cdum,
# V the vcm capacitor.
# C_AZ and Cdum never touch: a top plate fringes onto its neighbour's, and azo follows int, so
# azo to dumin would act like int to dum without the matching int to sum.
ARRAY = [
    "DDFGDD",
    "VDDDDV",
    "DLAALU",
    "DLAALU",
    "UDDDDU",
    "UUUUUU",
]
TOP_NET = {"D": "vss", "F": "sum", "G": "dum", "A": "azo", "L": "vss", "U": "dumin", "V": "vcm"}
BOTTOM_NET = {"D": "vss", "F": "int", "G": "vcm", "A": "int", "L": "int", "U": "vcm", "V": "vss"}

# switch rows under the array overhang, in the block's own x (left block)
# S1A stands 1.83 um in from its well's inner edge on the edge side, where the right block's copy
# holds the off stack's outer device, and S1B clears the well's ring by 0.62 um (NW.d1).
DEVICE_X = {"s1a": 2.8, "s1b": 6.4, "s2": 9.4, "s4": 18.4}
CAP_X = DEVICE_X["s2"] + 2.6
BLOCK_X = 0.4
CLOCK_Y = {"phi": -3.0, "rst": -5.0, "phi2": -7.0}
VSS_RAIL_Y = -9.0
WIRE = 0.3
DEVICE_DROP = 9.0
STRAP_DROP = DEVICE_DROP - 4.6

# isolated p-well of S1A (S1DA and the off stack's outer device on the right), on grd
# WELL_MARGIN keeps every active 0.7 um inside the ring, for nBuLay's 1.24 um (nmosi.b) and the
# ring's 0.62 um to thick-oxide n+ (NW.d1).
DEVICE_ACTIVE = 1.13
WELL_MARGIN = 0.7
RING = 1.05
GRD_X = 1.2
GRD_Y = -0.6
PARK_UPPER = 4.0
PARK_LOWER = 7.5


class Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text = {name: layout.layer(spec[0], TEXT_DATATYPE) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, cell, layer, x1, x2, y, width=WIRE):
        self.box(cell, layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, cell, layer, x, y1, y2, width=WIRE):
        self.box(cell, layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, cell, layer, name, x, y):
        cell.shapes(self.text[layer]).insert(pya.DText(name, x, y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            values = {k: (v if isinstance(v, int) else str(v)) for k, v in params.items()}
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.pcells[key]

    def place(self, cell, child, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    def stack(self, cell, x, y, bottom, top):
        """Via stack from the kit, with pads on the inner metals big enough for their minimum area."""
        self.place(cell, self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        if bottom in metals:
            last = metals.index(top) if top in metals else len(metals) - 1
            for metal in metals[metals.index(bottom):last + 1]:
                self.box(cell, metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def column_x(column):
    return X0 + column * PITCH


def row_y(array_y, row):
    return array_y + row * PITCH + (PAD_GAP - 0.6 if row >= 2 else 0.0)


def switch_block(draw, ota_top):
    """One side's S1 pair, middle capacitor and S2, in the left block's coordinates."""
    cell = draw.layout.create_cell("muna_switch_side")
    y_dev = ota_top - DEVICE_DROP
    nmos = draw.pcell("nmosHV", w="4u", l="0.45u", ng="1")

    for key in ("s1a", "s1b", "s2"):
        x = DEVICE_X[key]
        draw.place(cell, nmos, x, y_dev)
        # gate contact under the device, then Metal1 down to its clock line
        draw.box(cell, "GatPoly", x + 0.34, y_dev - 1.2, x + 0.79, y_dev - 0.18)
        draw.stack(cell, x + 0.565, y_dev - 0.9, "GatPoly", "Metal1")
        clock_y = CLOCK_Y["rst"] if key == "s2" else CLOCK_Y["phi"]
        draw.vwire(cell, "Metal1", x + 0.565, clock_y, y_dev - 0.9, 0.2)
        draw.stack(cell, x + 0.565, clock_y, "Metal1", "Metal2")

    # source and drain strips up to the joins
    top = ota_top - STRAP_DROP
    for key in ("s1a", "s1b", "s2"):
        x = DEVICE_X[key]
        for strip in (0.07, 0.9):
            draw.box(cell, "Metal1", x + strip, y_dev + 4.0, x + strip + 0.16, top)
    x_a, x_b, x_2 = DEVICE_X["s1a"], DEVICE_X["s1b"], DEVICE_X["s2"]
    draw.box(cell, "Metal1", x_a + 0.9, top - 0.3, x_b + 0.23, top + 0.3)
    draw.box(cell, "Metal1", x_b + 0.9, top - 0.3, x_2 + 0.23, top + 0.3)
    draw.stack(cell, x_a + 0.15, top, "Metal1", "Metal2")
    draw.stack(cell, x_b + 0.9 + 1.25, top, "Metal1", "Metal3")
    draw.stack(cell, x_2 + 0.98, top, "Metal1", "Metal4")

    # middle node to the 10 fF unit, bottom plate on vss
    x_mid = CAP_X + 4.0
    draw.stack(cell, (x_a + x_b + 1.13) / 2, top, "Metal1", "Metal2")
    draw.hwire(cell, "Metal2", (x_a + x_b + 1.13) / 2, x_mid, top + 0.9)
    draw.vwire(cell, "Metal2", (x_a + x_b + 1.13) / 2, top, top + 0.9)
    draw.vwire(cell, "Metal2", x_mid, y_dev + 1.0, top + 0.9)
    cap = draw.pcell("cmim", w="2.53u", l="2.53u")
    draw.place(cell, cap, CAP_X, y_dev - 0.5)
    draw.stack(cell, x_mid, y_dev + 1.0, "Metal1", "TopMetal1")
    draw.box(cell, "TopMetal1", CAP_X + 1.9, y_dev + 1.0 - 0.82, x_mid, y_dev + 1.0 + 0.82)
    draw.box(cell, "Metal5", -0.4, y_dev - 1.1, CAP_X - 0.6, y_dev - 0.3)

    # substrate tie under the capacitor
    tap = draw.pcell("ptap1", w="0.78u", l="0.78u")
    draw.place(cell, tap, CAP_X, y_dev + 0.5)
    draw.stack(cell, CAP_X + 0.39, y_dev + 0.89, "Metal1", "Metal5")

    # S1A's isolated well, wide enough for the off stack's outer device that the right block's
    # copy holds beside S1DA, and deep enough to take it below the gate contact
    left = x_a - DEVICE_ACTIVE - WELL_MARGIN
    bottom = y_dev - PARK_UPPER - WELL_MARGIN
    width = 2 * (DEVICE_ACTIVE + WELL_MARGIN)
    height = PARK_UPPER + 4.0 + 2 * WELL_MARGIN
    well = draw.pcell("isolbox", w="%.2fu" % (height + 2 * RING), l="%.2fu" % (width + 2 * RING))
    draw.place(cell, well, left, bottom)
    # one thick-oxide region over the well's inside, so the body tap shares the devices' oxide
    # and the ring's n+ stays clear of it (TGO.b)
    draw.box(cell, "ThickGateOx", left + 0.05, bottom + 0.05, left + width - 0.05, bottom + height - 0.05)

    # body tap beside S1A's drain, tied to the ring on the edge side and down to the grd line
    y_tie = y_dev + 1.39
    draw.place(cell, tap, x_a - 1.08, y_tie - 0.39)
    draw.stack(cell, left - 0.525, y_tie, "Activ", "Metal1")
    draw.hwire(cell, "Metal1", left - 0.525, x_a - 0.69, y_tie)
    draw.stack(cell, GRD_X, y_tie, "Metal1", "Metal2")
    draw.vwire(cell, "Metal2", GRD_X, GRD_Y, y_tie, 0.2)

    # more ring contacts, so no part of the ring lies 6 um beyond one (LU.d), each clear of the
    # gate leads and the off stack's middle node that cross the ring
    right = left + width + 0.525
    for x, y in ((right, y_tie), (0.9, bottom - 0.525), (x_a + 1.6, bottom - 0.525)):
        draw.stack(cell, x, y, "Activ", "Metal1")
        draw.box(cell, "Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return cell, y_dev


def draw_switches(draw, ota_size, sum_x):
    """The switch network, drawn in the core's coordinates."""
    layout = draw.layout
    cell = layout.create_cell("muna_switches")
    ota_width, ota_top = ota_size
    array_y = ota_top + 6.8
    cx = X0 + (5 * PITCH + UNIT) / 2
    right_edge = 2 * cx - BLOCK_X

    def mirror(x):
        return 2 * cx - x

    # MIM array
    unit = draw.pcell("cmim", w="25.77u", l="25.77u")
    rows, cols = len(ARRAY), len(ARRAY[0])
    for row in range(rows):
        for col in range(cols):
            draw.place(cell, unit, column_x(col), row_y(array_y, row))

    # join neighbouring plates of one net; the row gap under row 2 holds the plate contacts
    def neighbours():
        for row in range(rows):
            for col in range(cols):
                if col + 1 < cols:
                    yield (row, col), (row, col + 1)
                if row + 1 < rows and row != 1:
                    yield (row, col), (row + 1, col)

    for (r1, c1), (r2, c2) in neighbours():
        k1, k2 = ARRAY[r1][c1], ARRAY[r2][c2]
        x1, y1 = column_x(c1), row_y(array_y, r1)
        x2, y2 = column_x(c2), row_y(array_y, r2)
        if BOTTOM_NET[k1] == BOTTOM_NET[k2]:
            for (x, y), grow in (((x1, y1), (c2 - c1, r2 - r1)), ((x2, y2), (c1 - c2, r1 - r2))):
                draw.box(cell, "Metal5",
                         x - PLATE_MARGIN - (0.3 if grow[0] < 0 else 0), y - PLATE_MARGIN - (0.3 if grow[1] < 0 else 0),
                         x + UNIT + PLATE_MARGIN + (0.3 if grow[0] > 0 else 0), y + UNIT + PLATE_MARGIN + (0.3 if grow[1] > 0 else 0))
        if TOP_NET[k1] == TOP_NET[k2]:
            if r1 == r2:
                draw.box(cell, "TopMetal1", x1 + UNIT - 1, y1 + UNIT / 2 - 4, x2 + 1, y1 + UNIT / 2 + 4)
                # dummy plates tied in the gap, because the dummies between C_AZ and Cdum touch no
                # other vss bottom plate
                if k1 == k2 == "D":
                    draw.stack(cell, x1 + UNIT + (PITCH - UNIT) / 2, y1 + UNIT / 2, "Metal5", "TopMetal1")
            else:
                draw.box(cell, "TopMetal1", x1 + UNIT / 2 - 4, y1 + UNIT - 1, x1 + UNIT / 2 + 4, y2 + 1)

    y1, y2 = row_y(array_y, 1), row_y(array_y, 2)
    # vss plates of rows 1 and 2 joined at the left column, clear of the contacts in the gap
    draw.box(cell, "Metal5", column_x(0) - 0.6, y1 + UNIT, column_x(0) + 8, y2)

    def stub_down(x, y_plate, bottom):
        """Contact from a plate's lower edge to a pad in the gap below it."""
        y = y_plate - 1.6
        draw.stack(cell, x, y, bottom, "TopMetal1")
        draw.box(cell, "TopMetal1", x - 0.82, y, x + 0.82, y_plate + 1.0)

    def stub_up(x, y_plate_above, bottom):
        """Contact from a row 1 plate's upper edge to a pad in the gap above it."""
        y = y_plate_above - 2.5
        draw.stack(cell, x, y, bottom, "TopMetal1")
        draw.box(cell, "TopMetal1", x - 0.82, y_plate_above - 4.2 - 1.0, x + 0.82, y)

    # int: trunk on the centre line to the C_AZ and C_L bottoms, Cf's bottom from below. C_L has
    # its top plate on vss, so the Cdum tops beside it face vss rather than int.
    gap_y = y2 - 1.6
    draw.vwire(cell, "Metal3", cx, ota_top + 0.8, y2 + 5.0)
    draw.stack(cell, cx, y2 + 5.0, "Metal3", "Metal5")
    for x in (column_x(1), column_x(4)):
        draw.box(cell, "TopMetal1", x + UNIT / 2 - 4, y1 + UNIT - 1, x + UNIT / 2 + 4, y2 + 1)
    f_contact = column_x(2) + 13
    draw.stack(cell, f_contact, array_y + 13, "Metal3", "Metal5")
    x_int = BLOCK_X + DEVICE_X["s2"] + 0.98
    draw.hwire(cell, "Metal3", x_int, cx, array_y + 13)
    draw.stack(cell, x_int, array_y + 13, "Metal3", "Metal4")

    # vcm: the mirror of int's branch through Cf' to S2d, and a Metal2 line to both vcm units
    draw.stack(cell, mirror(f_contact), array_y + 13, "Metal2", "Metal5")
    draw.hwire(cell, "Metal3", mirror(f_contact), mirror(x_int), array_y + 13)
    draw.stack(cell, mirror(x_int), array_y + 13, "Metal3", "Metal4")
    vcm_y = y1 + 6
    stub_up(column_x(0) + 13, y2, "Metal2")
    stub_up(mirror(column_x(0) + 13), y2, "Metal2")
    draw.vwire(cell, "Metal2", column_x(0) + 13, vcm_y, y2 - 2.5)
    draw.vwire(cell, "Metal2", mirror(column_x(0) + 13), vcm_y, y2 - 2.5)
    draw.hwire(cell, "Metal2", BLOCK_X, mirror(column_x(0) + 13), vcm_y)
    draw.vwire(cell, "Metal2", mirror(f_contact), array_y + 13, vcm_y)
    # Cdum's bottom plates join at the right column, from the vcm unit's contact
    draw.box(cell, "Metal5", mirror(column_x(0) + 13) - 0.5, y2 - 2.75, mirror(column_x(0) + 13) + 0.5, y2)

    # azo: C_AZ tops to S4 on the right, under the row 1 dummies
    x_azo_pad = cx + 8
    x_azo = mirror(BLOCK_X + DEVICE_X["s4"] + 0.98)
    azo_y = y1 + 20
    stub_down(x_azo_pad, y2, "Metal4")
    draw.vwire(cell, "Metal4", x_azo_pad, azo_y, gap_y)
    draw.hwire(cell, "Metal4", x_azo_pad, x_azo, azo_y)

    # dumin: Cdum tops to S1dA
    x_dumin = mirror(BLOCK_X + DEVICE_X["s1a"] + 0.15)
    stub_down(x_dumin, y2, "Metal4")

    # switch blocks, the right one mirrored
    block, y_dev = switch_block(draw, ota_top)
    draw.place(cell, block, BLOCK_X, 0)
    draw.place(cell, block, right_edge, 0, mirror=True)
    top = ota_top - STRAP_DROP
    draw.vwire(cell, "Metal4", x_int, top, array_y + 13)
    draw.vwire(cell, "Metal4", mirror(x_int), top, array_y + 13)
    draw.vwire(cell, "Metal4", x_azo, top - 1.2, azo_y)
    draw.vwire(cell, "Metal4", x_dumin, top, gap_y)
    draw.stack(cell, x_dumin, top, "Metal2", "Metal4")
    draw.hwire(cell, "Metal2", 0.0, BLOCK_X + DEVICE_X["s1a"] + 0.15, top)

    # S4 beside S2d, sharing its vcm strip
    s4 = draw.pcell("nmosHV", w="2u", l="0.45u", ng="1")
    x_s4 = mirror(BLOCK_X + DEVICE_X["s4"])
    draw.place(cell, s4, x_s4, y_dev, mirror=True)
    draw.box(cell, "GatPoly", x_s4 - 0.79, y_dev - 1.2, x_s4 - 0.34, y_dev - 0.18)
    draw.stack(cell, x_s4 - 0.565, y_dev - 0.9, "GatPoly", "Metal1")
    draw.vwire(cell, "Metal1", x_s4 - 0.565, CLOCK_Y["phi2"], y_dev - 0.9, 0.2)
    draw.stack(cell, x_s4 - 0.565, CLOCK_Y["phi2"], "Metal1", "Metal2")
    draw.box(cell, "Metal1", x_s4 - 0.23, y_dev + 2.0, x_s4 - 0.07, top)
    draw.box(cell, "Metal1", x_s4 - 1.06, y_dev + 2.0, x_s4 - 0.9, top - 1.2)
    draw.box(cell, "Metal1", mirror(BLOCK_X + DEVICE_X["s2"] + 0.9), top - 0.3, x_s4 - 0.07, top + 0.3)
    draw.stack(cell, x_azo, top - 1.2, "Metal1", "Metal4")

    # off stack under S1dA, from dumin to vcm, its gates contacted away from the middle node and
    # taken to the vss spine at the edge
    park = draw.pcell("nmosHV", w="1u", l="0.45u", ng="1")
    x_park = mirror(BLOCK_X + DEVICE_X["s1a"])
    x_spine = mirror(BLOCK_X + 0.5)
    y_upper, y_lower = y_dev - PARK_UPPER, y_dev - PARK_LOWER
    for y_device, y_gate, poly in ((y_upper, y_upper + 1.9, (y_upper + 1.0, y_upper + 2.2)),
                                   (y_lower, y_lower - 0.9, (y_lower - 1.2, y_lower - 0.18))):
        draw.place(cell, park, x_park, y_device)
        draw.box(cell, "GatPoly", x_park + 0.34, poly[0], x_park + 0.79, poly[1])
        draw.stack(cell, x_park + 0.565, y_gate, "GatPoly", "Metal1")
        draw.hwire(cell, "Metal1", x_park + 0.565, x_spine, y_gate, 0.2)
        draw.stack(cell, x_spine, y_gate, "Metal1", "Metal5")

    # dumin down from S1dA's strip, parkmid between the two, vcm from S2d's strip
    draw.vwire(cell, "Metal4", x_dumin, y_upper + 0.5, top)
    draw.hwire(cell, "Metal4", x_dumin, x_park + 0.15, y_upper + 0.5)
    draw.stack(cell, x_park + 0.15, y_upper + 0.5, "Metal1", "Metal4")
    draw.box(cell, "Metal1", x_park + 0.9, y_lower + 1.5, x_park + 1.06, y_upper + 0.2)
    draw.box(cell, "Metal1", x_park + 0.07, y_lower + 1.5, x_park + 1.06, y_lower + 1.7)
    draw.box(cell, "Metal1", x_park + 0.07, y_lower + 0.8, x_park + 0.23, y_lower + 1.7)
    draw.vwire(cell, "Metal4", mirror(x_int), y_lower + 0.5, top)
    draw.hwire(cell, "Metal4", mirror(x_int), x_park + 0.98, y_lower + 0.5)
    draw.stack(cell, x_park + 0.98, y_lower + 0.5, "Metal1", "Metal4")

    # clock lines under the OTA
    draw.hwire(cell, "Metal2", 0.0, BLOCK_X + DEVICE_X["s1b"] + 1.0, CLOCK_Y["phi"])
    draw.hwire(cell, "Metal2", mirror(BLOCK_X + DEVICE_X["s1b"] + 1.0), 2 * cx, CLOCK_Y["phi"])
    draw.hwire(cell, "Metal2", 0.0, cx - 1.0, CLOCK_Y["rst"])
    draw.hwire(cell, "Metal2", cx + 1.0, 2 * cx, CLOCK_Y["rst"])
    draw.hwire(cell, "Metal2", x_s4 - 1.0, 2 * cx, CLOCK_Y["phi2"])

    # grd joins the two wells under the OTA, above the clock lines, crossing only the gate leads
    draw.hwire(cell, "Metal2", BLOCK_X + GRD_X - 0.1, mirror(BLOCK_X + GRD_X - 0.1), GRD_Y)

    # sum and dum: Cf and Cf' tops down to mirrored runs between vss shields, under a vss Metal5
    # sheet. Cf's top plate fringes onto its own int plate, which simply counts as part of Cf, so
    # nothing on dum's side balances it.
    stack_y = ota_top + 5.2
    run_y = ota_top + 2.15
    x_sum_block = BLOCK_X + DEVICE_X["s1b"] + 0.9 + 1.25
    for side in (1, -1):
        def sx(x):
            return x if side == 1 else mirror(x)
        draw.stack(cell, sx(sum_x), stack_y, "Metal3", "TopMetal1")
        draw.box(cell, "TopMetal1", sx(sum_x) - 0.82, stack_y, sx(sum_x) + 0.82, array_y + 1.0)
        draw.vwire(cell, "Metal3", sx(sum_x), run_y, stack_y)
        draw.vwire(cell, "Metal3", sx(x_sum_block), top, run_y + WIRE / 2)
        draw.hwire(cell, "Metal3", sx(x_sum_block), sx(sum_x), run_y)
        draw.hwire(cell, "Metal3", sx(x_sum_block + 0.9), sx(sum_x - 0.9), ota_top + 0.95)
        draw.hwire(cell, "Metal3", sx(BLOCK_X), sx(sum_x - 0.9), ota_top + 3.35)
        for x, y in ((12.0 + DEVICE_X["s1b"] - 5.0, ota_top + 0.95), (sum_x - 2.0, ota_top + 0.95),
                     (5.0, ota_top + 3.35), (sum_x - 2.0, ota_top + 3.35)):
            draw.stack(cell, sx(x), y, "Metal3", "Metal5")
        draw.box(cell, "Metal5", sx(BLOCK_X), ota_top + 0.6, sx(column_x(2) - 1.2), array_y - 0.6)
        draw.box(cell, "Metal5", sx(column_x(2) - 1.2), ota_top + 0.6, sx(sum_x - 1.0), array_y - 1.2)
        # dummy tops to vss
        draw.stack(cell, sx(21.0), ota_top + 4.0, "Metal5", "TopMetal1")
        draw.box(cell, "TopMetal1", sx(21.0) - 0.82, ota_top + 4.0 - 0.82, sx(21.0) + 0.82, array_y + 1.0)
        # vss spine at the edge
        draw.box(cell, "Metal5", sx(BLOCK_X), VSS_RAIL_Y - 0.3, sx(BLOCK_X + 1.0), ota_top + 0.6)
        draw.stack(cell, sx(BLOCK_X + 0.5), VSS_RAIL_Y, "Metal3", "Metal5")

    geometry = {"array_y": array_y, "run_y": run_y, "right_edge": right_edge}
    return cell, geometry


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def ota_geometry(layout, ota, pins):
    box = ota.dbbox()
    size = (box.right, box.top)
    centre = {name: pins[name][1].to_dtype(layout.dbu).center().x for name in ("sum", "dum", "int")}
    return size, centre


def build_core(layout):
    draw = Drawing(layout)
    ota, pins = draw_ota(layout)
    (ota_width, ota_top), pin_x = ota_geometry(layout, ota, pins)
    cx = X0 + (5 * PITCH + UNIT) / 2
    ota_x = cx - pin_x["int"]
    sum_pin = ota_x + pin_x["sum"]
    sum_x = min(max(sum_pin, column_x(2) + 1.5), column_x(2) + UNIT - 1.5)

    frame = ((ota_width, ota_top), sum_x)
    switches, geometry = draw_switches(draw, *frame)
    core = layout.create_cell("muna_core")
    draw.place(core, switches, 0, 0)
    draw.place(core, ota, ota_x, 0)

    # sum, dum and int from the OTA's top edge
    run_y = geometry["run_y"]
    for side in (1, -1):
        def sx(x):
            return x if side == 1 else 2 * cx - x
        draw.vwire(core, "Metal3", sx(sum_pin), ota_top - 0.5, run_y + WIRE / 2)
        if abs(sum_pin - sum_x) > 1e-6:
            draw.hwire(core, "Metal3", sx(sum_pin), sx(sum_x), run_y)
    draw.vwire(core, "Metal3", cx, ota_top - 0.5, geometry["array_y"])

    # OTA vss to the rail under the clock lines
    vss_box = pins["vss"][1].to_dtype(layout.dbu).moved(pya.DVector(ota_x, 0))
    draw.vwire(core, "Metal3", vss_box.center().x, VSS_RAIL_Y, vss_box.bottom + 0.5)
    draw.hwire(core, "Metal3", BLOCK_X, geometry["right_edge"], VSS_RAIL_Y)

    # port labels
    top = ota_top - STRAP_DROP
    labels = [
        ("Metal2", "in", 0.2, top), ("Metal2", "phi1_h", 0.2, CLOCK_Y["phi"]),
        ("Metal2", "rst_h", 0.2, CLOCK_Y["rst"]), ("Metal2", "rstd_h", 2 * cx - 0.2, CLOCK_Y["rst"]),
        ("Metal2", "phi1d_h", 2 * cx - 0.2, CLOCK_Y["phi"]),
        ("Metal2", "phi2_h", 2 * cx - 0.2, CLOCK_Y["phi2"]), ("Metal2", "vcm", 0.6, row_y(geometry["array_y"], 1) + 6),
        ("Metal3", "sum", sum_pin, ota_top + 1.0), ("Metal3", "dum", 2 * cx - sum_pin, ota_top + 1.0),
        ("Metal3", "int", cx, ota_top + 1.0), ("Metal4", "azo", 2 * cx - (BLOCK_X + DEVICE_X["s4"] + 0.98), top + 2.0),
        ("Metal3", "vss", BLOCK_X + 3.0, VSS_RAIL_Y),
        ("Metal2", "tail", cx, 66.0), ("Metal2", "grd", cx, GRD_Y),
    ]
    for name in ("vdd", "vbp", "vcp", "vcn", "vbn"):
        box = pins[name][1].to_dtype(layout.dbu).moved(pya.DVector(ota_x, 0))
        labels.append(("Metal3", name, box.center().x, box.center().y))
    for layer, name, x, y in labels:
        draw.label(core, layer, name, x, y)
    return core


def write(layout, top, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(path, options)


def picture(gds, png, title):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()

    # title as a ruler without ticks above the cell, with room kept for it in the view
    margin = 0.08 * box.height()
    note = pya.Annotation()
    note.p1 = pya.DPoint(box.left + 0.03 * box.width(), box.top + 0.5 * margin)
    note.p2 = note.p1
    note.fmt = title
    note.style = pya.Annotation.StyleLine
    note.outline = pya.Annotation.OutlineDiag
    note.main_position = pya.Annotation.PositionP1
    note.main_xalign = pya.Annotation.AlignLeft
    view.insert_annotation(note)
    view.set_config("ruler-color", "#ffffff")
    framed = pya.DBox(box.left, box.bottom, box.right, box.top + margin)
    view.zoom_box(framed)
    width = 800
    view.save_image(png, width, int(width * framed.height() / framed.width()))


gds_dir = os.path.join(ROOT, "build", "gds")
layout = new_layout()
core = build_core(layout)
write(layout, core, os.path.join(gds_dir, "muna_core.gds"))
print("muna_core: %.1f x %.1f um" % (core.dbbox().width(), core.dbbox().height()))

png = globals().get("png")
if png:
    title = "MUNA core, %.1f x %.1f um (%s)" % (core.dbbox().width(), core.dbbox().height(),
                                               globals().get("label") or "layout/muna_core.py, tree not named")
    picture(os.path.join(gds_dir, "muna_core.gds"), os.path.join(ROOT, png) if not os.path.isabs(png) else png, title)
