import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]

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

# band array sizes
UNIT_CAP_SIDE = 9.76
SWITCH_WIDTH = 30.0
SWITCH_FINGERS = 5  # odd, to give a and b one end strip each
SWITCH_LENGTH = 0.13
TRIM_CAP_SIDE = 3.6
RHIGH_WIDTH = 0.5
RHIGH_TOP_LENGTH = 11.2
RHIGH_BOTTOM_LENGTH = 21.0
TANK_BUS_WIDTH = 6.0
LINE_WIDTH = 0.4
LINE_PITCH = LINE_WIDTH + METAL_WIDE_SPACE + 0.06

# cross pair sizes
PMOS_WIDTH = 120.0
PMOS_FINGERS = 20
PMOS_LENGTH = 0.13
NMOS_WIDTH = 60.0
NMOS_FINGERS = 10
NMOS_LENGTH = 0.3
SOURCE_CAP_SIDE = 14.5

DEVICE_GAP = 0.6
RHIGH_PITCH = 0.8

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


# cross pair

def pair_row(d, kind, y0, width, length, fingers):
    # dummy A B B A dummy between two tie strips; A drains low and gates high, B the other way round
    half = fingers // 2
    finger = width / fingers
    tie = "ntap1" if kind == "pmos" else "ptap1"

    probe = d.layout.create_cell(kind, "SG13_dev", {"w": f"{snap(finger * half)}u", "l": f"{length}u", "ng": str(half)})
    device_width = db.DBox(probe.bbox_per_layer(d.layer("Activ"))).width() * d.layout.dbu
    probe = d.layout.create_cell(kind, "SG13_dev", {"w": f"{snap(finger)}u", "l": f"{length}u", "ng": "1"})
    dummy_width = db.DBox(probe.bbox_per_layer(d.layer("Activ"))).width() * d.layout.dbu

    total = 2 * NTAP_WIDTH + 2 * dummy_width + 4 * device_width + 7 * DEVICE_GAP
    x = -total / 2
    ties = []
    devices = []
    for role in ["tie", "dummy", "A", "B", "B", "A", "dummy", "tie"]:
        if role == "tie":
            d.pcell(tie, {"w": f"{NTAP_WIDTH}u", "l": f"{snap(finger)}u"}, x, y0)
            ties.append(db.DBox(x, y0, x + NTAP_WIDTH, y0 + finger))
            x += NTAP_WIDTH + DEVICE_GAP
        elif role == "dummy":
            devices.append((role, Mos(d, kind, x, y0, finger, length, 1)))
            x += dummy_width + DEVICE_GAP
        else:
            devices.append((role, Mos(d, kind, x, y0, finger * half, length, half)))
            x += device_width + DEVICE_GAP

    # three tracks over the fingers: drains of A low, rail in the middle, drains of B high
    third = finger / 3
    gap = METAL_WIDE_SPACE
    low = (y0 - 0.75, y0 + third - gap)
    rail = (y0 + third + gap, y0 + 2 * third - gap)
    high = (y0 + 2 * third + gap, y0 + finger + 0.75)
    left, right = -total / 2, total / 2
    inner_left = ties[0].right + DEVICE_GAP / 2
    inner_right = ties[1].left - DEVICE_GAP / 2
    d.box("Metal2", inner_left, low[0], inner_right, low[1])
    d.box("Metal2", inner_left, high[0], inner_right, high[1])

    for role, mos in devices:
        if role == "dummy":
            # dummy fully shorted on Metal1 and joined to its tie
            bar = mos.gate_bar(top=True)
            tie_box = ties[0] if mos.activ.left < 0 else ties[1]
            d.box("Metal1", min(mos.activ.left, tie_box.right - 0.1), mos.activ.top - 0.4, max(mos.activ.right, tie_box.left + 0.1), bar.top)
            for strip in mos.strips:
                d.box("Metal1", strip.left, strip.bottom, strip.right, bar.top)
            continue
        gate_top = role == "A"
        mos.gate_bar(top=gate_top)
        drain_track = low if role == "A" else high
        for index in range(len(mos.strips)):
            if index % 2:
                y1 = max(drain_track[0], y0) + 0.2
                y2 = min(drain_track[1], y0 + finger) - 0.2
            else:
                y1, y2 = rail[0] + 0.2, rail[1] - 0.2
            mos.strip_via(index, y1, y2)
        offset = METAL1_WIDE_SPACE + 0.08 + CONT / 2
        bar_y = y0 + finger + offset if gate_top else y0 - offset
        for gate in mos.gates:
            xc = gate.center().x
            d.cuts("Via1", xc - VIA / 2, bar_y - VIA / 2, xc + VIA / 2, bar_y + VIA / 2)

    return {"low": low, "rail": rail, "high": high, "ties": ties, "left": left, "right": right,
            "inner": (inner_left, inner_right), "top": y0 + finger, "bottom": y0,
            "devices": (devices[0][1].activ, devices[-1][1].activ)}


def draw_cross_pair(layout):
    d = Drawing(layout, "vco_cross_pair")
    finger_n = NMOS_WIDTH / NMOS_FINGERS
    finger_p = PMOS_WIDTH / PMOS_FINGERS

    y_n = 0.0
    y_p = y_n + finger_n + 3.0
    nrow = pair_row(d, "nmos", y_n, NMOS_WIDTH, NMOS_LENGTH, NMOS_FINGERS)
    prow = pair_row(d, "pmos", y_p, PMOS_WIDTH, PMOS_LENGTH, PMOS_FINGERS)

    # n-well over the pmos row and its ties, one pSD over its devices
    d.box("NWell", prow["left"] - 0.5, y_p - 0.5, prow["right"] + 0.5, y_p + finger_p + 0.5)
    d.box("pSD", prow["devices"][0].left - 0.18, y_p - 0.3, prow["devices"][1].right + 0.18, y_p + finger_p + 0.3)

    # rails: vdd over the ntap ends, src across the nmos row to the cap
    d.box("Metal2", prow["left"], prow["rail"][0], prow["right"], prow["rail"][1])
    for tie in prow["ties"]:
        d.cuts("Via1", tie.left + 0.2, prow["rail"][0] + 0.1, tie.right - 0.2, prow["rail"][1] - 0.1)
    src_right = nrow["right"] + 4.0
    d.box("Metal2", nrow["inner"][0], nrow["rail"][0], src_right, nrow["rail"][1])

    # vss bar under the nmos row, joined to the ptap ends
    vss_bar = (y_n - 2.2, y_n - 1.3)
    d.box("Metal1", nrow["left"], vss_bar[0], nrow["right"], vss_bar[1])
    for tie in nrow["ties"]:
        d.box("Metal1", tie.left + 0.08, vss_bar[0], tie.right - 0.08, tie.top - 0.2)

    # tank straps on Metal3 tie both rows together
    strap = 2.0
    for net, track, xc in (("tankp", "low", -3.0), ("tankn", "high", 3.0)):
        bottom = nrow[track][0]
        top = prow[track][1]
        d.box("Metal3", xc - strap / 2, bottom, xc + strap / 2, top)
        for row in (nrow, prow):
            d.cuts("Via2", xc - strap / 2 + VIA_ENCLOSURE, row[track][0] + VIA_ENCLOSURE, xc + strap / 2 - VIA_ENCLOSURE, row[track][1] - VIA_ENCLOSURE)
        d.label("Metal3", net, xc, (bottom + top) / 2)

    # source cap below, top plate on src
    cap_x = -SOURCE_CAP_SIDE / 2
    cap_y = vss_bar[0] - 3.0 - SOURCE_CAP_SIDE
    d.pcell("cmim", {"w": f"{SOURCE_CAP_SIDE}u", "l": f"{SOURCE_CAP_SIDE}u"}, cap_x, cap_y)
    landing = (src_right - 3.0, nrow["rail"][0] - 0.3, src_right, nrow["rail"][1] + 0.3)
    d.stack("Metal2", "TopMetal1", *landing)
    cap_top_plate = (cap_x + 0.24, cap_y + 0.24, cap_x + SOURCE_CAP_SIDE - 0.24, cap_y + SOURCE_CAP_SIDE - 0.24)
    d.box("TopMetal1", landing[0], landing[1], landing[2], cap_top_plate[3] - 2.0)
    d.box("TopMetal1", cap_top_plate[2] - 2.0, cap_top_plate[3] - 4.0, landing[2], cap_top_plate[3] - 2.0)

    # bottom plate to the vss bar
    plate_left = cap_x - MIM_M5_ENCLOSURE
    tab = (plate_left, cap_y + SOURCE_CAP_SIDE, plate_left + 3.0, vss_bar[1])
    d.box("Metal5", *tab)
    d.stack("Metal1", "Metal5", tab[0], vss_bar[0], tab[2], vss_bar[1])

    d.label("Metal2", "vdd", prow["left"] + 0.5, sum(prow["rail"]) / 2)
    d.label("Metal2", "src", src_right - 1.5, sum(nrow["rail"]) / 2)
    d.label("Metal1", "vss", nrow["left"] + 0.5, sum(vss_bar) / 2)
    return d.cell


# band array

def divider_resistor(d, x, sign, y0, length):
    # one straight rhigh body running outwards from y0, heads returned near end first
    params = {"w": f"{RHIGH_WIDTH}u", "l": f"{length}u", "b": "0"}
    child, trans = d.pcell("rhigh", params, x, sign * y0, mirror=(sign < 0))
    heads = d.shapes_of(child, trans, "Metal1")
    near, far = sorted(heads, key=lambda head: abs(head.center().y))
    outer = (trans * child.dbbox()).top if sign > 0 else -(trans * child.dbbox()).bottom
    return near, far, outer


def draw_unit(d, x0, unit, lines):
    finger = SWITCH_WIDTH / SWITCH_FINGERS
    plate = UNIT_CAP_SIDE + 2 * MIM_M5_ENCLOSURE

    # columns: vss return, bottom resistor, cap and switch, top resistor, bn return
    vss_x = x0 + 0.25
    bottom_x = x0 + RHIGH_PITCH
    cap_left = bottom_x + RHIGH_PITCH + 1.0
    top_x = cap_left + plate + 1.0
    bn_x = top_x + RHIGH_PITCH + 0.25
    unit_right = top_x + 2 * RHIGH_PITCH
    cap_center = cap_left + plate / 2
    body = finger / 2 + 2.0
    bit = unit[1]

    # switch, odd strips to a, even strips to b
    probe = d.layout.create_cell("nmos", "SG13_dev", {"w": f"{snap(SWITCH_WIDTH)}u", "l": f"{SWITCH_LENGTH}u", "ng": str(SWITCH_FINGERS)})
    switch_width = db.DBox(probe.bbox_per_layer(d.layer("Activ"))).width() * d.layout.dbu
    switch = Mos(d, "nmos", cap_center - switch_width / 2, -finger / 2, SWITCH_WIDTH, SWITCH_LENGTH, SWITCH_FINGERS)
    gate = switch.gate_bar(top=True, extend_left=1.1)
    collector = {1: (finger / 2 + 0.9, finger / 2 + 1.5), -1: (-finger / 2 - 1.5, -finger / 2 - 0.9)}
    for index, strip in enumerate(switch.strips):
        sign = 1 if index % 2 else -1
        xc = strip.center().x
        if sign > 0:
            switch.strip_via(index, 0.2, finger / 2 - 0.2)
            d.box("Metal2", xc - 0.1, 0.1, xc + 0.1, collector[1][1])
        else:
            switch.strip_via(index, -finger / 2 + 0.2, -0.2)
            d.box("Metal2", xc - 0.1, collector[-1][0], xc + 0.1, -0.1)

    # gate to its bit line
    gate_x = switch.gates[0].left - 1.2 + 0.2
    gate_y = gate.center().y
    d.box("Metal1", gate_x - 0.2, gate.bottom, gate_x + 0.2, gate.top)
    d.cuts("Via1", gate_x - VIA / 2, gate_y - VIA / 2, gate_x + VIA / 2, gate_y + VIA / 2)
    line_y = lines["b" + bit]
    d.box("Metal2", gate_x - 0.2, line_y - LINE_WIDTH / 2, gate_x + 0.2, gate_y + 0.2)
    d.cuts("Via2", gate_x - VIA / 2, line_y - VIA / 2, gate_x + VIA / 2, line_y + VIA / 2)

    outer = body + plate
    for sign in (1, -1):
        c1, c2 = collector[sign]
        d.box("Metal2", bottom_x, c1, top_x + 0.48, c2)
        d.stack("Metal2", "Metal5", cap_center - 1.2, c1, cap_center + 1.2, c2)

        # unit cap, top plate to the tank bus
        d.pcell("cmim", {"w": f"{UNIT_CAP_SIDE}u", "l": f"{UNIT_CAP_SIDE}u"}, cap_left + MIM_M5_ENCLOSURE, sign * body, mirror=(sign < 0))
        d.box("Metal5", cap_center - 1.2, c1 if sign > 0 else c2, cap_center + 1.2, sign * (body + 0.1))

        # divider resistors
        # The long returns are drawn on vss and bn rather than on a and b, to keep wire off the switched nodes.
        for x, length, return_x in ((bottom_x, RHIGH_BOTTOM_LENGTH, vss_x), (top_x, RHIGH_TOP_LENGTH, bn_x)):
            near, far, extent = divider_resistor(d, x, sign, body, length)
            outer = max(outer, extent)
            xc = near.center().x
            d.cuts("Via1", xc - VIA / 2, near.center().y - VIA / 2, xc + VIA / 2, near.center().y + VIA / 2)
            d.box("Metal2", xc - 0.2, min(near.bottom, c1), xc + 0.2, max(near.top, c2))
            d.box("Metal1", min(far.left, return_x - 0.2), far.bottom, max(far.right, return_x + 0.2), far.top)
            d.cuts("Via1", return_x - VIA / 2, far.center().y - VIA / 2, return_x + VIA / 2, far.center().y + VIA / 2)
            d.box("Metal2", return_x - 0.2, min(far.bottom, 0), return_x + 0.2, max(far.top, 0))

    # column taps on the bias lines, and a substrate tie under the vss column
    for x, net in ((vss_x, "vss"), (bn_x, "bn" + bit)):
        y = lines[net]
        d.cuts("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    tie_y = -1.0
    d.pcell("ptap1", {"w": f"{NTAP_WIDTH}u", "l": "2u"}, vss_x - NTAP_WIDTH / 2, tie_y)
    d.cuts("Via1", vss_x - VIA / 2, tie_y + 0.6, vss_x + VIA / 2, tie_y + 1.4)
    if switch.activ.right - (vss_x + NTAP_WIDTH / 2) > LATCHUP_TIE_DISTANCE:
        raise ValueError("the switch lies farther than LU.b from its substrate tie")

    height = outer + 1.0
    return unit_right, height, cap_left + MIM_M5_ENCLOSURE + 0.24, cap_left + MIM_M5_ENCLOSURE + UNIT_CAP_SIDE - 0.24


def draw_band_array(layout):
    d = Drawing(layout, "vco_band_array")
    order = ["u2", "u1", "u2", "u0", "u2", "u1", "u2"]
    names = ["b0", "b1", "b2", "vss", "bn0", "bn1", "bn2"]
    lines = {name: (3 - i) * LINE_PITCH for i, name in enumerate(names)}

    x = 0.0
    columns = []
    height = 0.0
    for unit in order:
        right, height, plate_left, plate_right = draw_unit(d, x, unit, lines)
        columns.append((plate_left, plate_right))
        x = right + 1.5
    units_right = x - 1.5

    # trim cap at the right end, bottom plate up to tankn through TopVia1
    trim_left = units_right + 3.0
    d.pcell("cmim", {"w": f"{TRIM_CAP_SIDE}u", "l": f"{TRIM_CAP_SIDE}u"}, trim_left, -TRIM_CAP_SIDE / 2)
    trim_plate = (trim_left + 0.24, trim_left + TRIM_CAP_SIDE - 0.24)
    landing_top = -TRIM_CAP_SIDE / 2 - 0.24 - TOP_METAL_SPACE - 0.4
    landing = (trim_plate[0], landing_top - 2.0, trim_plate[1], landing_top)
    d.box("Metal5", trim_left - MIM_M5_ENCLOSURE, landing[1], trim_left + TRIM_CAP_SIDE + MIM_M5_ENCLOSURE, -TRIM_CAP_SIDE / 2)
    d.stack("Metal5", "TopMetal1", *landing)
    right_edge = trim_left + TRIM_CAP_SIDE + MIM_M5_ENCLOSURE

    # tank busses on TopMetal1
    bus = height
    d.box("TopMetal1", 0, bus, right_edge, bus + TANK_BUS_WIDTH)
    d.box("TopMetal1", 0, -bus - TANK_BUS_WIDTH, right_edge, -bus)
    body = SWITCH_WIDTH / SWITCH_FINGERS / 2 + 2.0
    for plate_left, plate_right in columns:
        d.box("TopMetal1", plate_left, body + 1.0, plate_right, bus)
        d.box("TopMetal1", plate_left, -bus, plate_right, -body - 1.0)
    d.box("TopMetal1", trim_plate[0], TRIM_CAP_SIDE / 2 - 0.24 - 1.0, trim_plate[1], bus)
    d.box("TopMetal1", landing[0], -bus, landing[2], landing[3])

    # bias lines across the units
    for name, y in lines.items():
        d.box("Metal3", -2.0, y - LINE_WIDTH / 2, units_right, y + LINE_WIDTH / 2)
        d.label("Metal3", name, -1.5, y)
    d.label("TopMetal1", "tankp", right_edge / 2, bus + TANK_BUS_WIDTH / 2)
    d.label("TopMetal1", "tankn", right_edge / 2, -bus - TANK_BUS_WIDTH / 2)
    return d.cell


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


if __name__ == "__main__":
    write(draw_cross_pair, "build/gds/vco_cross_pair.gds")
    write(draw_band_array, "build/gds/vco_band_array.gds")
    if "--png" in sys.argv:
        render("build/gds/vco_cross_pair.gds", "doc/layout_cross_pair.png", 700, 800)
        render("build/gds/vco_band_array.gds", "doc/layout_band_array.png", 1400, 500)
