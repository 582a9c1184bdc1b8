import sys
from pathlib import Path

# the package sits in the project root, which is not on the path of a script in benches/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank.measure import (DeadWaveform, MeasurementError, amplitude, calibration_window, frequency, gate_offset,
                             gate_offsets, impedance_at, least_overlap, read_table, run_file)
from mystank.search import WINDOW_OFFSET_HZ, gate_error_hz

CODES = range(8)
TUNE_MV = (0, 200, 600, 1000, 1200)

# whole cycles in each run's measuring window
CYCLES = 6

# the search settles at 600 mV and may land a target half a step away, plus one count and its rounding
SEARCH_MV, WINDOW_MV = 600, (200, 1000)

# a gate error under 1 MHz is left to the rounding allowance of the window
GATE_ERROR_FLOOR_HZ = 1e6

# source node against its peak at twice the band's ends
SOURCE_RATIO = "z_src_2f_{}_ratio"


def gate_table():
    """Feed resistance, gate capacitance and first plateau error of each run, by code and vtune."""
    table = read_table(run_file("sweep_gates.txt"), 6, rising=False)
    gates = {(int(row[0]), int(row[1])): row[2:] for row in table}
    missing = [(code, tune) for code in CODES for tune in TUNE_MV if (code, tune) not in gates]
    if missing:
        raise MeasurementError(f"sweep_gates.txt has no line for code {missing[0][0]} at {missing[0][1]} mV")
    return gates


def measure(code, tune, feed_ohm):
    table = read_table(run_file(f"sweep_code{code}_vt{tune}.txt"), 8)
    time, tankp, tankn, gatep, gaten, bias, leakp, leakn = table.T
    differential = tankp - tankn
    offset = gate_offset(time, differential, (gatep, gaten), bias, (leakp, leakn), feed_ohm, CYCLES)
    return frequency(time, differential, CYCLES), amplitude(time, differential, CYCLES), offset


def power_up_offset(feed_ohm):
    """Mean offset in V of the two gates from their settled level once the core runs after power-up."""
    table = read_table(run_file("power_up.txt"), 8)
    time, tankp, tankn, gatep, gaten, bias, leakp, leakn = table.T
    offsets = gate_offsets(time, tankp - tankn, (gatep, gaten), bias, (leakp, leakn), feed_ohm)
    return sum(offsets) / len(offsets)


def source_node(f_low, f_high):
    table = read_table(run_file("source_node.txt"), 2)
    frequencies, magnitudes = table[:, 0], table[:, 1]
    peak = magnitudes.max()
    return {"low": impedance_at(frequencies, magnitudes, 2 * f_low) / peak,
            "high": impedance_at(frequencies, magnitudes, 2 * f_high) / peak}


def main():
    frequencies, amplitudes, offsets, failures = {}, {}, {}, []
    try:
        gates = gate_table()
    except MeasurementError as error:
        failures.append(str(error))
        gates = {}
    for code in CODES:
        for tune in TUNE_MV:
            if (code, tune) not in gates:
                continue
            try:
                frequencies[code, tune], amplitudes[code, tune], offsets[code, tune] = measure(
                    code, tune, gates[code, tune][0])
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
            print(f"gate_offset_code{code}_vt{tune}_mv = {offsets[code, tune] * 1e3:.4g}")

    # summary only from a full set
    if len(frequencies) == len(CODES) * len(TUNE_MV):
        edges = [frequencies[code, tune] for code in CODES for tune in (TUNE_MV[0], TUNE_MV[-1])]
        print(f"f_low_ghz = {min(edges) / 1e9:.6g}")
        print(f"f_high_ghz = {max(edges) / 1e9:.6g}")
        print(f"gate_offset_mv = {max(offsets.values()) * 1e3:.4g}")
        bands = [(frequencies[code, TUNE_MV[-1]], frequencies[code, TUNE_MV[0]]) for code in CODES]
        try:
            print(f"overlap_pct = {least_overlap(bands):.6g}")

            # the gates' memory during a search, from each code's plateau and df/dvtune at 600 mV
            slopes = [(frequencies[code, WINDOW_MV[1]] - frequencies[code, WINDOW_MV[0]])
                      / ((WINDOW_MV[1] - WINDOW_MV[0]) / 1e3) for code in CODES]
            levels = [-gates[code, SEARCH_MV][2] for code in CODES]
            time_constant = gates[4, SEARCH_MV][0] * gates[4, SEARCH_MV][1]
            power_up = power_up_offset(gates[0, SEARCH_MV][0])
            gate_error = gate_error_hz(levels, slopes, time_constant, power_up)
            print(f"gate_tau_us = {time_constant * 1e6:.4g}")
            print(f"gate_power_up_mv = {power_up * 1e3:.4g}")
            print(f"cal_gate_error_power_up_mhz = {gate_error_hz([0.0] * len(CODES), slopes, time_constant, power_up) / 1e6:.4g}")
            print(f"cal_gate_error_code_change_mhz = {gate_error_hz(levels, slopes, time_constant) / 1e6:.4g}")
            print(f"cal_gate_error_mhz = {gate_error / 1e6:.4g}")
            offset = WINDOW_OFFSET_HZ + (gate_error if gate_error > GATE_ERROR_FLOOR_HZ else 0.0)

            margins = calibration_window([frequencies[code, SEARCH_MV] for code in CODES],
                                         [frequencies[code, WINDOW_MV[0]] for code in CODES],
                                         [frequencies[code, WINDOW_MV[1]] for code in CODES], offset)
            for code in CODES:
                print(f"window_code{code}_mhz = {margins[code] / 1e6:.6g}")
            print(f"window_margin_mhz = {margins.min() / 1e6:.6g}")

            ratios = source_node(min(edges), max(edges))
            for end, ratio in ratios.items():
                print(f"{SOURCE_RATIO.format(end)} = {ratio:.4g}")
            print(f"z_src_ratio_min = {min(ratios.values()):.4g}")
        except (MeasurementError, ValueError) as error:
            failures.append(str(error))
    if len(amplitudes) == len(CODES) * len(TUNE_MV):
        print(f"amp_min_v = {min(amplitudes.values()):.6g}")

    for failure in failures:
        print(f"sweep_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
