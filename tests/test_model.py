import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mystank import search
from mystank.model import (BOLTZMANN, AdmittanceTable, FrequencyTable, Model, ModelError, ThirdHarmonic, admittance,
                           calibrate, calibration_targets, conjugate_response, cycle_mean, fm_noise, fundamental, land,
                           leeson, power_sum_db, resonance, solve_amplitude, third_harmonic_balance)

ROOT = Path(__file__).resolve().parents[1]


# resonance

def test_resonance_of_a_lossless_tank():
    # 4 nH with 1 pF is 2.5165 GHz
    assert resonance(4e-9, 0.0, 1e-12) == pytest.approx(2.516461e9, rel=1e-6)


def test_resonance_with_series_resistance_zeroes_the_susceptance():
    inductance, resistance, capacitance = 4e-9, 6.13, 1.1e-12
    omega = 2 * math.pi * resonance(inductance, resistance, capacitance)
    susceptance = (1 / (resistance + 1j * omega * inductance)).imag + omega * capacitance
    assert abs(susceptance) < 1e-9 * omega * capacitance
    # the resistance pulls the frequency down, by about 0.56% here
    shift = 1 - resonance(inductance, resistance, capacitance) / resonance(inductance, 0.0, capacitance)
    assert shift == pytest.approx(0.5 * resistance ** 2 * capacitance / inductance, rel=0.02)


@pytest.mark.parametrize("inductance, resistance, capacitance", [
    (0.0, 1.0, 1e-12), (4e-9, 1.0, 0.0), (4e-9, -1.0, 1e-12), (4e-9, 1e3, 1e-12), (float("nan"), 1.0, 1e-12)])
def test_resonance_rejects_a_tank_that_cannot_ring(inductance, resistance, capacitance):
    with pytest.raises(ModelError):
        resonance(inductance, resistance, capacitance)


# fundamental

def uneven_time(frequency, cycles, points=3000, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.cumsum(steps) / steps.sum() * cycles / frequency


def test_fundamental_of_a_known_phasor_among_harmonics():
    frequency = 2.4e9
    time = uneven_time(frequency, 7)
    omega = 2 * np.pi * frequency
    signal = 0.3 + 0.7 * np.cos(omega * time + 0.4) + 0.1 * np.cos(3 * omega * time - 1.0)
    phasor = fundamental(time, signal, frequency, 5)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)
    assert abs(fundamental(time, signal, 3 * frequency, 15)) == pytest.approx(0.1, rel=1e-2)


def test_admittance_of_a_known_conductance_and_capacitance():
    frequency, amplitude = 2.44e9, 1.2
    conductance, capacitance = -4e-3, 500e-15
    omega = 2 * np.pi * frequency
    time = uneven_time(frequency, 6)
    voltage = amplitude * np.cos(omega * time)
    current = amplitude * (conductance * np.cos(omega * time) - omega * capacitance * np.sin(omega * time))
    value = admittance(time, voltage, current, frequency, 5)
    assert value.real == pytest.approx(conductance, rel=1e-3)
    assert value.imag / omega == pytest.approx(capacitance, rel=1e-3)


def test_fundamental_rejects_a_short_or_garbled_waveform():
    frequency = 2.4e9
    time = uneven_time(frequency, 3)
    signal = np.cos(2 * np.pi * frequency * time)
    with pytest.raises(ModelError):
        fundamental(time, signal, frequency, 5)
    with pytest.raises(ModelError):
        fundamental(time, signal[:-1], frequency, 2)
    broken = signal.copy()
    broken[10] = np.nan
    with pytest.raises(ModelError):
        fundamental(time, broken, frequency, 2)
    with pytest.raises(ModelError):
        fundamental(time[::-1], signal, frequency, 2)
    with pytest.raises(ModelError):
        admittance(time, np.zeros_like(signal), signal, frequency, 2)


# amplitude

def test_amplitude_where_a_made_up_conductance_meets_the_loss():
    # -g(A) = 6 mS / (1 + A^2) meets 1.5 mS at A = sqrt(3)
    negative = lambda a: 6e-3 / (1 + a ** 2)
    loss = lambda a: 1.5e-3
    assert solve_amplitude(np.linspace(0.1, 2.5, 9), negative, loss) == pytest.approx(math.sqrt(3), rel=1e-5)


def test_amplitude_solve_fails_for_a_dead_or_unbounded_core():
    with pytest.raises(ModelError, match="does not start"):
        solve_amplitude([0.1, 1, 2], lambda a: 1e-3, lambda a: 2e-3)
    with pytest.raises(ModelError, match="top of its table"):
        solve_amplitude([0.1, 1, 2], lambda a: 3e-3, lambda a: 2e-3)
    with pytest.raises(ModelError):
        solve_amplitude([0.1], lambda a: 3e-3, lambda a: 2e-3)


def test_conjugate_response_recovers_both_terms():
    gain, mirror = 2e-3 - 1e-3j, 0.5e-3 + 0.2e-3j
    changes = [0.1, 0.05 + 0.1j]
    responses = [gain * change + mirror * np.conj(change) for change in changes]
    assert conjugate_response(changes, responses) == pytest.approx((gain, mirror), rel=1e-9)
    with pytest.raises(ModelError):
        conjugate_response([0.1, 0.2], responses)
    with pytest.raises(ModelError):
        conjugate_response([0.1], responses[:1])


def test_third_harmonic_balance_known_answer():
    # a core that is a current source beside its own admittance gives V3 = -I3 / (Y_own + Y_rest)
    current, own, rest = 3e-3 + 1e-3j, 7e-3 + 30e-3j, 20e-3j
    voltage, change = third_harmonic_balance(current, 0, (own, 0), rest)
    assert voltage == pytest.approx(-current / (own + rest), rel=1e-9)
    assert change == voltage

    # with a mirror term, and from a drive that already carried a third harmonic, the currents still balance
    drive, mirror = 0.02 - 0.01j, 1e-3 - 2e-3j
    voltage, change = third_harmonic_balance(current, drive, (own, mirror), rest)
    assert voltage == pytest.approx(drive + change, rel=1e-12)
    assert abs(current + own * change + mirror * np.conj(change) + rest * voltage) < 1e-15


# tables

def test_admittance_table_interpolates_and_rejects_garbled_input():
    rows = np.array([2.0e9, 2.5e9, 3.0e9])
    amplitudes = np.array([[0.2, 0.8, 1.4, 2.0]] * 3) + np.array([[0.0], [0.01], [0.02]])
    values = (1e-3 - 1e-3 * amplitudes) + 1j * 1e-3 * rows[:, None] / 2.5e9
    table = AdmittanceTable(rows, amplitudes, values)
    assert table(2.25e9, 1.0).real == pytest.approx(0.0, abs=1e-9)
    assert table(2.25e9, 1.0).imag == pytest.approx(0.9e-3, rel=1e-9)
    with pytest.raises(ModelError):
        AdmittanceTable(rows, amplitudes[:2], values[:2])
    with pytest.raises(ModelError):
        AdmittanceTable(rows[::-1], amplitudes, values)
    broken = values.copy()
    broken[1, 2] = np.nan
    with pytest.raises(ModelError):
        AdmittanceTable(rows, amplitudes, broken)


def linear_model(inductance=4e-9, resistance=0.0, core_capacitance=500e-15, slope=100e-15):
    """Tank with a core whose capacitance is fixed and a varactor linear in vtune."""
    frequencies = np.array([2.0e9, 3.0e9])
    core_amplitudes = np.array([[0.1, 1.0, 2.5]] * 2)
    core = AdmittanceTable(frequencies, core_amplitudes,
                           (-4e-3 + 2e-3 * core_amplitudes) + 1j * 2 * np.pi * frequencies[:, None] * core_capacitance)
    tunes = np.linspace(0, 1.2, 4)
    varactor_amplitudes = np.array([[0.1, 1.0, 2.5]] * 4)
    omega = 2 * np.pi * 2.44e9
    varactor = AdmittanceTable(tunes, varactor_amplitudes,
                               1e-5 + 1j * omega * (200e-15 + slope * tunes[:, None]) + 0 * varactor_amplitudes,
                               smooth_rows=True)
    grid = np.linspace(1.5e9, 3.5e9, 5)
    bits = [FrequencyTable(grid, 1j * 2 * np.pi * grid * 60e-15 * 2 ** bit) for bit in range(3)]
    fixed = FrequencyTable(grid, 1j * 2 * np.pi * grid * 50e-15)
    inductor = FrequencyTable(grid, resistance + 1j * 2 * np.pi * grid * inductance)
    return Model(core, varactor, 2.44e9, bits, fixed, inductor)


def test_model_frequency_is_the_tank_resonance():
    model = linear_model(resistance=6.0)
    capacitance = 500e-15 + 50e-15 + 5 * 60e-15 + 200e-15 + 100e-15 * 0.6
    frequency, amplitude, total = model.operating_point(5, 0.6)
    assert total == pytest.approx(capacitance, rel=1e-9)
    assert frequency == pytest.approx(resonance(4e-9, 6.0, capacitance), rel=1e-9)
    assert 0.1 < amplitude < 2.5


def test_model_frequency_falls_with_code_and_vtune():
    model = linear_model()
    assert model.frequency(0, 0.6) > model.frequency(1, 0.6) > model.frequency(7, 0.6)
    assert model.frequency(3, 0.2) > model.frequency(3, 1.0)
    assert model.tuning_slope(3, 0.6) < 0
    with pytest.raises(ModelError):
        model.frequency(8, 0.6)


def test_tuning_slope_known_answer():
    # with C linear in vtune, df/dv = -f dC/dv / 2C
    for slope in (100e-15, 200e-15):
        model = linear_model(slope=slope)
        frequency, _, capacitance = model.operating_point(3, 0.6)
        assert model.tuning_slope(3, 0.6) == pytest.approx(-frequency * slope / (2 * capacitance), rel=1e-3)
    # at the range's end the difference is one-sided and stays inside
    assert model.tuning_slope(3, 1.2) == pytest.approx(model.tuning_slope(3, 1.19), rel=1e-2)


def constant_table(value):
    return AdmittanceTable([2.0e9, 3.0e9], [[0.1, 2.5]] * 2, [[value] * 2] * 2)


def test_model_takes_the_third_harmonic_into_the_core():
    plain = linear_model()
    current, own, gain = 3e-3, 30e-3j, 10e-3
    third = ThirdHarmonic(constant_table(0), constant_table(current), (constant_table(gain), constant_table(0)),
                          (constant_table(own), constant_table(0)))
    model = Model(plain.core, plain.varactor, 2.44e9, plain.bits, plain.fixed, plain.inductor, third)
    frequency, amplitude, capacitance = model.operating_point(3, 0.6)
    change = gain * -current / (own + model.rest(3, 0.6, frequency, amplitude))
    added = change.imag / (2 * math.pi * frequency)
    assert added > 1e-15
    assert capacitance - plain.capacitance(3, 0.6, frequency, amplitude) == pytest.approx(added, rel=1e-9)
    assert model.harmonic_shift(3, 0.6, frequency, amplitude, capacitance) == pytest.approx(added / (2 * capacitance))
    assert plain.harmonic_shift(3, 0.6, frequency, amplitude, capacitance) == 0


def test_model_takes_the_core_runs_at_other_vtune():
    # the core's capacitance moves with vtune by the plain core run's change from its own vtune
    plain = linear_model()
    omega = 2 * np.pi * 2.44e9
    tunes = np.array([0.0, 0.6, 1.2])
    extra = np.array([30e-15, 0.0, -10e-15])
    tuned = AdmittanceTable(tunes, [[0.1, 2.5]] * 3, 1j * omega * (500e-15 + extra[:, None]) + np.zeros((3, 2)))
    model = Model(plain.core, plain.varactor, 2.44e9, plain.bits, plain.fixed, plain.inductor, None,
                  (tuned, 0.6, 2.44e9))
    for tune, added in ((0.0, 30e-15), (0.3, 15e-15), (0.6, 0.0), (1.2, -10e-15)):
        frequency, amplitude, capacitance = model.operating_point(3, tune)
        assert capacitance - plain.capacitance(3, tune, frequency, amplitude) == pytest.approx(added, abs=1e-18)
    assert model.frequency(3, 0.6) == pytest.approx(plain.frequency(3, 0.6), rel=1e-12)
    assert model.frequency(3, 0.0) < plain.frequency(3, 0.0)
    # the wrong sign of the change, taken from the core's own vtune, would raise the frequency
    assert model.frequency(3, 1.2) > plain.frequency(3, 1.2)


def test_model_rejects_a_wrong_number_of_bits():
    model = linear_model()
    with pytest.raises(ModelError):
        Model(model.core, model.varactor, 2.44e9, model.bits[:2], model.fixed, model.inductor)


# calibration

STEP_HZ, SLOPE_HZ_PER_V = 65e6, 160e6


def straight_bands(code, vtune):
    return 2.6e9 - STEP_HZ * code - SLOPE_HZ_PER_V * (vtune - 0.6)


def test_land_solves_and_reports_targets_out_of_reach():
    assert land(lambda v: straight_bands(3, v), straight_bands(3, 0.45))[0] == pytest.approx(0.45, abs=1e-5)
    assert land(lambda v: straight_bands(3, v), 3e9) == (0.0, False)
    assert land(lambda v: straight_bands(3, v), 2e9) == (1.2, False)
    with pytest.raises(ModelError):
        land(lambda v: 2.4e9 + 1e8 * v, 2.45e9)


def test_calibration_takes_the_worse_code_of_a_tie():
    # 2.375 GHz counts 475, which codes 3 (481 or 482) and 4 (468 or 469) can both win
    tie = 2.375e9
    codes = search.possible_codes([straight_bands(code, 0.6) for code in range(8)], search.target_count(tie))
    assert codes == {3, 4}
    code3 = 0.6 + (straight_bands(3, 0.6) - tie) / SLOPE_HZ_PER_V
    code4 = 0.6 - (tie - straight_bands(4, 0.6)) / SLOPE_HZ_PER_V
    assert code4 < 0.5 < code3
    for targets in ([tie, straight_bands(3, 0.55)], [straight_bands(3, 0.55), tie]):
        lowest, highest, unreachable, choices = calibrate(straight_bands, targets)
        assert lowest == pytest.approx(code4, abs=1e-4)
        assert highest == pytest.approx(code3, abs=1e-4)
        assert unreachable == 0
        assert [3, 4] in choices


def test_calibration_counts_targets_out_of_reach_and_still_gives_numbers():
    # a varactor that hardly tunes leaves targets between the codes unreachable
    flat = lambda code, vtune: 2.6e9 - STEP_HZ * code - 1e6 * vtune
    lowest, highest, unreachable, _ = calibrate(flat, calibration_targets())
    assert lowest == 0.0 and highest == 1.2
    assert 0 < unreachable <= len(calibration_targets())


def test_calibration_targets_span_the_band():
    targets = calibration_targets()
    assert len(targets) == 168
    assert targets[0] == 2.400e9 and targets[-1] == pytest.approx(2.4835e9)


# phase noise

def test_leeson_matches_the_textbook_form():
    temperature, conductance, factor, capacitance, amplitude = 300.0, 1.7e-3, 3.0, 1.1e-12, 1.3
    frequency, offset = 2.44e9, 1e6
    noise = factor * 4 * BOLTZMANN * temperature * conductance
    power = conductance * amplitude ** 2 / 2
    quality = 2 * math.pi * frequency * capacitance / conductance
    textbook = 10 * math.log10(2 * factor * BOLTZMANN * temperature / power * (frequency / (2 * quality * offset)) ** 2)
    assert leeson(noise, amplitude, capacitance, offset) == pytest.approx(textbook, abs=1e-9)
    # twice the amplitude is 6 dB less
    assert leeson(noise, 2 * amplitude, capacitance, offset) == pytest.approx(textbook - 6.0206, abs=1e-3)


def test_fm_noise_known_answer():
    # 100 MHz/V with 4 nV/rtHz at 1 MHz: 1e16 * 1.6e-17 / 2e12 = 8e-14
    assert fm_noise(100e6, (4e-9) ** 2, 1e6) == pytest.approx(10 * math.log10(8e-14), abs=1e-9)
    assert fm_noise(-100e6, (4e-9) ** 2, 1e6) == pytest.approx(10 * math.log10(8e-14), abs=1e-9)
    with pytest.raises(ModelError):
        fm_noise(0.0, 1e-17, 1e6)
    with pytest.raises(ModelError):
        leeson(0.0, 1.0, 1e-12, 1e6)


def test_power_sum():
    assert power_sum_db([-120.0, -120.0]) == pytest.approx(-116.9897, abs=1e-4)
    assert power_sum_db([-120.0, -math.inf]) == pytest.approx(-120.0)


# bench

def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_cycle_mean_of_a_known_offset():
    frequency = 2.4e9
    time = uneven_time(frequency, 6)
    signal = 0.62 + 0.13 * np.cos(4 * np.pi * frequency * time + 1.1)
    assert cycle_mean(time, signal, frequency, 5) == pytest.approx(0.62, abs=1e-4)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def write_core_run(path, frequency, amplitude, level, second, angle):
    omega = 2 * np.pi * frequency
    time = np.linspace(0, 6 / frequency, 1501)
    voltage = amplitude * np.cos(omega * time + 0.3)
    common = level + second * np.cos(2 * omega * time + 0.6 + angle)
    rows = [f"{t:.9e} {v:.9e} 0 {c:.9e}" for t, v, c in zip(time, voltage, common)]
    path.write_text("time vdiff icore vcm\n" + "\n".join(rows) + "\n")


def test_common_mode_for_the_varactor_drive(tmp_path):
    # a second harmonic at +40 degrees from twice the fundamental's phase is SIN phase -50 beside sin(w t)
    bench = load_bench()
    row = int(np.argmin(np.abs(np.array(bench.CORE_FREQUENCIES) - bench.VARACTOR_FREQUENCY)))
    for column, amplitude in enumerate(bench.CORE_AMPLITUDES):
        write_core_run(tmp_path / f"core_f{row}_a{column}.txt", bench.CORE_FREQUENCIES[row], amplitude,
                       0.7 - 0.05 * amplitude, 0.06 * amplitude, math.radians(40))
    level, seconds, phases = bench.common_mode(tmp_path, "core_cm_op_v = 0.74\n")
    inside = (np.array(bench.VARACTOR_AMPLITUDES) >= min(bench.CORE_AMPLITUDES)) & \
        (np.array(bench.VARACTOR_AMPLITUDES) <= max(bench.CORE_AMPLITUDES))
    expected = np.array(bench.VARACTOR_AMPLITUDES)[inside]
    # the settled gates take no dc step from the tank, so the drive carries the operating point only
    assert level == 0.74
    assert len(seconds) == len(phases) == len(bench.VARACTOR_AMPLITUDES)
    assert seconds[inside] == pytest.approx(0.06 * expected, rel=1e-2)
    assert phases == pytest.approx(-50.0, abs=0.5)


def test_common_mode_follows_the_core_runs_at_each_vtune(tmp_path):
    # a second harmonic growing with vtune, at +40 degrees (SIN phase -50, written as 310)
    bench = load_bench()
    row = int(np.argmin(np.abs(np.array(bench.CORE_FREQUENCIES) - bench.VARACTOR_FREQUENCY)))
    for tune in bench.CORE_TUNES:
        for column, amplitude in enumerate(bench.CORE_AMPLITUDES):
            write_core_run(tmp_path / f"{bench.tune_name(tune)}_f{row}_a{column}.txt", bench.CORE_FREQUENCIES[row],
                           amplitude, 0.7, 0.01 + 0.02 * tune, math.radians(40))
    seconds, phases = bench.tuned_common_mode(tmp_path)
    assert seconds.shape == phases.shape == (len(bench.VARACTOR_AMPLITUDES), len(bench.VARACTOR_TUNES))
    for column in range(len(bench.VARACTOR_AMPLITUDES)):
        assert seconds[column] == pytest.approx(0.01 + 0.02 * np.array(bench.VARACTOR_TUNES), rel=1e-2)
    assert phases == pytest.approx(310.0, abs=0.5)
    # a missing run at one vtune fails
    (tmp_path / f"{bench.tune_name(bench.CORE_TUNES[0])}_f{row}_a0.txt").unlink()
    with pytest.raises(bench.SimulationError):
        bench.tuned_common_mode(tmp_path)


def test_common_mode_needs_every_core_run(tmp_path):
    bench = load_bench()
    with pytest.raises(bench.SimulationError):
        bench.common_mode(tmp_path, "core_cm_op_v = 0.74\n")


def test_core_probes_are_a_plain_run_and_two_phases():
    bench = load_bench()
    assert bench.CORE_PROBES["core"] == (0, 0)
    (first, first_phase), (second, second_phase) = [value for name, value in bench.CORE_PROBES.items()
                                                    if name != "core"]
    assert first == second > 0
    assert abs(first_phase - second_phase) == 90


def test_varactor_table_keeps_the_slope_points_and_the_c_v():
    bench = load_bench()
    tunes = np.array(bench.VARACTOR_TUNES)
    assert np.all(np.diff(tunes) > 0)
    assert tunes[0] == pytest.approx(0.0) and tunes[-1] == pytest.approx(1.2)
    # a node's pchip slope comes from its two secants, so each slope point keeps neighbours 0.1 V away
    for tune in (*bench.SLOPE_TUNES, *bench.WINDOW_TUNES, bench.SEARCH_TUNE):
        for neighbour in (tune - 0.1, tune, tune + 0.1):
            assert np.any(np.isclose(tunes, neighbour)), neighbour
    # every c-v point in exactly one deck, at least two a deck, one deck an amplitude
    rows = [row for part in bench.CV_ROWS for row in part]
    assert sorted(rows) == list(range(len(bench.CV_TUNES)))
    assert all(len(part) >= 2 for part in bench.CV_ROWS)
    assert len(bench.CV_ROWS) == len(bench.VARACTOR_AMPLITUDES)
