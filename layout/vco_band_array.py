import sys

from rules import (
    Drawing, Mos, render, write, LATCHUP_TIE_DISTANCE, METAL_WIDE_SPACE, MIM_M5_ENCLOSURE, NTAP_WIDTH,
    TOP_METAL_SPACE, VIA,
)

# band array sizes
UNIT_CAP_SIDE = 9.76
SWITCH_WIDTH = 30.0
SWITCH_FINGERS = 5  # odd, to give a and b one end strip each
SWITCH_LENGTH = 0.13
TRIM_CAP_SIDE = 5.3
RHIGH_WIDTH = 0.5
RHIGH_TOP_LENGTH = 11.2
RHIGH_BOTTOM_LENGTH = 21.0
TANK_BUS_WIDTH = 6.0
LINE_WIDTH = 0.4
LINE_PITCH = LINE_WIDTH + METAL_WIDE_SPACE + 0.06
RHIGH_PITCH = 0.8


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
    switch_width = d.active_width("nmos", SWITCH_WIDTH, SWITCH_LENGTH, SWITCH_FINGERS)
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
    d.via("Via1", gate_x, gate_y)
    line_y = lines["b" + bit]
    d.box("Metal2", gate_x - 0.2, line_y - LINE_WIDTH / 2, gate_x + 0.2, gate_y + 0.2)
    d.via("Via2", gate_x, line_y)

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
            d.via("Via1", xc, near.center().y)
            d.box("Metal2", xc - 0.2, min(near.bottom, c1), xc + 0.2, max(near.top, c2))
            d.box("Metal1", min(far.left, return_x - 0.2), far.bottom, max(far.right, return_x + 0.2), far.top)
            d.via("Via1", return_x, far.center().y)
            d.box("Metal2", return_x - 0.2, min(far.bottom, 0), return_x + 0.2, max(far.top, 0))

    # column taps on the bias lines, and a substrate tie under the vss column
    for x, net in ((vss_x, "vss"), (bn_x, "bn" + bit)):
        y = lines[net]
        d.via("Via2", x, y)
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
    # down over the plate's own TopMetal1 pad, which on a small trim is narrower than TM1.a allows
    d.box("TopMetal1", trim_plate[0], min(TRIM_CAP_SIDE / 2 - 0.24 - 1.0, -TRIM_CAP_SIDE / 2 + 0.24), trim_plate[1], bus)
    d.box("TopMetal1", landing[0], -bus, landing[2], landing[3])

    # bias lines across the units
    for name, y in lines.items():
        d.box("Metal3", -2.0, y - LINE_WIDTH / 2, units_right, y + LINE_WIDTH / 2)
        d.label("Metal3", name, -1.5, y)
    d.label("TopMetal1", "tankp", right_edge / 2, bus + TANK_BUS_WIDTH / 2)
    d.label("TopMetal1", "tankn", right_edge / 2, -bus - TANK_BUS_WIDTH / 2)
    return d.cell


if __name__ == "__main__":
    write(draw_band_array, "build/gds/vco_band_array.gds")
    if "--png" in sys.argv:
        render("build/gds/vco_band_array.gds", "doc/layout_band_array.png", 1400, 500)
