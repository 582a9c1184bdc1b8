import math

import pytest

from mystank.search import (WINDOW_OFFSET_HZ, count, gate_error_hz, possible_codes, search, target_count,
                            window_codes)

# frequencies per code at vtune 0.6 V, code 0 first, about 65 MHz apart
BANDS = [2.678e9, 2.598e9, 2.524e9, 2.456e9, 2.393e9, 2.335e9, 2.281e9, 2.230e9]


def counts_of(frequencies):
    return lambda code: count(frequencies[code])


def test_count_known_answer():
    # 2.4403 GHz over 16 for 3.2 us is 488.06 edges
    assert count(2.4403e9) == 488
    assert count(2.4403e9, 0.95) == 489
    assert count(2 * 2.4403e9) == 976
    assert target_count(2.44e9) == 488


def test_count_rejects_a_phase_outside_one_cycle():
    with pytest.raises(ValueError):
        count(2.44e9, 1.0)
    with pytest.raises(ValueError):
        count(2.44e9, -0.1)


@pytest.mark.parametrize("target_hz, code", [(2.46e9, 3), (2.40e9, 4), (2.60e9, 1), (2.7e9, 0), (2.1e9, 7)])
def test_search_lands_the_nearest_code(target_hz, code):
    assert search(counts_of(BANDS), target_count(target_hz)) == code


def test_search_keeps_the_nearer_of_two_codes_either_way():
    near_upper = [f + (30e6 if code == 3 else 0) for code, f in enumerate(BANDS)]
    assert search(counts_of(BANDS), target_count(2.43e9)) == 3
    assert search(counts_of(near_upper), target_count(2.46e9)) == 3
    assert search(counts_of(BANDS), target_count(2.40e9)) == 4


def test_search_order_of_windows():
    calls = []

    def measure(code):
        calls.append(code)
        return count(BANDS[code])

    search(measure, target_count(2.46e9))
    # MSB first, then the code found and the next one
    assert calls == [4, 2, 3, 2, 3]


def test_search_with_a_swapped_band_order_fails_to_land():
    rising = BANDS[::-1]
    assert search(counts_of(rising), target_count(2.46e9)) != 4


def test_possible_codes_near_a_tie():
    middle = (BANDS[3] + BANDS[4]) / 2
    assert possible_codes(BANDS, target_count(middle)) == {3, 4}
    assert possible_codes(BANDS, target_count(BANDS[3])) == {3}


def test_possible_codes_needs_eight_codes():
    with pytest.raises(ValueError):
        possible_codes(BANDS[:7], 488)


def test_window_offset_is_one_and_a_half_counts():
    # one count is 5 MHz at 128 cycles of 40 MHz on the divide-by-16 output
    assert WINDOW_OFFSET_HZ == pytest.approx(7.5e6, rel=1e-9)


# varactor gates during a search

def test_every_search_path_ends_on_its_pair():
    paths = window_codes()
    assert len(paths) == 8
    assert [4, 6, 7] in paths
    assert [4, 2, 1, 0, 1] in paths
    assert all(len(path) in (3, 5) for path in paths)


def test_gate_error_of_one_odd_code():
    # only code 3 sits 10 mV off, so the worst window is the first on code 3, at 150 MHz/V
    levels = [0.0] * 8
    levels[3] = 0.01
    slopes = [-150e6] * 8
    assert gate_error_hz(levels, slopes, 1e-3) == pytest.approx(1.5e6, rel=1e-6)


def test_gate_error_takes_the_code_of_the_window():
    # with gates that relax between windows, the change into code 3 is read with code 3's slope
    # and the change out of it into code 4 with code 4's
    levels = [0.0] * 8
    levels[3] = 0.01
    slopes = [-100e6] * 8
    slopes[3] = -300e6
    assert gate_error_hz(levels, slopes, 1e-7) == pytest.approx(3e6, rel=1e-6)
    slopes[3], slopes[4] = -100e6, -300e6
    assert gate_error_hz(levels, slopes, 1e-7) == pytest.approx(3e6, rel=1e-6)


def test_gate_error_remembers_with_the_time_constant():
    # gates that relax in each window see the 20 mV from code 2 to code 3; gates that never relax
    # keep the charge of code 0, the reset code, and sit at most 10 mV off
    levels = [0.0, 0.0, -0.01, 0.01, 0.0, 0.0, 0.0, 0.0]
    slopes = [-100e6] * 8
    assert gate_error_hz(levels, slopes, 1e-7) == pytest.approx(2e6, rel=1e-6)
    assert gate_error_hz(levels, slopes, 1e-3) == pytest.approx(1e6, rel=1e-2)


def test_gate_power_up_residual():
    # 0.3 V at reset decays for 204.8 us; at 23 us, the slow and cold feed, about 41 uV is left
    levels = [0.0] * 8
    slopes = [-200e6] * 8
    left = 0.3 * math.exp(-204.8e-6 / 23e-6)
    assert left == pytest.approx(41e-6, rel=0.02)
    assert gate_error_hz(levels, slopes, 23e-6, power_up=0.3) == pytest.approx(200e6 * left, rel=1e-6)


def test_gate_error_needs_eight_codes_and_a_time_constant():
    with pytest.raises(ValueError):
        gate_error_hz([0.0] * 7, [1e8] * 8, 1e-5)
    with pytest.raises(ValueError):
        gate_error_hz([0.0] * 8, [1e8] * 8, 0.0)
