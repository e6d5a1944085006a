import numpy as np
import pytest

from touvra import MeasurementError, wake_up_time

RELEASE = 5e-6
SETTLED = 0.9
TAU = 2e-6
TOLERANCE = 5e-3


def settling(time, start, tau=TAU):
    after = np.maximum(time - RELEASE, 0.0)
    return SETTLED + (start - SETTLED) * np.exp(-after / tau)


@pytest.mark.parametrize("start", [0.0, 1.8])
def test_first_order_settling(uneven_time, start):
    time = uneven_time(0.0, 70e-6, 20e-9)
    result = wake_up_time(time, settling(time, start), RELEASE)
    assert result.time == pytest.approx(TAU * np.log(abs(start - SETTLED) / TOLERANCE), rel=1e-3)
    assert result.baseline == pytest.approx(SETTLED, abs=1e-6)


def test_given_baseline(uneven_time):
    time = uneven_time(0.0, 40e-6, 20e-9)
    result = wake_up_time(time, settling(time, 0.0), RELEASE, baseline=SETTLED)
    assert result.time == pytest.approx(TAU * np.log(SETTLED / TOLERANCE), rel=1e-3)
    assert result.baseline == SETTLED


def test_wider_band(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    result = wake_up_time(time, settling(time, 0.0), RELEASE, tolerance=20e-3)
    assert result.time == pytest.approx(TAU * np.log(SETTLED / 20e-3), rel=1e-3)


def test_last_entry_into_the_band_counts(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    bump = 10e-3 * np.clip(1 - np.abs(time - 27e-6) / 2e-6, 0.0, None)
    result = wake_up_time(time, settling(time, 0.0) + bump, RELEASE)
    assert result.time == pytest.approx(28e-6 - RELEASE, abs=10e-9)


def test_output_before_release_is_ignored(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = settling(time, 0.0)
    value[time < RELEASE] = 2.0
    result = wake_up_time(time, value, RELEASE)
    assert result.time == pytest.approx(TAU * np.log(SETTLED / TOLERANCE), rel=1e-3)


@pytest.mark.parametrize("tau", [10e-6, 11.5e-6, 20e-6])
def test_slow_settling_never_settles(uneven_time, tau):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(MeasurementError, match="never settles|not settled"):
        wake_up_time(time, settling(time, 0.0, tau=tau), RELEASE)


def test_ringing_never_settles(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = SETTLED + 0.05 * np.sin(2 * np.pi * time / 3e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        wake_up_time(time, value, RELEASE)


def test_off_the_given_baseline_at_the_end(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(MeasurementError, match="never settles"):
        wake_up_time(time, settling(time, 0.0), RELEASE, baseline=SETTLED + 0.01)


def test_release_outside_the_record(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        wake_up_time(time, settling(time, 0.0), 80e-6)


def test_already_settled_at_release(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = settling(time, 0.0)
    value[time >= RELEASE] = SETTLED + 1e-3 * np.sin(time[time >= RELEASE] / 1e-6)
    assert wake_up_time(time, value, RELEASE, baseline=SETTLED).time == 0.0


def test_flat_output(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(MeasurementError, match="flat"):
        wake_up_time(time, np.full_like(time, SETTLED), RELEASE)


def test_nan_output(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = settling(time, 0.0)
    value[-1] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        wake_up_time(time, value, RELEASE)
