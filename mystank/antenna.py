import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

from mystank.runs import subcircuits

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"


class AntennaError(Exception):
    pass


def read_report(path):
    """Markers per rule category of a KLayout report database, every category listed, and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise AntennaError(f"{path}: unreadable report ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: not a report database (root <{root.tag}>)")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path}: report database without categories or items")

    # categories nest, and an item names its own as parent.child with each part quoted when needed
    names = []

    def collect(element, prefix):
        for category in element.findall("category"):
            name = (category.findtext("name") or "").strip()
            if not name:
                raise AntennaError(f"{path}: category without a name")
            full = f"{prefix}.{name}" if prefix else name
            names.append(full)
            nested = category.find("categories")
            if nested is not None:
                collect(nested, full)

    collect(categories, "")
    if not names:
        raise AntennaError(f"{path}: no rule categories, so no rule ran")

    counts = Counter({name: 0 for name in names})
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip()
        name = ".".join(part.strip("'") for part in re.findall(r"'[^']*'|[^.]+", category))
        if name not in counts:
            raise AntennaError(f"{path}: item in an unknown category {category!r}")
        counts[name] += 1
    return dict(counts), (root.findtext("top-cell") or "").strip()


def figure_name(category):
    return re.sub(r"[^0-9a-z]+", "_", category.lower()).strip("_")


def run_deck(layout, report, deck, log):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise AntennaError("no klayout binary on PATH")
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={layout}", "-rd", f"report={report}",
               "-rd", f"log={log}", "-rd", "threads=1", "-rd", "run_mode=deep"]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-5:])
        raise AntennaError(f"antenna deck failed on {layout} (exit {run.returncode}):\n{tail}")


def check(options):
    layout = Path(options.layout)
    if not layout.is_file():
        raise AntennaError(f"{layout}: no such layout")
    if not options.pdk_root:
        raise AntennaError("PDK_ROOT is not set, so the kit's antenna deck can't be found")
    deck = Path(options.pdk_root) / DECK
    if not deck.is_file():
        raise AntennaError(f"{deck}: no such deck")
    cell = layout.stem

    # the bench names its cell, so a layout of another cell fails here instead of passing unchecked
    if options.netlist:
        try:
            cells = subcircuits(options.netlist)
        except OSError as error:
            raise AntennaError(f"{options.netlist}: unreadable netlist ({error})") from None
        if cell not in cells:
            raise AntennaError(f"{options.netlist} defines no subcircuit {cell}, the cell of {layout}")

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{cell}_antenna.lyrdb"
    run_deck(layout.resolve(), report.resolve(), deck, (folder / f"{cell}_antenna.log").resolve())

    counts, top = read_report(report)
    if top != cell:
        raise AntennaError(f"{report}: top cell {top!r}, expected {cell}")
    return counts


def main(arguments):
    parser = argparse.ArgumentParser(prog="antenna")
    parser.add_argument("layout", nargs="?", default="build/gds/vco_macro.gds", help="GDS whose top cell is named as the file")
    parser.add_argument("--netlist", help="must define a subcircuit of the layout's cell")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/antenna",
                        help="folder for the deck's report and log")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    options = parser.parse_args(arguments)

    try:
        counts = check(options)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1

    for category, count in counts.items():
        print(f"{figure_name(category)} = {count}")
    print(f"antenna_violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
