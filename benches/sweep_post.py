import sys
from pathlib import Path

# the package sits in the project root, which is not on the path of a script in benches/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank.measure import DeadWaveform, MeasurementError, amplitude, frequency, least_overlap, read_table, run_file

CODES = range(8)
VTUNE = {0: "0 V", 1: "1.2 V"}


def measure(code, tune):
    table = read_table(run_file(f"sweep_code{code}_vt{tune}.txt"), 3)
    time, differential = table[:, 0], table[:, 1] - table[:, 2]
    return frequency(time, differential), amplitude(time, differential)


def main():
    frequencies, amplitudes, failures = {}, {}, []
    for code in CODES:
        for tune in VTUNE:
            try:
                frequencies[code, tune], amplitudes[code, tune] = measure(code, tune)
            except DeadWaveform as error:
                failures.append(f"code {code} at vtune {VTUNE[tune]} is dead: {error}")
                if error.amplitude is not None:
                    amplitudes[code, tune] = error.amplitude
                continue
            except MeasurementError as error:
                failures.append(f"code {code} at vtune {VTUNE[tune]}: {error}")
                continue
            print(f"f_code{code}_vt{tune}_ghz = {frequencies[code, tune] / 1e9:.6g}")
            print(f"amp_code{code}_vt{tune}_v = {amplitudes[code, tune]:.6g}")

    # summary only from a full set
    runs = len(CODES) * len(VTUNE)
    if len(frequencies) == runs:
        print(f"f_low_ghz = {min(frequencies.values()) / 1e9:.6g}")
        print(f"f_high_ghz = {max(frequencies.values()) / 1e9:.6g}")
        bands = [(frequencies[code, 1], frequencies[code, 0]) for code in CODES]
        try:
            print(f"overlap_pct = {least_overlap(bands):.6g}")
        except MeasurementError as error:
            failures.append(f"overlap: {error}")
    if len(amplitudes) == runs:
        print(f"amp_min_v = {min(amplitudes.values()):.6g}")

    for failure in failures:
        print(f"sweep_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
