import numpy as np
import pytest

from touvra import MeasurementError, thd

FREQUENCY = 98.3e3
PERIOD = 1 / FREQUENCY
AMPLITUDE = 0.5
HARMONICS = {2: 0.01, 3: 0.005, 5: 0.002}
EXPECTED = 100 * np.sqrt(0.01 ** 2 + 0.005 ** 2 + 0.002 ** 2)


def tone(time, harmonics=HARMONICS, frequency=FREQUENCY, offset=0.9):
    value = offset + AMPLITUDE * np.sin(2 * np.pi * frequency * time + 0.3)
    for order, ratio in harmonics.items():
        value += AMPLITUDE * ratio * np.sin(2 * np.pi * order * frequency * time + 0.7 * order)
    return value


@pytest.fixture
def record(uneven_time):
    time = uneven_time(0.0, 25 * PERIOD, PERIOD / 100, seed=5)
    return time, tone(time)


def test_known_harmonics(record):
    result = thd(*record, FREQUENCY, periods=10)
    assert result.thd_pct == pytest.approx(EXPECTED, rel=2e-3)
    assert result.fundamental == pytest.approx(AMPLITUDE, rel=1e-4)
    np.testing.assert_allclose(result.harmonics[[0, 1, 3]], [0.005, 0.0025, 0.001], rtol=5e-3)
    assert result.harmonics[[2, 4, 5, 6, 7]].max() < 1e-5


def test_pure_tone(uneven_time):
    time = uneven_time(0.0, 25 * PERIOD, PERIOD / 60, seed=5)
    result = thd(time, tone(time, {}), FREQUENCY, periods=10)
    assert result.thd_pct < 1e-3


def test_low_frequency_tone(uneven_time):
    frequency = 19.7e3
    time = uneven_time(0.0, 12 / frequency, 1 / frequency / 80, seed=2)
    result = thd(time, tone(time, frequency=frequency), frequency, periods=8)
    assert result.thd_pct == pytest.approx(EXPECTED, rel=2e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_frequency_off_by_two(record, factor):
    with pytest.raises(MeasurementError, match="frequency|fundamental"):
        thd(*record, FREQUENCY * factor, periods=10)


def test_frequency_off_by_one_percent(record):
    with pytest.raises(MeasurementError, match="wrong frequency"):
        thd(*record, FREQUENCY * 1.01, periods=10)


def test_only_the_last_periods_count(uneven_time):
    time = uneven_time(0.0, 25 * PERIOD, PERIOD / 60, seed=5)
    value = tone(time)
    early = time < 10 * PERIOD
    value[early] = np.clip(value[early], 0.6, 1.2)
    assert thd(time, value, FREQUENCY, periods=14).thd_pct == pytest.approx(EXPECTED, rel=2e-3)
    with pytest.raises(MeasurementError, match="wrong frequency"):
        thd(time, value, FREQUENCY, periods=20)


def test_slow_drift_is_not_distortion(record):
    time, value = record
    drifting = value + 0.02 * time / time[-1]
    assert thd(time, drifting, FREQUENCY, periods=10).thd_pct == pytest.approx(EXPECTED, rel=2e-3)


def test_too_few_periods(record):
    with pytest.raises(MeasurementError, match="holds 25 periods, 30 are needed"):
        thd(*record, FREQUENCY, periods=30)


def test_all_periods_of_the_record(record):
    assert thd(*record, FREQUENCY, periods=25).thd_pct == pytest.approx(EXPECTED, rel=2e-3)


def test_coarse_time_steps(uneven_time):
    time = uneven_time(0.0, 25 * PERIOD, PERIOD / 12, seed=5)
    with pytest.raises(MeasurementError, match="too coarse"):
        thd(time, tone(time), FREQUENCY, periods=10)


def test_flat_tone(uneven_time):
    time = uneven_time(0.0, 25 * PERIOD, PERIOD / 60)
    with pytest.raises(MeasurementError, match="flat"):
        thd(time, np.full_like(time, 0.9), FREQUENCY, periods=10)


def test_nan_in_a_tone(record):
    time, value = record
    value[-5] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        thd(time, value, FREQUENCY, periods=10)


@pytest.mark.parametrize("periods, harmonics", [(0, 9), (2.5, 9), (10, 1)])
def test_bad_arguments(record, periods, harmonics):
    with pytest.raises(ValueError):
        thd(*record, FREQUENCY, periods=periods, harmonics=harmonics)
