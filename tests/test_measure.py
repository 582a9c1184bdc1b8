from pathlib import Path

import numpy as np
import pytest

from mystank.measure import (DeadWaveform, MeasurementError, amplitude, calibration_window, cycle_average,
                             final_amplitude, frequency, gate_offset, impedance_at, least_overlap, overlap,
                             read_table, rising_crossings, t90)

CASES = Path(__file__).parent / "cases"
F0 = 2.44e9


def uneven_time(end, seed=1, shortest=1e-12, longest=5e-12):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(end / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[:np.searchsorted(time, end) + 1]


def sine(cycles=30.3, peak=0.6, offset=0.0, f=F0):
    time = uneven_time(cycles / f)
    return time, offset + peak * np.sin(2 * np.pi * f * time)


# frequency

def test_frequency_of_uneven_sine():
    time, v = sine()
    assert frequency(time, v) == pytest.approx(F0, rel=1e-4)


def test_frequency_ignores_offset_and_sign():
    time, v = sine(offset=0.3)
    assert frequency(time, v) == pytest.approx(F0, rel=1e-4)
    assert frequency(time, -v) == pytest.approx(F0, rel=1e-4)


def test_rising_crossings_take_the_rising_edge():
    # an offset sine crosses zero upward at phase -30 degrees and downward at 210 degrees
    time, v = sine(cycles=5, peak=1.0, offset=0.5)
    expected = (np.arange(1, 6) - 1 / 12) / F0
    assert rising_crossings(time, v) == pytest.approx(expected, abs=0.5e-12)


def test_frequency_and_amplitude_use_the_last_cycles():
    time = uneven_time(60.3 / F0)
    change = 30 / F0
    phase = np.where(time < change, 2e9 * time, 2e9 * change + F0 * (time - change))
    v = np.where(time < change, 1.0, 0.6) * np.sin(2 * np.pi * phase)
    assert frequency(time, v) == pytest.approx(F0, rel=1e-4)
    assert amplitude(time, v) == pytest.approx(0.6, rel=2e-3)


# amplitude

def test_amplitude_of_uneven_sine():
    time, v = sine(offset=0.2)
    assert amplitude(time, v) == pytest.approx(0.6, rel=2e-3)
    assert amplitude(time, -v) == pytest.approx(0.6, rel=2e-3)


def test_tiny_waveform_is_dead():
    time, v = sine(peak=0.01)
    with pytest.raises(DeadWaveform) as error:
        amplitude(time, v)
    assert error.value.amplitude == pytest.approx(0.01, rel=2e-2)
    with pytest.raises(DeadWaveform):
        frequency(time, v)


def test_flat_waveform_is_dead():
    time = uneven_time(30.3 / F0)
    with pytest.raises(DeadWaveform):
        frequency(time, np.zeros_like(time))


# cycle average

def test_cycle_average_over_whole_cycles():
    # the ripple is large, so a window off by half a cycle would miss by a few percent
    time, v = sine(cycles=25.3)
    power = 4.8e-3 + 4e-3 * np.sin(2 * np.pi * F0 * time + 0.3) + 1e-3 * np.cos(4 * np.pi * F0 * time)
    assert cycle_average(time, v, power) == pytest.approx(4.8e-3, rel=1e-3)


# start-up

def startup(end, final=0.7, middle=10e-9, rise=1e-9):
    # the overshoot peaks at 30 ns and is gone by 50 ns, so it moves neither t90 nor the final amplitude
    time = uneven_time(end)
    overshoot = 1 + 0.2 * np.exp(-((time - 30e-9) / 3e-9) ** 2)
    envelope = final * overshoot / (1 + np.exp(-(time - middle) / rise))
    return time, envelope * np.sin(2 * np.pi * F0 * time)


def test_t90_of_logistic_start_up():
    time, v = startup(60e-9)
    expected = 10e-9 + 1e-9 * np.log(9)
    assert final_amplitude(time, v, 50e-9, 60e-9) == pytest.approx(0.7, rel=2e-3)
    assert t90(time, v, 50e-9, 60e-9) == pytest.approx(expected, abs=20e-12)


def test_start_up_run_ending_early_fails():
    time, v = startup(55e-9)
    with pytest.raises(MeasurementError):
        t90(time, v, 50e-9, 60e-9)


def test_start_up_that_never_oscillates_is_dead():
    time, v = startup(60e-9, final=0.01)
    with pytest.raises(DeadWaveform):
        t90(time, v, 50e-9, 60e-9)


# band overlap

def test_overlap_known_answer_in_either_order():
    assert overlap((2.0, 2.2), (2.1, 2.4)) == pytest.approx(50)
    assert overlap((2.2, 2.0), (2.4, 2.1)) == pytest.approx(50)
    assert overlap((2.1, 2.4), (2.0, 2.2)) == pytest.approx(50)
    assert overlap((2.0, 2.2), (2.3, 2.5)) == pytest.approx(-50)


def test_least_overlap_finds_the_minimum_in_either_order():
    bands = [(2.0, 2.2), (2.1, 2.4), (2.35, 2.6)]
    assert least_overlap(bands) == pytest.approx(20)
    assert least_overlap(bands[::-1]) == pytest.approx(20)
    assert least_overlap([(2.35, 2.6), (2.1, 2.4), (2.2, 2.0)]) == pytest.approx(20)


def test_zero_span_band_fails():
    with pytest.raises(MeasurementError):
        overlap((2.1, 2.1), (2.0, 2.2))
    with pytest.raises(MeasurementError):
        least_overlap([(2.0, 2.2), (2.1, 2.1)])


@pytest.mark.parametrize("bands", [[], [(2.0, 2.2)]])
def test_fewer_than_two_bands_fail(bands):
    with pytest.raises(MeasurementError):
        least_overlap(bands)


# waveform files

def test_read_ngspice_wrdata():
    table = read_table(CASES / "wrdata_sine.txt", 3)
    time = table[:, 0]
    assert table.shape == (59, 3)
    assert table[:, 1] == pytest.approx(0.5 * np.sin(2 * np.pi * F0 * time), abs=1e-6)
    assert table[:, 2] == pytest.approx(-table[:, 1])


GOOD = "time tankp tankn\n0 0.1 0.2\n1e-12 0.3 0.4\n2e-12 0.5 0.6\n"


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    "0 0.1 0.2\n1e-12 0.3 0.4\n2e-12 0.5 0.6\n",
    "time tankp tankn\n0 0.1 0.2\n",
    GOOD + "doAnalyses: TRAN:  Timestep too small\n",
    GOOD + "3e-12 0.7\n",
    GOOD + "3e-12 0.7 0.8 0.9\n",
    GOOD + "3e-12 0.7 abc\n",
    GOOD + "3e-12 nan 0.8\n",
    GOOD + "3e-12 0.7 inf\n",
    GOOD + "1e-12 0.7 0.8\n",
], ids=["empty", "blank", "no header", "one row", "message", "short row", "long row", "text", "nan", "inf",
        "backwards"])
def test_bad_table_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", 3)


def test_good_table_reads(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(GOOD)
    assert read_table(path, 3) == pytest.approx(np.array([[0, 0.1, 0.2], [1e-12, 0.3, 0.4], [2e-12, 0.5, 0.6]]))


# calibration window

# three codes 100 MHz apart, reaching 60 MHz above and 55 MHz below the search point
MID = np.array([2.6e9, 2.5e9, 2.4e9])


def test_window_known_answer():
    margins = calibration_window(MID, MID + 60e6, MID - 55e6, 7.5e6)
    assert margins == pytest.approx([55e6 - 50e6 - 7.5e6] * 3)


def test_window_takes_the_step_on_each_side():
    mid = np.array([2.6e9, 2.5e9, 2.44e9])
    margins = calibration_window(mid, mid + 60e6, mid - 55e6, 0)
    # code 1 has 100 MHz above and 60 below it; code 2, the last, takes its one step on both sides
    assert margins == pytest.approx([5e6, 10e6, 25e6])


def test_window_worst_code_in_either_place():
    up, down = MID + 60e6, MID - 55e6
    short = down.copy()
    short[0] += 20e6
    assert calibration_window(MID, up, short, 0).min() == pytest.approx(-15e6)
    short = down.copy()
    short[2] += 20e6
    assert np.argmin(calibration_window(MID, up, short, 0)) == 2


def test_window_swapped_tuning_ends_go_negative():
    assert np.all(calibration_window(MID, MID - 55e6, MID + 60e6, 0) < -100e6)


@pytest.mark.parametrize("mid", [MID[::-1], np.array([2.6e9, 2.6e9, 2.4e9]), MID[:1]])
def test_window_bad_code_order_fails(mid):
    with pytest.raises(MeasurementError):
        calibration_window(mid, mid + 60e6, mid - 55e6, 0)


def test_window_missing_or_garbled_values_fail():
    with pytest.raises(MeasurementError):
        calibration_window(MID, (MID + 60e6)[:2], MID - 55e6, 0)
    with pytest.raises(MeasurementError):
        calibration_window(MID, MID + 60e6, np.array([2.5e9, np.nan, 2.3e9]), 0)


# varactor gates

def gate_runs(offsets, leak=1e-9, feed=2e6):
    # gates swinging 0.5 V about a 0.3 V bias raised by the feed's drop, plus the given offsets
    time, v = sine(cycles=20.3)
    swing = 0.5 * np.sin(2 * np.pi * F0 * time)
    bias = np.full_like(time, 0.3)
    leaks = [leak + 3e-9 * np.sin(2 * np.pi * F0 * time)] * 2
    gates = [0.3 + feed * leak + offset + sign * swing for offset, sign in zip(offsets, (1, -1))]
    return time, v, gates, bias, leaks


@pytest.mark.parametrize("offsets", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_gate_offset_takes_the_worse_gate_in_either_place(offsets):
    time, v, gates, bias, leaks = gate_runs(offsets)
    assert gate_offset(time, v, gates, bias, leaks, 2e6) == pytest.approx(3e-3, abs=2e-5)


def test_gate_offset_counts_the_feed_drop():
    # read with half the feed, the settled level sits 1 mV lower, so the gates read 1 mV higher
    time, v, gates, bias, leaks = gate_runs((0.0, 0.0))
    assert gate_offset(time, v, gates, bias, leaks, 2e6) == pytest.approx(0.0, abs=2e-5)
    assert gate_offset(time, v, gates, bias, leaks, 1e6) == pytest.approx(1e-3, abs=2e-5)


def test_gate_offset_sign_of_the_leakage():
    # a gate current out of the gate node would put the settled level 4 mV under the gates
    time, v, gates, bias, leaks = gate_runs((0.0, 0.0))
    assert gate_offset(time, v, gates, bias, [-leak for leak in leaks], 2e6) == pytest.approx(4e-3, abs=2e-5)


def test_gate_offset_needs_each_gate_and_a_feed():
    time, v, gates, bias, leaks = gate_runs((0.0, 0.0))
    with pytest.raises(MeasurementError):
        gate_offset(time, v, gates, bias, leaks[:1], 2e6)
    with pytest.raises(MeasurementError):
        gate_offset(time, v, [], bias, [], 2e6)
    with pytest.raises(MeasurementError):
        gate_offset(time, v, gates, bias, leaks, 0.0)


# source node

def test_impedance_between_points():
    assert impedance_at([4e9, 5e9, 6e9], [40.0, 80.0, 60.0], 4.25e9) == pytest.approx(50.0)
    assert impedance_at([4e9, 5e9, 6e9], [40.0, 80.0, 60.0], 5.5e9) == pytest.approx(70.0)


@pytest.mark.parametrize("frequencies, magnitudes, at", [
    ([4e9, 5e9], [40.0, 80.0], 6e9),
    ([5e9, 4e9], [40.0, 80.0], 4.5e9),
    ([4e9], [40.0], 4e9),
    ([4e9, 5e9, 6e9], [40.0, 80.0], 4.5e9),
])
def test_impedance_outside_or_garbled_fails(frequencies, magnitudes, at):
    with pytest.raises(MeasurementError):
        impedance_at(frequencies, magnitudes, at)
