import sys

import klayout.db as db

from rules import (
    Drawing, Mos, render, snap, write, LATCHUP_TIE_DISTANCE, MIM_M5_ENCLOSURE, NTAP_WIDTH, TOP_METAL_SPACE,
    VIA_ENCLOSURE,
)
from vco_routing import TANK_BUS

# varactor sizes
VARACTOR_WIDTH = 299.6
VARACTOR_FINGERS = 28
VARACTOR_LENGTH = 0.25
VARACTOR_ROWS = 2  # one row of 14-finger groups leaves P+ more than 20 um from the n-well ties (LU.a)
REPLICA_WIDTH = 10.7
REPLICA_FINGERS = 1
COUPLING_CAP_SIDE = 57.0
DEVICE_GAP = 0.6
ROW_GAP = 3.0

# resistors, one straight body each, the gate feeds in five bodies of 152 um
RESISTOR_WIDTH = 0.5
FEED_BODIES = 5
FEED_BODY_LENGTH = 152.0
TOP_LENGTH = 97.0
BOTTOM_LENGTH = 146.0
REPLICA_LOAD_LENGTH = 97.0
FEED_PITCH = 0.86  # the feed bodies' implants and blocks abut and merge
DIVIDER_PITCH = 1.4  # clears the salicide block of a longer neighbour

TANK_BUS_WIDTH = 6.0
LINE_WIDTH = 0.3
CAP_CLEARANCE = 3.7  # from the rows' edge to each MIM, room for the gate stacks

# well capacitor, vtune to vss, in a column left of the caps: three cmim of 48 um, about 9.6 pF
WELL_CAP_WIDTH = 48.0
WELL_CAP_GAP = 1.0  # Metal5 from the coupling caps' bottom plates
WELL_TAB = 2.4  # Metal5 tab and Metal4 spine of vtune, and the vss stack, each this wide


def line(d, layer, x1, y1, x2, y2, width=LINE_WIDTH):
    # a straight wire of the given width between two points on one axis
    half = width / 2
    d.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def band_centres(finger):
    # vtune bands 1.6 um tall, the outer ones 1.2 um inside the strip ends
    count = 1 + (finger > 6) + (finger > 13)
    if count == 1:
        return [finger / 2]
    return [2.0 + k * (finger - 4.0) / (count - 1) for k in range(count)]


def varactor_rows(d):
    # rows of dummy, A B B A, dummy in one n-well between two ntap columns, A on tankp and B on tankn
    # The groups stand at the same x in every row, so one strap column reaches a group in each row.
    finger = VARACTOR_WIDTH / VARACTOR_FINGERS
    group = VARACTOR_FINGERS // (2 * VARACTOR_ROWS)
    group_width = d.active_width("pmos", finger * group, VARACTOR_LENGTH, group)
    dummy_width = d.active_width("pmos", finger, VARACTOR_LENGTH, 1)
    total = 2 * NTAP_WIDTH + 2 * dummy_width + 4 * group_width + 7 * DEVICE_GAP
    height = VARACTOR_ROWS * finger + (VARACTOR_ROWS - 1) * ROW_GAP
    bottom = -height / 2
    left = -total / 2

    ties = []
    for x in (left, total / 2 - NTAP_WIDTH):
        d.pcell("ntap1", {"w": f"{NTAP_WIDTH}u", "l": f"{snap(height)}u"}, x, bottom)
        ties.append(db.DBox(x, bottom, x + NTAP_WIDTH, bottom + height))

    rows = []
    for index in range(VARACTOR_ROWS):
        y0 = bottom + index * (finger + ROW_GAP)
        x = left + NTAP_WIDTH + DEVICE_GAP
        dummies, groups = [], []
        for role in ["dummy", "A", "B", "B", "A", "dummy"]:
            if role == "dummy":
                dummies.append(Mos(d, "pmos", x, y0, finger, VARACTOR_LENGTH, 1))
                x += dummy_width + DEVICE_GAP
            else:
                groups.append((role, Mos(d, "pmos", x, y0, finger * group, VARACTOR_LENGTH, group)))
                x += group_width + DEVICE_GAP
        d.box("pSD", dummies[0].activ.left - 0.18, y0 - 0.3, dummies[1].activ.right + 0.18, y0 + finger + 0.3)

        # dummies shorted on Metal1 to their ties
        for mos, tie in zip(dummies, ties):
            bar = mos.gate_bar(top=True)
            d.box("Metal1", min(mos.activ.left, tie.right - 0.1), mos.activ.top - 0.4, max(mos.activ.right, tie.left + 0.1), bar.top)

        # vtune on Metal2 bands across every strip and both ties
        bands = [(y0 + centre - 0.8, y0 + centre + 0.8) for centre in band_centres(finger)]
        for low, high in bands:
            d.box("Metal2", ties[0].left, low, ties[1].right, high)
            for mos in dummies + [mos for _, mos in groups]:
                for strip in range(len(mos.strips)):
                    mos.strip_via(strip, low + 0.15, high - 0.15)
            for tie in ties:
                d.cuts("Via1", tie.left + 0.2, low + 0.1, tie.right - 0.2, high - 0.1)
        rows.append({"groups": groups, "bands": bands})

    d.box("NWell", left - 0.5, bottom - 0.5, -left + 0.5, bottom + height + 0.5)

    # every gate contacted at both ends, each bar under a Metal2 pad with Via2 to the strap above
    pad = 0.9
    for row in rows:
        for role, mos in row["groups"]:
            for top in (True, False):
                bar = mos.gate_bar(top=top)
                outer = bar.top + pad - 0.3 if top else bar.bottom - pad + 0.3
                d.box("Metal2", bar.left, min(bar.bottom, outer), bar.right, max(bar.top, outer))
                for gate in mos.gates:
                    d.via("Via1", gate.center().x, bar.center().y)
                via_y = outer - 0.3 if top else outer + 0.3
                for left_gate, right_gate in zip(mos.gates[:-1], mos.gates[1:]):
                    x = (left_gate.right + right_gate.left) / 2
                    if abs(x - mos.activ.center().x) < 0.6:
                        d.via("Via2", x, via_y)

    bands = [band for row in rows for band in row["bands"]]
    return {"groups": rows[0]["groups"], "ties": ties, "left": left, "right": -left,
            "top": bottom + height, "bottom": bottom, "bands": bands}


def gate_straps(d, row, reach):
    # A straps run up to the tankp cap, the joined B strap down to the tankn cap
    straps = {"A": [], "B": []}
    for role, mos in row["groups"]:
        xc = mos.activ.center().x
        straps[role].append((xc - 0.8, xc + 0.8))
    inner = (min(s[0] for s in straps["B"]), max(s[1] for s in straps["B"]))
    edge = row["top"] + 1.1
    stack_low = row["top"] + 1.5
    for left, right in straps["A"]:
        d.box("Metal3", left, -edge, right, stack_low)
        d.stack("Metal3", "Metal5", left, stack_low, right, reach)
    for left, right in straps["B"]:
        d.box("Metal3", left, -stack_low, right, edge)
    d.stack("Metal3", "Metal5", inner[0], -reach, inner[1], -stack_low)


def coupling_caps(d, gap):
    # mirrored about the axis, top plates to the tank busses on TopMetal1
    side = COUPLING_CAP_SIDE
    for sign in (1, -1):
        d.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, -side / 2, sign * gap, mirror=(sign < 0))
    plate = side / 2 - 0.15
    outer = gap + side - 0.15
    return plate, outer


def well_caps(d, right, top):
    # Each cmim keeps its TopMetal1 plate 1.64 um from the routing's tank busses, which cross the
    # column. The bottom plates are vtune, through a Metal5 tab on a Metal4 spine at the right; the top
    # plates are vss, through a stack to a Metal3 spine at the left. Returns the column's left edge
    # and the two spines.
    mim_right = right - WELL_CAP_GAP - WELL_TAB - MIM_M5_ENCLOSURE
    mim_left = mim_right - WELL_CAP_WIDTH
    inner = TANK_BUS[0] - TOP_METAL_SPACE
    outer = TANK_BUS[1] + TOP_METAL_SPACE
    spans = [(-inner, inner), (outer, top - MIM_M5_ENCLOSURE), (-(top - MIM_M5_ENCLOSURE), -outer)]
    tune_x = (mim_right + MIM_M5_ENCLOSURE, right - WELL_CAP_GAP)
    vss_x = (mim_left - MIM_M5_ENCLOSURE - WELL_CAP_GAP - WELL_TAB, mim_left - MIM_M5_ENCLOSURE - WELL_CAP_GAP)
    for low, high in spans:
        height = snap(high - low)
        child, trans = d.pcell("cmim", {"w": f"{WELL_CAP_WIDTH}u", "l": f"{height}u"}, mim_left, low)
        d.box("Metal5", tune_x[0] - 0.2, low - MIM_M5_ENCLOSURE, tune_x[1], low + height + MIM_M5_ENCLOSURE)
        d.cuts("Via4", tune_x[0] + VIA_ENCLOSURE, low, tune_x[1] - VIA_ENCLOSURE, low + height)
        plate = d.shapes_of(child, trans, "TopMetal1")[0]
        d.box("TopMetal1", vss_x[0], plate.bottom, plate.left + 1.0, plate.top)
        d.stack("Metal3", "TopMetal1", vss_x[0], plate.bottom, vss_x[1], plate.top)
    d.box("Metal4", tune_x[0], -top, tune_x[1], top)
    d.box("Metal3", vss_x[0], -top, vss_x[1], top)
    return vss_x[0], tune_x, vss_x


def resistor(d, kind, column, y, length, down=False):
    # one straight vertical body from y, its heads returned low first
    params = {"w": f"{RESISTOR_WIDTH}u", "l": f"{length}u", "b": "0"}
    start = y - length if down else y
    child, trans = d.pcell(kind, params, column, start)
    low, high = sorted(d.shapes_of(child, trans, "Metal1"), key=lambda head: head.center().y)
    return low, high


def draw_varactor(layout):
    d = Drawing(layout, "vco_varactor")
    row = varactor_rows(d)
    cap_gap = row["top"] + CAP_CLEARANCE
    plate, plate_outer = coupling_caps(d, cap_gap)
    mim_edge = cap_gap - MIM_M5_ENCLOSURE
    gate_straps(d, row, mim_edge + 0.2)
    half_height = FEED_BODY_LENGTH / 2

    # tank busses at the top and bottom edges
    edge = half_height + 0.6
    for sign, net in ((1, "tankp"), (-1, "tankn")):
        d.box("TopMetal1", -plate, sign * (plate_outer - 2.0), plate, sign * edge)
        d.label("TopMetal1", net, 0, sign * (edge - TANK_BUS_WIDTH / 2))

    # substrate ties beside the varactor's ties and between it and the replica
    tie_height = 4.0
    ptaps = []
    for x in (row["left"] - 2.4, row["right"] + 1.4):
        d.pcell("ptap1", {"w": f"{NTAP_WIDTH}u", "l": f"{tie_height}u"}, x, -tie_height / 2)
        ptaps.append(db.DBox(x, -tie_height / 2, x + NTAP_WIDTH, tie_height / 2))

    # replica beside the row in its own n-well at tap
    replica_x = row["right"] + 5.0
    replica_finger = REPLICA_WIDTH / REPLICA_FINGERS
    replica = Mos(d, "pmos", replica_x, -replica_finger / 2, REPLICA_WIDTH, VARACTOR_LENGTH, REPLICA_FINGERS)
    tie_x = replica.activ.right + DEVICE_GAP
    d.pcell("ntap1", {"w": f"{NTAP_WIDTH}u", "l": f"{snap(replica_finger)}u"}, tie_x, -replica_finger / 2)
    d.box("NWell", replica.activ.left - 0.31, -replica_finger / 2 - 0.31, tie_x + NTAP_WIDTH + 0.24, replica_finger / 2 + 0.31)
    gate = replica.gate_bar(top=True, extend_right=0.6)
    source_bar = (replica.activ.bottom - 0.55, replica.activ.bottom - 0.25)
    for index, strip in enumerate(replica.strips):
        if index % 2:
            d.box("Metal1", strip.left, strip.top - 0.1, strip.right, gate.top)
        else:
            d.box("Metal1", strip.left, source_bar[0], strip.right, strip.bottom + 0.1)
    d.box("Metal1", replica.strips[0].left, source_bar[0], tie_x + NTAP_WIDTH - 0.08, source_bar[1])
    d.box("Metal1", tie_x + 0.08, source_bar[0], tie_x + NTAP_WIDTH - 0.08, -replica_finger / 2 + 0.2)
    replica_tie = db.DBox(tie_x, -replica_finger / 2, tie_x + NTAP_WIDTH, replica_finger / 2)
    for ntap in row["ties"] + [replica_tie]:
        corners = [db.DPoint(x, y) for x in (ntap.left, ntap.right) for y in (ntap.bottom, ntap.top)]
        if min(max(tie.center().distance(corner) for corner in corners) for tie in ptaps) > LATCHUP_TIE_DISTANCE:
            raise ValueError("an ntap lies farther than LU.b from a substrate tie")

    # resistor columns right of the caps: rrep, rbot, rtop, gatep feed, gaten feed
    first = max(COUPLING_CAP_SIDE / 2 + MIM_M5_ENCLOSURE + 1.9, tie_x + NTAP_WIDTH + 2.8)
    column = [first + i * DIVIDER_PITCH for i in range(3)]
    column += [column[-1] + DIVIDER_PITCH + i * FEED_PITCH for i in range(2 * FEED_BODIES)]
    rep_low, rep_high = resistor(d, "rppd", column[0], -half_height, REPLICA_LOAD_LENGTH)
    bot_low, bot_high = resistor(d, "rppd", column[1], -half_height, BOTTOM_LENGTH)
    top_low, top_high = resistor(d, "rppd", column[2], half_height, TOP_LENGTH, down=True)
    d.join_heads(rep_low, bot_low)

    # gate feeds, bias at the inner ends; p columns run outwards from the caps, n columns on from them
    feed_p = [resistor(d, "rhigh", column[3 + FEED_BODIES - 1 - k], -half_height, FEED_BODY_LENGTH) for k in range(FEED_BODIES)]
    feed_n = [resistor(d, "rhigh", column[3 + FEED_BODIES + k], -half_height, FEED_BODY_LENGTH) for k in range(FEED_BODIES)]
    for chain, start in ((feed_p, 1), (feed_n, 0)):
        for k in range(FEED_BODIES - 1):
            end = (k + start) % 2
            d.join_heads(chain[k][end], chain[k + 1][end])
    bias_p, gate_p = feed_p[0][0], feed_p[-1][1]
    bias_n, gate_n = feed_n[0][1], feed_n[-1][0]

    # feed ends to the caps' bottom plates on Metal5
    for head, sign in ((gate_p, 1), (gate_n, -1)):
        d.head_via(head, pad=True)
        xc = head.center().x
        stack_near = head.center().y - sign * 0.6
        stack_far = stack_near - sign * 1.4
        d.box("Metal2", xc - 0.25, min(head.center().y, stack_far), xc + 0.25, max(head.center().y, stack_far))
        d.stack("Metal2", "Metal5", xc - 0.35, stack_near, xc + 0.35, stack_far)
        run = sign * (plate_outer - 3.0)
        d.box("Metal5", xc - 0.35, stack_near, xc + 0.35, run)
        d.box("Metal5", COUPLING_CAP_SIDE / 2, run, xc + 0.35, run - sign * 2.5)

    # bias from the replica: Metal3 across, Metal2 up and down the columns
    bias_x = (column[3 + FEED_BODIES - 1] + column[3 + FEED_BODIES]) / 2 + RESISTOR_WIDTH / 2
    bias_y = 2.6
    gate_x = replica.gates[-1].center().x
    d.via("Via1", gate_x, gate.center().y)
    line(d, "Metal2", gate_x, gate.center().y, gate_x, bias_y)
    d.via("Via2", gate_x, bias_y)
    line(d, "Metal3", gate_x, bias_y, bias_x, bias_y)
    d.via("Via2", bias_x, bias_y)
    for head in (bias_p, bias_n):
        d.head_via(head, pad=True)
        line(d, "Metal2", head.center().x, head.center().y, bias_x, head.center().y)
    line(d, "Metal2", bias_x, bias_p.center().y, bias_x, bias_n.center().y)
    rep_x = rep_high.center().x
    d.head_via(rep_high, pad=True)
    line(d, "Metal2", rep_x, rep_high.center().y, rep_x, bias_y)
    d.via("Via2", rep_x, bias_y)

    # tap between the divider's bodies and the replica's source and well
    tap_x = (column[1] + column[2]) / 2 + RESISTOR_WIDTH / 2
    tap_y = -2.6
    for head in (bot_high, top_low):
        d.head_via(head, pad=True)
        line(d, "Metal2", head.center().x, head.center().y, tap_x, head.center().y)
    line(d, "Metal2", tap_x, top_low.center().y, tap_x, bot_high.center().y)
    source_x = replica.gates[0].center().x
    d.via("Via1", source_x, sum(source_bar) / 2)
    line(d, "Metal2", source_x, sum(source_bar) / 2, source_x, tap_y)
    line(d, "Metal2", source_x, tap_y, tap_x, tap_y)

    # vss along Metal2 under the row, to the substrate ties and the divider's foot
    vss_y = -row["top"] - 2.0
    vss_x = column[0] - 0.6
    left_edge = -COUPLING_CAP_SIDE / 2 - MIM_M5_ENCLOSURE
    line(d, "Metal2", left_edge, vss_y, vss_x, vss_y, 0.5)
    for tie in ptaps:
        xc = tie.center().x
        d.box("Metal1", xc - 0.4, vss_y - 0.25, xc + 0.4, tie.bottom + 0.2)
        d.via("Via1", xc, vss_y)
    d.head_via(rep_low, pad=True)
    line(d, "Metal2", vss_x, vss_y, vss_x, rep_low.center().y)
    line(d, "Metal2", vss_x, rep_low.center().y, rep_low.center().x, rep_low.center().y)

    # well capacitor in its column, vss and vtune out to the column's left edge
    column_left, tune_spine, vss_spine = well_caps(d, left_edge, edge)
    line(d, "Metal2", column_left, vss_y, left_edge, vss_y, 0.5)
    d.cuts("Via2", vss_spine[0] + VIA_ENCLOSURE, vss_y - 0.15, vss_spine[1] - VIA_ENCLOSURE, vss_y + 0.15)
    middle = min(row["bands"], key=lambda band: abs(band[0] + band[1]))
    d.box("Metal2", column_left, middle[0], row["left"], middle[1])
    d.box("Metal3", tune_spine[0], middle[0], tune_spine[1], middle[1])
    d.cuts("Via2", tune_spine[0] + VIA_ENCLOSURE, middle[0] + 0.1, tune_spine[1] - VIA_ENCLOSURE, middle[1] - 0.1)
    d.cuts("Via3", tune_spine[0] + VIA_ENCLOSURE, middle[0] + 0.1, tune_spine[1] - VIA_ENCLOSURE, middle[1] - 0.1)

    d.head_via(top_high, pad=True)
    d.box("Metal2", top_high.left, top_high.top - 0.6, top_high.right, top_high.top)
    d.label("Metal2", "vdd", top_high.center().x, top_high.center().y)
    d.label("Metal2", "vtune", column_left + 0.5, sum(middle) / 2)
    d.label("Metal2", "vss", column_left + 0.5, vss_y)
    return d.cell


if __name__ == "__main__":
    write(draw_varactor, "build/gds/vco_varactor.gds")
    if "--png" in sys.argv:
        render("build/gds/vco_varactor.gds", "doc/layout_varactor.png", 600, 1100)
