import sys

import klayout.db as db

from rules import (
    Drawing, Mos, render, snap, write, CONT, METAL1_WIDE_SPACE, METAL_WIDE_SPACE, MIM_M5_ENCLOSURE,
    NTAP_WIDTH, VIA_ENCLOSURE,
)

# cross pair sizes
PMOS_WIDTH = 120.0
PMOS_FINGERS = 20
PMOS_LENGTH = 0.13
NMOS_WIDTH = 60.0
NMOS_FINGERS = 10
NMOS_LENGTH = 0.3
SOURCE_CAP_SIDE = 14.5
DEVICE_GAP = 0.6


def pair_row(d, kind, y0, width, length, fingers):
    # dummy A B B A dummy between two tie strips; A drains low and gates high, B the other way round
    half = fingers // 2
    finger = width / fingers
    tie = "ntap1" if kind == "pmos" else "ptap1"

    device_width = d.active_width(kind, finger * half, length, half)
    dummy_width = d.active_width(kind, finger, length, 1)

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
            d.via("Via1", xc, bar_y)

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


if __name__ == "__main__":
    write(draw_cross_pair, "build/gds/vco_cross_pair.gds")
    if "--png" in sys.argv:
        render("build/gds/vco_cross_pair.gds", "doc/layout_cross_pair.png", 700, 800)
