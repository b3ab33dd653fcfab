# Shared drawing helpers for the itadeg layout scripts

import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")

import klayout.db as db  # noqa: E402


def load_kit(cell):
    """Register the kit's PCell library SG13_dev, with a temporary folder of this run's own."""
    # The library writes each preprocessed module under a fixed name in the temporary
    # folder, so two runs sharing one folder race and one fails with FileNotFoundError.
    folder = os.path.join(ROOT, "build", "layout", "tmp", f"{cell}-{os.getpid()}")
    os.makedirs(folder, exist_ok=True)
    tempfile.tempdir = folder
    os.environ["TMPDIR"] = folder
    sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
    return folder


GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# size, space, space inside arrays larger than the given count both ways
CUT_RULES = {"Cont": (0.16, 0.18, 0.20, 4), "Via1": (0.19, 0.22, 0.29, 3), "Via2": (0.19, 0.22, 0.29, 3),
             "Via3": (0.19, 0.22, 0.29, 3), "Via4": (0.19, 0.22, 0.29, 3), "TopVia1": (0.42, 0.42, 0.42, 99)}
ENCLOSURE = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.42}

WIRE = 0.8           # lanes (Metal3, vertical) and tracks (Metal2 or Metal4, horizontal)
STRIP = 0.26         # widened source and drain strips, wide enough for Via1


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def activ_width(l, ng):
    return ng * (l + 0.38) + 0.3


class Sheet:
    """The top cell, with every drawn shape kept along with its net."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.drawn = []

    def index(self, layer, datatype=None):
        number, drawing = LAYERS[layer]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index(layer)).insert(shape)
        self.drawn.append((layer, shape, net))
        return shape

    def cuts(self, cut, x1, y1, x2, y2, net=None):
        """Fill the box with as many cuts as fit, centred."""
        size, space, array_space, limit = CUT_RULES[cut]

        def count(length, gap):
            return int((length + gap + 1e-6) // (size + gap))

        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
        if nx > limit and ny > limit:
            space = array_space
            nx, ny = count(x2 - x1, space), count(y2 - y1, space)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {cut} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        x0 = snap(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2 - GRID / 2)
        y0 = snap(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2 - GRID / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(cut, x, y, x + size, y + size, net)

    def stack(self, net, x1, y1, x2, y2, low, high, side_inset=None):
        """Every metal from low to high over one box, with cuts between; side_inset narrows x."""
        first, last = sorted((METALS.index(low), METALS.index(high)))
        for metal in METALS[first:last + 1]:
            self.box(metal, x1, y1, x2, y2, net)
        for cut in CUTS[first:last]:
            inset = ENCLOSURE[cut]
            side = inset if side_inset is None else side_inset
            self.cuts(cut, x1 + side, y1 + inset, x2 - side, y2 - inset, net)

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def label(self, net, layer, x, y):
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.cell.shapes(self.index(layer, 25)).insert(text)

    def write(self, path):
        """Move the origin to the lower left corner and write the GDS, to the path on the command line if one is given."""
        if len(sys.argv) > 1:
            path = os.path.abspath(sys.argv[1])
        box = self.cell.dbbox()
        self.cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.cell.dbbox()
        print(f"wrote {os.path.relpath(path, ROOT)}, {box.width():.2f} x {box.height():.2f} um")


class Mos:
    """A pmosHV or nmosHV; strip k, counted from the left, is a source for even k."""

    def __init__(self, sheet, kind, w, l, ng, x, y):
        self.sheet, self.l, self.ng = sheet, l, ng
        self.pitch = l + 0.38
        self.x, self.y = snap(x), snap(y)
        self.right = snap(x + activ_width(l, ng))
        self.top = snap(y + w / ng)
        sheet.place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": f"{ng}"}, self.x, self.y)

    def centre(self, k):
        return self.x + k * self.pitch + 0.15

    def sources(self):
        return list(range(0, self.ng + 1, 2))

    def drains(self):
        return list(range(1, self.ng + 1, 2))

    def gates(self):
        return self.x + 0.34, self.x + 0.34 + (self.ng - 1) * self.pitch + self.l

    def strips(self, even, odd):
        for k in range(self.ng + 1):
            c = self.centre(k)
            self.sheet.box("Metal1", c - STRIP / 2, self.y, c + STRIP / 2, self.top, odd if k % 2 else even)

    def extend(self, ks, y_to, net):
        edge = self.y if y_to < self.y else self.top
        for k in ks:
            c = self.centre(k)
            self.sheet.box("Metal1", c - STRIP / 2, edge, c + STRIP / 2, y_to, net)

    def strap(self, net, ks, y1, y2, reach=None):
        """Metal2 across strips ks with Via1 on each, widened out to x = reach."""
        x1, x2 = self.centre(ks[0]) - STRIP / 2, self.centre(ks[-1]) + STRIP / 2
        if reach is not None:
            x1, x2 = min(x1, reach), max(x2, reach)
        self.sheet.box("Metal2", x1, y1, x2, y2, net)
        for k in ks:
            c = self.centre(k)
            self.sheet.cuts("Via1", c - 0.095, y1 + 0.05, c + 0.095, y2 - 0.05, net)


def gate_bar(sheet, net, x1, x2, edge, side, pad=None):
    """Join the fingers from x1 to x2 in GatPoly beyond an Activ edge, with contacts,
    Metal1 and Metal2 over pad (by default the fingers, at least 1 um)."""
    if pad is None:
        middle = (x1 + x2) / 2
        pad = (x1, x2) if x2 - x1 >= 1.0 else (middle - 0.5, middle + 0.5)
    sign = 1 if side == "top" else -1

    def span(near, far):
        return sorted((edge + sign * near, edge + sign * far))

    poly_low, poly_high = span(0.10, 0.66)
    sheet.box("GatPoly", min(x1, pad[0]), poly_low, max(x2, pad[1]), poly_high, net)
    low, high = span(0.31, 0.47)
    sheet.cuts("Cont", pad[0] + 0.07, low, pad[1] - 0.07, high, net)
    y1, y2 = span(0.25, 0.61)
    sheet.box("Metal1", pad[0], y1, pad[1], y2, net)
    sheet.cuts("Via1", pad[0] + 0.05, y1 + 0.05, pad[1] - 0.05, y2 - 0.05, net)
    sheet.box("Metal2", pad[0], y1, pad[1], y2, net)
    return pad[0], y1, pad[1], y2


def tap(sheet, kind, net, x, y, w, l):
    cell = sheet.place(kind, {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
    metal = db.DBox()
    for shape in cell.shapes(sheet.index("Metal1")).each():
        metal += shape.dbbox()
    return sheet.box("Metal1", x + metal.left, y + metal.bottom, x + metal.right, y + metal.top, net)


def lane(sheet, net, x, y1, y2, width=WIRE):
    return sheet.box("Metal3", x - width / 2, y1, x + width / 2, y2, net)


def track(sheet, net, y, x1, x2, layer="Metal4", width=WIRE):
    return sheet.box(layer, x1, y - width / 2, x2, y + width / 2, net)


def via_at(sheet, net, x, y, low, high, width=WIRE, height=WIRE):
    sheet.stack(net, x - width / 2, y - height / 2, x + width / 2, y + height / 2, low, high)


def rppd_head(sheet, net, x, y, width, length, side):
    """Metal1 over the contacts at one end of an rppd unit drawn at (x, y) with b = 0."""
    low, high = (length + 0.13, length + 0.43) if side == "top" else (-0.43, -0.13)
    return sheet.box("Metal1", x + 0.02, y + low, x + width - 0.02, y + high, net)
