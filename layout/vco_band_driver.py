import sys

from rules import Drawing, Mos, render, write, CONT, LATCHUP_TIE_DISTANCE, VIA, VIA_ENCLOSURE

# inverter sizes, one finger each
FIRST_PMOS_WIDTH = 4.0
FIRST_NMOS_WIDTH = 2.0
SECOND_PMOS_WIDTH = 2.0
SECOND_NMOS_WIDTH = 1.0
LENGTH = 0.13
INVERTER_PITCH = 1.2
PMOS_TOP = 7.0
GATE_Y = 2.5
RAIL_WIDTH = 1.3
RAIL_GAP = 0.3
TIE_LENGTH = 1.0

# output tracks on the band array's bias line pitch, vss slot left empty
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.7
TRACK_CENTRE = 3.5
TRACKS = {"b0": 3, "b1": 2, "b2": 1, "bn0": -1, "bn1": -2, "bn2": -3}


def inverter(d, x, pmos_width, nmos_width):
    nmos = Mos(d, "nmos", x, 0.0, nmos_width, LENGTH, 1)
    pmos = Mos(d, "pmos", x, PMOS_TOP - pmos_width, pmos_width, LENGTH, 1)

    # one poly gate across the gap, contacted left of the gate
    gate = nmos.gates[0]
    d.box("GatPoly", gate.left, nmos.activ.top, gate.right, pmos.activ.bottom)
    pad_x = nmos.strips[0].center().x + 0.05
    d.box("GatPoly", pad_x - CONT / 2 - 0.07, GATE_Y - 0.15, gate.right, GATE_Y + 0.15)
    d.box("Cont", pad_x - CONT / 2, GATE_Y - CONT / 2, pad_x + CONT / 2, GATE_Y + CONT / 2)
    d.box("Metal1", pad_x - 0.13, GATE_Y - 0.2, pad_x + 0.13, GATE_Y + 0.2)

    # sources to the rails, drains joined through the gap
    source = nmos.strips[0]
    d.box("Metal1", source.left, -RAIL_GAP, source.right, source.bottom)
    source = pmos.strips[0]
    d.box("Metal1", source.left, source.top, source.right, PMOS_TOP + RAIL_GAP)
    drain_x = nmos.strips[1].center().x
    d.box("Metal1", drain_x - 0.13, 0.0, drain_x + 0.13, PMOS_TOP)
    return pad_x, drain_x, pmos


def output_tap(d, x, net):
    y = TRACK_CENTRE + TRACKS[net] * TRACK_PITCH
    d.via("Via1", x, y)
    d.box("Metal2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
    d.via("Via2", x, y)
    return x - VIA / 2 - VIA_ENCLOSURE, y


def draw_band_driver(layout):
    d = Drawing(layout, "vco_band_driver")
    vss_rail = (-RAIL_GAP - RAIL_WIDTH, -RAIL_GAP)
    vdd_rail = (PMOS_TOP + RAIL_GAP, PMOS_TOP + RAIL_GAP + RAIL_WIDTH)

    # three bits alike, first stage then second stage
    taps = {}
    inputs = []
    pmos_boxes = []
    for bit in range(3):
        x = 2 * bit * INVERTER_PITCH
        first_pad, first_drain, first_pmos = inverter(d, x, FIRST_PMOS_WIDTH, FIRST_NMOS_WIDTH)
        second_pad, second_drain, second_pmos = inverter(d, x + INVERTER_PITCH, SECOND_PMOS_WIDTH, SECOND_NMOS_WIDTH)
        pmos_boxes += [first_pmos.activ, second_pmos.activ]

        # bn on to the second gate
        d.box("Metal1", first_drain, GATE_Y - 0.2, second_pad, GATE_Y + 0.2)
        taps[f"bn{bit}"] = output_tap(d, first_drain, f"bn{bit}")
        taps[f"b{bit}"] = output_tap(d, second_drain, f"b{bit}")

        # band input up from the bottom edge
        d.via("Via1", first_pad, GATE_Y)
        d.box("Metal2", first_pad - 0.1, vss_rail[0], first_pad + 0.1, GATE_Y + VIA / 2 + VIA_ENCLOSURE)
        inputs.append(first_pad)

    left = pmos_boxes[0].left - 0.31
    right = pmos_boxes[-1].right + 0.31

    # n-well and one pSD over the pmos row, the first stage's reaching lower
    d.box("NWell", left, PMOS_TOP - FIRST_PMOS_WIDTH - 0.31, right, vdd_rail[1])
    d.box("pSD", pmos_boxes[0].left - 0.18, PMOS_TOP - SECOND_PMOS_WIDTH - 0.3, pmos_boxes[-1].right + 0.18, PMOS_TOP + 0.3)
    for box in pmos_boxes[::2]:
        d.box("pSD", box.left - 0.18, box.bottom - 0.3, box.right + 0.18, box.top + 0.3)

    # rails over their ties
    d.box("Metal1", left, vss_rail[0], right, vss_rail[1])
    d.box("Metal1", left, vdd_rail[0], right, vdd_rail[1])
    tie_y = sum(vss_rail) / 2 - TIE_LENGTH / 2
    d.pcell("ptap1", {"w": f"{right - left - 0.2:.2f}u", "l": f"{TIE_LENGTH}u"}, left + 0.1, tie_y)
    tie_y = sum(vdd_rail) / 2 - TIE_LENGTH / 2
    d.pcell("ntap1", {"w": f"{right - left - 0.5:.2f}u", "l": f"{TIE_LENGTH}u"}, left + 0.25, tie_y)
    if tie_y + TIE_LENGTH - vss_rail[1] > LATCHUP_TIE_DISTANCE:
        raise ValueError("the ntap lies farther than LU.b from the ptap strip")

    # outputs on Metal3 to the side facing the array
    for net, (start, y) in taps.items():
        d.box("Metal3", start, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        d.label("Metal3", net, right - 0.15, y)
    for bit, x in enumerate(inputs):
        d.label("Metal2", f"band{bit}", x, vss_rail[0] + 0.15)
    d.label("Metal1", "vdd", left + 0.15, sum(vdd_rail) / 2)
    d.label("Metal1", "vss", left + 0.15, sum(vss_rail) / 2)
    return d.cell


if __name__ == "__main__":
    write(draw_band_driver, "build/gds/vco_band_driver.gds")
    if "--png" in sys.argv:
        render("build/gds/vco_band_driver.gds", "doc/layout_band_driver.png", 500, 600)
