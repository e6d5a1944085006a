import math

import pytest

from touvra.benches.macro import nearest_code


def peaks_from(times):
    calls = []

    def peak(code):
        calls.append(code)
        return times[code]

    return peak, calls


def geometric(first=3.0e-6, ratio=1.08, codes=32):
    return [first * ratio ** code for code in range(codes)]


def test_finds_the_code_nearest_in_ratio():
    times = geometric()
    for target in (4e-6, 20e-6, 7.7e-6):
        expected = min(range(32), key=lambda code: abs(times[code] / target - 1))
        peak, _ = peaks_from(times)
        assert nearest_code(peak, target) == expected


def test_a_good_guess_costs_few_runs():
    peak, calls = peaks_from(geometric())
    nearest_code(peak, 20e-6)
    assert len(set(calls)) <= 4


def test_walks_when_the_guess_is_off():
    # steps of 5 % where the walk assumes 8 %, so the first guess lands far below 10 us
    times = geometric(ratio=1.05)
    peak, calls = peaks_from(times)
    code = nearest_code(peak, 10e-6)
    assert code == min(range(32), key=lambda c: abs(times[c] / 10e-6 - 1))
    assert code - round(math.log(10 / 3.0) / math.log(1.08)) >= 5


def test_picks_the_lower_neighbour_when_it_is_nearer():
    times = geometric()
    peak, _ = peaks_from(times)
    target = times[12] * 1.01
    assert nearest_code(peak, target) == 12


def test_picks_the_upper_neighbour_when_it_is_nearer():
    times = geometric()
    peak, _ = peaks_from(times)
    target = times[13] * 0.99
    assert nearest_code(peak, target) == 13


def test_ends_of_the_range():
    peak, _ = peaks_from(geometric())
    assert nearest_code(peak, 1e-6) == 0
    peak, _ = peaks_from(geometric())
    assert nearest_code(peak, 1e-3) == 31


def test_rejects_a_target_that_is_not_positive():
    peak, _ = peaks_from(geometric())
    with pytest.raises(ValueError):
        nearest_code(peak, 0.0)
