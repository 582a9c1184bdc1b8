import os
from pathlib import Path

import numpy as np

CYCLES = 10
DEAD_AMPLITUDE = 0.05


class MeasurementError(Exception):
    pass


class DeadWaveform(MeasurementError):
    def __init__(self, message, amplitude=None):
        super().__init__(message)
        self.amplitude = amplitude


# waveform files

def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def read_table(path, columns, rising=True):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0][1]
    if all(_is_number(field) for field in header):
        raise MeasurementError(f"{path} has no line of column names")
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two rows of data")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != columns:
            raise MeasurementError(f"{path} line {number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not a row of numbers: {' '.join(fields)[:80]}") from None
    table = np.array(rows)

    if not np.all(np.isfinite(table)):
        number = lines[1 + int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])][0]
        raise MeasurementError(f"{path} line {number} holds a value that is not finite")
    backwards = np.flatnonzero(np.diff(table[:, 0]) < 0)
    if rising and backwards.size:
        raise MeasurementError(f"{path} line {lines[2 + int(backwards[0])][0]}: time runs backwards")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# steady oscillation

def rising_crossings(time, v):
    index = np.flatnonzero((v[:-1] <= 0) & (v[1:] > 0))
    fraction = -v[index] / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_amplitude(time, v, start, end):
    inside = v[(time >= start) & (time <= end)]
    amplitude = (inside.max() - inside.min()) / 2
    if amplitude < DEAD_AMPLITUDE:
        raise DeadWaveform(f"peak amplitude {amplitude * 1e3:.3g} mV is under {DEAD_AMPLITUDE * 1e3:.0f} mV",
                           amplitude)
    return amplitude


def last_cycles(time, v, cycles=CYCLES):
    crossings = rising_crossings(time, v)
    if len(crossings) < cycles + 1:
        raise DeadWaveform(f"{len(crossings)} rising crossings, fewer than the {cycles + 1} "
                           f"that {cycles} cycles need")
    start, end = crossings[-cycles - 1], crossings[-1]
    window_amplitude(time, v, start, end)
    return start, end


def frequency(time, v, cycles=CYCLES):
    start, end = last_cycles(time, v, cycles)
    return cycles / (end - start)


def amplitude(time, v, cycles=CYCLES):
    return window_amplitude(time, v, *last_cycles(time, v, cycles))


def cycle_average(time, v, signal, cycles=CYCLES):
    start, end = last_cycles(time, v, cycles)
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.interp(t, time, signal)
    return np.sum((y[1:] + y[:-1]) / 2 * np.diff(t)) / (end - start)


# start-up

def envelope(time, v):
    positive = v > 0
    edges = np.flatnonzero(positive[1:] != positive[:-1]) + 1
    peak_times, peaks = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        peak = first + np.argmax(np.abs(v[first:last]))
        peak_times.append(time[peak])
        peaks.append(abs(v[peak]))
    return np.array(peak_times), np.array(peaks)


def final_amplitude(time, v, start, end, cycles=CYCLES):
    if time[-1] < end - 1e-12:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns")
    inside = (time >= start) & (time <= end)
    crossings = rising_crossings(time[inside], v[inside])
    if len(crossings) < cycles + 1:
        raise DeadWaveform(f"{len(crossings)} rising crossings from {start * 1e9:.4g} to {end * 1e9:.4g} ns, "
                           f"fewer than {cycles + 1}")
    peak_times, peaks = envelope(time, v)
    final = peaks[(peak_times >= start) & (peak_times <= end)].mean()
    if final < DEAD_AMPLITUDE:
        raise DeadWaveform(f"final amplitude {final * 1e3:.3g} mV is under {DEAD_AMPLITUDE * 1e3:.0f} mV", final)
    return final


def first_reach(peak_times, peaks, level):
    above = np.flatnonzero(peaks >= level)
    if not above.size:
        raise MeasurementError(f"the envelope never reaches {level:.4g} V")
    j = above[0]
    if j == 0:
        return peak_times[0]
    return peak_times[j - 1] + (level - peaks[j - 1]) / (peaks[j] - peaks[j - 1]) * (peak_times[j] - peak_times[j - 1])


def t90(time, v, start, end, cycles=CYCLES):
    final = final_amplitude(time, v, start, end, cycles)
    return first_reach(*envelope(time, v), 0.9 * final)


# band coverage

def overlap(band, other):
    low, high = sorted(band)
    other_low, other_high = sorted(other)
    narrower = min(high - low, other_high - other_low)
    if narrower <= 0:
        raise MeasurementError(f"a band of zero span ({low:.6g} to {high:.6g}, {other_low:.6g} to {other_high:.6g})")
    return (min(high, other_high) - max(low, other_low)) / narrower * 100


def least_overlap(bands):
    if len(bands) < 2:
        raise MeasurementError("overlap needs at least two bands")
    return min(overlap(band, other) for band, other in zip(bands[:-1], bands[1:]))


# calibration window

def calibration_window(f_mid, f_low_tune, f_high_tune, offset):
    """Margin in Hz of each code's reach about its frequency at the search's tuning voltage.

    Arguments are per code, code 0 first: f_mid at the search's vtune, f_low_tune at the lowest
    vtune calibration may use (highest frequency), f_high_tune at the highest (lowest frequency).
    """
    f_mid, f_low_tune, f_high_tune = (np.asarray(values, dtype=float) for values in (f_mid, f_low_tune, f_high_tune))
    if not f_mid.ndim == 1 or f_mid.size < 2 or not f_mid.shape == f_low_tune.shape == f_high_tune.shape:
        raise MeasurementError("the window needs the same two or more codes at each tuning voltage")
    if not np.all(np.isfinite(np.concatenate((f_mid, f_low_tune, f_high_tune)))):
        raise MeasurementError("a frequency of the window is not finite")
    steps = -np.diff(f_mid)
    if np.any(steps <= 0):
        raise MeasurementError("the frequency does not fall from each code to the next")

    # the step to the neighbour on each side, the inner one at the ends
    step_above = np.concatenate(([steps[0]], steps))
    step_below = np.concatenate((steps, [steps[-1]]))
    above = f_low_tune - f_mid - step_above / 2 - offset
    below = f_mid - f_high_tune - step_below / 2 - offset
    return np.minimum(above, below)


# varactor gates

def gate_offsets(time, v, gates, bias, leaks, feed_ohm, cycles=CYCLES):
    """Each gate's mean less its settled level in V, over the last whole cycles.

    A gate settles where its feed carries the cycle-mean gate current, at the bias plus the feed
    resistance times that current. gates and leaks hold one waveform for each gate.
    """
    if len(gates) != len(leaks) or not gates:
        raise MeasurementError("the gate offset needs a leakage current for each gate")
    if not feed_ohm > 0:
        raise MeasurementError(f"a gate feed of {feed_ohm} ohm")
    return [cycle_average(time, v, gate, cycles) - cycle_average(time, v, bias, cycles)
            - feed_ohm * cycle_average(time, v, leak, cycles) for gate, leak in zip(gates, leaks)]


def gate_offset(time, v, gates, bias, leaks, feed_ohm, cycles=CYCLES):
    """Largest distance in V of a gate's mean from its settled level, over the last whole cycles."""
    return max(abs(offset) for offset in gate_offsets(time, v, gates, bias, leaks, feed_ohm, cycles))


# source node

def impedance_at(frequencies, magnitudes, frequency):
    """Impedance magnitude at one frequency of a sweep, linear between its points."""
    frequencies, magnitudes = (np.asarray(values, dtype=float) for values in (frequencies, magnitudes))
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.shape != magnitudes.shape:
        raise MeasurementError("an impedance sweep needs two or more points of frequency and magnitude")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("the sweep's frequency does not rise")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{frequency / 1e9:.4g} GHz lies outside the sweep, "
                               f"{frequencies[0] / 1e9:.4g} to {frequencies[-1] / 1e9:.4g} GHz")
    return float(np.interp(frequency, frequencies, magnitudes))
