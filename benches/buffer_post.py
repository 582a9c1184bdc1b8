import sys
from pathlib import Path

# the package sits in the project root, which is not on the path of a script in benches/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank.measure import MeasurementError, cycle_average, last_cycles, read_table, run_file, window_amplitude

CYCLES = 20
# the gates reach their settled level through the 52 kohm feeds well within 20 ns
SETTLED = 20e-9


def main():
    table = read_table(run_file("buffer.txt"), 6)
    time, tankp, tankn, divp, divn, supply = table.T
    drive = tankp - tankn

    start, end = last_cycles(time, drive, CYCLES)
    if start < SETTLED:
        raise MeasurementError(f"the last {CYCLES} cycles start at {start * 1e9:.3g} ns, before {SETTLED * 1e9:.0f} ns")
    figures = {
        "out_v": window_amplitude(time, divp - divn, start, end),
        "drive_v": window_amplitude(time, drive, start, end),
        "i_supply_ma": cycle_average(time, drive, supply, CYCLES) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"buffer_post: {error}")
