import math

import pytest

from touvra.benches.macro import level_shift_start, nearest_code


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


def test_level_shift_start_follows_each_bit():
    lines = level_shift_start(10).splitlines()
    assert lines[0] == ".nodeset v(xdut.pdh)=0 v(xdut.pdhb)={vdd}"
    # code 10 is 01010: bits 1 and 3 high, 0, 2 and 4 low
    assert lines[1] == ".nodeset v(xdut.t0)={0*vdd} v(xdut.t0b)={1*vdd}"
    assert lines[2] == ".nodeset v(xdut.t1)={1*vdd} v(xdut.t1b)={0*vdd}"
    assert lines[4] == ".nodeset v(xdut.t3)={1*vdd} v(xdut.t3b)={0*vdd}"
    assert lines[5] == ".nodeset v(xdut.t4)={0*vdd} v(xdut.t4b)={1*vdd}"


@pytest.mark.parametrize("code", [-1, 32])
def test_level_shift_start_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        level_shift_start(code)
