import numpy as np
import pytest

from touvra import MeasurementError, wake_up_time

RELEASE = 5e-6
SETTLED = 0.9
TAU = 2e-6
TOLERANCE = 5e-3


def settling(time, start, tau=TAU, level=SETTLED):
    after = np.maximum(time - RELEASE, 0.0)
    return level + (start - level) * np.exp(-after / tau)


@pytest.mark.parametrize("start", [0.0, 1.8])
def test_first_order_settling(uneven_time, start):
    time = uneven_time(0.0, 70e-6, 20e-9)
    result = wake_up_time(time, settling(time, start), RELEASE, SETTLED)
    assert result.time == pytest.approx(TAU * np.log(abs(start - SETTLED) / TOLERANCE), rel=1e-3)
    assert result.baseline == SETTLED


def test_settles_towards_a_level_near_the_given_one(uneven_time):
    # the record settles 3 mV above the given level, so it enters the band at its lower edge,
    # where the offset band is 8 mV away rather than 5 mV
    time = uneven_time(0.0, 40e-6, 20e-9)
    value = settling(time, 0.0, level=SETTLED + 3e-3)
    result = wake_up_time(time, value, RELEASE, SETTLED)
    assert result.time == pytest.approx(TAU * np.log((SETTLED + 3e-3) / 8e-3), rel=1e-3)


def test_still_record_off_the_settled_level(uneven_time):
    # the end of the record is still to within 1 mV, but 8 mV from the settled level
    time = uneven_time(0.0, 90e-6, 20e-9)
    value = settling(time, 0.0, level=SETTLED + 8e-3)
    tail = time >= 80e-6
    assert np.ptp(value[tail]) < 1e-3
    with pytest.raises(MeasurementError, match=r"\+8 mV .* never settles"):
        wake_up_time(time, value, RELEASE, SETTLED)


def test_slow_drift_below_the_settled_level(uneven_time):
    # a slow tail 8 mV under the level, as a held reference that relaxes with its filter
    time = uneven_time(0.0, 90e-6, 20e-9)
    value = settling(time, 0.0) - 8e-3 * np.exp(-(time - RELEASE).clip(0) / 600e-6)
    with pytest.raises(MeasurementError, match="never settles"):
        wake_up_time(time, value, RELEASE, SETTLED)


def test_wider_band(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    result = wake_up_time(time, settling(time, 0.0), RELEASE, SETTLED, tolerance=20e-3)
    assert result.time == pytest.approx(TAU * np.log(SETTLED / 20e-3), rel=1e-3)


def test_last_entry_into_the_band_counts(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    bump = 10e-3 * np.clip(1 - np.abs(time - 27e-6) / 2e-6, 0.0, None)
    result = wake_up_time(time, settling(time, 0.0) + bump, RELEASE, SETTLED)
    assert result.time == pytest.approx(28e-6 - RELEASE, abs=10e-9)


def test_output_before_release_is_ignored(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = settling(time, 0.0)
    value[time < RELEASE] = 2.0
    result = wake_up_time(time, value, RELEASE, SETTLED)
    assert result.time == pytest.approx(TAU * np.log(SETTLED / TOLERANCE), rel=1e-3)


@pytest.mark.parametrize("tau", [20e-6, 30e-6])
def test_slow_settling_never_settles(uneven_time, tau):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(MeasurementError, match="never settles"):
        wake_up_time(time, settling(time, 0.0, tau=tau), RELEASE, SETTLED)


def test_ringing_never_settles(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = SETTLED + 0.05 * np.sin(2 * np.pi * time / 3e-6)
    with pytest.raises(MeasurementError, match="never settles"):
        wake_up_time(time, value, RELEASE, SETTLED)


def test_off_the_given_level_at_the_end(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(MeasurementError, match="never settles"):
        wake_up_time(time, settling(time, 0.0), RELEASE, SETTLED + 0.01)


def test_release_outside_the_record(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(MeasurementError, match="outside the record"):
        wake_up_time(time, settling(time, 0.0), 80e-6, SETTLED)


def test_already_settled_at_release(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = settling(time, 0.0)
    value[time >= RELEASE] = SETTLED + 1e-3 * np.sin(time[time >= RELEASE] / 1e-6)
    assert wake_up_time(time, value, RELEASE, SETTLED).time == 0.0


def test_settled_level_is_required(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(TypeError):
        wake_up_time(time, settling(time, 0.0), RELEASE)


@pytest.mark.parametrize("level", [None, np.nan, np.inf])
def test_missing_settled_level(uneven_time, level):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(ValueError, match="settled level"):
        wake_up_time(time, settling(time, 0.0), RELEASE, level)


def test_flat_output(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    with pytest.raises(MeasurementError, match="flat"):
        wake_up_time(time, np.full_like(time, SETTLED), RELEASE, SETTLED)


def test_nan_output(uneven_time):
    time = uneven_time(0.0, 70e-6, 20e-9)
    value = settling(time, 0.0)
    value[-1] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        wake_up_time(time, value, RELEASE, SETTLED)
