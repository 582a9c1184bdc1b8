import sys

import klayout.db as db

from rules import Drawing, render, write, NTAP_WIDTH, VIA_ENCLOSURE

# floorplan, um: the tank's axis on y = 0 with tankp above, the inductor ports on the right edge
PLACEMENT = {
    "vco_band_driver": (db.DTrans.R0, -8.12, -3.5),
    "vco_band_array": (db.DTrans.R0, 0.0, 0.0),
    "vco_varactor": (db.DTrans.R0, 221.5, 0.0),
    "vco_buffer": (db.DTrans.R270, 268.5, 0.0),
    "vco_cross_pair": (db.DTrans.M135, 323.2, 0.0),
}
LEFT, RIGHT, TOP = -10.0, 346.0, 83.0

# busses and rails
TANK_BUS = (27.61, 33.61)  # on the band array's own TopMetal1 busses
TANK_BUS_START = 120.0
DROP_WIDTH = 6.0
PAIR_PAD = (312.6, 317.0)  # over both pair straps and 2.1 um clear of the src landing
RAIL = (80.0, TOP)
PIN_DEPTH = 1.0
LINE_WIDTH = 0.6
SRC_PORT = (340.0, -3.0, RIGHT, 3.0)


def placement(cell):
    code, x, y = PLACEMENT[cell]
    return db.DTrans(code, db.DVector(x, y))


def leaf_pins(cell):
    # labels of a built leaf, moved to where the floorplan places it
    layout = db.Layout()
    layout.read(f"build/gds/{cell}.gds")
    top = layout.top_cell()
    trans = placement(cell)
    pins = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in top.shapes(index).each():
            point = trans * db.DPoint(shape.dtext.x, shape.dtext.y)
            pins[shape.text_string] = (round(point.x, 3), round(point.y, 3))
    return pins


def vertical(d, layer, x, y1, y2, width=LINE_WIDTH):
    d.box(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(d, layer, y, x1, x2, width=LINE_WIDTH):
    d.box(layer, x1, y - width / 2, x2, y + width / 2)


def rail_drop(d, x, y, sign, width=LINE_WIDTH):
    # Metal2 from a leaf's pin to the supply rail on Metal3, joined by a column of Via2
    rail_inner = sign * RAIL[0]
    end = rail_inner + sign * 1.8
    vertical(d, "Metal2", x, min(y, end), max(y, end), width)
    inset = width / 2 - VIA_ENCLOSURE
    d.cuts("Via2", x - inset, rail_inner + sign * 0.2, x + inset, rail_inner + sign * 1.8)


def draw_routing(layout):
    d = Drawing(layout, "vco_routing")
    driver = leaf_pins("vco_band_driver")
    varactor = leaf_pins("vco_varactor")
    buffer = leaf_pins("vco_buffer")
    pair = leaf_pins("vco_cross_pair")

    # tank busses on TopMetal1, mirror images about the axis
    for sign, net in ((1, "tankp"), (-1, "tankn")):
        low, high = TANK_BUS
        d.box("TopMetal1", TANK_BUS_START, sign * low, RIGHT, sign * high)

        # down to the buffer's coupling cap plates
        x = buffer[net][0] - 7.6
        d.box("TopMetal1", x - DROP_WIDTH / 2, sign * (abs(buffer[net][1]) + 2.8), x + DROP_WIDTH / 2, sign * low)

        # down to the pair's Metal3 straps, through a stack to TopMetal1
        strap = abs(pair[net][1])
        d.stack("Metal3", "TopMetal1", PAIR_PAD[0], sign * (strap - 1.0), PAIR_PAD[1], sign * (strap + 1.0))
        d.box("TopMetal1", PAIR_PAD[0], sign * (strap - 1.0), PAIR_PAD[1], sign * low)
        d.label("TopMetal1", net, RIGHT - PIN_DEPTH / 2, sign * (low + high) / 2)

    # src on TopMetal1 from the pair's cap plate to the edge
    d.box("TopMetal1", *SRC_PORT)
    d.label("TopMetal1", "src", RIGHT - PIN_DEPTH / 2, 0.0)

    # supply rails on Metal3 along the top and bottom edges
    d.box("Metal3", LEFT, RAIL[0], PAIR_PAD[0] + 1.4, RAIL[1])
    d.box("Metal3", LEFT, -RAIL[1], RIGHT - 18.0, -RAIL[0])
    d.label("Metal3", "vdd", LEFT + 1.0, sum(RAIL) / 2)
    d.label("Metal3", "vss", LEFT + 1.0, -sum(RAIL) / 2)

    # band driver rails, from a Via1 on each, past the array's left end
    for net, sign in (("vdd", 1), ("vss", -1)):
        x, y = driver["band2"][0] + 1.32, sign * 4.45
        d.box("Metal1", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        d.via("Via1", x, y)
        rail_drop(d, x, y - sign * 0.3, sign)

    # band array's vss line, up through Via3 where the array has no Metal4
    x = 2.0
    d.box("Metal3", x - 0.3, -0.2, x + 0.3, 0.2)
    d.via("Via3", x, 0.0)
    vertical(d, "Metal4", x, -RAIL[0] - 1.8, 0.3)
    d.cuts("Via3", x - 0.24, -RAIL[0] - 1.8, x + 0.24, -RAIL[0] - 0.2)

    # varactor: vtune and vss left into the gap, vdd up from its divider's top head
    x_vtune = varactor["vtune"][0] - 6.4
    x_vss = varactor["vss"][0] - 3.35
    horizontal(d, "Metal2", varactor["vtune"][1], x_vtune - LINE_WIDTH / 2, varactor["vtune"][0] - 0.3)
    vertical(d, "Metal2", x_vtune, -TOP, varactor["vtune"][1])
    horizontal(d, "Metal2", varactor["vss"][1], x_vss - LINE_WIDTH / 2, varactor["vss"][0] - 0.5, 0.5)
    rail_drop(d, x_vss, varactor["vss"][1] + 0.25, -1)
    x, y = varactor["vdd"]
    rail_drop(d, x, y - 0.45, 1, 0.46)

    # buffer: supplies to the rails, outputs to the edges
    rail_drop(d, buffer["vdd"][0] + 0.3, 16.0, 1, 1.0)
    rail_drop(d, buffer["vss"][0], -16.0, -1)
    for net, sign in (("outp", 1), ("outn", -1)):
        x = buffer[net][0]
        vertical(d, "Metal2", x, min(sign * 16.0, sign * TOP), max(sign * 16.0, sign * TOP), 1.0)
        d.label("Metal2", net, x, sign * (TOP - PIN_DEPTH / 2))

    # cross pair: vdd rail up, vss bar down through Metal1 and a Via1 below the cell
    x = pair["vdd"][0]
    rail_drop(d, x, 14.0, 1, 1.0)
    x = pair["vss"][0]
    d.box("Metal1", x - 0.45, -16.6, x + 0.45, -11.0)
    d.cuts("Via1", x - 0.3, -16.4, x + 0.3, -15.8)
    rail_drop(d, x, -15.7, -1)

    # band inputs and vtune to the bottom edge
    for bit in range(3):
        x, y = driver[f"band{bit}"]
        vertical(d, "Metal2", x, -TOP, y + 0.1, 0.2)
        d.label("Metal2", f"band{bit}", x, -TOP + PIN_DEPTH / 2)
    d.label("Metal2", "vtune", x_vtune, -TOP + PIN_DEPTH / 2)

    # substrate ties under vss and n-well ties under vdd, clear of the lines that cross the rails
    for x in (30.0, 70.0, 110.0, 170.0):
        for sign, kind in ((-1, "ptap1"), (1, "ntap1")):
            centre = sign * (RAIL[0] + 1.5)
            child, trans = d.pcell(kind, {"w": "10u", "l": f"{NTAP_WIDTH}u"}, x, centre - NTAP_WIDTH / 2)
            if kind == "ntap1":
                d.box("NWell", x - 0.5, centre - NTAP_WIDTH / 2 - 0.5, x + 10.5, centre + NTAP_WIDTH / 2 + 0.5)
            d.box("Metal2", x + 0.5, centre - 0.35, x + 9.5, centre + 0.35)
            d.cuts("Via1", x + 0.6, centre - 0.25, x + 9.4, centre + 0.25)
            d.cuts("Via2", x + 0.6, centre - 0.25, x + 9.4, centre + 0.25)
    return d.cell


if __name__ == "__main__":
    write(draw_routing, "build/gds/vco_routing.gds")
    if "--png" in sys.argv:
        render("build/gds/vco_routing.gds", "doc/layout_routing.png", 1200, 700)
