import sys
from pathlib import Path

# the package sits in the project root, which is not on the path of a script in benches/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank.measure import (MeasurementError, cycle_average, frequency, gate_offset, last_cycles, read_table,
                             run_file, window_amplitude)

CYCLES = 20
# the figures that rows read from a mismatch sample
SAMPLE_FIGURES = ("core_amp_v",)


def main(feed_ohm, names=None):
    """Prints the figures of the last CYCLES cycles, or only those named."""
    table = read_table(run_file("main.txt"), 11)
    time, tankp, tankn, divp, divn, power, gatep, gaten, bias, leakp, leakn = table.T
    core = tankp - tankn

    start, end = last_cycles(time, core, CYCLES)
    figures = {
        "f_ghz": frequency(time, core, CYCLES) / 1e9,
        "core_amp_v": window_amplitude(time, core, start, end),
        "div_amp_v": window_amplitude(time, divp - divn, start, end),
        "power_mw": cycle_average(time, core, power, CYCLES) * 1e3,
        "gate_offset_mv": gate_offset(time, core, (gatep, gaten), bias, (leakp, leakn), feed_ohm, CYCLES) * 1e3,
    }
    for name, value in figures.items():
        if names is None or name in names:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(float(sys.argv[1]))
    except (IndexError, ValueError):
        sys.exit("main_post: give the gate feed resistance in ohm")
    except MeasurementError as error:
        sys.exit(f"main_post: {error}")
