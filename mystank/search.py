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
