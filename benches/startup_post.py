import sys
from pathlib import Path

# the package sits in the project root, which is not on the path of a script in benches/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank.measure import MeasurementError, final_amplitude, read_table, run_file, t90

# the last 10 ns of the 30 ns run
START = 20e-9
END = 30e-9


def main():
    table = read_table(run_file("startup.txt"), 3)
    time, differential = table[:, 0], table[:, 1] - table[:, 2]

    final = final_amplitude(time, differential, START, END)
    rise = t90(time, differential, START, END)
    print(f"t90_ns = {rise * 1e9:.6g}")
    print(f"final_amp_v = {final:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"startup_post: {error}")
