import atexit
import os
import shutil
import sys
import tempfile

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

# The kit's PCell library writes and removes a file of fixed name in the temporary folder, so two
# builds at once (the planted faults' copies) race on it. Each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# kit rules, um
CONT = 0.16
POLY_EXTENSION = 0.18
METAL1_WIDE_SPACE = 0.22
METAL_WIDE_SPACE = 0.24
VIA = 0.19
VIA_ARRAY_SPACE = 0.29
VIA_ENCLOSURE = 0.06
TOP_VIA = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_M5_ENCLOSURE = 0.10
TOP_VIA_TM1_ENCLOSURE = 0.42
TOP_METAL_SPACE = 1.64
MIM_M5_ENCLOSURE = 0.60
NTAP_WIDTH = 1.0
LATCHUP_TIE_DISTANCE = 20.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.variants = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def label(self, name, text, x, y):
        # pins and labels on the metal's pin and text purposes
        self.cell.shapes(self.layer(name, 25)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        half = 0.1
        self.cell.shapes(self.layer(name, 2)).insert(db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))

    def pcell(self, name, params, x, y, mirror=False):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        child = self.variants[key]
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return child, trans

    def shapes_of(self, child, trans, name):
        region = db.Region(child.begin_shapes_rec(self.layer(name)))
        boxes = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def cuts(self, cut, x1, y1, x2, y2):
        size, space = (TOP_VIA, TOP_VIA_SPACE) if cut == "TopVia1" else (VIA, VIA_ARRAY_SPACE)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        rows = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        left = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
        bottom = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(cut, x, y, x + size, y + size)

    def via(self, cut, x, y):
        # one cut centred on a point
        size = TOP_VIA if cut == "TopVia1" else VIA
        self.cuts(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def head_via(self, head, pad=False):
        # Via1 on a resistor head, with a Metal2 pad the head's size if asked
        self.via("Via1", head.center().x, head.center().y)
        if pad:
            self.box("Metal2", head.left, head.bottom, head.right, head.top)

    def join_heads(self, first, second):
        # Metal1 bridge between two resistor heads, at the first head's height
        self.box("Metal1", min(first.left, second.left), first.bottom, max(first.right, second.right), first.top)

    def active_width(self, kind, width, length, fingers):
        # Activ width of a MOS PCell, measured on an unplaced probe that write() drops
        params = {"w": f"{snap(width)}u", "l": f"{length}u", "ng": str(fingers)}
        probe = self.layout.create_cell(kind, "SG13_dev", params)
        return db.DBox(probe.bbox_per_layer(self.layer("Activ"))).width() * self.layout.dbu

    def stack(self, bottom, top, x1, y1, x2, y2):
        # metal on every level between and a via array in each cut
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            cut = CUTS[level]
            if cut == "TopVia1":
                inset = max(TOP_VIA_TM1_ENCLOSURE, TOP_VIA_M5_ENCLOSURE)
            else:
                inset = VIA_ENCLOSURE
            self.cuts(cut, min(x1, x2) + inset, min(y1, y2) + inset, max(x1, x2) - inset, max(y1, y2) - inset)


class Mos:
    def __init__(self, drawing, kind, x, y, width, length, fingers):
        params = {"w": f"{snap(width)}u", "l": f"{length}u", "ng": str(fingers)}
        self.child, self.trans = drawing.pcell(kind, params, x, y)
        self.drawing = drawing
        self.activ = drawing.shapes_of(self.child, self.trans, "Activ")[0]
        self.strips = drawing.shapes_of(self.child, self.trans, "Metal1")
        self.gates = drawing.shapes_of(self.child, self.trans, "GatPoly")
        self.finger = self.activ.height()

    def strip_via(self, index, y1, y2, net_layer="Metal2"):
        strip = self.strips[index]
        xc = strip.center().x
        half = VIA / 2 + 0.035
        self.drawing.box("Metal1", xc - half, y1 - VIA_ENCLOSURE, xc + half, y2 + VIA_ENCLOSURE)
        self.drawing.box(net_layer, xc - 0.1, y1 - VIA_ENCLOSURE, xc + 0.1, y2 + VIA_ENCLOSURE)
        self.drawing.cuts("Via1", xc - VIA / 2, y1, xc + VIA / 2, y2)

    def gate_bar(self, top, extend_left=0.0, extend_right=0.0):
        d = self.drawing
        a = self.activ
        left = self.gates[0].left - 0.1
        right = self.gates[-1].right + 0.1
        if top:
            p1, p2 = a.top + POLY_EXTENSION - 0.01, a.top + 0.56
            c1 = a.top + METAL1_WIDE_SPACE + 0.08
        else:
            p1, p2 = a.bottom - 0.56, a.bottom - POLY_EXTENSION + 0.01
            c1 = a.bottom - METAL1_WIDE_SPACE - 0.08 - CONT
        d.box("GatPoly", left - extend_left, p1, right + extend_right, p2)
        for gate in self.gates:
            xc = gate.center().x
            d.box("Cont", xc - CONT / 2, c1, xc + CONT / 2, c1 + CONT)
        bar = d.box("Metal1", left - extend_left, c1 - 0.08, right + extend_right, c1 + CONT + 0.06)
        if extend_left:
            xc = left - extend_left + 0.2
            d.box("Cont", xc - CONT / 2, c1, xc + CONT / 2, c1 + CONT)
        return bar


def write(draw, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    keep = top.cell_index()
    layout.flatten(keep, -1, True)
    for index in [cell.cell_index() for cell in layout.top_cells() if cell.cell_index() != keep]:
        layout.delete_cell(index)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    return layout, layout.cell(keep)


def render(gds, png, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()

    # the PCells' own annotation layers would hide the drawing
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if properties.source.split("/")[0] in ("40", "51", "52", "63"):
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()

    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
