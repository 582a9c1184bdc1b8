"""The corner's ngspice view, every code at three tuning voltages in one deck, against its own table."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mystank import measure, runs
from mystank.runs import SimulationError, run_deck, setting
from views import generate

TUNE_POINTS = (0, 12, 24)
STEP = 10e-12
CARRIER_CYCLES = 40
DIVIDER_CYCLES = 4


def label(code, point):
    return f"c{code}t{point}"


def deck(view, vdd, stop):
    lines = ["view bench, every code at vtune 0, 0.6 and 1.2 V",
             f".include {view}",
             ".options method=gear reltol=1e-4",
             f"vdd vdd 0 {vdd}",
             f"vhigh high 0 {vdd}"]
    for code in range(generate.CODES):
        bands = " ".join("high" if (code >> bit) & 1 else "0" for bit in range(3))
        for point in TUNE_POINTS:
            name = label(code, point)
            lines += [f"vtune_{name} tune_{name} 0 {generate.TUNES[point]:.4g}",
                      f"x{name} vdd 0 tune_{name} {bands} p_{name} n_{name} d_{name} {generate.SUBCIRCUIT} noise=0"]
    names = [label(code, point) for code in range(generate.CODES) for point in TUNE_POINTS]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
              *(f"let out_{name} = v(p_{name}) - v(n_{name})" for name in names),
              *(f"let div_{name} = v(d_{name}) - {vdd}/2" for name in names),
              "wrdata view_out.txt " + " ".join(f"out_{name}" for name in names),
              "wrdata view_div.txt " + " ".join(f"div_{name}" for name in names),
              f"echo {runs.DONE}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), names


def main():
    started = time.monotonic()
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = setting("SIGNOFF_CORNER")
    vdd = float(setting("SIGNOFF_VDD"))
    view = ROOT / "views" / f"{generate.SUBCIRCUIT}_{corner}.spice"
    if not view.is_file():
        raise SimulationError(f"no view for the corner {corner} ({view})")
    frequency, _, _ = generate.parse_spice_view(view)

    (folder / ".spiceinit").write_text("set num_threads=1\n")
    # one div16 cycle more than measured at the table's lowest frequency
    stop = (DIVIDER_CYCLES + 1) * 16 / frequency.min()
    text, names = deck(view, vdd, stop)
    (folder / "view.sp").write_text(text)
    run_deck(folder, "view.sp")

    outputs = measure.read_table(folder / "view_out.txt", len(names) + 1)
    dividers = measure.read_table(folder / "view_div.txt", len(names) + 1)
    errors = {"out": [], "div": []}
    for column, name in enumerate(names, 1):
        code, point = divmod(column - 1, len(TUNE_POINTS))
        point = TUNE_POINTS[point]
        table = frequency[point, code]
        try:
            f_out = measure.frequency(outputs[:, 0], outputs[:, column], CARRIER_CYCLES)
            f_div = measure.frequency(dividers[:, 0], dividers[:, column], DIVIDER_CYCLES) * 16
        except measure.MeasurementError as error:
            raise SimulationError(f"code {code} at vtune {generate.TUNES[point]:.4g} V: {error}") from None
        millivolts = round(generate.TUNES[point] * 1000)
        print(f"f_code{code}_vt{millivolts}_ghz = {f_out / 1e9:.9g}")
        for kind, value in (("out", f_out), ("div", f_div)):
            errors[kind].append(abs(value / table - 1) * 100)
    print(f"out_error_pct = {max(errors['out']):.4g}")
    print(f"div16_error_pct = {max(errors['div']):.4g}")
    print(f"view_error_pct = {max(max(errors['out']), max(errors['div'])):.4g}")

    wall, cpu = runs.elapsed(started)
    print(f"view_wall_s = {wall:.4g}")
    print(f"view_ngspice_cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasurementError, generate.ViewError) as error:
        print(f"view: {error}", file=sys.stderr)
        sys.exit(1)
