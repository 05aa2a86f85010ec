# OTA of the MUNA core (cells/muna_ota.sp), drawn from the kit's PCells

import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya


def load_kit():
    if pya.Library.library_by_name("SG13_dev") is not None:
        return
    python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal3.text": (30, 25), "prBoundary": (189, 4),
}

# floorplan in um, origin at the lower-left corner
WIDTH, HEIGHT = 74.0, 87.4
C = WIDTH / 2          # centre line, also the int spine
RING = 0.3             # inset of the substrate ring


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def hline(self, layer, x0, x1, y, width):
        return self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        return self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def pcell(self, name, params, trans):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        index = self.variants[key].cell_index()
        self.cell.insert(pya.DCellInstArray(index, trans))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        self.pcell("via_stack", params, pya.DTrans(x, y))
        # the stack's own Metal2 landing is under the minimum area (M2.d)
        if top == "Metal3" and bottom != "Metal2":
            half_x = max(0.15, 0.05 + (0.41 * columns - 0.22) / 2)
            half_y = max(0.15, 0.05 + (0.41 * rows - 0.22) / 2)
            self.rect("Metal2", x - half_x, y - half_y, x + half_x, y + half_y)

    def tap(self, kind, x, y, width, length):
        self.pcell(kind, {"w": f"{width:.2f}u", "l": f"{length:.2f}u"}, pya.DTrans(x, y))


class Mos:
    """Multi-finger device with vertical fingers, active lower-left at (x, y)."""

    def __init__(self, d, kind, finger, length, fingers, x, y):
        params = {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        d.pcell(kind, params, pya.DTrans(x, y))
        pitch = length + 0.38
        self.d, self.y0, self.y1 = d, y, y + finger
        self.strips = [round(x + pitch * i + 0.15, 3) for i in range(fingers + 1)]
        self.gates = [(x + pitch * i + 0.34, x + pitch * i + 0.34 + length) for i in range(fingers)]

    def bar(self, below, x0=None, x1=None):
        """Poly bar joining every gate, 0.8 um tall, returns its centre height."""
        x0 = self.gates[0][0] if x0 is None else x0
        x1 = self.gates[-1][1] if x1 is None else x1
        if below:
            self.d.rect("GatPoly", x0, self.y0 - 0.98, x1, self.y0 - 0.18)
            return self.y0 - 0.58
        self.d.rect("GatPoly", x0, self.y1 + 0.18, x1, self.y1 + 0.98)
        return self.y1 + 0.58


def units(d, kind, finger, length, fingers, count, x, y, gap=1.0):
    """A row of equal separate devices, for pairs that share no node."""
    width = fingers * (length + 0.38) + 0.3
    return [Mos(d, kind, finger, length, fingers, x + k * (width + gap), y) for k in range(count)]


def bus(d, y, x0, x1, taps=(), drops=(), width=1.0):
    """Metal2 bus: vias down to Metal1 strips at taps, up to Metal3 at drops."""
    d.hline("Metal2", x0, x1, y, width)
    for x in taps:
        d.via("Metal1", "Metal2", x, y, rows=2)
    for x in drops:
        d.via("Metal2", "Metal3", x, y, columns=2, rows=2)


# input pair, A for XMI1 (sum, drain foldr) and B for XMI2 (dum, drain foldl):
# two rows of ten 14 um fingers, units of two fingers bottom to top. The rows are
# turned so that every finger crosses the centre line, and each gate is contacted
# straight under its spine, sum on the left and dum on the right. The spines are
# mirror images, and only the heights of their four contacts differ.
PAIR_ROWS = ((52.0, "BAAB"), (67.3, "ABBA"))
PAIR_FINGER = 14.0
PAIR_PITCH = 1.38
GATE_X = 7.78          # gate contacts and the sum and dum spines, from the centre line
FOLD_X = 4.0           # foldr left of the centre line, foldl right


def draw_pair(d):
    half = PAIR_FINGER / 2
    for y0, pattern in PAIR_ROWS:
        params = {"w": f"{PAIR_FINGER * 10:g}u", "l": "1u", "ng": "10"}
        d.pcell("pmosHV", params, pya.DTrans(C + half, y0) * pya.DTrans.R90)
        strip = [y0 + PAIR_PITCH * i + 0.15 for i in range(11)]
        gate = [(y0 + PAIR_PITCH * j + 0.34, y0 + PAIR_PITCH * j + 1.34) for j in range(10)]

        for i in (1, 3, 5, 7, 9):
            d.via("Metal1", "Metal2", C, strip[i], columns=4)

        for unit, device in enumerate(pattern):
            side = -1 if device == "A" else 1
            d.via("Metal1", "Metal2", C + side * FOLD_X, strip[2 * unit + 2], columns=2)
            low, high = gate[2 * unit + 1][0], gate[2 * unit + 2][1]
            d.rect("GatPoly", C + side * (half + 0.18), low, C + side * (GATE_X + 0.3), high)
            d.via("GatPoly", "Metal3", C + side * GATE_X, (low + high) / 2, rows=2)

        # dummies at both ends, gate, source and drain on tail
        for j, pair in ((0, (0, 1)), (9, (9, 10))):
            middle = (gate[j][0] + gate[j][1]) / 2
            for side in (-1, 1):
                d.rect("GatPoly", C + side * (half + 0.18), gate[j][0], C + side * (GATE_X + 0.3), gate[j][1])
                d.via("GatPoly", "Metal1", C + side * GATE_X, middle)
                d.rect("Metal1", C + side * (GATE_X + 0.12), strip[pair[0]] - 0.08,
                       C + side * (half - 0.4), strip[pair[1]] + 0.08)

    # well taps on tail, below and above the rows
    d.tap("ntap1", C - 6, 49.5, 12, 1)
    d.tap("ntap1", C - 6, 82.6, 12, 1)
    d.rect("NWell", C - 8.5, 48.5, C + 8.5, 84.6)
    d.via("Metal1", "Metal2", C, 50.0, columns=4, rows=2)
    d.via("Metal1", "Metal2", C, 83.1, columns=4, rows=2)

    # tail down the middle, drains beside it, dropping to Metal3 below the rows
    d.vline("Metal2", C, 49.5, 83.6, 2.0)
    bus(d, 50.0, C - 12.5, C + 12.5, drops=(C - 12, C + 12))
    for side in (-1, 1):
        d.vline("Metal2", C + side * FOLD_X, 51.0, 79.0, 1.0)
        d.via("Metal2", "Metal3", C + side * FOLD_X, 51.35, columns=2, rows=2)

    bottom = PAIR_ROWS[0][0] + 1.6
    sum_pin = d.vline("Metal3", C - GATE_X, bottom, HEIGHT, 1.0)
    dum_pin = d.vline("Metal3", C + GATE_X, bottom, HEIGHT, 1.0)
    return sum_pin, dum_pin


def draw_pmos(d):
    d.rect("NWell", C - 34, 21, C + 34, 46)
    for y in (22.0, 44.0):
        d.tap("ntap1", C - 33, y, 66, 1)
        for side in (-1, 1):
            d.via("Metal1", "Metal3", C + side * 32, y + 0.5, columns=3, rows=2)

    # cascodes XMP3 (A, srcl to mir) and XMP4 (B, srcr to int), ABBA
    a0, b0, b1, a1 = units(d, "pmosHV", 8, 2, 2, 4, C - 11.62, 25)
    vcp = a0.bar(below=True, x1=C + 14.4)
    d.via("GatPoly", "Metal3", C + 14, vcp, columns=2)
    bus(d, 26.0, C - 3.3, C + 3.3, taps=(b0.strips[1], b1.strips[1]), drops=(C,))
    bus(d, 27.5, C - 10.4, C + 10.4, taps=(a0.strips[1], a1.strips[1]), drops=(C - 10, C + 10))
    bus(d, 29.0, C - 5.6, C + 5.6, taps=b0.strips[::2] + b1.strips[::2], drops=(C - 2, C + 2))
    bus(d, 30.5, C - 11.6, C + 11.6, taps=a0.strips[::2] + a1.strips[::2], drops=(C - 7.5, C + 7.5))

    # mirror XMP1 (A, drain srcl) and XMP2 (B, drain srcr), strips A S B S A
    mirror = Mos(d, "pmosHV", 6, 4, 4, C - 8.91, 35)
    mir = mirror.bar(below=True, x0=C - 10.4, x1=C + 10.4)
    for side in (-1, 1):
        d.via("GatPoly", "Metal3", C + side * 10, mir, columns=2)

    # tail source XMT in two halves beside the mirror
    tails = [Mos(d, "pmosHV", 7, 4, 4, x, 35) for x in (C - 29.73, C + 11.91)]
    for half in tails:
        vbp = half.bar(below=False)
        for x in half.strips[1:4:2]:
            d.via("GatPoly", "Metal2", x, vbp, columns=2)
        bus(d, 40.5, half.strips[0], half.strips[-1], taps=half.strips[1::2])
    d.hline("Metal2", C - 29.5, C + 25.9, vbp, 0.5)
    d.via("Metal2", "Metal3", C - 29, vbp, columns=2)
    # tail up to the pair
    bus(d, 40.5, C - 12.5, C - 11.5, drops=(C - 12,))
    bus(d, 40.5, C + 11.5, C + 12.5, drops=(C + 12,))

    vdd_taps = mirror.strips[1::2] + [x for half in tails for x in half.strips[::2]]
    bus(d, 36.0, C - 33, C + 33, taps=vdd_taps, drops=(C - 32, C + 32))
    bus(d, 37.5, C - 2.5, C + 2.5, taps=(mirror.strips[2],), drops=(C - 2, C + 2))
    bus(d, 39.0, C - 9.2, C + 9.2, taps=mirror.strips[::4], drops=(C - 7.5, C + 7.5))

    # vertical wires between the rows
    for side in (-1, 1):
        d.vline("Metal3", C + side * 2, 28.6, 37.9, 1.0)      # srcr
        d.vline("Metal3", C + side * 7.5, 30.1, 39.4, 1.0)    # srcl
        d.vline("Metal3", C + side * 12, 40.1, 50.4, 1.0)     # tail
    return vcp, vbp


def draw_nmos(d):
    # folding sinks XMN1 (A, foldl) and XMN2 (B, foldr), strips A S B S A S B S A
    sinks = Mos(d, "nmosHV", 5, 4, 8, C - 17.67, 3.5)
    vbn = sinks.bar(below=True)
    d.via("GatPoly", "Metal3", C - 14, vbn, columns=2)
    bus(d, 4.5, RING + 0.5, WIDTH - RING - 0.5, taps=sinks.strips[1::2])
    bus(d, 6.0, C - 9.2, C + 9.2, taps=sinks.strips[2::4], drops=(C - FOLD_X,))
    bus(d, 7.5, C - 17.8, C + 17.8, taps=sinks.strips[::4], drops=(C + FOLD_X,))
    for x in (RING + 0.5, WIDTH - RING - 0.5):
        d.via("Metal1", "Metal2", x, 4.5, rows=2)

    # cascodes XMN3 (A, foldl to mir) and XMN4 (B, foldr to int), ABBA,
    # single fingers turned so that the int drains face the centre
    a0, b0, b1, a1 = units(d, "nmosHV", 8, 2, 1, 4, C - 6.86, 10.5)
    vcn = a0.bar(below=True, x1=a1.gates[-1][1])
    d.via("GatPoly", "Metal3", C, vcn, columns=2)
    bus(d, 11.5, C - 0.9, C + 0.9, taps=(b0.strips[1], b1.strips[0]), drops=(C,))
    bus(d, 13.0, C - 10.4, C + 10.4, taps=(a0.strips[1], a1.strips[0]), drops=(C - 10, C + 10))
    bus(d, 14.5, C - 4.5, C + 3.3, taps=(b0.strips[0], b1.strips[1]), drops=(C - FOLD_X,))
    bus(d, 16.0, C - 7.0, C + 7.0, taps=(a0.strips[0], a1.strips[1]), drops=(C + FOLD_X,))

    for side in (-1, 1):
        d.vline("Metal3", C + side * FOLD_X, 5.6, 52.0, 1.0)
        d.vline("Metal3", C + side * 10, 12.6, 34.8, 1.0)      # mir
    return vbn, vcn


def draw_ring(d):
    # The side taps stop 0.3 um short of the top and bottom ones, because
    # overlapping taps put their contact grids too close (Cnt.b); plain Activ
    # closes the corners.
    inner = RING + 1.0
    d.tap("ptap1", RING, RING, WIDTH - 2 * RING, 1)
    d.tap("ptap1", RING, HEIGHT - inner, WIDTH - 2 * RING, 1)
    for x in (RING, WIDTH - inner):
        d.tap("ptap1", x, inner + 0.3, 1, HEIGHT - 2 * inner - 0.6)
        for y in (inner, HEIGHT - inner - 0.3):
            d.rect("Activ", x, y, x + 1, y + 0.3)
            d.rect("pSD", x - 0.03, y, x + 1.03, y + 0.3)
    d.rect("Metal1", RING + 0.05, RING + 0.05, WIDTH - RING - 0.05, inner - 0.05)
    d.rect("Metal1", RING + 0.05, HEIGHT - inner + 0.05, WIDTH - RING - 0.05, HEIGHT - RING - 0.05)
    d.rect("Metal1", RING + 0.05, RING + 0.05, inner - 0.05, HEIGHT - RING - 0.05)
    d.rect("Metal1", WIDTH - inner + 0.05, RING + 0.05, WIDTH - RING - 0.05, HEIGHT - RING - 0.05)


def draw_ota(layout):
    load_kit()
    cell = layout.create_cell("muna_ota")
    d = Drawing(layout, cell)

    sum_pin, dum_pin = draw_pair(d)
    vcp, vbp = draw_pmos(d)
    vbn, vcn = draw_nmos(d)
    draw_ring(d)
    d.rect("ThickGateOx", 0, 0, WIDTH, HEIGHT)
    d.rect("prBoundary", 0, 0, WIDTH, HEIGHT)

    # int runs up the centre line from the cascodes to the top edge
    pins = {
        "sum": sum_pin,
        "dum": dum_pin,
        "int": d.vline("Metal3", C, 11.1, HEIGHT, 1.0),
        "vdd": d.vline("Metal3", C - 32, 0, 45.0, 2.0),
        "vss": d.vline("Metal3", C + 22, 0, RING + 1.0, 2.0),
        "vbp": d.vline("Metal3", C - 29, 0, vbp + 0.35, 1.0),
        "vcp": d.vline("Metal3", C + 14, 0, vcp + 0.35, 1.0),
        "vcn": d.vline("Metal3", C, 0, vcn + 0.35, 1.0),
        "vbn": d.vline("Metal3", C - 14, 0, vbn + 0.35, 1.0),
    }
    d.vline("Metal3", C + 32, 0, 45.0, 2.0)        # second vdd feed
    d.via("Metal1", "Metal3", C + 22, RING + 0.5, columns=3, rows=2)

    # labels on Metal3 text, which Magic reads as ports

    dbu = layout.dbu
    metal3 = d.layers["Metal3"]
    text = d.layers["Metal3.text"]
    result = {}
    for name, box in pins.items():
        y = box.top - 0.5 if box.top >= HEIGHT else box.bottom + 0.5
        cell.shapes(text).insert(pya.DText(name, box.center().x, y))
        result[name] = (metal3, box.to_itype(dbu))
    return cell, result


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell, pins = draw_ota(layout)
    os.makedirs(os.path.join(root, "build/gds"), exist_ok=True)
    path = os.path.join(root, "build/gds/muna_ota.gds")
    layout.write(path)
    print(f"{path}: {cell.dbbox()}")
    for name, (layer, box) in pins.items():
        print(f"{name:4s} {layout.get_info(layer)} {box.to_dtype(layout.dbu)}")
