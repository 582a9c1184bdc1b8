"""Behavioural model of the Mystank VCO, fitted from block simulations at one corner.

The oscillation frequency is the resonance of the tank inductor, with its series resistance, and
the sum of the differential capacitances on the tank:

    f(code, vtune) = sqrt(1 / (L C) - (R / L)^2) / (2 pi)
    C = C_core(A, V3) + C_fixed + sum over k of b_k dC_k + C_var,eff(vtune, A)

A is the peak differential amplitude of the fundamental at which the cross pairs' large-signal
negative conductance meets the tank loss. C_core and the pairs' conductance are the quadrature
and in-phase parts of the fundamental current of the cross pairs and the band array at code 0,
with the link and tank wire loads, driven by a sine at several amplitudes. C_var,eff(vtune, A) is
the same for the varactor pair, driven at each vtune and amplitude, so the varactor's C-V is
weighted by the fundamental (2 sin^2 over the cycle) rather than averaged. The varactor is driven
on the tank's common mode as the core run finds it, with its shift from the operating point and its
second harmonic, because both reach the gates through the coupling caps and together move
C_var,eff by about 20 fF at the fast corners. dC_k, C_fixed (buffer with the divider input and the
output wire load), L and R come from AC runs of the blocks.

V3 is the tank's third harmonic. The core's third harmonic current flows into the rest of the tank
and into the core's own admittance at 3 w, which is lossy because the pairs run into triode, and
the V3 that results moves the core's fundamental admittance. A sine drive leaves nearly all of V3
out, so each core run is repeated with a small third harmonic added in two phases, which gives the
response of the fundamental and third harmonic currents to V3 (linear in V3 and its conjugate
together). The balance at 3 w then sets V3 for each code and vtune:

    I3 + dI3/dV3 (V3 - V3,drive) + Y_rest(3 w) V3 = 0
    Y_core = Y_core,drive + dY/dV3 (V3 - V3,drive)

This replaces Groszkowski's shift. Its energy balance holds for a memoryless resistive core only,
and it left out the change of the core's conductance, which raises the amplitude and with it the
capacitance of the pairs and the varactor.

The varactors' well is decoupled to vss inside the macro, so their common-mode current at 2 w
flows, and it moves the tank's common mode and with it the pairs' admittance. That current follows
the slope of the C-V, so it depends on vtune. The plain core run is repeated at several vtune on the
frequency row nearest the carrier, and the core's admittance takes their change from the run at the
search point, linear between them:

    Y_core(vtune) = Y_core + Y_tuned(vtune, A) - Y_tuned(vtune,core, A)

with the change's susceptance scaled as a capacitance to the frequency.

Phase noise is an estimate. ngspice has no periodic noise analysis, so the tank's and the pairs'
noise are taken from .noise at the operating point and put into Leeson's relation, and the FM
noise of the tuning path is added through the model's df/dvtune.
"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from mystank import search

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15
BITS = 3
TUNE_RANGE = (0.0, 1.2)
SEARCH_TUNE = 0.6


class ModelError(Exception):
    pass


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise ModelError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not finite")
    return values


# fundamental of a periodic waveform

def _last_cycles(time, signal, frequency, cycles):
    """The signal on a fine uniform grid over the last whole cycles."""
    time = _finite("time", np.asarray(time, dtype=float))
    signal = _finite("signal", np.asarray(signal, dtype=float))
    if time.shape != signal.shape or time.ndim != 1:
        raise ModelError("time and signal must be one-dimensional and of one length")
    if not frequency > 0 or cycles < 1:
        raise ModelError(f"a fundamental needs a positive frequency and at least one cycle, not {frequency}, {cycles}")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time does not rise")

    period = 1 / frequency
    end = time[-1]
    start = end - cycles * period
    if start < time[0] - 1e-3 * period:
        raise ModelError(f"the waveform spans {(end - time[0]) / period:.3g} cycles, fewer than {cycles}")

    # on whole cycles of a uniform grid a plain mean is exact for the harmonics
    points = 256 * cycles
    grid = start + (np.arange(points) + 0.5) * (cycles * period / points)
    return grid, np.interp(grid, time, signal)


def fundamental(time, signal, frequency, cycles):
    """Complex amplitude X of the fundamental over the last whole cycles, signal ~ Re(X exp(j w t))."""
    grid, values = _last_cycles(time, signal, frequency, cycles)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def cycle_mean(time, signal, frequency, cycles):
    """Mean of the signal over the last whole cycles."""
    return float(np.mean(_last_cycles(time, signal, frequency, cycles)[1]))


def admittance(time, voltage, current, frequency, cycles):
    """Fundamental admittance I1 / V1 of a driven port."""
    voltage_phasor = fundamental(time, voltage, frequency, cycles)
    if abs(voltage_phasor) == 0:
        raise ModelError("the drive voltage has no fundamental")
    return fundamental(time, current, frequency, cycles) / voltage_phasor


# tank

def resonance(inductance, resistance, capacitance):
    """Frequency in Hz at which a series R-L branch resonates with a shunt capacitance."""
    if not inductance > 0 or not capacitance > 0 or not resistance >= 0:
        raise ModelError(f"no resonance for L {inductance}, R {resistance}, C {capacitance}")
    omega_squared = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if omega_squared <= 0:
        raise ModelError(f"R {resistance} ohm overdamps L {inductance} H with C {capacitance} F")
    return math.sqrt(omega_squared) / (2 * math.pi)


def conjugate_response(changes, responses):
    """a and b of a response y = a x + b x* to a complex change x, from two changes that differ in phase.

    A periodically driven core mixes a change at 3 w with its pumping at 2 w and 4 w, so the
    response is linear in x and x* together rather than in x alone.
    """
    changes = _finite("changes", np.asarray(changes, dtype=complex))
    responses = _finite("responses", np.asarray(responses, dtype=complex))
    if changes.shape != (2,) or responses.shape != (2,):
        raise ModelError("a response needs exactly two changes and their two responses")
    matrix = np.array([[changes[0], np.conj(changes[0])], [changes[1], np.conj(changes[1])]])
    if abs(np.linalg.det(matrix)) < 1e-12 * abs(changes[0] * changes[1]):
        raise ModelError("the two changes have one phase, so they cannot tell x from x*")
    return tuple(np.linalg.solve(matrix, responses))


def third_harmonic_balance(current, voltage, response, rest):
    """Third harmonic V3 at which the core's current into the tank balances, and its change from the drive.

    current and voltage are the core's third harmonic current and voltage under the drive, and
    response (c, d) moves the current by c x + d x* for a change x of the voltage. rest is the
    admittance of the rest of the tank at 3 w. Solves (c + rest) x + d x* = -(current + rest voltage).
    """
    gain, mirror = response
    gain = gain + rest
    target = -(current + rest * voltage)
    determinant = abs(gain) ** 2 - abs(mirror) ** 2
    if not determinant > 0:
        raise ModelError("the third harmonic balance has no single solution")
    change = (target * np.conj(gain) - mirror * np.conj(target)) / determinant
    return voltage + change, change


def inductor_conductance(inductance, resistance, frequency):
    """Parallel-equivalent conductance of the series R-L branch."""
    omega = 2 * math.pi * frequency
    return resistance / (resistance ** 2 + (omega * inductance) ** 2)


def solve_amplitude(amplitudes, negative_conductance, loss):
    """Amplitude at which the core's negative conductance, falling with amplitude, meets the loss.

    negative_conductance and loss are callables of the amplitude, and the root is bracketed on
    the given amplitudes.
    """
    amplitudes = np.sort(_finite("amplitudes", np.asarray(amplitudes, dtype=float)))
    if amplitudes.size < 2:
        raise ModelError("the amplitude solve needs two or more amplitudes")
    excess = [negative_conductance(a) - loss(a) for a in amplitudes]
    if excess[0] <= 0:
        raise ModelError(f"the core does not start: {-excess[0] * 1e3:.3g} mS short at {amplitudes[0]:.3g} V")
    for low, high, low_excess, high_excess in zip(amplitudes[:-1], amplitudes[1:], excess[:-1], excess[1:]):
        if low_excess > 0 >= high_excess:
            return brentq(lambda a: negative_conductance(a) - loss(a), low, high, xtol=1e-6)
    raise ModelError(f"the core's conductance exceeds the loss up to {amplitudes[-1]:.3g} V, the top of its table")


# tables from the block runs

class AdmittanceTable:
    """Complex admittance of a driven block against an outer variable and the amplitude.

    Each row (one frequency for the core, one vtune for the varactor) holds its own amplitudes,
    the fundamentals measured at the block, and is smooth in amplitude (PCHIP). Between rows the
    table is linear, or PCHIP with smooth_rows.
    """

    POINTS = 241

    def __init__(self, rows, amplitudes, values, smooth_rows=False):
        self.rows = _finite("table rows", np.asarray(rows, dtype=float))
        self.amplitudes = _finite("table amplitudes", np.asarray(amplitudes, dtype=float))
        self.values = _finite("table values", np.asarray(values, dtype=complex))
        if self.rows.ndim != 1 or self.values.shape != self.amplitudes.shape or self.values.ndim != 2 \
                or self.values.shape[0] != self.rows.size:
            raise ModelError(f"a table of {self.values.shape} values and {self.amplitudes.shape} amplitudes "
                             f"for {self.rows.size} rows")
        if np.any(np.diff(self.rows) <= 0) or np.any(np.diff(self.amplitudes, axis=1) <= 0):
            raise ModelError("table rows and each row's amplitudes must rise")
        if self.amplitudes.shape[1] < 2:
            raise ModelError("a table needs two or more amplitudes")

        # every row resampled on one fine grid of the amplitudes that all rows cover
        self.grid = np.linspace(*self.amplitude_range(), self.POINTS)
        resampled = np.array([PchipInterpolator(a, np.stack((v.real, v.imag), axis=1))(self.grid)
                              for a, v in zip(self.amplitudes, self.values)])
        if smooth_rows and self.rows.size > 2:
            self._across = PchipInterpolator(self.rows, resampled, axis=0, extrapolate=True)
        else:
            self._across = lambda row: _linear(self.rows, resampled, row)

    def amplitude_range(self):
        """Amplitudes that every row covers."""
        low, high = self.amplitudes[:, 0].max(), self.amplitudes[:, -1].min()
        if not low < high:
            raise ModelError("the rows of the table share no range of amplitudes")
        return low, high

    def __call__(self, row, amplitude):
        column = self._across(row)
        return complex(np.interp(amplitude, self.grid, column[:, 0]), np.interp(amplitude, self.grid, column[:, 1]))


def _linear(rows, values, row):
    """Linear between rows and beyond the end rows, along the first axis."""
    if rows.size == 1:
        return values[0]
    index = int(np.clip(np.searchsorted(rows, row) - 1, 0, rows.size - 2))
    weight = (row - rows[index]) / (rows[index + 1] - rows[index])
    return values[index] * (1 - weight) + values[index + 1] * weight


class FrequencyTable:
    """Complex admittance or impedance of a linear block against frequency, from AC."""

    def __init__(self, frequencies, values):
        self.frequencies = _finite("AC frequencies", np.asarray(frequencies, dtype=float))
        self.values = _finite("AC values", np.asarray(values, dtype=complex))
        if self.values.shape != self.frequencies.shape or np.any(np.diff(self.frequencies) <= 0):
            raise ModelError("an AC table needs one value per rising frequency")

    def __call__(self, frequency):
        return complex(np.interp(frequency, self.frequencies, self.values.real)
                       + 1j * np.interp(frequency, self.frequencies, self.values.imag))


class ThirdHarmonic:
    """The core's third harmonic under the drive and its response to a change of it, as tables like core's.

    voltage and current: third harmonic of the drive runs, against the fundamental's phase.
    admittance (a, b) and current_response (c, d): conjugate responses of the fundamental
    admittance and the third harmonic current to a change of the third harmonic voltage.
    """

    def __init__(self, voltage, current, admittance, current_response):
        self.voltage, self.current = voltage, current
        self.admittance, self.current_response = admittance, current_response

    def change(self, frequency, amplitude, rest):
        """Change of the core's fundamental admittance with the tank's third harmonic on it."""
        _, change = third_harmonic_balance(self.current(frequency, amplitude), self.voltage(frequency, amplitude),
                                           [table(frequency, amplitude) for table in self.current_response], rest)
        gain, mirror = (table(frequency, amplitude) for table in self.admittance)
        return gain * change + mirror * np.conj(change)


class Model:
    """f(code, vtune) and the amplitude of the tank, from the tables of one corner.

    core: admittance of the cross pairs with the band array at code 0, the link and tank wire
    loads, rows in Hz. varactor: admittance of the varactor pair, rows in V of vtune, taken at
    varactor_frequency. bits: admittance added by bit k of the array, one FrequencyTable each.
    fixed: buffer, divider input and output wires. inductor: impedance of the tank inductor.
    third: the core's third harmonic (ThirdHarmonic), or None for the sine drive alone.
    tuned: (table, vtune, frequency) of the plain core run against vtune (rows in V), the vtune of
    the core table and the frequency of the runs, or None where the core does not depend on vtune.
    """

    def __init__(self, core, varactor, varactor_frequency, bits, fixed, inductor, third=None, tuned=None):
        if len(bits) != BITS:
            raise ModelError(f"{len(bits)} array bits, expected {BITS}")
        self.core, self.varactor, self.bits, self.fixed, self.inductor = core, varactor, bits, fixed, inductor
        self.third, self.tuned = third, tuned
        self.varactor_omega = 2 * math.pi * varactor_frequency
        self._points = {}

    # tank elements at one frequency

    def inductance(self, frequency):
        return self.inductor(frequency).imag / (2 * math.pi * frequency)

    def resistance(self, frequency):
        return self.inductor(frequency).real

    def core_admittance(self, code, vtune, frequency, amplitude):
        admittance = self.core(frequency, amplitude)
        if self.tuned is not None:
            # a change of conductance and of capacitance, measured at one frequency
            table, tune, measured = self.tuned
            change = table(vtune, amplitude) - table(tune, amplitude)
            admittance += complex(change.real, change.imag * frequency / measured)
        if self.third is None:
            return admittance
        return admittance + self.third.change(frequency, amplitude, self.rest(code, vtune, frequency, amplitude))

    def core_capacitance(self, code, vtune, frequency, amplitude):
        return self.core_admittance(code, vtune, frequency, amplitude).imag / (2 * math.pi * frequency)

    def core_conductance(self, code, vtune, frequency, amplitude):
        return self.core_admittance(code, vtune, frequency, amplitude).real

    def rest(self, code, vtune, frequency, amplitude):
        """Admittance of everything on the tank but the core at the third harmonic.

        The AC tables stop short of 3 w, so the inductor keeps its L and R and the rest its
        capacitance from the fundamental.
        """
        steps = array_bits(code)
        omega = 6 * math.pi * frequency
        capacitance = (self.fixed_capacitance(frequency)
                       + sum(step * self.bit_capacitance(bit, frequency) for bit, step in enumerate(steps))
                       + self.varactor_capacitance(vtune, amplitude))
        return 1 / complex(self.resistance(frequency), omega * self.inductance(frequency)) + 1j * omega * capacitance

    def varactor_capacitance(self, vtune, amplitude):
        return self.varactor(vtune, amplitude).imag / self.varactor_omega

    def varactor_conductance(self, vtune, amplitude):
        return self.varactor(vtune, amplitude).real

    def fixed_capacitance(self, frequency):
        return self.fixed(frequency).imag / (2 * math.pi * frequency)

    def bit_capacitance(self, bit, frequency):
        return self.bits[bit](frequency).imag / (2 * math.pi * frequency)

    def loss(self, code, vtune, frequency, amplitude):
        """Conductance of everything on the tank but the core."""
        steps = array_bits(code)
        return (inductor_conductance(self.inductance(frequency), self.resistance(frequency), frequency)
                + self.fixed(frequency).real
                + sum(step * self.bits[bit](frequency).real for bit, step in enumerate(steps))
                + self.varactor_conductance(vtune, amplitude))

    def capacitance(self, code, vtune, frequency, amplitude):
        steps = array_bits(code)
        return (self.core_capacitance(code, vtune, frequency, amplitude)
                + self.fixed_capacitance(frequency)
                + sum(step * self.bit_capacitance(bit, frequency) for bit, step in enumerate(steps))
                + self.varactor_capacitance(vtune, amplitude))

    def amplitude(self, code, vtune, frequency):
        low, high = self.core.amplitude_range()
        return solve_amplitude(np.linspace(low, high, 12),
                               lambda a: -self.core_conductance(code, vtune, frequency, a),
                               lambda a: self.loss(code, vtune, frequency, a))

    # operating point

    def harmonic_shift(self, code, vtune, frequency, amplitude, capacitance):
        """Relative fall of the frequency from the core's change of susceptance under the third harmonic."""
        if self.third is None:
            return 0.0
        change = self.third.change(frequency, amplitude, self.rest(code, vtune, frequency, amplitude))
        return change.imag / (2 * math.pi * frequency) / (2 * capacitance)

    def operating_point(self, code, vtune):
        """Frequency, amplitude and tank capacitance, solved together by fixed-point iteration."""
        _check_code(code)
        key = (int(code), float(vtune))
        if key in self._points:
            return self._points[key]
        frequency = 2.44e9
        for _ in range(50):
            amplitude = self.amplitude(code, vtune, frequency)
            capacitance = self.capacitance(code, vtune, frequency, amplitude)
            following = resonance(self.inductance(frequency), self.resistance(frequency), capacitance)
            if abs(following - frequency) < 1e-9 * frequency:
                self._points[key] = following, amplitude, capacitance
                return self._points[key]
            frequency = following
        raise ModelError(f"code {code} at vtune {vtune:.4g} V: the frequency did not settle")

    def frequency(self, code, vtune):
        return self.operating_point(code, vtune)[0]

    def tuning_slope(self, code, vtune, step=0.01):
        """df/dvtune in Hz/V, a central difference kept inside the tuning range."""
        low, high = max(vtune - step, TUNE_RANGE[0]), min(vtune + step, TUNE_RANGE[1])
        return (self.frequency(code, high) - self.frequency(code, low)) / (high - low)


def array_bits(code):
    _check_code(code)
    return [(code >> bit) & 1 for bit in range(BITS)]


def _check_code(code):
    if not (isinstance(code, (int, np.integer)) and 0 <= code < 2 ** BITS):
        raise ModelError(f"code {code} is not one of 0 to {2 ** BITS - 1}")


# calibration

def land(frequency_of_tune, target, tune_range=TUNE_RANGE):
    """vtune that lands the target on one code, and whether it lies in the range.

    The frequency falls as vtune rises. A target beyond the code's reach takes the end of the
    range it was driven to.
    """
    low, high = tune_range
    f_low, f_high = frequency_of_tune(low), frequency_of_tune(high)
    if f_low < f_high:
        raise ModelError(f"the frequency rises with vtune ({f_low:.6g} to {f_high:.6g} Hz)")
    if target > f_low:
        return low, False
    if target < f_high:
        return high, False
    if target == f_low:
        return low, True
    if target == f_high:
        return high, True
    return brentq(lambda v: frequency_of_tune(v) - target, low, high, xtol=1e-6), True


def calibrate(frequency, targets, search_tune=SEARCH_TUNE, tune_range=TUNE_RANGE):
    """vtune range over the targets, taking every code the search can end on.

    frequency(code, vtune) in Hz. Returns the lowest and highest vtune, the number of targets
    that some possible code cannot land, and the codes chosen per target.
    """
    search_frequencies = [frequency(code, search_tune) for code in range(2 ** BITS)]
    lowest, highest, unreachable, choices = math.inf, -math.inf, 0, []
    for target in targets:
        codes = sorted(search.possible_codes(search_frequencies, search.target_count(target)))
        missed = False
        for code in codes:
            tune, landed = land(lambda v: frequency(code, v), target, tune_range)
            lowest, highest = min(lowest, tune), max(highest, tune)
            missed = missed or not landed
        unreachable += missed
        choices.append(codes)
    if not choices:
        raise ModelError("no calibration targets")
    return lowest, highest, unreachable, choices


def calibration_targets(first=2.400e9, last=2.4835e9, step=0.5e6):
    count = int(round((last - first) / step)) + 1
    return first + step * np.arange(count)


# phase noise estimate

def leeson(noise_current, amplitude, capacitance, offset):
    """Single-sideband phase noise in dBc/Hz of white noise current into a parallel tank.

    noise_current is the one-sided differential density in A^2/Hz, amplitude the peak
    differential voltage, capacitance the differential tank capacitance. Half the noise is
    phase noise, so L = S_i / (A^2 (4 pi C offset)^2), which is Leeson's relation with
    F = S_i / (4 k T G), P = G A^2 / 2 and Q = 2 pi f C / G.
    """
    if not (noise_current > 0 and amplitude > 0 and capacitance > 0 and offset > 0):
        raise ModelError("phase noise needs positive noise, amplitude, capacitance and offset")
    return 10 * math.log10(noise_current / (amplitude * 4 * math.pi * capacitance * offset) ** 2)


def fm_noise(slope, voltage_noise, offset):
    """Phase noise in dBc/Hz of voltage noise (V^2/Hz) on a control input of slope Hz/V."""
    if not (voltage_noise > 0 and offset > 0) or slope == 0:
        raise ModelError("FM noise needs a slope and positive noise and offset")
    return 10 * math.log10(slope ** 2 * voltage_noise / (2 * offset ** 2))


def power_sum_db(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))
