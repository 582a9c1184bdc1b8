import os
import sys

import klayout.db as db

from rules import Drawing, LAYERS, render
from vco_routing import LEFT, PIN_DEPTH, PLACEMENT, RIGHT, TOP, placement

LEAVES = ["vco_band_driver", "vco_band_array", "vco_varactor", "vco_buffer", "vco_cross_pair"]
ORIGIN = db.DVector(-LEFT, TOP)
WIDTH, HEIGHT = RIGHT - LEFT, 2 * TOP

PIN_KINDS = {
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "vtune": ("INPUT", "ANALOG"),
    "band0": ("INPUT", "SIGNAL"), "band1": ("INPUT", "SIGNAL"), "band2": ("INPUT", "SIGNAL"),
    "outp": ("OUTPUT", "ANALOG"), "outn": ("OUTPUT", "ANALOG"),
    "tankp": ("INOUT", "ANALOG"), "tankn": ("INOUT", "ANALOG"), "src": ("INOUT", "ANALOG"),
}
LEF_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def routing_pins(layout, routing):
    # each port label of the routing cell with the piece of its metal in the edge strip, the supply rails whole
    edge = db.DBox(0, 0, WIDTH, HEIGHT)
    inner = edge.enlarged(-PIN_DEPTH, -PIN_DEPTH)
    pins = {}
    for name, (number, _) in LAYERS.items():
        texts = layout.find_layer(number, 25)
        if texts is None:
            continue
        metal = db.Region(routing.shapes(layout.find_layer(number, 0))).merged()
        for shape in routing.shapes(texts).each():
            point = shape.dtext.trans.disp + ORIGIN
            probe = db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(layout.dbu))
            moved = metal.moved(ORIGIN.to_itype(layout.dbu)).interacting(probe)
            if shape.text_string not in ("vdd", "vss"):
                moved -= db.Region(inner.to_itype(layout.dbu))
            boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in moved.each()]
            pins[shape.text_string] = (name, point, boxes)
    return pins


def write_lef(pins, path):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO vco_macro",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN vco_macro 0 0 ;", f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;",
             "  SYMMETRY X Y ;"]
    for name, (layer, _, boxes) in pins.items():
        direction, use = PIN_KINDS[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", f"      LAYER {layer} ;"]
        lines += [f"        RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;" for b in boxes]
        lines += ["    END", f"  END {name}"]

    # everything but the pins is obstruction
    lines.append("  OBS")
    for layer in LEF_METALS:
        box = db.DBox(0, 0, WIDTH, HEIGHT)
        strips = [b for (pin_layer, _, boxes) in pins.values() if pin_layer == layer for b in boxes]
        if strips:
            region = db.Region(box.to_itype(0.001)) - db.Region([b.to_itype(0.001) for b in strips])
            boxes = [polygon.bbox().to_dtype(0.001) for polygon in region.decompose_trapezoids_to_region(4).each()]
        else:
            boxes = [box]
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;" for b in boxes]
    lines += ["  END", "END vco_macro", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def draw_macro(layout):
    for cell in LEAVES + ["vco_routing"]:
        layout.read(f"build/gds/{cell}.gds")
    d = Drawing(layout, "vco_macro")
    for cell in LEAVES + ["vco_routing"]:
        trans = db.DTrans(ORIGIN) * (placement(cell) if cell in PLACEMENT else db.DTrans())
        d.cell.insert(db.DCellInstArray(layout.cell(cell).cell_index(), trans))

    pins = routing_pins(layout, layout.cell("vco_routing"))
    for name, (layer, point, boxes) in pins.items():
        if not boxes:
            raise ValueError(f"pin {name} does not reach the macro's edge")
        d.label(layer, name, point.x, point.y)
    return d.cell, pins


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    top, pins = draw_macro(layout)
    if len(pins) != 11:
        raise ValueError(f"expected 11 pins, found {sorted(pins)}")
    layout.write("build/gds/vco_macro.gds", db.SaveLayoutOptions())
    write_lef(pins, "build/lef/vco_macro.lef")
    if "--png" in sys.argv:
        render("build/gds/vco_macro.gds", "doc/layout_macro.png", 1400, 800)
