import sys

from rules import (
    Drawing, Mos, render, write, CONT, LATCHUP_TIE_DISTANCE, METAL1_WIDE_SPACE, MIM_M5_ENCLOSURE, NTAP_WIDTH,
    VIA_ENCLOSURE,
)

# buffer sizes
FOLLOWER_WIDTH = 20.0
FOLLOWER_FINGERS = 4
FOLLOWER_LENGTH = 0.3
FINGER = FOLLOWER_WIDTH / FOLLOWER_FINGERS
COUPLING_CAP_SIDE = 8.0
RPPD_WIDTH = 0.5
TOP_LENGTH = 27.0
BOTTOM_PIECE = 32.5
FEED_PIECE = 33.335
FEED_PIECES = 3  # odd, so that a feed runs from the tap below to the gate above
LOAD_WIDTH = 2.0
LOAD_LENGTH = 6.2
RPPD_PITCH = 0.8
# bodies of unequal length stand apart, since a head may come no nearer than 0.2 um to the next SalBlock (Sal.d)
# and separate SalBlocks 0.42 um (Sal.b)
SPLIT_PITCH = 1.35
DEVICE_GAP = 0.6

# placement, um from the axis and the vss rail
VSS_RAIL = (0.0, 1.2)
RESISTOR_BOTTOM = 2.0
ROW_START = 7.1
ROW_BOTTOM = 10.5
STRAP = (6.5, 6.9)
CAP_BOTTOM = 18.1
SOURCE_TRACK = (ROW_BOTTOM - 0.75, ROW_BOTTOM + FINGER / 2 - 0.15)
DRAIN_TRACK = (ROW_BOTTOM + FINGER / 2 + 0.15, ROW_BOTTOM + FINGER - 0.1)


def resistor(d, xc, bottom, width, length):
    # one straight rppd body centred on xc, heads returned bottom first
    child, trans = d.pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": "0"}, xc - width / 2, bottom)
    low, high = d.shapes_of(child, trans, "Metal1")
    return low, high


def draw_side(d, sign, edge):
    # the n side for sign 1, the p side its mirror image
    net = "n" if sign > 0 else "p"

    # gate feed, three bodies joined at alternate ends
    heads = [resistor(d, sign * (2 * SPLIT_PITCH + k * RPPD_PITCH), RESISTOR_BOTTOM, RPPD_WIDTH, FEED_PIECE) for k in range(FEED_PIECES)]
    for k in range(FEED_PIECES - 1):
        end = 1 if k % 2 == 0 else 0
        d.join_heads(heads[k][end], heads[k + 1][end])
    tap_head, feed_end = heads[0][0], heads[-1][1]

    # row from the resistors outwards: tie, follower, tie
    follower_width = d.active_width("nmos", FOLLOWER_WIDTH, FOLLOWER_LENGTH, FOLLOWER_FINGERS)
    x = ROW_START
    row = []
    for role, width in (("tie", NTAP_WIDTH), ("follower", follower_width), ("tie", NTAP_WIDTH)):
        left = x if sign > 0 else -x - width
        if role == "tie":
            d.pcell("ptap1", {"w": f"{NTAP_WIDTH}u", "l": f"{FINGER}u"}, left, ROW_BOTTOM)
            row.append((left, left + width))
        else:
            row.append(Mos(d, "nmos", left, ROW_BOTTOM, FOLLOWER_WIDTH, FOLLOWER_LENGTH, FOLLOWER_FINGERS))
        x += width + DEVICE_GAP
    ties = (row[0], row[2])
    follower = row[1]
    top = ROW_BOTTOM + FINGER
    left, right = ties[0]
    if max(abs(follower.activ.left - right), abs(follower.activ.right - left)) > LATCHUP_TIE_DISTANCE:
        raise ValueError("a follower lies farther than LU.b from its substrate tie")

    # ties down to the vss rail
    for left, right in ties:
        d.box("Metal1", left + 0.08, VSS_RAIL[0], right - 0.08, top - 0.2)

    # sources on the lower track out to the cell's edge, drains on the vdd track above
    source = SOURCE_TRACK
    for index in range(len(follower.strips)):
        low, high = source if index % 2 == 0 else DRAIN_TRACK
        follower.strip_via(index, max(low, ROW_BOTTOM) + 0.2, high - 0.2)
    inner_edge = follower.activ.left if sign > 0 else follower.activ.right
    d.box("Metal2", inner_edge, source[0], sign * edge, source[1])
    d.label("Metal2", "out" + net, sign * (edge - 0.3), sum(source) / 2)

    # source load under the follower
    center = follower.activ.center().x
    low, high = resistor(d, center, RESISTOR_BOTTOM, LOAD_WIDTH, LOAD_LENGTH)
    d.box("Metal1", low.left, VSS_RAIL[0], low.right, low.top)
    d.box("Metal2", high.left, high.bottom - VIA_ENCLOSURE, high.right, source[0])
    d.cuts("Via1", high.left + 0.05, high.bottom + 0.05, high.right - 0.05, high.top - 0.05)

    # gate bar to a pad, the pad to the cap's bottom plate and by a strap to the feed's end
    bar = follower.gate_bar(top=True)
    bar_y = top + METAL1_WIDE_SPACE + 0.08 + CONT / 2
    for gate in follower.gates:
        xc = gate.center().x
        d.via("Via1", xc, bar_y)
    pad = (top + 0.2, top + 0.8)
    far_gate = follower.gates[-1].right + 0.1 if sign > 0 else follower.gates[0].left - 0.1
    d.box("Metal2", sign * STRAP[0], pad[0], far_gate, pad[1])
    plate_bottom = CAP_BOTTOM - MIM_M5_ENCLOSURE
    d.stack("Metal2", "Metal5", center - 1.0, pad[0], center + 1.0, plate_bottom + 0.2)
    d.head_via(feed_end)
    d.box("Metal2", feed_end.left if sign > 0 else feed_end.right, feed_end.bottom - VIA_ENCLOSURE, sign * STRAP[1], feed_end.top + VIA_ENCLOSURE)
    d.box("Metal2", sign * STRAP[0], pad[0], sign * STRAP[1], feed_end.top + VIA_ENCLOSURE)

    # coupling cap over the follower, top plate up to the tank port at the cell's top
    cap_left = center - COUPLING_CAP_SIDE / 2
    d.pcell("cmim", {"w": f"{COUPLING_CAP_SIDE}u", "l": f"{COUPLING_CAP_SIDE}u"}, cap_left, CAP_BOTTOM)
    return tap_head, (cap_left + 0.22, cap_left + COUPLING_CAP_SIDE - 0.22)


def draw_buffer(layout):
    d = Drawing(layout, "vco_buffer")
    single_width = d.active_width("nmos", FINGER, FOLLOWER_LENGTH, 1)
    follower_width = d.active_width("nmos", FOLLOWER_WIDTH, FOLLOWER_LENGTH, FOLLOWER_FINGERS)
    edge = ROW_START + 2 * NTAP_WIDTH + 2 * single_width + follower_width + 4 * DEVICE_GAP + 0.2
    sides = {sign: draw_side(d, sign, edge) for sign in (-1, 1)}

    # divider: rtop on the axis, rbot as two bodies beside it joined at the top
    top_low, top_high = resistor(d, 0.0, RESISTOR_BOTTOM, RPPD_WIDTH, TOP_LENGTH)
    first_low, first_high = resistor(d, -SPLIT_PITCH, RESISTOR_BOTTOM, RPPD_WIDTH, BOTTOM_PIECE)
    second_low, second_high = resistor(d, SPLIT_PITCH, RESISTOR_BOTTOM, RPPD_WIDTH, BOTTOM_PIECE)
    d.join_heads(first_high, second_high)
    d.box("Metal1", second_low.left, VSS_RAIL[0], second_low.right, second_low.top)

    # tap line under the divider and the feeds' first bodies
    tap_heads = [sides[-1][0], first_low, top_low, sides[1][0]]
    d.box("Metal2", tap_heads[0].left, top_low.bottom - VIA_ENCLOSURE, tap_heads[-1].right, top_low.top + VIA_ENCLOSURE)
    for head in tap_heads:
        d.head_via(head)

    # rails: vss along the bottom on two metals, vdd over the drains and up to rtop
    d.box("Metal1", -edge, VSS_RAIL[0], edge, VSS_RAIL[1])
    d.box("Metal2", -edge, VSS_RAIL[0], edge, VSS_RAIL[1])
    d.cuts("Via1", -edge + VIA_ENCLOSURE, VSS_RAIL[0] + VIA_ENCLOSURE, edge - VIA_ENCLOSURE, VSS_RAIL[1] - VIA_ENCLOSURE)
    d.box("Metal2", -edge, DRAIN_TRACK[0], edge, DRAIN_TRACK[1])
    d.box("Metal2", -0.2, DRAIN_TRACK[0], 0.2, top_high.top + VIA_ENCLOSURE)
    d.head_via(top_high)

    # tank ports on TopMetal1, straight up from the top plates
    height = RESISTOR_BOTTOM + BOTTOM_PIECE + 1.0
    for sign, net in ((-1, "tankp"), (1, "tankn")):
        left, right = sides[sign][1]
        d.box("TopMetal1", left, CAP_BOTTOM + COUPLING_CAP_SIDE / 2, right, height)
        d.label("TopMetal1", net, (left + right) / 2, height - 1.0)

    d.label("Metal2", "vdd", -edge + 0.3, sum(DRAIN_TRACK) / 2)
    d.label("Metal1", "vss", -edge + 0.3, sum(VSS_RAIL) / 2)
    return d.cell


if __name__ == "__main__":
    write(draw_buffer, "build/gds/vco_buffer.gds")
    if "--png" in sys.argv:
        render("build/gds/vco_buffer.gds", "doc/layout_buffer.png", 700, 800)
