import math

REFERENCE_HZ = 40e6
WINDOW_CYCLES = 128
PRESCALE = 16
WINDOW_S = WINDOW_CYCLES / REFERENCE_HZ
CODES = 8
BITS = (4, 2, 1)

# a landed target may sit one count plus half a count of rounding beyond the nearer code's midpoint
WINDOW_OFFSET_HZ = 1.5 * PRESCALE / WINDOW_S


def count(frequency_hz, phase=0.0):
    """Rising edges of the divide-by-16 output in one window, for a start phase in [0, 1)."""
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase {phase} is outside [0, 1)")
    return math.floor(frequency_hz / PRESCALE * WINDOW_S + phase)


def target_count(frequency_hz):
    return round(frequency_hz / PRESCALE * WINDOW_S)


def search(measure, target):
    """Band code chosen for a target count; measure(code) returns the count of one window.

    The frequency falls as the code rises. A binary search from the MSB keeps each bit while the
    count is still above the target, then one window each on the code found and the next code
    picks the nearer; a tie keeps the code found. measure is called in the order of the windows.
    """
    code = 0
    for bit in BITS:
        trial = code | bit
        if measure(trial) > target:
            code = trial
    if code == CODES - 1:
        return code
    above, below = measure(code), measure(code + 1)
    return code if abs(above - target) <= abs(below - target) else code + 1


def possible_codes(frequencies_hz, target):
    """Every code that the search can end on when each window's count may be the floor or the
    ceiling of its ideal value, since the divide-by-16 phase at the window's start is unknown."""
    ideal = [frequency / PRESCALE * WINDOW_S for frequency in frequencies_hz]
    if len(ideal) != CODES:
        raise ValueError(f"{len(ideal)} frequencies, expected {CODES}")
    windows = len(BITS) + 2
    choices = set()
    for pattern in range(2 ** windows):
        calls = iter(range(windows))

        def measure(code):
            return math.floor(ideal[code]) + ((pattern >> next(calls)) & 1)

        choices.add(search(measure, target))
    return choices


# varactor gates during a search

REFERENCE_WAIT_CYCLES = 8192
SETTLE_CYCLES = 8
HANDSHAKE_CYCLES = 4
RESET_CODE = 0
STEP_S = (SETTLE_CYCLES + WINDOW_CYCLES + HANDSHAKE_CYCLES) / REFERENCE_HZ


def window_codes():
    """Codes of the windows of every search, one list for each outcome of the three bit decisions."""
    paths = []
    for pattern in range(CODES):
        code, windows = 0, []
        for index, bit in enumerate(BITS):
            windows.append(code | bit)
            if (pattern >> index) & 1:
                code |= bit
        if code != CODES - 1:
            windows += [code, code + 1]
        paths.append(windows)
    return paths


def gate_error_hz(levels, slopes, time_constant, power_up=0.0):
    """Largest frequency error in Hz that the varactor gates' memory adds to any window of a search.

    levels[code] is the level in V, less the settled one, at which a gate started from its
    operating point would sit in that code's oscillation, so a gate settled in code A sits
    levels[A] - levels[B] off after a change to code B until its feed relaxes it. slopes[code] is
    df/dvtune in Hz/V. power_up is the gates' offset in V when the reset wait starts.
    """
    if len(levels) != CODES or len(slopes) != CODES:
        raise ValueError(f"{len(levels)} levels and {len(slopes)} slopes, expected {CODES} of each")
    if not time_constant > 0:
        raise ValueError(f"a gate time constant of {time_constant} s")
    decay = math.exp(-STEP_S / time_constant)
    offset_at_start = power_up * math.exp(-REFERENCE_WAIT_CYCLES / REFERENCE_HZ / time_constant)
    worst = 0.0
    for windows in window_codes():
        offset, code = offset_at_start, RESET_CODE
        for index, trial in enumerate(windows):
            offset = (offset if index == 0 else offset * decay) + levels[code] - levels[trial]
            code = trial
            # the gates' offset acts on the varactor as vtune less that offset
            worst = max(worst, abs(slopes[trial] * offset))
    return worst
