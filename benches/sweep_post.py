import sys
from pathlib import Path

# the package sits in the project root, which is not on the path of a script in benches/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank.measure import (DeadWaveform, MeasurementError, amplitude, calibration_window, frequency,
                             least_overlap, read_table, run_file)
from mystank.search import WINDOW_OFFSET_HZ

CODES = range(8)
TUNE_MV = (0, 200, 600, 1000, 1200)

# the search settles at 600 mV and may land a target half a step away, plus one count and its rounding
SEARCH_MV, WINDOW_MV = 600, (200, 1000)


def measure(code, tune):
    table = read_table(run_file(f"sweep_code{code}_vt{tune}.txt"), 3)
    time, differential = table[:, 0], table[:, 1] - table[:, 2]
    return frequency(time, differential), amplitude(time, differential)


def main():
    frequencies, amplitudes, failures = {}, {}, []
    for code in CODES:
        for tune in TUNE_MV:
            try:
                frequencies[code, tune], amplitudes[code, tune] = measure(code, tune)
            except DeadWaveform as error:
                failures.append(f"code {code} at vtune {tune} mV is dead: {error}")
                if error.amplitude is not None:
                    amplitudes[code, tune] = error.amplitude
                continue
            except MeasurementError as error:
                failures.append(f"code {code} at vtune {tune} mV: {error}")
                continue
            print(f"f_code{code}_vt{tune}_ghz = {frequencies[code, tune] / 1e9:.6g}")
            print(f"amp_code{code}_vt{tune}_v = {amplitudes[code, tune]:.6g}")

    # summary only from a full set
    if len(frequencies) == len(CODES) * len(TUNE_MV):
        edges = [frequencies[code, tune] for code in CODES for tune in (TUNE_MV[0], TUNE_MV[-1])]
        print(f"f_low_ghz = {min(edges) / 1e9:.6g}")
        print(f"f_high_ghz = {max(edges) / 1e9:.6g}")
        bands = [(frequencies[code, TUNE_MV[-1]], frequencies[code, TUNE_MV[0]]) for code in CODES]
        try:
            print(f"overlap_pct = {least_overlap(bands):.6g}")
            margins = calibration_window([frequencies[code, SEARCH_MV] for code in CODES],
                                         [frequencies[code, WINDOW_MV[0]] for code in CODES],
                                         [frequencies[code, WINDOW_MV[1]] for code in CODES], WINDOW_OFFSET_HZ)
            for code in CODES:
                print(f"window_code{code}_mhz = {margins[code] / 1e6:.6g}")
            print(f"window_margin_mhz = {margins.min() / 1e6:.6g}")
        except MeasurementError as error:
            failures.append(str(error))
    if len(amplitudes) == len(CODES) * len(TUNE_MV):
        print(f"amp_min_v = {min(amplitudes.values()):.6g}")

    for failure in failures:
        print(f"sweep_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
