import numpy as np
import pytest

from touvra import MeasurementError, ideal, shape_error, step_peak
from touvra.ideal import RationalFilter

T0 = 10e-6
BASELINE = 0.9
AMPLITUDE = 0.4


def second_order_case(second_order, uneven_time, zeta, w0, sign=1, stop_periods=6.0):
    peak_time = np.pi / (w0 * np.sqrt(1 - zeta ** 2))
    overshoot = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    time = uneven_time(0.0, T0 + stop_periods * peak_time, peak_time / 60)
    value = BASELINE + sign * AMPLITUDE * second_order(time - T0, zeta, w0)
    return time, value, peak_time, AMPLITUDE * (1 + overshoot)


def ideal_case(uneven_time, peak_time, stop=6.0, stretch=1.0, sign=1, model=ideal.TOUVRA):
    time = uneven_time(0.0, T0 + stop * peak_time, peak_time / 80, seed=7)
    value = BASELINE + sign * AMPLITUDE * ideal.step_response((time - T0) / stretch, peak_time,
                                                              model=model)
    return time, value


@pytest.mark.parametrize("zeta, w0", [(0.5, 2 * np.pi * 50e3), (0.5, 2 * np.pi * 10e3),
                                      (0.3, 2 * np.pi * 100e3), (0.7, 2 * np.pi * 50e3)])
def test_second_order_peak(second_order, uneven_time, zeta, w0):
    time, value, peak_time, height = second_order_case(second_order, uneven_time, zeta, w0)
    peak = step_peak(time, value, T0)
    assert peak.time == pytest.approx(peak_time, rel=2e-3)
    assert peak.height == pytest.approx(height, rel=1e-3)
    assert peak.baseline == pytest.approx(BASELINE, abs=1e-12)


def test_negative_going_step_with_its_sign(second_order, uneven_time):
    time, value, peak_time, height = second_order_case(second_order, uneven_time, 0.5,
                                                       2 * np.pi * 50e3, sign=-1)
    peak = step_peak(time, value, T0, sign=-1)
    assert peak.time == pytest.approx(peak_time, rel=2e-3)
    assert peak.height == pytest.approx(height, rel=1e-3)


@pytest.mark.parametrize("response_sign, given_sign", [(1, -1), (-1, 1)])
def test_swapped_sign_is_refused(second_order, uneven_time, response_sign, given_sign):
    time, value, _, _ = second_order_case(second_order, uneven_time, 0.5, 2 * np.pi * 50e3,
                                          sign=response_sign)
    with pytest.raises(MeasurementError, match="wrong sign"):
        step_peak(time, value, T0, sign=given_sign)


def test_sign_must_be_unit():
    with pytest.raises(ValueError, match="sign"):
        step_peak([0, 1, 2, 3], [0, 1, 0.5, 0.4], 0.5, sign=2)


def test_given_baseline_and_default_agree(second_order, uneven_time):
    time, value, _, _ = second_order_case(second_order, uneven_time, 0.5, 2 * np.pi * 50e3)
    assert step_peak(time, value, T0).time == step_peak(time, value, T0, baseline=BASELINE).time


def test_wrong_step_time_moves_the_peak_time(second_order, uneven_time):
    time, value, peak_time, _ = second_order_case(second_order, uneven_time, 0.5,
                                                  2 * np.pi * 50e3)
    late = step_peak(time, value, T0 + 1e-6, baseline=BASELINE)
    assert late.time == pytest.approx(peak_time - 1e-6, rel=2e-3)


def test_falling_edge_of_a_pulse(uneven_time):
    peak_time = 4e-6
    fall = T0 + 8 * peak_time
    time = uneven_time(0.0, fall + 8 * peak_time, peak_time / 80, seed=3)
    value = BASELINE + AMPLITUDE * (ideal.step_response(time - T0, peak_time)
                                    - ideal.step_response(time - fall, peak_time))
    rising = shape_error(time, value, T0, stop=fall)
    falling = shape_error(time, value, fall, sign=-1)
    assert rising.peak.time == pytest.approx(peak_time, rel=1e-3)
    assert falling.peak.time == pytest.approx(peak_time, rel=1e-3)
    assert rising.error_pct < 0.2
    assert falling.error_pct < 0.2
    with pytest.raises(MeasurementError, match="wrong sign"):
        step_peak(time, value, T0)
    with pytest.raises(MeasurementError, match="wrong sign"):
        step_peak(time, value, fall, sign=1)


def test_record_cut_before_the_peak(second_order, uneven_time):
    time, value, _, _ = second_order_case(second_order, uneven_time, 0.5, 2 * np.pi * 50e3,
                                          stop_periods=0.9)
    with pytest.raises(MeasurementError, match="unfinished step"):
        step_peak(time, value, T0)


def test_record_cut_just_after_the_peak(second_order, uneven_time):
    time, value, peak_time, _ = second_order_case(second_order, uneven_time, 0.5,
                                                  2 * np.pi * 50e3, stop_periods=1.02)
    with pytest.raises(MeasurementError, match="unfinished step"):
        step_peak(time, value, T0)


def test_first_order_step_has_no_peak(uneven_time):
    time = uneven_time(0.0, 60e-6, 0.1e-6)
    value = BASELINE + AMPLITUDE * np.where(time > T0, 1 - np.exp(-(time - T0) / 5e-6), 0.0)
    with pytest.raises(MeasurementError, match="unfinished step"):
        step_peak(time, value, T0)


def test_step_outside_the_record(second_order, uneven_time):
    time, value, _, _ = second_order_case(second_order, uneven_time, 0.5, 2 * np.pi * 50e3)
    with pytest.raises(MeasurementError, match="outside the record"):
        step_peak(time, value, time[-1] + 1e-6)


def test_nothing_happens_after_the_step(uneven_time):
    time = uneven_time(0.0, 40e-6, 0.1e-6)
    value = np.where(time < 5e-6, BASELINE + 0.1 * np.sin(time / 1e-6), BASELINE)
    with pytest.raises(MeasurementError, match="no excursion"):
        step_peak(time, value, T0, baseline=BASELINE)


@pytest.mark.parametrize("peak_time", [4e-6, 20e-6])
def test_ideal_response_has_no_shape_error(uneven_time, peak_time):
    time, value = ideal_case(uneven_time, peak_time)
    shape = shape_error(time, value, T0)
    assert shape.peak.time == pytest.approx(peak_time, rel=1e-3)
    assert shape.peak.height == pytest.approx(AMPLITUDE * ideal.peak_value(), rel=1e-3)
    assert shape.error_pct < 0.2
    assert shape.window == pytest.approx(5 * shape.peak.time)


def test_uniform_stretch_moves_only_the_peak_time(uneven_time):
    # the ideal is scaled to the measured peak time, which takes out a pure time scale
    time, value = ideal_case(uneven_time, 4e-6, stretch=1.1, stop=7.0)
    shape = shape_error(time, value, T0)
    assert shape.peak.time == pytest.approx(4.4e-6, rel=1e-3)
    assert shape.error_pct < 0.2


def test_tail_stretched_by_ten_percent(uneven_time):
    peak_time = 4e-6
    time = uneven_time(0.0, T0 + 7 * peak_time, peak_time / 80, seed=7)
    after = time - T0
    warped = np.where(after < peak_time, after, peak_time + (after - peak_time) / 1.1)
    value = BASELINE + AMPLITUDE * ideal.step_response(warped, peak_time)
    shape = shape_error(time, value, T0)
    assert shape.peak.time == pytest.approx(peak_time, rel=1e-3)
    assert shape.error_pct > 5.0


def test_one_section_slow_by_ten_percent(uneven_time):
    pair_a = np.poly1d([1.0, 5.1461 / 1.1, 24.456 / 1.1 ** 2])
    rest = np.poly1d([1.0, 7.2756, 17.286]) * np.poly1d([1.0, 3.9783])
    model = RationalFilter(ideal.NUMERATOR, (pair_a * rest).coeffs)
    time, value = ideal_case(uneven_time, 4e-6, model=model)
    assert shape_error(time, value, T0).error_pct > 1.5


def test_uncrossed_feedforward(uneven_time):
    model = RationalFilter((38.45, 76.52, 1513.6, 0.0), ideal.DENOMINATOR)
    time, value = ideal_case(uneven_time, 4e-6, model=model)
    assert shape_error(time, value, T0).error_pct > 15.0


def test_second_order_response_is_a_shape_error(second_order, uneven_time):
    time, value, _, _ = second_order_case(second_order, uneven_time, 0.5, 2 * np.pi * 50e3)
    assert shape_error(time, value, T0).error_pct > 50.0


def test_inverted_response(uneven_time):
    time, value = ideal_case(uneven_time, 4e-6, sign=-1)
    with pytest.raises(MeasurementError, match="wrong sign"):
        shape_error(time, value, T0)
    shape = shape_error(time, value, T0, sign=-1)
    assert shape.error_pct < 0.2


def test_short_record_uses_its_end(uneven_time):
    time, value = ideal_case(uneven_time, 4e-6, stop=3.5)
    shape = shape_error(time, value, T0)
    assert shape.window == pytest.approx(time[-1] - T0)
    assert shape.error_pct < 0.2


def test_record_shorter_than_three_peak_times(uneven_time):
    time, value = ideal_case(uneven_time, 4e-6, stop=2.5)
    with pytest.raises(MeasurementError, match="2.50 peak times"):
        shape_error(time, value, T0)


def test_nan_in_a_step_response(uneven_time):
    time, value = ideal_case(uneven_time, 4e-6)
    value[len(value) // 2] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        shape_error(time, value, T0)


def test_flat_step_response(uneven_time):
    time = uneven_time(0.0, 40e-6, 0.1e-6)
    with pytest.raises(MeasurementError, match="flat"):
        step_peak(time, np.full_like(time, BASELINE), T0)


def test_time_out_of_order(uneven_time):
    time, value = ideal_case(uneven_time, 4e-6)
    time[[100, 101]] = time[[101, 100]]
    with pytest.raises(MeasurementError, match="does not increase"):
        step_peak(time, value, T0)
