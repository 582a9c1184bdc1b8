import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from mystank.runs import subcircuits

# layers and derivations as in the kit's KLayout deck (ihp-sg13g2.drc, common derivations):
#   pwell    = cell extent not PWell:block (46/21), not NWell (31/0), not the 1 nm rim of DigiSub (60/0)
#   N+ area  = Activ (1/0) not pSD (14/0) not nSD:block (7/21), and pwell
#   ptap     = Activ and pSD, and pwell
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

STEP = 0.001
CIRCLE_POINTS = 512


class LatchupError(Exception):
    pass


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: unreadable layout ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def regions(layout, cell):
    def drawn(number, datatype):
        index = layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ = drawn(*ACTIV)
    psd = drawn(*PSD)
    digisub = drawn(*DIGISUB)
    extent = db.Region(cell.bbox())
    pwell = extent - drawn(*PWELL_BLOCK) - drawn(*NWELL) - (digisub - digisub.sized(-1))
    nplus = (activ - (psd + drawn(*NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell
    return nplus.merged(), ptap.merged()


def covered(nplus, ptap, distance, dbu):
    # the circle is inscribed and short by 0.6 nm at 30 um, well inside the printed 0.01 um
    radius = distance / dbu
    if radius < 1:
        return (nplus - ptap).is_empty()
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    grown = ptap.minkowski_sum(db.Polygon(points)) + ptap
    return (nplus - grown.merged()).is_empty()


def tie_distance(path):
    """Farthest distance in um from any point of N+ in the substrate to a ptap, or None with no such N+."""
    layout, cell = read_cell(path)
    nplus, ptap = regions(layout, cell)
    if nplus.is_empty():
        return None
    if ptap.is_empty():
        raise LatchupError(f"{path}: N+ in the substrate but no substrate tie")

    # bisect to 1 nm on the tie growth that swallows every N+ point, printed to 0.01 um
    dbu = layout.dbu
    box = (nplus + ptap).bbox().to_dtype(dbu)
    low, high = 0.0, math.hypot(box.width(), box.height()) + 1
    if not covered(nplus, ptap, high, dbu):
        raise LatchupError(f"{path}: N+ not covered within {high:.2f} um of the ties")
    while high - low > STEP:
        middle = (low + high) / 2
        if covered(nplus, ptap, middle, dbu):
            high = middle
        else:
            low = middle
    return high


def main(arguments):
    parser = argparse.ArgumentParser(prog="latchup")
    parser.add_argument("layouts", nargs="*", help="GDS files, one cell each")
    parser.add_argument("--netlist", help="every subcircuit defined here must be among the layouts")
    options = parser.parse_args(arguments)
    if not options.layouts:
        print("latchup: no layout given", file=sys.stderr)
        return 1

    # a cell added to the bench but not to the command would pass unmeasured
    if options.netlist:
        try:
            cells = subcircuits(options.netlist)
        except OSError as error:
            print(f"latchup: {options.netlist}: unreadable netlist ({error})", file=sys.stderr)
            return 1
        missing = sorted(set(cells) - {Path(path).stem for path in options.layouts})
        if not cells or missing:
            print(f"latchup: cells of {options.netlist} with no layout given: {', '.join(missing) or 'none defined'}",
                  file=sys.stderr)
            return 1

    largest = None
    for path in options.layouts:
        try:
            distance = tie_distance(path)
        except LatchupError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 1
        name = Path(path).stem
        if distance is None:
            print(f"{name}: no N+ in the substrate")
            continue
        print(f"{name}_tie_distance_um = {distance:.2f}")
        largest = distance if largest is None else max(largest, distance)
    if largest is None:
        print("latchup: no N+ in the substrate in any layout", file=sys.stderr)
        return 1
    print(f"tie_distance_um = {largest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
