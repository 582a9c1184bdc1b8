"""Phase noise printed here is an estimate: ngspice has no periodic noise analysis, so the .noise of
the tank and the cross pairs at the operating point goes into Leeson's relation, with the FM noise
of the tuning path added through df/dvtune."""

import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mystank import measure, runs, search
from mystank.runs import SimulationError, printed, run_deck, setting, spice_list, write_spiceinit
from mystank.model import (BOLTZMANN, CELSIUS_ZERO, SEARCH_TUNE, TUNE_RANGE, AdmittanceTable,
                           FrequencyTable, Model, ModelError, ThirdHarmonic, admittance, array_bits, calibrate,
                           calibration_targets, conjugate_response, fm_noise, fundamental, land, leeson,
                           power_sum_db)

TEMPLATES = ROOT / "benches" / "model"
PARALLEL = 6
# two codes a deck, so that a deck still carries its gates' settling from one run to the next
TRANSIENT_CODES = ((0, 1), (2, 3), (4, 5), (6, 7))

# drive tables
CORE_FREQUENCIES = (2.05e9, 2.45e9, 2.85e9)
CORE_AMPLITUDES = (0.2, 0.5, 0.8, 1.1, 1.4, 1.7, 2.0)
CORE_SETTLE, CORE_CYCLES = 1.5e-9, 3
# each core run again with a third harmonic probe (V differential) at two phases against sin(3 w t)
THIRD_PROBE = 0.1
CORE_PROBES = {"core": (0, 0), "third_sine": (THIRD_PROBE, 0), "third_cosine": (THIRD_PROBE, 90)}
# The varactor's common-mode current at twice the carrier returns through the well's capacitor and
# moves the pairs' admittance with vtune, so the plain core run is repeated at these vtune on the row
# nearest the carrier. The full set runs at the search point.
CORE_TUNES = (0.0, 0.3, 0.6, 0.9, 1.2)
VARACTOR_FREQUENCY = 2.44e9
# Each point where the window and df/dvtune are read (0.2, 0.6 and 1.0 V) keeps both neighbours
# 0.1 V away, because PCHIP takes a node's slope from its two secants. Between them 0.2 V will do.
VARACTOR_TUNES = (0.0, 0.1, 0.2, 0.3, 0.5, 0.6, 0.7, 0.9, 1.0, 1.1, 1.2)
VARACTOR_AMPLITUDES = (0.8, 1.2, 1.6, 2.0)
VARACTOR_CYCLES = 2
# small-signal c-v for the midpoint, an ac run a point
CV_TUNES = tuple(round(0.1 * step, 2) for step in range(13))
# c-v rows of each varactor deck, one deck an amplitude, at least two rows, since a single value
# composes a scalar
CV_ROWS = (range(0, 4), range(4, 7), range(7, 10), range(10, 13))
AC_POINTS, AC_FIRST, AC_LAST = 21, 1.9e9, 3.1e9

# comparison runs, one per code, vtune 0.2, 0.6 and 1.0 V in turn through 10 ohm
COMPARISON_TUNES = (0.2, 0.6, 1.0)
COMPARISON_CYCLES = 5
COMPARISON_PIN = "rtune tune_src vtune 10"
# and through 1 kohm with a loop filter's shunt capacitor at the pin, as a synthesizer drives it
FILTER_CODES = (0, 4, 7)
FILTER_TUNE = 0.6
FILTER_PIN = "rtune tune_src vtune 1k\ncfilter vtune 0 10p"

# calibration and noise
WINDOW_TUNES = (0.2, 1.0)
SLOPE_TUNES = (0.2, 0.6, 1.0)
CARRIER_HZ = 2.44e9
OFFSET_HZ = 1e6
NOISE_RATIO_LIMITS = (0.8, 1.25)
GATE_BIAS_FLOOR_V = 1e-3

# gate settling of the comparison runs and the varactor drive
TRANSIENT_TIMING = {"first": 3.5e-9, "stop": 40e-9, "step": "2p", "final_cycles": COMPARISON_CYCLES}
# Through 1 kohm the pin's capacitors hold the charge that the start takes from the well for tens of
# nanoseconds, so these runs wait for vtune.
FILTER_TIMING = {**TRANSIENT_TIMING, "stop": 150e-9, "check": 2.4e-9, "tune_tolerance": 1e-3}
VARACTOR_TIMING = {"first": 2e-9, "stop": 40e-9, "step": "$&step", "final_cycles": VARACTOR_CYCLES}


# tables from the runs

def driven_table(folder, pattern, rows, columns, frequency_of_row, cycles, file_columns):
    """Amplitude and admittance of each driven run, a row per outer variable."""
    amplitudes, values = [], []
    for row in range(rows):
        row_amplitudes, row_values = [], []
        for column in range(columns):
            table = read_columns(folder / pattern.format(row=row, column=column), file_columns)
            time_s, voltage, current = table[:, 0], table[:, 1], table[:, 2]
            frequency = frequency_of_row(row)
            row_amplitudes.append(abs(fundamental(time_s, voltage, frequency, cycles)))
            row_values.append(admittance(time_s, voltage, current, frequency, cycles))
        amplitudes.append(row_amplitudes)
        values.append(row_values)
    return np.array(amplitudes), np.array(values)


def core_phasors(folder, name, rows=None):
    """Amplitude, fundamental admittance, and third harmonic voltage and current against the
    fundamental's phase, of each core run of one name, a row per frequency (or per given row)."""
    rows = range(len(CORE_FREQUENCIES)) if rows is None else rows
    shape = (len(rows), len(CORE_AMPLITUDES))
    amplitudes = np.zeros(shape)
    values, voltages, currents = (np.zeros(shape, dtype=complex) for _ in range(3))
    for index, row in enumerate(rows):
        frequency = CORE_FREQUENCIES[row]
        for column in range(shape[1]):
            table = read_columns(folder / f"{name}_f{row}_a{column}.txt", 4)
            time_s, voltage, current = table[:, 0], table[:, 1], table[:, 2]
            phasor = fundamental(time_s, voltage, frequency, CORE_CYCLES)
            turn = np.exp(-3j * np.angle(phasor))
            amplitudes[index, column] = abs(phasor)
            values[index, column] = fundamental(time_s, current, frequency, CORE_CYCLES) / phasor
            voltages[index, column] = fundamental(time_s, voltage, 3 * frequency, 3 * CORE_CYCLES) * turn
            currents[index, column] = fundamental(time_s, current, 3 * frequency, 3 * CORE_CYCLES) * turn
    return amplitudes, values, voltages, currents


def third_harmonic(folder, amplitudes, values, voltages, currents):
    """The core's third harmonic under the sine drive and the response to it that the two probes give."""
    probes = [core_phasors(folder, name)[1:] for name in CORE_PROBES if name != "core"]
    responses = np.zeros((4, *values.shape), dtype=complex)
    for row, column in np.ndindex(values.shape):
        point = (row, column)
        changes = [voltage[point] - voltages[point] for _, voltage, _ in probes]
        admittances = conjugate_response(changes, [value[point] - values[point] for value, _, _ in probes])
        third_currents = conjugate_response(changes, [current[point] - currents[point] for _, _, current in probes])
        responses[(slice(None), *point)] = (*admittances, *third_currents)
    gain, mirror, current_gain, current_mirror = (AdmittanceTable(CORE_FREQUENCIES, amplitudes, response)
                                                  for response in responses)
    return ThirdHarmonic(AdmittanceTable(CORE_FREQUENCIES, amplitudes, voltages),
                         AdmittanceTable(CORE_FREQUENCIES, amplitudes, currents),
                         (gain, mirror), (current_gain, current_mirror))


def nearest_core_row():
    return int(np.argmin(np.abs(np.array(CORE_FREQUENCIES) - VARACTOR_FREQUENCY)))


def tune_name(tune):
    """Name of the plain core runs at one vtune, the full set's at the search point."""
    return "core" if math.isclose(tune, SEARCH_TUNE) else f"tune{round(tune * 1000)}"


def common_mode(folder, core_log):
    """Tank common mode of the core run nearest the carrier: its operating point, and per varactor
    amplitude its second harmonic and the phase as ngspice's SIN takes it beside a sine drive."""
    second = second_harmonics(folder, "core")
    # the drive is sin(w t), a cosine at -90 degrees, so its second harmonic sits at -180 degrees
    phases = np.degrees(np.angle(second)) - 90
    return printed(core_log, "core_cm_op_v", f"core_{nearest_core_row()}.sp"), np.abs(second), phases


def tuned_common_mode(folder):
    """Second harmonic of the tank's common mode and its SIN phase at each varactor vtune, linear
    between the core's vtune, a row per varactor amplitude."""
    table = np.array([second_harmonics(folder, tune_name(tune)) for tune in CORE_TUNES])
    seconds = np.array([[complex(np.interp(tune, CORE_TUNES, table[:, column].real),
                                 np.interp(tune, CORE_TUNES, table[:, column].imag)) for tune in VARACTOR_TUNES]
                        for column in range(len(VARACTOR_AMPLITUDES))])
    # phases in 0 to 360 degrees, since compose reads a minus sign between numbers as a subtraction
    return np.abs(seconds), np.mod(np.degrees(np.angle(seconds)) - 90, 360)


def second_harmonics(folder, name):
    """Second harmonic of the tank's common mode against twice the fundamental's phase, in the core
    runs of one name nearest the carrier, per varactor amplitude."""
    row = nearest_core_row()
    frequency = CORE_FREQUENCIES[row]
    amplitudes, seconds = [], []
    for column in range(len(CORE_AMPLITUDES)):
        table = read_columns(folder / f"{name}_f{row}_a{column}.txt", 4)
        time_s, voltage, common = table[:, 0], table[:, 1], table[:, 3]
        phasor = fundamental(time_s, voltage, frequency, CORE_CYCLES)
        amplitudes.append(abs(phasor))
        # second harmonic relative to the fundamental's phase
        seconds.append(fundamental(time_s, common, 2 * frequency, 2 * CORE_CYCLES) * np.exp(-2j * np.angle(phasor)))
    order = np.argsort(amplitudes)
    amplitudes, seconds = (np.array(values)[order] for values in (amplitudes, seconds))
    return np.array([complex(np.interp(a, amplitudes, seconds.real), np.interp(a, amplitudes, seconds.imag))
                     for a in VARACTOR_AMPLITUDES])


def read_columns(path, columns):
    try:
        return measure.read_table(path, columns)
    except measure.MeasurementError as error:
        raise SimulationError(str(error)) from None


def cv_midpoint(tunes, capacitance):
    half = (capacitance[0] + capacitance[-1]) / 2
    for index in range(1, len(tunes)):
        low, high = capacitance[index - 1], capacitance[index]
        if (low - half) * (high - half) <= 0 and high != low:
            return tunes[index - 1] + (tunes[index] - tunes[index - 1]) * (half - low) / (high - low)
    raise SimulationError("the varactor's C-V has no midpoint between 0 and 1.2 V")


# figures

def show(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def write_deck(folder, template, name, tokens):
    return runs.write_deck(folder, TEMPLATES / template, name, tokens)


def main():
    started = time.monotonic()
    folder, header, netlist = runs.corner_files()
    temperature = float(setting("SIGNOFF_TEMP")) + CELSIUS_ZERO
    write_spiceinit(folder, header)
    common = runs.deck_files(header, netlist)

    # decks
    core_tokens = {**common, "AMPLITUDES": spice_list(CORE_AMPLITUDES), "SETTLE": CORE_SETTLE, "CYCLES": CORE_CYCLES}
    core_decks = {name: [write_deck(folder, "core.sp", f"{name}_{row}.sp", {
        **core_tokens, "FREQUENCY": frequency, "ROW": row, "TUNE": SEARCH_TUNE, "NAME": name, "PROBE": probe,
        "PROBE_PHASE": phase}) for row, frequency in enumerate(CORE_FREQUENCIES)]
        for name, (probe, phase) in CORE_PROBES.items()}
    carrier_row = nearest_core_row()
    tune_decks = [write_deck(folder, "core.sp", f"{tune_name(tune)}_{carrier_row}.sp", {
        **core_tokens, "FREQUENCY": CORE_FREQUENCIES[carrier_row], "ROW": carrier_row, "TUNE": tune,
        "NAME": tune_name(tune), "PROBE": 0, "PROBE_PHASE": 0}) for tune in CORE_TUNES if tune_name(tune) != "core"]
    blocks_deck = write_deck(folder, "blocks.sp", "blocks.sp", {
        **common, "POINTS": AC_POINTS, "FIRST": AC_FIRST, "LAST": AC_LAST})
    comparison = {code: COMPARISON_TUNES[code % len(COMPARISON_TUNES)] for code in range(8)}
    transient_gates = runs.settle_tokens(netlist, "xvco.xvar", "xvco.tankp", "xvco.tankn", **TRANSIENT_TIMING)
    transient_decks = []
    for part, codes in enumerate(TRANSIENT_CODES):
        transient_decks.append(write_deck(folder, "transient.sp", f"transient_{part}.sp", {
            **common, "CODES": spice_list(codes), "TUNES": spice_list(comparison[code] for code in codes),
            "TUNE_PIN": COMPARISON_PIN, "OUT": "transient", **transient_gates}))
    filter_gates = runs.settle_tokens(netlist, "xvco.xvar", "xvco.tankp", "xvco.tankn", save="vtune tune_src",
                                       **FILTER_TIMING)
    filter_deck = write_deck(folder, "transient.sp", "transient_filter.sp", {
        **common, "CODES": spice_list(FILTER_CODES), "TUNES": spice_list(FILTER_TUNE for _ in FILTER_CODES),
        "TUNE_PIN": FILTER_PIN, "OUT": "filter", **filter_gates})

    # The varactor decks wait for the common mode of the core decks nearest the carrier at every
    # vtune, so those go first. The others fill the free slots, with the probe decks queued behind
    # the varactor decks because those take longest. The noise deck waits for the fit.
    logs = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        carrier_run = pool.submit(run_deck, folder, core_decks["core"][carrier_row])
        tune_runs = [pool.submit(run_deck, folder, deck) for deck in tune_decks]
        filter_run = pool.submit(run_deck, folder, filter_deck)
        core_runs = [pool.submit(run_deck, folder, deck) for row, deck in enumerate(core_decks["core"])
                     if row != carrier_row]
        blocks_run = pool.submit(run_deck, folder, blocks_deck)
        transient_runs = [pool.submit(run_deck, folder, deck) for deck in transient_decks]
        level, _, _ = common_mode(folder, carrier_run.result())
        for run in tune_runs:
            run.result()
        seconds, phases = tuned_common_mode(folder)
        varactor_tokens = {
            **common, "FREQUENCY": VARACTOR_FREQUENCY, "CM_OP": f"{level:.6g}", "TUNES": spice_list(VARACTOR_TUNES),
            **runs.settle_tokens(netlist, "xdut", "tankp", "tankn", save="vdrivep#branch", **VARACTOR_TIMING)}
        # largest swing first, since its deck takes longest
        varactor_runs = []
        for column, (amplitude, rows) in reversed(list(enumerate(zip(VARACTOR_AMPLITUDES, CV_ROWS, strict=True)))):
            deck = write_deck(folder, "varactor.sp", f"varactor_{column}.sp", {
                **varactor_tokens, "AMPLITUDE": amplitude, "COLUMN": column, "CM_SECONDS": spice_list(seconds[column]),
                "CM_PHASES": spice_list(phases[column]), "AC_TUNES": spice_list(CV_TUNES[row] for row in rows),
                "AC_ROW": rows[0]})
            varactor_runs.append(pool.submit(run_deck, folder, deck))
        core_runs += [pool.submit(run_deck, folder, deck) for name, decks in core_decks.items() if name != "core"
                      for deck in decks]
        try:
            for run in (*core_runs, *varactor_runs):
                run.result()
            logs["blocks"] = blocks_run.result()
            model, cv_mid = fit(folder, logs)
            show("cv_mid_v", cv_mid, 4)

            # curves for the datasheet
            tunes = np.linspace(*TUNE_RANGE, 25)
            curves = [[tune] + [model.frequency(code, tune) for code in range(8)] for tune in tunes]
            np.savetxt(folder / "model_curves.txt", curves, fmt="%.9g", comments="",
                       header="vtune " + " ".join(f"f_code{code}" for code in range(8)))
            amplitudes = [[tune] + [model.operating_point(code, tune)[1] for code in range(8)] for tune in tunes]
            np.savetxt(folder / "model_amplitudes.txt", amplitudes, fmt="%.9g", comments="",
                       header="vtune " + " ".join(f"amp_code{code}" for code in range(8)))

            # noise at the operating point for 2.44 GHz
            f_search = [model.frequency(code, SEARCH_TUNE) for code in range(8)]
            noise_code = search.search(lambda code: search.count(f_search[code]), search.target_count(CARRIER_HZ))
            noise_tune, landed = land(lambda v: model.frequency(noise_code, v), CARRIER_HZ, TUNE_RANGE)
            bits = array_bits(noise_code)
            noise_deck = write_deck(folder, "noise.sp", "noise.sp", {
                **common, "BITS": " ".join("vdd" if bit else "0" for bit in bits),
                "BITS_N": " ".join("0" if bit else "vdd" for bit in bits),
                "TUNE": f"{noise_tune:.6g}", "CARRIER": CARRIER_HZ, "OFFSET": OFFSET_HZ})
            logs["noise"] = run_deck(folder, noise_deck)
        finally:
            transient_logs = [run.result() for run in transient_runs]
            filter_log = filter_run.result()

    # agreement with the whole circuit
    settled = transient_gates["SETTLED"]
    if not settled:
        print("model: the varactor has no gate nets of its own, so no gate is settled or measured")
    feeds = settle_feeds(transient_decks, transient_logs, 8, settled)
    errors, offsets, plain = [], [], {}
    for code in range(8):
        tune = comparison[code]
        f_circuit, error_pct, offset = compare(folder, "transient", code, tune, model, feeds[code], settled)
        plain[code, tune] = f_circuit
        errors.append(abs(error_pct))
        offsets.append(offset)
        show(f"error_code{code}_pct", error_pct, 4)
    show("f_error_pct", max(errors), 4)

    # the same with the loop filter's capacitor at the pin, and the move from the plain runs
    feeds = settle_feeds([filter_deck], [filter_log], len(FILTER_CODES), settled)
    errors, shifts = [], []
    for index, code in enumerate(FILTER_CODES):
        f_circuit, error_pct, offset = compare(folder, "filter", code, FILTER_TUNE, model, feeds[index], settled)
        errors.append(abs(error_pct))
        offsets.append(offset)
        show(f"error_filter_code{code}_pct", error_pct, 4)
        if (code, FILTER_TUNE) in plain:
            shift_pct = (f_circuit - plain[code, FILTER_TUNE]) / plain[code, FILTER_TUNE] * 100
            shifts.append(abs(shift_pct))
            show(f"filter_shift_code{code}_pct", shift_pct, 4)
    show("f_error_filter_pct", max(errors), 4)
    show("filter_shift_pct", max(shifts), 4)
    if settled:
        show("gate_offset_mv", max(offsets) * 1e3, 4)

    # calibration on the model
    lowest, highest, unreachable, _ = calibrate(model.frequency, calibration_targets())
    show("cal_vtune_min_v", lowest, 4)
    show("cal_vtune_max_v", highest, 4)
    print(f"cal_unreachable = {unreachable}", flush=True)
    margins = measure.calibration_window(f_search, [model.frequency(code, WINDOW_TUNES[0]) for code in range(8)],
                                         [model.frequency(code, WINDOW_TUNES[1]) for code in range(8)],
                                         search.WINDOW_OFFSET_HZ)
    for code in range(8):
        show(f"f_search_code{code}_model_ghz", f_search[code] / 1e9)
        show(f"window_code{code}_mhz", margins[code] / 1e6, 4)
    show("window_margin_mhz", margins.min() / 1e6, 4)

    # tuning slope at the window's ends and the search point
    for code in range(8):
        for tune in SLOPE_TUNES:
            show(f"slope_code{code}_vt{round(tune * 1000)}_mhz_per_v", model.tuning_slope(code, tune) / 1e6, 5)

    noise = phase_noise(model, logs, temperature, noise_code, noise_tune, landed)
    np.savetxt(folder / "model_noise.txt", [[OFFSET_HZ, noise]], fmt="%.9g", comments="", header="offset_hz pn_dbc")

    wall, cpu = runs.elapsed(started)
    show("model_wall_s", wall, 4)
    show("model_ngspice_cpu_s", cpu, 4)
    return 0


def settle_feeds(decks, logs, count, settled):
    """Gate feed resistance of each run of the decks, in order."""
    if not settled:
        return [None] * count
    feeds = [value for deck, log in zip(decks, logs) for value in runs.printed_all(log, "settle_feed_ohm", deck)]
    if len(feeds) != count:
        raise SimulationError(f"{', '.join(decks)} settled {len(feeds)} of {count} runs")
    return feeds


def compare(folder, name, code, tune, model, feed, settled):
    """Frequency of one whole-circuit transient, the model's error against it and the gates' offset."""
    table = read_columns(folder / f"{name}_code{code}.txt", 8)
    time_s, tankp, tankn, gatep, gaten, bias, leakp, leakn = table.T
    try:
        f_circuit = measure.frequency(time_s, tankp - tankn, COMPARISON_CYCLES)
        amplitude_circuit = measure.amplitude(time_s, tankp - tankn, COMPARISON_CYCLES)
        offset = (measure.gate_offset(time_s, tankp - tankn, (gatep, gaten), bias, (leakp, leakn), feed,
                                      COMPARISON_CYCLES) if settled else 0.0)
    except measure.MeasurementError as error:
        raise SimulationError(f"{name} run of code {code} at vtune {tune} V: {error}") from None
    f_model, amplitude_model, _ = model.operating_point(code, tune)
    error_pct = (f_model - f_circuit) / f_circuit * 100
    prefix = "" if name == "transient" else f"{name}_"
    millivolts = round(tune * 1000)
    show(f"f_{prefix}code{code}_vt{millivolts}_circuit_ghz", f_circuit / 1e9)
    show(f"f_{prefix}code{code}_vt{millivolts}_model_ghz", f_model / 1e9)
    show(f"amp_{prefix}code{code}_circuit_v", amplitude_circuit, 4)
    show(f"amp_{prefix}code{code}_model_v", amplitude_model, 4)
    return f_circuit, error_pct, offset


def fit(folder, logs):
    """Model of this corner from the core, varactor and block runs."""
    core_amplitudes, core_values, voltages, currents = core_phasors(folder, "core")
    core = AdmittanceTable(CORE_FREQUENCIES, core_amplitudes, core_values)
    third = third_harmonic(folder, core_amplitudes, core_values, voltages, currents)
    carrier_row = nearest_core_row()
    tuned = [core_phasors(folder, tune_name(tune), rows=[carrier_row])[:2] for tune in CORE_TUNES]
    tune_table = AdmittanceTable(CORE_TUNES, [amplitudes[0] for amplitudes, _ in tuned],
                                 [values[0] for _, values in tuned])

    varactor_amplitudes, varactor_values = driven_table(
        folder, "varactor_t{row}_a{column}.txt", len(VARACTOR_TUNES), len(VARACTOR_AMPLITUDES),
        lambda row: VARACTOR_FREQUENCY, VARACTOR_CYCLES, 3)
    varactor = AdmittanceTable(VARACTOR_TUNES, varactor_amplitudes, varactor_values, smooth_rows=True)

    blocks = read_columns(folder / "blocks_ac.txt", 11)
    frequencies = blocks[:, 0]
    columns = blocks[:, 1::2] + 1j * blocks[:, 2::2]
    bits = [FrequencyTable(frequencies, columns[:, bit]) for bit in range(3)]
    fixed = FrequencyTable(frequencies, columns[:, 3])
    inductor = FrequencyTable(frequencies, columns[:, 4])
    model = Model(core, varactor, VARACTOR_FREQUENCY, bits, fixed, inductor, third,
                  (tune_table, SEARCH_TUNE, CORE_FREQUENCIES[carrier_row]))

    # small-signal c-v, for the midpoint
    omega = 2 * math.pi * VARACTOR_FREQUENCY
    small_signal = np.array([read_columns(folder / f"varactor_ac_t{row}.txt", 3)[0, 2] / omega
                             for row in range(len(CV_TUNES))])

    # fitted quantities at the search point of code 4
    frequency, amplitude, capacitance = model.operating_point(4, SEARCH_TUNE)
    show("l_tank_nh", model.inductance(frequency) * 1e9, 5)
    show("r_tank_ohm", model.resistance(frequency), 5)
    show("c_core_ff", model.core_capacitance(4, SEARCH_TUNE, frequency, amplitude) * 1e15, 5)
    show("g_core_ms", model.core_conductance(4, SEARCH_TUNE, frequency, amplitude) * 1e3, 5)
    show("c_core_small_ff", model.core_capacitance(4, SEARCH_TUNE, frequency, core.amplitude_range()[0]) * 1e15, 5)
    for tune in CORE_TUNES:
        show(f"c_core_vt{round(tune * 1000)}_ff", model.core_capacitance(4, tune, frequency, amplitude) * 1e15, 5)
    show("c_fixed_ff", model.fixed_capacitance(frequency) * 1e15, 5)
    for bit in range(3):
        show(f"dc_bit{bit}_ff", model.bit_capacitance(bit, frequency) * 1e15, 5)
    show("c_var_eff_ff", model.varactor_capacitance(SEARCH_TUNE, amplitude) * 1e15, 5)
    show("c_var_small_ff", np.interp(SEARCH_TUNE, CV_TUNES, small_signal) * 1e15, 5)
    show("c_tank_ff", capacitance * 1e15, 5)
    show("harmonic_shift_pct", model.harmonic_shift(4, SEARCH_TUNE, frequency, amplitude, capacitance) * 100, 4)
    show("amp_code4_vt600_model_v", amplitude, 4)
    return model, cv_midpoint(np.array(CV_TUNES), small_signal)


def phase_noise(model, logs, temperature, code, tune, landed):
    """Leeson's relation with the .noise of the tank and the cross pairs, plus the tuning path's FM."""
    print("phase noise is an estimate from .noise at the operating point and Leeson's relation, "
          "since ngspice has no periodic noise analysis", flush=True)
    if not landed:
        print(f"model: 2.44 GHz is beyond code {code}, so the noise is taken at vtune {tune:.3g} V", flush=True)
    thermal = 4 * BOLTZMANN * temperature

    # kit resistors and their 4kTR
    blocks = logs["blocks"]
    for kind in ("rppd", "rhigh"):
        ratio = printed(blocks, f"{kind}_noise", "blocks.sp") ** 2 / (thermal * printed(blocks, f"{kind}_ohm", "blocks.sp"))
        show(f"{kind}_noise_ratio", ratio, 4)
        if not NOISE_RATIO_LIMITS[0] <= ratio <= NOISE_RATIO_LIMITS[1]:
            raise SimulationError(f"the kit's {kind} makes {ratio:.3g} times its 4kTR in .noise, so the estimate "
                                  "would miss it")
    noise = logs["noise"]
    if re.search(r"using klu", noise, re.IGNORECASE):
        raise SimulationError("noise.sp ran on KLU, which breaks .noise")

    frequency, amplitude, capacitance = model.operating_point(code, tune)
    conductance = model.loss(code, tune, frequency, amplitude)
    tank = printed(noise, "tank_noise", "noise.sp") ** 2
    pair = printed(noise, "pair_noise", "noise.sp") ** 2
    factor = (tank + pair) / (thermal * conductance)
    power = conductance * amplitude ** 2 / 2
    quality = 2 * math.pi * frequency * capacitance / conductance
    carrier = leeson(tank + pair, amplitude, capacitance, OFFSET_HZ)

    # The varactor's capacitance follows the sum of both gate-to-well voltages. A slow vtune step
    # moves that sum by -2 V per volt because the gates hold their bias, which is what df/dvtune sees.
    slope = model.tuning_slope(code, tune)
    vtune = printed(noise, "vtune_noise", "noise.sp") ** 2
    if printed(noise, "gate_bias_v", "noise.sp") > GATE_BIAS_FLOOR_V:
        gate_sum = printed(noise, "gate_sum_noise", "noise.sp") ** 2
        gain = printed(noise, "gate_sum_gain", "noise.sp")
        bias = max(gate_sum - gain ** 2 * vtune, 0.0)
    else:
        # gates on the tank leave the sum on two idle nodes, so the vtune pin alone tunes
        print("model: the varactor has no gate nets of its own, so its bias resistors add no FM term")
        gain, bias = -2.0, 0.0
    fm_vtune = fm_noise(slope * gain / 2, vtune, OFFSET_HZ)
    fm_bias = fm_noise(slope / 2, bias, OFFSET_HZ) if bias > 0 else -math.inf

    print(f"pn_code = {code}")
    show("pn_vtune_v", tune, 4)
    show("pn_carrier_ghz", frequency / 1e9)
    show("pn_amplitude_v", amplitude, 4)
    show("pn_tank_noise_pa_rthz", math.sqrt(tank) * 1e12, 4)
    show("pn_pair_noise_pa_rthz", math.sqrt(pair) * 1e12, 4)
    show("pn_tank_loss_ms", conductance * 1e3, 4)
    show("pn_loaded_q", quality, 4)
    show("pn_noise_factor", factor, 4)
    show("pn_signal_power_mw", power * 1e3, 4)
    show("pn_leeson_dbc", carrier, 4)
    show("pn_kvco_mhz_per_v", slope / 1e6, 4)
    show("pn_vtune_noise_nv_rthz", math.sqrt(vtune) * 1e9, 4)
    show("pn_bias_noise_nv_rthz", math.sqrt(bias) * 1e9, 4)
    show("pn_fm_vtune_dbc", fm_vtune, 4)
    if bias > 0:
        show("pn_fm_bias_dbc", fm_bias, 4)
    else:
        print("model: the varactor bias resistors add no noise at the offset")
    total = power_sum_db([carrier, fm_vtune, fm_bias])
    show("pn_1mhz_dbc", total, 4)
    return total


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ModelError, measure.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
